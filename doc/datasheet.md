# diatank: 2.4 GHz differential LC VCO, IHP SG13G2 (datasheet)

diatank is a hard IP for a radio transceiver's synthesiser: a differential LC VCO from 2.30 to
2.60 GHz (with margin at every corner) on IHP SG13G2's sg13_lv devices. An NMOS cross-coupled
pair drives a tank of an external spiral coil (a lumped macro model with its temperature law and
its substrate network, outside the drawn core), a 3-bit binary bank of cap_cmim units and an
AC-coupled MOS varactor. A tail-current amplitude loop (peak detector with a replica, a
five-transistor OTA into the PMOS tail, a FAST phase for start-up and a slow phase for noise)
holds the swing and the start-up margin as the coil's series resistance rises from 1.20 ohm at
25 C to 2.10 ohm at 125 C. A source-follower buffer drives the next stage. The band search logic
(rtl/band_search.sv) picks the band code for a target frequency with VTUNE held mid.

Every figure below names its run and its source: "extracted" (core, band and tail as Magic's
extraction of their drawn layouts, pkdet, ota and buffer as their schematics), "schematic", or
"model" (the behavioural Verilog-A map, model/diatank.va). Phase noise is an ESTIMATE in Leeson
form from .ac and .noise at the settled bias: ngspice has no periodic noise analysis.

## Ports

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is the substrate and guard ring |
| EN | in | 1.2 V CMOS. Low: tail, ota, pkdet, buffer and the varactor's bias network off. Hold EN low until VDD has settled within 1.08 to 1.32 V. With EN high while VDD ramps (EN tied to VDD), the oscillator fails to start within 200 ns. |
| BAND2..0 | in | 1.2 V CMOS binary band code; 0 is the highest frequency |
| VTUNE | in | 0.2 V to VDD - 0.2 V (a charge pump's range); the frequency rises with it |
| IREF | in | 20 uA into the IP from the chip's bias (below) |
| OUTP, OUTN | out | buffer outputs into the next stage |
| TP, TN, CT | to coil | tank nodes and the coil's centre tap (the tail current flows in at CT) |

The coil is the subcircuit `coil` (P N CT SP SN SUB; netlist/coil.spice), instanced beside
`diatank` (netlist/diatank.spice) in every bench, never inside a drawn cell. The band search,
`band_search` (rtl/band_search.sv), has clk (40 MHz reference), rst_n, start, vco_div (the VCO
divided by 32), target[15:0] (the count of vco_div edges in a 32 us window: the target in MHz),
band[2:0], hold_mid (VTUNE held mid while it searches), busy and done.

## Operating conditions

| condition | range | as the benches model it |
|---|---|---|
| supply | 1.08 to 1.32 V | tt 1.20 V, ss 1.08 V, ff 1.32 V |
| temperature | -25 to 125 C | every row that moves with temperature at both ends, every corner |
| process | sg13_lv tt, ss, ff | ss with the kit's wcs passives, ff with bcs |
| IREF | 20 uA | the chip's bandgap voltage over an rppd resistor: 20 uA x 260 / rsh_rppd, divided by rppd's own temperature factor 1 + 170e-6 (T - 27) + 0.4e-6 (T - 27)^2 (benches/fixture.spice) |
| EN, BAND | 1.2 V CMOS | from 100 ohm with 100 ps edges |
| VTUNE | 0.2 V to VDD - 0.2 V | from 100 ohm with 10 pF at the pin |
| load | the next stage | netlist/nextstage.spice on OUTP, OUTN |
| coil | Qmax 23.6 | the macro model's -25, 0, 25 and 200 C sets (specification, "The coil's source data") |

## Results

From `signoff run signoff/diatank.toml` in the CI run of c5ba1f2 (.ci/run on a clean clone of
that commit with an empty HOME, 2026-12-27, 8 cores), the same table as the README's. Corners: tt
1.20 V; ss 1.08 V with wcs passives; ff 1.32 V with bcs passives; rows that move with temperature
at -25 and 125 C at every corner. Every settled figure is the slow phase's equilibrium (short
records with the tail gate held at the gate where the slow ota balances; the records document
checks it against 5 us closed-loop records).

| row (bench) | limit | worst (where) | range over the points | source | status |
|---|---|---|---|---|---|
| run_tt: settled swing against 0.9 V, typical (run) | -15 to 15 % | +2.02 % (tt) | | extracted (3 blocks) | met |
| run_corners: the same, every corner (run) | -15 to 15 % | +7.37 % (ff) | -7.10 to +7.37 % | extracted (3 blocks) | met |
| startup: to within 10% of final swing, from an EN edge with VDD settled (run) | at most 200 ns | 142.5 ns (ss, 125 C) | 23.4 to 142.5 ns | extracted (3 blocks) | met |
| startup_mismatch (run, 10 samples) | at most 200 ns | 54.0 ns (tt) | 24.3 to 54.0 ns | extracted (3 blocks) | met |
| swing: -25 to 125 C (run) | -15 to 15 % | +8.74 % (ff, -25 C) | -7.10 to +8.74 % | extracted (3 blocks) | met |
| power (run) | at most 10 mW | 4.34 mW (tt) | | extracted (3 blocks) | met |
| cover_low (tune) | at most 2.30 GHz | 2.274 GHz (ff, -25 C) | 1.986 to 2.274 GHz | extracted (3 blocks) | met |
| cover_high (tune) | at least 2.60 GHz | 2.616 GHz (ss, 125 C) | 2.616 to 2.954 GHz | extracted (3 blocks) | met |
| cover_high_ss_1v32: the same at ss, 1.32 V, 125 C (tune; the project's own row) | at least 2.60 GHz | 2.621 GHz | | extracted (3 blocks) | met |
| pn: at 1 MHz from 2.44 GHz, estimate (pn) | at most -110 dBc/Hz | -112.4 (ss, 125 C) | -117.3 to -112.4 | extracted (3 blocks) | met |
| pn_stretch (pn) | at most -117 dBc/Hz | -112.4 (ss, 125 C) | | extracted (3 blocks) | missed (stretch, gates nothing) |
| spur: 45 um, at 2.60 GHz (spur) | at most -55 dBc | -62.08 dBc (tt, 125 C) | -64.62 to -62.08 dBc | extracted (3 blocks) | met |
| spur_stretch: 95 um (spur) | at most -65 dBc | -64.60 dBc (tt, 125 C) | -67.28 to -64.60 dBc | extracted (3 blocks) | missed at tt 125 C and ff 125 C (-64.62; stretch, gates nothing) |
| pm: amplitude-loop phase margin (pm) | at least 55 deg | 60.2 deg (ss, -25 C) | 60.2 to 80.7 deg | extracted (3 blocks) | met |
| model_match: model against transistors, worst of 8 codes (model) | at most 1.5 % | 0.27 % (tt; the model above the transistors at every code) | +0.07 to +0.27 % | model against extracted (3 blocks) | met |
| logic_bench: band search around the model (logic) | 0 failures | 0 | 93 searches: 2.30 to 2.60 GHz every 10 MHz at -25, 25, 125 C | RTL in Icarus, model's map | met |
| logic_reset: unknown outputs after reset (logic) | 0 | 0 | | RTL in Icarus | met |
| flow_slack_slow / flow_slack_fast (flow) | at least 0 ns | 0.072 ns (fast, hold) | slow 0.238 ns | routed (ORFS, ihp-sg13g2, 5% derate) | met |
| flow_violations (flow) | 0 | 0 | | routed | met |

At typical (tt, 25 C, 1.20 V, band 4, VTUNE 0.6 V; the run bench, same CI run): 2.4025 GHz,
swing 0.918 V differential peak (+2.02% against 0.9 V), 4.34 mW from the supply, start-up 24.5 ns
from EN. Over the corners: KVCO 168 to 231 MHz/V in the band that holds 2.44 GHz (tune bench),
adjacent bands overlapping by 2.15% at least (ss, 125 C); the slow phase of the amplitude loop
crosses at 12.9 to 41.6 kHz, the fast phase at 1.16 to 3.52 MHz. The phase-noise estimate's terms
at its worst point (ss, 125 C): tank -123.7, control -113.0, am -125.9, loop -134.8 dBc/Hz; the
oscillator's figure of merit is not yet printed (issue of the pn estimate's reform). The
behavioural model against the transistors at tt (model bench, all eight codes, VTUNE 0.6 V):
frequency within +0.07 to +0.27%, swing within +1.8%, tail current within +7.9% (band 0; bands 2
to 7 within 0.4% and 2.1%).


## Curves

Made by doc/plots.py (`make datasheet-plots RUN=...`) from the run named in each title.

| curve | file | from |
|---|---|---|
| tuning per band, model lines at tt 25 C with the tune bench's transistor band ends at tt -25 and 125 C as dots | datasheet_tuning.png | the model bench's curves (source: model); the tune bench (source: extracted) |
| the phase-noise estimate against offset at the six pn points, with the four terms at the worst point | datasheet_pn.png | the pn bench's pn_offsets.txt (an ESTIMATE) |
| the settled swing against temperature per corner | datasheet_swing.png | the run bench's corner points |
| start-up from EN at tt 25 C 1.20 V | datasheet_startup.png | the run bench's closed-loop record |
| the spur against the neighbour's spacing (45 and 95 um) at each corner and temperature | datasheet_spur.png | the spur bench |
| the drawn core | layout_core.png | `make plots` from layout/core.tcl's GDS |

![tuning](datasheet_tuning.png)
![phase noise](datasheet_pn.png)
![swing](datasheet_swing.png)
![start-up](datasheet_startup.png)
![spur](datasheet_spur.png)
![core](layout_core.png)

## What this datasheet does not show

The open items stand on the project's list of open items (signoff/pending), which CI prints. In
short: CI takes longer than the specification's 30 minutes on 8 cores; the pn estimate's control,
am and loop terms miss their own budgets at some points, and the estimate's control path and its
point for 2.44 GHz are to be reformed (the third reading of the design, TR-1 and TR-6); the
crossings of devices, supply and passives have run only the run bench; the detector's followers
and replica are not yet sized for matching; the EN-low supply current is 3.4 uA at ff 125 C (`make en-off`, design failures 48)
against the architecture's budget of 1 uA; the band search's count crossing is untimed in its
flow; pkdet, ota and buffer are not drawn (their rows come from schematics). The 95 um spur
stretch row misses at tt 125 C and ff 125 C (-64.60 and -64.62 against -65 dBc) and the pn
stretch row at five of the six points (all but ff -25 C); stretch rows gate nothing.
