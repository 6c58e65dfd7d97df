"""Known-answer tests of the spur bench's logic (diatank.tuning.find_point, diatank.spur);
no ngspice."""

import math

import numpy as np
import pytest

from diatank import design, spur, tuning
from diatank import loopgain as lg
from diatank.tuning import SearchError, TuneError, find_point, vco_deck
from diatank.waves import InvalidRun

WINDOW = {b: (1.6e9, 3.4e9) for b in range(8)}


@pytest.fixture(autouse=True)
def fixed_windows(monkeypatch):
    monkeypatch.setattr(design, "BAND_WINDOW_HZ", WINDOW)
    monkeypatch.setattr(design, "A_NOM", 0.9)


# ------------------------------------------------------------ the band/VTUNE search

L_DIFF = 2.0e-9


def lc_model(c0=1.45e-12, cu=0.17e-12, cv_max=0.32e-12, cv_min=0.05e-12):
    """f(b, v) of an LC tank: fixed c0, b units of cu, a varactor falling from cv_max at
    0.2 V to cv_min at 1.0 V along a tanh (not a straight line, as a MOS varactor)."""
    def f(b, v):
        x = math.tanh(3.0 * (v - 0.6)) / math.tanh(1.2)          # -1 .. 1 over 0.2..1.0 V
        cv = 0.5 * (cv_max + cv_min) - 0.5 * (cv_max - cv_min) * x
        return 1.0 / (2 * math.pi * math.sqrt(L_DIFF * (c0 + b * cu + cv)))
    return f


class Counted:
    def __init__(self, f):
        self.f, self.calls = f, []

    def __call__(self, b, v):
        self.calls.append((b, v))
        return self.f(b, v)


@pytest.mark.parametrize("target,band", [(2.60e9, 1), (2.56e9, 2)])
def test_search_finds_the_nearer_band_and_vtune(target, band):
    # 2.60 GHz: band 1's mid is 49 MHz off and band 2's 68 MHz: band 1;
    # 2.56 GHz: band 1's mid 89 MHz off, band 2's 28 MHz: band 2. Both bands reach both.
    model = Counted(lc_model())
    r = find_point(model, target, range(8), 0.2, 1.0, tol=1e6, max_runs=12)
    assert r["band"] == band
    assert abs(r["f"] - target) <= 1e6
    assert model.f(r["band"], r["vtune"]) == pytest.approx(r["f"])
    assert r["runs"] == len(model.calls) <= 8
    assert len(set(model.calls)) == len(model.calls)          # no point run twice
    assert 0.2 <= r["vtune"] <= 1.0


def linear_bands(table):
    """f(b, v) = f_mid + k (v - 0.6) from {b: (f_mid, k)}; codes not listed lie far off,
    in falling order."""
    def f(b, v):
        if b in table:
            fm, k = table[b]
        else:
            fm, k = 3.2e9 - 0.1e9 * b if b < min(table) else 2.0e9 - 0.1e9 * b, 0.1e9
        return fm + k * (v - 0.6)
    return f


@pytest.mark.parametrize("table,band,vtune", [
    # band 1 is nearer at mid (30 MHz) but spans only 2.61..2.65; band 2 reaches 2.60 at 0.85 V
    ({1: (2.63e9, 0.05e9), 2: (2.55e9, 0.20e9)}, 2, 0.85),
    # mirrored: band 2 nearer (30 MHz) but spans 2.55..2.59; band 1 reaches 2.60 at 0.35 V
    ({1: (2.65e9, 0.20e9), 2: (2.57e9, 0.05e9)}, 1, 0.35),
])
def test_search_falls_back_to_the_other_band_both_orders(table, band, vtune):
    r = find_point(linear_bands(table), 2.60e9, range(8), 0.2, 1.0, tol=1e5)
    assert r["band"] == band
    assert r["vtune"] == pytest.approx(vtune, abs=1e-6)


def test_target_in_a_gap_fails():
    # varactor span 0.06 pF against 0.17 pF steps: gaps between bands, 2.60 GHz in one
    model = lc_model(cv_max=0.11e-12, cv_min=0.05e-12, c0=1.58e-12)
    f = model
    assert f(1, 0.2) > 2.60e9 > f(2, 1.0)
    with pytest.raises(SearchError, match="out of reach"):
        find_point(model, 2.60e9, range(8), 0.2, 1.0)


@pytest.mark.parametrize("target", [3.5e9, 1.5e9])
def test_target_off_the_range_fails(target):
    with pytest.raises(SearchError, match="out of reach"):
        find_point(lc_model(), target, range(8), 0.2, 1.0)


def test_search_stops_after_max_runs():
    with pytest.raises(SearchError, match="after 4 runs"):
        find_point(lc_model(), 2.60e9, range(8), 0.2, 1.0, tol=1.0, max_runs=4)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, None])
def test_search_refuses_a_garbled_measure(bad):
    with pytest.raises(TuneError):
        find_point(lambda b, v: bad, 2.60e9, range(8), 0.2, 1.0)


def test_search_refuses_garbled_arguments():
    with pytest.raises(TuneError):
        find_point(lc_model(), float("nan"), range(8), 0.2, 1.0)
    with pytest.raises(SearchError):
        find_point(lc_model(), 2.6e9, range(8), 1.0, 0.2)
    with pytest.raises(SearchError):
        find_point(lc_model(), 2.6e9, [], 0.2, 1.0)


# ------------------------------------------------------------ records

T0, T1, DT = 80e-9, 530e-9, 5e-12      # the bench's record: 450 ns, 9 periods of 20 MHz
T = np.arange(T0, T1 + DT / 2, DT)
VDD = 1.2


def record(f0=2.601e9, lower=None, upper=None, a=0.9, out=0.3, t=T, fm=None, floor=None,
           itail=1.7e-3):
    """A held record with sidebands at f0 -+ fm (default 20 MHz) of the given dBc, and with
    floor = (offset Hz, dBc), one more tone there; VPK, VSET and the tail branch (negative:
    current into the coil) as the deck writes them."""
    w0, wm = 2 * np.pi * f0, 2 * np.pi * (spur.F_OFFSET if fm is None else fm)
    vd = a * np.sin(w0 * t + 0.4)
    vo = out * np.sin(w0 * t + 0.9)
    if floor is not None:
        vo = vo + out * 10 ** (floor[1] / 20) * np.cos((w0 + 2 * np.pi * floor[0]) * t)
    if lower is not None:
        vo = vo + out * 10 ** (lower / 20) * np.cos((w0 - wm) * t + 0.2)
    if upper is not None:
        vo = vo + out * 10 ** (upper / 20) * np.cos((w0 + wm) * t - 1.3)
    return {"time": t, "v(tp)": 0.7 + vd / 2, "v(tn)": 0.7 - vd / 2,
            "v(outp)": 0.5 + vo / 2, "v(outn)": 0.5 - vo / 2,
            f"v({lg.NODE_VPK})": np.full(t.size, 0.652), f"v({lg.NODE_VSET})": np.full(t.size, 0.65),
            lg.TAIL_BRANCH: np.full(t.size, -itail)}


def test_undriven_floor_known_answer():
    f0, floor = spur.undriven_figures(record(lower=-85.0, upper=-91.0), 1, VDD)
    assert f0 == pytest.approx(2.601e9, rel=1e-6)
    assert floor == pytest.approx(-85.0, abs=0.3)


def test_undriven_clean_record_passes():
    _, floor = spur.undriven_figures(record(), 1, VDD)
    assert floor < -100.0


@pytest.mark.parametrize("lower,upper", [(-75.0, -95.0), (-95.0, -75.0), (-80.0, -120.0)])
def test_undriven_floor_at_or_above_80_is_refused(lower, upper):
    with pytest.raises(InvalidRun, match="not below -80"):
        spur.undriven_figures(record(lower=lower, upper=upper), 1, VDD)


@pytest.mark.parametrize("lower,upper", [(-60.0, -52.0), (-52.0, -60.0)])
def test_driven_worse_sideband_both_orders(lower, upper):
    figs = spur.driven_figures(record(lower=lower, upper=upper), 1, VDD)
    assert figs["spur_dbc"] == pytest.approx(-52.0, abs=0.1)
    assert figs["spur_lower_dbc"] == pytest.approx(lower, abs=0.1)
    assert figs["spur_upper_dbc"] == pytest.approx(upper, abs=0.1)
    assert figs["f0_ghz"] == pytest.approx(2.601, abs=1e-5)
    assert figs["swing_v"] == pytest.approx(0.9, rel=1e-3)


def test_driven_floor_from_the_same_spectrum():
    figs = spur.driven_figures(record(lower=-60.0, upper=-52.0), 1, VDD)
    assert figs["floor_dbc"] < -100.0               # the sidebands are not the floor
    # a -80 dBc tone halfway to the sideband (10 MHz, 4.5 bins: clear of both lobes) spreads
    # over the clear bins 4, 5 of that side: it reads above -80 and refuses the figure
    for side in (+1, -1):
        with pytest.raises(InvalidRun, match="floor"):
            spur.driven_figures(record(lower=-60.0, upper=-52.0, floor=(side * 10e6, -80.0)),
                                1, VDD)
    ok = spur.driven_figures(record(lower=-60.0, upper=-52.0, floor=(10e6, -95.0)), 1, VDD)
    assert -100.0 < ok["floor_dbc"] < -85.0


def test_driven_tone_offset_is_checked_and_used():
    # the tone 20.6 MHz from the carrier (the drive 0.6 MHz off the prediction): the
    # sidebands are read there, not at 20 MHz
    f0 = 2.601e9
    figs = spur.driven_figures(record(f0=f0, lower=-60.0, upper=-52.0, fm=20.6e6), 1, VDD,
                               f_drive=f0 + 20.6e6)
    assert figs["spur_dbc"] == pytest.approx(-52.0, abs=0.2)
    assert figs["fm_mhz"] == pytest.approx(20.6, abs=0.01)
    for off in (21.5e6, 18.5e6):
        with pytest.raises(InvalidRun, match="tone sits"):
            spur.driven_figures(record(f0=f0, lower=-60.0, upper=-52.0, fm=off), 1, VDD,
                                f_drive=f0 + off)


def test_record_off_target_is_refused():
    with pytest.raises(InvalidRun, match="from 2.600 GHz"):
        spur.driven_figures(record(f0=2.627e9, lower=-60.0, upper=-52.0), 1, VDD)
    with pytest.raises(InvalidRun, match="from 2.600 GHz"):
        spur.undriven_figures(record(f0=2.573e9), 1, VDD)
    assert spur.driven_figures(record(f0=2.58e9, lower=-60.0, upper=-52.0), 1, VDD)[
        "spur_dbc"] == pytest.approx(-52.0, abs=0.1)


@pytest.mark.parametrize("a,ok", [(0.9, True), (0.908, True), (0.892, True), (0.912, False),
                                  (0.888, False)])
def test_record_off_the_balance_swing_is_refused(a, ok):
    # the balance's swing 0.9 V: the record within 1% of it is the settled point (FC-8)
    bal = {"a": 0.9}
    rec = record(a=a, lower=-60.0, upper=-52.0)
    if ok:
        assert spur.driven_figures(rec, 1, VDD, bal=bal)["swing_v"] == pytest.approx(a, rel=1e-3)
    else:
        with pytest.raises(InvalidRun, match="balance"):
            spur.driven_figures(rec, 1, VDD, bal=bal)
        with pytest.raises(InvalidRun, match="balance"):
            spur.undriven_figures(record(a=a), 1, VDD, bal=bal)


def test_dead_drifting_or_short_record_is_refused():
    with pytest.raises(InvalidRun):
        spur.undriven_figures(record(a=0.2), 1, VDD)
    short = record(t=np.arange(T0, T0 + 300e-9, DT))     # 6 periods of 20 MHz
    with pytest.raises(ValueError):
        spur.driven_figures(short, 1, VDD)
    # a swing still falling 2% over the last 100 ns: the guard's drift refuses it
    drift = record(lower=-60.0, upper=-52.0)
    scale = 1.0 - 0.02 * np.clip((T - (T1 - 100e-9)) / 100e-9, 0.0, 1.0)
    for k in ("v(tp)", "v(tn)"):
        drift[k] = 0.7 + (drift[k] - 0.7) * scale
    with pytest.raises(InvalidRun, match="drifts"):
        spur.driven_figures(drift, 1, VDD)
    # no tail current into the coil
    with pytest.raises(InvalidRun, match="tail current"):
        spur.driven_figures(record(lower=-60.0, upper=-52.0, itail=-1e-3), 1, VDD)


def test_garbled_record_is_refused():
    bad = record(lower=-60.0, upper=-52.0)
    bad["v(outp)"] = bad["v(outp)"].copy()
    bad["v(outp)"][1000] = np.nan
    with pytest.raises(ValueError):
        spur.driven_figures(bad, 1, VDD)
    missing = record()
    del missing["v(outn)"]
    with pytest.raises(KeyError):
        spur.undriven_figures(missing, 1, VDD)
    no_tail = record()
    del no_tail[lg.TAIL_BRANCH]
    with pytest.raises(InvalidRun, match="missing"):
        spur.undriven_figures(no_tail, 1, VDD)


# ------------------------------------------------------------ search records and decks

def test_search_frequency_known_answer_and_refusals():
    t = np.arange(150e-9, 200e-9, 10e-12)
    assert spur.search_frequency(record(f0=2.5987e9, t=t), 2) == \
        pytest.approx(2.5987e9, rel=1e-5)
    with pytest.raises(InvalidRun, match="outside 30%"):
        spur.search_frequency(record(a=0.5, t=t), 2)
    with pytest.raises(InvalidRun, match="window"):
        spur.search_frequency(record(f0=3.5e9, t=np.arange(150e-9, 200e-9, 5e-12)), 2)
    flat = record(t=t)
    flat["v(tp)"] = flat["v(tn)"] = np.full(t.size, 0.7)
    with pytest.raises(InvalidRun, match="no oscillation"):
        spur.search_frequency(flat, 2)


def test_neighbour_lines():
    undriven = spur.neighbour_lines()
    assert "Xnb sp sn drv 0 neighbour dist={dist_um}" in undriven
    assert "Vdrv drv 0 0" in undriven
    driven = spur.neighbour_lines(2.62e9)
    assert "Vdrv drv 0 sin(0 0.632456 2.62e+09)" in driven
    assert spur.EMF_PEAK == pytest.approx(0.6325, abs=1e-4)   # 0 dBm into 50 ohm, peak EMF
    with pytest.raises(TuneError):
        spur.neighbour_lines(float("nan"))
    # the balance's records take the neighbour and the trapezoidal rule, as the record does
    assert spur.deck_lines().endswith(".options method=trap")


def test_record_deck_is_held_at_the_balance():
    values = spur.record_values(1, 0.634, 0.6123456, 2.62e9)
    text = tuning.template_deck(tuning.SPUR_RECORD, values)
    assert ".tran {p_tmax} {p_tstop} {p_tstart} {p_tmax}" in text
    assert "p_tstop=5.3e-07 p_tstart=8e-08 p_tmax=7.5e-12" in text
    assert "p_g=0.612346" in text and "p_release=5e-08" in text and "p_quiet=5e-08" in text
    assert "p_emf=0.632455532" in text and "p_fdrv=2.62e+09" in text
    assert "dist={dist_um}" in text and ".options method=trap" in text
    assert "t_quiet={p_quiet}" in text
    # the balance records' own fixtures (diatank.loopgain), written out
    assert lg.en_high() in text
    assert f"Vfix_g {lg.NODE_G} 0 {{p_g}}" in text
    assert "Vfix_vpk" not in text and "Vfix_fast" not in text
    fixed = lg.varactor_start().replace("pwl(0 1 5e-08 1 5.1e-08 0)",
                                        "pwl(0 1 {p_release} 1 {p_release + 1e-9} 0)")
    for line in fixed.splitlines():
        assert line in text, line
    # the record writes every vector the bench reads
    for n in spur.RECORD_NODES:
        assert f"v({n})" in text.split("wrdata record.txt")[1].splitlines()[0]
    assert lg.TAIL_BRANCH in text.split("wrdata record.txt")[1].splitlines()[0]
    assert spur.T_QUIET < spur.RECORD_FRONT                    # quiet before the record
    assert spur.RELEASE_S < spur.RECORD_FRONT
    assert spur.RECORD_LEN * spur.F_OFFSET >= 9.0            # line sums clear of the lobe
    und = tuning.template_deck(tuning.SPUR_RECORD, spur.record_values(1, 0.634, 0.65))
    assert "p_emf=0 " in und
    for bad in (float("nan"), -0.1, True, "0.6"):
        with pytest.raises(TuneError):
            spur.record_values(1, 0.634, bad)


def test_record_gate_off_its_root_is_refused():
    # the record's tail gate (held through the ota's slow phase) within 4 mV of the root
    rec = record(lower=-60.0, upper=-52.0)
    rec[f"v({lg.NODE_G})"] = np.full(T.size, 0.613)
    ok = spur.driven_figures(rec, 1, VDD, bal={"a": 0.9, "g": 0.6105})
    assert ok["gate_v"] == pytest.approx(0.613)
    for root in (0.6085, 0.6175):
        with pytest.raises(InvalidRun, match="tail gate"):
            spur.driven_figures(rec, 1, VDD, bal={"a": 0.9, "g": root})


def test_the_fixture_declares_t_quiet(tmp_path, monkeypatch):
    spur.check_fixture()                                     # the project's fixture
    path = tmp_path / "fixture.spice"
    path.write_text(FIXTURE_QUIET.replace(" t_quiet=1", ""))
    monkeypatch.setattr(tuning, "DECK_INCLUDES", (tuning.DECK_INCLUDES[0], path))
    with pytest.raises(TuneError, match="t_quiet"):
        spur.check_fixture()


FIXTURE_QUIET = """* a fixture like benches/fixture.spice, with t_quiet
.subckt vco_fixture VDD VSS TP TN CT SP SN OUTP OUTN code=4 vt=0.6 t_en=10n
+ vsup=1.2 t_quiet=1
.ends vco_fixture
"""


def test_main_without_distance_prints_nothing(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_DIST_UM", raising=False)
    assert spur.main() == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "SIGNOFF_DIST_UM" in out.err


# ------------------------------------------------------------ the line search (step 1)

def test_line_point_lands_on_the_band_line():
    # the large-signal lines of lc_model's bands between their end resonances (the model's
    # tanh varactor is flat at the ends): 2.60 GHz where band 1's or 2's line reaches it
    model = lc_model()
    calls = []

    def ends(b, v):
        calls.append((b, v))
        return model(b, v)

    b, v, slope = spur.line_point(ends, 2.60e9, 0.2, 1.0)
    fa, fb = model(b, 0.2), model(b, 1.0)
    assert fa <= 2.60e9 <= fb
    assert fa + slope * (v - 0.2) == pytest.approx(2.60e9, abs=2e4)
    assert slope == pytest.approx((fb - fa) / 0.8)
    assert all(vv in (0.2, 1.0) for _, vv in calls)      # only the ends are simulated


@pytest.mark.parametrize("table,band", [
    ({1: (2.63e9, 0.05e9), 2: (2.55e9, 0.20e9)}, 2),
    ({1: (2.65e9, 0.20e9), 2: (2.57e9, 0.05e9)}, 1),
])
def test_line_point_other_band_both_orders(table, band):
    f = linear_bands(table)
    b, v, slope = spur.line_point(f, 2.60e9, 0.2, 1.0)
    assert b == band
    assert f(b, v) == pytest.approx(2.60e9, abs=1e4)
    assert slope == pytest.approx(table[band][1])


def test_line_point_refuses_a_gap_or_garbage():
    model = lc_model(cv_max=0.11e-12, cv_min=0.05e-12, c0=1.58e-12)
    with pytest.raises(SearchError):
        spur.line_point(model, 2.60e9, 0.2, 1.0)
    with pytest.raises(TuneError):
        spur.line_point(lambda b, v: float("nan"), 2.60e9, 0.2, 1.0)
    with pytest.raises(TuneError):
        spur.line_point(model, 2.60e9, 1.0, 0.2)


def test_first_current_temperature_law():
    assert spur.first_current(25.0) == pytest.approx(spur.I_SPUR)
    assert spur.first_current(125.0) == pytest.approx(spur.I_SPUR * (1 + 100 * spur.I_TEMPCO))
    assert spur.first_current(-25.0) < spur.first_current(25.0) < spur.first_current(125.0)
    for bad in (float("nan"), None, "25"):
        with pytest.raises(ValueError):
            spur.first_current(bad)
