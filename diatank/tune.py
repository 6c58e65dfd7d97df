"""Top floor: the tune bench. Coverage and KVCO from every band code at both VTUNE ends.

A command bench (signoff runs it once per corner and row, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD set). Each settled point is
the whole IP in its fixture (benches/fixture.spice) at one band code and VTUNE 0.2 V ("lo")
or VDD - 0.2 V ("hi"), EN at 5 ns, run to SETTLED_STOP by the trapezoidal rule with a 10 ps
maximum step, refused or measured by the validity guard (diatank.waves.guard, the band's
window in diatank.design) over its last 100 ns.

In CI (the economy; architecture, tune row and "After the corners and the layout"; design
review FC-8, FC-10):
1. The slow phase's balance (diatank.loopgain.balance: held-gate records of 180 ns, by the
   trapezoidal rule as every tune record, OPTIONS) at the two coverage ends only: band 7 at
   VTUNE lo (its most-capacitive end: f_low) first, from loopgain's own first gate, then band 0
   at VTUNE hi (f_high), its first record at the first end's tail current scaled to its
   carrier (scaled_current, F_EXP). Each gives its settled frequency and gate G, taken linearly
   to the root from the two records nearest it. The frequency moves with the gate by 144 MHz/V
   (band 7, lo) and 284 MHz/V (band 0, hi) at tt 25 C (the balances' records), so loopgain's
   4 mV tolerance on the root bounds it to 1.1 MHz even if the interpolation were wholly wrong;
   the balances read within 0.4 MHz of the 1.0 us closed-loop records (tt 25 C).
2. All 16 band and VTUNE ends by the whole circuit's small-signal resonance
   (diatank.loopgain.small_signal_resonance, the pn bench's measure: .op and .ac, tail gate
   held at the balanced G of the same VTUNE end, EN high).
3. The large-signal offset of each VTUNE end, from its balance against its resonance,
   taken as a capacitance: 1/w^2 = L(T) C, so the offset is dC = (1/w_large^2 -
   1/w_small^2) / L(T), and each band at that end is 1/(2 pi sqrt(L (C_small + dC))). (An
   offset in frequency would scale as f^3 across the bands: FC-10.)
4. One held record (a balance record, 180 ns, guarded) at the smallest predicted overlap of
   adjacent bands: at the one of its two ends that lies farther (in band codes) from its end's
   calibration band, the gate interpolated linearly in carrier between the two ends' balanced
   gates (check_gate: the balanced current follows the tank's loss, which moves smoothly with
   the carrier). Its mismatch against the ota's DC requirement there (loopgain.vpk_for_gate)
   and the slopes of the balance at the same VTUNE end take its frequency to its own balance
   (balanced_frequency). It replaces the prediction there, and the prediction's error at that
   point is printed; an error beyond a quarter of the smallest overlap refuses the run (the
   economy can't be trusted there).
`make tune` (DIATANK_TUNE=all) runs all 16 points as settled closed-loop transients instead
(benches/tune_point.sp, 1.0 us from EN), the reference the economy is compared with (once, at
tt 25 C and ss 125 C, recorded), and independent of the balance.

Prints, as `name = number`:
  f_b<B>_lo_ghz, f_b<B>_hi_ghz    frequency of band B at VTUNE 0.2 V and at VDD - 0.2 V
  kvco_b<B>_mhz_per_v             band B's mean KVCO over its VTUNE range (bands 0 and 7 too)
  f_low_ghz, f_high_ghz           the continuous part of the union of the band ranges that
                                  contains 2.45 GHz (a gap between bands ends it)
  kvco_mhz_per_v                  KVCO of the band a search with VTUNE mid picks for 2.44 GHz
  overlap_b<B>_pct                overlap of bands B and B+1: 100 (f_B+1,hi - f_B,lo) / f_B,lo
                                  (negative: a gap)
  overlap_min_pct                 the smallest of them
  and in the economy: check_band, check_err_mhz (the check record at its balance minus the
  prediction there), check_dg_mv (the check record's gate to its balance), dc_lo_ff, dc_hi_ff
  (each end's large-signal offset as a capacitance through L(T)).
  Then the cost lines tran_us, cpu_s, ngspice_runs (diatank.sim.cost_figures).
All 16 points are required: a missing or refused point, or 2.45 GHz in no band, prints
nothing and exits 1. DIATANK_BANDS=A..B (with DIATANK_TUNE=all, for `make tune BAND=..`)
runs a subset and prints only the per-band figures, since coverage and KVCO need every band.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError, cost_figures, print_figures
from diatank.tuning import (BAND_CODES, F_COVER, F_KVCO, TuneError, band_near,
                            band_ranges, bench_env, coil_l, continuous_range, header_temp,
                            kvco_hz_per_v, parse_bands, point_values, run_template,
                            TUNE_POINT, vtune_ends)
from diatank.waves import InvalidRun, guard

T_KEEP = 350e-9         # s kept: the guard's last 300 ns (RATE_WINDOW), 560 cycles or more at 1.6 GHz
# s: maximum time step, and the integration rule (OPTIONS, after the header's gear). Band 3,
# VTUNE 0.2 V, tt 25 C, reltol 1e-3, 400 ns (scratch runs of the bench's own deck, one thread
# each, three at once): gear 5 ps read 2.27652 GHz in about 135 s, trap 5 ps 2.27861 in 149 s,
# trap 10 ps 2.27663 in 96 s, gear 10 ps 2.27242 in 110 s. The largest step within 0.1% of a
# 10 ps run (design review DR-12), from held-gate runs (band 4, VTUNE 0.6 V, gate 0.5919 V,
# tt 25 C, 105 ns, f over the last 50 ns; build/timing/steps.py, one thread): trap 10 ps
# 2.421993 GHz (22 s), 15 ps 2.419762 (-0.092%, 19 s), 20 ps 2.415597 (-0.264%, 15 s), 25 ps
# 2.419445 (-0.105%, 19 s); gear 10 ps 2.416516 (-0.226% against trap 10 ps, 24 s), 15 ps
# 2.415728 (-0.033% against gear 10 ps, 24 s), 20 ps 2.409467 (-0.29%), 25 ps 2.415819. Trap
# 15 ps is the largest within 0.1% but saves only 14% (the error control keeps the steps
# short) and reads f 0.09% low, which eats into cover_high; trap at 10 ps stays.
T_MAX = 10e-12
# The balances' records and the check record take the same rule through their extra lines (the
# header's is gear): band 0 at VTUNE 1.0 V, tt 25 C, the balance by trap read 2.865503 GHz
# (gate 0.6333 V, swing 0.8909 V) against 2.865620 in the bench's 1.0 us closed-loop trap
# record, and by gear 2.852027 GHz (gate 0.6306 V, swing 0.8872 V): -13.5 MHz, beyond the
# figures' 2 MHz noise and a third of cover_high's worst margin (2.636 GHz in the last CI
# against 2.60). Gear at 10 ps also sat farther from its 5 ps run than trap did (above), so the
# balance here is by trap (scratch balances beside this change).
OPTIONS = ".options method=trap"    # (benches/tune_point.sp writes the same rule)
# s: every settled tune transient (the economy's and `make tune`'s), from EN at 5 ns. The guard's extrapolated remainder
# (FC-8: drift rate x the slow time constant, diatank.design.TAU_SLOW_S) must be 1% or less:
# the run bench's record (band 4, tt 25 C, EN at 20 ns) read -12.6% at 300 ns, -1.35% at
# 400 ns, -0.87% at 500 ns, -0.56% at 600 ns and 0.00% at 800 ns (the estimate's own scatter
# is about +-0.5% there); the first cut's 400 ns tune records read -5.9% (band 0, VTUNE hi) to
# +8.7% (band 2, VTUNE lo). A handover that starts the slow phase at its equilibrium (the
# tail's work) is what lets this shorten. At 800 ns the economy's band 7 at VTUNE lo (tt 25 C)
# still read +1.83% and was refused: 1.2 us. On the second cut's cells every settled record ends
# at design.SETTLED_S (its comment has the runs).
SETTLED_STOP = design.SETTLED_S
PARALLEL = design.parallel()   # ngspice runs at once ($DIATANK_JOBS, default 4)


def point_name(band, end):
    return f"tune_b{band}_{end}"


def point_check(table, band):
    """The validity guard's result for one point's record (dict with f in Hz, a_settled in V,
    drift_pct, cycles); InvalidRun when refused."""
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    t = table["time"]
    vd = table["v(tp)"] - table["v(tn)"]
    return guard(t, vd, design.A_NOM, f_lo, f_hi)


def point_frequency(table, band):
    """The guarded frequency (Hz) of one point's record; InvalidRun when refused."""
    return point_check(table, band)["f"]


def measure_point(env, band, end, vtune):
    """Run one point and return its guarded frequency (Hz); its swing and drift go to
    stderr for the record."""
    name = point_name(band, end)
    table = run_template(env, name, TUNE_POINT,
                         point_values(band, vtune, SETTLED_STOP, T_KEEP, T_MAX), ("tp", "tn"))
    try:
        ok = point_check(table, band)
    except InvalidRun as exc:
        raise InvalidRun(f"{name} (VTUNE {vtune:.3f} V): {exc}") from None
    print(f"{name}: VTUNE {vtune:.3f} V, {ok['f'] / 1e9:.5f} GHz, swing "
          f"{ok['a_settled']:.3f} V, drift {ok['drift_pct']:+.2f}%", file=sys.stderr)
    return ok["f"]


def measure_all(env, codes, v_lo, v_hi, parallel=PARALLEL, measure=measure_point):
    """{(band, end): f} for every code at both ends, at most `parallel` runs at once. The
    first failure cancels the runs not yet started and is raised."""
    jobs = [(b, end, v) for b in codes for end, v in (("lo", v_lo), ("hi", v_hi))]
    points = {}
    pool = ThreadPoolExecutor(max_workers=parallel)
    try:
        futures = {pool.submit(measure, env, b, end, v): (b, end) for b, end, v in jobs}
        for future in as_completed(futures):
            points[futures[future]] = future.result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return points


def figures(points, codes, v_lo, v_hi):
    """The bench's figures from {(band, 'lo'|'hi'): f_hz}; coverage and KVCO near 2.44 GHz
    only when codes are all eight."""
    codes = list(codes)
    band_ranges(points, codes)          # every point present and a positive frequency
    figs = {}
    for b in codes:
        figs[f"f_b{b}_lo_ghz"] = points[(b, "lo")] / 1e9
        figs[f"f_b{b}_hi_ghz"] = points[(b, "hi")] / 1e9
        figs[f"kvco_b{b}_mhz_per_v"] = kvco_hz_per_v(points[(b, "lo")], points[(b, "hi")],
                                                     v_lo, v_hi) / 1e6
    if sorted(codes) == list(BAND_CODES):
        f_low, f_high = continuous_range(band_ranges(points, codes), F_COVER)
        figs["f_low_ghz"] = f_low / 1e9
        figs["f_high_ghz"] = f_high / 1e9
        b = band_near(points, codes, F_KVCO)
        figs["kvco_mhz_per_v"] = figs[f"kvco_b{b}_mhz_per_v"]
        ov = overlaps(points)
        for k, pct in ov.items():
            figs[f"overlap_b{k}_pct"] = pct
        figs["overlap_min_pct"] = min(ov.values())
    return figs


# ------------------------------------------------------------------ the economy

CALIBRATION = {"lo": 7, "hi": 0}    # the balance at each VTUNE end: the coverage ends
CHECK_SHARE = 0.25      # the check point's error must stay under this share of the smallest
                        # overlap (design review FC-10)


def overlaps(points):
    """{b: overlap of bands b and b+1 in % of f(b, lo)} for b = 0..6 from {(band, end): f}:
    100 (f(b+1, hi) - f(b, lo)) / f(b, lo); negative is a gap. Every point required."""
    band_ranges(points, BAND_CODES)
    return {b: 100.0 * (points[(b + 1, "hi")] - points[(b, "lo")]) / points[(b, "lo")]
            for b in BAND_CODES[:-1]}


def check_point(ov):
    """(b, (band, end)): the smallest overlap {b: pct} (ties to the lower code) and the end
    of it farther in band codes from its end's calibration band: (b, lo), calibrated from
    band 7 at lo, or (b + 1, hi), from band 0 at hi (the nearer one when both are equal
    goes to lo)."""
    if not ov:
        raise TuneError("no overlaps")
    b = min(ov, key=lambda k: (ov[k], k))
    lo_far = abs(b - CALIBRATION["lo"])
    hi_far = abs(b + 1 - CALIBRATION["hi"])
    return b, ((b, "lo") if lo_far >= hi_far else (b + 1, "hi"))


def predict(small, calib):
    """{(band, end): f} for every point, from the small-signal resonances small {(band, end):
    f} and each end's settled transient calib {end: (band, f)}: the end's offset
    lg.offset_s2(f_transient, f_small) taken as a capacitance and added at every band
    (lg.corrected). Returns (points, {end: offset in s^2})."""
    band_ranges(small, BAND_CODES)
    offsets = {}
    for end in ("lo", "hi"):
        if end not in calib:
            raise TuneError(f"no settled transient at VTUNE {end}")
        b, f = calib[end]
        offsets[end] = lg.offset_s2(f, small[(b, end)])
    points = {k: lg.corrected(f, offsets[k[1]]) for k, f in small.items()}
    for end, (b, f) in calib.items():
        points[(b, end)] = f                    # the transient itself, not its prediction
    return points, offsets


FIRST_END = "lo"        # the end balanced first, from loopgain's own first guess (I_FIRST)
# the balanced tail current against the carrier between the two ends, I ~ f^-F_EXP, which gives
# the second end's first record: tt 25 C 1.2 V (held-gate balances by trap, scratch runs beside
# this change): band 7 at VTUNE 0.2 V 2.658 mA at 2.1613 GHz, band 0 at VTUNE 1.0 V 1.625 mA at
# 2.8655 GHz, an exponent of 1.745.
F_EXP = 1.75


def end_name(band, end):
    return f"tune_bal_b{band}_{end}"


def record_slopes(bal):
    """{df_dg, dd_dg}: the frequency's and the mismatch's (VPK - VSET less the ota's DC
    requirement) slopes against the gate between the two records of a balance nearest its
    root (loopgain.balance's dict, with records)."""
    recs = bal.get("records") or []
    if len(recs) < 2:
        raise TuneError("a balance with fewer than two records")
    near = sorted(recs, key=lambda r: abs(r["g"] - bal["g"]))[:2]
    lo, hi = sorted(near, key=lambda r: r["g"])
    dg = hi["g"] - lo["g"]
    if not abs(dg) > 1e-4:
        raise TuneError(f"the balance's two nearest records are {dg * 1e3:.3g} mV apart")
    out = {"df_dg": (hi["f"] - lo["f"]) / dg, "dd_dg": (hi["d"] - lo["d"]) / dg}
    if not all(math.isfinite(v) for v in out.values()) or out["dd_dg"] == 0.0:
        raise TuneError("the balance's records give no slope")
    return out


def scaled_current(i_bal, f_bal, f_next, exp=F_EXP):
    """The balanced tail current (A) expected at a carrier f_next from one balanced at f_bal
    with i_bal: i_bal (f_bal / f_next)^exp."""
    for what, x in (("current", i_bal), ("carrier", f_bal), ("next carrier", f_next)):
        lg._positive(what, x)
    return i_bal * (f_bal / f_next) ** exp


def check_gate(cal, f_check):
    """The held gate for the check record: linear in carrier between the two ends' balanced
    gates, cal {end: {f, g}} at two different carriers (outside them, extrapolated)."""
    (fa, ga), (fb, gb) = [(cal[e]["f"], cal[e]["g"]) for e in ("lo", "hi")]
    if not abs(fb - fa) > 0.0:
        raise TuneError("the two ends' balances sit at one carrier")
    return ga + (gb - ga) * (f_check - fa) / (fb - fa)


def balanced_frequency(p, e_req, slopes):
    """(f, dg): a held record's frequency taken to its own balance, from the record (dict with
    f, vpk, vset) at a gate where the ota asks e_req for VPK - VSET, with slopes {df_dg, dd_dg}
    of a balance: dg = -mismatch / dd_dg is the gate's distance to its balance (V), f + df_dg dg
    the frequency there. TuneError when dg exceeds loopgain.BAL_STEP_MAX (slopes that far are
    not the record's)."""
    d = (p["vpk"] - p["vset"]) - e_req
    dg = -d / slopes["dd_dg"]
    if not abs(dg) <= lg.BAL_STEP_MAX:
        raise TuneError(f"the check record sits {dg * 1e3:+.1f} mV from its balance (more than "
                        f"{lg.BAL_STEP_MAX * 1e3:g} mV)")
    return p["f"] + slopes["df_dg"] * dg, dg


def economy(env, v_lo, v_hi, parallel=PARALLEL):
    """The CI path: the two ends' balances, 16 small-signal resonances, one held check record.
    Returns (points, extra figures)."""
    vt = {"lo": v_lo, "hi": v_hi}
    log = []

    def balanced(end, g_guess=None):
        band = CALIBRATION[end]
        b = lg.balance(env, end_name(band, end), band, vt[end], g_guess=g_guess,
                       extra=OPTIONS, log=log)
        b["slopes"] = record_slopes(b)
        print(f"{end_name(band, end)}: VTUNE {vt[end]:.3f} V, {b['f'] / 1e9:.5f} GHz, swing "
              f"{b['a']:.4f} V, gate {b['g']:.4f} V, tail {b['itail'] * 1e3:.4f} mA, "
              f"{len(b['records'])} records, df/dg {b['slopes']['df_dg'] / 1e6:.1f} MHz/V "
              "(balance)", file=sys.stderr)
        return b

    try:
        cal = {FIRST_END: balanced(FIRST_END)}
        other = "hi" if FIRST_END == "lo" else "lo"
        ob = CALIBRATION[other]
        # the other end's first record: the first end's current scaled to its carrier (the
        # small-signal resonance there at the first end's gate), taken to the DC tail curve by
        # the first end's own ratio of DC to oscillating current (one tail serves both ends)
        first = cal[FIRST_END]
        f_next = lg.small_signal_resonance(env, f"res_guess_b{ob}_{other}", ob, vt[other],
                                           first["g"])
        curve = lg.tail_curve(env, f"tune_guess_b{ob}_{other}_tail", ob, vt[other], OPTIONS)
        i_osc = scaled_current(first["itail"], first["f"], f_next)
        i_dc = i_osc * float(np.interp(first["g"], *curve)) / first["itail"]
        try:
            g_guess = lg.gate_for_current(curve, i_dc)
        except lg.LoopError:
            g_guess = None              # off the DC curve: loopgain's own first gate
        cal[other] = balanced(other, g_guess)
    finally:
        for line in log:
            print(line, file=sys.stderr)
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        jobs = {(b, end): pool.submit(lg.small_signal_resonance, env, f"res_b{b}_{end}", b,
                                      vt[end], cal[end]["g"])
                for b in BAND_CODES for end in ("lo", "hi")}
        small = {k: f.result() for k, f in jobs.items()}
    points, offsets = predict(small, {end: (CALIBRATION[end], cal[end]["f"]) for end in cal})
    ov = overlaps(points)
    b, (cb, cend) = check_point(ov)
    for (band, end), f in sorted(small.items()):
        print(f"res_b{band}_{end}: small-signal {f / 1e9:.5f} GHz, predicted "
              f"{points[(band, end)] / 1e9:.5f} GHz", file=sys.stderr)
    # the check: one held record at the gate interpolated between the ends' balances, taken to
    # its own balance by its mismatch and the slopes of the balance at its VTUNE end
    g_c = round(check_gate(cal, points[(cb, cend)]), 6)
    name = f"tune_check_b{cb}_{cend}"
    p = lg.balance_record(env, name, cb, vt[cend], g_c, extra=OPTIONS)
    vpk, vset = lg.vpk_for_gate(env, f"{name}_req", cb, vt[cend], g_c, fast=False,
                                extra=OPTIONS)
    f_c, dg = balanced_frequency(p, vpk - vset, cal[cend]["slopes"])
    print(f"{name}: VTUNE {vt[cend]:.3f} V, gate {g_c:.4f} V, {p['f'] / 1e9:.5f} GHz, swing "
          f"{p['a']:.4f} V; its balance {dg * 1e3:+.2f} mV away: {f_c / 1e9:.5f} GHz (held "
          "record)", file=sys.stderr)
    err = f_c - points[(cb, cend)]
    smallest = min(ov.values()) / 100.0 * points[(b, "lo")]
    if not abs(err) < CHECK_SHARE * abs(smallest):
        raise TuneError(f"the check record at band {cb} VTUNE {cend} reads "
                        f"{f_c / 1e9:.5f} GHz against a predicted "
                        f"{points[(cb, cend)] / 1e9:.5f} GHz: {err / 1e6:+.2f} MHz, not under "
                        f"a quarter of the smallest overlap ({smallest / 1e6:.2f} MHz, bands "
                        f"{b}/{b + 1})")
    points[(cb, cend)] = f_c
    l_t = coil_l(header_temp(env["header"]))
    extra = {"check_band": cb, "check_err_mhz": err / 1e6, "check_dg_mv": dg * 1e3,
             "dc_lo_ff": offsets["lo"] / l_t * 1e15, "dc_hi_ff": offsets["hi"] / l_t * 1e15}
    return points, extra


def main():
    points = {}
    try:
        env = bench_env()
        mode = os.environ.get("DIATANK_TUNE", "")
        if mode not in ("", "all"):
            raise TuneError(f"DIATANK_TUNE={mode!r} is not 'all' or unset")
        codes = parse_bands(os.environ.get("DIATANK_BANDS"))
        if mode != "all" and codes != list(BAND_CODES):
            raise TuneError("DIATANK_BANDS needs DIATANK_TUNE=all: the economy runs all bands")
        v_lo, v_hi = vtune_ends(env["vdd"])
        extra = {}
        if mode == "all":
            points = measure_all(env, codes, v_lo, v_hi)
        else:
            points, extra = economy(env, v_lo, v_hi)
        figs = figures(points, codes, v_lo, v_hi)
        figs.update(extra)
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"tune refused: {exc}", file=sys.stderr)
        for (b, end), f in sorted(points.items()):      # what was measured, for the record
            print(f"  band {b} VTUNE {end}: {f / 1e9:.6f} GHz", file=sys.stderr)
        return 1
    if sorted(codes) != list(BAND_CODES):
        print(f"tune: bands {codes[0]}..{codes[-1]} only (DIATANK_BANDS): f_low_ghz, "
              "f_high_ghz and kvco_mhz_per_v need all eight and are not printed",
              file=sys.stderr)
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
