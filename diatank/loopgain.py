"""The amplitude loop around its settled point: measurement fixtures, the settled and held
runs, the lock-in, and the crossover and margin search (middle floor), shared by the pm
and pn benches.

The loop: pkdet's VPK against VSET into the ota, whose output VG reaches the tail gate G
through the filter (RF bypassed while FAST is high), the tail current sets the swing, and
the detector turns the swing back into VPK. It is broken at the tail gate G (design review
DR-3):
- H1(f) = G / (VPK - VSET): ota, filter and gate load by .ac, with the ota's inputs held by
  ideal sources (VSET at its operating point, VPK at the level that puts G at the settled
  mean) and FAST forced high (fast phase) or low (slow phase);
- H2(f) = (VPK - VSET) / G: the RF path, in transient with G held by an ideal source, from
  small tones (lock-in over whole tone periods) and from two settled steps (its value at DC);
- T(f) = -H1 H2, positive at DC for the negative feedback the loop is; the phase margin is
  180 degrees plus the phase of T where |T| falls through 1.

Every fixture here is a measurement fixture (an ideal source holding a node of the real
circuit), stated with the figures that use it. Times in s, frequencies in Hz, volts, amperes.
Functions refuse missing, non-finite or garbled input with ValueError (LoopError, a
ValueError, for a loop that can't be measured) instead of returning a number.
"""

import math
import re
from pathlib import Path

import numpy as np

from diatank import design
from diatank.sim import read_figures, read_table, run_deck
from diatank.tuning import BAND_CODES, T_EN, T_SETTLED, header_temp, vco_deck
from diatank.waves import (A_TOL, DRIFT_WINDOW, RATE_WINDOW, InvalidRun, _positive, _record, _scalar, _window,
                           crossings, envelope, frequency, guard, mean_over, transient,
                           whole_periods)


class LoopError(ValueError):
    """The loop's gain or margin can't be measured: the bench prints nothing for it."""


# Inner nodes of a deck that instances the fixture as Xf (benches/fixture.spice).
NODE_G = "xf.xdut.xtail.g"          # the tail gate: the loop is broken here
NODE_VG = "xf.xdut.vg"              # the ota's output, before the filter
NODE_VPK = "xf.xdut.vpk"            # detector output, the ota's + input
NODE_VSET = "xf.xdut.vset"          # reference, the ota's - input
NODE_FAST = "xf.xdut.fast"          # high: RF bypassed (fast phase)
NODE_EN = "xf.en"                   # the IP's enable pin
NODE_VTUNE = "xf.vtune"             # the varactor's control pin (after the bench's 100 ohm)
# The coil's centre-tap branch (L3, XC to CT) carries the whole tail current into the core;
# ngspice names its branch current so. Its sign is negative for current into the coil.
TAIL_BRANCH = "l.xf.xcoil.l3#branch"
SUPPLY_BRANCH = "i(vsup)"              # the supply's current (negative: drawn from VDD)

T_MAX = 10e-12          # s: maximum time step of every oscillating deck (as tune and spur)
SETTLE_KEEP = 350e-9    # s kept of the settled run: the guard's last 300 ns (RATE_WINDOW) and more
# s: a settled run's length from EN at 5 ns (settle()). The validity guard's extrapolated
# remainder (FC-8) must be 1% or less: on the run bench's record (band 4, tt 25 C, EN at 20 ns)
# it read -1.35% at 400 ns, -0.87% at 500 ns, -0.56% at 600 ns and 0.00% at 800 ns, so the
# first cut's 400 ns is refused; 800 ns, as the run bench. A clean FAST-to-slow handover (the
# tail's work) is what lets this shorten. On the second cut's cells: design.SETTLED_S (its
# comment has the runs).
SETTLE_STOP = design.SETTLED_S
MEAN_WINDOW = 50e-9     # s: settled means over the last 50 ns (whole carrier periods)
HELD_STOP = 300e-9      # s: a held-gate run from its operating point: the swing is within 3%
                        # in 20 ns, but at ss, -25 C it still drifted 1.02% over 50..150 ns
                        # (a 40 ns tail). The guard takes the last 100 ns, and its remainder
                        # (drift rate x TAU_SLOW_S, FC-8) refused the 200 ns run: pm_step_lo at
                        # tt 25 C read -1.08% over 100..200 ns, the tail still at -21 mV/us at
                        # 100 ns and gone by 160 ns (within the seeded noise's +-4 mV/us scatter
                        # over 40 ns windows after it); 300 ns puts the window after it.
STEP_V = 2.5e-3         # V: the held gate's settled steps are +-2.5 mV about the mean
                        # (about +-1% of tail current: small, and well above the noise)


# ------------------------------------------------------------------ fixture lines

def _v(x):
    return "%.9g" % x


def fixture_lines(band, vtune):
    """The supply and the bench fixture at a band code and VTUNE (V), EN rising at T_EN: the
    lines the tune and spur benches' oscillating deck (diatank.tuning.vco_deck) uses, so
    that every bench instances the fixture the same way."""
    if band not in BAND_CODES:
        raise ValueError(f"band code {band!r} is not one of {BAND_CODES}")
    vtune = _scalar("vtune", vtune)
    lines = [l for l in vco_deck("fixture", band, vtune, 1e-6, 1e-7, 1e-11).splitlines()
             if l.startswith(("Vsup ", "Xf "))]
    if len(lines) != 2:
        raise ValueError("diatank.tuning.vco_deck no longer writes one Vsup and one Xf line")
    return "\n".join(lines)


def en_high():
    """Measurement fixture: EN held at VDD from DC on, so that .op, .ac and .noise (and a
    transient started from that point) see the IP enabled. The fixture's own EN driver
    then drives its 100 ohm into this source. At DC the timer node sits at EN: FAST is low."""
    return f"Vfix_en {NODE_EN} 0 {{vdd}}"


def hold_gate(volts, tones=()):
    """Measurement fixture: the tail gate G held by an ideal source at volts, plus small tones
    [(f_hz, amplitude_v), ...] in series (each sin starts at t = 0 with zero phase)."""
    volts = _scalar("volts", volts)
    if not tones:
        return f"Vfix_g {NODE_G} 0 {_v(volts)}"
    lines, node = [], "0"
    for i, (f, a) in enumerate(tones):
        f, a = _positive("tone frequency", f), _positive("tone amplitude", a)
        top = NODE_G if i == len(tones) - 1 else f"fixg{i + 1}"
        offset = volts if i == 0 else 0.0
        lines.append(f"Vfix_g{i + 1} {top} {node} sin({_v(offset)} {_v(a)} {_v(f)})")
        node = top
    return "\n".join(lines)


def force_fast(high):
    """Measurement fixture: FAST forced high (fast phase, RF bypassed) or low (slow phase)."""
    return f"Vfix_fast {NODE_FAST} 0 {'{vdd}' if high else '0'}"


# s: FAST forced high for this long at the start of a held run that asks for it (then low, the
# slow phase), so that the band's varactor gates start at vbias through their FAST path as in the
# real sequence (about 40 ns there) instead of floating on their 4 Mohm bias from the DC point:
# without it the pn bench's held runs (300 ns) drifted -3.4 to -4.2 mV/us in swing (remainder
# -1.1 to -1.45%) or -0.022% per 100 ns in frequency and were refused (CI run of 594d2cf at tt
# -25 C, tt 125 C, ss 125 C, ff 125 C). The ota's two cores follow FAST too; with the gate held
# they drive nothing the run measures.
HELD_FAST_S = 100e-9


def force_fast_start(t_fast=HELD_FAST_S):
    """Measurement fixture: FAST forced high from t = 0 to t_fast (s), then low."""
    t_fast = _positive("t_fast", t_fast)
    return (f"Vfix_fast {NODE_FAST} 0 pwl(0 {{vdd}} {_v(t_fast)} {{vdd}} "
            f"{_v(t_fast + 1e-9)} 0)")


# ------------------------------------------------------------------ decks and runs

ROOT = Path(__file__).resolve().parents[1]
# The levels above the leaf cells that every deck instancing the fixture needs: the
# configuration lists only leaves as cells, and a deck includes the levels above itself
# (unless the configuration's header already includes them).
ABOVE_LEAVES = ("netlist/diatank.spice", "benches/fixture.spice")


def includes(env):
    """The files of ABOVE_LEAVES that env's header does not already include (paths)."""
    header = Path(env["header"]).read_text(errors="replace")
    named = set()
    for line in header.splitlines():
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if m:
            named.add(Path(m.group(1)).resolve())
    out = []
    for rel in ABOVE_LEAVES:
        path = ROOT / rel
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        if path.resolve() not in named:
            out.append(path)
    return out


def run(env, name, body):
    """run_deck() in env['dir']/NAME with the header, the cells and the levels above them;
    returns the log's path."""
    return run_deck(body, Path(env["dir"]) / name, name, header=env["header"],
                    netlist=env["netlist"], includes=includes(env))

def _tran_deck(name, body, t_stop, t_keep, vectors, t_max=None):
    """A transient to t_stop with T_MAX steps (or t_max) whose last t_keep seconds of vectors
    are written to NAME.txt."""
    step = T_MAX if t_max is None else _positive("t_max", t_max)
    if not 0.0 < t_keep < t_stop:
        raise ValueError(f"keeping {t_keep} s of a {t_stop} s transient")
    saved = " ".join(vectors)
    return "\n".join([
        body.rstrip("\n"),
        f".save {saved}",
        f".tran {_v(step)} {_v(t_stop)} {_v(t_stop - t_keep)} {_v(step)}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {saved}",
        ".endc",
    ]) + "\n"


def run_tran(env, name, body, t_stop, t_keep, nodes, currents=(), t_max=None):
    """Run a transient deck in env['dir']/NAME (maximum step T_MAX, or t_max); return (t,
    {vector: array}) with ngspice's repeated breakpoint points dropped. Vectors are
    'v(node)' and the currents as named."""
    vectors = [f"v({n})" for n in nodes] + list(currents)
    run(env, name, _tran_deck(name, body, t_stop, t_keep, vectors, t_max))
    return read_tran(Path(env["dir"]) / name / (name + ".txt"), vectors)


def read_tran(path, vectors):
    """(t, {vector: array}) from a transient's wrdata table holding time and vectors, with
    ngspice's repeated breakpoint points dropped; SimError or ValueError when the file is
    missing or garbled, or a vector is absent."""
    return transient(read_table(path, ["time"] + list(vectors)), list(vectors))


def run_small_signal(env, name, body, tables):
    """Run a deck whose .control block writes the wrdata tables {file: [vector, ...]}; return
    {file: {vector: array}} (complex where ngspice wrote complex) and the log's path."""
    log = run(env, name, body)
    out = {}
    for file, vectors in tables.items():
        out[file] = read_table(Path(env["dir"]) / name / file, vectors)
    return out, log


def point_figures(t, v, band, vdd, rate_window=RATE_WINDOW, tau_slow=design.TAU_SLOW_S,
                  a_tol=A_TOL):
    """The settled figures of an oscillating record (vectors as run_tran returns them, with
    v(tp), v(tn), the gate, VPK, VSET and the tail branch): the guard on v(tp)-v(tn) (it
    raises InvalidRun; its drift lines over rate_window), then means over whole carrier
    periods of the last 50 ns. tau_slow: the time constant the guard's remainder takes (the
    slow phase's, unless a held record's own); a_tol: the guard's envelope window (A_TOL,
    unless a balance's search record).
    Returns dict(a, f, g, vpk, vset, itail, fast, and isup where the supply's current is in)."""
    need(v, ("v(tp)", "v(tn)", TAIL_BRANCH))
    vd = v["v(tp)"] - v["v(tn)"]
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    ok = guard(t, vd, design.A_NOM, f_lo, f_hi, rate_window=rate_window, tau_slow=tau_slow,
               a_tol=a_tol)
    ta, tb = whole_periods(t, vd, t[-1] - MEAN_WINDOW, t[-1])
    out = {"a": ok["a_settled"], "f": ok["f"]}
    for key, vec in (("g", f"v({NODE_G})"), ("vpk", f"v({NODE_VPK})"),
                     ("vset", f"v({NODE_VSET})"), ("fast", f"v({NODE_FAST})")):
        if vec in v:
            out[key] = mean_over(t, v[vec], ta, tb)
    out["itail"] = -mean_over(t, v[TAIL_BRANCH], ta, tb)
    if not out["itail"] > 0:
        raise InvalidRun(f"tail current {out['itail']} A does not flow into the coil")
    if SUPPLY_BRANCH in v:
        out["isup"] = -mean_over(t, v[SUPPLY_BRANCH], ta, tb)
        if not out["isup"] > 0:
            raise InvalidRun(f"supply current {out['isup']} A is not drawn from VDD")
    return out


def need(v, names):
    """Refuse (InvalidRun) a set of vectors that lacks one of names."""
    missing = [n for n in names if n not in v]
    if missing:
        raise InvalidRun(f"vector(s) missing: {', '.join(missing)}")


SETTLE_NODES = ("tp", "tn", NODE_G, NODE_VG, NODE_VPK, NODE_VSET, NODE_FAST)


def settle(env, name, band, vtune, extra="", t_stop=None):
    """The whole IP from EN (the real sequence: preset, FAST phase, slow phase) to t_stop
    (default SETTLE_STOP), guarded; extra: more deck lines (an integration rule). Returns
    point_figures() of its last 150 ns; InvalidRun if the guard refuses it or FAST is still
    high at the end (the loop must be in its slow phase)."""
    t_stop = SETTLE_STOP if t_stop is None else _positive("t_stop", t_stop)
    body = fixture_lines(band, vtune) + ("\n" + extra.rstrip("\n") if extra else "")
    t, v = run_tran(env, name, body, t_stop, SETTLE_KEEP, SETTLE_NODES, (TAIL_BRANCH,))
    try:
        p = point_figures(t, v, band, env["vdd"])
    except InvalidRun as exc:
        raise InvalidRun(f"{name} (band {band}, VTUNE {vtune:.4f} V): {exc}") from None
    if not p["fast"] < 0.5 * env["vdd"]:
        raise InvalidRun(f"{name}: FAST is still high ({p['fast']:.3f} V) at "
                         f"{t_stop * 1e9:.0f} ns: not the slow phase")
    return p


HELD_NODES = ("tp", "tn", NODE_G, NODE_VPK, NODE_VSET)


def held(env, name, band, vtune, g_volts, tones=(), t_stop=HELD_STOP, t_keep=None, fast=None,
         fast_start=False):
    """An oscillating run with the gate held (measurement fixture) at g_volts (plus tones),
    EN held high from DC: it starts from that operating point and the seeded tank-noise
    current. fast True or False forces FAST (else it is low, as at DC); fast_start forces it
    high for the first HELD_FAST_S, then low. Returns (t, vectors)."""
    if fast is not None and fast_start:
        raise ValueError("fast and fast_start both force FAST: give one")
    lines = [fixture_lines(band, vtune), en_high(), hold_gate(g_volts, tones)]
    if fast is not None:
        lines.append(force_fast(fast))
    if fast_start:
        lines.append(force_fast_start())
    body = "\n".join(lines)
    keep = t_keep if t_keep is not None else t_stop - 60e-9
    return run_tran(env, name, body, t_stop, keep, HELD_NODES, (TAIL_BRANCH,))


def oscillating(t, vd, t0, t1, band, what):
    """The frequency (Hz) of vd over [t0, t1]; InvalidRun unless it oscillates there with its
    envelope within 30% of A_nom and its frequency inside the band's window (the guard's
    tests that a record shorter than the guard's 100 ns can take)."""
    t, vd = _record(t, vd)
    sel = (t >= t0) & (t <= t1)
    try:
        _, ap = envelope(t[sel], vd[sel])
        f = frequency(t, vd, t0, t1)
    except ValueError as exc:
        raise InvalidRun(f"{what}: no oscillation: {exc}") from None
    a = float(np.mean(ap))
    if abs(a / design.A_NOM - 1.0) > A_TOL:
        raise InvalidRun(f"{what}: envelope {a:.4g} V is outside 30% of A_nom = "
                         f"{design.A_NOM:g} V")
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    if not f_lo <= f <= f_hi:
        raise InvalidRun(f"{what}: frequency {f / 1e9:.5g} GHz is outside band {band}'s "
                         "window")
    return f


SEARCH_STOP = 55e-9     # s: a held-gate search run; the swing settles in 20 to 30 ns
SEARCH_KEEP = 25e-9     # s: frequency and envelope over the last 25 ns (about 60 cycles)


def held_frequency(env, name, band, vtune, g_volts):
    """The large-signal frequency (Hz) of a short held-gate run (a search step): 55 ns from
    its operating point, frequency over the last 25 ns, checked by oscillating()."""
    body = "\n".join([fixture_lines(band, vtune), en_high(), hold_gate(g_volts)])
    t, v = run_tran(env, name, body, SEARCH_STOP, SEARCH_KEEP + 1e-9, ("tp", "tn"))
    return oscillating(t, v["v(tp)"] - v["v(tn)"], t[-1] - SEARCH_KEEP, t[-1], band,
                       f"{name} (band {band}, VTUNE {vtune:.4f} V)")


def held_point(env, name, band, vtune, g_volts, fast_start=False):
    """Settled figures (point_figures, guarded) of a held-gate run without tones (fast_start:
    FAST high for its first HELD_FAST_S, as held() does)."""
    t, v = held(env, name, band, vtune, g_volts, fast_start=fast_start)
    try:
        # a held record keeps 240 ns: its drift lines span the guard's last 100 ns
        return point_figures(t, v, band, env["vdd"], rate_window=DRIFT_WINDOW)
    except InvalidRun as exc:
        raise InvalidRun(f"{name} (gate held at {g_volts:.4f} V): {exc}") from None


def steps(lo, hi):
    """Slopes per volt of gate between two settled held-gate points (point_figures at the
    gate's two levels): dict(k_dc = d(VPK - VSET)/dG, df_dg, da_dg, di_dg, df_da, df_di)."""
    dg = hi["g"] - lo["g"]
    if not abs(dg) > 1e-4:
        raise LoopError(f"the two gate levels differ by {dg * 1e3:.3g} mV")
    d = {k: (hi[k] - lo[k]) / dg for k in ("f", "a", "itail")}
    k_dc = ((hi["vpk"] - hi["vset"]) - (lo["vpk"] - lo["vset"])) / dg
    if d["a"] == 0.0 or d["itail"] == 0.0:
        raise LoopError("the swing or the tail current does not move with the gate")
    return {"k_dc": k_dc, "df_dg": d["f"], "da_dg": d["a"], "di_dg": d["itail"],
            "df_da": d["f"] / d["a"], "df_di": d["f"] / d["itail"]}


# ------------------------------------------------------------------ the ota's DC balance

def solve_level(x, y, target):
    """x where the sampled curve y(x) crosses target, linearly interpolated between the two
    samples that bracket it. x must rise; exactly one crossing is allowed (a curve that
    crosses target more than once, or never, raises LoopError)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("x and y must be 1-D arrays of equal length, 2 or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds NaN or infinite values")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x does not rise")
    target = _scalar("target", target)
    s = np.sign(y - target)
    idx = np.nonzero(s[:-1] * s[1:] <= 0)[0]
    idx = idx[~((s[idx] == 0) & (idx > 0))]          # a sample on target counts once
    if idx.size == 0:
        raise LoopError(f"the curve ({y.min():.4g} .. {y.max():.4g}) never reaches {target:.4g}")
    if idx.size > 1:
        raise LoopError(f"the curve crosses {target:.4g} {idx.size} times")
    i = idx[0]
    if y[i + 1] == y[i]:
        return float(x[i])
    return float(x[i] + (target - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def vpk_for_gate(env, name, band, vtune, g_target, fast=None, extra=""):
    """The VPK level (ideal source at the ota's + input, EN held high) that puts the tail gate
    at g_target at DC: a coarse .dc sweep of VPK from 0 to VDD, then a fine one around the
    crossing. fast True or False forces FAST as h1() will (None leaves the timer's own level,
    low at DC). The phase matters when hot: leakage into G through the off switches drops
    across RF in the slow phase (36 mV at ff, 125 C), not in the fast one, so each phase needs
    its own level. extra: more deck lines (the spur bench's neighbour). Returns (vpk, vset):
    VSET as the detector's replica makes it at DC."""
    vdd = env["vdd"]
    lo, hi, step = 0.0, vdd, 2e-3
    forced = ([] if fast is None else [force_fast(fast)]) + ([extra.rstrip("\n")] if extra else [])
    for k in range(2):
        body = "\n".join([
            fixture_lines(band, vtune), en_high(), *forced, f"Vfix_vpk {NODE_VPK} 0 0",
            ".control",
            f"dc Vfix_vpk {_v(lo)} {_v(hi)} {_v(step)}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}_{k}.txt v({NODE_G}) v({NODE_VSET})",
            ".endc"])
        tabs, _ = run_small_signal(env, f"{name}_{k}", body,
                                   {f"{name}_{k}.txt": ["v-sweep", f"v({NODE_G})",
                                                        f"v({NODE_VSET})"]})
        tab = tabs[f"{name}_{k}.txt"]
        x = tab["v-sweep"]
        vpk = solve_level(x, tab[f"v({NODE_G})"], g_target)
        vset = float(np.median(tab[f"v({NODE_VSET})"]))
        lo, hi, step = vpk - 4e-3, vpk + 4e-3, 0.05e-3
    return vpk, vset


def h1_deck(band, vtune, vpk, vset, fast, f_lo=100.0, f_hi=100e6, per_decade=50):
    """.op and .ac of the driving side: EN high, FAST forced, VSET held at vset (no AC), VPK
    at vpk with AC 1: G / (VPK - VSET) is v(G). Writes h1.txt (frequency, v(G)) and prints
    the operating point of G."""
    return "\n".join([
        fixture_lines(band, vtune), en_high(), force_fast(fast),
        f"Vfix_vset {NODE_VSET} 0 {_v(vset)}",
        f"Vfix_vpk {NODE_VPK} 0 dc {_v(vpk)} ac 1",
        ".control",
        "op",
        f"print v({NODE_G}) {TAIL_BRANCH}",
        f"ac dec {per_decade} {_v(f_lo)} {_v(f_hi)}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata h1.txt v({NODE_G})",
        ".endc",
    ]) + "\n"


def h1(env, name, band, vtune, vpk, vset, fast, g_target, f_hi=100e6):
    """H1(f) = G / (VPK - VSET) by .ac in one phase (fast: FAST forced high). Checks that the
    .op puts G within 1 mV of g_target. Returns (f, H1)."""
    body = h1_deck(band, vtune, vpk, vset, fast, f_hi=f_hi)
    tabs, log = run_small_signal(env, name, body, {"h1.txt": ["frequency", f"v({NODE_G})"]})
    op = read_figures(log)
    g_op = op.get(f"v({NODE_G})")
    if g_op is None or abs(g_op - g_target) > 1e-3:
        raise LoopError(f"{name}: the .op puts G at {g_op!r} V, not within 1 mV of "
                        f"{g_target:.4f} V")
    f = np.real(tabs["h1.txt"]["frequency"])
    return f, np.asarray(tabs["h1.txt"][f"v({NODE_G})"], dtype=complex)


# ------------------------------------------------------------------ the slow phase's balance

# Settled figures are the slow phase's equilibrium (design review FC-8), reached here by
# construction instead of by waiting out a loop of several microseconds (architecture, "After
# the corners and the layout"): short records with the tail gate held, at the gate level where
# the slow ota balances. In the slow phase's equilibrium the ota's output current is what its
# load draws at DC (leakage through the filter), so its input error VPK - VSET is the one the
# .dc of vpk_for_gate() finds for that gate level with FAST low; a held record gives the error
# the oscillating circuit makes at that level; the balance is where the two meet.

NODE_VBIAS = "xf.xdut.xband.vbias"          # the varactor gates' quiet bias in the band cell
VARACTOR_GATES = ("xf.xdut.xband.vgp", "xf.xdut.xband.vgn")
START_RELEASE_S = 50e-9 # s: the varactor gates' start fixture lets go here (below)
START_R = 1e3           # ohm: its tie, 3 ns with the gates' 3 pF, far slower than the carrier
# s: a balance record and the part of it kept. With the gate held at tt 25 C (band 4, VTUNE
# 0.6 V) the swing was within 0.02% of its 300 ns value by 80 ns and VPK - VSET within 0.2 mV
# (0.06% of swing), the frequency drifting 0.0005% per 100 ns (scratch runs beside this
# change); the guard reads the last 100 ns (DRIFT_WINDOW), its means the last 50 ns.
BAL_STOP = 180e-9
BAL_KEEP = 120e-9
# s: the time constant behind a balance record's extrapolated remainder. With the gate held no
# slow loop acts; what still moves is the start-up's own tail, which at ss -25 C 1.08 V (band
# 4, gate 0.3988 V) took the swing down 0.05% from 80 to 130 ns and then held it: its 180 ns
# and 500 ns swings agree to 0.006% (scratch record beside this change). The guard's 100 ns
# line over 80..180 ns read -6.2 mV/us there; times this 100 ns, four times that tail, it is
# 0.06% of swing (times the slow phase's 3.2 us it read 1.9%, which says nothing of this record).
HELD_TAU_S = 100e-9
DET_GAIN = 0.34         # d(VPK - VSET)/dA, the detector's gain: 17.6 mV over 51.8 mV of swing
                        # between held gates 16 mV apart at tt 25 C; only the first step's
                        # prediction uses it, every root is a secant of measured records
SWING_EXP = 0.5         # the swing follows the tail current as I^0.5 about the balance: held
                        # records 8 mV apart read log-log slopes of 0.47 (tt 25 C, 0.90 to 0.95
                        # V) and 0.45 to 0.52 (ss -25 C 1.08 V, 0.83 to 1.04 V); with it the first
                        # balance at ss -25 C would have asked 1.644 mA, where it settled at 1.647
                        # (in proportion, 2.05 mA, which took a third record)
I_FIRST = 2.5e-3        # A: the first record's tail current at DC at 25 C (architecture,
                        # Blocks: the tail settles at 1.8 mA cold to 3.1 mA hot), the gate found
                        # by .dc; first_current() scales it with temperature
I_TEMPCO = 0.007        # 1/C: the balance's tail current at band 4 read 1.647 mA at ss -25 C
                        # 1.08 V, 2.525 at tt 25 C and 4.30 at ff 125 C 1.32 V (run bench and
                        # scratch balances): 0.70% per C about 25 C both ways
PROBE_A_TOL = 0.6       # a search record's swing may lie within 60% of A_nom (the root's is held
                        # to the guard's 30%): at ss 125 C 1.08 V, band 7 at VTUNE 0.2 V, the
                        # first record at 2.5 mA swung 0.612 V and was refused at 30% (tune
                        # bench, commit 434b3af)
BAL_TOL = 4e-3          # V: a root farther than this from the nearer record gets a record of
                        # its own (A(G) bends by 0.05% of swing over 8 mV at tt: extrapolating
                        # 4 mV costs far less than FC-8's 1%)
BAL_RECORDS = 4         # records allowed one balance
BAL_STEP_MAX = 120e-3   # V: the largest move of the gate between two records (at 60 mV the
                        # first step at ff 125 C, from the gate of I_FIRST 79 mV above the root,
                        # stopped short and took a third record: pn bench, commit e25e885)
BAL_STEP_MIN = 2.5e-3   # V: the smallest (STEP_V): the slopes that the pm and pn benches take
                        # from the last two records stand well above the seeded noise


def varactor_start(t_release=START_RELEASE_S):
    """Measurement fixture for a held record: the band's varactor gates tied through START_R
    to vbias's operating-point level (a 1 ms low-pass copy of vbias through an ideal buffer,
    so that the tie carries no RF into vbias) until t_release, then open (1e15 ohm). In the
    slow phase's equilibrium the gates sit at vbias's DC level through their linear bias
    resistors RG. The IP's own FAST path (10 kohm and a switch, 30 ns) ties them to vbias
    itself, into which it carries the gates' RF, and vbias's diode rectifies it: with that
    path forced on for the first 150 ns of a held record at tt 25 C the gates ended 13 mV
    below vbias and the frequency read 2.4088 GHz, 0.19% above this tie's 2.4043 GHz at a gate
    0.7 mV away (scratch runs beside this change; design failures 49)."""
    t_release = _positive("t_release", t_release)
    lines = [f"Rfix_vblp {NODE_VBIAS} fixvblp 1meg", "Cfix_vblp fixvblp 0 1n",
             "Efix_vb fixvb 0 fixvblp 0 1",
             f"Vfix_vst fixvst 0 pwl(0 1 {_v(t_release)} 1 {_v(t_release + 1e-9)} 0)",
             f".model fixvstsw sw vt=0.5 vh=0.1 ron={_v(START_R)} roff=1e15"]
    for i, node in enumerate(VARACTOR_GATES):
        lines.append(f"Sfix_vst{i} {node} fixvb fixvst 0 fixvstsw")
    return "\n".join(lines)


def balance_record(env, name, band, vtune, g, extra=""):
    """A held-gate record for the balance: EN high from DC, FAST low (as at DC: the slow
    phase), the tail gate held at g, the varactor gates started by varactor_start(), to
    BAL_STOP, guarded over its last 100 ns (its swing within PROBE_A_TOL of A_nom: a search
    record). Returns point_figures() with g the held level (isup, the supply current,
    included)."""
    lines = [fixture_lines(band, vtune), en_high(), hold_gate(g), varactor_start()]
    if extra:
        lines.append(extra.rstrip("\n"))
    t, v = run_tran(env, name, "\n".join(lines), BAL_STOP, BAL_KEEP, HELD_NODES,
                    (TAIL_BRANCH, SUPPLY_BRANCH))
    try:
        p = point_figures(t, v, band, env["vdd"], rate_window=DRIFT_WINDOW, tau_slow=HELD_TAU_S,
                          a_tol=PROBE_A_TOL)
    except InvalidRun as exc:
        raise InvalidRun(f"{name} (band {band}, VTUNE {vtune:.4f} V, gate held at "
                         f"{g:.4f} V): {exc}") from None
    p["g"] = float(g)
    return p


def tail_curve(env, name, band, vtune, extra=""):
    """The tail current at DC against the held gate: (g, i) from a .dc sweep of the gate from
    0.2 V to VDD - 0.2 V in 2 mV steps, EN high (no oscillation: a first guess only)."""
    lo, hi = 0.2, env["vdd"] - 0.2
    body = "\n".join([fixture_lines(band, vtune), en_high(), hold_gate(0.5 * (lo + hi))]
                     + ([extra.rstrip("\n")] if extra else []) + [
        ".control",
        f"dc Vfix_g {_v(lo)} {_v(hi)} 2m",
        f"let itail = -{TAIL_BRANCH}",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata tail_curve.txt itail",
        ".endc"])
    tabs, _ = run_small_signal(env, name, body, {"tail_curve.txt": ["v-sweep", "itail"]})
    g = np.asarray(tabs["tail_curve.txt"]["v-sweep"], dtype=float)
    i = np.asarray(tabs["tail_curve.txt"]["itail"], dtype=float)
    if np.any(np.diff(i) >= 0) or not i[0] > 0:
        raise LoopError(f"{name}: the tail current does not fall as the gate rises")
    return g, i


def gate_for_current(curve, i_target):
    """The gate level at which the DC tail curve (g, i) carries i_target (interpolated)."""
    g, i = curve
    return solve_level(g, i, _positive("i_target", i_target))


def _mismatch(p, e_req):
    """How far a record's input error VPK - VSET lies from the ota's DC requirement."""
    return (p["vpk"] - p["vset"]) - e_req


def interpolate(p1, p2, g):
    """Every figure of two records (dicts of numbers at gates p1['g'] != p2['g']) taken
    linearly to the gate level g."""
    dg = p2["g"] - p1["g"]
    if not abs(dg) > 1e-6:
        raise LoopError(f"two records at one gate level ({p1['g']:.5f} V)")
    w = (g - p1["g"]) / dg
    return {k: p1[k] + w * (p2[k] - p1[k]) for k in p1 if k in p2}


def secant_root(g1, d1, g2, d2):
    """The gate where the mismatch d, linear through (g1, d1) and (g2, d2), is zero."""
    if not abs(g2 - g1) > 1e-6 or d2 == d1:
        raise LoopError(f"no secant through ({g1:.5f} V, {d1 * 1e3:.4g} mV) and "
                        f"({g2:.5f} V, {d2 * 1e3:.4g} mV)")
    return g1 - d1 * (g2 - g1) / (d2 - d1)


def first_current(temp):
    """The first record's tail current (A) at temp (C): I_FIRST (1 + I_TEMPCO (temp - 25))."""
    return I_FIRST * (1.0 + I_TEMPCO * (_scalar("temp", temp) - 25.0))


def _step(dg):
    """A move of the held gate bounded to BAL_STEP_MIN .. BAL_STEP_MAX, in dg's direction."""
    return math.copysign(min(BAL_STEP_MAX, max(BAL_STEP_MIN, abs(dg))), dg)


def balance(env, name, band, vtune, g_guess=None, extra="", log=None):
    """The slow phase's DC balance at (band, VTUNE): the held gate where the oscillating
    circuit's VPK - VSET equals the ota's DC requirement there (vpk_for_gate() with FAST low).

    1. A first record at g_guess, or at the gate that carries first_current() at DC
       (tail_curve()) at the header's temperature (25 C for an env without a header).
    2. A Newton step: the swing the requirement needs through DET_GAIN, the tail current for
       it (the swing follows the current as I^SWING_EXP), the gate for that current from the
       DC curve. Every move of the gate is BAL_STEP_MIN to BAL_STEP_MAX.
    3. Secant steps through the last two records until the root lies within BAL_TOL of the
       nearer one; at most BAL_RECORDS records, else LoopError.
    Returns dict(g, a, f, itail, vpk, vset, e_req, records): the figures taken linearly to the
    root from the two records nearest it, the requirement there, and every record (each a
    point_figures() dict with its gate g and mismatch d). log: a list to which each record's
    line is appended."""
    curve = tail_curve(env, f"{name}_tail", band, vtune, extra)
    g_lo, g_hi = float(curve[0][0]), float(curve[0][-1])
    if g_guess is None:
        temp = header_temp(env["header"]) if "header" in env else 25.0
        g = gate_for_current(curve, first_current(temp))
    else:
        g = _scalar("g_guess", g_guess)
    records = []

    def record(gate):
        gate = round(min(max(gate, g_lo), g_hi), 6)
        if any(abs(r["g"] - gate) < 1e-6 for r in records):
            raise LoopError(f"{name}: the balance asks for the gate {gate:.5f} V twice")
        p = balance_record(env, f"{name}_{len(records) + 1}", band, vtune, gate, extra)
        vpk, vset = vpk_for_gate(env, f"{name}_req{len(records) + 1}", band, vtune, gate,
                                 fast=False, extra=extra)
        p["e_req"] = vpk - vset
        p["d"] = _mismatch(p, p["e_req"])
        records.append(p)
        if log is not None:
            log.append(f"{name} record {len(records)}: gate {gate:.5f} V, swing {p['a']:.5f} V, "
                       f"f {p['f'] / 1e9:.6f} GHz, tail {p['itail'] * 1e3:.4f} mA, VPK - VSET "
                       f"{(p['vpk'] - p['vset']) * 1e3:.3f} mV against {p['e_req'] * 1e3:.3f} mV")
        return p

    p1 = record(g)
    # Newton: the swing the requirement asks, the current for it (SWING_EXP), its gate at DC
    a_need = p1["a"] - p1["d"] / DET_GAIN
    if not a_need > 0:
        raise LoopError(f"{name}: the first record asks for a swing of {a_need:.4g} V")
    i_dc1 = float(np.interp(p1["g"], *curve))
    i_need = (a_need / p1["a"]) ** (1.0 / SWING_EXP) * i_dc1
    try:
        g2 = gate_for_current(curve, i_need)
    except LoopError:
        g2 = g_lo if i_need > curve[1][0] else g_hi
    record(p1["g"] + _step(g2 - p1["g"]))
    while True:
        a, b = records[-2], records[-1]
        root = secant_root(a["g"], a["d"], b["g"], b["d"])
        near = sorted(records, key=lambda r: abs(r["g"] - root))[:2]
        if abs(near[0]["g"] - root) <= BAL_TOL:
            break
        if len(records) >= BAL_RECORDS:
            raise LoopError(f"{name}: no balance within {BAL_TOL * 1e3:g} mV of a record after "
                            f"{len(records)} records (root {root:.5f} V)")
        record(b["g"] + _step(root - b["g"]))
    out = interpolate(near[0], near[1], root)
    out["g"] = root
    out["records"] = records
    if abs(out["a"] / design.A_NOM - 1.0) > A_TOL:
        raise InvalidRun(f"{name}: the balance's swing {out['a']:.4g} V is outside "
                         f"{100 * A_TOL:.0f}% of A_nom = {design.A_NOM:g} V")
    return out


# ------------------------------------------------------------------ lock-in

def boxcar(t, x, width):
    """x averaged over the preceding width seconds, as a function: (C(t) - C(t - width)) /
    width with C the trapezoid integral of the record (exact for its piecewise-linear
    reading). Averaging over one carrier period removes the carrier and all its harmonics
    (VPK's ripple) and delays every slow tone by width/2 alike."""
    t, x = _record(t, x)
    width = _positive("width", width)
    c = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))

    def avg(tq):
        tq = np.asarray(tq, dtype=float)
        if np.any(tq - width < t[0]) or np.any(tq > t[-1]):
            raise ValueError("boxcar: the average reaches outside the record")
        return (np.interp(tq, t, c) - np.interp(tq - width, t, c)) / width
    return avg


def lock_in(t, x, freqs, t0, t1, drift=1, dt=5e-12, smooth=None):
    """Complex amplitudes X_k of tones at freqs in x(t) over [t0, t1]: x ~ c0 + drift terms
    + sum_k Re(X_k exp(j 2 pi f_k t)), so a tone A cos(2 pi f t + phi) gives A exp(j phi),
    with t the record's own time (phases of two signals of one record compare directly).

    [t0, t1] must hold a whole number of periods of every tone (to 1e-6), so each tone's
    estimate is a single-bin DFT over whole periods; the record's mean and, with drift = 1
    (or 2), its linear (and quadratic) drift are fitted alongside by least squares on a
    uniform grid of step dt, so a settling level does not leak into the lowest tone.
    With smooth (s), x is first averaged over that span (boxcar(): one carrier period, so
    that VPK's ripple at 2 f0 can't reach the drift terms and, through them, the lowest
    tone); a ratio of two signals smoothed alike keeps its phase.
    """
    t, x = _record(t, x)
    t0, t1 = _window(t, t0, t1)
    dt = _positive("dt", dt)
    if isinstance(drift, bool) or drift not in (0, 1, 2):
        raise ValueError(f"drift must be 0, 1 or 2, not {drift!r}")
    fs = [_positive("tone frequency", f) for f in np.atleast_1d(freqs).tolist()]
    if not fs:
        raise ValueError("no tone frequencies")
    if len(set(fs)) != len(fs):
        raise ValueError("tone frequencies repeat")
    span = t1 - t0
    for f in fs:
        n = span * f
        if round(n) < 1 or abs(n - round(n)) > 1e-6 * max(1.0, n):
            raise ValueError(f"[t0, t1] holds {n:.6g} periods of {f:g} Hz: not whole")
        if f > 0.25 / dt:
            raise ValueError(f"tone {f:g} Hz is too fast for the {dt:g} s grid")
    n_pts = int(round(span / dt))
    if n_pts < 8 * len(fs) + 8:
        raise ValueError("window too short for its grid")
    tu = t0 + span * np.arange(n_pts) / n_pts          # whole periods: end point left out
    xu = np.interp(tu, t, x) if smooth is None else boxcar(t, x, smooth)(tu)
    u = (tu - 0.5 * (t0 + t1)) / span
    cols = [np.ones_like(tu)] + [u ** k for k in range(1, drift + 1)]
    for f in fs:
        w = 2.0 * np.pi * f * tu
        cols += [np.cos(w), np.sin(w)]
    a = np.array(cols).T
    c, _, rank, _ = np.linalg.lstsq(a, xu, rcond=None)
    if rank < a.shape[1]:
        raise ValueError("the tones and drift terms are not independent over the window")
    n0 = 1 + drift
    return np.array([c[n0 + 2 * i] - 1j * c[n0 + 2 * i + 1] for i in range(len(fs))])


# ------------------------------------------------------------------ the RF path H2

def h2_model(k_dc, tone_f, tone_h):
    """H2 as a function of frequency from its settled-step value k_dc (at DC, real) and its
    tone values tone_h (complex) at tone_f (rising). Between DC and the first tone, log|H2|
    and the phase move linearly in f (the low-frequency asymptote of poles and zeros far
    above); between tones, linearly in log f. Returns a function of an array of
    frequencies, defined from 0 to the last tone (beyond it: LoopError)."""
    k_dc = _scalar("k_dc", k_dc)
    if k_dc == 0.0:
        raise LoopError("the RF path's DC gain is zero")
    tf = np.asarray(tone_f, dtype=float)
    th = np.asarray(tone_h, dtype=complex)
    if tf.ndim != 1 or tf.size < 1 or tf.shape != th.shape:
        raise ValueError("tone frequencies and values must be equal 1-D lists")
    if not (np.all(np.isfinite(tf)) and np.all(np.isfinite(th))) or np.any(th == 0):
        raise ValueError("tone values must be finite and non-zero")
    if tf[0] <= 0 or np.any(np.diff(tf) <= 0):
        raise ValueError("tone frequencies must be positive and rising")
    r = th / k_dc
    mag = np.concatenate(([0.0], np.log(np.abs(r))))
    ph = np.unwrap(np.concatenate(([0.0], np.angle(r))))
    pts = np.concatenate(([0.0], tf))

    def h2(f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if np.any(f < 0) or np.any(f > tf[-1] * (1 + 1e-12)):
            raise LoopError(f"H2 is measured from DC to {tf[-1] / 1e6:g} MHz only")
        lm = np.empty_like(f)
        pp = np.empty_like(f)
        low = f <= tf[0]
        lm[low] = np.interp(f[low], pts[:2], mag[:2])
        pp[low] = np.interp(f[low], pts[:2], ph[:2])
        if tf.size > 1:
            hi = ~low
            lf = np.log(f[hi])
            lm[hi] = np.interp(lf, np.log(tf), mag[1:])
            pp[hi] = np.interp(lf, np.log(tf), ph[1:])
        return k_dc * np.exp(lm + 1j * pp)
    return h2


# ------------------------------------------------------------------ crossover and margin

def loop_phase_deg(f, t_loop):
    """The phase of T in degrees, unwrapped along rising f and referred to its lowest
    frequency, where a negative-feedback loop's T is positive (phase near 0). Raises
    LoopError when it is not (phase beyond +-90 degrees there: positive feedback)."""
    f, t_loop = _loop_arrays(f, t_loop)
    ph = np.degrees(np.unwrap(np.angle(t_loop)))
    ph -= 360.0 * np.round(ph[0] / 360.0)
    if abs(ph[0]) > 90.0:
        raise LoopError(f"T has phase {ph[0]:.1f} deg at {f[0]:.3g} Hz: not negative "
                        "feedback at low frequency")
    return ph


def _loop_arrays(f, t_loop):
    f = np.asarray(f, dtype=float)
    t_loop = np.asarray(t_loop, dtype=complex)
    if f.ndim != 1 or f.shape != t_loop.shape or f.size < 2:
        raise ValueError("f and T must be 1-D arrays of equal length, 2 or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t_loop))):
        raise ValueError("f or T holds NaN or infinite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and rising")
    if np.any(t_loop == 0):
        raise ValueError("T is zero at some frequency")
    return f, t_loop


def crossovers(f, t_loop):
    """Every frequency where |T| passes through 1 on the grid, interpolated linearly in
    log f against log |T|, each with its phase margin 180 + phase(T) (phase interpolated the
    same way). Returns a list of (fc, pm_deg), rising in fc."""
    f, t_loop = _loop_arrays(f, t_loop)
    ph = loop_phase_deg(f, t_loop)
    lm = np.log(np.abs(t_loop))
    lf = np.log(f)
    out = []
    for i in range(f.size - 1):
        a, b = lm[i], lm[i + 1]
        if (a >= 0 > b) or (a < 0 <= b):
            w = a / (a - b)
            fc = float(np.exp(lf[i] + w * (lf[i + 1] - lf[i])))
            out.append((fc, float(180.0 + ph[i] + w * (ph[i + 1] - ph[i]))))
    return out


def margin(f, t_loop, points=None):
    """(fc, pm_deg) of a loop T on a dense grid f: the worst margin over its unity crossings.
    With points (the frequencies where H2 was measured; 0 for the settled steps), each
    crossing must be bracketed by two adjacent points p_i <= fc <= p_i+1 whose |T| lie on
    either side of 1 (T at 0 read at the grid's lowest frequency). Raises LoopError when T
    never crosses 1 on the grid or a crossing is not bracketed."""
    f, t_loop = _loop_arrays(f, t_loop)
    cs = crossovers(f, t_loop)
    if not cs:
        raise LoopError(f"|T| does not cross 1 between {f[0]:.3g} and {f[-1]:.3g} Hz "
                        f"(|T| from {abs(t_loop[0]):.3g} to {abs(t_loop[-1]):.3g})")
    if points is not None:
        p = np.asarray(points, dtype=float)
        if p.ndim != 1 or p.size < 2 or np.any(np.diff(p) <= 0) or p[0] < 0:
            raise ValueError("measurement points must rise from 0 or above, two or more")
        tp = np.abs(np.interp(np.log(np.maximum(p, f[0])), np.log(f), np.abs(t_loop)))
        for fc, _ in cs:
            i = np.searchsorted(p, fc) - 1
            if i < 0 or i + 1 >= p.size or not ((tp[i] - 1) * (tp[i + 1] - 1) <= 0):
                raise LoopError(f"the crossover at {fc / 1e6:.4g} MHz is not bracketed by "
                                "two measured points with |T| on either side of 1 ("
                                + ", ".join(f"{x / 1e6:g} MHz: {m:.3g}" for x, m in zip(p, tp))
                                + ")")
    return min(cs, key=lambda c: c[1])


def worst_phase(margins):
    """(name, pm_deg) of the phase with the smallest margin, from {name: pm_deg}."""
    if not margins:
        raise ValueError("no phase margins")
    for name, pm in margins.items():
        _scalar(f"margin of {name}", pm)
    return min(margins.items(), key=lambda kv: (kv[1], kv[0]))


# ------------------------------------------------------------------ small-signal resonance

RES_SPAN = (1.5e9, 3.6e9)   # Hz: the resonance's .ac sweep
RES_POINTS = 211


def resonance(f, y):
    """The frequency where Im(y) crosses zero upwards (a parallel resonance: capacitive
    above), linearly interpolated; exactly one such crossing on the grid, else LoopError."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 2:
        raise ValueError("f and y must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))) or np.any(np.diff(f) <= 0):
        raise ValueError("f must rise and f, y be finite")
    b = y.imag
    idx = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if idx.size != 1:
        raise LoopError(f"{idx.size} parallel resonances between {f[0] / 1e9:.3g} and "
                        f"{f[-1] / 1e9:.3g} GHz, need exactly one")
    i = idx[0]
    return float(f[i] - b[i] * (f[i + 1] - f[i]) / (b[i + 1] - b[i]))


def resonance_deck(band, vtune, g, extra="", probe=None):
    """.op and .ac of the whole circuit, tail gate held at g and EN high (measurement
    fixtures), a 1 A AC current across TP-TN: writes res.txt (frequency, y = 1/v(tp,tn)).
    extra: more lines (the spur bench's neighbour, a DC step). probe: nodes (a name or a
    list) whose DC levels the .op prints (for a sensitivity's DC step)."""
    lines = [fixture_lines(band, vtune), en_high(), hold_gate(g)]
    if extra:
        lines.append(extra.rstrip("\n"))
    lines += ["Iin tn tp dc 0 ac 1", ".control", "op"]
    probes = [probe] if isinstance(probe, str) else list(probe or ())
    for node in probes:
        lines.append(f"print v({node})")
    lines += [f"ac lin {RES_POINTS} {RES_SPAN[0]:.6g} {RES_SPAN[1]:.6g}",
              "let y = 1 / v(tp,tn)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata res.txt y",
              ".endc"]
    return "\n".join(lines) + "\n"


def small_signal_resonance(env, name, band, vtune, g, extra="", probe=None):
    """The whole circuit's small-signal parallel resonance (Hz), tail gate held at g (and,
    with probe, (resonance, the probe node's DC level), or for a list of nodes (resonance,
    {node: level}))."""
    tabs, log = run_small_signal(env, name, resonance_deck(band, vtune, g, extra, probe),
                                 {"res.txt": ["frequency", "y"]})
    t = tabs["res.txt"]
    f = resonance(np.real(t["frequency"]), t["y"])
    if probe is None:
        return f
    figs = read_figures(log)
    levels = {}
    for node in ([probe] if isinstance(probe, str) else probe):
        level = figs.get(f"v({node})")
        if level is None:
            raise LoopError(f"{name}: the .op printed no level of {node}")
        levels[node] = level
    return (f, levels[probe]) if isinstance(probe, str) else (f, levels)


def balanced_gate(env, band, vtune, name="pn_balance", extra=""):
    """The tail gate with the ota balanced (VPK tied to VSET by a 0 V source) at DC: a first
    bias for a resonance search before any transient has settled."""
    lines = [fixture_lines(band, vtune), en_high(), f"Vfix_bal {NODE_VPK} {NODE_VSET} 0"]
    if extra:
        lines.append(extra.rstrip("\n"))
    body = "\n".join(lines + [".control", "op", f"print v({NODE_G})", ".endc"]) + "\n"
    g = read_figures(run(env, name, body)).get(f"v({NODE_G})")
    if g is None:
        raise LoopError(f"{name}: no operating point of the tail gate")
    return g


def offset_s2(f_large, f_small):
    """The large-signal offset of a point as a capacitance, in the unit 1/w^2 = L C (s^2): 
    1/(2 pi f_large)^2 - 1/(2 pi f_small)^2. Divided by the tank's L(T) it is the extra
    capacitance the swing adds (a frequency offset would scale as f^3: FC-10)."""
    for what, f in (("large-signal", f_large), ("small-signal", f_small)):
        _positive(f"{what} frequency", f)
    return 1.0 / (2 * math.pi * f_large) ** 2 - 1.0 / (2 * math.pi * f_small) ** 2


def corrected(f_small, offset):
    """The large-signal frequency that a small-signal resonance f_small predicts with an
    offset (s^2, offset_s2()) taken as a capacitance: 1 / (2 pi sqrt(1/(2 pi f)^2 + offset))."""
    f_small = _positive("small-signal frequency", f_small)
    offset = _scalar("offset", offset)
    lc = 1.0 / (2 * math.pi * f_small) ** 2 + offset
    if not lc > 0:
        raise LoopError(f"the offset {offset:.4g} s^2 leaves no positive L C")
    return 1.0 / (2 * math.pi * math.sqrt(lc))


def target_small(f_target, offset):
    """The small-signal resonance that corrected() maps onto f_target (its inverse)."""
    return corrected(_positive("target", f_target), -_scalar("offset", offset))
