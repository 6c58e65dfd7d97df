# diatank

diatank is a 2.4 GHz differential LC VCO hard IP for radio transceivers on IHP SG13G2, built
from sg13_lv devices for a 1.08 to 1.32 V supply and -25 to 125 C. Its tank coil is a lumped
macro model outside the drawn core that follows temperature and carries the coil's substrate
network, and every bench simulates the VCO with it. A tail-current amplitude loop (peak detector,
replica and five-transistor OTA into the PMOS tail) holds the swing and the start-up margin as the
coil's series resistance rises from 1.20 ohm at 25 C to 2.10 ohm at 125 C.

This is the first cut: every analog block is transistors (xschem schematics), the whole VCO runs
at every corner in ngspice, and the rows that are not met yet are listed, with their figures, in
signoff/pending. No block is drawn yet; the behavioural model, the band search logic and its flow
come later.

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

## Status of this branch (second cut, not landed)

This branch holds the second cut of the corner work: the varactor AC-coupled with a quiet bias
and a FAST path, a two-core ota whose slow core sets a 12 to 33 kHz slow phase, a preset that
follows the settled current over temperature, the guard's FC-7 and FC-8 refusals, and the tune
and spur economies. Since its first CI run (of 594d2cf: 6933 s, SIGNOFF FAIL) the handover is
mended (design failures 35: the fast pair's gates on transmission gates, the fast mirror on its
own diode), the guard fits its drift lines over 300 ns, and settled records end at 1.0 us.

`signoff run signoff/diatank.toml` on the working tree at 9822212 (2026-12-26, not a clean
clone, with record runs niced beside it) took 4717 s in the spec check and 326 s in the fault
check, and ended SIGNOFF FAIL. Met there: run_tt, run_corners, startup, startup_mismatch, swing
(-6.81 to +10.25%), power (4.50 mW at tt), cover_low (1.932 to 2.217 GHz) and cover_high (2.655
to 3.020 GHz) at all six points, pm at all six (60.7 to 81.3 deg); pn -112.4 to -119.2 dBc/Hz at
tt and ss (within -110); spur at four 45 um points (-60.5 to -61.8 dBc). Refused: spur at ss
-25 C and tt 125 C and pn at ff -25 C and ff 125 C, each by a drifting varactor gate, which
turned out to be the simulator's charge error at reltol 1e-3 (design failures 36; pending:
sim-accuracy). The spur row was met on the first cut, so this branch does not land until it is
met at all six points again. The figures below are the first cut's.

## Results

Figures from `signoff run signoff/diatank.toml` in CI, on a clean clone of commit 906f840
(2026-12-25, 8 cores), on the schematic: the six leaves netlisted by xschem with the kit's
junction areas and estimated wire loads (no layout yet), with the coil's temperature-dependent
macro model. A row's worst point is taken over the corners (tt 1.20 V; ss 1.08 V with wcs
passives; ff 1.32 V with bcs passives) and, where the row asks, -25 and 125 C; the mismatch row
runs 10 seeded samples at tt. Status is signoff's. Phase noise is a Leeson-form estimate from
.ac and .noise at the settled bias, not a simulated phase noise.

| row (bench) | limit | worst (where) | range over the points | status |
|---|---|---|---|---|
| run_tt: settled swing against 0.9 V, typical (run) | -15 to 15 % | +0.97 % (tt) | | met |
| run_corners: the same, every corner (run) | -15 to 15 % | -9.34 % (ss) | -9.34 to +8.05 % | met |
| startup: to within 10% of final swing (run) | at most 200 ns | 135.7 ns (ss, 125 C) | 23.7 to 135.7 ns | met |
| startup_mismatch (run, 10 samples) | at most 200 ns | 26.8 ns (tt, sample 3) | 24.0 to 26.8 ns | met |
| swing: -25 to 125 C (run) | -15 to 15 % | -9.34 % (ss, -25 C) | -9.34 to +8.73 % | met |
| power (run) | at most 10 mW | 3.99 mW (tt) | | met |
| cover_low (tune) | at most 2.30 GHz | none: ss, 125 C refused by the guard | 1.866 to 2.054 GHz at the other five points | not measured, listed |
| cover_high (tune) | at least 2.60 GHz | none: ss, 125 C refused by the guard | 2.806 to 3.075 GHz at the other five points | not measured, listed |
| pn: at 1 MHz from 2.44 GHz, estimate (pn) | at most -110 dBc/Hz | -81.4 (tt, 125 C) | -95.5 to -81.4 | missed, listed |
| pn_stretch (pn) | at most -117 dBc/Hz | -81.4 (tt, 125 C) | | missed (stretch, gates nothing) |
| spur: 45 um, at 2.60 GHz (spur) | at most -55 dBc | -57.6 (ss, 125 C) | -62.2 to -57.6 | met |
| spur_stretch: 95 um (spur) | at most -65 dBc | -60.1 (ss, 125 C) | -64.8 to -60.1 | missed (stretch, gates nothing) |
| pm: amplitude-loop phase margin (pm) | at least 55 deg | 85.2 deg (ss, -25 C) | 85.2 to 89.9 deg | met |
| model_match, logic_bench, logic_reset, flow_* | | not built yet | | listed |

At typical (run bench, tt, 25 C, 1.20 V, band 4, VTUNE 0.6 V; same CI run): start-up 24.9 ns,
swing 0.909 V, 2.417 GHz, 3.99 mW, buffer output 0.346 V peak into its next stage. The phase-noise
estimate is set by the amplitude loop's own noise (the loop term; the tank term is -123.7 to
-128.6 dBc/Hz): the loop's slow phase is not slow enough yet (Design failures, entry 13).

CI's wall time on 8 cores (design review DR-12): 70 min 6 s (4206 s), the run of .ci/run on a clean clone of commit 906f840 with an empty HOME, 2026-12-25 15:31 to 16:41 UTC (the one before it, of fae5e93, took 68 min 9 s). That clone had no shared folder beside it,
so signoff's lock comparison had nothing to compare (N/A); in the fae5e93 run, with it, the lock
check passed. The review asks for under 60 minutes;
that is not met yet and stands on the pending list.

## Set up and run

On a machine with the tools below (the kit in $PDK_ROOT, default /opt/pdk):

    make          # netlists the cells and runs the whole VCO at typical; prints each figure and its source
    make test     # what CI runs: the Python tests, then `signoff run` on each configuration in signoff/

One bench at one point: `make startup CORNER=ss TEMP=125 VDD=1.08`, `make tune BAND=0..7`,
`make pn`, `make spur DIST=45`. The design review's own runs, which no row reads and CI leaves
out: `make pm-check` (DR-3), `make pm-cross` (DR-2), `make tail-max` (DR-8) and
`make core-width` (DR-6). `make extract` and `make model` say that they arrive with the layout
and the model. `.ci/run` installs what the tests use and runs `make test`. A `make tune` over a
subset of the bands prints the per-band figures and exits 1, since signoff can't measure the
coverage rows from a subset.

Tools: ngspice 45 (with the kit's OSDI models), xschem, the IHP SG13G2 kit, Python 3 with NumPy
and pytest, GNU make, and `signoff`, the project's sign-off command (read `signoff help`). Only
signoff's last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## Layout of the repository

cells/ (xschem leaves; cells/rf_cells.py types out core, band and buffer), netlist/ (top cell,
coil, neighbour, next stage), benches/ (plain decks and the bench fixture), diatank/ (the Python
measurement package: deck runner, waveform helpers and validity guard, Leeson arithmetic;
start-up, spectrum; one entry per command bench), signoff/ (configuration, locked limits,
pending list), tests/ (pytest; cases the project writes in tests/cases/), doc/ (the one
documents folder: review table, design failures, crossings, the record of the plan's second review). build/
is generated and never committed.
