"""Start-up time and swing deviation (middle floor).

t_start runs from EN at half swing until the differential envelope enters, and
stays within, 10% of its final value; final is the mean envelope over the last
50 ns of the record.
"""

import numpy as np

from diatank.waves import (SETTLE_WINDOW, InvalidRun, _positive, _record, _scalar,
                           envelope)

BAND = 0.10        # within 10% of the final envelope


def t_start(t, vdiff, t_en):
    """Start-up time in seconds from t_en to the envelope's last entry into the
    +-10% band around its final value.

    The entry is interpolated linearly between the last half-cycle peak outside
    the band and the next one; across a gap longer than 1.5 settled half-periods
    (no crossings) the later peak is taken, which can only lengthen t_start.
    Raises InvalidRun if t_en is outside the record or within its last 50 ns, if
    the envelope never enters and stays, or if it is already settled at t_en
    (nothing started up).
    """
    t, v = _record(t, vdiff)
    t_en = _scalar("t_en", t_en)
    t_end = t[-1]
    if not t[0] <= t_en < t_end - SETTLE_WINDOW:
        raise InvalidRun(f"t_en = {t_en} s is outside the record [{t[0]}, {t_end}] s "
                         "less its last 50 ns")
    try:
        tp, ap = envelope(t, v)
    except ValueError as exc:
        raise InvalidRun(f"no oscillation: {exc}") from None

    last = tp >= t_end - SETTLE_WINDOW
    if np.count_nonzero(last) < 2:
        raise InvalidRun("no oscillation in the last 50 ns")
    final = float(np.mean(ap[last]))
    inside = np.abs(ap - final) <= BAND * final
    if not inside[-1]:
        raise InvalidRun("the envelope never enters and stays within 10% of its "
                         f"final value {final:.4g} V")

    out = np.nonzero(~inside)[0]
    k = out[-1] if out.size else -1           # last peak outside the band
    if tp[k + 1] < t_en:
        raise InvalidRun("the envelope is already within 10% of its final value "
                         "at t_en: nothing starts up")
    if k < 0:
        t_in = tp[0]                          # first half-cycle is already inside
    else:
        half = float(np.median(np.diff(tp[last])))
        if tp[k + 1] - tp[k] > 1.5 * half:
            t_in = tp[k + 1]
        else:
            edge = final * (1.0 - BAND) if ap[k] < final else final * (1.0 + BAND)
            frac = (edge - ap[k]) / (ap[k + 1] - ap[k])
            t_in = tp[k] + frac * (tp[k + 1] - tp[k])
    return float(max(t_in, t_en) - t_en)


def swing_dev_pct(a, a_nom):
    """Deviation of the swing a from its nominal a_nom, in percent."""
    a = _positive("a", a)
    a_nom = _positive("a_nom", a_nom)
    return 100.0 * (a / a_nom - 1.0)
