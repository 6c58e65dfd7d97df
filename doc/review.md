# Review table

One row for each finding of the design review of the plan (DR-1 to DR-13) and for each case of
the second review of the plan. For each: what the design does about it, the test or run that
shows it, and its latest result with the run that made it. "Not built yet" means the part is on
signoff/pending. Figures come from the schematic (xschem leaves netlisted with the kit's
junction-area computation and estimated cparasitic wire loads), not from a layout.

## First review (DR-1 to DR-13)

| finding | what the design does | shown by | latest result |
|---|---|---|---|
| DR-1 start-up slews from a tail gate at VDD | At EN the tail gate is preset for about 35 ns from a PMOS replica (1/4 of the tail) carrying 39 x IREF, then the loop runs its FAST phase (filter resistor bypassed) for 250 ns. The preset is a flat copy of IREF while the settled current doubles from cold to hot, so no size of it sits within 30% at both ss runs (Design failures, entry 16). | run bench at ss, -25 C and ss, 125 C (CI, the startup row's points): vg_30ns_v, vg_settled_v, itail_30ns_ma, itail_settled_ma, preset_err_pct, t_start_ns | CI run (906f840, the startup row's points): ss -25 C: preset +23.8% (1.88 against 1.52 mA), t_start 47.0 ns; ss 125 C: preset -31.7% (2.16 against 3.17 mA), t_start 135.7 ns. Missed at 125 C by 1.7 points; listed (dr1-preset). |
| DR-2 the pole plan cannot give 55 degrees | Two-phase loop: the fast phase crosses near 3 MHz, the slow phase near 1 MHz. The margin is measured in each phase, not derived from a count of poles. | pm bench at every corner and both temperatures (CI, pm row); `make pm-cross`: ff devices, -25 C, 1.32 V with wcs passives | `make pm-cross` (commit a1198aa, before pm balanced each phase by its own sweep): pm_deg 87.1 (fast 91.8, slow 87.1; fc_fast 3.23 MHz, fc_slow 0.84 MHz). CI run (906f840), pm row: pm_deg 85.2 to 89.9 (worst ss, -25 C); fc_fast 1.1 to 4.2 MHz, fc_slow 0.40 to 1.12 MHz. Met. |
| DR-3 the pm bench read high | pm breaks the loop at the tail gate: H1 (ota, filter and gate load) by .ac in each phase, times the RF path H2 from transient tones (fast) or settled steps (slow); it fails when no measured point brackets the crossing. `pm_check` closes the loop and injects at the ota's VPK input (a gate, so the ratio is exact). | `make pm-check` (tt, 25 C): pm_check_diff_deg, exits 1 beyond 2 degrees | `make pm-check` (commit a1198aa, tt, 25 C): pm_fast_tones_deg 91.39 (broken loop) against pm_fast_inj_deg 92.04 (injection), pm_check_diff_deg 0.65, largest difference at a tone 1.51 degrees. Met (2 degrees). |
| DR-4 loop noise becomes phase noise | Two-speed loop (FAST, then the slow phase). The pn estimate adds the AM-PM term (tail-current noise times df/dI from two settled held-gate runs) and the loop's own noise (second review, case 1). The slow phase crosses near 1 MHz, not at 100 kHz or less (Design failures, entry 13). The 1 MHz tone on VSET is not run; df/dI and df/dG come from settled steps instead. | pn bench (CI, pn row): pn_am_dbc, pn_loop_dbc | CI run (906f840), the six points of the pn row: pn_am_dbc -125.1 to -112.4, pn_loop_dbc -95.5 to -81.4 dBc/Hz (the largest term everywhere); the estimate -95.5 to -81.4 against -110. Not met: the loop term sets the estimate. The tone run on VSET is not built (pending list). |
| DR-5 the varactor's control path adds FM noise | VTUNE drives the varactor's sources and drains directly (its gates are the tank nodes), with no bias resistor; the bench's 100 ohm source and 10 pF are in the pn deck, and the estimate prints their term. | pn bench: pn_vtune_dbc (CI); test_control_path_resistance_times_five_moves_the_term_7_db (the arithmetic: 5x the resistance, +7.0 dB) | CI run (906f840): pn_vtune_dbc -148.3 to -126.9 dBc/Hz (KVCO 46 to 430 MHz/V at the 2.44 GHz points). The test passes. |
| DR-6 the pn bench biased the wrong point | The pn deck holds the tail gate at the run's settled mean, exits non-zero when the .op tail current is more than 5% from the transient's, and takes loaded Q with the core's cross-coupling removed (two core copies, gates AC-grounded). | pn bench: itail_op_ma, itail_tran_ma, q_loaded (CI); test_op_current_against_transient | CI run (906f840): .op tail current 0.7 to 3.8% below the transient's at the six points (within 5%); q_loaded 10.8 to 21.1. `make core-width` at fae5e93 (tt, 25 C): q_loaded 16.84, 16.39 and 15.95 at 0.7, 1 and 1.3 x the pair's width, largest change 2.7% (under 5%): met. The core-width +-30% run is not built (pending list). |
| DR-7 benches could pass on points that never oscillated | Every oscillating deck starts from the fixture's seeded trrandom tank-noise current; one guard (diatank.waves.guard) refuses dead, late, drifting or out-of-window records; tune needs all 16 points. | tests: test_guard_refuses_noise_only, test_guard_refuses_a_dc_offset_without_swing, test_guard_refuses_a_still_growing_envelope, test_missing_point_fails, test_245_in_a_gap_fails; the tune bench in CI | The tests pass. In CI the guard refused tune at ss, 125 C (a drifting envelope; Design failures, entry 18). |
| DR-8 the tail current was budgeted with the wrong formula | Tail MT 320u/0.3u; settled 1.52 to 3.17 mA over the ss runs. | `make tail-max` (ss, 125 C, 1.08 V; tail and ota with VSET - VPK = +0.3 V) | `make tail-max` (run on the working tree before commit a1198aa; the preset that commit changed is off at this DC point): vg_v 0.6 mV, itail_ma 14.1 (at least 6 mA asked). Met. |
| DR-9 VTUNE's top end follows VDD | Band 0 at VTUNE VDD - 0.2 V is the top of the range; the tune bench runs VTUNE to VDD - 0.2 V at each corner's supply. | tune at ss, 125 C (CI); `make tune CORNER=tt VDD=1.08` | `make tune CORNER=tt VDD=1.08` (commit a1198aa): band 0 reaches 2.9605 GHz at VTUNE 0.88 V (2.92 asked): met. ss, 125 C: refused by the guard in the CI run (906f840): the envelope still drifts 1.15% over the last 100 ns (band 2, VTUNE 0.2 V), so cover_high is not measured there (listed); at ss, -25 C, f_high is 2.932 GHz. |
| DR-10 small-signal capacitances misplace the model | Not built: the behavioural model comes later (pending list). | the model bench | Not built yet. |
| DR-11 the spur row has little margin, and f0 moves with the neighbour | A_nom 0.9 V; the spur bench finds band and VTUNE for 2.60 GHz with the neighbour attached and undriven, refuses a floor at -80 dBc or above, then drives the neighbour at f0 + 20 MHz. | spur bench at every corner, both temperatures (CI, spur row): spur_dbc, floor_dbc | CI run (906f840), 45 um: spur_dbc -62.2 to -57.6 dBc (worst ss, 125 C), floor_dbc -112.7 to -92.6 (all below -80), f0 2.591 to 2.613 GHz. Met. 95 um (stretch): -64.8 to -60.1, missed. |
| DR-12 CI time | Tune by the trapezoidal rule at 10 ps (about 30% less time than gear at 5 ps in a scratch run at tt), spur searches at 10 ps; the review runs (pm_check, tail_max, pm-cross) stay out of CI as make targets. | CI's wall time on 8 cores (the README, Results) | 70 min 6 s on 8 cores: .ci/run on a clean clone of 906f840 (the README, Results). Not met: the review asks for under 60 minutes; listed (ci-time). |
| DR-13 IREF lacked rppd's temperature coefficient | The fixture's IREF is 20 uA x 260 / rsh_rppd divided by rppd's own temperature factor, as the chip's bias makes it. | swing row at -25 and 125 C (CI) | CI run (906f840): swing row -9.34 to +8.73% over the six points. Met. |

## Second review (cases found by reading the plan and the specification)

The cases of the second review, and whether each held for the plan, are recorded in the
document "Design review: second reading". In short:

| case | status | shown by | latest result |
|---|---|---|---|
| 1. the pn bench left out the loop's own noise | fixed in the bench; the row is unmet and listed | pn bench (CI): pn_loop_dbc | CI run (906f840): pn_loop_dbc -95.5 to -81.4 dBc/Hz, the largest term at every point; the row is missed and listed |
| 2. the spur bench fixed no carrier frequency | fixed: the bench tunes to 2.60 GHz at every point of the row | spur bench (CI): f0_ghz, spur_dbc | CI run (906f840): f0 2.591 to 2.613 GHz at all six points; spur_dbc worst -57.6 dBc (ss, 125 C): met |
| 3. a plain binary band search can end on a band that can't reach the target | not built yet; the rule stands in the band search's pending row | the band search's bench (to come) | not built yet |
