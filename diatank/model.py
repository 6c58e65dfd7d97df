"""Top floor: the model bench. The behavioural model (model/diatank.va, a static Verilog-A map
compiled by OpenVAF) gets its parameters from block simulations run here, at the bench's own
corner and in the same run, and is compared with the whole transistor circuit's frequency at all
eight band codes.

A command bench (signoff runs it at tt, from the project's root, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD set).

1. Block simulations (plain decks in benches/, model_*.sp, by the trapezoidal rule at a 2 ps
   step), each block driven across TP-TN by a differential sinusoid at about the carrier
   (2.45 GHz). The fundamental of the block's own current against the drive's voltage is its
   admittance at the swing: Im(Y)/w its large-signal effective capacitance, Re(Y) its loss
   (architecture, "Benches and figures", model row; design review DR-10).
   - band (model_band.sp, the band alone) at every code at VTUNE mid and 0.9 V, and band 0 at
     five VTUNE values from end to end at 0.8 and 1.0 V: the band's fixed part, one step a code
     bit, and the varactor's C-V (a tanh) whose average over the swing (the fundamental's
     weighting, (2/pi) sin^2) fits the large-signal values.
   - core and peak detector (model_tank.sp): each on the tank as the VCO loads it (the coil,
     the tail current as an ideal source into CT, the other blocks on TP, TN), the drive one
     floating source so that the common mode and its 2f ripple find their own level, at six
     (swing, tail current) points: the core's capacitance and its current-limited factor k
     (G_core = -(2/pi) k I / A), each a plane in I and A; the detector's VPK - VSET, a plane in
     A and I, at the bench's supply and (two points) 50 mV above it.
   - ota (model_ota.sp, .dc with the tail and the detector's replica): the slow ota's input
     requirement VPK - VSET at the first guess's tail current (loopgain.first_current). The
     amplitude map is the swing where the detector's VPK - VSET meets it: A(I, VDD).
   - buffer (model_buffer.sp, into its next stage).
   - the coil (model_coil.sp, .ac of its macro model, netlist/coil.spice, differential): its
     own capacitance C_coil(f) = Im(Y)/w + 1/(w^2 L(T)) and loss G_coil(f), fitted over 1.8 to
     3.4 GHz. L(T) is diatank.tuning.coil_l's law, which is the coil model's own (its Ls sets at
     -25, 0, 25 and 200 C, linear between): the model takes the four sets, and the bench checks
     the coil model's inductance at 50 MHz against it (0.5%).
2. The parameters, fitted; the model compiled by OpenVAF into the run folder and evaluated by
   ngspice at the eight band codes, VTUNE mid, the bench's temperature and supply.
3. The whole transistor circuit at the same eight points: the slow phase's DC balance
   (diatank.loopgain.balance: held-gate records of 180 ns, by the trapezoidal rule as the tune
   bench's), one a code, run in parallel threads (one ngspice run a thread) beside the block
   simulations.
Prints f_err_pct (the worst |f_model / f_transistor - 1| x 100 over the eight codes, every code
required), f_model_ghz_b<N> and f_tr_ghz_b<N> a code, the model's and the balances' swing and
tail current a code (a_model_v_b<N>, a_tr_v_b<N>, i_model_ma_b<N>, i_tr_ma_b<N>), a_err_pct and
i_err_pct (their worst), then the cost lines tran_us, cpu_s, ngspice_runs
(diatank.sim.cost_figures; only the whole-VCO records are charged as transient).
`python3 -m diatank.model curves` prints the model's tuning curves (8 bands over VTUNE 0.2 to
1.0 V at -25, 25 and 125 C, source "model"), its parameters from block simulations at those
temperatures; write_map() writes the same map as a table for the logic bench.
Any failed simulation, refused record, failed fit or missing code prints nothing and exits 1.
"""

import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError, cost_figures, print_figures, read_table, run_deck
from diatank.tuning import (BAND_CODES, COIL_LS, DECK_INCLUDES, TuneError, bench_env, coil_l,
                            header_temp, template_deck, vtune_ends)
from diatank.waves import InvalidRun

ROOT = Path(__file__).resolve().parents[1]
VA_SOURCE = ROOT / "model" / "diatank.va"
DECKS = {name: ROOT / "benches" / f"model_{name}.sp"
         for name in ("band", "tank", "buffer", "ota", "coil")}


class ModelError(ValueError):
    """A block figure, a fit or a model evaluation that can't be trusted: the bench prints
    nothing for it."""


# ------------------------------------------------------------------ the fundamental

def phasor(t, x, f, t0, t1):
    """The complex amplitude X of the tone at f (Hz) in x(t) over [t0, t1], which must hold a
    whole number of its periods (to 1e-6): x ~ Re(X exp(j 2 pi f t)) + the rest, read as the
    single-bin DFT of x, linear between its samples, on a uniform grid of 256 points a period
    (the record's own time, so two signals of one record compare in phase)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 8:
        raise ModelError("a record needs equal time and value arrays of 8 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))) or np.any(np.diff(t) <= 0):
        raise ModelError("a record's time must rise and its values be finite")
    if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
        raise ModelError(f"the tone's frequency {f!r} is not a positive number")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ModelError(f"[{t0:.4g}, {t1:.4g}] s is not inside the record "
                         f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    periods = (t1 - t0) * f
    n = round(periods)
    if n < 1 or abs(periods - n) > 1e-6 * max(1.0, periods):
        raise ModelError(f"[t0, t1] holds {periods:.6g} periods of {f:g} Hz, not a whole number")
    m = 256 * n
    tu = t0 + (t1 - t0) * np.arange(m) / m
    if np.max(np.diff(t[(t >= t0) & (t <= t1)]), initial=0.0) > 0.25 / f:
        raise ModelError("the record's steps are too long for the tone (over a quarter period)")
    xu = np.interp(tu, t, x)
    return complex(2.0 * np.mean(xu * np.exp(-2j * np.pi * f * tu)))


def admittance(t, v, i, f, t0, t1):
    """(C, G): the large-signal effective capacitance (F) and conductance (S) of a port whose
    voltage v and current i (into the port) were recorded, from their fundamentals at f over
    [t0, t1] (whole periods): Y = I1 / V1, C = Im(Y) / (2 pi f), G = Re(Y)."""
    vp = phasor(t, v, f, t0, t1)
    if not abs(vp) > 0:
        raise ModelError("the drive has no fundamental")
    y = phasor(t, i, f, t0, t1) / vp
    return y.imag / (2 * np.pi * f), y.real


def window(t_stop, f, span):
    """[t0, t_stop]: the whole periods of f that fit in the last span seconds before t_stop."""
    n = math.floor(span * f + 1e-9)
    if n < 1:
        raise ModelError(f"{span:g} s holds no period of {f:g} Hz")
    return t_stop - n / f, t_stop


def differential(rec):
    """(v_d, i_d) of a two-pin drive record: v(tp) - v(tn), and the differential port's
    current (i into TP - i into TN) / 2 (the port whose power is v_d i_d)."""
    return rec["v(tp)"] - rec["v(tn)"], 0.5 * (rec["i(vitp)"] - rec["i(vitn)"])


# ------------------------------------------------------------------ block runs

T_STEP = 2e-12          # s: the block transients' maximum step
T_RAMP = 5e-9           # s: the drive's amplitude ramp
SPAN = 8e-9             # s: the window of whole periods the fundamental is read over
# s: the band's varactor tie released, and its record's end. Scratch runs of model_band.sp (tt
# 25 C, 0.9 V at 2.45 GHz, 6 ns windows): band 0 at VTUNE 0.2 V, released at 30 ns, read
# 1668.32 fF over windows ending at 20 and 26 ns (the tie's 1 kohm still on) and 1668.07 fF at
# every window ending from 38 to 50 ns; band 7 at VTUNE 0.6 V, released at 20 ns, 2406.498 and
# 2406.504 fF over windows ending at 32 and 38 ns (and 2406.78 fF driven at 2.1 GHz: the drive's
# frequency moves C by 0.01% over the bands' span, the loss as f^2)
BAND_RELEASE = 20e-9
BAND_STOP = 36e-9
BUFFER_STOP = 24e-9
# s: the tank deck's end. VPK settles with a time constant of about 14 ns: a scratch run of
# model_tank.sp to 140 ns (tt 25 C, 0.9 V, 3.0 mA) read VPK - VSET over 8 ns windows ending at
# 60, 80, 90 and 140 ns as -6.961, -6.430, -6.344 and -6.263 mV (the core's C 90.320, 90.325,
# 90.326 and 90.328 fF): at 90 ns 0.08 mV short, 0.25 mV of swing
TANK_STOP = 90e-9
F_DRIVE = 2.45e9        # Hz: the drive, about the carrier (the bands span about 2.1 to 2.9 GHz)


def run_block(env, temp, name, block, values, vectors, vdd=None):
    """Run the plain deck benches/model_BLOCK.sp (its .param line set to values) in
    env['dir']/NAME after the header at temp (header_for), the leaves' netlist and the levels
    above them; returns {vector: array} of its record.txt with repeated breakpoint rows dropped. A block
    alone is not charged as whole-VCO transient (charged=False). vdd: the supply (default the
    bench's)."""
    folder = Path(env["dir"]) / name
    run_deck(template_deck(DECKS[block], values), folder, name,
             header=header_for(env, temp, vdd), netlist=env["netlist"], includes=DECK_INCLUDES,
             charged=False)
    table = read_table(folder / "record.txt", ["time"] + list(vectors))
    t = table["time"]
    keep = np.r_[t[1:] != t[:-1], True]
    return {k: v[keep] for k, v in table.items()}


DRIVE = ("v(tp)", "v(tn)", "i(vitp)", "i(vitn)")


def _drive_values(a, f, t_stop, **more):
    values = {"p_a": a, "p_f": f, "p_tramp": T_RAMP, "p_tstop": t_stop,
              "p_tstart": t_stop - SPAN - 1e-9, "p_tmax": T_STEP}
    values.update(more)
    return values


def _end(rec, t_stop):
    """The record's last time, which must be its deck's stop time (to 1 ps)."""
    end = float(rec["time"][-1])
    if abs(end - t_stop) > 1e-12:
        raise ModelError(f"the record ends at {end:.6g} s, not at its stop time {t_stop:.6g} s")
    return end


def _admittance_of(rec, f, t_stop):
    t0, t1 = window(_end(rec, t_stop), f, SPAN)
    vd, idr = differential(rec)
    return admittance(rec["time"], vd, idr, f, t0, t1)


VCM = 0.6               # V: the tank's common mode in the AC-coupled blocks' decks (no bias of
                        # theirs depends on it)


def band_point(env, temp, code, vtune, a, f=F_DRIVE):
    """dict(c, g) of the band at code and VTUNE driven at a (V peak differential) and f."""
    name = f"mb_t{temp:g}_b{code}_v{vtune:.3f}_a{a:.4f}_f{f / 1e9:.4f}"
    values = _drive_values(a, f, BAND_STOP, p_code=code, p_vt=vtune, p_vcm=VCM,
                           p_trel=BAND_RELEASE)
    rec = run_block(env, temp, name, "band", values, DRIVE)
    c, g = _admittance_of(rec, f, BAND_STOP)
    return {"c": c, "g": g}


TANK_CODE = 4           # the band code (at VTUNE mid) on the tank deck: the middle of the bands


def tank_point(env, temp, a, i, vdd=None, f=F_DRIVE):
    """dict(core, pk) of the core and the detector on the tank (benches/model_tank.sp) driven
    at a (V peak differential) and f with the tail current i (A), at supply vdd (default the
    bench's), band TANK_CODE at VTUNE mid: core dict(a, i, c, g, k, vct), with k = -G A pi /
    (2 I) the current-limited pair's factor (1 when the whole tail current switches from side
    to side as a square wave) and vct the centre tap's mean; pk dict(a, i, c, g, vpk, vset),
    VPK and VSET their means over the window."""
    vdd = env["vdd"] if vdd is None else vdd
    v_lo, v_hi = vtune_ends(vdd)
    name = f"mt_t{temp:g}_a{a:.4f}_i{i * 1e3:.4f}_vdd{vdd:.3f}"
    values = _drive_values(a, f, TANK_STOP, p_i=i, p_code=TANK_CODE,
                           p_vt=round(0.5 * (v_lo + v_hi), 6), p_trel=BAND_RELEASE)
    rec = run_block(env, temp, name, "tank", values,
                    DRIVE + ("v(ct)", "i(vipp)", "i(vipn)", "v(vpk)", "v(vset)"), vdd=vdd)
    t_end = _end(rec, TANK_STOP)
    t0, t1 = window(t_end, f, SPAN)
    vd, i_core = differential(rec)
    c, g = admittance(rec["time"], vd, i_core, f, t0, t1)
    if not g < 0:
        raise ModelError(f"{name}: the core gives no negative conductance ({g * 1e3:.4g} mS)")
    cp, gp = admittance(rec["time"], vd, 0.5 * (rec["i(vipp)"] - rec["i(vipn)"]), f, t0, t1)
    sel = (rec["time"] >= t0) & (rec["time"] <= t1)
    mean = lambda x: float(np.mean(rec[x][sel]))
    return {"core": {"a": a, "i": i, "c": c, "g": g, "k": -g * a * math.pi / (2 * i),
                     "vct": mean("v(ct)")},
            "pk": {"a": a, "i": i, "c": cp, "g": gp, "vpk": mean("v(vpk)"),
                   "vset": mean("v(vset)")}}


def buffer_point(env, temp, a, f=F_DRIVE):
    """dict(c, g) of the buffer (into its next stage) driven at a and f."""
    name = f"mbuf_t{temp:g}_a{a:.4f}_f{f / 1e9:.4f}"
    rec = run_block(env, temp, name, "buffer", _drive_values(a, f, BUFFER_STOP, p_vcm=VCM),
                    DRIVE)
    c, g = _admittance_of(rec, f, BUFFER_STOP)
    return {"c": c, "g": g}


def header_for(env, temp, vdd=None):
    """The header for a run at temp (C) and supply vdd (V, default the bench's): the bench's
    own, or a copy in the run folder with its .temp (and .param vdd) line set."""
    own_t = header_temp(env["header"])
    vdd = env["vdd"] if vdd is None else vdd
    if abs(own_t - temp) < 1e-9 and abs(vdd - env["vdd"]) < 1e-12:
        return Path(env["header"])
    text = Path(env["header"]).read_text()
    text, n = re.subn(r"(?im)^(\s*\.temp\s+)\S+", lambda m: m.group(1) + repr(float(temp)), text)
    if n != 1:
        raise ModelError(f"{env['header']} sets .temp {n} times, not once")
    text, n = re.subn(r"(?im)^(\s*\.param\s+vdd\s*=\s*)\S+", lambda m: m.group(1) + repr(float(vdd)),
                      text)
    if n != 1:
        raise ModelError(f"{env['header']} sets .param vdd {n} times, not once")
    path = Path(env["dir"]) / f"header_t{temp:g}_vdd{vdd:.3f}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    with _HEADER_LOCK:
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
    return path


_HEADER_LOCK = threading.Lock()


VCT = 0.45              # V: the centre tap's level in the ota's deck (the tank deck's centre tap
                        # read 0.44 to 0.48 V at tt 25 C); the tail's current barely moves with it


def ota_requirement(env, temp, i_target, vdd=None):
    """The slow ota's input requirement e = VPK - VSET (V) at which it drives the tail (EN high,
    FAST low, at DC; VSET from the detector's replica) to carry i_target (A) into CT: the slow
    loop's balance holds VPK there, not at VSET (benches/model_ota.sp)."""
    vdd = env["vdd"] if vdd is None else vdd
    name = f"mota_t{temp:g}_vdd{vdd:.3f}"
    folder = Path(env["dir"]) / name
    values = {"p_vct": VCT, "p_vlo": 0.3, "p_vhi": vdd - 0.3, "p_vstep": 0.1e-3}
    run_deck(template_deck(DECKS["ota"], values), folder, name,
             header=header_for(env, temp, vdd), netlist=env["netlist"], includes=DECK_INCLUDES,
             charged=False)
    tab = read_table(folder / "sweep.txt", ["v-sweep", "v(vset)", "itail"])
    try:
        vpk = lg.solve_level(tab["v-sweep"], tab["itail"], i_target)
    except lg.LoopError as exc:
        raise ModelError(f"{name}: the tail never carries {i_target * 1e3:.3f} mA once as VPK "
                         f"sweeps: {exc}") from None
    return vpk - float(np.interp(vpk, tab["v-sweep"], tab["v(vset)"]))


COIL = ROOT / "netlist" / "coil.spice"


def above(header, files):
    """Those of files (paths) that the header does not already include (a signoff header
    includes the configuration's spice.include, the coil among them)."""
    named = set()
    for line in Path(header).read_text(errors="replace").splitlines():
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if m:
            named.add(Path(m.group(1)).resolve())
    return [f for f in files if Path(f).resolve() not in named]


def coil_figures(env, temp):
    """The coil's own differential capacitance and loss beside L(T) (coil_l): dict(cl0, cl2,
    cl4, gl0, gl1, gl2) of C_coil(f) = Im(Y)/w + 1/(w^2 L) = cl0 + cl2 x^2 + cl4 / x^4 (the
    last the series resistance's share, R^2 / (w^4 L^3)) and G_coil(f) = Re(Y) = gl0 / x^2 +
    gl1 + gl2 x^2 (x = f / F_DRIVE) fitted from .ac over 1.8..3.4 GHz, l_lf, the coil model's
    own inductance at 50 MHz, which must lie within 0.5% of L(T), and the fits' worst residuals
    (c_res in F, g_res_pct), which must lie within 0.5 fF and 1%."""
    name = f"mcoil_t{temp:g}"
    folder = Path(env["dir"]) / name
    header = header_for(env, temp)
    run_deck(template_deck(DECKS["coil"], {"p_flo": 1.8e9, "p_fhi": 3.4e9, "p_n": 33}), folder,
             name, header=header, includes=above(header, [COIL]), charged=False)
    tab = read_table(folder / "coil.txt", ["frequency", "y"])
    lf = read_table(folder / "lf.txt", ["frequency", "z"])
    l_t = coil_l(temp)
    f0 = float(np.real(lf["frequency"][0]))
    l_lf = float(np.imag(lf["z"][0])) / (2 * np.pi * f0)
    if not abs(l_lf / l_t - 1.0) < 0.005:
        raise ModelError(f"{name}: the coil model's inductance at 50 MHz is {l_lf * 1e9:.4f} nH, "
                         f"not within 0.5% of L(T) = {l_t * 1e9:.4f} nH (diatank.tuning.coil_l)")
    f = np.real(tab["frequency"])
    y = np.asarray(tab["y"], dtype=complex)
    w = 2 * np.pi * f
    c = y.imag / w + 1.0 / (w * w * l_t)
    g = y.real
    x = f / F_DRIVE
    xc = np.c_[np.ones_like(x), x * x, x ** -4]
    cc, *_ = np.linalg.lstsq(xc, c, rcond=None)
    xg = np.c_[x ** -2, np.ones_like(x), x * x]
    gc, *_ = np.linalg.lstsq(xg, g, rcond=None)
    out = {"cl0": float(cc[0]), "cl2": float(cc[1]), "cl4": float(cc[2]), "gl0": float(gc[0]),
           "gl1": float(gc[1]), "gl2": float(gc[2]), "l_lf": l_lf,
           "c_res": float(np.max(np.abs(xc @ cc - c))),
           "g_res_pct": float(100 * np.max(np.abs(xg @ gc / g - 1)))}
    if not (out["c_res"] < 0.5e-15 and out["g_res_pct"] < 1.0):
        raise ModelError(f"{name}: the coil's fit leaves {out['c_res'] * 1e15:.3f} fF and "
                         f"{out['g_res_pct']:.2f}% (over 0.5 fF or 1%)")
    return out


# ------------------------------------------------------------------ fits

NQ = 64                 # the average over the swing: as model/diatank.va's NQ


def varactor_average(vt, a, v0, w, m, nq=NQ):
    """The varactor's C-V shape (1 + tanh((v0 - u) / w)) / 2 averaged over the swing a with the
    fundamental's weighting, (2/pi) integral over 0..pi of shape(vt - m a cos th) sin^2 th: the
    equation model/diatank.va evaluates (midpoint rule, nq points). vt, a: arrays or numbers."""
    vt = np.asarray(vt, dtype=float)[..., None]
    a = np.asarray(a, dtype=float)[..., None]
    th = np.pi * (np.arange(nq) + 0.5) / nq
    u = vt - m * a * np.cos(th)
    shape = 0.5 * (1.0 + np.tanh((v0 - u) / w))
    return 2.0 / nq * np.sum(shape * np.sin(th) ** 2, axis=-1)


def fit_varactor(vt, a, c):
    """The band's varactor from its large-signal capacitances c (F) at VTUNE vt and swing a
    (arrays, one band code): c = c_fix + cv_span varactor_average(vt, a, cv_v0, cv_w, cv_m).
    c_fix and cv_span by least squares for each (cv_v0, cv_w, cv_m); those by a grid, then
    Gauss-Newton steps. Returns dict(c_fix, cv_span, cv_v0, cv_w, cv_m, res): res the worst
    residual (F). ModelError for fewer than 6 points or a fit that leaves its bounds."""
    vt, a, c = (np.asarray(x, dtype=float) for x in (vt, a, c))
    if not (vt.shape == a.shape == c.shape and vt.ndim == 1 and vt.size >= 6):
        raise ModelError("the varactor's fit needs 6 or more (VTUNE, swing, C) points")
    if len(set(np.round(a, 6))) < 2:
        raise ModelError("the varactor's fit needs two swings or more")

    def solve(p):
        basis = varactor_average(vt, a, p[0], p[1], p[2])
        x = np.c_[np.ones_like(basis), basis]
        coef, *_ = np.linalg.lstsq(x, c, rcond=None)
        return x @ coef - c, coef

    best = None
    for v0 in np.linspace(-0.5, 1.5, 41):
        for w in np.geomspace(0.03, 1.0, 21):
            for m in np.linspace(0.0, 0.8, 17):
                r, _ = solve((v0, w, m))
                s = float(r @ r)
                if best is None or s < best[0]:
                    best = (s, np.array([v0, w, m]))
    p = best[1]
    lam = 1e-3
    r, _ = solve(p)
    s = float(r @ r)
    for _ in range(200):
        h = np.array([1e-5, 1e-5 * max(p[1], 1e-3), 1e-5])
        jac = np.empty((r.size, 3))
        for k in range(3):
            q = p.copy()
            q[k] += h[k]
            jac[:, k] = (solve(q)[0] - r) / h[k]
        jtj = jac.T @ jac
        step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-30), -jac.T @ r)
        q = p + step
        if q[1] <= 0 or q[2] < 0:
            lam *= 10
            continue
        rq, _ = solve(q)
        sq = float(rq @ rq)
        if sq < s:
            p, r, s = q, rq, sq
            lam = max(lam / 10, 1e-9)
            if np.max(np.abs(step) / np.maximum(np.abs(p), 1e-3)) < 1e-9:
                break
        else:
            lam *= 10
            if lam > 1e9:
                break
    r, coef = solve(p)
    if not (0 < p[1] < 2.0 and 0 <= p[2] < 2.0 and -1.0 < p[0] < 2.5 and coef[1] > 0):
        raise ModelError(f"the varactor's fit left its bounds: v0 {p[0]:.4g} V, w {p[1]:.4g} V, "
                         f"m {p[2]:.4g}, span {coef[1]:.4g} F")
    return {"c_fix": float(coef[0]), "cv_span": float(coef[1]), "cv_v0": float(p[0]),
            "cv_w": float(p[1]), "cv_m": float(p[2]), "res": float(np.max(np.abs(r)))}


def bits(code):
    """(b0, b1, b2) of a band code 0..7."""
    if code not in BAND_CODES:
        raise ModelError(f"band code {code!r} is not one of {BAND_CODES}")
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def fit_bits(values):
    """One step a code bit from {code: value} (all eight codes): value(code) - value(0) =
    b0 s0 + b1 s1 + b2 s2 by least squares. Returns ((s0, s1, s2), worst residual)."""
    if sorted(values) != list(BAND_CODES):
        raise ModelError(f"the bit fit needs all eight codes, got {sorted(values)}")
    x = np.array([bits(k) for k in range(1, 8)], dtype=float)
    y = np.array([values[k] - values[0] for k in range(1, 8)])
    s, *_ = np.linalg.lstsq(x, y, rcond=None)
    return tuple(float(v) for v in s), float(np.max(np.abs(x @ s - y)))


def fit_plane(points, key, a_ref, i_ref):
    """value = v0 + v_i (I - i_ref) + v_a (A - a_ref) by least squares over points [dict(a, i,
    KEY)] (three or more, not on a line). Returns (v0, v_i, v_a, worst residual)."""
    if len(points) < 3:
        raise ModelError("a plane needs three points or more")
    x = np.array([[1.0, p["i"] - i_ref, p["a"] - a_ref] for p in points])
    y = np.array([p[key] for p in points])
    if np.linalg.matrix_rank(x) < 3:
        raise ModelError("the core's points lie on a line: no plane")
    v, *_ = np.linalg.lstsq(x, y, rcond=None)
    return float(v[0]), float(v[1]), float(v[2]), float(np.max(np.abs(x @ v - y)))


def swing_map(points, e_req, i_ref):
    """The amplitude map from detector points [dict(a, i, vpk, vset)]: the swing at which
    VPK - VSET equals e_req, a_set + a_i (I - i_ref). With two points at one current, the line
    through them (a_i = 0, a_set then at that current); with three or more, the plane
    VPK - VSET = d0 + d_a (A - a0) + d_i (I - i_ref) by least squares. VPK - VSET must rise
    with the swing. Returns (a_set, a_i)."""
    if len(points) < 2:
        raise ModelError("the amplitude map takes two detector points or more")
    a = np.array([p["a"] for p in points], dtype=float)
    i = np.array([p["i"] for p in points], dtype=float)
    d = np.array([p["vpk"] - p["vset"] for p in points], dtype=float)
    a0 = float(np.mean(a))
    if len(set(np.round(a, 9))) < 2:
        raise ModelError("the detector's points hold one swing only")
    if len(set(np.round(i, 12))) < 2:
        x = np.c_[np.ones_like(a), a - a0]
        (d0, da), *_ = np.linalg.lstsq(x, d, rcond=None)
        di = 0.0
        i_at = float(i[0])
    else:
        if len(points) < 3:
            raise ModelError("a plane in swing and current needs three points")
        x = np.c_[np.ones_like(a), a - a0, i - i_ref]
        (d0, da, di), *_ = np.linalg.lstsq(x, d, rcond=None)
        i_at = i_ref
    if not da > 0:
        raise ModelError(f"VPK - VSET does not rise with the swing ({da * 1e3:.4g} mV/V)")
    # VPK - VSET = e_req: A = a0 + (e_req - d0 - di (I - i_ref)) / da
    a_set = a0 + (e_req - d0 - di * (i_at - i_ref)) / da
    return float(a_set), float(-di / da)


# ------------------------------------------------------------------ block simulations

A_REF = design.A_NOM    # V: the core's and the drives' reference swing
I_REF = lg.I_FIRST      # A: the core's reference tail current (25 C's first guess)
A_BAND = (0.8, 1.0)     # V: the band 0 VTUNE sweep's two swings (about A_NOM: the model's swing
                        # lies inside them at every corner of the run bench, -6.9 to +8.9%)
N_VT = 5                # VTUNE values of that sweep, from end to end
DV_SUPPLY = 0.05        # V: the supply step of the amplitude map's dA/dVDD
# (A, I / first_current) of the tank runs: the core's plane over the swings 0.8 to 1.0 V and
# 0.6 to 1.2 times the first guess's current (the balances' currents at tt 25 C ran 1.9 to 2.8 mA
# about its 2.5); the detector's plane from those within 5% of A_NOM, either side of its root
TANK_POINTS = ((0.95 * A_REF, 1.0), (1.05 * A_REF, 1.0), (A_REF, 0.6), (A_REF, 1.2),
               (0.8, 0.9), (1.0, 0.9))
PK_SPAN = 0.05          # the detector's points: swings within 5% of A_NOM
TANK_SUPPLY = ((0.95 * A_REF, 1.0), (1.05 * A_REF, 1.0))   # the same at VDD + DV_SUPPLY


def block_jobs(env, temp):
    """[(key, function, args)] of every block simulation at temp, each one ngspice run."""
    v_lo, v_hi = vtune_ends(env["vdd"])
    vt_mid = 0.5 * (v_lo + v_hi)
    i1 = lg.first_current(temp)
    jobs = [(("coil",), coil_figures, (env, temp))]
    for vdd in (env["vdd"], env["vdd"] + DV_SUPPLY):
        jobs.append((("ota", vdd), ota_requirement, (env, temp, i1, vdd)))
    for a, r in TANK_POINTS:
        jobs.append((("tank", env["vdd"], a, r * i1), tank_point, (env, temp, a, r * i1)))
    for a, r in TANK_SUPPLY:
        vdd = env["vdd"] + DV_SUPPLY
        jobs.append((("tank", vdd, a, r * i1), tank_point, (env, temp, a, r * i1, vdd)))
    for code in BAND_CODES:
        jobs.append((("band", code, vt_mid, A_REF), band_point, (env, temp, code, vt_mid, A_REF)))
    for vt in np.linspace(v_lo, v_hi, N_VT):
        for a in A_BAND:
            jobs.append((("band", 0, float(vt), a), band_point, (env, temp, 0, float(vt), a)))
    jobs.append((("buffer",), buffer_point, (env, temp, A_REF)))
    return jobs


def amplitude(results, vdd):
    """dict(a_set, a_i, i_at, e_req, pk): the amplitude map at supply vdd from the tank runs
    there (their detectors within PK_SPAN of A_NOM) and the ota's requirement: where VPK - VSET
    meets it. With two currents among the runs, a_set at I_REF and the slope a_i in the tail
    current; with one, a_set at that current (i_at) and a_i zero."""
    pts = [r["pk"] for k, r in results.items() if k[0] == "tank" and abs(k[1] - vdd) < 1e-9
           and abs(k[2] / A_REF - 1.0) <= PK_SPAN + 1e-9]
    e_req = results[("ota", vdd)]
    a_set, a_i = swing_map(pts, e_req, I_REF)
    currents = {round(p["i"], 12) for p in pts}
    return {"a_set": a_set, "a_i": a_i, "e_req": e_req, "pk": pts,
            "i_at": I_REF if len(currents) > 1 else pts[0]["i"]}


def quantities(env, temp, results):
    """The model's fitted quantities at temp (a dict named as model/diatank.va's parameters,
    without their _t1, _t2) from the block jobs' results {key: result}, and notes (lines for
    the record)."""
    v_lo, v_hi = vtune_ends(env["vdd"])
    vt_mid = 0.5 * (v_lo + v_hi)
    q, notes = {}, []
    amp = amplitude(results, env["vdd"])
    amp_hi = amplitude(results, env["vdd"] + DV_SUPPLY)
    q["a_set"], q["a_i"] = amp["a_set"], amp["a_i"]
    # the higher supply's runs are at the first current: compare there
    a_lo = amp["a_set"] + amp["a_i"] * (amp_hi["i_at"] - I_REF)
    q["a_vdd"] = (amp_hi["a_set"] - a_lo) / DV_SUPPLY
    notes.append(f"amplitude: {amp['a_set']:.5f} V at {I_REF * 1e3:g} mA and {env['vdd']:.3f} V, "
                 f"{amp['a_i']:.4g} V/A (ota requirement {amp['e_req'] * 1e3:.3f} mV); at "
                 f"{amp_hi['i_at'] * 1e3:.3f} mA {a_lo:.5f} V, and {amp_hi['a_set']:.5f} V at "
                 f"{env['vdd'] + DV_SUPPLY:.3f} V; detector points: "
                 + "; ".join(f"A {p['a']:.4f} V, I {p['i'] * 1e3:.3f} mA: VPK - VSET "
                             f"{(p['vpk'] - p['vset']) * 1e3:.3f} mV" for p in amp["pk"]))
    # band: the varactor from band 0 over VTUNE at two swings (and at VTUNE mid at A_REF)
    sweep = [(k[2], k[3], r["c"]) for k, r in results.items() if k[0] == "band" and k[1] == 0]
    vt, a, c = (np.array(x) for x in zip(*sorted(sweep)))
    var = fit_varactor(vt, a, c)
    notes.append("varactor: " + ", ".join(f"{k} {v:.6g}" for k, v in var.items()))
    mid = {code: results[("band", code, vt_mid, A_REF)] for code in BAND_CODES}
    steps, res = fit_bits({k: v["c"] for k, v in mid.items()})
    notes.append(f"band steps per bit: " + ", ".join(f"{s * 1e15:.3f} fF" for s in steps)
                 + f" (worst residual over the codes {res * 1e15:.3f} fF)")
    # the fixed part: band 0 at VTUNE mid and A_REF, less the varactor's fitted share there
    c0 = mid[0]["c"]
    q["c_fix"] = c0 - var["cv_span"] * float(varactor_average(vt_mid, A_REF, var["cv_v0"],
                                                               var["cv_w"], var["cv_m"]))
    notes.append(f"band 0 at VTUNE mid: {c0 * 1e15:.3f} fF; the fit's own c_fix "
                 f"{var['c_fix'] * 1e15:.3f} fF, taken {q['c_fix'] * 1e15:.3f} fF")
    for k in ("cv_span", "cv_v0", "cv_w", "cv_m"):
        q[k] = var[k]
    q["c_bit0"], q["c_bit1"], q["c_bit2"] = steps
    gsteps, _ = fit_bits({k: v["g"] for k, v in mid.items()})
    q["g_fix"] = mid[0]["g"]
    q["g_bit0"], q["g_bit1"], q["g_bit2"] = gsteps
    gv = {}
    for vtk, ak, _ in sweep:
        gv.setdefault(round(vtk, 9), []).append(results[("band", 0, vtk, ak)]["g"])
    xs = np.array(sorted(gv)) - vt_mid
    ys = np.array([np.mean(gv[k]) for k in sorted(gv)])
    g2, g1, _ = np.polyfit(xs, ys, 2)
    q["g_vt1"], q["g_vt2"] = float(g1), float(g2)
    # core
    cores = [r["core"] for k, r in results.items()
             if k[0] == "tank" and abs(k[1] - env["vdd"]) < 1e-9]
    q["cc0"], q["cc_i"], q["cc_a"], cres = fit_plane(cores, "c", A_REF, I_REF)
    q["kc0"], q["kc_i"], q["kc_a"], kres = fit_plane(cores, "k", A_REF, I_REF)
    notes.append("core: " + "; ".join(f"A {p['a']:.3f} V, I {p['i'] * 1e3:.3f} mA: C "
                                      f"{p['c'] * 1e15:.3f} fF, k {p['k']:.4f}, CT "
                                      f"{p['vct']:.4f} V" for p in cores)
                 + f" (plane residuals {cres * 1e15:.3f} fF, {kres:.4f})")
    buf = results[("buffer",)]
    q["c_buf"], q["g_buf"] = buf["c"], buf["g"]
    pk = amp["pk"]
    q["c_pk"] = float(np.mean([p["c"] for p in pk]))
    q["g_pk"] = float(np.mean([p["g"] for p in pk]))
    coil = results[("coil",)]
    for k in ("cl0", "cl2", "cl4", "gl0", "gl1", "gl2"):
        q[k] = coil[k]
    notes.append(f"buffer {buf['c'] * 1e15:.3f} fF, detector {q['c_pk'] * 1e15:.3f} fF, coil's "
                 f"own {coil['cl0'] * 1e15:.3f} + {coil['cl2'] * 1e15:.3f} x^2 + {coil['cl4'] * 1e15:.3f} / x^4 fF (fit residual "
                 f"{coil['c_res'] * 1e15:.3f} fF), its inductance at 50 MHz "
                 f"{coil['l_lf'] * 1e9:.4f} nH")
    return q, notes


FITTED = ("a_set", "a_i", "a_vdd", "c_fix", "c_bit0", "c_bit1", "c_bit2", "cv_span", "cv_v0", "cv_w",
          "cv_m", "g_fix", "g_bit0", "g_bit1", "g_bit2", "g_vt1", "g_vt2", "cc0", "cc_i", "cc_a",
          "kc0", "kc_i", "kc_a", "c_buf", "g_buf", "c_pk", "g_pk", "cl0", "cl2", "cl4", "gl0", "gl1", "gl2")


def model_params(by_temp, vdd_ref, vt_ref, tnom=None):
    """Every parameter of model/diatank.va from the quantities {temp: quantities()} at one,
    two or three temperatures: each quantity's value at tnom (default: the middle temperature)
    and its temperature coefficients _t1, _t2 (polynomial through the temperatures; zero where
    they are too few)."""
    temps = sorted(by_temp)
    if not temps:
        raise ModelError("no block simulations")
    tnom = temps[len(temps) // 2] if tnom is None else tnom
    p = {"tnom": tnom, "vdd_ref": vdd_ref, "vt_ref": vt_ref, "a_ref": A_REF, "i_ref": I_REF,
         "f_ref": F_DRIVE, "logic_w": 0.02}
    for name, (_, ls) in zip(("ls_m25", "ls_0", "ls_25", "ls_200"), COIL_LS):
        p[name] = ls
    dt = np.array(temps, dtype=float) - tnom
    for k in FITTED:
        y = np.array([by_temp[t][k] for t in temps])
        deg = min(2, len(temps) - 1)
        coef = np.polyfit(dt, y, deg)[::-1] if deg > 0 else np.array([y[0]])
        coef = np.r_[coef, np.zeros(3 - coef.size)]
        p[k], p[k + "_t1"], p[k + "_t2"] = (float(v) for v in coef)
    return p


# ------------------------------------------------------------------ the Verilog-A model

def va_parameters(path=VA_SOURCE):
    """The names of the parameters model/diatank.va declares."""
    text = Path(path).read_text()
    return re.findall(r"\bparameter\s+real\s+([A-Za-z_]\w*)\s*=", text)


def compile_model(folder, source=VA_SOURCE):
    """Compile the Verilog-A model with OpenVAF into folder/diatank.osdi (the run folder:
    never committed); returns its path. ModelError when openvaf is missing or fails."""
    exe = shutil.which("openvaf")
    if exe is None:
        raise ModelError("openvaf is not installed (not on PATH)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "diatank.osdi"
    if out.exists():
        out.unlink()
    proc = subprocess.run([exe, str(source), "-o", str(out)], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    (folder / "openvaf.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.is_file():
        raise ModelError(f"openvaf failed on {source} (exit {proc.returncode}): "
                         + (proc.stderr.strip().splitlines() or ["no message"])[-1])
    return out


def model_deck(osdi, params, temp, vdd, vtunes, codes=BAND_CODES):
    """The deck that evaluates the compiled model: one instance a band code (its band pins
    from ideal sources at 0 or vdd), one VTUNE source swept by .dc over vtunes (equal steps),
    at temp (C) and vdd; writes model.txt: the VTUNE sweep, then f_ghz, a_v, i_ma of each
    code (f<code>, a<code>, i<code>)."""
    declared = set(va_parameters())
    given = set(params)
    if given != declared:
        raise ModelError("the model's parameters and the bench's differ: missing "
                         f"{sorted(declared - given)}, unknown {sorted(given - declared)}")
    vt = np.asarray(vtunes, dtype=float)
    if vt.size < 2 or not np.allclose(np.diff(vt), vt[1] - vt[0], atol=1e-9) or vt[1] <= vt[0]:
        raise ModelError("the model's VTUNE points must rise in equal steps, two or more")
    num = lambda x: "%.12g" % float(x)
    lines = ["* the behavioural model (model/diatank.va, compiled by OpenVAF) at each band code",
             ".control", f"pre_osdi {Path(osdi).resolve()}", ".endc",
             f".temp {num(temp)}", f"Vvdd vdd 0 {num(vdd)}", f"Vvt vt 0 {num(vt[0])}",
             # the outputs are node voltages that Newton's tolerance would round (by default
             # to 1e-3 of their value): tight, so that a point does not depend on the sweep's
             # previous one
             ".options reltol=1e-10 vntol=1e-12 abstol=1e-15"]
    card = [".model dtk diatank_vco"] + [f"+ {k}={num(v)}" for k, v in sorted(params.items())]
    vectors = []
    for code in codes:
        b0, b1, b2 = bits(code)
        for k, b in ((2, b2), (1, b1), (0, b0)):
            lines.append(f"Vb{k}_{code} bb{k}_{code} 0 {num(float(vdd) * b)}")
        lines.append(f"N{code} vt bb2_{code} bb1_{code} bb0_{code} vdd f{code} a{code} i{code} 0 dtk")
        vectors += [f"v(f{code})", f"v(a{code})", f"v(i{code})"]
    step = float(vt[1] - vt[0])
    lines += card + [f".dc Vvt {num(vt[0])} {num(vt[-1] + 0.5 * step)} {num(step)}", ".control",
                     "run", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                     "wrdata model.txt " + " ".join(vectors), ".endc"]
    return "\n".join(lines) + "\n", vectors


def evaluate(folder, name, osdi, params, temp, vdd, vtunes, codes=BAND_CODES):
    """{(code, vtune): (f_hz, a_v, i_a)} of the compiled model at temp and vdd, every code at
    every VTUNE of vtunes (equal steps). ModelError for a missing or non-positive output."""
    body, vectors = model_deck(osdi, params, temp, vdd, vtunes, codes)
    run_deck(body, Path(folder) / name, name, charged=False)
    tab = read_table(Path(folder) / name / "model.txt", ["v-sweep"] + vectors)
    sweep = np.real(tab["v-sweep"])
    out = {}
    for v in vtunes:
        idx = np.nonzero(np.abs(sweep - v) < 1e-6)[0]
        if idx.size != 1:
            raise ModelError(f"the model's sweep holds VTUNE {v:.4f} V {idx.size} times")
        i = idx[0]
        for code in codes:
            f, a, it = (float(np.real(tab[f"v({x}{code})"][i])) for x in "fai")
            if not (f > 0 and a > 0 and it > 0):
                raise ModelError(f"the model gives f {f} GHz, A {a} V, I {it} mA at band "
                                 f"{code}, VTUNE {v:.4f} V")
            out[(code, round(float(v), 6))] = (f * 1e9, a, it * 1e-3)
    return out


# ------------------------------------------------------------------ running it all

PARALLEL = design.parallel()        # ngspice runs at once ($DIATANK_JOBS, default 4)
TRAP = ".options method=trap"       # the whole VCO's balance records: the tune bench's rule
                                    # (diatank/tune.py, OPTIONS: trap at 10 ps lay nearer its 5 ps
                                    # run than gear did)


def run_jobs(pool, jobs):
    """Submit [(key, function, args)] to pool; returns {key: future}."""
    return {key: pool.submit(fn, *args) for key, fn, args in jobs}


def collect(futures):
    """{key: result} of every future (the first failure raised)."""
    return {key: fut.result() for key, fut in futures.items()}


def transistor_point(env, code, vtune, log):
    """The whole transistor circuit's settled point at (code, VTUNE): the slow phase's balance
    (held-gate records, trap). Returns dict(f, a, itail, records)."""
    bal = lg.balance(env, f"model_bal_b{code}", code, vtune, extra=TRAP, log=log)
    return {"f": bal["f"], "a": bal["a"], "itail": bal["itail"], "records": len(bal["records"])}


def compare(model, transistors):
    """The bench's figures from {code: (f, a, i)} of the model and {code: dict(f, a, itail)}
    of the transistors, every code required: f_err_pct (worst |f_model / f_tr - 1| x 100),
    a_err_pct, i_err_pct (their worst, signed as found), and each code's pairs."""
    for what, d in (("model", model), ("transistors", transistors)):
        if sorted(d) != list(BAND_CODES):
            raise ModelError(f"the {what} lack band code(s) "
                             f"{sorted(set(BAND_CODES) - set(d))}")
    figs = {}
    errs = {}
    for code in BAND_CODES:
        fm, am, im = model[code]
        tr = transistors[code]
        for x in (fm, am, im, tr["f"], tr["a"], tr["itail"]):
            if not (isinstance(x, float) and math.isfinite(x) and x > 0):
                raise ModelError(f"band {code}: a figure {x!r} is not a positive number")
        errs[code] = (100 * (fm / tr["f"] - 1), 100 * (am / tr["a"] - 1),
                      100 * (im / tr["itail"] - 1))
    worst = {k: max((errs[c][j] for c in BAND_CODES), key=lambda e: (abs(e), e))
             for j, k in enumerate(("f", "a", "i"))}
    figs["f_err_pct"] = abs(worst["f"])
    for code in BAND_CODES:
        figs[f"f_model_ghz_b{code}"] = model[code][0] / 1e9
        figs[f"f_tr_ghz_b{code}"] = transistors[code]["f"] / 1e9
    for code in BAND_CODES:
        figs[f"a_model_v_b{code}"] = model[code][1]
        figs[f"a_tr_v_b{code}"] = transistors[code]["a"]
        figs[f"i_model_ma_b{code}"] = model[code][2] * 1e3
        figs[f"i_tr_ma_b{code}"] = transistors[code]["itail"] * 1e3
    figs["a_err_pct"] = worst["a"]
    figs["i_err_pct"] = worst["i"]
    return figs


def bench(env, parallel=PARALLEL):
    """The model bench at env's corner: (figures, notes)."""
    temp = header_temp(env["header"])
    v_lo, v_hi = vtune_ends(env["vdd"])
    vt_mid = round(0.5 * (v_lo + v_hi), 6)
    log = []
    pool = ThreadPoolExecutor(max_workers=parallel)
    try:
        blocks = run_jobs(pool, block_jobs(env, temp))
        trans = {code: pool.submit(transistor_point, env, code, vt_mid, log)
                 for code in BAND_CODES}
        q, notes = quantities(env, temp, collect(blocks))
        params = model_params({temp: q}, env["vdd"], vt_mid)
        osdi = compile_model(env["dir"])
        tr = collect(trans)
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        for line in log:
            print(line, file=sys.stderr)
        raise
    pool.shutdown(wait=True)
    vts = [round(v, 6) for v in np.arange(v_lo, v_hi + 1e-9, 0.05)]
    if vt_mid not in vts:
        raise ModelError(f"VTUNE mid {vt_mid} V is not on the model's sweep")
    ev = evaluate(env["dir"], "model_eval", osdi, params, temp, env["vdd"], vts)
    figs = compare({code: ev[(code, vt_mid)] for code in BAND_CODES}, tr)
    # the model's tuning curves at the bench's point, for the datasheet (doc/plots.py)
    (Path(env["dir"]) / "model_curves.txt").write_text(map_text(
        {(temp, c, v): val for (c, v), val in ev.items()}, [temp], vts, env["vdd"]))
    notes = notes + log + [f"balance band {c}: {tr[c]['records']} records" for c in BAND_CODES]
    return figs, notes, params


def map_params(env, temps_c, parallel=PARALLEL):
    """The model's parameters from block simulations at each of temps_c (C), at env's supply;
    (params, notes)."""
    v_lo, v_hi = vtune_ends(env["vdd"])
    vt_mid = round(0.5 * (v_lo + v_hi), 6)
    temps = sorted(float(t) for t in temps_c)
    if not temps or len(set(temps)) != len(temps):
        raise ModelError(f"temperatures {temps_c!r}: none, or one repeated")
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futs = {t: run_jobs(pool, block_jobs(env, t)) for t in temps}
        by_temp, notes = {}, []
        for t in temps:
            by_temp[t], n = quantities(env, t, collect(futs[t]))
            notes += [f"{t:g} C: {line}" for line in n]
    return model_params(by_temp, env["vdd"], vt_mid), notes


MAP_TEMPS = (-25.0, 25.0, 125.0)


def model_map(env, temps_c=MAP_TEMPS, vtunes=None, parallel=PARALLEL):
    """{(temp, code, vtune): (f_hz, a_v, i_a)} of the compiled model with its parameters from
    block simulations at temps_c, and the notes. vtunes (equal steps): default 0.2 to
    VDD - 0.2 V in 0.05 V."""
    v_lo, v_hi = vtune_ends(env["vdd"])
    if vtunes is None:
        vtunes = [round(v, 6) for v in np.arange(v_lo, v_hi + 1e-9, 0.05)]
    params, notes = map_params(env, temps_c, parallel)
    osdi = compile_model(env["dir"])
    out = {}
    for t in temps_c:
        ev = evaluate(env["dir"], f"model_map_t{t:g}", osdi, params, t, env["vdd"], vtunes)
        for (code, v), val in ev.items():
            out[(float(t), code, v)] = val
    return out, notes


def map_text(ev, temps_c, vtunes, vdd):
    """The tuning map's text from the model's {(temp, code, vtune): (f_hz, ...)}: a header
    comment naming its generator and source, a column line, then `temp_c band vtune_v f_hz`
    for every temperature, band code and VTUNE (each required: a missing point is ModelError)."""
    rows = ["# diatank tuning map, source: model. Written by diatank.model.write_map: the "
            "behavioural model (model/diatank.va, compiled by OpenVAF) with its parameters from "
            f"block simulations at {', '.join(f'{float(t):g}' for t in temps_c)} C, VDD "
            f"{float(vdd):g} V",
            "# temp_c band vtune_v f_hz"]
    for t in temps_c:
        for code in BAND_CODES:
            for v in vtunes:
                key = (float(t), code, round(float(v), 6))
                if key not in ev:
                    raise ModelError(f"the model's map lacks {key}")
                f = ev[key][0]
                if not (math.isfinite(f) and f > 0):
                    raise ModelError(f"the model's map gives {f!r} Hz at {key}")
                rows.append(f"{float(t):g} {code} {float(v):.4f} {f:.6e}")
    return "\n".join(rows) + "\n"


def write_map(env, path, temps_c=(-25, 25, 125), vtunes=(0.2, 0.6, 1.0)):
    """Write the model's tuning map to path: rows `temp_c band vtune_v f_hz` for every
    temperature, band code and VTUNE, from the compiled model with its parameters from block
    simulations at those temperatures (no whole-VCO transient). vtunes must rise in equal steps
    (the model's .dc sweep). Returns the map {(temp, code, vtune): f_hz}."""
    temps = [float(t) for t in temps_c]
    vts = [round(float(v), 6) for v in vtunes]
    ev, _ = model_map(env, temps, vts)
    text = map_text(ev, temps, vts, env["vdd"])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return {k: v[0] for k, v in ev.items()}


def curves(env):
    """`python3 -m diatank.model curves`: the model's full tuning curves (8 bands over VTUNE
    0.2 V to VDD - 0.2 V, -25, 25 and 125 C), each line saying its source, and per temperature
    the lowest and highest frequency as figures; the map is also written to
    $SIGNOFF_DIR/model_map.txt."""
    ev, notes = model_map(env)
    (Path(env["dir"]) / "model_map_notes.txt").write_text("\n".join(notes) + "\n")
    for line in notes:
        print(f"model {line}", file=sys.stderr)
    figs = {}
    for t in MAP_TEMPS:
        for code in BAND_CODES:
            pts = sorted((v, val) for (tt, c, v), val in ev.items() if tt == t and c == code)
            print(f"curve (source: model) {t:g} C band {code}: "
                  + " ".join(f"{v:.2f}V:{f / 1e9:.4f}GHz" for v, (f, _, _) in pts))
        fs = [val[0] for (tt, _, _), val in ev.items() if tt == t]
        tag = f"t{t:g}".replace("-", "m")
        figs[f"f_min_ghz_{tag}"] = min(fs) / 1e9
        figs[f"f_max_ghz_{tag}"] = max(fs) / 1e9
    rows = ["# diatank tuning curves, source: model (diatank.model curves)",
            "# temp_c band vtune_v f_hz a_v i_a"]
    for (t, code, v), (f, a, i) in sorted(ev.items()):
        rows.append(f"{t:g} {code} {v:.4f} {f:.6e} {a:.5f} {i:.5e}")
    (Path(env["dir"]) / "model_map.txt").write_text("\n".join(rows) + "\n")
    return figs


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    try:
        if mode not in ("", "curves"):
            raise ModelError(f"unknown mode {mode!r}: none (the bench) or 'curves'")
        env = bench_env()
        if mode == "curves":
            figs = curves(env)
        else:
            figs, notes, params = bench(env)
            for line in notes:
                print(f"model {line}", file=sys.stderr)
            print("model parameters: " + " ".join(f"{k}={v:.6g}" for k, v in
                                                  sorted(params.items())), file=sys.stderr)
    except (SimError, InvalidRun, TuneError, ValueError, OSError) as exc:
        print(f"model refused: {exc}", file=sys.stderr)
        for name, value in cost_figures().items():
            print(f"  {name}: {value:.6g}", file=sys.stderr)
        return 1
    if mode == "":
        print("# model: the behavioural model (source: model) against the transistors' settled "
              "frequency (source: the configuration's netlists), all eight band codes at VTUNE "
              "mid")
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
