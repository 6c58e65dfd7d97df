"""Waveform helpers and the one validity guard (design review DR-7).

Bottom floor of the measurement package: vectors in, numbers out. Times are in
seconds, voltages in volts. Every function checks its inputs and raises
ValueError (or InvalidRun, a ValueError) instead of returning a number from an
empty, non-finite, non-monotonic, too short or garbled record.
"""

import numpy as np

from diatank.design import TAU_SLOW_S

# Windows of the guard and of the start-up measurement, in seconds.
SETTLE_WINDOW = 50e-9   # settled envelope: mean over the last 50 ns
DRIFT_WINDOW = 100e-9   # drift and frequency: the last 100 ns
DRIFT_EDGE = 20e-9      # drift compares the first and last 20 ns of that window
# the slopes behind the extrapolated remainder (FC-8) and the frequency drift (FC-7): lines over
# the last 300 ns of a settled record. Over the last 100 ns the seeded tank noise scattered the
# remainder by up to 1.2% (run-deck records of the second cut cut short at 0.8 to 1.6 us, ss -25 C
# and tt, ff, ss 125 C: -1.23% at 1.0 us where the 300 ns line read +0.21% and the swing then moved
# +0.04% to 1.6 us). A held-gate record, 240 ns long, takes DRIFT_WINDOW.
RATE_WINDOW = 300e-9

A_TOL = 0.30            # settled envelope within 30% of A_nom
DRIFT_MAX_PCT = 1.0     # envelope drift over the last 100 ns, % of settled value
REMAINDER_MAX_PCT = 1.0 # extrapolated remainder (drift rate x slow time constant), % (FC-8)
F_DRIFT_MAX_PCT = 0.02  # frequency drift over the last 100 ns, % of f (FC-7)

MIN_POINTS = 4          # fewer samples than this is no record
MAX_GRID = 50_000_000   # a uniform grid longer than this is a garbled dt


class InvalidRun(ValueError):
    """A record the guard (or a measurement) refuses; the message says why."""


# ---------------------------------------------------------------- checks

def _scalar(name, x):
    """A finite real number (bool, str, arrays refused)."""
    a = np.asarray(x)
    if a.ndim != 0 or a.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a real number, got {x!r}")
    x = float(a)
    if not np.isfinite(x):
        raise ValueError(f"{name} must be finite, got {x}")
    return x


def _positive(name, x):
    x = _scalar(name, x)
    if x <= 0.0:
        raise ValueError(f"{name} must be positive, got {x}")
    return x


def _record(t, v, min_points=MIN_POINTS):
    """t, v as float arrays: 1-D, equal length, finite, t strictly rising."""
    arrays = []
    for name, x in (("t", t), ("v", v)):
        if x is None:
            raise ValueError(f"{name} is missing")
        try:
            a = np.asarray(x)
        except ValueError as exc:          # ragged nested sequences
            raise ValueError(f"{name} is not a numeric vector: {exc}") from None
        if a.dtype.kind not in "iuf":
            raise ValueError(f"{name} is not a numeric vector (dtype {a.dtype})")
        if a.ndim != 1:
            raise ValueError(f"{name} must be 1-D, has shape {a.shape}")
        a = a.astype(float)
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name} holds NaN or infinite values")
        arrays.append(a)
    t, v = arrays
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} against {v.size})")
    if t.size < min_points:
        raise ValueError(f"record too short: {t.size} points, need {min_points}")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("t is not strictly increasing")
    return t, v


def _window(t, t0, t1):
    """Check [t0, t1] against the record."""
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t0 < t1:
        raise ValueError(f"window [{t0}, {t1}] is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] s lies outside the record "
                         f"[{t[0]}, {t[-1]}] s")
    return t0, t1


# ---------------------------------------------------------------- helpers

def transient(table, names):
    """The vectors of an ngspice transient, read by sim.read_table, with the time points that
    ngspice writes twice at a breakpoint dropped (the first copy of each is kept). Time that
    runs backwards, or a missing vector, is refused with ValueError."""
    t = np.asarray(table["time"], dtype=float)
    step = np.diff(t)
    if np.any(step < 0.0):
        raise ValueError("transient time runs backwards")
    keep = np.concatenate(([True], step > 0.0))
    return t[keep], {n: np.asarray(table[n])[keep] for n in names}


def uniform(t, v, dt):
    """Linear resampling onto t[0], t[0]+dt, ... up to t[-1]. Returns (tu, vu)."""
    t, v = _record(t, v)
    dt = _positive("dt", dt)
    span = t[-1] - t[0]
    if dt > span:
        raise ValueError(f"dt = {dt} s exceeds the record's span {span} s")
    n = int(np.floor(span / dt * (1.0 + 1e-12))) + 1
    if n > MAX_GRID:
        raise ValueError(f"dt = {dt} s gives {n} points; refused")
    tu = t[0] + dt * np.arange(n)
    tu[-1] = min(tu[-1], t[-1])
    return tu, np.interp(tu, t, v)


def crossings(t, v, level=0.0, rising=True):
    """Linearly interpolated times where v crosses level (rising or falling).

    A sample equal to level counts as above it, so each crossing is counted once.
    """
    t, v = _record(t, v)
    level = _scalar("level", level)
    above = v >= level
    if rising:
        i = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        i = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def envelope(t, v):
    """Differential envelope: the peak |v| of each half-cycle between successive
    zero crossings, as (t_peak, amplitude). The peak is refined by a parabola
    through the largest sample and its two neighbours. The partial half-cycles
    before the first and after the last crossing are dropped. Raises ValueError
    when the record holds no complete half-cycle.
    """
    t, v = _record(t, v)
    above = v >= 0.0
    edge = np.nonzero(above[:-1] != above[1:])[0]     # crossing between i and i+1
    if edge.size < 2:
        raise ValueError("no complete half-cycle: v crosses zero "
                         f"{edge.size} time(s)")
    first, last = edge[0] + 1, edge[-1]               # samples of whole half-cycles
    mag = np.abs(v)
    seg = np.cumsum(np.r_[0, (above[1:] != above[:-1]).astype(int)])
    idx = np.arange(first, last + 1)
    s = seg[idx]
    # largest sample of each half-cycle: sort by (segment, -|v|), take the first
    order = np.lexsort((-mag[idx], s))
    s_sorted = s[order]
    head = np.r_[True, s_sorted[1:] != s_sorted[:-1]]
    ipk = idx[order[head]]

    tp = t[ipk].copy()
    ap = mag[ipk].copy()
    # parabola through the peak and its neighbours, when they share its half-cycle
    ok = (ipk > 0) & (ipk < t.size - 1)
    ok[ok] &= (seg[ipk[ok] - 1] == seg[ipk[ok]]) & (seg[ipk[ok] + 1] == seg[ipk[ok]])
    j = ipk[ok]
    h1 = t[j] - t[j - 1]
    h2 = t[j + 1] - t[j]
    y0, y1, y2 = mag[j - 1], mag[j], mag[j + 1]
    c = (h1 * (y2 - y1) + h2 * (y0 - y1)) / (h1 * h2 * (h1 + h2))
    b = ((y2 - y1) - c * h2 * h2) / h2
    conc = c < 0.0
    x = np.zeros_like(c)
    x[conc] = np.clip(-b[conc] / (2.0 * c[conc]), -h1[conc], h2[conc])
    tp[ok] = t[j] + x
    ap[ok] = np.maximum(y1, y1 + b * x + c * x * x)
    return tp, ap


def frequency(t, v, t0, t1, level=0.0):
    """Mean frequency (Hz) from the rising crossings of level within [t0, t1]."""
    t, v = _record(t, v)
    t0, t1 = _window(t, t0, t1)
    tc = crossings(t, v, level, rising=True)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < 3:
        raise ValueError(f"{tc.size} rising crossings in [{t0}, {t1}] s; need 3")
    return float((tc.size - 1) / (tc[-1] - tc[0]))


def _mean_in(tp, ap, t0, t1, what):
    sel = (tp >= t0) & (tp <= t1)
    if np.count_nonzero(sel) < 2:
        raise InvalidRun(f"no oscillation in {what} ({np.count_nonzero(sel)} "
                         "half-cycle peaks)")
    return float(np.mean(ap[sel]))


def whole_periods(t, vd, t0, t1):
    """(ta, tb): the span of whole carrier periods of vd between its first and last rising
    zero crossings inside [t0, t1]; at least 10 periods, else InvalidRun."""
    t, vd = _record(t, vd)
    tc = crossings(t, vd, 0.0, rising=True)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < 11:
        raise InvalidRun(f"{tc.size} rising crossings in [{t0 * 1e9:.1f}, {t1 * 1e9:.1f}] ns; "
                         "need 11")
    return float(tc[0]), float(tc[-1])


def mean_over(t, x, ta, tb):
    """Time average of x over [ta, tb] (trapezoid on the record's own points)."""
    t, x = _record(t, x)
    ta, tb = _window(t, ta, tb)
    sel = (t > ta) & (t < tb)
    tt = np.concatenate(([ta], t[sel], [tb]))
    xx = np.concatenate(([np.interp(ta, t, x)], x[sel], [np.interp(tb, t, x)]))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (tb - ta))


def slope(x, y):
    """Least-squares slope dy/dx of points (x, y): at least 3 points, x not all equal."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("slope needs two equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("slope: NaN or infinite points")
    xc = x - x.mean()
    sxx = float(np.sum(xc * xc))
    if not sxx > 0.0:
        raise ValueError("slope: x does not vary")
    return float(np.sum(xc * (y - y.mean())) / sxx)


def drift_rates(t, v, t0, t1):
    """(envelope slope in V/s, frequency slope in Hz/s, mean frequency in Hz) of v over
    [t0, t1]: least-squares lines through the half-cycle peaks (diatank.waves.envelope) and
    through the frequency of each carrier period (1 / the time between successive rising
    zero crossings, placed at the period's middle). InvalidRun when the window holds under
    10 peaks or periods."""
    t, v = _record(t, v)
    t0, t1 = _window(t, t0, t1)
    try:
        tp, ap = envelope(t, v)
    except ValueError as exc:
        raise InvalidRun(f"no oscillation: {exc}") from None
    sel = (tp >= t0) & (tp <= t1)
    tc = crossings(t, v, 0.0, rising=True)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if np.count_nonzero(sel) < 10 or tc.size < 11:
        raise InvalidRun(f"{np.count_nonzero(sel)} peaks and {tc.size} rising crossings in "
                         f"[{t0 * 1e9:.1f}, {t1 * 1e9:.1f}] ns; need 10 and 11")
    period = np.diff(tc)
    fi = 1.0 / period
    return (slope(tp[sel], ap[sel]), slope(0.5 * (tc[1:] + tc[:-1]), fi),
            float((tc.size - 1) / (tc[-1] - tc[0])))


# ---------------------------------------------------------------- the guard

def guard(t, v, a_nom, f_lo, f_hi, min_cycles=200, tau_slow=TAU_SLOW_S,
          rate_window=RATE_WINDOW, settled=True, a_tol=A_TOL):
    """The validity guard (DR-7, FC-7, FC-8). Refuses, with InvalidRun and its reason, a record
    - that holds no oscillation, or fewer than min_cycles rising zero crossings;
    - whose settled envelope (mean over the last 50 ns) is outside 30% of a_nom;
    - whose envelope drifts more than 1% of the settled value over the last
      100 ns (mean of its last 20 ns against mean of its first 20 ns);
    - whose extrapolated remainder, the envelope's drift rate over the last rate_window (s,
      RATE_WINDOW unless given; a least-squares line through its peaks) times the slow
      phase's time constant tau_slow
      (s, diatank.design.TAU_SLOW_S), exceeds 1% of the settled swing (FC-8: settled means
      within 1% of the slow phase's equilibrium, not a quiet 100 ns);
    - whose frequency drifts more than 0.02% per 100 ns (a least-squares line through the
      frequency of each carrier period over rate_window; FC-7: the varactor's bias settling);
    - whose frequency over the last 100 ns is outside [f_lo, f_hi].
    a_tol (A_TOL unless given) widens the envelope's window for a probe whose settled figures
    are taken elsewhere (a balance's search record; the balance's root is held to A_TOL).
    settled=False leaves out the remainder and the frequency drift, for a closed-loop record
    that ends soon after the FAST phase (the run bench's: start-up and the handover), whose
    settled figures come from elsewhere (the slow phase's balance); its remainder_pct and
    f_drift_pct are then None.
    Returns dict(a_settled, f, drift_pct, remainder_pct, f_drift_pct, cycles) when the
    record passes.
    """
    t, v = _record(t, v)
    a_nom = _positive("a_nom", a_nom)
    f_lo = _positive("f_lo", f_lo)
    f_hi = _positive("f_hi", f_hi)
    if not f_lo < f_hi:
        raise ValueError(f"frequency window [{f_lo}, {f_hi}] is empty")
    mc = np.asarray(min_cycles)
    if mc.ndim != 0 or mc.dtype.kind not in "iu" or int(mc) < 1:
        raise ValueError(f"min_cycles must be a positive integer, got {min_cycles!r}")
    min_cycles = int(mc)
    tau_slow = _positive("tau_slow", tau_slow)
    rate_window = _positive("rate_window", rate_window)

    t_end = t[-1]
    span = max(DRIFT_WINDOW, rate_window)
    if t_end - t[0] < span:
        raise InvalidRun(f"record spans {(t_end - t[0]) * 1e9:.1f} ns; the guard "
                         f"needs {span * 1e9:.0f} ns")
    cycles = int(crossings(t, v, 0.0, rising=True).size)
    try:
        tp, ap = envelope(t, v)
    except ValueError as exc:
        raise InvalidRun(f"no oscillation: {exc}") from None

    a_settled = _mean_in(tp, ap, t_end - SETTLE_WINDOW, t_end, "the last 50 ns")
    a_tol = _positive("a_tol", a_tol)
    if abs(a_settled / a_nom - 1.0) > a_tol:
        raise InvalidRun(f"settled envelope {a_settled:.4g} V is outside {100 * a_tol:.0f}% of "
                         f"A_nom = {a_nom:.4g} V")

    w0 = t_end - DRIFT_WINDOW
    early = _mean_in(tp, ap, w0, w0 + DRIFT_EDGE, "the first 20 ns of the last 100 ns")
    late = _mean_in(tp, ap, t_end - DRIFT_EDGE, t_end, "the last 20 ns")
    drift_pct = 100.0 * (late - early) / a_settled
    if abs(drift_pct) > DRIFT_MAX_PCT:
        raise InvalidRun(f"envelope drifts {drift_pct:+.3g}% over the last 100 ns "
                         f"(limit {DRIFT_MAX_PCT}%)")

    try:
        f = frequency(t, v, w0, t_end)
    except ValueError as exc:
        raise InvalidRun(f"no frequency over the last 100 ns: {exc}") from None
    if not f_lo <= f <= f_hi:
        raise InvalidRun(f"frequency {f / 1e9:.5g} GHz is outside "
                         f"[{f_lo / 1e9:.5g}, {f_hi / 1e9:.5g}] GHz")

    if not settled:
        if cycles < min_cycles:
            raise InvalidRun(f"{cycles} cycles in the record; need {min_cycles}")
        return {"a_settled": a_settled, "f": f, "drift_pct": drift_pct, "remainder_pct": None,
                "f_drift_pct": None, "cycles": cycles}
    a_rate, f_rate, _ = drift_rates(t, v, t_end - rate_window, t_end)
    remainder_pct = 100.0 * a_rate * tau_slow / a_settled
    if abs(remainder_pct) > REMAINDER_MAX_PCT:
        raise InvalidRun(f"extrapolated remainder {remainder_pct:+.3g}% of the settled swing "
                         f"(envelope drift {a_rate * 1e-6 * 1e3:+.4g} mV/us times the slow "
                         f"time constant {tau_slow * 1e6:.3g} us; limit {REMAINDER_MAX_PCT}%)")
    f_drift_pct = 100.0 * f_rate * DRIFT_WINDOW / f
    if abs(f_drift_pct) > F_DRIFT_MAX_PCT:
        raise InvalidRun(f"frequency drifts {f_drift_pct:+.3g}% per 100 ns "
                         f"({f_rate * 1e-12:+.4g} MHz/us; limit {F_DRIFT_MAX_PCT}%)")

    if cycles < min_cycles:
        raise InvalidRun(f"{cycles} cycles in the record; need {min_cycles}")

    return {"a_settled": a_settled, "f": f, "drift_pct": drift_pct,
            "remainder_pct": remainder_pct, "f_drift_pct": f_drift_pct, "cycles": cycles}
