"""Top floor: the run bench. The whole VCO from enable, band 4, VTUNE mid: start-up, the preset,
the FAST phase and its handover, the settled swing, frequency and power.

A command bench (signoff runs it once per corner, row and mismatch sample, from the project's
root, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and $SIGNOFF_SEED set;
the seed is empty at a corner's own point and set for a mismatch sample).

1. The closed-loop record: the plain deck benches/run.sp (its .param line set here), from EN to
   p_after (80 ns) after FAST falls. From it (closed_loop()): t_start_ns, the FAST phase's
   length t_fast_ns, handover_pct (the swing over the record's last 50 ns, which begin 30 ns
   after FAST's end, against the 20 ns before that end), the tail gate and current 30 ns after
   EN (design review DR-1), OUTP's swing out_vpk over the last 50 ns. The record is checked by
   the validity guard without its settled tests (diatank.waves.guard, settled=False): it
   oscillates, its envelope is within 30% of A_nom and moves under 1% over its last 100 ns,
   and its frequency lies in the band's window.
2. At a corner's own point (no seed): the slow phase's equilibrium by construction
   (diatank.loopgain.balance, first gate the record's last 50 ns mean): held-gate records at
   the gate where the slow ota balances, which the closed loop would reach only after several
   microseconds (design review FC-8). The settled figures are the balance's: swing_vpk,
   swing_dev_pct, f_ghz, power_mw (the supply current), vg_settled_v, itail_settled_ma and the
   preset's error against that current; slow_drift_pct is what the slow phase still moves the
   swing after the record's end (balance against the record's last 50 ns).
   For a mismatch sample the settled figures are the record's last 50 ns (the balance is left
   out: the sample rows judge start-up alone, and after the handover the swing lies within
   slow_drift_pct of the balance, which the corners' own points print; a sample prints no
   slow_drift_pct).
Prints every figure as `name = number`, then the bench's cost (tran_us, cpu_s, ngspice_runs). A
failed simulation or a refused record prints no figure and exits 1.
"""

import os
import sys
from pathlib import Path

import numpy as np

from diatank import design
from diatank import loopgain as lg
from diatank.sim import SimError, charge, cost_figures, read_table, run_deck
from diatank.startup import swing_dev_pct, t_start
from diatank.tuning import DECK_INCLUDES, ROOT, TuneError, bench_env, template_deck
from diatank.waves import (InvalidRun, crossings, envelope, guard, mean_over, transient,
                           whole_periods)

RUN_DECK = ROOT / "benches" / "run.sp"
BAND = 4
T_EN = design.RUN_EN_S
# s: the record's length after FAST's end: the handover is read over the last 50 ns, which
# begin 30 ns after it. At tt 25 C the swing moved 0.05% in the 10 ns after FAST's end and
# then held within 0.01% (10 ns means of the run bench's record to 120 ns after it, scratch
# reading beside this change).
T_AFTER = 80e-9
T_LONGEST = 1e-6        # s: the record's end if FAST never falls (then it is refused)
T_MAX = 10e-12          # s: the maximum step of every oscillating deck

VECTORS = ["time", "v(tp)", "v(tn)", "v(outp)", "v(outn)", "v(xf.en)", "i(vsup)", "i(v.xf.vict)",
           "v(xf.xdut.xtail.g)", "v(xf.xdut.fast)"]

I30_SPAN = 2e-9         # s: about the window of the 30 ns tail-current mean
END_SPAN = 50e-9        # s: the record's end means, over the whole carrier periods of its last 50 ns
HANDOVER_SPAN = 20e-9   # s: the swing before FAST's end is the mean envelope over this span


def closed_loop(table, vdd, band=BAND):
    """The closed-loop record's figures (times in s, volts, amperes), from its vectors."""
    t, table = transient(table, VECTORS[1:])
    vd = table["v(tp)"] - table["v(tn)"]
    f_lo, f_hi = design.BAND_WINDOW_HZ[band]
    ok = guard(t, vd, design.A_NOM, f_lo, f_hi, settled=False)
    en = crossings(t, table["v(xf.en)"], level=vdd / 2, rising=True)
    if en.size != 1:
        raise InvalidRun(f"EN crosses half swing {en.size} times, not once")
    # Means over whole carrier periods: ngspice steps more finely where the currents turn, so a
    # mean of the samples leans towards the ripple's peaks (the tail current read 3 to 8% low
    # that way at tt, ss 125 C and ff -25 C).
    ta, tb = whole_periods(t, vd, t[-1] - END_SPAN, t[-1])

    def at_end(v):
        return mean_over(t, v, ta, tb)

    i_sup = -at_end(table["i(vsup)"])
    if not i_sup > 0:
        raise InvalidRun(f"supply current {i_sup} A is not drawn from VDD")
    out = table["v(outp)"][t >= t[-1] - END_SPAN]
    # DR-1: the preset puts the tail within 30% of its settled current 30 ns after EN. Once the
    # tank swings, the centre tap carries 2 f0 ripple: the current at 30 ns is the time-weighted
    # mean over the whole carrier periods nearest to 2 ns around it, not one sample.
    t30 = float(en[0]) + 30e-9
    i_tail = table["i(v.xf.vict)"]
    half = max(1, round(I30_SPAN * ok["f"])) / ok["f"] / 2
    if t30 - half < t[0]:
        raise InvalidRun("the record starts after 30 ns from EN")
    i30 = mean_over(t, i_tail, t30 - half, t30 + half)
    i_end = at_end(i_tail)
    if not i_end > 0:
        raise InvalidRun(f"the tail current {i_end} A does not flow into the centre tap")
    g = table["v(xf.xdut.xtail.g)"]
    # FC-2: FAST (high from EN) ends once; the swing just before its end against the record's end
    ends = crossings(t, table["v(xf.xdut.fast)"], level=vdd / 2, rising=False)
    ends = ends[ends > float(en[0])]
    if ends.size != 1:
        raise InvalidRun(f"FAST falls {ends.size} times after EN, not once")
    t_fall = float(ends[0])
    if t_fall > t[-1] - END_SPAN - HANDOVER_SPAN:
        raise InvalidRun(f"FAST ends at {t_fall * 1e9:.1f} ns, too near the record's end "
                         f"({t[-1] * 1e9:.1f} ns) to read the handover")
    tp, ap = envelope(t, vd)
    before = ap[(tp >= t_fall - HANDOVER_SPAN) & (tp <= t_fall)]
    if before.size < 10:
        raise InvalidRun(f"{before.size} half-cycle peaks in the {HANDOVER_SPAN * 1e9:g} ns before "
                         "FAST's end")
    a_before = float(np.mean(before))
    return {
        "t_start_s": t_start(t, vd, float(en[0])),
        "t_fast_s": t_fall - float(en[0]),
        "a_end": ok["a_settled"], "f_end": ok["f"], "isup_end": i_sup, "itail_end": i_end,
        "g_end": at_end(g), "a_before": a_before, "i30": i30,
        "vg30": float(np.interp(t30, t, g)),
        "out_vpk": (float(np.max(out)) - float(np.min(out))) / 2,
        "t_stop": float(t[-1]),
    }


def figures(cl, settled, vdd):
    """The printed figures from the closed-loop record's figures cl (closed_loop()) and the
    settled point settled (dict a, f, g, itail, isup: the balance's, or the record's end)."""
    a = settled["a"]
    figs = {
        "t_start_ns": cl["t_start_s"] * 1e9,
        "swing_vpk": a,
        "swing_dev_pct": swing_dev_pct(a, design.A_NOM),
        "f_ghz": settled["f"] / 1e9,
        "power_mw": vdd * settled["isup"] * 1e3,
        "out_vpk": cl["out_vpk"],
        "vg_30ns_v": cl["vg30"],
        "vg_settled_v": settled["g"],
        "itail_30ns_ma": cl["i30"] * 1e3,
        "itail_settled_ma": settled["itail"] * 1e3,
        "preset_err_pct": 100 * (cl["i30"] / settled["itail"] - 1),
        "t_fast_ns": cl["t_fast_s"] * 1e9,
        "handover_pct": 100 * (cl["a_end"] / cl["a_before"] - 1),
        "slow_drift_pct": 100 * (a / cl["a_end"] - 1),
    }
    return figs


def record_values(vdd):
    """The run deck's .param values at supply vdd."""
    return {"p_code": BAND, "p_vt": round(vdd / 2, 6), "p_ten": T_EN, "p_after": T_AFTER,
            "p_tstop": T_LONGEST, "p_tmax": T_MAX}


def closed_loop_record(env):
    """Run the closed-loop record in env['dir']/run_record; its figures (closed_loop()). The
    record stops by itself: its own length is charged to the cost ledger."""
    folder = Path(env["dir"]) / "run_record"
    run_deck(template_deck(RUN_DECK, record_values(env["vdd"])), folder, "run_record",
             header=env["header"], netlist=env["netlist"], includes=DECK_INCLUDES, charged=False)
    table = read_table(folder / "run.txt", VECTORS)
    charge(float(np.max(table["time"])))
    return closed_loop(table, env["vdd"])


def main():
    log = []
    try:
        env = bench_env()
        sample = os.environ.get("SIGNOFF_SEED", "").strip() != ""
        cl = closed_loop_record(env)
        if sample:
            settled = {"a": cl["a_end"], "f": cl["f_end"], "g": cl["g_end"],
                       "itail": cl["itail_end"], "isup": cl["isup_end"]}
        else:
            settled = lg.balance(env, "run_balance", BAND, round(env["vdd"] / 2, 6),
                                 g_guess=cl["g_end"], log=log)
        figs = figures(cl, settled, env["vdd"])
        if sample:
            del figs["slow_drift_pct"]          # no balance: nothing to compare the end with
    except (SimError, InvalidRun, TuneError, ValueError) as exc:
        print(f"run refused: {exc}", file=sys.stderr)
        for line in log:
            print(f"  {line}", file=sys.stderr)
        return 1
    for line in log:
        print(f"run {line}", file=sys.stderr)
    print(f"run: the closed-loop record ends at {cl['t_stop'] * 1e9:.1f} ns; settled figures "
          + ("from the record's last 50 ns (a mismatch sample)" if sample else
             "from the slow phase's balance (held-gate records)"), file=sys.stderr)
    for name, value in {**figs, **cost_figures()}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
