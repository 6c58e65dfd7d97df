"""Known-answer tests of the spur bench's logic (diatank.tuning.find_point, diatank.spur);
no ngspice."""

import math

import numpy as np
import pytest

from diatank import design, spur, tuning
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

T0, T1, DT = 400e-9, 850e-9, 5e-12     # the bench's record: 450 ns, 9 periods of 20 MHz
T = np.arange(T0, T1 + DT / 2, DT)


def record(f0=2.601e9, lower=None, upper=None, a=0.9, out=0.3, t=T, fm=None, floor=None):
    """A record with sidebands at f0 -+ fm (default 20 MHz) of the given dBc, and with floor
    = (offset Hz, dBc), one more tone there."""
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
            "v(outp)": 0.5 + vo / 2, "v(outn)": 0.5 - vo / 2}


def test_undriven_floor_known_answer():
    f0, floor = spur.undriven_figures(record(lower=-85.0, upper=-91.0), 1)
    assert f0 == pytest.approx(2.601e9, rel=1e-6)
    assert floor == pytest.approx(-85.0, abs=0.3)


def test_undriven_clean_record_passes():
    _, floor = spur.undriven_figures(record(), 1)
    assert floor < -100.0


@pytest.mark.parametrize("lower,upper", [(-75.0, -95.0), (-95.0, -75.0), (-80.0, -120.0)])
def test_undriven_floor_at_or_above_80_is_refused(lower, upper):
    with pytest.raises(InvalidRun, match="not below -80"):
        spur.undriven_figures(record(lower=lower, upper=upper), 1)


@pytest.mark.parametrize("lower,upper", [(-60.0, -52.0), (-52.0, -60.0)])
def test_driven_worse_sideband_both_orders(lower, upper):
    figs = spur.driven_figures(record(lower=lower, upper=upper), 1)
    assert figs["spur_dbc"] == pytest.approx(-52.0, abs=0.1)
    assert figs["spur_lower_dbc"] == pytest.approx(lower, abs=0.1)
    assert figs["spur_upper_dbc"] == pytest.approx(upper, abs=0.1)
    assert figs["f0_ghz"] == pytest.approx(2.601, abs=1e-5)


def test_driven_floor_from_the_same_spectrum():
    figs = spur.driven_figures(record(lower=-60.0, upper=-52.0), 1)
    assert figs["floor_dbc"] < -100.0               # the sidebands are not the floor
    # a -80 dBc tone halfway to the sideband (10 MHz, 4.5 bins: clear of both lobes) spreads
    # over the clear bins 4, 5 of that side: it reads above -80 and refuses the figure
    for side in (+1, -1):
        with pytest.raises(InvalidRun, match="floor"):
            spur.driven_figures(record(lower=-60.0, upper=-52.0, floor=(side * 10e6, -80.0)), 1)
    ok = spur.driven_figures(record(lower=-60.0, upper=-52.0, floor=(10e6, -95.0)), 1)
    assert -100.0 < ok["floor_dbc"] < -85.0


def test_driven_tone_offset_is_checked_and_used():
    # the tone 20.6 MHz from the carrier (the drive 0.6 MHz off the prediction): the
    # sidebands are read there, not at 20 MHz
    f0 = 2.601e9
    figs = spur.driven_figures(record(f0=f0, lower=-60.0, upper=-52.0, fm=20.6e6), 1,
                               f_drive=f0 + 20.6e6)
    assert figs["spur_dbc"] == pytest.approx(-52.0, abs=0.2)
    assert figs["fm_mhz"] == pytest.approx(20.6, abs=0.01)
    for off in (21.5e6, 18.5e6):
        with pytest.raises(InvalidRun, match="tone sits"):
            spur.driven_figures(record(f0=f0, lower=-60.0, upper=-52.0, fm=off), 1,
                                f_drive=f0 + off)


def test_record_off_target_is_refused():
    with pytest.raises(InvalidRun, match="from 2.600 GHz"):
        spur.driven_figures(record(f0=2.627e9, lower=-60.0, upper=-52.0), 1)
    with pytest.raises(InvalidRun, match="from 2.600 GHz"):
        spur.undriven_figures(record(f0=2.573e9), 1)
    assert spur.driven_figures(record(f0=2.58e9, lower=-60.0, upper=-52.0), 1)["spur_dbc"] \
        == pytest.approx(-52.0, abs=0.1)


def test_dead_or_short_record_is_refused():
    with pytest.raises(InvalidRun):
        spur.undriven_figures(record(a=0.2), 1)
    short = record(t=np.arange(T0, T0 + 300e-9, DT))     # 6 periods of 20 MHz
    with pytest.raises(ValueError):
        spur.driven_figures(short, 1)


def test_garbled_record_is_refused():
    bad = record(lower=-60.0, upper=-52.0)
    bad["v(outp)"] = bad["v(outp)"].copy()
    bad["v(outp)"][1000] = np.nan
    with pytest.raises(ValueError):
        spur.driven_figures(bad, 1)
    missing = record()
    del missing["v(outn)"]
    with pytest.raises(KeyError):
        spur.undriven_figures(missing, 1)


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


FIXTURE_QUIET = """* a fixture like benches/fixture.spice, with t_quiet
.subckt vco_fixture VDD VSS TP TN CT SP SN OUTP OUTN code=4 vt=0.6 t_en=10n
+ vsup=1.2 t_quiet=1
.ends vco_fixture
"""


@pytest.fixture
def quiet_fixture(tmp_path, monkeypatch):
    path = tmp_path / "fixture.spice"
    path.write_text(FIXTURE_QUIET)
    monkeypatch.setattr(tuning, "DECK_INCLUDES", (tuning.DECK_INCLUDES[0], path))
    return path


def test_record_deck_step_window_and_quiet_noise(quiet_fixture):
    body = vco_deck("spur_driven", 1, 0.634, spur.RECORD_STOP, spur.RECORD_LEN,
                    spur.RECORD_TMAX, spur.RECORD_NODES, spur.deck_lines(2.62e9),
                    spur.FIXTURE)
    assert ".tran 1e-11 1e-06 5.5e-07 1e-11" in body
    assert ".save v(tp) v(tn) v(outp) v(outn)" in body
    assert "dist={dist_um}" in body
    assert ".options method=trap" in body
    assert "vco_fixture code=1 vt=0.634000 t_en=5e-09 vsup={vdd} t_quiet=3e-07" in body
    assert spur.T_QUIET < spur.RECORD_STOP - spur.RECORD_LEN  # quiet before the record
    assert spur.RECORD_LEN * spur.F_OFFSET >= 9.0           # line sums clear of the lobe


def test_fixture_without_t_quiet_is_refused(tmp_path, monkeypatch):
    path = tmp_path / "fixture.spice"
    path.write_text(FIXTURE_QUIET.replace(" t_quiet=1", ""))
    monkeypatch.setattr(tuning, "DECK_INCLUDES", (tuning.DECK_INCLUDES[0], path))
    with pytest.raises(TuneError, match="t_quiet"):
        vco_deck("spur_undriven", 1, 0.634, spur.RECORD_STOP, spur.RECORD_LEN,
                 spur.RECORD_TMAX, spur.RECORD_NODES, spur.deck_lines(), spur.FIXTURE)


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
