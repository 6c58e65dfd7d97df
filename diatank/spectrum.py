"""Carrier sidebands in dBc from a transient record (middle floor).

The window [t0, t1] is cut to a whole number of carrier periods between rising
zero crossings, resampled uniformly (linear), windowed by a 4-term
Blackman-Harris window and transformed. The carrier then sits on a bin, and its
harmonics alias onto harmonic bins, never onto f0 +- fm. A line's power is the
sum of |X|^2 over +-3 bins around its bin: that holds all but 1e-5 dB of the
window's main lobe (+-4 bins) wherever the tone falls between bins. The
carrier's lobe and a sideband's sum share no bin only when fm spans 7 bins or
more, so the record must hold at least 7 periods of fm.
"""

import numpy as np

from diatank.waves import _positive, _record, _window, crossings

# 4-term Blackman-Harris (-92 dB), periodic form so the carrier falls on bins.
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 3              # a line's power: bins k-3 .. k+3
MIN_FM_PERIODS = 7    # fm must span 7 bins: 5 leaves a sideband inside the carrier's lobe
PER_PERIOD = 64       # uniform samples per carrier period


def _bh4(n):
    x = 2.0 * np.pi * np.arange(n) / n
    a0, a1, a2, a3 = BH4
    return a0 - a1 * np.cos(x) + a2 * np.cos(2 * x) - a3 * np.cos(3 * x)


def _lines(t, v, f0, fm, t0, t1, spectrum=False):
    """Shared core: (lower, upper, f0_measured) as power ratios to the carrier; with
    spectrum, also (p, kc, fm_bins): the bins' powers, the carrier's bin, fm in bins."""
    t, v = _record(t, v)
    f0 = _positive("f0", f0)
    fm = _positive("fm", fm)
    if not fm < f0 / 2:
        raise ValueError(f"fm = {fm} Hz is not below f0/2 = {f0 / 2} Hz")
    t0, t1 = _window(t, t0, t1)
    if (t1 - t0) * fm < MIN_FM_PERIODS:
        raise ValueError(f"[t0, t1] holds {(t1 - t0) * fm:.3g} periods of fm; "
                         f"need {MIN_FM_PERIODS}")

    # whole carrier periods between rising crossings
    tc = crossings(t, v, 0.0, rising=True)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < 3:
        raise ValueError(f"{tc.size} rising crossings in [t0, t1]: no carrier")
    periods = tc.size - 1
    span = tc[-1] - tc[0]
    f0_meas = float(periods / span)
    if abs(f0_meas - f0) > fm / 2:
        raise ValueError(f"carrier measured at {f0_meas / 1e9:.6g} GHz, more than "
                         f"fm/2 from f0 = {f0 / 1e9:.6g} GHz")
    fm_bins = fm * span
    if fm_bins < MIN_FM_PERIODS:
        raise ValueError(f"whole carrier periods hold {fm_bins:.3g} periods of fm; "
                         f"need {MIN_FM_PERIODS}")

    n = periods * PER_PERIOD
    tu = tc[0] + span * np.arange(n) / n
    x = np.fft.rfft(_bh4(n) * np.interp(tu, t, v))
    p = np.abs(x) ** 2

    kc = periods                               # carrier bin
    kl = int(round(kc - fm_bins))
    ku = int(round(kc + fm_bins))
    if kl - LOBE < 1 or ku + LOBE >= p.size:
        raise ValueError("sideband lobes fall outside the spectrum")

    # the carrier must be the largest line near f0 (within 1.5 fm)
    reach = int(np.ceil(1.5 * fm_bins))
    lo, hi = max(kc - reach, 1), min(kc + reach, p.size - 1)
    kpk = lo + int(np.argmax(p[lo:hi + 1]))
    if abs(kpk - kc) > 1:
        raise ValueError(f"the carrier is not the largest line near f0: peak at "
                         f"{kpk / span / 1e9:.6g} GHz")

    def line(k):
        return float(np.sum(p[k - LOBE:k + LOBE + 1]))

    pc = line(kc)
    if not pc > 0.0:
        raise ValueError("no carrier power")
    if spectrum:
        return line(kl) / pc, line(ku) / pc, f0_meas, p / pc, kc, fm_bins
    return line(kl) / pc, line(ku) / pc, f0_meas


def _dbc(ratio):
    # a line of exactly zero power (synthetic records) reads as -400 dBc
    return float(10.0 * np.log10(max(ratio, 1e-40)))


def sidebands(t, v, f0, fm, t0, t1):
    """Sidebands at f0 - fm and f0 + fm in dBc over [t0, t1].

    f0 is where the carrier is expected (within fm/2); the sidebands are taken at
    the measured carrier +- fm. Returns dict(lower_dbc, upper_dbc, worse_dbc,
    f0_measured), worse_dbc being the larger of the two.
    """
    lower, upper, f0_meas = _lines(t, v, f0, fm, t0, t1)
    lo, up = _dbc(lower), _dbc(upper)
    return {"lower_dbc": lo, "upper_dbc": up, "worse_dbc": max(lo, up),
            "f0_measured": f0_meas}


def floor_dbc(t, v, f0, fm, t0, t1):
    """The floor at the sideband positions of a record without the tone (the
    undriven neighbour): the worse of f0 - fm and f0 + fm, in dBc."""
    return sidebands(t, v, f0, fm, t0, t1)["worse_dbc"]


CLEAR = 4           # a floor bin lies at least this many bins (the window's first null) from
                    # every line: the carrier and its sidebands at +-1, 2, 3 fm
FLOOR_LINES = 3     # the lines at +-1..3 fm that a driven record may hold (the tone, its
                    # harmonics and intermodulation), which no floor bin may be near
FLOOR_REACH = 2     # floor bins lie within this many fm of the carrier (the sideband's
                    # neighbourhood: the carrier's skirt is highest nearest it)


def floor_away(t, v, f0, fm, t0, t1):
    """The floor of a driven record (the neighbour's tone on) from the same spectrum: on each
    side of the carrier, the mean power of the bins within FLOOR_REACH fm of it that lie CLEAR
    bins or more from the carrier and from every line at +-1..3 fm, times the 2 LOBE + 1 bins a line
    sums (so that it reads as a line of noise would at a sideband's place), in dBc; the worse
    side. ValueError when a side has no such bin."""
    _, _, _, p, kc, fm_bins = _lines(t, v, f0, fm, t0, t1, spectrum=True)
    lines = np.array([kc + n * fm_bins for n in range(-FLOOR_LINES, FLOOR_LINES + 1)])
    worst = None
    for side in (-1, 1):
        ks = np.arange(1, int(np.floor(FLOOR_REACH * fm_bins)) + 1) * side + kc
        ks = ks[(ks >= 1) & (ks < p.size)]
        clear = np.min(np.abs(ks[:, None] - lines[None, :]), axis=1) >= CLEAR
        if not np.any(clear):
            raise ValueError("no bin clear of the carrier and its sidebands on the "
                             f"{'lower' if side < 0 else 'upper'} side")
        level = _dbc((2 * LOBE + 1) * float(np.mean(p[ks[clear]])))
        worst = level if worst is None else max(worst, level)
    return worst
