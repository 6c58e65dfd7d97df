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
# spur record). Before the handover was mended (design failures 35) the slow phase crept about
# +0.7% after FAST's end and records ran to 1.6 us. After it, run-deck records to 1.6 us at tt
# 125 C, ss -25 C, ff 125 C and ss 125 C (scratch runs, cut short by a script) read an extrapolated
# remainder (300 ns lines, diatank.waves.RATE_WINDOW) of +0.21 to +0.45% at 0.8 us and +0.21 to
# +0.39% at 1.0 us, and the swing moved +0.02 to +0.06% from 0.8 us to 1.6 us. FAST ends by 335 ns
# at every corner (run bench, CI run of 594d2cf): 1.0 us puts the guard's 300 ns and the spur's
# 450 ns record after the handover's own 100 ns.
SETTLED_S = 1.0e-6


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
