"""Known-answer tests of diatank.spectrum: sidebands in dBc and the floor."""

import numpy as np
import pytest

from diatank.spectrum import floor_dbc, sidebands

F0 = 2.44e9
FM = 20e6
A = 0.9
NS = 1e-9
T0 = 200 * NS
T1 = T0 + 10.37 / FM          # 10.37 periods of fm: the sidebands fall between bins


def grid(t_end, dt=2e-12, jitter=0.3, seed=5):
    rng = np.random.default_rng(seed)
    steps = dt * (1.0 + jitter * (rng.random(int(t_end / dt * 1.3) + 10) - 0.5))
    t = np.cumsum(np.r_[0.0, steps])
    return t[t <= t_end]


T = grid(T1 + 5 * NS)


def three_tones(lower_dbc, upper_dbc, f0=F0, t=T):
    """Carrier with explicit sidebands of the given levels (amplitude ratios)."""
    w0, wm = 2 * np.pi * f0, 2 * np.pi * FM
    return A * (np.sin(w0 * t + 0.3)
                + 10 ** (lower_dbc / 20) * np.cos((w0 - wm) * t + 1.1)
                + 10 ** (upper_dbc / 20) * np.cos((w0 + wm) * t - 0.7))


@pytest.mark.parametrize("lower,upper", [(-60.0, -70.0), (-70.0, -60.0), (-45.0, -52.0), (-52.0, -45.0)])
def test_unequal_sidebands_both_orders(lower, upper):
    r = sidebands(T, three_tones(lower, upper), F0, FM, T0, T1)
    assert r["lower_dbc"] == pytest.approx(lower, abs=0.1)
    assert r["upper_dbc"] == pytest.approx(upper, abs=0.1)
    assert r["worse_dbc"] == pytest.approx(max(lower, upper), abs=0.1)
    assert r["f0_measured"] == pytest.approx(F0, rel=1e-5)


@pytest.mark.parametrize("m,beta", [(0.02, 0.01), (0.02, -0.01)])
def test_am_and_pm_sidebands(m, beta):
    # (1 + m cos wm t) cos(w0 t + beta sin wm t): upper (m + beta)/2, lower (m - beta)/2
    w0, wm = 2 * np.pi * F0, 2 * np.pi * FM
    v = A * (1 + m * np.cos(wm * T)) * np.cos(w0 * T + beta * np.sin(wm * T))
    r = sidebands(T, v, F0, FM, T0, T1)
    up, lo = 20 * np.log10(abs(m + beta) / 2), 20 * np.log10(abs(m - beta) / 2)
    assert r["upper_dbc"] == pytest.approx(up, abs=0.05)
    assert r["lower_dbc"] == pytest.approx(lo, abs=0.05)
    assert r["worse_dbc"] == pytest.approx(max(up, lo), abs=0.05)


def test_pure_am_reads_m_over_2():
    w0, wm = 2 * np.pi * F0, 2 * np.pi * FM
    v = A * (1 + 0.004 * np.cos(wm * T)) * np.sin(w0 * T)
    r = sidebands(T, v, F0, FM, T0, T1)
    assert r["lower_dbc"] == pytest.approx(20 * np.log10(0.002), abs=0.05)
    assert r["upper_dbc"] == pytest.approx(20 * np.log10(0.002), abs=0.05)


def test_sidebands_follow_the_measured_carrier():
    # carrier 6 MHz above the given f0: sidebands are taken at the measured f0 +- fm
    f = F0 + 6e6
    r = sidebands(T, three_tones(-62.0, -58.0, f0=f), F0, FM, T0, T1)
    assert r["f0_measured"] == pytest.approx(f, rel=1e-6)
    assert r["lower_dbc"] == pytest.approx(-62.0, abs=0.1)
    assert r["upper_dbc"] == pytest.approx(-58.0, abs=0.1)


def test_harmonics_do_not_reach_the_sideband_positions():
    w0 = 2 * np.pi * F0
    v = A * (np.sin(w0 * T) + 0.1 * np.sin(3 * w0 * T) + 0.03 * np.sin(5 * w0 * T))
    assert floor_dbc(T, v, F0, FM, T0, T1) < -100.0


@pytest.mark.parametrize("lower,upper", [(-90.0, -96.0), (-96.0, -90.0)])
def test_floor_is_the_worse_position(lower, upper):
    assert floor_dbc(T, three_tones(lower, upper), F0, FM, T0, T1) == pytest.approx(-90.0, abs=0.5)


def test_carrier_far_from_f0_is_refused():
    v = three_tones(-60, -60, f0=F0 + 12e6)      # more than fm/2 away
    with pytest.raises(ValueError, match="carrier"):
        sidebands(T, v, F0, FM, T0, T1)


def test_a_sideband_larger_than_the_carrier_is_refused():
    # the zero crossings follow the larger line, 20 MHz off f0: refused as off f0
    with pytest.raises(ValueError, match="carrier"):
        sidebands(T, three_tones(-60.0, +6.0), F0, FM, T0, T1)


def test_wideband_fm_reads_the_bessel_ratio():
    # cos(w0 t + sin wm t): each first sideband is J1(1)/J0(1) of the carrier
    w0, wm = 2 * np.pi * F0, 2 * np.pi * FM
    r = sidebands(T, A * np.cos(w0 * T + np.sin(wm * T)), F0, FM, T0, T1)
    want = 20 * np.log10(0.4400505857 / 0.7651976866)      # -4.805 dB
    assert r["lower_dbc"] == pytest.approx(want, abs=0.02)
    assert r["upper_dbc"] == pytest.approx(want, abs=0.02)


def test_suppressed_carrier_is_refused():
    # beta = 3: J0(3) = -0.26 against J2(3) = 0.49; the crossings still read f0,
    # but the carrier is not the largest line near f0
    w0, wm = 2 * np.pi * F0, 2 * np.pi * FM
    with pytest.raises(ValueError, match="largest line"):
        sidebands(T, A * np.cos(w0 * T + 3.0 * np.sin(wm * T)), F0, FM, T0, T1)


def test_noise_only_is_refused():
    rng = np.random.default_rng(9)
    with pytest.raises(ValueError):
        floor_dbc(T, 1e-3 * rng.standard_normal(T.size), F0, FM, T0, T1)


@pytest.mark.parametrize("periods", [4.5, 6.0, 6.9])
def test_too_few_fm_periods(periods):
    # fewer than 7 periods of fm: a sideband's bins would overlap the carrier's lobe
    with pytest.raises(ValueError, match="periods of fm"):
        sidebands(T, three_tones(-60, -60), F0, FM, T0, T0 + periods / FM)


def test_seven_fm_periods_read_right():
    t1 = T0 + 7.05 / FM
    r = sidebands(T, three_tones(-66.0, -61.0), F0, FM, T0, t1)
    assert r["lower_dbc"] == pytest.approx(-66.0, abs=0.1)
    assert r["upper_dbc"] == pytest.approx(-61.0, abs=0.1)


@pytest.mark.parametrize("bad", ["nan", "truncated_window", "reversed", "short_v", "empty",
                                 "fm_zero", "f0_nan", "fm_str", "window_reversed"])
def test_garbled_inputs(bad):
    t, v = T.copy(), three_tones(-60, -60)
    f0, fm, t0, t1 = F0, FM, T0, T1
    if bad == "nan":
        v[5000] = np.nan
    elif bad == "truncated_window":
        t1 = T[-1] + 10 * NS
    elif bad == "reversed":
        t = t[::-1]
    elif bad == "short_v":
        v = v[:-1]
    elif bad == "empty":
        t, v = np.array([]), np.array([])
    elif bad == "fm_zero":
        fm = 0.0
    elif bad == "f0_nan":
        f0 = np.nan
    elif bad == "fm_str":
        fm = "20e6"
    elif bad == "window_reversed":
        t0, t1 = t1, t0
    for fn in (sidebands, floor_dbc):
        with pytest.raises(ValueError):
            fn(t, v, f0, fm, t0, t1)


# ------------------------------------------------------------ floor from a driven record

def test_floor_away_known_answer_both_sides():
    from diatank.spectrum import floor_away
    # 40 periods of fm: fm spans about 40 bins; the clear bins on a side within 2 fm are
    # 4..36 and 44..76 from the carrier (66 bins). A -95 dBc tone on a bin 20 away puts all
    # its power in them: the floor reads -95 + 10 log10(7 / 66) dBc on that side.
    t1 = T0 + 40.0 / FM
    t = grid(t1 + 5 * NS, dt=4e-12)
    tk = (np.ceil(T0 * F0 + 0.3 / (2 * np.pi)) - 0.3 / (2 * np.pi)) / F0
    n = int(round((t1 - tk) * F0 - 0.5))           # whole periods inside the window
    bin_hz = F0 / n
    for side in (+1, -1):
        v = three_tones(-50.0, -52.0, t=t) + A * 10 ** (-95 / 20) * np.cos(
            2 * np.pi * (F0 + side * 20 * bin_hz) * t)
        got = floor_away(t, v, F0, FM, T0, t1)
        assert got == pytest.approx(-95 + 10 * np.log10(7 / 66), abs=0.3)
    # the sidebands alone (no floor) leave it far below (resampling's own error, about
    # -124 dBc here): the -50 dBc sidebands don't count
    assert floor_away(t, three_tones(-50.0, -52.0, t=t), F0, FM, T0, t1) < -115


def test_floor_away_refuses_garbled_or_short_input():
    from diatank.spectrum import floor_away
    v = three_tones(-50.0, -52.0)
    with pytest.raises(ValueError):
        floor_away(T, v[:-3], F0, FM, T0, T1)
    with pytest.raises(ValueError):
        floor_away(T, np.where(T > T0 + 50 * NS, np.nan, v), F0, FM, T0, T1)
    with pytest.raises(ValueError):
        floor_away(T, v, F0, FM, T0, T0 + 5.0 / FM)     # under 7 periods of fm
