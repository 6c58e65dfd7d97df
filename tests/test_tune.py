"""Known-answer tests of the tune bench's logic (diatank.tuning, diatank.tune); no ngspice."""

import threading
import time

import numpy as np
import pytest

from diatank import design, tune, tuning
from diatank.sim import SimError, read_table
from diatank.tuning import (DECK_INCLUDES, TuneError, band_near, band_ranges,
                            continuous_range, kvco_hz_per_v, parse_bands, subckt_params,
                            vco_deck, vtune_ends)
from diatank.waves import InvalidRun

from conftest import CASES

GHZ = 1e9
WINDOW = {b: (1.6e9, 3.4e9) for b in range(8)}


@pytest.fixture(autouse=True)
def fixed_windows(monkeypatch):
    """The guard's band windows as these tests assume them, whatever design.py holds."""
    monkeypatch.setattr(design, "BAND_WINDOW_HZ", WINDOW)
    monkeypatch.setattr(design, "A_NOM", 0.9)


def plan_points(step=0.10e9, span=0.16e9, top=2.92e9):
    """16 points: band b spans [top - b*step - span, top - b*step], f rising with VTUNE."""
    pts = {}
    for b in range(8):
        hi = top - b * step
        pts[(b, "lo")], pts[(b, "hi")] = hi - span, hi
    return pts


# ------------------------------------------------------------ union and continuity

def test_overlapping_bands_cover_end_to_end():
    r = band_ranges(plan_points(), range(8))
    lo, hi = continuous_range(r, 2.45 * GHZ)
    assert lo == pytest.approx(2.92e9 - 0.70e9 - 0.16e9)     # band 7 at VTUNE lo: 2.06
    assert hi == pytest.approx(2.92e9)                        # band 0 at VTUNE hi


def test_gap_below_245_ends_the_range():
    pts = plan_points()
    # band 6 now tops at 2.20 and band 5 starts at 2.26: a gap from 2.20 to 2.26
    pts[(6, "lo")], pts[(6, "hi")] = 2.05e9, 2.20e9
    pts[(7, "lo")], pts[(7, "hi")] = 2.00e9, 2.12e9
    lo, hi = continuous_range(band_ranges(pts), 2.45 * GHZ)
    assert lo == pytest.approx(2.26e9)                        # band 5's low end
    assert hi == pytest.approx(2.92e9)


def test_gap_above_245_ends_the_range():
    pts = plan_points()
    pts[(1, "lo")], pts[(1, "hi")] = 2.70e9, 2.74e9           # band 2 tops at 2.72: overlap
    pts[(0, "lo")], pts[(0, "hi")] = 2.80e9, 2.95e9           # gap 2.74..2.80
    lo, hi = continuous_range(band_ranges(pts), 2.45 * GHZ)
    assert hi == pytest.approx(2.74e9)
    assert lo == pytest.approx(2.06e9)


def test_touching_ranges_join():
    r = {0: (2.5e9, 2.6e9), 1: (2.4e9, 2.5e9)}
    assert continuous_range(r, 2.45e9) == (2.4e9, 2.6e9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_tops_both_orders(order):
    # two overlapping bands; the higher top (2.70) and the lower bottom (2.30) must win
    # whichever comes first
    both = {0: (2.40e9, 2.70e9), 1: (2.30e9, 2.60e9)}
    r = {b: both[b] for b in order}
    assert continuous_range(r, 2.45e9) == (2.30e9, 2.70e9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nested_range_both_orders(order):
    both = {0: (2.30e9, 2.70e9), 1: (2.40e9, 2.50e9)}
    r = {b: both[b] for b in order}
    assert continuous_range(r, 2.45e9) == (2.30e9, 2.70e9)


def test_245_in_a_gap_fails():
    r = {0: (2.50e9, 2.70e9), 1: (2.30e9, 2.44e9)}
    with pytest.raises(TuneError, match="lies in no band"):
        continuous_range(r, 2.45e9)


def test_reversed_or_garbled_range_fails():
    with pytest.raises(TuneError):
        continuous_range({0: (2.7e9, 2.3e9)}, 2.45e9)
    with pytest.raises(TuneError):
        continuous_range({0: (2.3e9,)}, 2.45e9)
    with pytest.raises(TuneError):
        continuous_range({}, 2.45e9)


# ------------------------------------------------------------ missing and garbled points

def test_missing_point_fails():
    pts = plan_points()
    del pts[(3, "hi")]
    with pytest.raises(TuneError, match="band 3 at VTUNE hi: point missing"):
        band_ranges(pts, range(8))
    with pytest.raises(TuneError):
        tune.figures(pts, range(8), 0.2, 1.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -2.4e9, 0.0, None, "2.4e9", True])
def test_garbled_point_fails(bad):
    pts = plan_points()
    pts[(5, "lo")] = bad
    with pytest.raises(TuneError):
        tune.figures(pts, range(8), 0.2, 1.0)


def test_nan_table_fails():
    with pytest.raises(SimError, match="non-finite"):
        read_table(CASES / "tune_garbled_nan.txt", ["time", "v(tp)", "v(tn)"])


def test_table_without_tn_fails():
    with pytest.raises(SimError, match="no column"):
        read_table(CASES / "tune_missing_column.txt", ["time", "v(tp)", "v(tn)"])


# ------------------------------------------------------------ KVCO

def test_kvco_known_answer_and_sign():
    # 2.40 -> 2.64 GHz over 0.2..1.0 V: 300 MHz/V (a VDD-wide divisor would read 200)
    assert kvco_hz_per_v(2.40e9, 2.64e9, 0.2, 1.0) == pytest.approx(300e6)
    assert kvco_hz_per_v(2.64e9, 2.40e9, 0.2, 1.0) == pytest.approx(-300e6)
    with pytest.raises(TuneError):
        kvco_hz_per_v(2.40e9, 2.64e9, 1.0, 0.2)
    with pytest.raises(TuneError):
        kvco_hz_per_v(float("nan"), 2.64e9, 0.2, 1.0)


def test_vtune_ends():
    assert vtune_ends(1.2) == (0.2, pytest.approx(1.0))
    assert vtune_ends(1.08) == (0.2, pytest.approx(0.88))
    with pytest.raises(TuneError):
        vtune_ends(0.3)
    with pytest.raises(TuneError):
        vtune_ends(float("nan"))


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_kvco_band_picks_244_nearest_mid_both_orders(order):
    # 2.44 GHz is inside bands 2 and 3; it sits at 25% of band 2's VTUNE range and at 62.5%
    # of band 3's, so band 3 is picked (its KVCO, 200 MHz/V, differs from band 2's 300)
    both = {(2, "lo"): 2.38e9, (2, "hi"): 2.62e9, (3, "lo"): 2.34e9, (3, "hi"): 2.50e9}
    pts = {(b, e): both[(b, e)] for b in order for e in ("lo", "hi")}
    assert band_near(pts, order, 2.44e9) == 3


def test_kvco_band_nearest_when_none_holds_it():
    pts = {(0, "lo"): 2.50e9, (0, "hi"): 2.70e9, (1, "lo"): 2.20e9, (1, "hi"): 2.43e9}
    assert band_near(pts, [0, 1], 2.44e9) == 1


def test_figures_known_answer():
    pts = plan_points()
    figs = tune.figures(pts, range(8), 0.2, 1.0)
    assert figs["f_b0_hi_ghz"] == pytest.approx(2.92)
    assert figs["f_b0_lo_ghz"] == pytest.approx(2.76)
    assert figs["f_b7_lo_ghz"] == pytest.approx(2.06)
    assert figs["f_low_ghz"] == pytest.approx(2.06)
    assert figs["f_high_ghz"] == pytest.approx(2.92)
    assert figs["kvco_b3_mhz_per_v"] == pytest.approx(200.0)     # 160 MHz over 0.8 V
    # 2.44 GHz: band 4 spans 2.36-2.52 (frac 0.5), band 5 spans 2.26-2.42 (outside)
    assert figs["kvco_mhz_per_v"] == pytest.approx(200.0)
    assert len([k for k in figs if k.startswith("f_b")]) == 16


def test_figures_subset_has_no_coverage():
    pts = {k: v for k, v in plan_points().items() if k[0] in (3, 4)}
    figs = tune.figures(pts, [3, 4], 0.2, 1.0)
    assert set(figs) == {"f_b3_lo_ghz", "f_b3_hi_ghz", "kvco_b3_mhz_per_v",
                         "f_b4_lo_ghz", "f_b4_hi_ghz", "kvco_b4_mhz_per_v"}


@pytest.mark.parametrize("text,codes", [(None, list(range(8))), ("", list(range(8))),
                                        ("0..7", list(range(8))), ("2..4", [2, 3, 4]),
                                        ("5", [5]), (" 3 .. 3 ", [3])])
def test_parse_bands(text, codes):
    assert parse_bands(text) == codes


@pytest.mark.parametrize("text", ["4..2", "0..8", "a..b", "1-3", "1..", "-1..3", "1,2"])
def test_parse_bands_garbled_fails(text):
    with pytest.raises(TuneError):
        parse_bands(text)


# ------------------------------------------------------------ the point's record

def sine_record(f, a=0.9, t0=50e-9, t1=400e-9, dt=10e-12):
    t = np.arange(t0, t1 + dt / 2, dt)
    return {"time": t, "v(tp)": 0.6 + a / 2 * np.sin(2 * np.pi * f * t),
            "v(tn)": 0.6 - a / 2 * np.sin(2 * np.pi * f * t)}


def test_point_frequency_known_answer():
    assert tune.point_frequency(sine_record(2.4123e9), 3) == pytest.approx(2.4123e9, rel=1e-5)


def test_point_frequency_refuses_dead_and_out_of_window():
    dead = sine_record(2.4e9, a=0.05)
    with pytest.raises(InvalidRun):
        tune.point_frequency(dead, 3)
    with pytest.raises(InvalidRun, match="outside"):
        tune.point_frequency(sine_record(3.6e9, dt=5e-12), 3)


def test_measure_all_runs_at_most_four_at_once():
    live, peak, lock = [0], [0], threading.Lock()

    def fake(env, b, end, v):
        with lock:
            live[0] += 1
            peak[0] = max(peak[0], live[0])
        time.sleep(0.02)
        with lock:
            live[0] -= 1
        return plan_points()[(b, end)]

    pts = tune.measure_all({}, range(8), 0.2, 1.0, measure=fake)
    assert pts == plan_points()
    assert peak[0] == 4


def test_measure_all_fails_on_one_bad_point():
    def fake(env, b, end, v):
        if (b, end) == (6, "hi"):
            raise InvalidRun("no oscillation")
        return plan_points()[(b, end)]

    with pytest.raises(InvalidRun):
        tune.measure_all({}, range(8), 0.2, 1.0, measure=fake)


def test_deck_saves_two_nodes_and_keeps_the_tail():
    body = vco_deck("tune_b2_hi", 2, 1.0, tune.SETTLED_STOP, tune.T_KEEP, tune.T_MAX)
    assert ".save v(tp) v(tn)\n" in body
    assert ".tran 1e-11 1e-06 6.5e-07 1e-11" in body
    assert "vco_fixture code=2 vt=1.000000 t_en=5e-09 vsup={vdd}" in body
    assert "wrdata tune_b2_hi.txt v(tp) v(tn)" in body
    with pytest.raises(TuneError):
        vco_deck("x", 8, 1.0, 400e-9, 150e-9, 10e-12)


def test_decks_include_the_levels_above_the_leaves():
    assert [p.name for p in DECK_INCLUDES] == ["diatank.spice", "fixture.spice"]
    assert all(p.is_file() for p in DECK_INCLUDES)
    with pytest.raises(TuneError):
        vco_deck("x", 2, float("nan"), 400e-9, 150e-9, 5e-12)


def test_subckt_params_known_answer(tmp_path):
    path = tmp_path / "f.spice"
    path.write_text("* x\n.subckt other A B q=1\n.ends\n"
                    ".SUBCKT vco_fixture VDD VSS code=4 vt = 0.6\n+ t_en=10n vsup=1.2\n"
                    "R1 VDD VSS 1k\n.ends\n")
    assert subckt_params(path, "vco_fixture") == {"code", "vt", "t_en", "vsup"}
    with pytest.raises(TuneError, match="no .subckt"):
        subckt_params(path, "missing")
    with pytest.raises(TuneError):
        subckt_params(tmp_path / "absent.spice", "vco_fixture")


def test_the_fixture_declares_what_the_decks_pass():
    # ngspice silently ignores an undeclared instance parameter: a renamed one would leave
    # the fixture's default VTUNE or band in every point
    assert {"code", "vt", "t_en", "vsup"} <= subckt_params(DECK_INCLUDES[1], "vco_fixture")


def test_renamed_fixture_parameter_is_refused(tmp_path, monkeypatch):
    path = tmp_path / "fixture.spice"
    path.write_text(".subckt vco_fixture VDD VSS code=4 vtune=0.6 t_en=10n vsup=1.2\n.ends\n")
    monkeypatch.setattr(tuning, "DECK_INCLUDES", (DECK_INCLUDES[0], path))
    with pytest.raises(TuneError, match="declares no parameter vt "):
        vco_deck("tune_b2_hi", 2, 1.0, tune.SETTLED_STOP, tune.T_KEEP, tune.T_MAX)


def test_main_without_signoff_env_prints_nothing(monkeypatch, capsys):
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(var, raising=False)
    assert tune.main() == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "SIGNOFF_HEADER" in out.err


# ------------------------------------------------------------ the economy (FC-10)

L_T = 2.0e-9


def lc_f(c):
    return 1.0 / (2 * np.pi * np.sqrt(L_T * c))


def tank_points(dc_lo=0.06e-12, dc_hi=0.03e-12):
    """A tank of L_T with band b's capacitance 1.5 + 0.18 b pF and the varactor's 0.35 pF at
    VTUNE lo, 0.05 pF at hi: (small-signal points, large-signal points with each end's extra
    large-signal capacitance dc_lo, dc_hi)."""
    small, large = {}, {}
    for b in range(8):
        for end, cv, dc in (("lo", 0.35e-12, dc_lo), ("hi", 0.05e-12, dc_hi)):
            c = 1.5e-12 + 0.18e-12 * b + cv
            small[(b, end)] = lc_f(c)
            large[(b, end)] = lc_f(c + dc)
    return small, large


def test_predict_takes_the_offset_as_a_capacitance():
    small, large = tank_points()
    pts, off = tune.predict(small, {"lo": (7, large[(7, "lo")]), "hi": (0, large[(0, "hi")])})
    for k in large:
        assert pts[k] == pytest.approx(large[k], rel=1e-12)
    # the offset in L C: L_T dC at each end, with its sign (the swing adds capacitance)
    assert off["lo"] == pytest.approx(L_T * 0.06e-12, rel=1e-9)
    assert off["hi"] == pytest.approx(L_T * 0.03e-12, rel=1e-9)
    # a frequency offset taken from band 0 would be wrong at band 7 by about the f^3 ratio
    shift = large[(0, "hi")] - small[(0, "hi")]
    wrong = small[(7, "hi")] + shift
    true_shift = large[(7, "hi")] - small[(7, "hi")]
    ratio = (small[(7, "hi")] / small[(0, "hi")]) ** 3
    assert true_shift / shift == pytest.approx(ratio, rel=0.03)
    assert abs(wrong - large[(7, "hi")]) > 0.3 * abs(shift)


def test_predict_refuses_a_missing_point_or_end():
    small, large = tank_points()
    cal = {"lo": (7, large[(7, "lo")]), "hi": (0, large[(0, "hi")])}
    part = dict(small)
    del part[(3, "hi")]
    with pytest.raises(TuneError, match="missing"):
        tune.predict(part, cal)
    with pytest.raises(TuneError, match="VTUNE hi"):
        tune.predict(small, {"lo": cal["lo"]})
    bad = dict(small)
    bad[(2, "lo")] = float("nan")
    with pytest.raises(TuneError):
        tune.predict(bad, cal)


def test_overlaps_known_answer_and_sign():
    pts = plan_points()             # bands 100 MHz apart, 160 MHz wide
    ov = tune.overlaps(pts)
    assert set(ov) == set(range(7))
    # bands 0/1: f(1, hi) = 2.82, f(0, lo) = 2.76: +60 MHz over 2.76 GHz
    assert ov[0] == pytest.approx(100 * 0.06 / 2.76)
    gap = dict(pts)
    gap[(4, "hi")] = pts[(3, "lo")] - 0.02e9        # a 20 MHz gap between bands 3 and 4
    assert tune.overlaps(gap)[3] == pytest.approx(-100 * 0.02 / (pts[(3, "lo")] / GHZ))


@pytest.mark.parametrize("b,point", [(1, (1, "lo")), (5, (6, "hi")), (3, (3, "lo")),
                                     (6, (7, "hi"))])
def test_check_point_is_the_smallest_overlap_far_end(b, point):
    # the smallest overlap at b; its far end from the calibration (band 7 lo, band 0 hi)
    ov = {k: 5.0 + k for k in range(7)}
    ov[b] = 1.0
    assert tune.check_point(ov) == (b, point)
    # unequal values in both orders: the smallest wins wherever it sits
    rev = {k: ov[6 - k] for k in range(7)}
    assert tune.check_point(rev)[0] == 6 - b


def test_figures_print_overlaps():
    figs = tune.figures(plan_points(), range(8), 0.2, 1.0)
    assert figs["overlap_min_pct"] == pytest.approx(min(figs[f"overlap_b{b}_pct"]
                                                        for b in range(7)))
    assert figs["overlap_b6_pct"] == pytest.approx(100 * 0.06 / 2.16)


def test_offset_corrected_and_target_are_inverse():
    from diatank import loopgain as lg
    f_small, f_large = lc_f(2.0e-12), lc_f(2.05e-12)
    off = lg.offset_s2(f_large, f_small)
    assert off == pytest.approx(L_T * 0.05e-12, rel=1e-9)        # positive: capacitance added
    assert lg.corrected(f_small, off) == pytest.approx(f_large, rel=1e-12)
    assert lg.target_small(f_large, off) == pytest.approx(f_small, rel=1e-12)
    for bad in (0.0, -1e9, float("nan"), "2e9", None):
        with pytest.raises(ValueError):
            lg.offset_s2(bad, f_small)
    with pytest.raises(ValueError):
        lg.corrected(f_small, -1.0)                              # no positive L C left


# ------------------------------------------------------------ plain decks in benches/

def test_template_deck_sets_only_its_params(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.param p_a=1 p_b = 2\n+ p_c=3\nR1 a 0 {p_a}\n.tran 1p {p_b}\n")
    text = tuning.template_deck(deck, {"p_a": 5.0, "p_b": 2e-9, "p_c": 7})
    assert ".param p_a=5 p_b=2e-09 p_c=7\nR1 a 0 {p_a}\n.tran 1p {p_b}\n" in text
    assert "+ p_c=3" not in text
    with pytest.raises(TuneError, match="declares"):
        tuning.template_deck(deck, {"p_a": 5.0, "p_b": 2e-9})                 # one missing
    with pytest.raises(TuneError, match="declares"):
        tuning.template_deck(deck, {"p_a": 5.0, "p_b": 2e-9, "p_c": 7, "p_d": 1})
    with pytest.raises(TuneError, match="finite"):
        tuning.template_deck(deck, {"p_a": float("nan"), "p_b": 2e-9, "p_c": 7})
    two = tmp_path / "two.sp"
    two.write_text(".param p_a=1\n.param p_b=2\n")
    with pytest.raises(TuneError, match="2 .param"):
        tuning.template_deck(two, {"p_a": 1, "p_b": 2})
    with pytest.raises(TuneError):
        tuning.template_deck(tmp_path / "missing.sp", {})


def test_the_benches_plain_decks_take_what_the_benches_set():
    from diatank import spur
    v = tuning.point_values(3, 0.2, tune.SETTLED_STOP, tune.T_KEEP, tune.T_MAX)
    text = tuning.template_deck(tuning.TUNE_POINT, v)
    assert ".param p_code=3 p_vt=0.2 p_ten=5e-09 p_tstop=1e-06 p_tstart=6.5e-07 " \
           "p_tmax=1e-11" in text
    assert ".options method=trap" in text and "wrdata record.txt v(tp) v(tn)" in text
    drv = tuning.template_deck(tuning.SPUR_RECORD, spur.record_values(2, 0.485, 0.6, 2.62e9))
    assert "p_emf=0.632455532" in drv and "p_fdrv=2.62e+09" in drv and "p_quiet=5e-08" in drv
    und = tuning.template_deck(tuning.SPUR_RECORD, spur.record_values(2, 0.485, 0.6))
    assert "p_emf=0 " in und
    assert "dist={dist_um}" in und and "p_tstart=8e-08" in und and "p_g=0.6 " in und
    with pytest.raises(TuneError):
        tuning.point_values(8, 0.2, 1e-6, 1e-7, 1e-11)


# ------------------------------------------------------------ the economy's balances

def balance_of(records, g):
    return {"g": g, "records": records}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_record_slopes_from_the_two_nearest_records_any_order(order):
    # f and the mismatch d linear in g through the two records nearest the root 0.634; a far
    # record with other slopes must not count
    recs = [{"g": 0.579, "f": 2.80e9, "d": 0.070},
            {"g": 0.630, "f": 2.864e9, "d": 0.004},
            {"g": 0.636, "f": 2.866e9, "d": -0.004}]
    s = tune.record_slopes(balance_of([recs[i] for i in order], 0.634))
    assert s["df_dg"] == pytest.approx(2e6 / 0.006)
    assert s["dd_dg"] == pytest.approx(-0.008 / 0.006)


def test_record_slopes_refuse_one_record_or_one_gate():
    with pytest.raises(TuneError):
        tune.record_slopes(balance_of([{"g": 0.6, "f": 2.8e9, "d": 0.0}], 0.6))
    with pytest.raises(TuneError):
        tune.record_slopes(balance_of([{"g": 0.6, "f": 2.8e9, "d": 0.0},
                                       {"g": 0.6, "f": 2.81e9, "d": 0.01}], 0.6))
    with pytest.raises(TuneError):
        tune.record_slopes(balance_of([{"g": 0.6, "f": 2.8e9, "d": 0.01},
                                       {"g": 0.61, "f": 2.81e9, "d": 0.01}], 0.6))


def test_scaled_current_known_answer():
    # twice the carrier at exponent 1.7: 2^-1.7 of the current; the same carrier: unchanged
    assert tune.scaled_current(2e-3, 2.0e9, 4.0e9, 1.7) == pytest.approx(2e-3 * 2 ** -1.7)
    assert tune.scaled_current(2e-3, 4.0e9, 2.0e9, 1.7) == pytest.approx(2e-3 * 2 ** 1.7)
    assert tune.scaled_current(2e-3, 2.5e9, 2.5e9) == pytest.approx(2e-3)
    for bad in (0.0, -1e-3, float("nan"), None):
        with pytest.raises(ValueError):
            tune.scaled_current(bad, 2.0e9, 2.5e9)
        with pytest.raises(ValueError):
            tune.scaled_current(2e-3, 2.0e9, bad)


@pytest.mark.parametrize("f,g", [(2.2e9, 0.57), (2.8e9, 0.63), (2.5e9, 0.60), (3.0e9, 0.65)])
def test_check_gate_linear_in_carrier(f, g):
    cal = {"lo": {"f": 2.2e9, "g": 0.57}, "hi": {"f": 2.8e9, "g": 0.63}}
    assert tune.check_gate(cal, f) == pytest.approx(g)
    # the ends given the other way round (the lower carrier at hi) give the same line
    rev = {"lo": cal["hi"], "hi": cal["lo"]}
    assert tune.check_gate(rev, f) == pytest.approx(g)
    with pytest.raises(TuneError):
        tune.check_gate({"lo": cal["lo"], "hi": dict(cal["lo"])}, f)


def test_balanced_frequency_takes_the_record_to_its_balance():
    # a record 5 mV below its balance: mismatch +6.75 mV with dd/dg -1.35, f 284 MHz/V
    slopes = {"df_dg": 284e6, "dd_dg": -1.35}
    rec = {"f": 2.8640e9, "vpk": 0.650 + 0.00675 + 0.002, "vset": 0.650}
    f, dg = tune.balanced_frequency(rec, 0.002, slopes)
    assert dg == pytest.approx(5e-3)
    assert f == pytest.approx(2.8640e9 + 284e6 * 5e-3)
    # above its balance the other way
    rec2 = dict(rec, vpk=0.650 - 0.00675 + 0.002)
    assert tune.balanced_frequency(rec2, 0.002, slopes)[1] == pytest.approx(-5e-3)
    far = dict(rec, vpk=0.650 + 0.2)
    with pytest.raises(TuneError, match="from its balance"):
        tune.balanced_frequency(far, 0.002, slopes)


class EconomyModel:
    """The economy's simulations on the tank of tank_points(): each balance reads the large-signal
    point with the gate g(f) = 0.57 + 0.1 (f - 2.1 GHz)/GHz and records 2 mV either side of it
    whose f moves 200 MHz/V and whose mismatch -1.3 V/V; the check record reads the same lines
    at its held gate. err_hz: what the check point's large-signal frequency reads beyond the
    tank's (a prediction error)."""

    DF_DG, DD_DG = 200e6, -1.3

    def __init__(self, err_hz=0.0):
        self.small, self.large = tank_points()
        self.err_hz = err_hz
        self.calls = []

    def gate(self, f):
        return 0.57 + 0.1 * (f - 2.1e9) / 1e9

    def key(self, band, vtune):
        return (band, "lo" if vtune < 0.5 else "hi")

    def f_large(self, band, vtune):
        k = self.key(band, vtune)
        return self.large[k] + (self.err_hz if k == self.check else 0.0)

    def balance(self, env, name, band, vtune, g_guess=None, extra="", log=None):
        self.calls.append(("balance", band, g_guess, extra))
        f = self.f_large(band, vtune)
        g = self.gate(f)
        recs = [{"g": g + dg, "f": f + self.DF_DG * dg, "d": self.DD_DG * dg}
                for dg in (-2e-3, 2e-3)]
        return {"f": f, "g": g, "a": 0.9, "itail": 2e-3, "records": recs}

    def resonance(self, env, name, band, vtune, g, extra="", probe=None):
        return self.small[self.key(band, vtune)]

    def tail_curve(self, env, name, band, vtune, extra=""):
        g = np.arange(0.2, 1.0 + 1e-9, 2e-3)
        return g, 2.5e-3 - 20e-3 * (g - 0.55)

    def record(self, env, name, band, vtune, g, extra=""):
        self.calls.append(("record", band, g, extra))
        f = self.f_large(band, vtune)
        dg = g - self.gate(f)
        return {"f": f + self.DF_DG * dg, "a": 0.9, "vpk": 0.65 + 0.002 + self.DD_DG * dg,
                "vset": 0.65, "g": g}

    def requirement(self, env, name, band, vtune, g, fast=None, extra=""):
        return 0.652, 0.65


@pytest.fixture
def economy_model(monkeypatch, tmp_path):
    from diatank import loopgain as lg

    def install(m):
        monkeypatch.setattr(tune, "coil_l", lambda temp: L_T)
        for name, fn in (("balance", m.balance), ("small_signal_resonance", m.resonance),
                         ("tail_curve", m.tail_curve), ("balance_record", m.record),
                         ("vpk_for_gate", m.requirement)):
            monkeypatch.setattr(lg, name, fn)
        header = tmp_path / "header.spice"
        header.write_text("* h\n.temp 25\n")
        # the check point of this tank, found as the economy finds it
        pts, _ = tune.predict(m.small, {"lo": (7, m.large[(7, "lo")]),
                                        "hi": (0, m.large[(0, "hi")])})
        m.check = tune.check_point(tune.overlaps(pts))[1]
        return m, {"header": header, "vdd": 1.2}
    return install


def test_economy_known_answer(economy_model):
    m, env = economy_model(EconomyModel())
    points, extra = tune.economy(env, 0.2, 1.0, parallel=2)
    for k, f in m.large.items():
        assert points[k] == pytest.approx(f, rel=1e-9)
    assert extra["check_err_mhz"] == pytest.approx(0.0, abs=1e-6)
    assert extra["dc_lo_ff"] == pytest.approx(60.0, rel=1e-6)      # tank_points' 0.06 pF
    assert extra["dc_hi_ff"] == pytest.approx(30.0, rel=1e-6)
    # band 7 at lo balanced first from loopgain's own guess, then band 0 at hi from a guess;
    # every record by the tune records' rule
    kinds = [c for c in m.calls if c[0] == "balance"]
    assert [c[1] for c in kinds] == [7, 0] and kinds[0][2] is None and kinds[1][2] is not None
    assert all(c[3] == tune.OPTIONS for c in m.calls)
    # the check record held at the gate interpolated in carrier, and taken to its balance
    rec = [c for c in m.calls if c[0] == "record"]
    assert len(rec) == 1 and rec[0][1] == m.check[0]
    f_c = m.large[m.check]
    assert extra["check_dg_mv"] == pytest.approx(
        (m.gate(f_c) - rec[0][2]) * 1e3, abs=1e-6)


@pytest.mark.parametrize("share,ok", [(0.2, True), (0.3, False), (-0.2, True), (-0.3, False)])
def test_economy_check_refuses_an_error_beyond_a_quarter_overlap(economy_model, share, ok):
    small, large = tank_points()
    pts, _ = tune.predict(small, {"lo": (7, large[(7, "lo")]), "hi": (0, large[(0, "hi")])})
    ov = tune.overlaps(pts)
    b = tune.check_point(ov)[0]
    smallest = min(ov.values()) / 100.0 * pts[(b, "lo")]
    m, env = economy_model(EconomyModel(err_hz=share * smallest))
    if ok:
        _, extra = tune.economy(env, 0.2, 1.0, parallel=2)
        assert extra["check_err_mhz"] == pytest.approx(share * smallest / 1e6, rel=1e-6)
    else:
        with pytest.raises(TuneError, match="quarter of the smallest overlap"):
            tune.economy(env, 0.2, 1.0, parallel=2)
