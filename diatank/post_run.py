"""Top floor: the run bench's figures from the vectors its deck wrote.

Reads run.txt in $SIGNOFF_DIR (or the folder given as the first argument), refuses a run the
validity guard rejects (it prints nothing and exits non-zero), and prints
t_start_ns, swing_vpk, swing_dev_pct, f_ghz, power_mw and out_vpk as `name = number`, and for
design review DR-1 the tail gate and the tail current 30 ns after EN against their settled
values; for FC-2 the FAST phase's length from EN (t_fast_ns) and the swing's move from the last
20 ns before FAST's end to the settled swing (handover_pct).
"""

import os
import sys
from pathlib import Path

import numpy as np

from diatank import design
from diatank.sim import SimError, read_table
from diatank.startup import swing_dev_pct, t_start
from diatank.waves import (InvalidRun, crossings, envelope, guard, mean_over, transient,
                           whole_periods)

VECTORS = ["time", "v(tp)", "v(tn)", "v(outp)", "v(outn)", "v(xf.en)", "i(vsup)", "i(v.xf.vict)",
           "v(xf.xdut.xtail.g)", "v(xf.xdut.fast)"]


I30_SPAN = 2e-9     # s: about the window of the 30 ns tail-current mean
SETTLED_SPAN = 100e-9   # s: settled means over the whole carrier periods of the last 100 ns
HANDOVER_SPAN = 20e-9   # s: the swing before FAST's end is the mean envelope over this span


def figures(table, vdd, band=4):
    """The run's figures from its vectors (times in s, volts, amperes)."""
    t, table = transient(table, VECTORS[1:])
    vd = table["v(tp)"] - table["v(tn)"]
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    ok = guard(t, vd, design.A_NOM, f_lo, f_hi)
    en = crossings(t, table["v(xf.en)"], level=vdd / 2, rising=True)
    if en.size != 1:
        raise InvalidRun(f"EN crosses half swing {en.size} times, not once")
    # Settled means are time-weighted over whole carrier periods: ngspice steps more finely
    # where the currents turn, so a mean of the samples leans towards the ripple's peaks (the
    # tail current read 3 to 8% low that way at tt, ss 125 C and ff -25 C).
    ta, tb = whole_periods(t, vd, t[-1] - SETTLED_SPAN, t[-1])

    def settled(v):
        return mean_over(t, v, ta, tb)

    i_sup = -settled(table["i(vsup)"])
    if not i_sup > 0:
        raise InvalidRun(f"supply current {i_sup} A is not drawn from VDD")
    out = table["v(outp)"][t >= t[-1] - 50e-9]
    # DR-1: the preset puts the tail within 30% of its settled current 30 ns after EN. Once the
    # tank swings, the centre tap carries 2 f0 ripple: the current at 30 ns is the time-weighted
    # mean over the whole carrier periods (settled f0) nearest to 2 ns around it, not one sample.
    t30 = float(en[0]) + 30e-9
    i_tail = table["i(v.xf.vict)"]
    half = max(1, round(I30_SPAN * ok["f"])) / ok["f"] / 2
    if t30 - half < t[0]:
        raise InvalidRun("the record starts after 30 ns from EN")
    i30 = mean_over(t, i_tail, t30 - half, t30 + half)
    i_end = settled(i_tail)
    if not i_end > 0:
        raise InvalidRun(f"settled tail current {i_end} A does not flow into the centre tap")
    g = table["v(xf.xdut.xtail.g)"]
    # FC-2: FAST (high from EN) ends once; the swing just before its end against the settled one
    ends = crossings(t, table["v(xf.xdut.fast)"], level=vdd / 2, rising=False)
    ends = ends[ends > float(en[0])]
    if ends.size != 1:
        raise InvalidRun(f"FAST falls {ends.size} times after EN, not once")
    t_fall = float(ends[0])
    if t_fall > t[-1] - SETTLED_SPAN:
        raise InvalidRun(f"FAST ends at {t_fall * 1e9:.1f} ns, inside the settled window")
    tp, ap = envelope(t, vd)
    before = ap[(tp >= t_fall - HANDOVER_SPAN) & (tp <= t_fall)]
    if before.size < 10:
        raise InvalidRun(f"{before.size} half-cycle peaks in the {HANDOVER_SPAN * 1e9:g} ns before "
                         "FAST's end")
    a_before = float(np.mean(before))
    return {
        "t_start_ns": t_start(t, vd, float(en[0])) * 1e9,
        "swing_vpk": ok["a_settled"],
        "swing_dev_pct": swing_dev_pct(ok["a_settled"], design.A_NOM),
        "f_ghz": ok["f"] / 1e9,
        "power_mw": vdd * i_sup * 1e3,
        "out_vpk": (float(np.max(out)) - float(np.min(out))) / 2,
        "vg_30ns_v": float(np.interp(t30, t, g)),
        "vg_settled_v": settled(g),
        "itail_30ns_ma": i30 * 1e3,
        "itail_settled_ma": i_end * 1e3,
        "preset_err_pct": 100 * (i30 / i_end - 1),
        "t_fast_ns": (t_fall - float(en[0])) * 1e9,
        "handover_pct": 100 * (ok["a_settled"] / a_before - 1),
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figs = figures(read_table(folder / "run.txt", VECTORS), vdd)
    except (SimError, InvalidRun, ValueError) as exc:
        print(f"run refused: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
