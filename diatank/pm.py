"""Top floor: the pm bench. The amplitude loop's phase margin in each of its two phases, with
the loop broken at the tail gate (design review DR-3).

A command bench (signoff runs it once per corner and row, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD set). Every deck instances
the whole IP in its fixture (benches/fixture.spice) at band 4, VTUNE = VDD/2 (the run bench's
point).

1. Settle: the whole IP from EN to 400 ns (preset, FAST, slow phase), guarded; the tail
   gate's settled mean G0 over whole carrier periods of the last 50 ns.
2. The RF path H2 = (VPK - VSET) / G, with G held by an ideal source (a measurement fixture)
   and EN held high from DC, each run starting from its operating point and the seeded
   tank-noise current:
   - settled steps: two runs at G0 -+ 2.5 mV give its DC value, d(VPK - VSET)/dG;
   - tones: one run with 2 mV tones at 5, 15 and 35 MHz on the held gate; after 60 ns
     (swing and detector settled) a single-bin DFT of G and of VPK - VSET over one whole
     period of 5 MHz (200 ns: 1, 3 and 7 periods), each signal first averaged over one
     carrier period (VPK's ripple out) and its mean and linear drift fitted alongside
     (diatank.loopgain.lock_in), gives H2 at each tone.
   VSET is taken with VPK because the gate's swing reaches both detector halves through the
   tank's common mode, and the ota sees their difference.
3. The driving side H1 = G / (VPK - VSET) by .ac in each phase: EN held high, FAST forced
   high (fast phase: RF bypassed) or low (slow phase), VSET held at its DC value and VPK
   held at the DC level that puts G at G0 (found by .dc sweeps), AC 1 on VPK; G is free,
   loaded by the tail gate and everything else on it.
4. T = -H1 H2 on the .ac grid up to the highest tone (H2 interpolated: from DC to 5 MHz its
   log-magnitude and phase linearly in f, between tones linearly in log f). The phase margin
   is 180 + phase(T) at the worst crossing of |T| = 1. A crossing must be bracketed by two
   measured points of H2 (the settled steps count as the point at DC) with |T| on either
   side of 1, else the bench fails: H2 is not extrapolated.

Prints: pm_deg (the worse phase's margin), pm_fast_deg, pm_slow_deg, fc_fast_mhz,
fc_slow_mhz, t_dc (|T| at the lowest .ac frequency, slow phase), h2_dc (the steps' DC value of
H2). A failed simulation, a refused run or an unbracketed crossover prints nothing, exits 1.

`python3 -m diatank.pm check` runs DR-3's test instead (minutes of ngspice: a make target,
not CI): the same loop's T by a second method, a closed-loop transient with FAST forced high
and small tones injected in series with the ota's VPK input (T = -v(VPK)/v(ota input), exact
since the ota's input is a gate), against the broken-loop product at the same tones; prints
pm_fast_deg (broken loop), pm_fast_inj_deg, and the phase differences at each tone.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError
from diatank.tuning import TuneError, bench_env
from diatank.waves import A_TOL, InvalidRun, envelope, frequency

BAND = 4                # the run bench's band code; VTUNE = VDD / 2
TONES = ((5e6, 2e-3), (15e6, 2e-3), (35e6, 2e-3))   # (Hz, V peak) on the held gate
TONE_T0 = 60e-9         # s: the swing settles in 20 ns and VPK in 40 ns from the held start
TONE_WINDOW = 200e-9    # s: one period of 5 MHz, three of 15, seven of 35
PARALLEL = 4


def tone_h2(t, v, band=BAND):
    """H2 at each tone from a tone run's vectors: checks that it oscillates (envelope within
    30% of A_nom, frequency in the band's window) over the window, then the lock-in of
    VPK - VSET against G over the last TONE_WINDOW seconds. Returns (freqs, H2 values)."""
    lg.need(v, ("v(tp)", "v(tn)", f"v({lg.NODE_G})", f"v({lg.NODE_VPK})", f"v({lg.NODE_VSET})"))
    t1 = t[-1]
    t0 = t1 - TONE_WINDOW
    if t0 < t[0]:
        raise InvalidRun(f"tone run: the record is shorter than {TONE_WINDOW * 1e9:g} ns")
    vd = v["v(tp)"] - v["v(tn)"]
    sel = t >= t0
    try:
        _, ap = envelope(t[sel], vd[sel])
        f = frequency(t, vd, t0, t1)
    except ValueError as exc:
        raise InvalidRun(f"tone run: no oscillation: {exc}") from None
    a = float(np.mean(ap))
    if abs(a / design.A_NOM - 1.0) > A_TOL:
        raise InvalidRun(f"tone run: envelope {a:.4g} V is outside 30% of A_nom")
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    if not f_lo <= f <= f_hi:
        raise InvalidRun(f"tone run: frequency {f / 1e9:.5g} GHz outside the band's window")
    freqs = [f for f, _ in TONES]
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


def measure(env):
    """Every simulation of the bench and its figures."""
    vt = round(env["vdd"] / 2, 6)
    p = lg.settle(env, "pm_settle", BAND, vt)
    g0 = p["g"]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        lo = pool.submit(lg.held_point, env, "pm_step_lo", BAND, vt, g0 - lg.STEP_V)
        hi = pool.submit(lg.held_point, env, "pm_step_hi", BAND, vt, g0 + lg.STEP_V)
        tone = pool.submit(lg.held, env, "pm_tones", BAND, vt, g0, TONES,
                           TONE_T0 + TONE_WINDOW, TONE_WINDOW + 10e-9)
        vpk, vset = lg.vpk_for_gate(env, "pm_dc", BAND, vt, g0)
        h1 = {ph: lg.h1(env, f"pm_h1_{ph}", BAND, vt, vpk, vset, ph == "fast", g0)
              for ph in ("fast", "slow")}
        st = lg.steps(lo.result(), hi.result())
        t, v = tone.result()
    tone_f, tone_h = tone_h2(t, v)
    res = {ph: phase_margin(f, h, st["k_dc"], tone_f, tone_h) for ph, (f, h) in h1.items()}
    worst, pm = lg.worst_phase({ph: r[1] for ph, r in res.items()})
    figs = {
        "pm_deg": pm,
        "pm_fast_deg": res["fast"][1], "pm_slow_deg": res["slow"][1],
        "fc_fast_mhz": res["fast"][0] / 1e6, "fc_slow_mhz": res["slow"][0] / 1e6,
        "t_dc": abs(res["slow"][2]), "h2_dc": st["k_dc"],
    }
    record = [f"settled: G {g0:.4f} V, VPK {p['vpk']:.4f} V, VSET {p['vset']:.4f} V, "
              f"swing {p['a']:.4f} V, f {p['f'] / 1e9:.5f} GHz, tail {p['itail'] * 1e3:.4g} mA",
              f"steps: {st}",
              "H2 tones: " + ", ".join(f"{fq / 1e6:g} MHz {abs(h):.4g} at {np.angle(h, deg=True):.2f} deg"
                                       for fq, h in zip(tone_f, tone_h)),
              f"worse phase: {worst}"]
    return figs, record, {"p": p, "h1": h1, "st": st, "tone_f": tone_f, "tone_h": tone_h}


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
    return 0


def check_main():
    raise NotImplementedError


if __name__ == "__main__":
    sys.exit(main(sys.argv))
