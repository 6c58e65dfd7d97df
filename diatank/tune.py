"""Top floor: the tune bench. Every band code at both VTUNE ends, 16 oscillating transients.

A command bench (signoff runs it once per corner and row, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD set). Each point is the
whole IP in its fixture (benches/fixture.spice) at one band code and VTUNE 0.2 V ("lo") or
VDD - 0.2 V ("hi"), EN at 5 ns, run to 400 ns by the trapezoidal rule with a 10 ps maximum
step; the last 150 ns of v(tp), v(tn) are kept and the validity guard (diatank.waves.guard,
the band's window in diatank.design) measures the frequency over the last 100 ns, or refuses
the point. At most 4 ngspice runs at once, one
thread each.

Prints, as `name = number`:
  f_b<B>_lo_ghz, f_b<B>_hi_ghz    frequency of band B at VTUNE 0.2 V and at VDD - 0.2 V
  kvco_b<B>_mhz_per_v             band B's mean KVCO over its VTUNE range
  f_low_ghz, f_high_ghz           the continuous part of the union of the band ranges that
                                  contains 2.45 GHz (a gap between bands ends it)
  kvco_mhz_per_v                  KVCO of the band a search with VTUNE mid picks for 2.44 GHz
All 16 points are required: a missing or refused point, or 2.45 GHz in no band, prints
nothing and exits 1. DIATANK_BANDS=A..B (for `make tune`) runs a subset and prints only the
per-band figures, since coverage and KVCO need every band.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

from diatank import design
from diatank.sim import SimError
from diatank.tuning import (BAND_CODES, F_COVER, F_KVCO, T_SETTLED, TuneError, band_near,
                            band_ranges, bench_env, continuous_range, kvco_hz_per_v,
                            parse_bands, run_vco, vtune_ends)
from diatank.waves import InvalidRun, guard

T_KEEP = 150e-9         # s kept: the guard's last 100 ns, and 240 cycles or more at 1.6 GHz
# s: maximum time step, and the integration rule (OPTIONS, after the header's gear). Band 3,
# VTUNE 0.2 V, tt 25 C, reltol 1e-3, 400 ns (scratch runs of the bench's own deck, one thread
# each, three at once): gear 5 ps read 2.27652 GHz in about 135 s, trap 5 ps 2.27861 in 149 s,
# trap 10 ps 2.27663 in 96 s, gear 10 ps 2.27242 in 110 s. Trap at 10 ps is within 0.1% of
# the others and the fastest (design review DR-12: short tune transients).
T_MAX = 10e-12
OPTIONS = ".options method=trap"
PARALLEL = 4            # ngspice runs at once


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
    table = run_vco(env, name, band, vtune, T_SETTLED, T_KEEP, T_MAX, extra=OPTIONS)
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
    return figs


def main():
    points = {}
    try:
        env = bench_env()
        codes = parse_bands(os.environ.get("DIATANK_BANDS"))
        v_lo, v_hi = vtune_ends(env["vdd"])
        points = measure_all(env, codes, v_lo, v_hi)
        figs = figures(points, codes, v_lo, v_hi)
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"tune refused: {exc}", file=sys.stderr)
        for (b, end), f in sorted(points.items()):      # what was measured, for the record
            print(f"  band {b} VTUNE {end}: {f / 1e9:.6f} GHz", file=sys.stderr)
        return 1
    if sorted(codes) != list(BAND_CODES):
        print(f"tune: bands {codes[0]}..{codes[-1]} only (DIATANK_BANDS): f_low_ghz, "
              "f_high_ghz and kvco_mhz_per_v need all eight and are not printed",
              file=sys.stderr)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
