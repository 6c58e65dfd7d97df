# diatank

diatank is a 2.4 GHz differential LC VCO hard IP for radio transceivers on IHP SG13G2, built
from sg13_lv devices for a 1.08 to 1.32 V supply and -25 to 125 C. Its tank coil is a lumped
macro model outside the drawn core that follows temperature and carries the coil's substrate
network, and every bench simulates the VCO with it. A tail-current amplitude loop (peak detector,
replica and five-transistor OTA into the PMOS tail) holds the swing and the start-up margin as the
coil's series resistance rises from 1.20 ohm at 25 C to 2.10 ohm at 125 C.

This is the second cut with its first layout: every analog block is transistors (xschem
schematics), core, band and tail are drawn (one Magic Tcl script each in layout/, DRC-clean in
the kit's KLayout deck and LVS-matched), and the whole VCO runs at every corner in ngspice on the
drawn blocks' extracted netlists and the other leaves' schematics. The rows that are not met yet
are listed, with their figures, in signoff/pending. Against the first cut, the varactor is
AC-coupled with its gates on a quiet bias that a FAST path ties them to while the swing builds,
the amplitude loop hands over from a fast ota core to a slow one (a 13 to 43 kHz slow phase)
without kicking its integrator, the tail's preset follows the settled current over temperature,
and the validity guard refuses records whose frequency drifts or whose swing still has more than
1% to go. Every settled figure comes from the slow phase's equilibrium by construction: short
records with the tail gate held (a measurement fixture) at the gate level where the slow ota
balances (diatank.loopgain.balance), which the closed loop itself reaches only after 20 to 30 us
(records document). The behavioural model (model/diatank.va, a static Verilog-A map compiled by
OpenVAF) takes its parameters from block simulations that its bench runs at the same corner in
the same run, and is compared with the whole transistor circuit at all eight band codes. The band
search (rtl/band_search.sv, SystemVerilog) picks the band code with VTUNE held mid; its Icarus
bench runs it around the model's band map, and one short script takes it through the kit's stock
OpenROAD flow (flow/run.sh). The datasheet is doc/datasheet.md.

## Block diagram

```
 VDD ───────────────┬───────────────────────────────────────────────┐
             ┌──────┴───────┐  VG  ┌──────┐ VPK  ┌──────────┐         │
 EN ────────►│ tail: PMOS,  │◄─────┤ ota  │◄─────┤ pkdet +  │◄── TP, TN
             │ preset, FAST │      │ (5T) │◄─────┤ replica  │         │
             │ timer, filter│      └──┬───┘ VSET └──────────┘         │
             └──────┬───────┘         │ VBN (IREF's diode) to all ┌───┴────┐
               CT   │                 │                 TP, TN ──►│ buffer │──► OUTP, OUTN
             ┌──────┴───────┐                                     │  (SF)  │   (next stage)
             │ coil model   │ TP, TN ◄── core (NMOS cross-coupled) └────────┘
             │ (not drawn)  │ TP, TN ◄── band (3-bit cap_cmim bank + MOS varactor) ◄── BAND2..0, VTUNE
             └──────────────┘ SP, SN: the coil's substrate nodes (neighbour, guard ring: spur bench)
```

Top cell `diatank` (netlist/diatank.spice, hand-written SPICE above the six xschem leaves in
cells/): VDD VSS EN BAND2 BAND1 BAND0 VTUNE IREF OUTP OUTN TP TN CT.

## Results

Figures from `signoff run signoff/diatank.toml` in CI: the run of .ci/run on a clean clone of
commit c5ba1f2 with an empty HOME (2026-12-27, 8 cores; "the CI run of c5ba1f2" below). Source:
core, band and tail as Magic's extraction of their drawn layouts (capacitance only,
device-reduced by layout/reduce.py, whose tank resonates within 0.1% of the extraction's), pkdet,
ota and buffer as their xschem schematics with the kit's junction areas and estimated wire loads,
with the coil's temperature-dependent macro model. A row's worst point is taken over the corners (tt 1.20 V; ss 1.08 V with wcs passives; ff 1.32 V
with bcs passives) and, where the row asks, -25 and 125 C; the mismatch row runs 10 seeded
samples at tt. Status is signoff's; its own table says "met on the schematic" for every row
because pkdet, ota and buffer are not drawn, though the benches' cell files hold the three drawn
blocks' extractions. Every settled figure is the slow phase's equilibrium, from short records
with the tail gate held at the gate where the slow ota balances (diatank.loopgain.balance;
checked against 5 us closed-loop records in the records document: within 0.05% of their
extrapolated equilibrium). Phase noise is a Leeson-form estimate from .ac and .noise at that
bias, not a simulated phase noise. The datasheet (doc/datasheet.md) has the same table with its
curves.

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

Each drawn block's own row, from its own configuration on its extracted netlist (the same CI
run): SIGNOFF PASS for core, band and tail, DRC zero and LVS matched, and layout/rules.py finds no
LU.b or wide-metal spacing violation in the three drawn blocks. The planted faults (each a patch on
a copy, caught by a row): the detector's replica at its mean current and the slow ota's mirror at
its pair's length (caught by run_tt at +17.32% and +15.96%), the core's guard ring without
contacts (the core's configuration), and the band search's last comparison reversed (logic_bench,
10 failures); the band search
turned into a plain binary search is not caught on the model's map (listed; design failures 57).

At typical (run bench, tt, 25 C, 1.20 V, band 4, VTUNE 0.6 V; same CI run): start-up 24.5 ns,
swing +2.02% (0.918 V), 2.4025 GHz, 4.34 mW; FAST lasts 286 ns and its end moves the swing by
+0.10%, and the slow phase would move it -0.36% more from the closed-loop record's end (80 ns
after FAST) to its balance. Over the nine corner points FAST lasts 230 to 358 ns and its end moves
the swing by +0.003 to +0.22% (2% allowed); the slow phase's remaining move is -0.75 to +0.22%;
the preset is -15.4 to +24.9% from the settled tail current (DR-1: 30%). The mismatch samples
(their settled figures from the closed-loop record's end, 80 ns after FAST: the balance is left
out, since the sample row judges start-up alone): swing -2.14 to +7.37% (mean +1.93%, sigma
2.92%), start-up 24.3 to 54.0 ns. KVCO in the band that holds 2.44 GHz: 168 to 231 MHz/V (tune
bench; 300 allowed). The tune bench's smallest band overlap is 2.15% (ss, 125 C; 2.51% at ss
125 C 1.32 V). The pn terms at its worst point (ss, 125 C): tank -123.7, control -113.0, am
-125.9, loop -134.8 dBc/Hz; the control term misses its budget of -124 at five of the six points
(all but ff -25 C), the am term at tt 125 C and both ff points, and the loop term at ff -25 C
(listed: pn-terms); df/dA -61.5 to -163.3 MHz/V (listed: am-pm-budget); the slow phase crosses
at 12.9 to 41.6 kHz (50 allowed). The pm bench's fast phase crosses at 1.16 to 3.52 MHz. The
spur bench's driven record runs at 7.5 ps (design failures 55): the tone 19.46 to 20.26 MHz off
the carrier, floors -115.7 to -90.9 dBc away from the sidebands.

What CI's whole-VCO benches cost (diatank.cost in `make test`, the CI run of c5ba1f2), in
microseconds of whole-VCO transient at the 10 ps step (a 7.5 ps record counts 10/7.5 times)
against the architecture's budget ("After the corners and the layout"), with their CPU-s: run
10.67 (budget 9; 19 points, two of them repeats that signoff runs for rows with and without their
temperatures) 5524 CPU-s, pn 6.48 (5) 3566, tune 6.66 (6; 7 points with the project's row at ss
1.32 V) 3478, pm 5.76 (5) 3110, spur 14.24 (10) 6763, model 3.06 (5) 3048; in all 46.87 us and
29,430 CPU-s against 40. The logic bench ran no whole-VCO transient but spent 3941 CPU-s on the
model's block simulations for its band map (at three temperatures); the flow prints no cost
line. On this machine one microsecond of the benches' transient cost about 475 to 550 CPU-s
under CI's load. The whole VCO's spec check took 3862 s on 8 cores, and the whole of
.ci/run 5041 s (84.0 min, exit 0; SIGNOFF OPEN for the whole VCO with only listed items open,
PASS for core, band and tail). The CI run of 86e40a7 (the same circuit; documents and one test
after c5ba1f2) read every figure above alike and took 4097 s (68.3 min, exit 0; spec check 3240 s;
24,641 CPU-s by the cost report, the same microseconds; the same verdicts): the CPU-s of one
microsecond vary with the machine. The CI run of e8fd88c, before the netlists were corrected,
took 4963 s. Against the specification's aim of 30 minutes on 8 cores, and over 120 min on a 2-core
machine: not met, listed (ci-time).

## Set up and run

On a machine with the tools below (the kit in $PDK_ROOT, default /opt/pdk):

    make          # netlists the cells and runs the whole VCO at typical; prints each figure and its source
    make test     # what CI runs: the Python tests, then `signoff run` on each configuration in signoff/,
                  # then what each bench of the whole VCO cost against its budget (diatank.cost)

One bench at one point: `make startup CORNER=ss TEMP=125 VDD=1.08`, `make tune BAND=0..7`,
`make pn`, `make spur DIST=45`. The design review's own runs, which no row reads and CI leaves
out: `make pm-check` (DR-3), `make pm-cross` (DR-2), `make tail-max` (DR-8) and
`make core-width` (DR-6), and `make en-off` (the EN-low supply current at ff 125 C); and the corner work's records: `make crossings` (the run bench at the
four crossings of devices, supply and passives), `make settle` (10 us at the two hot corners),
`make am-pm` (DR-4's tone run), `make spur-floor` and `make tune` (all 16 ends as transients).
`make layout`, `make rules`, `make extract` (each drawn block's own bench at
tt, extracted and schematic) and `make plots` work on the drawn blocks. `make model` prints the
behavioural model's tuning curves (8 bands over VTUNE at -25, 25 and 125 C, source "model"; its
parameters' block simulations take about 19 minutes; the model is a static map, so it serves the
full tuning curves, while `make settle` and `make spur-floor` need the circuit's dynamics and stay
transistor records), `make logic` runs the band search's Icarus
benches around the model's band map, `make flow` takes the band search through the stock OpenROAD
flow (build/flow), and `make datasheet-plots RUN="..."` draws the datasheet's curves from a whole
run's folders (needs matplotlib, which CI does not install: CI draws no plot). `.ci/run` installs what the tests use and runs `make test`. A `make tune` over a
subset of the bands prints the per-band figures and exits 1, since signoff can't measure the
coverage rows from a subset.

Tools: ngspice 45 (with the kit's OSDI models), xschem, Magic, OpenVAF, Icarus Verilog (iverilog,
vvp), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME, default
/opt/orfs/flow), the IHP SG13G2 kit, Python 3 with NumPy, pytest and KLayout's module (klayout),
GNU make, and `signoff`, the project's sign-off command (read `signoff help`). Only
signoff's last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## Layout

| block | drawn as | area | its own row (signoff/BLOCK.toml, extracted) |
|---|---|---|---|
| core | one row of 34 fingers, the pair common-centroid (ABBA x4) with a dummy at each end, TP and TN buses mirrored, P+ guard ring | 21.1 x 8.5 um (178 um2) | core_cap: differential capacitance under 0.15 pF |
| band | seven equal switched units on the tank's axis (each switch between its two MIMs), halves mirrored, the varactor pair mirrored under its coupling MIMs, resistors as straight segments | 117.9 x 328.2 um (38,697 um2) | band_q: switched-capacitor Q over 40 |
| tail | tail and replica interdigitated in one 42-finger row (4:1, the replica's pairs spread evenly), end dummies, the filter beside the row, MIMs over the circuit | 365.0 x 88.0 um (32,123 um2) | tail_i: at least 6 mA at the ota's lowest output |

Areas are signoff's area figures in the CI run of c5ba1f2. The drawings are in doc/ (layout_core.png, layout_band.png, layout_tail.png, made by `make
plots` from the GDS that `make layout` writes). The whole VCO's benches read each drawn block as
Magic's extraction (capacitance only) reduced by layout/reduce.py: the fingers of a transistor as
m copies of one finger, the inner segments of a resistor chain merged (its end segment kept where
the chain meets a net that tunes the tank), and floating conductors eliminated by the star-mesh
transform of their capacitors; on the raw extraction the run deck did not finish in 30 minutes
(design failures 46). The reduction is checked by simulation against the extraction as written
(tests/test_reduce_sim.py: the tank's small-signal resonance within 0.1% at bands 0, 4 and 7). The project's own check of LU.b and the wide-metal spacing rules,
which the kit's deck leaves out as signoff runs it, is layout/rules.py (`make rules`, in CI).

## Layout of the repository

cells/ (xschem leaves; cells/rf_cells.py types out core, band and buffer), netlist/ (top cell,
coil, neighbour, next stage), benches/ (plain decks and the bench fixture), diatank/ (the Python
measurement package: deck runner with its cost ledger, waveform helpers and validity guard,
Leeson arithmetic; the loop's fixtures and the slow phase's balance, start-up, spectrum; one
entry per command bench: run, tune, pn, spur, pm, model, logic; cost.py sums CI's cost by
bench), model/ (the behavioural Verilog-A map), rtl/ (band_search.sv and its two Icarus benches),
flow/ (the OpenROAD flow script, its configuration and constraints), layout/ (one Magic Tcl script a drawn block;
markers.py, rules.py, reduce.py and plot.py), signoff/ (configurations, locked limits, pending
list), tests/ (pytest; cases the project writes in tests/cases/; planted faults in tests/faults/),
doc/ (the one documents folder: the datasheet and plots.py, which draws its curves; review table,
design failures, crossings, records of long runs, layout plots, the record of the plan's second
review). build/ is generated and never committed.
