"""Top floor: the spur bench. A neighbour's tone 20 MHz off the carrier, at 2.60 GHz.

A command bench (signoff runs it once per corner and row, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and, from the row's `at`,
$SIGNOFF_DIST_UM set; the header holds `.param dist_um`, which the decks use as the
neighbour's spacing). Every deck is the whole IP in its fixture with the neighbour coil
attached at the victim coil's substrate nodes.

The injected sideband grows as f0^4 (the tank's capacitance falls as 1/f0^2 and the Cox
injection rises with f0), so the bench works at the top of the required band, 2.60 GHz.
Every transient integrates by the trapezoidal rule (OPTIONS below: gear's phase error raised
the floor), and the fixture's seeded tank noise stops at 300 ns (T_QUIET), after start-up.
The steps:
1. Small-signal search with the neighbour attached and undriven (its network pulls f0 by a
   few MHz; it is linear, so .ac sees it): find_point over the band codes and VTUNE with the
   whole circuit's small-signal resonance as its measure (diatank.loopgain, the pn and tune
   benches' measure; tail gate held at the ota's DC balance), to within 2 MHz.
2. One large-signal correction: a 400 ns run there (10 ps steps, the neighbour undriven);
   if its f0 is more than 0.5% from 2.60 GHz, a Newton step in VTUNE with the large-signal
   slope of two short held-gate runs at VTUNE -+ 25 mV (gate at that run's mean). Then the
   record's undriven twin (the same plain deck, benches/spur_record.sp, the neighbour
   undriven) at the final VTUNE, guarded: its f0 sets the drive, and its floor at f0 +- 20 MHz
   in OUTP-OUTN must be below -80 dBc, or the figure is refused. (The offset taken as a
   capacitance was tried first, tt 25 C: the first cut's varactor, on the tank's common mode,
   turns sharply at low VTUNE where the swing averages it, so the offset moved from -48 MHz
   at VTUNE 0.41 V to -10 MHz at 0.57 V and the corrected point read 2.6416 GHz.)
3. One driven record: to design.SETTLED_S (1.0 us) with a 10 ps maximum step, its last 450 ns
   kept (after loop settling): 450 ns, 9 periods of 20 MHz (RECORD_LEN below), the neighbour's generator at
   the predicted f0 + 20 MHz, 0 dBm available from 50 ohm (0.632 V peak EMF). The validity
   guard on v(tp)-v(tn) gives f0 (within 1% of 2.60 GHz); the tone must sit 20 MHz +- 1 MHz
   from it. FFT of OUTP-OUTN over whole carrier periods (diatank.spectrum.sidebands): the
   worse sideband is the spur; the same spectrum's floor away from the carrier and its
   sidebands (diatank.spectrum.floor_away) is printed, not gated (the undriven twin's floor
   of step 2 gates the figure).
`make spur-floor` runs the transient search and the undriven record alone (bench spur_floor;
DIATANK_SPUR=floor): the floor at f0 +- 20 MHz with the neighbour undriven.

Prints, as `name = number`: spur_dbc (worse sideband), spur_lower_dbc, spur_upper_dbc,
floor_dbc (the undriven twin's, at f0 +- 20 MHz), floor_away_dbc (the driven spectrum's away
from the sidebands), f0_ghz (the driven record's carrier), fm_mhz (the tone's offset from
it), band_code and vtune_v. A failed simulation, a refused record, a target out of reach, a
floor at -80 dBc or above, or a fixture that does not declare t_quiet prints nothing and
exits 1.
"""

import math
import sys

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError
from diatank.spectrum import floor_away, floor_dbc, sidebands
from diatank.tuning import (BAND_CODES, SPUR_RECORD, T_SETTLED, TuneError, bench_env,
                            find_point, point_values, run_template, run_vco, vtune_ends)
from diatank.waves import A_TOL, InvalidRun, envelope, frequency, guard

F_TARGET = 2.60e9       # Hz: top of the required 2.30-2.60 GHz band
F_OFFSET = 20e6         # Hz: the neighbour's tone above the carrier
EMF_PEAK = math.sqrt(8 * 50 * 1e-3)   # V: 0 dBm available from 50 ohm, 0.632 V peak
FLOOR_MAX_DBC = -80.0   # the undriven floor must be below this, or the spur is refused
# the record's f0 within 1% of the target (0.17 dB of f0^4). The search runs in the loop's
# FAST phase; in the records f0 had moved by -8 MHz and by +3 MHz (real cells, tt 25 C, two
# versions of the cells).
F0_TOL = 0.01

# Every spur deck integrates by the trapezoidal rule, not the header's gear. Measured on the
# undriven record (band 2 at 2.60 GHz, tt 25 C, 45 um, reltol 1e-4, a stand-in tail with no
# loop, 360 ns records), floor at +-20 MHz: gear 5 ps -73 and -79 dBc (two records), gear
# 2.5 ps -80.5, gear 5 ps with no noise source at all -77.5 (gear's step-dependent phase
# error turns the irregular steps into FM noise); trap 5 ps -80.4 and -82 with the seeded
# noise on, -92 with it off after start-up; trap 5 ps also ran faster than gear 5 ps.
OPTIONS = ".options method=trap"

# The fixture's seeded tank noise stops at T_QUIET (fixture parameter t_quiet): after
# start-up it only adds its own phase noise, near the tank's 4kT/Rp, to the floor. Real
# cells, tt 25 C, 45 um, 360 ns record: floor -73 dBc with the noise on, and 25 MHz off the
# carrier -85 with it on against -102 with it off at 300 ns.
T_QUIET = 300e-9

SEARCH_STOP = 200e-9    # s: a transient search run's length (FAST phase, swing within 10%;
SEARCH_KEEP = 50e-9     # s: frequency and envelope over the last 50 ns; `make spur-floor`)
# s: the transient search's maximum step. Trap at 10 ps read f within 0.1% of 5 ps (tune
# bench's scratch runs), well inside the records' 1% tolerance (F0_TOL), in two thirds of the
# time.
SEARCH_TMAX = 10e-12
SEARCH_TOL = 2e6        # Hz
SEARCH_RUNS = 10        # at most this many search runs (small-signal, each pass)
FM_TOL = 1e6            # Hz: the driven tone within 20 MHz +- 1 MHz of the record's carrier

# s kept after settling: 9 periods of 20 MHz. The spectrum's line sums +-3 bins, so at 20 MHz
# it spans 6 to 12 bins from the carrier, clear of the edge of the carrier's 7-bin lobe. With
# 360 ns (7.2 periods, the least the FFT takes) it began at bin 4, where the carrier's skirt
# from the loop's slow settling (1.4 MHz of drift over the record) read -73 dBc (real cells,
# tt 25 C, 45 um). With 450 ns and T_QUIET the whole bench read floor -108.4 dBc and spur
# -57.7 dBc there.
RECORD_LEN = 450e-9
# s: the record ends here (from EN at 5 ns). The validity guard's extrapolated remainder (FC-8)
# on the old undriven record (band 2, VTUNE 0.485 V, tt 25 C, 45 um, 400 to 850 ns): -4.93%
# at 500 ns, -3.35% at 600, -2.28% at 700, -1.55% at 800 and -1.25% at 850 ns (refused),
# falling with a time constant of about 250 ns: the first cut's slow phase. The driven record
# ending at 1 us (band 2, VTUNE 0.495 V) still read -1.04% and was refused: 1.2 us. A
# handover that starts the slow phase at its equilibrium (the tail's work) is what lets it
# shorten again. On the second cut's cells every settled record ends at design.SETTLED_S (its
# comment has the runs).
RECORD_STOP = design.SETTLED_S
FIXTURE = {"t_quiet": T_QUIET}      # fixture parameters beyond code, vt, t_en, vsup
# s: the records' maximum step. The second cut's cells at tt 125 C, 45 um (the same commit,
# reltol 1e-4, trtol 200): 10 ps read spur -61.73 dBc, floor -102.4 dBc, f0 2.5979 GHz (scratch
# signoff sim of 1c80116 with this step, 2026-12-26) against -61.56, -111.3 and 2.6002 GHz at
# 5 ps (the CI run of 9b0b988): 0.17 dB and 0.09% apart, the floor 22 dB clear of its -80 dBc
# gate, in about half the time (the two records took 314 and 336 s beside six other runs). An
# earlier comparison on older cells (-86.8 against -108.4 dBc floor) differed in cells too.
RECORD_TMAX = 10e-12
RECORD_NODES = ("tp", "tn", "outp", "outn")


def neighbour_lines(drive_hz=None):
    """The neighbour at the row's spacing; its generator's EMF at drv (50 ohm inside it):
    0 V undriven, else EMF_PEAK at drive_hz."""
    if drive_hz is None:
        source = "Vdrv drv 0 0"
    else:
        if not (isinstance(drive_hz, float) and math.isfinite(drive_hz) and drive_hz > 0):
            raise TuneError(f"drive frequency {drive_hz!r} is not a positive number")
        source = f"Vdrv drv 0 sin(0 {EMF_PEAK:.6f} {drive_hz:.9g})"
    return "\n".join([
        "* the neighbour coil at the row's spacing dist_um; its generator's EMF at drv",
        "Xnb sp sn drv 0 neighbour dist={dist_um}",
        source,
    ])


def record_values(band, vtune, drive_hz=None):
    """The .params of the record's plain deck (benches/spur_record.sp): the point, the
    record's span and step, the noise's stop, and the generator (EMF 0 when undriven)."""
    if drive_hz is not None and not (isinstance(drive_hz, float) and math.isfinite(drive_hz)
                                     and drive_hz > 0):
        raise TuneError(f"drive frequency {drive_hz!r} is not a positive number")
    return point_values(band, vtune, RECORD_STOP, RECORD_LEN, RECORD_TMAX, quiet=T_QUIET,
                        emf=0.0 if drive_hz is None else EMF_PEAK,
                        fdrv=F_TARGET + F_OFFSET if drive_hz is None else drive_hz)


def deck_lines(drive_hz=None):
    """What every spur deck adds to the fixture: the neighbour, and OPTIONS."""
    return neighbour_lines(drive_hz) + "\n" + OPTIONS


def search_frequency(table, band):
    """Frequency (Hz) of a short search record: it must oscillate with its envelope within
    30% of A_nom and its frequency inside the band's window, else InvalidRun."""
    t = table["time"]
    vd = table["v(tp)"] - table["v(tn)"]
    try:
        _, ap = envelope(t, vd)
        f = frequency(t, vd, t[0], t[-1])
    except ValueError as exc:
        raise InvalidRun(f"no oscillation: {exc}") from None
    a = float(np.mean(ap))
    if abs(a / design.A_NOM - 1.0) > A_TOL:
        raise InvalidRun(f"envelope {a:.4g} V is outside 30% of A_nom = {design.A_NOM} V")
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    if not f_lo <= f <= f_hi:
        raise InvalidRun(f"frequency {f / 1e9:.5g} GHz is outside band {band}'s window")
    return f


def _record_f0(rec, band, what, f_target):
    """The guarded carrier frequency (Hz) of a record, within F0_TOL of the target."""
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    try:
        f0 = guard(rec["time"], rec["v(tp)"] - rec["v(tn)"], design.A_NOM, f_lo, f_hi)["f"]
    except InvalidRun as exc:
        raise InvalidRun(f"{what} record: {exc}") from None
    if abs(f0 / f_target - 1.0) > F0_TOL:
        raise InvalidRun(f"{what} record: f0 {f0 / 1e9:.5f} GHz is more than "
                         f"{F0_TOL:.1%} from {f_target / 1e9:.3f} GHz")
    return f0


def undriven_figures(rec, band, f_target=F_TARGET):
    """(f0 in Hz, floor in dBc) of the undriven record ({'time', 'v(tp)', 'v(tn)',
    'v(outp)', 'v(outn)'}): f0 from the guard on v(tp)-v(tn), the floor at f0 +- 20 MHz in
    OUTP-OUTN. InvalidRun on a guard refusal, an f0 off target, or a floor at -80 dBc or
    above."""
    f0 = _record_f0(rec, band, "undriven", f_target)
    t = rec["time"]
    floor = floor_dbc(t, rec["v(outp)"] - rec["v(outn)"], f0, F_OFFSET, t[0], t[-1])
    if not floor < FLOOR_MAX_DBC:
        raise InvalidRun(f"undriven floor {floor:.1f} dBc at f0 +- {F_OFFSET / 1e6:g} MHz "
                         f"is not below {FLOOR_MAX_DBC:g} dBc")
    return f0, floor


def driven_figures(rec, band, f_target=F_TARGET, f_drive=None, floor_gate=True):
    """The driven record's sidebands in OUTP-OUTN at its carrier +- the tone's offset
    (f_drive - f0; F_OFFSET when f_drive is None), which must be F_OFFSET +- FM_TOL, and the
    floor from the same spectrum away from them (below -80 dBc unless floor_gate is False, when
    the record's undriven twin gates the floor instead): dict(spur_dbc (the worse),
    spur_lower_dbc, spur_upper_dbc, floor_dbc, f0_ghz, fm_mhz). InvalidRun as
    undriven_figures."""
    f0 = _record_f0(rec, band, "driven", f_target)
    fm = F_OFFSET if f_drive is None else float(f_drive) - f0
    if not abs(fm - F_OFFSET) <= FM_TOL:
        raise InvalidRun(f"driven record: the tone sits {fm / 1e6:.3f} MHz from the carrier "
                         f"{f0 / 1e9:.5f} GHz, not {F_OFFSET / 1e6:g} +- {FM_TOL / 1e6:g} MHz")
    t = rec["time"]
    vo = rec["v(outp)"] - rec["v(outn)"]
    sb = sidebands(t, vo, f0, fm, t[0], t[-1])
    floor = floor_away(t, vo, f0, fm, t[0], t[-1])
    if floor_gate and not floor < FLOOR_MAX_DBC:
        raise InvalidRun(f"driven record: floor {floor:.1f} dBc away from the sidebands is "
                         f"not below {FLOOR_MAX_DBC:g} dBc")
    return {"spur_dbc": sb["worse_dbc"], "spur_lower_dbc": sb["lower_dbc"],
            "spur_upper_dbc": sb["upper_dbc"], "floor_dbc": floor,
            "f0_ghz": sb["f0_measured"] / 1e9, "fm_mhz": fm / 1e6}


DV_SLOPE = 0.025        # V: the correction's large-signal slope from held runs at VTUNE -+ 25 mV
# s: the correction's run, whose f0 sets the drive: the record's tone must sit 20 +- 1 MHz
# from the record's own carrier, and the first cut's carrier still rose 1.04 MHz from 500 to
# 850 ns (old undriven record, tt 25 C, 45 um), by about 0.3 MHz more after 800 ns. On the
# second cut's cells an 800 ns drive run set the tone 21.95 MHz from the 1.6 us record's carrier
# (CI run of 594d2cf, tt -25 C, 45 um: refused): the carrier still falls after 800 ns as the
# varactor's gates settle. So the drive run is the record's undriven twin, to the record's end.
# The twin also gives the floor at f0 +- 20 MHz, the figure's gate: the driven spectrum's floor
# away from the sidebands read -75.6 dBc there (a copy of the bench at tt -25 C, 45 um), smeared
# by the carrier's drift (pending: slow-balance), and is printed as floor_away_dbc.


def search(env, v_lo, v_hi, runs):
    """Steps 1 and 2: (band, vtune, f0 in Hz) for 2.60 GHz: the small-signal search, then the
    settled run there (its f0 sets the drive). If that f0 is more than F0_TOL from 2.60 GHz,
    one correction: a Newton step in VTUNE with the large-signal slope of two short held-gate
    runs at VTUNE -+ 25 mV (gate at the settled mean), and a second settled run there. runs
    collects (name, band, vtune, f)."""
    nb = neighbour_lines()
    g_bias = lg.balanced_gate(env, 4, 0.5 * (v_lo + v_hi), "spur_balance", extra=nb)

    def measure(band, vtune):
        name = f"spur_res_{len(runs) + 1}"
        f = lg.small_signal_resonance(env, name, band, round(vtune, 6), g_bias, extra=nb)
        runs.append((name, band, vtune, f))
        return f

    pt = find_point(measure, F_TARGET, BAND_CODES, v_lo, v_hi, SEARCH_TOL, SEARCH_RUNS)
    band, v1 = pt["band"], round(pt["vtune"], 6)

    def run_at(name, vtune, t_stop, t_max, window=100e-9):
        # the neighbour undriven, trapezoidal: f0 over the last `window` s (checked as
        # oscillating in its band's window; a search step, the guard's figures are the
        # record's) and the tail gate's mean there
        t, v = lg.run_tran(env, name, lg.fixture_lines(band, vtune) + "\n" + deck_lines(),
                           t_stop, window + 10e-9, ("tp", "tn", lg.NODE_G), t_max=t_max)
        vd = v["v(tp)"] - v["v(tn)"]
        p = {"f": lg.oscillating(t, vd, t[-1] - window, t[-1], band, name),
             "g": lg.mean_over(t, v[f"v({lg.NODE_G})"], t[-1] - window, t[-1])}
        runs.append((name, band, vtune, p["f"]))
        return p

    # the correction: a short run (400 ns, 10 ps steps: within 0.1% of 5 ps, the step study
    # in diatank/tune.py) and, more than F0_TOL / 2 off, a Newton step by the held-gate slope
    p1 = run_at("spur_correct", v1, T_SETTLED, SEARCH_TMAX)
    v2 = v1
    if abs(p1["f"] / F_TARGET - 1.0) > F0_TOL / 2:
        va, vb = max(v_lo, v1 - DV_SLOPE), min(v_hi, v1 + DV_SLOPE)
        fs = [lg.held_frequency(env, f"spur_slope_{i}", band, v, p1["g"])
              for i, v in enumerate((va, vb))]
        runs += [("spur_slope", band, v, f) for v, f in zip((va, vb), fs)]
        k = (fs[1] - fs[0]) / (vb - va)
        if not k > 0:
            raise TuneError(f"band {band}: f does not rise with VTUNE near {v1:.4f} V "
                            f"({fs[0] / 1e9:.5f} -> {fs[1] / 1e9:.5f} GHz)")
        v2 = round(v1 + (F_TARGET - p1["f"]) / k, 6)
        if not v_lo <= v2 <= v_hi:
            raise TuneError(f"band {band}: the correction asks VTUNE {v2:.4f} V, outside "
                            f"{v_lo:.3g}..{v_hi:.3g} V")
    # the drive's frequency and the floor: the record's undriven twin (the same plain deck, the
    # neighbour undriven), guarded; f0 from its last 100 ns, the floor at f0 +- 20 MHz
    undriven = run_template(env, "spur_undriven", SPUR_RECORD, record_values(band, v2, None),
                            RECORD_NODES)
    f0, floor = undriven_figures(undriven, band)
    runs.append(("spur_undriven", band, v2, f0))
    return band, v2, f0, floor

def floor_main():
    """`make spur-floor`: the transient search and the undriven record (the floor with the
    neighbour undriven at f0 +- 20 MHz), the bench as it was before the driven record's own
    floor; prints floor_dbc, f0_ghz, band_code, vtune_v."""
    runs = []
    try:
        env = bench_env(extra=("SIGNOFF_DIST_UM",))
        v_lo, v_hi = vtune_ends(env["vdd"])

        def measure(band, vtune):
            name = f"spur_search_{len(runs) + 1}"
            table = run_vco(env, name, band, round(vtune, 6), SEARCH_STOP, SEARCH_KEEP,
                            SEARCH_TMAX, extra=deck_lines(), params=FIXTURE)
            try:
                f = search_frequency(table, band)
            except InvalidRun as exc:
                raise InvalidRun(f"{name} (band {band}, VTUNE {vtune:.4f} V): {exc}") \
                    from None
            runs.append((name, band, vtune, f))
            return f

        point = find_point(measure, F_TARGET, BAND_CODES, v_lo, v_hi, SEARCH_TOL,
                           SEARCH_RUNS)
        band, vtune = point["band"], round(point["vtune"], 6)
        undriven = run_template(env, "spur_undriven", SPUR_RECORD,
                                record_values(band, vtune, None), RECORD_NODES)
        f0, floor = undriven_figures(undriven, band)
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"spur-floor refused: {exc}", file=sys.stderr)
        for name, b, v, f in runs:
            print(f"  {name}: band {b} VTUNE {v:.4f} V: {f / 1e9:.6f} GHz", file=sys.stderr)
        return 1
    for name, value in (("floor_dbc", floor), ("f0_ghz", f0 / 1e9), ("band_code", band),
                        ("vtune_v", vtune)):
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=("spur",)):
    if len(argv) > 1 and argv[1] == "floor":
        return floor_main()
    runs = []
    try:
        env = bench_env(extra=("SIGNOFF_DIST_UM",))
        v_lo, v_hi = vtune_ends(env["vdd"])
        band, vtune, f_pred, floor = search(env, v_lo, v_hi, runs)
        f_drive = f_pred + F_OFFSET
        driven = run_template(env, "spur_driven", SPUR_RECORD,
                              record_values(band, vtune, f_drive), RECORD_NODES)
        figs = driven_figures(driven, band, f_drive=f_drive, floor_gate=False)
        # the floor that gates the figure is the undriven twin's at f0 +- 20 MHz (refused at
        # -80 dBc or above); the driven spectrum's floor away from the sidebands is printed
        figs["floor_away_dbc"] = figs["floor_dbc"]
        figs["floor_dbc"] = floor
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"spur refused: {exc}", file=sys.stderr)
        for name, b, v, f in runs:
            print(f"  {name}: band {b} VTUNE {v:.4f} V: {f / 1e9:.6f} GHz", file=sys.stderr)
        return 1
    for name, b, v, f in runs:
        print(f"spur search {name}: band {b} VTUNE {v:.4f} V: {f / 1e9:.6f} GHz",
              file=sys.stderr)
    print(f"spur drive: {f_drive / 1e9:.6f} GHz (predicted f0 {f_pred / 1e9:.6f} GHz)",
          file=sys.stderr)
    figs["band_code"] = band
    figs["vtune_v"] = vtune
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
