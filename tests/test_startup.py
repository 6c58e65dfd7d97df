"""Known-answer tests of diatank.startup."""

import numpy as np
import pytest

from diatank.startup import swing_dev_pct, t_start
from diatank.waves import InvalidRun

F0 = 2.44e9
A = 0.9
NS = 1e-9


def grid(t_end, dt=5e-12, jitter=0.3, seed=3):
    rng = np.random.default_rng(seed)
    steps = dt * (1.0 + jitter * (rng.random(int(t_end / dt * 1.3) + 10) - 0.5))
    t = np.cumsum(np.r_[0.0, steps])
    return t[t <= t_end]


def carrier(t, amp):
    return amp * np.sin(2 * np.pi * F0 * t + 0.3)


@pytest.mark.parametrize("t_en,tau", [(50 * NS, 20 * NS), (100 * NS, 40 * NS)])
def test_exponential_rise_from_en(t_en, tau):
    # envelope A (1 - exp(-(t - t_en)/tau)) after EN: within 10% at t_en + tau ln 10
    t = grid(600 * NS)
    amp = np.where(t > t_en, A * (1.0 - np.exp(-(t - t_en) / tau)), 0.0)
    assert t_start(t, carrier(t, amp), t_en) == pytest.approx(tau * np.log(10.0), abs=1 * NS)


def test_growth_from_a_noise_seed_before_en():
    # a 1 mV seed oscillation before EN, then logistic growth
    # A / (1 + exp(-(t - tm)/tg)): it reaches 0.9 A at tm + tg ln 9
    t_en, tm, tg = 40 * NS, 90 * NS, 6 * NS
    t = grid(500 * NS)
    amp = 1e-3 + A / (1.0 + np.exp(-(t - tm) / tg))
    amp = np.where(t < t_en, 1e-3, amp)
    want = tm + tg * np.log(9.0) - t_en
    assert t_start(t, carrier(t, amp), t_en) == pytest.approx(want, abs=1 * NS)


def test_entry_from_above_after_an_overshoot():
    # rises in 10 ns to 1.4 A, then decays to A: 0.4 A exp(-x/tau2) = 0.1 A at tau2 ln 4
    t_en, t_pk, tau2 = 20 * NS, 30 * NS, 30 * NS
    t = grid(600 * NS)
    amp = np.where(t < t_en, 0.0,
                   np.where(t < t_pk, 1.4 * A * (t - t_en) / (t_pk - t_en),
                            A * (1.0 + 0.4 * np.exp(-(t - t_pk) / tau2))))
    want = t_pk + tau2 * np.log(4.0) - t_en
    assert t_start(t, carrier(t, amp), t_en) == pytest.approx(want, abs=1 * NS)


def test_later_en_gives_a_shorter_time():
    # the same waveform measured from two EN times differs by their distance
    t = grid(500 * NS)
    amp = np.where(t > 50 * NS, A * (1.0 - np.exp(-(t - 50 * NS) / (25 * NS))), 0.0)
    v = carrier(t, amp)
    assert t_start(t, v, 30 * NS) - t_start(t, v, 50 * NS) == pytest.approx(20 * NS, abs=0.01 * NS)


def test_final_is_the_mean_of_the_last_50_ns():
    # settled at A by 100 ns, then a ramp from A (300 ns) to 1.3 A (400 ns): the
    # mean of the last 50 ns is 1.225 A, so the band opens at 1.1025 A, which the
    # ramp reaches 34.17 ns after 300 ns. (A mean over the last 100 ns, 1.15 A,
    # would leave the last peaks outside the band.)
    t_en = 20 * NS
    t = grid(400 * NS)
    amp = np.where(t > t_en, A * (1.0 - np.exp(-(t - t_en) / (10 * NS))), 0.0)
    amp = np.where(t > 300 * NS, A * (1.0 + 0.3 * (t - 300 * NS) / (100 * NS)), amp)
    want = 300 * NS + 100 * NS * (0.9 * 1.225 - 1.0) / 0.3 - t_en
    assert t_start(t, carrier(t, amp), t_en) == pytest.approx(want, abs=1 * NS)


def test_never_enters_and_stays():
    # the envelope steps up 50% in the last 25 ns: the last peaks are 20% above final
    t = grid(400 * NS)
    amp = np.where(t < 375 * NS, A, 1.5 * A)
    amp = np.where(t < 20 * NS, 0.0, amp)
    with pytest.raises(InvalidRun, match="never enters"):
        t_start(t, carrier(t, amp), 10 * NS)


def test_already_settled_at_en():
    t = grid(300 * NS)
    with pytest.raises(InvalidRun, match="already"):
        t_start(t, carrier(t, A), 100 * NS)


def test_no_oscillation():
    t = grid(300 * NS)
    with pytest.raises(InvalidRun):
        t_start(t, 0.2 + 0.0 * t, 10 * NS)


@pytest.mark.parametrize("t_en", [-1 * NS, 300 * NS, 400 * NS, 260 * NS])
def test_en_outside_the_record(t_en):
    t = grid(300 * NS)
    amp = np.where(t > 20 * NS, A * (1.0 - np.exp(-(t - 20 * NS) / (20 * NS))), 0.0)
    with pytest.raises(InvalidRun, match="outside"):
        t_start(t, carrier(t, amp), t_en)


@pytest.mark.parametrize("bad", ["nan_v", "nan_en", "str_en", "reversed", "truncated", "empty"])
def test_garbled_inputs(bad):
    t = grid(300 * NS)
    amp = np.where(t > 20 * NS, A * (1.0 - np.exp(-(t - 20 * NS) / (20 * NS))), 0.0)
    v = carrier(t, amp)
    t_en = 20 * NS
    if bad == "nan_v":
        v[1000] = np.nan
    elif bad == "nan_en":
        t_en = np.nan
    elif bad == "str_en":
        t_en = "20e-9"
    elif bad == "reversed":
        t = t[::-1]
    elif bad == "truncated":
        v = v[: len(v) // 2]
    elif bad == "empty":
        t, v = np.array([]), np.array([])
    with pytest.raises(ValueError):
        t_start(t, v, t_en)


def test_swing_dev_pct_signs():
    assert swing_dev_pct(0.99, 0.9) == pytest.approx(10.0)
    assert swing_dev_pct(0.81, 0.9) == pytest.approx(-10.0)
    assert swing_dev_pct(0.9, 0.9) == pytest.approx(0.0)


@pytest.mark.parametrize("a,a_nom", [(0.0, 0.9), (-0.5, 0.9), (0.9, 0.0), (np.nan, 0.9),
                                     (0.9, np.inf), ("0.9", 0.9), (None, 0.9)])
def test_swing_dev_pct_refuses(a, a_nom):
    with pytest.raises(ValueError):
        swing_dev_pct(a, a_nom)
