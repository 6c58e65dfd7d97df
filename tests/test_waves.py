"""Known-answer tests of diatank.waves: helpers and the validity guard (DR-7)."""

import numpy as np
import pytest

from diatank.waves import InvalidRun, crossings, envelope, frequency, guard, uniform

F0 = 2.44e9
A_NOM = 0.9
F_LO, F_HI = 2.1e9, 2.9e9


def grid(t_end, dt=5e-12, jitter=0.3, seed=1):
    """A non-uniform time axis like a transient's: steps dt +- jitter/2, seeded."""
    rng = np.random.default_rng(seed)
    steps = dt * (1.0 + jitter * (rng.random(int(t_end / dt * 1.3) + 10) - 0.5))
    t = np.cumsum(np.r_[0.0, steps])
    return t[t <= t_end]


def tone(t, amp, f=F0, phase=0.3):
    return amp * np.sin(2 * np.pi * f * t + phase)


# ---------------------------------------------------------------- uniform

def test_uniform_reproduces_a_line_on_its_grid():
    t = grid(10e-9)
    tu, vu = uniform(t, 3.0 * t + 0.1, 1e-11)
    assert np.allclose(np.diff(tu), 1e-11, rtol=1e-9)
    assert tu[0] == t[0] and tu[-1] <= t[-1] and t[-1] - tu[-1] < 1e-11
    assert np.allclose(vu, 3.0 * tu + 0.1, atol=1e-12)


@pytest.mark.parametrize("dt", [0.0, -1e-12, np.nan, np.inf, 1.0, "1e-12", None])
def test_uniform_refuses_bad_dt(dt):
    t = grid(10e-9)
    with pytest.raises(ValueError):
        uniform(t, np.sin(t), dt)


# ---------------------------------------------------------------- crossings

def test_crossings_known_times_and_edges():
    t = grid(20e-9)
    v = tone(t, 0.9, phase=0.3)
    period = 1.0 / F0
    rise = crossings(t, v, 0.0, rising=True)
    fall = crossings(t, v, 0.0, rising=False)
    # sin(2 pi f t + 0.3) rises through 0 at t = (k - 0.3/2pi)/f, falls half a period later
    k = np.round(rise / period + 0.3 / (2 * np.pi))
    assert np.max(np.abs(rise - (k - 0.3 / (2 * np.pi)) * period)) < 0.05e-12
    k = np.round(fall / period + 0.3 / (2 * np.pi) - 0.5)
    assert np.max(np.abs(fall - (k + 0.5 - 0.3 / (2 * np.pi)) * period)) < 0.05e-12
    assert abs(rise.size - 20e-9 * F0) <= 1


def test_crossings_at_a_level():
    t = grid(10e-9)
    v = tone(t, 1.0, phase=0.0)
    rise = crossings(t, v, 0.5, rising=True)
    # sin reaches 0.5 rising at phase pi/6
    frac = (rise * F0) % 1.0
    assert np.allclose(frac, 1.0 / 12.0, atol=2e-4)


# ---------------------------------------------------------------- envelope

def test_envelope_follows_a_known_ramp():
    t = grid(200e-9)
    amp = 0.5 + 0.4 * t / 200e-9
    tp, ap = envelope(t, tone(t, amp))
    assert tp.size == pytest.approx(2 * 200e-9 * F0, abs=2)
    assert np.max(np.abs(ap - (0.5 + 0.4 * tp / 200e-9))) < 5e-4
    # peaks sit at quarter periods: phase 2 pi f t + 0.3 = pi/2 + k pi
    ph = (2 * np.pi * F0 * tp + 0.3 - np.pi / 2) / np.pi
    assert np.max(np.abs(ph - np.round(ph))) < 0.01


def test_envelope_refuses_a_record_with_no_half_cycle():
    t = grid(10e-9)
    with pytest.raises(ValueError):
        envelope(t, 0.4 + 0.01 * np.sin(2 * np.pi * F0 * t))


# ---------------------------------------------------------------- frequency

def test_frequency_known_and_windowed():
    t = grid(100e-9)
    f_a, f_b = 2.3e9, 2.6e9
    # phase-continuous step from f_a to f_b at 50 ns
    ph = np.where(t < 50e-9, 2 * np.pi * f_a * t,
                  2 * np.pi * f_a * 50e-9 + 2 * np.pi * f_b * (t - 50e-9))
    v = 0.9 * np.sin(ph)
    assert frequency(t, v, 0.0, 49e-9) == pytest.approx(f_a, rel=1e-5)
    assert frequency(t, v, 51e-9, t[-1]) == pytest.approx(f_b, rel=1e-5)


def test_frequency_refuses_a_window_outside_or_reversed():
    t = grid(20e-9)
    v = tone(t, 0.9)
    for t0, t1 in ((10e-9, 5e-9), (-1e-9, 10e-9), (5e-9, 30e-9), (5e-9, 5.1e-9)):
        with pytest.raises(ValueError):
            frequency(t, v, t0, t1)


# ---------------------------------------------------------------- garbled records

def _garbled():
    t = grid(10e-9)
    v = tone(t, 0.9)
    bad_t = t.copy()
    bad_t[100], bad_t[101] = bad_t[101], bad_t[100]
    nan_v = v.copy()
    nan_v[50] = np.nan
    return [
        ("empty", np.array([]), np.array([])),
        ("missing", None, v),
        ("nan", t, nan_v),
        ("inf time", np.r_[t[:-1], np.inf], v),
        ("non-monotonic", bad_t, v),
        ("repeated time", np.r_[t[:10], t[9:-1]], v),
        ("truncated v", t, v[:-5]),
        ("too short", t[:2], v[:2]),
        ("strings", t.astype(str), v),
        ("2-D", np.c_[t, t], np.c_[v, v]),
        ("ragged", [0.0, [1e-12, 2e-12]], [0.0, 1.0]),
    ]


@pytest.mark.parametrize("case", _garbled(), ids=lambda c: c[0])
def test_every_helper_refuses_garbled_records(case):
    _, t, v = case
    for call in (lambda: uniform(t, v, 1e-12),
                 lambda: crossings(t, v),
                 lambda: envelope(t, v),
                 lambda: frequency(t, v, 0.0, 5e-9),
                 lambda: guard(t, v, A_NOM, F_LO, F_HI)):
        with pytest.raises(ValueError):
            call()


# ---------------------------------------------------------------- the guard

def settled(t_end=400e-9, amp=A_NOM, f=F0, seed=1):
    t = grid(t_end, seed=seed)
    return t, tone(t, amp, f)


def test_guard_passes_a_clean_settled_record():
    t, v = settled()
    r = guard(t, v, A_NOM, F_LO, F_HI)
    assert set(r) == {"a_settled", "f", "drift_pct", "remainder_pct", "f_drift_pct", "cycles"}
    assert abs(r["remainder_pct"]) < 0.01 and abs(r["f_drift_pct"]) < 1e-4
    assert r["a_settled"] == pytest.approx(A_NOM, rel=1e-3)
    assert r["f"] == pytest.approx(F0, rel=1e-6)
    assert abs(r["drift_pct"]) < 0.01
    assert r["cycles"] == pytest.approx(400e-9 * F0, abs=1)


def test_guard_refuses_noise_only():
    t = grid(400e-9)
    rng = np.random.default_rng(7)
    v = 1e-3 * rng.standard_normal(t.size)
    with pytest.raises(InvalidRun, match="outside 30%"):
        guard(t, v, A_NOM, F_LO, F_HI)


def test_guard_refuses_a_dc_offset_without_swing():
    t = grid(400e-9)
    rng = np.random.default_rng(8)
    v = 0.45 + 1e-3 * rng.standard_normal(t.size)
    with pytest.raises(InvalidRun, match="no oscillation"):
        guard(t, v, A_NOM, F_LO, F_HI)


def test_guard_refuses_a_swing_riding_on_a_large_offset():
    # 0.9 V swing about +1.0 V never crosses zero: it is not a differential record
    t, v = settled()
    with pytest.raises(InvalidRun, match="no oscillation"):
        guard(t, v + 1.0, A_NOM, F_LO, F_HI)


@pytest.mark.parametrize("amp,ok", [(0.60, False), (0.66, True), (1.14, True), (1.20, False)])
def test_guard_settled_amplitude_window(amp, ok):
    t, v = settled(amp=amp)
    if ok:
        assert guard(t, v, A_NOM, F_LO, F_HI)["a_settled"] == pytest.approx(amp, rel=1e-3)
    else:
        with pytest.raises(InvalidRun, match="outside 30%"):
            guard(t, v, A_NOM, F_LO, F_HI)


@pytest.mark.parametrize("slope_pct,ok", [(+2.0, False), (-2.0, False), (+0.5, True), (-0.5, True)])
def test_guard_drift_both_signs(slope_pct, ok):
    # envelope moving slope_pct of A_NOM per 80 ns (the distance between the
    # centres of the first and last 20 ns of the last 100 ns)
    t = grid(400e-9)
    amp = A_NOM * (1.0 + slope_pct / 100.0 * (t - 350e-9) / 80e-9)
    v = tone(t, amp)
    # a slow time constant of 20 ns keeps the extrapolated remainder (0.125% for 0.5% per
    # 80 ns) out of this test of the 100 ns drift alone
    if ok:
        r = guard(t, v, A_NOM, F_LO, F_HI, tau_slow=20e-9)
        assert r["drift_pct"] == pytest.approx(slope_pct, abs=0.05)
    else:
        with pytest.raises(InvalidRun, match="envelope drifts"):
            guard(t, v, A_NOM, F_LO, F_HI, tau_slow=20e-9)


def approach(t, remainder, tau, t_end=400e-9):
    """A_NOM x (1 - remainder exp(-(t_end - t)/tau)... ): an envelope settling exponentially
    with time constant tau, still `remainder` (a fraction) from its equilibrium at t_end."""
    return A_NOM * (1.0 - remainder * np.exp((t_end - t) / tau))


@pytest.mark.parametrize("sign", [+1, -1])
def test_guard_refuses_a_10pct_remainder_with_a_5us_time_constant(sign):
    # FC-8's case: 10% still to come with a 5 us time constant moves the envelope by only
    # 0.2% in 100 ns (the 1% drift test passes it), but its drift rate times the guard's
    # 3.2 us gives a remainder of 6.4%: refused, whichever way it creeps
    t = grid(400e-9)
    v = tone(t, approach(t, sign * 0.10, 5e-6))
    with pytest.raises(InvalidRun, match="remainder"):
        guard(t, v, A_NOM, F_LO, F_HI)
    # the same record with a slow phase of 100 ns would be within 1%: 0.2% of A_NOM per
    # 100 ns, over the settled swing A_NOM (1 - sign 0.1), rising when below equilibrium; the
    # line over the last 300 ns takes the slope at its middle, 150 ns before the end
    r = guard(t, v, A_NOM, F_LO, F_HI, tau_slow=100e-9)
    assert r["remainder_pct"] == pytest.approx(sign * 0.10 * 100e-9 / 5e-6 * 100
                                               * np.exp(150e-9 / 5e-6)
                                               / (1 - sign * 0.10), rel=0.02)


@pytest.mark.parametrize("remainder,ok", [(0.004, True), (-0.004, True), (0.012, False),
                                          (-0.012, False)])
def test_guard_remainder_known_answer_both_signs(remainder, ok):
    # an exponential with the guard's own time constant: the extrapolated remainder is the
    # true one. 0.4% passes; 1.2% (not 2 x 0.6: a factor of 2 or a swapped sign is caught
    # by the value below) is refused.
    t = grid(400e-9)
    v = tone(t, approach(t, remainder, 3.2e-6))
    if ok:
        r = guard(t, v, A_NOM, F_LO, F_HI)
        # envelope rises when still below (remainder > 0): a positive drift
        assert r["remainder_pct"] == pytest.approx(100 * remainder, rel=0.1)
    else:
        with pytest.raises(InvalidRun, match="remainder"):
            guard(t, v, A_NOM, F_LO, F_HI)


def chirp(t, f0, rate, t_mid=350e-9):
    """sin of a phase whose frequency is f0 + rate (t - t_mid) (Hz, Hz/s)."""
    return A_NOM * np.sin(2 * np.pi * (f0 * t + 0.5 * rate * (t - t_mid) ** 2) + 0.3)


@pytest.mark.parametrize("rate", [+5e6 / 1e-6, -5e6 / 1e-6])
def test_guard_refuses_a_5mhz_per_us_sweep(rate):
    # FC-7's case: 5 MHz/us is 0.5 MHz in 100 ns, 0.0205% of 2.44 GHz (limit 0.02%)
    t = grid(400e-9)
    with pytest.raises(InvalidRun, match="frequency drifts"):
        guard(t, chirp(t, F0, rate), A_NOM, F_LO, F_HI)


@pytest.mark.parametrize("rate", [+2.4e6 / 1e-6, -2.4e6 / 1e-6])
def test_guard_frequency_drift_known_answer(rate):
    # 2.4 MHz/us: 0.24 MHz in 100 ns, 0.00984% of 2.44 GHz, passes with its sign
    t = grid(400e-9)
    r = guard(t, chirp(t, F0, rate), A_NOM, F_LO, F_HI)
    assert r["f_drift_pct"] == pytest.approx(100 * rate * 100e-9 / F0, rel=0.02)


@pytest.mark.parametrize("tau", [0.0, -1e-6, np.nan, "3.2e-6", None])
def test_guard_refuses_a_bad_time_constant(tau):
    t, v = settled()
    with pytest.raises(ValueError):
        guard(t, v, A_NOM, F_LO, F_HI, tau_slow=tau)


def test_guard_refuses_a_still_growing_envelope():
    # start-up not finished: 1 - exp(-t/80 ns) still gains about 1.7% over the
    # last 100 ns, while its settled value is within 30% of A_nom
    t = grid(400e-9)
    amp = A_NOM * (1.0 - np.exp(-t / 80e-9))
    with pytest.raises(InvalidRun, match="envelope drifts"):
        guard(t, tone(t, amp), A_NOM, F_LO, F_HI)


@pytest.mark.parametrize("f,ok", [(2.05e9, False), (2.95e9, False), (2.12e9, True), (2.88e9, True)])
def test_guard_frequency_window(f, ok):
    t, v = settled(f=f)
    if ok:
        assert guard(t, v, A_NOM, F_LO, F_HI)["f"] == pytest.approx(f, rel=1e-6)
    else:
        with pytest.raises(InvalidRun, match="frequency"):
            guard(t, v, A_NOM, F_LO, F_HI)


def test_guard_refuses_too_few_cycles():
    t, v = settled(t_end=320e-9)          # about 780 cycles
    assert guard(t, v, A_NOM, F_LO, F_HI, min_cycles=700)["cycles"] >= 700
    with pytest.raises(InvalidRun, match="cycles"):
        guard(t, v, A_NOM, F_LO, F_HI, min_cycles=900)


def test_guard_rate_window_of_a_held_record():
    # a held-gate record keeps 240 ns: refused with the settled records' 300 ns lines, and
    # judged over the last 100 ns when the caller says so
    t, v = settled(t_end=240e-9)
    with pytest.raises(InvalidRun, match="needs 300 ns"):
        guard(t, v, A_NOM, F_LO, F_HI)
    assert guard(t, v, A_NOM, F_LO, F_HI, rate_window=100e-9)["a_settled"] == pytest.approx(
        A_NOM, rel=1e-3)


def test_guard_refuses_a_record_shorter_than_its_windows():
    t, v = settled(t_end=80e-9)
    with pytest.raises(InvalidRun):
        guard(t, v, A_NOM, F_LO, F_HI, min_cycles=10)


def test_guard_refuses_a_run_that_died_at_the_end():
    t, v = settled()
    v = np.where(t > 370e-9, 0.0, v)
    with pytest.raises(InvalidRun):
        guard(t, v, A_NOM, F_LO, F_HI)


@pytest.mark.parametrize("args", [
    (0.0, F_LO, F_HI), (-0.9, F_LO, F_HI), (np.nan, F_LO, F_HI),
    (A_NOM, F_HI, F_LO), (A_NOM, 0.0, F_HI), (A_NOM, F_LO, np.inf), ("0.9", F_LO, F_HI),
])
def test_guard_refuses_bad_limits(args):
    t, v = settled()
    with pytest.raises(ValueError):
        guard(t, v, *args)


@pytest.mark.parametrize("mc", [0, -5, 2.5, "200", None])
def test_guard_refuses_bad_min_cycles(mc):
    t, v = settled()
    with pytest.raises(ValueError):
        guard(t, v, A_NOM, F_LO, F_HI, min_cycles=mc)


def test_invalid_run_is_a_value_error():
    assert issubclass(InvalidRun, ValueError)


def test_transient_drops_repeated_breakpoints_only():
    from diatank.waves import transient
    table = {"time": np.array([0.0, 1.0, 1.0, 2.0, 3.0]), "v": np.array([5.0, 6.0, 7.0, 8.0, 9.0])}
    t, vs = transient(table, ["v"])
    assert list(t) == [0.0, 1.0, 2.0, 3.0]
    assert list(vs["v"]) == [5.0, 6.0, 8.0, 9.0]


def test_transient_refuses_backwards_time_and_missing_vector():
    from diatank.waves import transient
    with pytest.raises(ValueError):
        transient({"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)}, ["v"])
    with pytest.raises(KeyError):
        transient({"time": np.array([0.0, 1.0, 2.0])}, ["v"])


def test_settle_timeline_known_answer():
    from diatank.settle import timeline
    # a swing creeping 1% per us from 0.9 V and a frequency rising 1 MHz per us, 3 us
    t = grid(3e-6 + 1e-9, dt=20e-12)
    amp = A_NOM * (1 + 0.01 * t / 1e-6)
    v = amp * np.sin(2 * np.pi * (F0 * t + 0.5 * 1e6 / 1e-6 * t * t))
    line = timeline(t, v)
    assert [round(x[0] * 1e6, 6) for x in line] == [1.0, 2.0, 3.0]
    for tk, a, f in line:
        assert a == pytest.approx(A_NOM * (1 + 0.01 * (tk - 25e-9) / 1e-6), rel=2e-3)
        assert f == pytest.approx(F0 + 1e12 * (tk - 50e-9), rel=2e-5)
    with pytest.raises(InvalidRun):
        timeline(t, np.where(t > 1.5e-6, 0.0, v))


@pytest.mark.parametrize("sign", [+1, -1])
def test_guard_unsettled_leaves_out_only_the_settled_tests(sign):
    # settled=False (the run bench's closed-loop record, whose settled figures come from the
    # balance): FC-8's 10% remainder and FC-7's 5 MHz/us sweep pass, with no remainder or
    # frequency drift figure; a dead record, a swing outside 30% and a 2% drift over the last
    # 100 ns are still refused
    t = grid(400e-9)
    r = guard(t, tone(t, approach(t, sign * 0.10, 5e-6)), A_NOM, F_LO, F_HI, settled=False)
    assert r["remainder_pct"] is None and r["f_drift_pct"] is None
    assert r["a_settled"] == pytest.approx(A_NOM * (1 - sign * 0.10), rel=0.01)
    guard(t, chirp(t, F0, sign * 5e12), A_NOM, F_LO, F_HI, settled=False)
    with pytest.raises(InvalidRun):
        guard(t, 1e-4 * np.sin(2 * np.pi * F0 * t), A_NOM, F_LO, F_HI, settled=False)
    with pytest.raises(InvalidRun, match="30%"):
        guard(t, tone(t, 0.5 * A_NOM), A_NOM, F_LO, F_HI, settled=False)
    drifting = A_NOM * (1 + sign * 0.02 * (t - t[-1] + 100e-9) / 100e-9)
    with pytest.raises(InvalidRun, match="drifts"):
        guard(t, tone(t, drifting), A_NOM, F_LO, F_HI, settled=False)


def test_guard_probe_window_widens_only_when_asked():
    # a record swinging at 0.55 A_NOM: refused at the guard's 30%, passed as a probe at 60%,
    # refused again at 0.3 A_NOM
    t = grid(400e-9)
    with pytest.raises(InvalidRun, match="outside 30%"):
        guard(t, tone(t, 0.55 * A_NOM), A_NOM, F_LO, F_HI)
    r = guard(t, tone(t, 0.55 * A_NOM), A_NOM, F_LO, F_HI, a_tol=0.6)
    assert r["a_settled"] == pytest.approx(0.55 * A_NOM, rel=0.01)
    with pytest.raises(InvalidRun, match="outside 60%"):
        guard(t, tone(t, 0.3 * A_NOM), A_NOM, F_LO, F_HI, a_tol=0.6)
