"""Top floor: the pm bench. The amplitude loop's phase margin in each of its two phases, with
the loop broken at the tail gate (design review DR-3).

A command bench (signoff runs it once per corner and row, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD set). Every deck instances
the whole IP in its fixture (benches/fixture.spice) at band 4, VTUNE = VDD/2 (the run bench's
point).

1. Balance: the slow phase's equilibrium by construction (diatank.loopgain.balance): held-gate
   records of 180 ns (EN high from DC, FAST low, the varactor gates started at vbias's level by
   a measurement fixture) and the ota's DC requirement, searched for the gate G0 where they
   meet; the settled figures are taken linearly to G0 from the two records nearest it.
2. The RF path H2 = (VPK - VSET) / G, with G held by an ideal source (a measurement fixture)
   and EN held high from DC, each run starting from its operating point and the seeded
   tank-noise current:
   - its DC value k_dc = d(VPK - VSET)/dG, the chord of two held records of the balance's kind
     (step_plan()): two of the balance's own records when the chord's centre lies within
     STEP_MID_TOL of G0 and they are at most STEP_SPAN_MAX apart, else the record nearest G0
     and one more at its mirror image about G0 (at least STEP_V from it);
   - tones: one run per phase with 2 mV tones on the held gate: FAST forced high from DC
     (the IP's FAST path ties the varactor gates to vbias), tones at 5, 15 and 35 MHz, window
     from 100 ns over one whole period of 5 MHz (200 ns: 1, 3 and 7 periods), as the first
     cut; FAST low (the varactor gates started as in the balance's records), tones at 10, 20
     and 40 MHz, window from 80 ns over one period of 10 MHz (100 ns: 1, 2 and 4 periods).
     A single-bin DFT of G and of VPK - VSET over the window, each signal first averaged over
     one carrier period (VPK's ripple out) and its mean and linear drift fitted alongside
     (diatank.loopgain.lock_in), gives H2 at each tone.
   VSET is taken with VPK because the gate's swing reaches both detector halves through the
   tank's common mode, and the ota sees their difference. The tones run once per phase
   because VSET also picks up the ota's own output VG (through its input pair's gate-drain
   capacitance), and VG follows G through the bypass in the fast phase but not in the slow
   one: held with FAST low, H2 lagged 5.9 deg at 5 MHz against 2.9 deg with FAST high (tt,
   25 C), and the fast-phase margin read 2.9 deg below DR-3's injection check.
3. The driving side H1 = G / (VPK - VSET) by .ac in each phase: EN held high, FAST forced
   high (fast phase: RF bypassed) or low (slow phase), VSET held at its DC value and VPK
   held at the DC level that puts G at G0 in that phase (found by .dc sweeps with FAST forced
   the same way), AC 1 on VPK; G is free,
   loaded by the tail gate and everything else on it.
4. T = -H1 H2 on the .ac grid up to the highest tone (H2 interpolated: from DC to the lowest
   tone its log-magnitude and phase linearly in f, between tones linearly in log f). The
   phase margin is 180 + phase(T) at the worst crossing of |T| = 1. A crossing must be
   bracketed by two measured points of H2 (the steps count as the point at DC) with |T| on
   either side of 1, else the bench fails: H2 is not extrapolated. The fast phase crossed at
   2.2 MHz (tt 25 C) and 2.7 MHz (ss -25 C), below its lowest tone; the slow one at 24 to
   30 kHz.

Prints: pm_deg (the worse phase's margin), pm_fast_deg, pm_slow_deg, fc_fast_mhz,
fc_slow_mhz, t_dc (|T| at the lowest .ac frequency, slow phase), h2_dc (the steps' DC value of
H2), then the cost lines (tran_us, cpu_s, ngspice_runs: diatank.sim.cost_figures()). A failed
simulation, a refused run or an unbracketed crossover prints nothing, exits 1.

`python3 -m diatank.pm check` runs DR-3's test instead (about ten minutes of ngspice: a make
target, not CI): the same loop's T by a second method, closed-loop transients with FAST forced
high and a 2 mV tone in series with the ota's VPK input (the ota's input is a gate, so
T = -(VPK - VSET)/(VPK_INJ - VSET) is exact), at 0.6, 1 and 1.6 times the broken loop's fast
crossover, each over two whole tone periods after 400 ns; against the broken-loop product at
the same tones (measure_at(), the bench's own path), at the injection runs' own operating
point. Prints pm_fast_tones_deg and pm_fast_inj_deg (both interpolated between those three
tones), their difference pm_check_diff_deg and the largest phase difference at a tone, and the
cost lines; exits 1 beyond 2 degrees.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import combinations
from pathlib import Path

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError, cost_figures, joined_lines
from diatank.tuning import TuneError, bench_env
from diatank.waves import InvalidRun

BAND = 4                # the run bench's band code; VTUNE = VDD / 2
# (Hz, V peak) on the held gate in each phase's tone run, and the window: one period of the
# lowest tone. The fast phase keeps the first cut's 5, 15 and 35 MHz over 200 ns (1, 3 and 7
# periods). Its crossover lies at 2.2 to 2.7 MHz (tt 25 C, ss -25 C) and its H2 bends between
# 5 and 10 MHz: at ss -25 C 1.08 V H2 read 1.468 at -13.7 deg (from k_dc's 180) at 5 MHz, 1.028
# at -8.7 deg at 10 MHz and 1.138 at -18.2 deg at 15 MHz (this change's runs). With 10, 20 and
# 40 MHz over 100 ns, H2 taken from DC to 10 MHz missed that bend: pm_fast read 67.28 deg
# against 60.20 with the 5 MHz tone (60.37 with this bench's H1 and k_dc and the first cut's
# tones), though at tt 25 C it read within 0.3 deg. The slow phase crosses at 24 to 30 kHz, and
# its margin did not move with its tones (78.05 to 78.20 deg at ss -25 C with either set): its
# run takes 10, 20 and 40 MHz over 100 ns (1, 2 and 4 periods), which bracket its crossover.
TONES = {"fast": ((5e6, 2e-3), (15e6, 2e-3), (35e6, 2e-3)),
         "slow": ((10e6, 2e-3), (20e6, 2e-3), (40e6, 2e-3))}
TONE_WINDOW = {"fast": 200e-9, "slow": 100e-9}
# s: where each phase's tone window starts. The fast run is the first cut's: FAST high from DC
# with no varactor start fixture (FAST ties the gates to vbias itself, as in the real fast phase),
# window from 100 ns; at ss -25 C the swing keeps a 40 ns tail. Scratch runs beside this change
# (tt 25 C 1.2 V, band 4, gate held at 0.5784 V, 300 ns records with the 10, 20, 40 MHz tones,
# windows slid from 60 to 200 ns, margin formed with the first cut's H1 and k_dc there): FAST
# high with no fixture read pm_fast 71.8, 73.7, 75.2, 75.8, 75.9 deg from 60, 70, 80, 90, 100
# ns and 75.85 +- 0.03 from 120 to 200 ns; with the fixture 75.9 at 90 ns but 76.3 at 100 ns
# (the IP's FAST path pulling the released gates to vbias's rectified level). FAST low with the
# fixture: pm_slow 81.50 to 81.51 from 60 ns on; H2 at 10 MHz within 1.8% and 1.2 deg of its
# 200 ns value from 80 ns, 5.6 deg off at 60 ns.
TONE_T0 = {"fast": 100e-9, "slow": 80e-9}
PARALLEL = design.parallel()   # ngspice runs at once ($DIATANK_JOBS, default 4)
PHASES = ("fast", "slow")
TONE_NODES = ("tp", "tn", lg.NODE_G, lg.NODE_VPK, lg.NODE_VSET)
# V: how far from G0 the centre of a chord of two held records may lie, and how wide it may be,
# for its slope to stand as k_dc. Scratch balance-type records at tt 25 C 1.2 V (band 4, gate
# 0.5784 V + -10, -2.5, +2.5, +10, +20 mV) read VPK - VSET 13.900, 5.655, 0.105, -8.312, -19.713
# mV: chords -1.0994, -1.1100, -1.1223, -1.1401 V/V centred at -6.25, 0, +6.25, +15 mV (the slope
# moves 0.18% per mV of centre), the 20 mV chord about 0 -1.1106 and the 30 mV chord centred
# at +5 mV -1.1204 (0.9% from the local slope, the centre's share of it: no wider bend). The
# baseline's held steps (300 ns, +-2.5 mV) read -1.1068 there. With the same run's H1 and tones,
# k_dc 1% off moved pm_fast 0.11 deg and 5% off 0.54 deg; 5 mV of centre is 0.9%, 0.1 deg. At
# ss -25 C 1.08 V the balance's records (gates 0.3988, 0.4257, 0.4528 V) gave chords -1.2988 and
# -1.4216 centred 27 mV apart (0.33% per mV): 5 mV of centre is 1.7% there. Wider chords than
# 30 mV were not measured.
STEP_MID_TOL = 5e-3
STEP_SPAN_MAX = 30e-3


def tone_record(env, name, band, vtune, g0, fast):
    """A tone run: EN held high from DC, FAST forced high (fast) or low, the gate held at g0
    with the phase's TONES in series, to TONE_T0 + TONE_WINDOW (the phase's); keeps the window
    and a carrier period. With FAST low the varactor gates are started at vbias's level
    (lg.varactor_start(), released at 50 ns) as in the balance's records; with FAST high the
    IP's own FAST path ties them to vbias. Returns (t, vectors)."""
    ph = "fast" if fast else "slow"
    t0, window = TONE_T0[ph], TONE_WINDOW[ph]
    lines = [lg.fixture_lines(band, vtune), lg.en_high(), lg.hold_gate(g0, TONES[ph]),
             lg.force_fast(fast)]
    if not fast:
        if t0 < lg.START_RELEASE_S:
            raise ValueError("the tone window starts before the varactor start fixture lets go")
        lines.append(lg.varactor_start())
    return lg.run_tran(env, name, "\n".join(lines), t0 + window, window + 10e-9, TONE_NODES)


def tone_h2(t, v, phase, band=BAND):
    """H2 at each tone from a tone run's vectors in phase ('fast' or 'slow'): checks that it
    oscillates (envelope within 30% of A_nom, frequency in the band's window) over the window,
    then the lock-in of VPK - VSET against G over the last TONE_WINDOW[phase] seconds at
    TONES[phase]. Returns (freqs, H2 values)."""
    lg.need(v, ("v(tp)", "v(tn)", f"v({lg.NODE_G})", f"v({lg.NODE_VPK})", f"v({lg.NODE_VSET})"))
    window = TONE_WINDOW[phase]
    t1 = t[-1]
    t0 = t1 - window
    if t0 - 1e-9 < t[0]:
        raise InvalidRun(f"tone run: the record is not longer than {window * 1e9:g} ns "
                         "and a carrier period")
    f = lg.oscillating(t, v["v(tp)"] - v["v(tn)"], t0, t1, band, "tone run")
    freqs = [f for f, _ in TONES[phase]]
    g = lg.lock_in(t, v[f"v({lg.NODE_G})"], freqs, t0, t1, smooth=1 / f)
    d = lg.lock_in(t, v[f"v({lg.NODE_VPK})"] - v[f"v({lg.NODE_VSET})"], freqs, t0, t1,
                   smooth=1 / f)
    return np.array(freqs), d / g


def phase_margin(f, h1, k_dc, tone_f, tone_h):
    """(fc, pm_deg, T at f[0]) of one phase from its .ac H1 (grid f) and the RF path (steps'
    k_dc, tones). T is formed up to the highest tone; crossings must be bracketed."""
    f = np.asarray(f, dtype=float)
    h1 = np.asarray(h1, dtype=complex)
    h2 = lg.h2_model(k_dc, tone_f, tone_h)
    keep = f <= tone_f[-1]
    if np.count_nonzero(keep) < 2:
        raise lg.LoopError("the .ac grid holds no point below the highest tone")
    t_loop = -h1[keep] * h2(f[keep])
    fc, pm = lg.margin(f[keep], t_loop, points=np.concatenate(([0.0], tone_f)))
    return fc, pm, t_loop[0]


def step_plan(records, g0):
    """Which held records give k_dc at the balance g0 (V): (kept, new), kept the records (of
    those given: dicts with 'g') that enter the chord and new the gate levels still to record,
    two in all.
    - Two given records at least STEP_V and at most STEP_SPAN_MAX apart whose centre lies
      within STEP_MID_TOL of g0: the pair whose centre is nearest g0 (then the narrower).
    - Else the record nearest g0, if it lies within lg.BAL_TOL of it, and a new one at its
      mirror image about g0, or STEP_V beyond it towards and past g0 when the mirror lies
      closer than STEP_V (the centre then within STEP_V / 2 of g0).
    - Else two new ones at g0 -+ STEP_V."""
    g0 = lg._scalar("g0", g0)
    recs = [r for r in records]
    for r in recs:
        lg._scalar("a record's gate", r["g"])
    best = None
    for a, b in combinations(recs, 2):
        span = abs(b["g"] - a["g"])
        off = abs(0.5 * (a["g"] + b["g"]) - g0)
        if lg.STEP_V - 1e-9 <= span <= STEP_SPAN_MAX and off <= STEP_MID_TOL:
            key = (off, span)
            if best is None or key < best[0]:
                best = (key, [a, b] if a["g"] < b["g"] else [b, a])
    if best is not None:
        return best[1], []
    near = min(recs, key=lambda r: abs(r["g"] - g0), default=None)
    if near is not None and abs(near["g"] - g0) <= lg.BAL_TOL:
        d = near["g"] - g0
        if 2 * abs(d) >= lg.STEP_V:
            g_new = g0 - d
        else:
            g_new = near["g"] - math.copysign(lg.STEP_V, d)
        return [near], [round(g_new, 6)]
    return [], [round(g0 - lg.STEP_V, 6), round(g0 + lg.STEP_V, 6)]


def measure(env):
    """Every simulation of the bench and its figures."""
    vt = round(env["vdd"] / 2, 6)
    log = []
    p = lg.balance(env, "pm_bal", BAND, vt, log=log)
    return measure_at(env, p, vt, log=log)


def measure_at(env, p, vt, tag="pm", log=()):
    """The broken-loop measurement around a settled point p (its gate p['g'], and the held
    records it came from in p['records'], if any); log: lines to print first."""
    g0 = p["g"]
    kept, new = step_plan(p.get("records", ()), g0)

    def small_signal():
        # each phase balanced at its own VPK (leakage into G drops across RF only in the slow
        # phase: lg.vpk_for_gate)
        out = {}
        for ph in PHASES:
            vpk, vset = lg.vpk_for_gate(env, f"{tag}_dc_{ph}", BAND, vt, g0, ph == "fast")
            out[ph] = lg.h1(env, f"{tag}_h1_{ph}", BAND, vt, vpk, vset, ph == "fast", g0)
        return out

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        added = [pool.submit(lg.balance_record, env, f"{tag}_step{i + 1}", BAND, vt, g)
                 for i, g in enumerate(new)]
        tone = {ph: pool.submit(tone_record, env, f"{tag}_tones_{ph}", BAND, vt, g0,
                                ph == "fast")
                for ph in PHASES}
        small = pool.submit(small_signal)
        pair = kept + [r.result() for r in added]
        st = lg.steps(*pair)
        h1 = small.result()
        h2 = {ph: tone_h2(*tone[ph].result(), ph) for ph in PHASES}
    res = {ph: phase_margin(*h1[ph], st["k_dc"], *h2[ph]) for ph in PHASES}
    worst, pm = lg.worst_phase({ph: r[1] for ph, r in res.items()})
    figs = {
        "pm_deg": pm,
        "pm_fast_deg": res["fast"][1], "pm_slow_deg": res["slow"][1],
        "fc_fast_mhz": res["fast"][0] / 1e6, "fc_slow_mhz": res["slow"][0] / 1e6,
        "t_dc": abs(res["slow"][2]), "h2_dc": st["k_dc"],
    }
    gs = sorted(r["g"] for r in pair)
    record = list(log) + [
        f"settled: G {g0:.4f} V, VPK {p['vpk']:.4f} V, VSET {p['vset']:.4f} V, "
        f"swing {p['a']:.4f} V, f {p['f'] / 1e9:.5f} GHz, tail {p['itail'] * 1e3:.4g} mA",
        f"steps: held records at G {gs[0]:.5f} and {gs[1]:.5f} V ({len(new)} added), centre "
        f"{(0.5 * (gs[0] + gs[1]) - g0) * 1e3:+.2f} mV from G0: {st}",
        f"worse phase: {worst}"]
    for ph in PHASES:
        record.append(f"H2 tones, FAST {'high' if ph == 'fast' else 'low'}: " + ", ".join(
            f"{fq / 1e6:g} MHz {abs(h):.4g} at {np.angle(h, deg=True):.2f} deg"
            for fq, h in zip(*h2[ph])))
    return figs, record, {"p": p, "h1": h1, "st": st, "h2": h2}


def print_cost():
    """The cost lines after a bench's figures."""
    for name, value in cost_figures().items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) > 1 and argv[1] == "check":
        return check_main()
    try:
        env = bench_env()
        figs, record, _ = measure(env)
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"pm refused: {exc}", file=sys.stderr)
        return 1
    for line in record:
        print(f"pm {line}", file=sys.stderr)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    print_cost()
    return 0


# ------------------------------------------------------------------ DR-3's check

INJ_AMP = 2e-3          # V: the tone in series with the ota's VPK input
INJ_FACTORS = (0.6, 1.0, 1.6)   # tones at these multiples of the broken loop's fast crossover
INJ_PERIODS = 2         # whole tone periods in each injection run's window: with one, the
                        # closed loop's residual drift moved T's phase by +-2 deg between
                        # drift models (tt, 25 C), as much as the check's own tolerance
CHECK_TOL_DEG = 2.0     # DR-3: the two methods agree within 2 degrees
NODE_VPK_INJ = "xf.xdut.vpk_inj"


def _blocks(text):
    """{subckt name: [lines]} of a SPICE file's .subckt blocks, continuation lines joined."""
    lines = joined_lines(text)
    out, name = {}, None
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            name = tok[1]
            out[name] = [line]
        elif name is not None:
            out[name].append(line)
            if tok and tok[0].lower() == ".ends":
                name = None
    return out


def injection_netlists(cells_text, top_text, fixture_text, port="VPK"):
    """diatank_inj and vco_fixture_inj: the top cell with the ota's input `port` (VPK, or
    VSET for the AM-PM run) on its own net PORT_INJ (so that a source can sit in series with
    it), and the fixture around it. Derived from the project's own files at run time; raises
    ValueError when their shape differs."""
    cells, top, fix = _blocks(cells_text), _blocks(top_text), _blocks(fixture_text)
    for what, blocks, name in (("cells", cells, "ota"), ("top", top, "diatank"),
                               ("fixture", fix, "vco_fixture")):
        if name not in blocks:
            raise ValueError(f"no .subckt {name} in the {what}")
    ports = cells["ota"][0].split()[2:]
    ports = [p for p in ports if "=" not in p]
    if port not in ports:
        raise ValueError(f"the ota has no {port} port")
    k = ports.index(port)
    out_top, hits = [], 0
    for line in top["diatank"]:
        tok = line.split()
        if tok and tok[0][:1].upper() == "X" and tok[-1] == "ota":
            tok[1 + k] = f"{port}_INJ"
            line = " ".join(tok)
            hits += 1
        elif tok and tok[0].lower() == ".subckt":
            tok[1] = "diatank_inj"
            line = " ".join(tok)
        elif tok and tok[0].lower() == ".ends":
            line = ".ends diatank_inj"
        out_top.append(line)
    out_fix, dut = [], 0
    for line in fix["vco_fixture"]:
        tok = line.split()
        if tok and tok[0][:1].upper() == "X" and tok[-1] == "diatank":
            tok[-1] = "diatank_inj"
            line = " ".join(tok)
            dut += 1
        elif tok and tok[0].lower() == ".subckt":
            tok[1] = "vco_fixture_inj"
            line = " ".join(tok)
        elif tok and tok[0].lower() == ".ends":
            line = ".ends vco_fixture_inj"
        out_fix.append(line)
    if hits != 1 or dut != 1:
        raise ValueError(f"{hits} ota instances in the top and {dut} diatank instances in the "
                         "fixture, need one each")
    return "\n".join(out_top + out_fix)


def injection_t(t, v, f_tone, band=BAND):
    """T at f_tone from a closed-loop injection run: the ota's differential input is
    e = VPK_INJ - VSET and the loop returns VPK - VSET to it, so T = -(VPK - VSET)/(VPK_INJ -
    VSET), by the lock-in over the last INJ_PERIODS whole tone periods. Also returns the
    gate's mean over them."""
    lg.need(v, ("v(tp)", "v(tn)", f"v({lg.NODE_VPK})", f"v({NODE_VPK_INJ})",
                f"v({lg.NODE_VSET})", f"v({lg.NODE_G})"))
    t1 = t[-1]
    t0 = t1 - INJ_PERIODS / f_tone
    if t0 - 1e-9 < t[0]:
        raise InvalidRun(f"injection run: the record is shorter than {INJ_PERIODS} tone periods")
    f = lg.oscillating(t, v["v(tp)"] - v["v(tn)"], t0, t1, band, "injection run")
    s = v[f"v({lg.NODE_VSET})"]
    e = lg.lock_in(t, v[f"v({NODE_VPK_INJ})"] - s, [f_tone], t0, t1, smooth=1 / f)[0]
    r = lg.lock_in(t, v[f"v({lg.NODE_VPK})"] - s, [f_tone], t0, t1, smooth=1 / f)[0]
    return -r / e, lg.mean_over(t, v[f"v({lg.NODE_G})"], t0, t1)


def product_at(raw, phase, freqs):
    """The broken-loop T = -H1 H2 at freqs from measure_at()'s raw results."""
    f, h1 = raw["h1"][phase]
    lf = np.log(np.asarray(f))
    q = np.log(np.asarray(freqs, dtype=float))
    mag = np.exp(np.interp(q, lf, np.log(np.abs(h1))))
    ph = np.interp(q, lf, np.unwrap(np.angle(h1)))
    h2 = lg.h2_model(raw["st"]["k_dc"], *raw["h2"][phase])
    return -mag * np.exp(1j * ph) * h2(np.asarray(freqs, dtype=float))


def check_main():
    """DR-3's test: the fast phase's margin by the broken-loop product against a closed-loop
    injection at the ota's VPK input, at the injection runs' own operating point."""
    try:
        env = bench_env()
        vt = round(env["vdd"] / 2, 6)
        figs, record, raw = measure(env)
        fc = figs["fc_fast_mhz"] * 1e6
        tones = [float("%.3g" % (fc * k)) for k in INJ_FACTORS]
        root = lg.ROOT
        derived = injection_netlists(Path(env["netlist"]).read_text(),
                                     (root / "netlist" / "diatank.spice").read_text(),
                                     (root / "benches" / "fixture.spice").read_text())
        inst = lg.fixture_lines(BAND, vt).replace(" vco_fixture ", " vco_fixture_inj ")
        nodes = ("tp", "tn", lg.NODE_G, lg.NODE_VPK, NODE_VPK_INJ, lg.NODE_VSET)

        def one(i, f_tone):
            body = "\n".join([derived, inst, lg.force_fast(True),
                              f"Vinj {NODE_VPK_INJ} {lg.NODE_VPK} sin(0 {INJ_AMP:g} {f_tone:.9g})"])
            span = INJ_PERIODS / f_tone
            t, v = lg.run_tran(env, f"pm_inj{i + 1}", body, lg.T_SETTLED + span, span + 10e-9,
                               nodes)
            return injection_t(t, v, f_tone)

        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            res = list(pool.map(lambda a: one(*a), enumerate(tones)))
        t_inj = np.array([r[0] for r in res])
        g_inj = float(np.mean([r[1] for r in res]))
        if abs(g_inj - raw["p"]["g"]) > 2e-3:
            # the product again, at the injection runs' operating point
            p = dict(raw["p"], g=g_inj)
            figs, record, raw = measure_at(env, p, vt, tag="pm_chk")
        t_prod = product_at(raw, "fast", tones)
        d_ph = np.degrees(np.angle(t_inj / t_prod))
        fc_i, pm_i = lg.margin(np.array(tones), t_inj)
        fc_p, pm_p = lg.margin(np.array(tones), t_prod)
    except (SimError, InvalidRun, TuneError, ValueError, OSError) as exc:
        print(f"pm check refused: {exc}", file=sys.stderr)
        return 1
    for line in record:
        print(f"pm {line}", file=sys.stderr)
    for f_tone, a, b, d in zip(tones, t_inj, t_prod, d_ph):
        print(f"pm check {f_tone / 1e6:g} MHz: injection |T| {abs(a):.4g} at "
              f"{np.angle(a, deg=True):.2f} deg, broken loop |T| {abs(b):.4g} at "
              f"{np.angle(b, deg=True):.2f} deg", file=sys.stderr)
    out = {"pm_fast_deg": figs["pm_fast_deg"], "pm_fast_tones_deg": pm_p,
           "pm_fast_inj_deg": pm_i, "pm_check_diff_deg": pm_i - pm_p,
           "check_phase_diff_max_deg": float(np.max(np.abs(d_ph))),
           "fc_fast_inj_mhz": fc_i / 1e6, "g_inj_v": g_inj}
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    print_cost()
    if abs(pm_i - pm_p) > CHECK_TOL_DEG:
        print(f"pm check FAILED: the two methods differ by {pm_i - pm_p:+.2f} deg "
              f"(limit {CHECK_TOL_DEG:g})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
