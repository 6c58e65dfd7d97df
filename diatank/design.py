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
