"""Known-answer tests of the pm bench's arithmetic (diatank.loopgain, diatank.pm); no ngspice.

Each case is a signal or a loop whose answer is known in closed form: a tone of known
amplitude and phase for the lock-in (tight enough to see a factor of 2, a sign or a swapped
phase), a two-pole loop for the crossover and margin, and loops whose crossover is not
bracketed or does not exist, which must fail."""

import math

import numpy as np
import pytest

from diatank import design, loopgain as lg, pm
from diatank.sim import SimError
from diatank.waves import InvalidRun

from conftest import CASES

WINDOW = {b: (1.6e9, 3.4e9) for b in range(8)}


@pytest.fixture(autouse=True)
def fixed_windows(monkeypatch):
    monkeypatch.setattr(design, "BAND_WINDOW_HZ", WINDOW)
    monkeypatch.setattr(design, "A_NOM", 0.9)


# ------------------------------------------------------------ the lock-in

def tone_record(t0=0.0, t1=260e-9, dt=10e-12, jitter=True):
    """A record with a non-uniform time grid, as ngspice writes one."""
    t = np.arange(t0, t1 + dt / 2, dt)
    if jitter:
        rng = np.random.default_rng(1)
        t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * dt
    return t


def test_lock_in_recovers_amplitude_and_phase():
    t = tone_record()
    x = 0.52 + 3e-3 * np.cos(2 * np.pi * 5e6 * t + 0.7) + 1e-3 * np.cos(2 * np.pi * 15e6 * t - 2.0)
    h = lg.lock_in(t, x, [5e6, 15e6], 60e-9, 260e-9)
    assert abs(h[0]) == pytest.approx(3e-3, rel=1e-4)          # not 1.5e-3 or 6e-3
    assert np.angle(h[0]) == pytest.approx(0.7, abs=1e-4)       # not -0.7
    assert abs(h[1]) == pytest.approx(1e-3, rel=1e-4)
    assert np.angle(h[1]) == pytest.approx(-2.0, abs=1e-4)


def test_lock_in_sine_is_minus_90_degrees():
    # a SPICE sin(0 A f) source is A sin(wt) = A cos(wt - 90 deg)
    t = tone_record()
    h = lg.lock_in(t, 2e-3 * np.sin(2 * np.pi * 35e6 * t), [35e6], 60e-9, 260e-9)
    assert abs(h[0]) == pytest.approx(2e-3, rel=1e-4)
    assert np.degrees(np.angle(h[0])) == pytest.approx(-90.0, abs=0.01)


def test_lock_in_ignores_drift_and_carrier_ripple():
    # VPK settling by 2 mV over the window and a 20 mV ripple at 2 f0 (4.88 GHz): with the
    # drift fitted and the record averaged over a carrier period, the 5 MHz tone (one period)
    # comes out within 0.1% and 0.1 deg (the average delays it by half a carrier period)
    t = tone_record(dt=5e-12)
    x = (0.5 + 1e4 * t + 20e-3 * np.cos(2 * np.pi * 4.88e9 * t)
         + 2e-3 * np.cos(2 * np.pi * 5e6 * t + 1.0))
    t_c = 1 / 2.44e9
    h = lg.lock_in(t, x, [5e6], 60e-9, 260e-9, drift=1, smooth=t_c)
    assert abs(h[0]) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(h[0]) == pytest.approx(1.0 - np.pi * 5e6 * t_c, abs=2e-3)
    # without the drift term the same record is off by far more: the fit matters
    h0 = lg.lock_in(t, x, [5e6], 60e-9, 260e-9, drift=0, smooth=t_c)
    assert abs(h0[0] - h[0]) > 0.1 * abs(h[0])
    # and without the average the ripple, through the drift term, moves the phase by 0.8 deg
    h1 = lg.lock_in(t, x, [5e6], 60e-9, 260e-9, drift=1)
    assert abs(np.angle(h1[0]) - 1.0) > 0.01


def test_boxcar_of_a_ramp_and_a_carrier():
    t = tone_record(dt=5e-12)
    avg = lg.boxcar(t, 0.3 + 2e6 * t + 0.1 * np.sin(2 * np.pi * 2.44e9 * t), 1 / 2.44e9)
    tq = np.array([50e-9, 100e-9])
    assert avg(tq) == pytest.approx(0.3 + 2e6 * (tq - 0.5 / 2.44e9), abs=2e-5)
    with pytest.raises(ValueError):
        avg(np.array([0.1e-9]))                                    # reaches before the record


def test_lock_in_ratio_gives_transfer():
    t = tone_record()
    g = 0.6 + 2e-3 * np.sin(2 * np.pi * 15e6 * t)
    hd = -1.1 * np.exp(-1j * np.radians(8.0))                   # VPK-VSET against G
    d = -0.1 + abs(hd) * 2e-3 * np.sin(2 * np.pi * 15e6 * t + np.angle(hd))
    r = lg.lock_in(t, d, [15e6], 60e-9, 260e-9) / lg.lock_in(t, g, [15e6], 60e-9, 260e-9)
    assert r[0] == pytest.approx(hd, abs=1e-4)


@pytest.mark.parametrize("freqs,t0,t1,why", [
    ([4.9e6], 60e-9, 260e-9, "not whole"),                      # 0.98 periods
    ([5e6, 5e6], 60e-9, 260e-9, "repeat"),
    ([], 60e-9, 260e-9, "no tone"),
    ([5e6], 60e-9, 300e-9, "outside"),                           # past the record's end
    ([-5e6], 60e-9, 260e-9, "positive"),
])
def test_lock_in_refuses(freqs, t0, t1, why):
    t = tone_record()
    with pytest.raises(ValueError):
        lg.lock_in(t, np.cos(2 * np.pi * 5e6 * t), freqs, t0, t1)


def test_lock_in_refuses_garbled_record():
    t = tone_record()
    x = np.cos(2 * np.pi * 5e6 * t)
    x[100] = np.nan
    with pytest.raises(ValueError):
        lg.lock_in(t, x, [5e6], 60e-9, 260e-9)
    with pytest.raises(ValueError):
        lg.lock_in(t[::-1], x, [5e6], 60e-9, 260e-9)             # time runs backwards
    with pytest.raises(ValueError):
        lg.lock_in(t, x[:-5], [5e6], 60e-9, 260e-9)              # lengths differ


# ------------------------------------------------------------ crossover and margin

def two_pole(f, k, p1, p2):
    return k / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_answer(k, p1, p2):
    """fc and PM of T = k / ((1+jf/p1)(1+jf/p2)) in closed form: |T| = 1 is a quadratic in f^2."""
    b = p1 ** 2 + p2 ** 2
    x = (-b + math.sqrt(b * b - 4 * (1 - k * k) * p1 ** 2 * p2 ** 2)) / 2     # fc^2
    fc = math.sqrt(x)
    return fc, 180.0 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


@pytest.mark.parametrize("k,p1,p2", [
    (200.0, 10e3, 20e6),        # integrator-like, second pole 10x above: about 84 deg
    (50.0, 100e3, 5e6),         # second pole near crossover: about 45 deg
    (1000.0, 1e3, 3e6),
])
def test_margin_of_two_pole_loop(k, p1, p2):
    f = np.logspace(2, 9, 1401)
    fc, pm_deg = lg.margin(f, two_pole(f, k, p1, p2))
    fc0, pm0 = two_pole_answer(k, p1, p2)
    assert fc == pytest.approx(fc0, rel=2e-3)
    assert pm_deg == pytest.approx(pm0, abs=0.1)


def test_margin_of_integrator_is_90():
    f = np.logspace(3, 8, 501)
    fc, pm_deg = lg.margin(f, 1e6 / (1j * f))
    assert fc == pytest.approx(1e6, rel=1e-3)
    assert pm_deg == pytest.approx(90.0, abs=0.01)


def test_margin_fails_without_crossover():
    f = np.logspace(3, 6, 301)
    with pytest.raises(lg.LoopError, match="does not cross"):
        lg.margin(f, two_pole(f, 0.5, 1e4, 1e5))                 # |T| < 1 everywhere
    with pytest.raises(lg.LoopError, match="does not cross"):
        lg.margin(f, two_pole(f, 1e6, 1e9, 1e10))                # |T| > 1 everywhere


def test_margin_refuses_positive_feedback():
    f = np.logspace(3, 8, 501)
    with pytest.raises(lg.LoopError, match="negative feedback"):
        lg.margin(f, -two_pole(f, 200.0, 10e3, 20e6))


def test_margin_needs_a_bracketing_pair():
    f = np.logspace(3, 8, 501)
    t_loop = two_pole(f, 200.0, 10e3, 20e6)                      # fc near 2 MHz
    fc, _ = lg.margin(f, t_loop, points=[0.0, 1e6, 5e6])         # bracketed by 1 and 5 MHz
    assert 1e6 < fc < 5e6
    with pytest.raises(lg.LoopError, match="not bracketed"):
        lg.margin(f, t_loop, points=[0.0, 0.3e6, 1e6])           # every point above |T| = 1
    with pytest.raises(lg.LoopError, match="not bracketed"):
        lg.margin(f, t_loop, points=[5e6, 15e6, 35e6])           # every point below it


def test_margin_takes_the_worst_crossing():
    # |T| dips through 1, comes back above and falls again: two downward crossings
    f = np.logspace(3, 9, 3001)
    t_loop = two_pole(f, 300.0, 3e3, 1e12) * (1 + 1j * f / 3e5) / (1 + 1j * f / 1e5) \
        * (1 + 1j * f / 2e6) ** 2 / (1 + 1j * f / 5e7) ** 2
    cs = lg.crossovers(f, t_loop)
    assert len(cs) >= 2
    assert lg.margin(f, t_loop) == min(cs, key=lambda c: c[1])


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_phase_either_order(order):
    values = {"fast": 61.5, "slow": 57.25}
    assert lg.worst_phase({k: values[k] for k in order}) == ("slow", 57.25)
    values = {"fast": 48.0, "slow": 70.0}
    assert lg.worst_phase({k: values[k] for k in order}) == ("fast", 48.0)


def test_worst_phase_refuses_garbage():
    with pytest.raises(ValueError):
        lg.worst_phase({})
    with pytest.raises(ValueError):
        lg.worst_phase({"fast": float("nan"), "slow": 60.0})
    with pytest.raises(ValueError):
        lg.worst_phase({"fast": "60", "slow": 60.0})


# ------------------------------------------------------------ the RF path H2

def test_h2_model_through_its_points():
    f = np.array([5e6, 15e6, 35e6])
    true = -1.1 / (1 + 1j * f / 80e6)
    h2 = lg.h2_model(-1.1, f, true)
    assert h2(np.array([0.0]))[0] == pytest.approx(-1.1)
    assert np.allclose(h2(f), true, rtol=1e-12)
    mid = h2(np.array([2.5e6]))[0]                                 # half way to 5 MHz in f
    assert np.angle(mid / -1.1) == pytest.approx(0.5 * np.angle(true[0] / -1.1), rel=1e-9)
    with pytest.raises(lg.LoopError):
        h2(np.array([40e6]))                                       # no extrapolation


def test_h2_model_refuses_garbage():
    with pytest.raises(lg.LoopError):
        lg.h2_model(0.0, [5e6], [1.0])
    with pytest.raises(ValueError):
        lg.h2_model(-1.0, [15e6, 5e6], [1.0, 1.0])
    with pytest.raises(ValueError):
        lg.h2_model(-1.0, [5e6, 15e6], [1.0, np.nan])
    with pytest.raises(ValueError):
        lg.h2_model(-1.0, [5e6, 15e6], [1.0])


def test_phase_margin_of_a_broken_loop_product():
    # H1 a dominant pole (the ota into CF), H2 a DC gain with a pole at 80 MHz: the product's
    # margin from H1 by ".ac" and H2 sampled only at the bench's tones and DC comes within
    # 0.3 deg of the closed form
    f = np.logspace(2, np.log10(35e6), 1201)
    a0, p1, k, p2 = 16.0, 70e3, -1.1, 80e6
    h1 = a0 / (1 + 1j * f / p1)
    tone_f = np.array([t for t, _ in pm.TONES["fast"]])
    tone_h = k / (1 + 1j * tone_f / p2)
    fc, pm_deg, t_dc = pm.phase_margin(f, h1, k, tone_f, tone_h)
    fc0, pm0 = two_pole_answer(-a0 * k, p1, p2)
    assert fc == pytest.approx(fc0, rel=5e-3)
    assert pm_deg == pytest.approx(pm0, abs=0.3)
    assert abs(t_dc) == pytest.approx(a0 * abs(k), rel=1e-3)


def test_phase_margin_fails_when_crossover_lies_above_the_tones():
    f = np.logspace(2, np.log10(35e6), 601)
    h1 = 1e4 / (1 + 1j * f / 70e3)                                 # fc near 700 MHz
    tone_f = np.array([t for t, _ in pm.TONES["fast"]])
    with pytest.raises(lg.LoopError):
        pm.phase_margin(f, h1, -1.0, tone_f, -np.ones(3))


# ------------------------------------------------------------ the tone run

def synthetic_tone_run(h2=-1.1 * np.exp(-1j * np.radians(5.0)), a=0.9, f0=2.44e9, phase="fast"):
    """A tone run's vectors: a 2.44 GHz carrier of peak a differential, the held gate with
    the bench's tones of that phase, and VPK - VSET answering each tone with h2."""
    t = np.arange(0.0, pm.TONE_T0[phase] + pm.TONE_WINDOW[phase] + 1e-13, 10e-12)
    g = 0.6 + sum(amp * np.sin(2 * np.pi * f * t) for f, amp in pm.TONES[phase])
    d = sum(abs(h2) * amp * np.sin(2 * np.pi * f * t + np.angle(h2))
            for f, amp in pm.TONES[phase])
    v = {"v(tp)": 0.5 + a / 2 * np.sin(2 * np.pi * f0 * t),
         "v(tn)": 0.5 - a / 2 * np.sin(2 * np.pi * f0 * t),
         f"v({lg.NODE_G})": g, f"v({lg.NODE_VSET})": np.full_like(t, 0.627),
         f"v({lg.NODE_VPK})": 0.5 + d}
    return t, v


@pytest.mark.parametrize("phase", pm.PHASES)
def test_tone_h2_recovers_the_path(phase):
    h2 = -1.1 * np.exp(-1j * np.radians(5.0))
    t, v = synthetic_tone_run(h2, phase=phase)
    f, h = pm.tone_h2(t, v, phase)
    assert list(f) == [fr for fr, _ in pm.TONES[phase]]
    assert np.allclose(h, h2, atol=2e-4)


def test_tone_h2_refuses_a_dead_or_short_run():
    t, v = synthetic_tone_run(a=0.3)                               # 67% below A_nom
    with pytest.raises(InvalidRun):
        pm.tone_h2(t, v, "fast")
    t, v = synthetic_tone_run()
    del v[f"v({lg.NODE_VPK})"]
    with pytest.raises(InvalidRun):
        pm.tone_h2(t, v, "fast")
    t, v = synthetic_tone_run()
    keep = t >= t[-1] - 0.8 * pm.TONE_WINDOW["fast"]               # under one lowest-tone period
    with pytest.raises(InvalidRun):
        pm.tone_h2(t[keep], {k: x[keep] for k, x in v.items()}, "fast")


def test_tone_table_missing_column_fails():
    vectors = ["v(tp)", "v(tn)", f"v({lg.NODE_G})", f"v({lg.NODE_VPK})", f"v({lg.NODE_VSET})"]
    with pytest.raises(SimError):
        lg.read_tran(CASES / "pm_tones_no_vpk.txt", vectors)


def test_tone_table_garbled_fails():
    with pytest.raises(SimError):
        lg.read_tran(CASES / "pm_tones_garbled.txt", ["v(tp)", "v(tn)"])


# ------------------------------------------------------------ steps and the settled point

def test_steps_slopes():
    lo = {"g": 0.5975, "f": 2.4400e9, "a": 0.905, "itail": 2.10e-3, "vpk": 0.530, "vset": 0.627}
    hi = {"g": 0.6025, "f": 2.4405e9, "a": 0.895, "itail": 2.05e-3, "vpk": 0.5245, "vset": 0.627}
    s = lg.steps(lo, hi)
    assert s["k_dc"] == pytest.approx(-0.0055 / 0.005)
    assert s["df_dg"] == pytest.approx(0.5e6 / 0.005)
    assert s["da_dg"] == pytest.approx(-0.010 / 0.005)
    assert s["df_da"] == pytest.approx(0.5e6 / -0.010)
    assert s["df_di"] == pytest.approx(0.5e6 / -0.05e-3)
    # the same points in the other order give the same slopes
    assert lg.steps(hi, lo) == pytest.approx(s)
    with pytest.raises(lg.LoopError):
        lg.steps(lo, dict(lo))


def settled_record(a=0.9, f0=2.44e9, itail=2.0e-3, t_len=350e-9):
    t = np.arange(0.0, t_len, 10e-12)
    w = 2 * np.pi * f0 * t
    v = {"v(tp)": 0.45 + a / 2 * np.sin(w), "v(tn)": 0.45 - a / 2 * np.sin(w),
         f"v({lg.NODE_G})": 0.6 + 1e-3 * np.sin(2 * w),
         f"v({lg.NODE_VPK})": 0.52 + 5e-3 * np.cos(2 * w),
         f"v({lg.NODE_VSET})": np.full_like(t, 0.627),
         lg.TAIL_BRANCH: -itail * (1 + 0.3 * np.cos(2 * w))}
    return t, v


def test_point_figures_means_over_whole_periods():
    t, v = settled_record()
    p = lg.point_figures(t, v, 4, 1.2)
    assert p["f"] == pytest.approx(2.44e9, rel=1e-5)
    assert p["a"] == pytest.approx(0.9, rel=2e-3)
    assert p["g"] == pytest.approx(0.6, abs=2e-5)                  # ripple averages out
    assert p["vpk"] == pytest.approx(0.52, abs=1e-4)
    assert p["itail"] == pytest.approx(2.0e-3, rel=1e-3)           # sign: into the coil


def test_point_figures_refuses():
    t, v = settled_record(a=0.4)
    with pytest.raises(InvalidRun):
        lg.point_figures(t, v, 4, 1.2)                             # swing 56% low
    t, v = settled_record(itail=-2e-3)
    with pytest.raises(InvalidRun):
        lg.point_figures(t, v, 4, 1.2)                             # current out of the coil
    t, v = settled_record()
    del v[lg.TAIL_BRANCH]
    with pytest.raises(InvalidRun):
        lg.point_figures(t, v, 4, 1.2)


def test_solve_level():
    x = np.linspace(0.0, 1.2, 601)
    y = 0.2 + 0.8 * x ** 2                                         # monotonic
    assert lg.solve_level(x, y, 0.6) == pytest.approx(math.sqrt(0.5), abs=2e-4)
    with pytest.raises(lg.LoopError, match="never"):
        lg.solve_level(x, y, 2.0)
    with pytest.raises(lg.LoopError, match="2 times"):
        lg.solve_level(x, (x - 0.6) ** 2, 0.01)
    with pytest.raises(ValueError):
        lg.solve_level(x[::-1], y, 0.6)
    with pytest.raises(ValueError):
        lg.solve_level(x, np.where(x > 0.5, np.nan, y), 0.6)


def test_fixture_lines_and_includes(tmp_path):
    lines = lg.fixture_lines(3, 0.7).splitlines()
    assert lines[0].startswith("Vsup vdd 0")
    assert lines[1].startswith("Xf vdd 0 tp tn ct sp sn outp outn vco_fixture")
    with pytest.raises(ValueError):
        lg.fixture_lines(8, 0.7)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    assert [p.name for p in lg.includes({"header": header})] == ["diatank.spice",
                                                                 "fixture.spice"]
    header.write_text('.include "%s"\n' % (lg.ROOT / "netlist" / "diatank.spice"))
    assert [p.name for p in lg.includes({"header": header})] == ["fixture.spice"]


def test_hold_gate_lines():
    assert lg.hold_gate(0.6) == f"Vfix_g {lg.NODE_G} 0 0.6"
    tones = ((5e6, 2e-3), (15e6, 2e-3), (35e6, 2e-3))
    lines = lg.hold_gate(0.6, tones).splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("Vfix_g1 fixg1 0 sin(0.6 0.002 5000000)")
    assert lines[-1].startswith(f"Vfix_g3 {lg.NODE_G} fixg2 sin(0 0.002 35000000)")
    with pytest.raises(ValueError):
        lg.hold_gate(0.6, [(5e6, -1e-3)])


# ------------------------------------------------------------ DR-3's check

OTA = ".subckt ota VPK VSET OUT IREF VBN VDD VSS EN\nXM1 D1 VPK TL VSS sg13_lv_nmos w=4u l=0.5u\n.ends\n"


def test_injection_netlists_split_the_ota_input():
    text = pm.injection_netlists(OTA, (lg.ROOT / "netlist" / "diatank.spice").read_text(),
                                 (lg.ROOT / "benches" / "fixture.spice").read_text())
    lines = [l.split() for l in text.splitlines() if l.strip() and not l.startswith("*")]
    ota = [t for t in lines if t[-1] == "ota"]
    assert len(ota) == 1 and ota[0][1] == "VPK_INJ"
    pk = [t for t in lines if t[-1] == "pkdet"]
    assert pk and "VPK" in pk[0]                                   # the detector keeps VPK
    assert [t[1] for t in lines if t[0] == ".subckt"] == ["diatank_inj", "vco_fixture_inj"]
    assert [t for t in lines if t[0][:1] == "X" and t[-1] == "diatank_inj"]


def test_injection_netlists_refuse_other_shapes():
    top = (lg.ROOT / "netlist" / "diatank.spice").read_text()
    fix = (lg.ROOT / "benches" / "fixture.spice").read_text()
    with pytest.raises(ValueError, match="ota"):
        pm.injection_netlists(OTA.replace("ota", "amp"), top, fix)
    with pytest.raises(ValueError, match="VPK"):
        pm.injection_netlists(OTA.replace("VPK ", "INP "), top, fix)
    with pytest.raises(ValueError, match="one each"):
        pm.injection_netlists(OTA, top.replace(" ota\n", " ota\nXota2 A B C D E F G H ota\n"), fix)


def test_injection_t_of_a_known_loop():
    # the ota's input e = VPK_INJ - VSET and the return r = VPK - VSET = -T e, with VSET moving
    # too (the gate reaches it through the tank's common mode): T comes back exactly
    f_tone, t_true = 1.2e6, 1.05 * np.exp(-1j * np.radians(95.0))
    t = np.arange(0.0, 400e-9 + pm.INJ_PERIODS / f_tone + 1e-12, 10e-12)
    w = 2 * np.pi * f_tone * t
    e = 2e-3 * np.cos(w + 0.3)
    r = np.real(-t_true * 2e-3 * np.exp(1j * (w + 0.3)))
    vset = 0.55 + 0.2e-3 * np.cos(w - 1.0)
    v = {"v(tp)": 0.45 + 0.45 * np.sin(2 * np.pi * 2.44e9 * t),
         "v(tn)": 0.45 - 0.45 * np.sin(2 * np.pi * 2.44e9 * t),
         f"v({lg.NODE_VSET})": vset, f"v({lg.NODE_VPK})": vset + r,
         f"v({pm.NODE_VPK_INJ})": vset + e, f"v({lg.NODE_G})": 0.6 + 1e-3 * np.cos(w)}
    t_meas, g_mean = pm.injection_t(t, v, f_tone)
    assert t_meas == pytest.approx(t_true, abs=2e-4)
    assert g_mean == pytest.approx(0.6, abs=1e-6)


# ------------------------------------------------------------ AM-PM from a tone (DR-4)

@pytest.mark.parametrize("k", [-50e6, +80e6])
def test_am_pm_demodulation_known_answer_and_sign(k):
    from diatank import am_pm
    # swing 0.9 + 10 mV cos(wm t + 0.4); frequency 2.44 GHz + k x that change: df/dA = k
    fm, a, ph = 1e6, 10e-3, 0.4
    t = np.arange(0.0, 2.2e-6, 8e-12)
    wm = 2 * np.pi * fm
    amp = 0.9 + a * np.cos(wm * t + ph)
    phase = 2 * np.pi * 2.44e9 * t + 2 * np.pi * k * a * np.sin(wm * t + ph) / wm
    vd = amp * np.sin(phase)
    a1, f1, a0, f0 = am_pm.demodulate(t, vd, fm, 0.1e-6, 2.1e-6)
    assert abs(a1) == pytest.approx(a, rel=0.02)
    assert abs(f1) == pytest.approx(abs(k) * a, rel=0.02)
    got, deg = am_pm.df_da(a1, f1)
    assert got == pytest.approx(k, rel=0.02)
    assert abs(deg) < 3 or abs(abs(deg) - 180) < 3
    assert a0 == pytest.approx(0.9, rel=1e-3) and f0 == pytest.approx(2.44e9, rel=1e-5)


def test_am_pm_refuses_a_record_without_am():
    from diatank import am_pm
    with pytest.raises(InvalidRun):
        am_pm.df_da(0j, 1e5 + 0j)
    t = np.arange(0.0, 0.5e-6, 8e-12)
    with pytest.raises(ValueError):
        am_pm.demodulate(t, 0.9 * np.sin(2 * np.pi * 2.44e9 * t), 1e6, 0.1e-6, 2.1e-6)


def test_fast_start_pulse_fixture():
    from diatank import loopgain as lg
    line = lg.force_fast_start(100e-9)
    # high from 0 to 100 ns, low 1 ns later: not the other way round
    assert line == f"Vfix_fast {lg.NODE_FAST} 0 pwl(0 {{vdd}} 1e-07 {{vdd}} 1.01e-07 0)"
    with pytest.raises(ValueError):
        lg.force_fast_start(0.0)
    with pytest.raises(ValueError):
        lg.held(None, "x", 4, 0.6, 0.6, fast=True, fast_start=True)


# ------------------------------------------------------------ the steps from the balance's records

def rec(g):
    return {"g": g}


def test_step_plan_takes_a_centred_pair_of_the_balance():
    g0 = 0.60
    # records 3 mV below and 2 mV above: centre 0.5 mV below G0, span 5 mV: kept, no new run
    recs = [rec(0.597), rec(0.650), rec(0.602)]
    kept, new = pm.step_plan(recs, g0)
    assert [r["g"] for r in kept] == [0.597, 0.602] and new == []
    # the same records in the other order give the same pair
    kept2, new2 = pm.step_plan(recs[::-1], g0)
    assert [r["g"] for r in kept2] == [0.597, 0.602] and new2 == []


def test_step_plan_prefers_the_pair_centred_nearest():
    g0 = 0.60
    # (0.5985, 0.6015) is centred on G0; (0.5965, 0.6045) 0.5 mV above, (0.5985, 0.6045)
    # 1.5 mV above; (0.5965, 0.5985) is under STEP_V apart
    recs = [rec(0.6045), rec(0.5985), rec(0.5965), rec(0.6015)]
    for order in (recs, recs[::-1]):
        kept, new = pm.step_plan(order, g0)
        assert [r["g"] for r in kept] == [0.5985, 0.6015] and new == []
    # without the centred pair: the next nearest centre
    kept, new = pm.step_plan([rec(0.6045), rec(0.5985), rec(0.5965)], g0)
    assert [r["g"] for r in kept] == [0.5965, 0.6045] and new == []


def test_step_plan_mirrors_the_nearest_record():
    g0 = 0.60
    # the balance's usual end: a record 3 mV from the root, the other far away
    kept, new = pm.step_plan([rec(0.630), rec(0.603)], g0)
    assert [r["g"] for r in kept] == [0.603]
    assert new == [pytest.approx(0.597)]                          # the mirror image: centred
    kept, new = pm.step_plan([rec(0.597), rec(0.570)], g0)
    assert [r["g"] for r in kept] == [0.597] and new == [pytest.approx(0.603)]
    # a record within STEP_V / 2 of G0: the new one STEP_V beyond it, across G0
    kept, new = pm.step_plan([rec(0.6005), rec(0.640)], g0)
    assert new == [pytest.approx(0.6005 - lg.STEP_V)]
    assert abs(0.5 * (0.6005 + new[0]) - g0) <= lg.STEP_V / 2
    kept, new = pm.step_plan([rec(0.5995), rec(0.560)], g0)
    assert new == [pytest.approx(0.5995 + lg.STEP_V)]


def test_step_plan_without_a_near_record_takes_two_steps():
    g0 = 0.60
    for recs in ([], [rec(0.61), rec(0.64)]):                     # nearest 10 mV off
        kept, new = pm.step_plan(recs, g0)
        assert kept == [] and new == [pytest.approx(g0 - lg.STEP_V), pytest.approx(g0 + lg.STEP_V)]


def test_step_plan_refuses_garbage():
    with pytest.raises(ValueError):
        pm.step_plan([rec(0.6), rec(float("nan"))], 0.6)
    with pytest.raises(ValueError):
        pm.step_plan([rec(0.6)], float("inf"))
    with pytest.raises((KeyError, TypeError)):
        pm.step_plan([{"a": 0.9}], 0.6)


def test_tone_record_deck(monkeypatch):
    seen = {}

    def fake_run_tran(env, name, body, t_stop, t_keep, nodes, currents=(), t_max=None):
        seen.update(name=name, body=body, t_stop=t_stop, t_keep=t_keep, nodes=nodes)
        return "t", "v"
    monkeypatch.setattr(lg, "run_tran", fake_run_tran)
    assert pm.tone_record({"vdd": 1.2}, "x", 4, 0.6, 0.61, True) == ("t", "v")
    body = seen["body"]
    assert lg.varactor_start() not in body                         # FAST ties the gates
    assert lg.force_fast(True) in body and lg.en_high() in body
    assert lg.hold_gate(0.61, pm.TONES["fast"]) in body
    assert seen["t_stop"] == pytest.approx(pm.TONE_T0["fast"] + pm.TONE_WINDOW["fast"])
    assert seen["t_keep"] > pm.TONE_WINDOW["fast"]                 # and a carrier period
    pm.tone_record({"vdd": 1.2}, "x", 4, 0.6, 0.61, False)
    assert lg.force_fast(False) in seen["body"]
    assert lg.varactor_start() in seen["body"]                     # the gates' start fixture
    assert lg.hold_gate(0.61, pm.TONES["slow"]) in seen["body"]
    assert seen["t_stop"] == pytest.approx(pm.TONE_T0["slow"] + pm.TONE_WINDOW["slow"])
    # every tone is a whole number of periods in its window, the lowest one period
    for ph in pm.PHASES:
        w = pm.TONE_WINDOW[ph]
        for f, _ in pm.TONES[ph]:
            assert f * w == pytest.approx(round(f * w), abs=1e-9)
        assert pm.TONES[ph][0][0] * w == pytest.approx(1.0)
    assert pm.TONE_T0["slow"] >= lg.START_RELEASE_S


def fake_loop(monkeypatch, calls):
    """measure_at()'s simulations replaced by a known loop: VPK - VSET = -1.1 (G - 0.6) at DC,
    H2 = -1.1 / (1 + jf/80 MHz) at the tones, H1 = 16 / (1 + jf/p) with p 70 kHz in the slow
    phase and 300 kHz in the fast one."""
    k, p2 = -1.1, 80e6

    def record(env, name, band, vtune, g, extra=""):
        calls.append(("record", round(g, 6)))
        return {"g": g, "a": 0.9 - 2 * (g - 0.6), "f": 2.44e9 + 1e8 * (g - 0.6),
                "itail": 2e-3 - 0.02 * (g - 0.6), "vpk": 0.5 + k * (g - 0.6), "vset": 0.627}

    def tones(env, name, band, vtune, g0, fast):
        calls.append(("tones", fast))
        return "fast" if fast else "slow", None

    def h2(t, v, phase, band=pm.BAND):
        assert t == phase                                          # the phase's own run
        f = np.array([x for x, _ in pm.TONES[phase]])
        return f, k / (1 + 1j * f / p2)

    def vpk(env, name, band, vtune, g, fast=None, extra=""):
        return 0.6, 0.627

    def h1(env, name, band, vtune, vpk, vset, fast, g_target, f_hi=100e6):
        f = np.logspace(2, 8, 301)
        return f, 16.0 / (1 + 1j * f / (300e3 if fast else 70e3))

    monkeypatch.setattr(lg, "balance_record", record)
    monkeypatch.setattr(pm, "tone_record", tones)
    monkeypatch.setattr(pm, "tone_h2", h2)
    monkeypatch.setattr(lg, "vpk_for_gate", vpk)
    monkeypatch.setattr(lg, "h1", h1)
    return record


def test_measure_at_uses_the_balance_records(monkeypatch):
    calls = []
    record = fake_loop(monkeypatch, calls)
    p = {"g": 0.6, "a": 0.9, "f": 2.44e9, "itail": 2e-3, "vpk": 0.5, "vset": 0.627,
         "records": [record(None, "", 4, 0.6, 0.585), record(None, "", 4, 0.6, 0.603)]}
    calls.clear()
    figs, lines, raw = pm.measure_at({"vdd": 1.2}, p, 0.6)
    # one record added at the mirror of 0.603 (0.597), the two tone runs
    assert sorted(c for c in calls if c[0] == "record") == [("record", 0.597)]
    assert sorted(c[1] for c in calls if c[0] == "tones") == [False, True]
    assert figs["h2_dc"] == pytest.approx(-1.1)
    for ph, p1 in (("fast", 300e3), ("slow", 70e3)):
        fc0, pm0 = two_pole_answer(16 * 1.1, p1, 80e6)
        assert figs[f"pm_{ph}_deg"] == pytest.approx(pm0, abs=0.3)
        assert figs[f"fc_{ph}_mhz"] == pytest.approx(fc0 / 1e6, rel=5e-3)
    assert figs["pm_deg"] == min(figs["pm_fast_deg"], figs["pm_slow_deg"])
    assert figs["t_dc"] == pytest.approx(16 * 1.1, rel=1e-3)
    # a centred pair among the records: no record added
    p["records"].append(record(None, "", 4, 0.6, 0.5975))
    calls.clear()
    pm.measure_at({"vdd": 1.2}, p, 0.6)
    assert [c for c in calls if c[0] == "record"] == []
    # the check's re-measure at a gate far from every record: two steps about it
    calls.clear()
    pm.measure_at({"vdd": 1.2}, dict(p, g=0.62), 0.6, tag="pm_chk")
    assert sorted(c for c in calls if c[0] == "record") == [("record", 0.6175), ("record", 0.6225)]


def test_main_prints_figures_then_cost_lines(monkeypatch, capsys):
    figs = {"pm_deg": 60.0, "pm_fast_deg": 60.0, "pm_slow_deg": 80.0, "fc_fast_mhz": 5.0,
            "fc_slow_mhz": 0.03, "t_dc": 17.6, "h2_dc": -1.1}
    monkeypatch.setattr(pm, "bench_env", lambda: {"vdd": 1.2})
    monkeypatch.setattr(pm, "measure", lambda env: (figs, ["x"], {}))
    assert pm.main(["pm"]) == 0
    out = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in out]
    assert names == list(figs) + ["tran_us", "cpu_s", "ngspice_runs"]
