# Records: long runs outside CI

Runs that no row reads, made once and recorded here with the run that made each figure. All on
this machine (8 cores shared with other runs), reltol 1e-4 with trtol 200 as in the
configuration.

## Settling to 10 us (`make settle`; design review FC-2, FC-6, FC-7, FC-8)

The whole IP from EN for 10 us at band 4, VTUNE = VDD / 2 (the run bench's point), swing and
frequency each microsecond. Run: `make settle` on a clone of commit 1c80116 (the second cut, on
the schematics with their estimated wire loads; 2026-12-26, both points at once beside other
runs). CI's settled records end at 1.0 us (design.SETTLED_S).

| point | swing 1 us | swing 10 us | change | f 1 us | f 10 us | remainder at 10 us | f drift |
|---|---|---|---|---|---|---|---|
| ss, 125 C, 1.08 V | 0.87453 V | 0.86958 V | -0.57% | 2.1781 GHz | 2.1773 GHz | -0.21% | -0.0002% per 100 ns |
| ff, 125 C, 1.32 V | 0.98329 V | 0.97238 V | -1.11% | 2.3089 GHz | 2.3110 GHz | -0.25% | +0.0005% per 100 ns |

At ss 125 C the 1 us swing lies 0.57% above the 10 us one and the remainder left at 10 us is
-0.21%: CI's settled figure is within 0.8% of the slow phase's equilibrium (FC-8 asks 1%). At ff
125 C it lies 1.11% above, with -0.25% still to go: about 1.4% from equilibrium, over FC-8's 1%
(listed: slow-balance). The frequency holds within 0.1% from 1 to 10 us at both points, and
drifts under 0.001% per 100 ns at 10 us (the guard allows 0.02%). The swing keeps falling slowly
after 1 us at both hot points: the slow phase is still settling there. These runs were on the
schematics, before the blocks were drawn.

## The slow phase's balance against a 5 us closed-loop record (FC-8, TR-2)

Since commit a4932b6 the settled figures come from held-gate records at the slow phase's DC
balance (diatank.loopgain.balance), not from a 1.0 us closed-loop record. Checked once against
5 us closed-loop records from EN at the run bench's point (band 4, VTUNE = VDD / 2), whose
swing, gate and VPK - VSET were read every 0.5 us, and extrapolated to equilibrium with the
slow phase's own time constant, fitted to VPK - VSET's approach to the ota's DC requirement
from 2 to 5 us. Runs: scratch scripts beside this change calling diatank.loopgain on the
drawn blocks' reduced extractions (the cells of commit f6b4a03), 2026-12-26, one ngspice
thread each, beside other runs.

| point | closed loop 1.0 us | 5.0 us | slow time constant | extrapolated equilibrium | balance (records) | balance against extrapolation |
|---|---|---|---|---|---|---|
| tt, 25 C, 1.20 V | 0.92374 V, 2.40449 GHz, gate 0.57835 V | 0.92258 V, 2.40431 GHz, gate 0.57871 V | 7.9 us | 0.91951 V | 0.91994 V, 2.40446 GHz, gate 0.57953 V (2) | +0.05% |
| ff, 125 C, 1.32 V | 0.97565 V, 2.33940 GHz, gate 0.69735 V | 0.97344 V, 2.34056 GHz, gate 0.69817 V | 9.3 us | 0.96714 V | 0.96756 V, 2.34126 GHz, gate 0.70031 V (2) | +0.04% |

The 1.0 us record, CI's settled figure until this change, lay 0.41% (tt) and 0.84% (ff 125 C)
above the equilibrium; with the 10 us record of the settling section (ff 125 C, on the
schematics) that matches what was listed under slow-balance. At 5 us the loop still moves the
swing by 0.1 to 0.2 mV per 0.5 us and VPK - VSET lies 1.1 mV (tt) and 2.2 mV (ff) from the ota's
requirement: the closed loop would need another 20 to 30 us to read its equilibrium within
0.1%. The frequency: the balance's is 0.006% (tt) and 0.03% (ff) from the 5 us record's, whose
varactor gates still relax through their 4 Mohm bias resistors (vgp 3.5 to 4.5 mV above vbias
at 5 us, moving by 0.1 to 0.5 mV per 0.5 us; design failures 49). At ss, -25 C, 1.08 V the run
bench's own balance (`signoff sim signoff/diatank.toml run --corner ss --samples 0 --at
temp=-25 --at vdd=1.08`) read -6.93% against CI's closed-loop -7.09% (the CI run of bf34bf3),
and its slow_drift_pct +0.23% (the balance above the record's end, 120 ns after FAST).

## AM-PM from a tone on VSET (`make am-pm`; design review DR-4)

The pn bench finds the band and VTUNE for 2.44 GHz and gives df/dA from two settled runs with
the tail gate held (df_da_mhz_per_v); the tone run puts 5 mV at 1 MHz on VSET in the closed loop
and reads df/dA from the carrier's AM and FM at the tone (df_da_tone_mhz_per_v). Runs: `signoff
sim ... pn` and `... am_pm` at tt, 25 C, 1.20 V on a clone of commit 1c80116 (schematics), the
tone run with am_pm.py as committed later (the pn bench's point passed in DIATANK_AM_PM_POINT,
which `make am-pm` now does by itself), 2026-12-26.

| run | band, VTUNE | f0 | df/dA | other figures |
|---|---|---|---|---|
| pn bench, two held-gate settled runs | 4, 0.920 V | 2.4386 GHz | -74.6 MHz/V | am term -124.8 dBc/Hz, pn -122.0 dBc/Hz, KVCO 40.6 MHz/V |
| tone run at the pn bench's point | 4, 0.920 V | 2.4377 GHz | -91.1 MHz/V | phase 178.1 deg (f falls as the swing rises), AM 0.087 mV, FM 7.94 kHz, swing 0.921 V |
| tone run at the run bench's point | 4, 0.600 V | 2.3701 GHz | -165.6 MHz/V | phase 178.3 deg, AM 0.077 mV, FM 12.8 kHz, swing 0.942 V |

At one point the tone reads df/dA 22% above the pn bench's (1.7 dB in the am term, which would
read -123.0 instead of -124.8 dBc/Hz there, over its -124 budget). Both are over the 50 MHz/V
budget (listed: am-pm-budget). Lower on the varactor's curve (VTUNE 0.6 V) the AM-PM is twice as
large. The tone run was made at tt only.

## The spur record's time step

The spur bench's two records (the undriven twin and the driven record, 1.0 us each) ran at a 5 ps
maximum step until this change. At tt, 125 C, 45 um: 10 ps read spur -61.73 dBc, floor -102.4
dBc, f0 2.5979 GHz (`signoff sim ... spur` on a clone of commit 1c80116 with the step changed,
2026-12-26), against -61.56 dBc, -111.3 dBc and 2.6002 GHz at 5 ps (the CI run of 9b0b988): 0.17
dB and 0.09% apart, with the floor 22 dB below its -80 dBc gate. The records now run at 10 ps.

## Tuning: all 16 ends as transients against CI's economy (`make tune`; FC-10)

`make tune` runs all 16 band and VTUNE ends as settled transients; CI's tune bench runs the
economy (the two coverage ends as settled transients, the 16 ends by the small-signal resonance
corrected as a capacitance per VTUNE end, one check transient at the smallest predicted overlap).
Runs: `make tune` and the economy (`signoff sim ... tune`) at tt, 25 C, 1.20 V on a clone of
commit 1c80116 (schematics), 2026-12-26.

| band | f at VTUNE lo, transient | economy | f at VTUNE hi, transient | economy |
|---|---|---|---|---|
| 0 | 2.6561 GHz | 2.6549 GHz (-1.2 MHz) | 2.8932 GHz | 2.8932 GHz (+0.0 MHz) |
| 1 | 2.5510 GHz | 2.5510 GHz (+0.0 MHz) | 2.7591 GHz | 2.7603 GHz (+1.2 MHz) |
| 2 | 2.4579 GHz | 2.4585 GHz (+0.6 MHz) | 2.6423 GHz | 2.6441 GHz (+1.8 MHz) |
| 3 | 2.3746 GHz | 2.3753 GHz (+0.7 MHz) | 2.5396 GHz | 2.5414 GHz (+1.8 MHz) |
| 4 | 2.2994 GHz | 2.3000 GHz (+0.6 MHz) | 2.4481 GHz | 2.4498 GHz (+1.7 MHz) |
| 5 | 2.2310 GHz | 2.2314 GHz (+0.4 MHz) | 2.3660 GHz | 2.3675 GHz (+1.5 MHz) |
| 6 | 2.1684 GHz | 2.1686 GHz (+0.2 MHz) | 2.2917 GHz | 2.2929 GHz (+1.2 MHz) |
| 7 | 2.1109 GHz | 2.1109 GHz (+0.0 MHz) | 2.2241 GHz | 2.2241 GHz (+0.0 MHz) |

The economy is within 1.8 MHz of the transients at every end (worst band 2 and band 3 at VTUNE
hi; band 0's top and band 7's bottom are the economy's own settled transients); the smallest overlap by the transients is 55.7 MHz (band 6's bottom against band 7's top), so
the error is under a thirtieth of it (FC-10 asks under a quarter). 

At ss, 125 C, 1.08 V: `make tune` on the same clone (1c80116, schematics), against the economy
of the CI run of 9b0b988 at that point (the same cells and options; 1c80116 changed only text):

| band | f at VTUNE lo, transient | economy | f at VTUNE hi, transient | economy |
|---|---|---|---|---|
| 0 | 2.4567 GHz | 2.4613 GHz (+4.6 MHz) | 2.6553 GHz | 2.6553 GHz (+0.0 MHz) |
| 1 | 2.3549 GHz | 2.3589 GHz (+4.0 MHz) | 2.5283 GHz | 2.5281 GHz (-0.2 MHz) |
| 2 | 2.2649 GHz | 2.2682 GHz (+3.3 MHz) | 2.4181 GHz | 2.4175 GHz (-0.6 MHz) |
| 3 | 2.1846 GHz | 2.1872 GHz (+2.6 MHz) | 2.3213 GHz | 2.3202 GHz (-1.1 MHz) |
| 4 | 2.1124 GHz | 2.1142 GHz (+1.8 MHz) | 2.2353 GHz | 2.2337 GHz (-1.6 MHz) |
| 5 | 2.0469 GHz | 2.0480 GHz (+1.1 MHz) | 2.1582 GHz | 2.1561 GHz (-2.1 MHz) |
| 6 | 1.9871 GHz | 1.9877 GHz (+0.6 MHz) | 2.0887 GHz | 2.0861 GHz (-2.6 MHz) |
| 7 | 1.9323 GHz | 1.9323 GHz (+0.0 MHz) | 2.0255 GHz | 2.0255 GHz (-0.0 MHz) |

Within 4.6 MHz at every end (band 0 at VTUNE lo the worst; the economy reads the bottoms high and
the tops low by a few MHz, so it slightly understates each overlap), against a smallest overlap
of 38.4 MHz by the transients (band 6's bottom against band 7's top): under an eighth of it.
