"""The design's own numbers that the benches share (the specification's limits live in the
locked limits file, never here).

A_NOM: the nominal differential peak swing at TP-TN, 0.9 V, chosen between 0.8 and 1.0 V
(architecture, Swing): headroom at ss, -25 C, 1.08 V against the spur row's margin, which
grows with swing and is smallest at 2.60 GHz.
BAND_WINDOW_HZ: the frequency window the validity guard allows for each band code, over every
corner and both VTUNE ends (the tune bench's figures at tt, +-12% for process, temperature and
passives). A run outside its band's window is refused, not measured.
"""

A_NOM = 0.9

# (lowest, highest) expected frequency of each band code, Hz
BAND_WINDOW_HZ = {b: (1.6e9, 3.4e9) for b in range(8)}

# EN's edge in the run deck, and the record's length
RUN_EN_S = 20e-9

# s: the amplitude loop's slow-phase time constant, which the validity guard multiplies by the
# envelope's drift rate to extrapolate the remainder still to come (design review FC-8). For now
# 1/(2 pi 50 kHz) = 3.2 us, the architecture's slow crossover; the tail's slow-phase figure (its
# measured crossover, pm bench fc_slow_mhz, or its time constant) sets it once that is designed.
# The first cut's slow phase is faster (fc_slow about 1 MHz), so on it this guard is strict.
TAU_SLOW_S = 3.2e-6

# s: where every settled record ends (run bench deck, pm and pn settling, tune's settled ends, the
# spur record). With the second cut's two-core ota the slow phase creeps about +0.7% after FAST's
# end and the guard's extrapolated remainder (drift rate over the last 100 ns times TAU_SLOW_S)
# read, on run bench records at tt 125 C, ss -25 C and ff 125 C (scratch 2 us runs of the run deck,
# truncated): +1.13, +1.23, +1.54% at 0.8 us (refused); +0.79, +0.71, refused (+1.02) at 1.0 us;
# +0.59, +0.77, +0.80 at 1.2 us; +0.30, +0.70, +0.31 at 1.4 us; +0.29, +0.32, +0.30 at 1.6 us.
# 1.6 us keeps the seeded noise's +-0.5% scatter of that estimate inside the 1% limit. A handover
# that leaves the loop at the slow phase's own balance is what lets this shorten (CI time).
SETTLED_S = 1.6e-6


def parallel(default=4):
    """ngspice runs a command bench keeps going at once: $DIATANK_JOBS (a positive count, for a
    machine with few cores or one shared by others), else default. Anything else is refused."""
    import os
    text = os.environ.get("DIATANK_JOBS")
    if text is None or text.strip() == "":
        return default
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"DIATANK_JOBS={text!r} is not a positive count")
    return int(text)
