"""Top floor: the settle bench (`make settle`, outside CI; design review FC-2, FC-6, FC-7,
FC-8). The whole IP from EN for 10 us at the run bench's point (band 4, VTUNE = VDD / 2),
gear at the configuration's reltol with a 10 ps maximum step, v(tp) and v(tn) kept whole.

Prints, as `name = number`, at each microsecond k = 1..10: swing_<k>us_vpk (the envelope's
mean over the 50 ns before it) and f_<k>us_ghz (the frequency over the 100 ns before it);
then, over the record's last 100 ns, the validity guard's figures remainder_pct (the envelope's
drift rate times the slow time constant, diatank.design.TAU_SLOW_S, over the swing) and
f_drift_pct (per 100 ns), and swing_change_pct (the 10 us swing against the 1 us one). The
guard is applied to the record's end: a refused record prints nothing and exits 1. Source:
schematic (or extracted layout, as the configuration says).
"""

import sys

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError
from diatank.tuning import TuneError, bench_env
from diatank.waves import (InvalidRun, SETTLE_WINDOW, envelope, frequency, guard,
                           _record)

BAND = 4
T_STOP = 10e-6          # s: the record (EN at 5 ns)
STEP = 1e-6             # s: a figure each microsecond


def timeline(t, vd, step=STEP):
    """[(t_k, swing, f)] at t_k = step, 2 step, ... up to the record's end: the envelope's
    mean over the 50 ns before t_k and the frequency over the 100 ns before it. A record
    that holds no oscillation in a window raises InvalidRun."""
    t, vd = _record(t, vd)
    tp, ap = envelope(t, vd)
    out = []
    k = 1
    while k * step <= t[-1] * (1 + 1e-12):
        tk = min(k * step, t[-1])
        sel = (tp > tk - SETTLE_WINDOW) & (tp <= tk)
        if np.count_nonzero(sel) < 2:
            raise InvalidRun(f"no oscillation in the 50 ns before {tk * 1e6:g} us")
        try:
            f = frequency(t, vd, tk - 100e-9, tk)
        except ValueError as exc:
            raise InvalidRun(f"no frequency before {tk * 1e6:g} us: {exc}") from None
        out.append((tk, float(np.mean(ap[sel])), f))
        k += 1
    if not out:
        raise InvalidRun(f"the record ends before {step * 1e6:g} us")
    return out


def main():
    try:
        env = bench_env()
        vt = round(env["vdd"] / 2, 6)
        t, v = lg.run_tran(env, "settle", lg.fixture_lines(BAND, vt), T_STOP,
                           T_STOP - 10e-9, ("tp", "tn"))
        vd = v["v(tp)"] - v["v(tn)"]
        f_lo, f_hi = design.BAND_WINDOW_HZ[BAND]
        ok = guard(t, vd, design.A_NOM, f_lo, f_hi)
        line = timeline(t, vd)
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"settle refused: {exc}", file=sys.stderr)
        return 1
    figs = {}
    for tk, a, f in line:
        k = int(round(tk / STEP))
        figs[f"swing_{k}us_vpk"] = a
        figs[f"f_{k}us_ghz"] = f / 1e9
    figs["remainder_pct"] = ok["remainder_pct"]
    figs["f_drift_pct"] = ok["f_drift_pct"]
    figs["swing_change_pct"] = 100 * (line[-1][1] / line[0][1] - 1)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
