# Review table

One row for each finding of the design review of the plan (DR-1 to DR-13) and for each case of
the second review of the plan. For each: what the design does about it, the test or run that
shows it, and its latest result with the run that made it. "Not built yet" means the part is on
signoff/pending. Each figure names its run and its source: a row shown by a CI bench gives the
CI run of c5ba1f2 (core, band and tail extracted, on the reduced netlists that simulate as the
extraction does; the other leaves' schematics with the kit's junction areas and estimated wire
loads); a row shown by a make target or a scratch run keeps that run, named in the row, which
came before the corrected netlists and was not rerun on them.

## First review (DR-1 to DR-13)

| finding | what the design does | shown by | latest result |
|---|---|---|---|
| DR-1 start-up slews from a tail gate at VDD | At EN the tail gate is preset for about 35 ns from a PMOS replica (1/4 of the tail) whose current comes from a short-channel sink (52u/0.2u) on VBN: its current follows the settled tail current over temperature (1.97 times from ss -25 C to ss 125 C against 2.07 times for the settled current, scratch DC sweep), then the loop runs its FAST phase for 218 to 335 ns. | run bench at ss, -25 C and ss, 125 C (CI, the startup row's points): preset_err_pct, itail_30ns_ma, itail_settled_ma, t_start_ns | CI run of c5ba1f2 (extracted, the corrected netlists): ss -25 C: preset -15.4%, t_start 85.9 ns; ss 125 C: preset -7.6%, t_start 142.5 ns. Met at both. At tt and ff the preset reads +12.3 to +24.9%; at the crossing of ss devices with bcs passives +45.5% (the crossings table, an earlier commit). |
| DR-2 the pole plan cannot give 55 degrees | Two-phase loop: the fast phase crosses near 3 MHz, the slow phase near 1 MHz. The margin is measured in each phase, not derived from a count of poles. | pm bench at every corner and both temperatures (CI, pm row); `make pm-cross`: ff devices, -25 C, 1.32 V with wcs passives | `make pm-cross` (commit a1198aa, before pm balanced each phase by its own sweep): pm_deg 87.1 (fast 91.8, slow 87.1; fc_fast 3.23 MHz, fc_slow 0.84 MHz). CI run of c5ba1f2 (extracted, the corrected netlists), pm row: pm_deg 60.2 to 80.7 (worst ss, -25 C); fc_fast 1.16 to 3.52 MHz, fc_slow 12 to 39 kHz. Met. |
| DR-3 the pm bench read high | pm breaks the loop at the tail gate: H1 (ota, filter and gate load) by .ac in each phase, times the RF path H2 from transient tones (fast) or settled steps (slow); it fails when no measured point brackets the crossing. `pm_check` closes the loop and injects at the ota's VPK input (a gate, so the ratio is exact). | `make pm-check` (tt, 25 C): pm_check_diff_deg, exits 1 beyond 2 degrees | `make pm-check` (commit a1198aa, tt, 25 C): pm_fast_tones_deg 91.39 (broken loop) against pm_fast_inj_deg 92.04 (injection), pm_check_diff_deg 0.65, largest difference at a tone 1.51 degrees. Met (2 degrees). |
| DR-4 loop noise becomes phase noise | Two-speed loop: FAST (fast ota core, RF bypassed), then a slow core at 1/48 of its W/L with RF 2 Mohm; slow crossover 27 to 44 kHz (pm bench, scratch runs at tt 25 C and ff -25 C). The pn estimate adds the AM-PM term and the loop's own noise. DR-4's tone run is built as `make am-pm` (a 5 mV 1 MHz tone on VSET; df/dA from the envelope and frequency), not run yet. | pn bench (CI): pn_am_dbc, pn_loop_dbc, fc_slow_khz; `make am-pm` | CI run of c5ba1f2 (extracted, the corrected netlists), the six pn points: pn_am_dbc -125.9 to -119.2, pn_loop_dbc -134.8 to -121.9 dBc/Hz, fc_slow 12.9 to 41.6 kHz; the am and loop terms miss their budgets at some points (listed: pn-terms). The tone run (`make am-pm`) is recorded in the records document on the schematics of 1c80116, not rerun. |
| DR-5 the varactor's control path adds FM noise | VTUNE drives the varactor's sources and drains; its gates are AC-coupled and biased from vbias through 4 Mohm rhigh (corner about 14 kHz with the gate's 2.6 pF), so the resistors' noise at 1 MHz is 4.1 nV/rtHz at the gate (scratch .noise, tt 25 C). The pn bench's control term takes .noise at VTUNE and at the gates vgp, vgn and vbias, each times its sensitivity from two small-signal resonance runs with a DC step at that node (a measurement fixture). | pn bench: pn_control_dbc, pn_vtune_dbc (CI); test_control_path_resistance_times_five_moves_the_term_7_db (the arithmetic) | CI run of c5ba1f2 (extracted, the corrected netlists), the six pn points: pn_control_dbc -134.3 (ff -25 C) to -113.0 dBc/Hz (ss 125 C), against its budget of -124 at five of the six (listed: pn-terms). The test passes. |
| DR-6 the pn bench biased the wrong point | The pn deck holds the tail gate at the run's settled mean, exits non-zero when the .op tail current is more than 5% from the transient's, and takes loaded Q with the core's cross-coupling removed (two core copies, gates AC-grounded). | pn bench: itail_op_ma, itail_tran_ma, q_loaded (CI); test_op_current_against_transient | CI run of c5ba1f2 (extracted, the corrected netlists): .op tail current 0.2 to 3.2% below the transient's at the six points (within 5%); q_loaded 10.8 to 21.1. `make core-width` at fae5e93 (tt, 25 C, schematics): q_loaded 16.84, 16.39 and 15.95 at 0.7, 1 and 1.3 x the pair's width, largest change 2.7% (under 5%): met. |
| DR-7 benches could pass on points that never oscillated | Every oscillating deck starts from the fixture's seeded trrandom tank-noise current; one guard (diatank.waves.guard) refuses dead, late, drifting or out-of-window records; tune needs all 16 points. | tests: test_guard_refuses_noise_only, test_guard_refuses_a_dc_offset_without_swing, test_guard_refuses_a_still_growing_envelope, test_missing_point_fails, test_245_in_a_gap_fails; the tune bench in CI | The tests pass. In CI the guard refused tune at ss, 125 C (a drifting envelope; Design failures, entry 18). |
| DR-8 the tail current was budgeted with the wrong formula | Tail MT 320u/0.3u; settled 1.52 to 3.17 mA over the ss runs. | `make tail-max` (ss, 125 C, 1.08 V; tail and ota with VSET - VPK = +0.3 V) | `make tail-max` (run on the working tree before commit a1198aa; the preset that commit changed is off at this DC point): vg_v 0.6 mV, itail_ma 14.1 (at least 6 mA asked). Met. |
| DR-9 VTUNE's top end follows VDD | Band 0 at VTUNE VDD - 0.2 V is the top of the range; the tune bench runs VTUNE to VDD - 0.2 V at each corner's supply. | tune at ss, 125 C (CI); `make tune CORNER=tt VDD=1.08` | `make tune CORNER=tt VDD=1.08` (commit a1198aa): band 0 reaches 2.9605 GHz at VTUNE 0.88 V (2.92 asked): met. ss, 125 C: refused by the guard in the CI run (906f840): the envelope still drifts 1.15% over the last 100 ns (band 2, VTUNE 0.2 V), so cover_high is not measured there (listed); at ss, -25 C, f_high is 2.932 GHz. CI run of c5ba1f2 (extracted, the corrected netlists): ss 125 C reaches f_high 2.616 GHz at 1.08 V and 2.621 GHz at 1.32 V (2.60 needed; no longer refused). The plan's 2.92 GHz for band 0 at VTUNE 0.88 V at tt is not reached: 2.884 GHz (a scratch transient of the whole IP at tt 25 C, 1.08 V top VTUNE); `make tune CORNER=tt VDD=1.08` not rerun on the second cut. |
| DR-10 small-signal capacitances misplace the model | The model's capacitances are each block's large-signal effective value at the swing: every block driven across TP-TN by a differential sinusoid at about the carrier (benches/model_*.sp), Im(Y)/w of the fundamental; the varactor's C-V fitted as a tanh and averaged over the swing with the fundamental's (2/pi) sin^2 weighting inside the model (model/diatank.va). Core and detector on the tank as the VCO loads it. | the model bench at tt (CI, model_match row): f_err_pct and each code's pair | CI run of c5ba1f2 (extracted, the corrected netlists) (model bench at tt): f_err_pct 0.27 (1.5 allowed), the model 0.07 to 0.27% above the transistors' balance at every code; swing within 1.8% and tail current within 7.9% (band 0; bands 2 to 7 within 0.4% and 2.1%). Met. |
| DR-11 the spur row has little margin, and f0 moves with the neighbour | A_nom 0.9 V; the spur bench finds band and VTUNE for 2.60 GHz with the neighbour attached and undriven, refuses a floor at -80 dBc or above, then drives the neighbour at f0 + 20 MHz. | spur bench at every corner, both temperatures (CI, spur row): spur_dbc, floor_dbc | CI run of c5ba1f2 (extracted, the corrected netlists), 45 um: spur_dbc -64.6 to -62.1 dBc (worst tt, 125 C), floor_dbc -115.7 to -90.9 (all below -80), f0 2.583 to 2.619 GHz, tone 19.46 to 20.26 MHz off. Met. 95 um (stretch): -67.3 to -64.6, missed at tt 125 C and ff 125 C. |
| DR-12 CI time | Settled figures from the slow phase's balance (short held-gate records) in place of 1.0 us closed-loop records; the run bench's closed-loop record ends 80 ns after FAST; tune and spur searches by small-signal resonances; one driven spur record a point; review runs as make targets. `make test` prints each bench's microseconds of transient and CPU seconds against the budget (diatank.cost). | CI's wall time on 8 cores and the cost report (the README, Results) | See the README (the CI run of e74b982) and TR-2's row. Not met: the specification's aim is 30 minutes; listed (ci-time). |
| DR-13 IREF lacked rppd's temperature coefficient | The fixture's IREF is 20 uA x 260 / rsh_rppd divided by rppd's own temperature factor, as the chip's bias makes it. | swing row at -25 and 125 C (CI) | CI run of c5ba1f2 (extracted, the corrected netlists): swing row -7.10 to +8.74% over the six points. Met. |

## Second review (cases found by reading the plan and the specification)

The cases of the second review, and whether each held for the plan, are recorded in the
document "Design review: second reading". In short:

| case | status | shown by | latest result |
|---|---|---|---|
| 1. the pn bench left out the loop's own noise | fixed in the bench; the row is unmet and listed | pn bench (CI): pn_loop_dbc | CI run (906f840): pn_loop_dbc -95.5 to -81.4 dBc/Hz, the largest term at every point; the row is missed and listed |
| 2. the spur bench fixed no carrier frequency | fixed: the bench tunes to 2.60 GHz at every point of the row | spur bench (CI): f0_ghz, spur_dbc | CI run (906f840): f0 2.591 to 2.613 GHz at all six points; spur_dbc worst -57.6 dBc (ss, 125 C): met |
| 3. a plain binary band search can end on a band that can't reach the target | fixed: rtl/band_search.sv ends by comparing the counts of the two bands around the target and keeps the nearer; its bench counts a failure wherever the target lies outside the chosen band's VTUNE range | the logic bench (CI, logic_bench row), and the planted logic fault (the last comparison's distance wraps, so the search ends as a plain binary search) | CI run of e545c2a (the logic bench at tt, the model's band map at -25, 25 and 125 C): failures 0 over 93 searches, unknown_outputs 0. On the tests' made-up stand-in map the plain search (the fault) fails 22 targets, the bench 0. |

## Review of the first cut and of the revised plan (FC-1 to FC-10)

"CI run of 594d2cf", "CI run of 9b0b988", "CI run of bf34bf3" and "CI run of c5ba1f2" are
`.ci/run` on a clean clone of that commit with an empty HOME (2026-12-25 to 2026-12-27, 8 cores;
the first two on the schematics, the others on the extracted core, band and tail with the other
leaves' schematics; c5ba1f2's on the reduced netlists that simulate as the extraction does,
design failures 58). "Scratch" runs were plain decks or copies of the benches in
work folders under build/ or /tmp (not committed), named with their point.

| finding | what the design does | shown by | latest result |
|---|---|---|---|
| FC-1 phase noise -81 dBc/Hz (loop term, df/dA -434 MHz/V) | The varactor is AC-coupled (2 pF cap_cmim a side) with its gates on a quiet vbias through 4 Mohm rhigh; a slow ota core at 1/48 of the fast core's W/L and about 1/90 of its current takes the slow phase, with RF 2 Mohm and 0.26 pF at VG as a second pole. | pn bench at the six points of the pn row (CI); pm bench fc_slow_mhz; pn bench fc_slow_khz, df_da_mhz_per_v and each term | CI run of c5ba1f2 (extracted, the corrected netlists): the estimate is -114.6 (tt -25 C), -113.3 (tt 125 C), -113.5 (ss -25 C), -112.4 (ss 125 C), -117.3 (ff -25 C) and -113.2 dBc/Hz (ff 125 C): met at all six (-110). Terms at ss 125 C: tank -123.7, control -113.0, am -125.9, loop -134.8. The control, am and loop terms miss their budgets at some points (listed: pn-terms); df/dA -61.5 to -163.3 MHz/V (listed: am-pm-budget); fc_slow 12.9 to 41.6 kHz. |
| FC-2 the FAST-to-slow handover kicks the loop | The fast ota core is switched off by drain switches at negative VGS and its tail; its pair's gates sit on transmission gates that open with FAST (then pulled to VDD), and its mirror has its own diode, so FAST's end neither kicks VSET and VPK nor lets the slow mirror's diode sag (design failures 35). The slow core, always on, was balanced with it; RF's bypass is a transmission gate. The run bench prints the swing's move across FAST's end (handover_pct) and FAST's length (t_fast_ns). | run bench (handover_pct at every point) | CI run of c5ba1f2 (extracted, the corrected netlists): handover +0.003 to +0.22% over the nine corner points (2% allowed), +0.08 to +0.11% over the ten mismatch samples; FAST lasts 230 to 358 ns. Met. |
| FC-3 twice the tuning range needed | Varactor 280u/0.5u (was 480u on the tank's common mode), unit MIMs 15.3u, fixed pair 17.9u. | tune bench (CI) | CI run of c5ba1f2 (extracted, the corrected netlists); the fixed pair 16.1 um (design failures 58): f_low 1.986 to 2.274 GHz, f_high 2.616 to 2.954 GHz over the six points, 2.621 GHz at ss 125 C 1.32 V; cover_low and cover_high met, by 26 and 16 MHz at their worst points (ff -25 C, ss 125 C). |
| FC-4 CI took 65 to 70 minutes | Tune economy (two settled ends, 16 small-signal resonances corrected as a capacitance per VTUNE end, one transient at the smallest overlap); spur by a small-signal search with one settled correction and one driven record; the review runs as make targets. Settled records end at 1.0 us (the first cut's 400 ns failed the remainder guard). | CI's wall time (README) | See the README's CI figure; not met (listed: ci-time). Since commit a4932b6 the settled points come from the balance and CI's cost is counted and printed by bench (TR-2's row). |
| FC-5 the swing's mismatch sigma 3.2% | Not resized yet (listed: mismatch-sizing). | run bench, 10 seeded samples at tt (CI, startup_mismatch row) | CI run of c5ba1f2 (extracted, the corrected netlists), 10 samples at tt: swing_dev_pct -2.14 to +7.37% (mean +1.93%, sigma 2.92%) against +2.02% nominal; start-up 24.3 to 54.0 ns. Three sigma below ss -25 C's -7.10% is -15.9%, outside the swing row: listed (mismatch-sizing), the resize still to do. |
| FC-6 leakage against a slow loop | The preset's pass device is a series pair with its middle held at VSS, MOFF 0.5u/2u, off switches at negative VGS or in series pairs; no switch on G that a low-impedance side could replace. | scratch .op of the tail and ota at ff 125 C 1.32 V with an ammeter on each device | Scratch DC .op of the tail alone (17fbc51's cells) with VG held: 5.9 nA into G at ff 125 C 1.32 V with G at 0.69 V (the run bench's settled VG there), 2.6 nA at ss 125 C, 0.6 nA at tt 25 C; of it about 6 nA at ff is the tail device's gate current (removing MT in the same deck). 10 nA allowed: met. The 10 us settling record (`make settle`, records document, schematics of 1c80116): the frequency holds within 0.1% from 1 to 10 us at ss 125 C 1.08 V and ff 125 C 1.32 V. |
| FC-7 the AC-coupled varactor's bias settles in microseconds | While FAST is high, PMOS switches tie the varactor's gates to vbias through 10 kohm; they open with the handover. The guard refuses a record whose frequency drifts more than 0.02% per 100 ns. | guard tests (a 5 MHz/us sweep fails, both signs); every guarded record in CI | signoff run of 9822212 on the working tree (reltol 1e-3): the spur's undriven record refused at ss -25 C and tt 125 C (-0.0202 to -0.0217% per 100 ns) and pn's held runs at ff: the simulator's charge error on the floating gates, not the circuit (design failures 36). With reltol 1e-4 and trtol 200, CI run of 9b0b988: no record refused for frequency drift (tune, pn and spur at all their points). |
| FC-8 settled over 100 ns against a loop of several us | Every settled figure in CI is the slow phase's equilibrium by construction: records of 180 ns with the tail gate held (a measurement fixture) at the gate where the oscillating circuit's VPK - VSET meets the slow ota's DC requirement (diatank.loopgain.balance: a Newton step, then secants; the varactor gates started at vbias's level). The run bench's closed-loop record ends 80 ns after FAST and is read for start-up and the handover only (the guard without its settled tests). | the balance against 5 us closed-loop records, extrapolated with the slow phase's own time constant (records document); every bench's settled figures (CI); the run bench's slow_drift_pct | 5 us records on the drawn blocks (scratch, 2026-12-26): the balance lies within 0.05% of the extrapolated equilibrium at tt 25 C and ff 125 C (time constants 7.9 and 9.3 us), where the 1.0 us record, CI's figure before, lay 0.41% and 0.84% above it. CI run of c5ba1f2: the slow phase's remaining move after the closed-loop record, -0.75 to +0.22% over the nine corner points. |
| FC-9 the tuning aim and KVCO window | KVCO is budgeted in the band that holds 2.44 GHz; the tune bench prints KVCO of every band. | tune bench (CI): kvco_mhz_per_v | CI run of c5ba1f2 (extracted, the corrected netlists): 168.2 to 230.5 MHz/V in the band holding 2.44 GHz over the six points, 184.2 at ss 125 C 1.32 V (300 allowed). |
| FC-10 a single frequency offset hides a band gap | The tune economy takes each VTUNE end's large-signal offset as a capacitance through L(T) and checks its smallest predicted overlap by a transient (check_err_mhz). | tune bench (CI); `make tune` (16 transients) against it | CI run of c5ba1f2: the check transient at the smallest overlap within -7.1 to +2.4 MHz of the prediction over the six points (worst ff -25 C), +1.6 MHz at ss 125 C 1.32 V. `make tune` (16 transients) against the economy at tt 25 C (records document, schematics of 1c80116): within 1.8 MHz at every end, against a smallest overlap of 55.7 MHz. At ss 125 C 1.08 V (the same record against the CI run of 9b0b988's economy): within 4.6 MHz, against a smallest overlap of 38.4 MHz. FC-10 asks under a quarter: met at both. |

## Third reading (TR-1 to TR-7): the rows built so far

| finding | what the design does | shown by | latest result |
|---|---|---|---|
| TR-2 CI takes 85 min and a later machine may have 2 cores | Settled figures from short held-gate records at the slow phase's DC balance (FC-8's row); the run bench's closed-loop record ends 80 ns after FAST, and mismatch samples take no balance; pn steps in VTUNE by one KVCO record, pm's slow-phase tones over 100 ns, tune's check point by one held record, spur by one driven held record a point at 7.5 ps (its floor; design failures 55); each bench prints tran_us, cpu_s and ngspice_runs, and `make test` sums them against the architecture's budget. | `make test` in CI: the cost report by bench, and CI's wall time | CI run of c5ba1f2 (extracted, the corrected netlists): run 10.67 us of transient (budget 9), pn 6.48 (5), tune 6.66 (6; 7 points), pm 5.76 (5), spur 14.24 (10), model 3.06 (5): 46.87 us against 40, 29,430 CPU-s with the logic bench's block simulations; the whole VCO's spec check 3862 s on 8 cores, .ci/run 5041 s (CI run of 86e40a7, the same circuit: 3240 s and 4097 s); over 120 min on 2 cores. Not met; listed (ci-time). |


## Found after landing (one row an issue)

| finding | what the design does | shown by | latest result |
|---|---|---|---|
| Reduced netlists were not the drawn circuit (issue 19) | Fingers as m single fingers; chains keep end segments at tank nets; fixed pair 16.1 um. | tests/test_reduce_sim.py; tune bench (CI) | CI run of c5ba1f2: cover_high 2.616 GHz (2.621 at 1.32 V). |
| EN tied to VDD fails start-up while VDD ramps (issue 20) | The datasheet's EN row: hold EN low until VDD has settled; the startup row: from an EN edge with VDD settled. | documents only | not rerun; the issue's runs |
