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
the amplitude loop hands over from a fast ota core to a slow one (a 12 to 33 kHz slow phase)
without kicking its integrator, the tail's preset follows the settled current over temperature,
and the validity guard refuses records whose frequency drifts or whose swing still has more than
1% to go. The behavioural model, the band search logic and its flow come later.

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

Figures from `signoff run signoff/diatank.toml` in CI, the run of .ci/run on a clean clone of
commit 9b0b988 with an empty HOME (2026-12-26, 8 cores), on the schematic: the six leaves
netlisted by xschem with the kit's junction areas and estimated wire loads (no layout yet), with
the coil's temperature-dependent macro model. A row's worst point is taken over the corners (tt
1.20 V; ss 1.08 V with wcs passives; ff 1.32 V with bcs passives) and, where the row asks, -25
and 125 C; the mismatch row runs 10 seeded samples at tt. Status is signoff's. Phase noise is a
Leeson-form estimate from .ac and .noise at the settled bias, not a simulated phase noise.

| row (bench) | limit | worst (where) | range over the points | status |
|---|---|---|---|---|
| run_tt: settled swing against 0.9 V, typical (run) | -15 to 15 % | +3.39 % (tt) | | met |
| run_corners: the same, every corner (run) | -15 to 15 % | +9.26 % (ff) | -6.78 to +9.26 % | met |
| startup: to within 10% of final swing (run) | at most 200 ns | 144.0 ns (ss, -25 C) | 18.9 to 144.0 ns | met |
| startup_mismatch (run, 10 samples) | at most 200 ns | 27.2 ns (tt, sample 6) | 23.3 to 27.2 ns | met |
| swing: -25 to 125 C (run) | -15 to 15 % | +10.21 % (ff, -25 C) | -6.78 to +10.21 % | met |
| power (run) | at most 10 mW | 4.52 mW (tt) | | met |
| cover_low (tune) | at most 2.30 GHz | 2.217 GHz (ff, -25 C) | 1.932 to 2.217 GHz | met |
| cover_high (tune) | at least 2.60 GHz | 2.655 GHz (ss, 125 C) | 2.655 to 3.020 GHz | met |
| pn: at 1 MHz from 2.44 GHz, estimate (pn) | at most -110 dBc/Hz | -112.4 (ss, 125 C) | -119.4 to -112.4 | met |
| pn_stretch (pn) | at most -117 dBc/Hz | -112.4 (ss, 125 C) | | missed (stretch, gates nothing) |
| spur: 45 um, at 2.60 GHz (spur) | at most -55 dBc | -60.7 dBc (ss, 125 C) | -62.9 to -60.7 dBc | met |
| spur_stretch: 95 um (spur) | at most -65 dBc | -63.2 dBc (ss, 125 C) | -65.6 to -63.2 dBc | missed (stretch, gates nothing) |
| pm: amplitude-loop phase margin (pm) | at least 55 deg | 60.7 deg (ss, -25 C) | 60.7 to 81.3 deg | met |
| model_match, logic_bench, logic_reset, flow_* | | not built yet | | listed |

At typical (run bench, tt, 25 C, 1.20 V, band 4, VTUNE 0.6 V; same CI run): start-up 24.1 ns,
swing +3.39% (0.930 V), 2.371 GHz, 4.52 mW; FAST lasts 270 ns and its end moves the swing by
+0.38%. Over all 26 run-bench records FAST lasts 218 to 335 ns and its end moves the swing by
+0.34 to +0.61% (2% allowed). The mismatch samples' swing: +1.26 to +8.68% (mean +4.26%, sigma
2.64%). KVCO in the band that holds 2.44 GHz: 171 to 249 MHz/V (300 allowed). The pn terms at
its worst point (ss, 125 C): tank -123.9, control -113.0, am -126.0, loop -134.7 dBc/Hz; the
control term misses its budget of -124 at all three 125 C points and at ss -25 C, the am term at
tt, ff and ss -25 C, and the loop term at ff (listed: pn-terms); df/dA -62 to -188 MHz/V (listed: am-pm-budget); the slow phase crosses at 12.4 to
41.1 kHz (50 allowed).

CI's wall time on 8 cores: 82 min 55 s (4975 s), the run of .ci/run on a clean clone of commit 9b0b988
with an empty HOME, 2026-12-26 03:59 to 05:22 UTC; the spec check took 4630 s and the
fault check 333 s. The specification's aim is 30 minutes: not met, listed (ci-time).

## Set up and run

On a machine with the tools below (the kit in $PDK_ROOT, default /opt/pdk):

    make          # netlists the cells and runs the whole VCO at typical; prints each figure and its source
    make test     # what CI runs: the Python tests, then `signoff run` on each configuration in signoff/

One bench at one point: `make startup CORNER=ss TEMP=125 VDD=1.08`, `make tune BAND=0..7`,
`make pn`, `make spur DIST=45`. The design review's own runs, which no row reads and CI leaves
out: `make pm-check` (DR-3), `make pm-cross` (DR-2), `make tail-max` (DR-8) and
`make core-width` (DR-6); and the corner work's records: `make crossings` (the run bench at the
four crossings of devices, supply and passives), `make settle` (10 us at the two hot corners),
`make am-pm` (DR-4's tone run), `make spur-floor` and `make tune` (all 16 ends as transients).
`make layout`, `make rules`, `make extract` (each drawn block's own bench at
tt, extracted and schematic) and `make plots` work on the drawn blocks; `make model` says that it
arrives with the model. `.ci/run` installs what the tests use and runs `make test`. A `make tune` over a
subset of the bands prints the per-band figures and exits 1, since signoff can't measure the
coverage rows from a subset.

Tools: ngspice 45 (with the kit's OSDI models), xschem, Magic, the IHP SG13G2 kit, Python 3 with
NumPy, pytest and KLayout's module (klayout), GNU make, and `signoff`, the project's sign-off command (read `signoff help`). Only
signoff's last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## Layout

| block | drawn as | area | its own row (signoff/BLOCK.toml, extracted) |
|---|---|---|---|
| core | one row of 34 fingers, the pair common-centroid (ABBA x4) with a dummy at each end, TP and TN buses mirrored, P+ guard ring | 21.1 x 8.5 um (178 um2) | core_cap: differential capacitance under 0.15 pF |
| band | seven equal switched units on the tank's axis (each switch between its two MIMs), halves mirrored, the varactor pair mirrored under its coupling MIMs, resistors as straight segments | 117.9 x 328.2 um (38,697 um2) | band_q: switched-capacitor Q over 40 |
| tail | tail and replica interdigitated in one 42-finger row (4:1, the replica's pairs spread evenly), end dummies, the filter beside the row, MIMs over the circuit | 365.0 x 88.0 um (32,123 um2) | tail_i: at least 6 mA at the ota's lowest output |

The drawings are in doc/ (layout_core.png, layout_band.png, layout_tail.png, made by `make
plots` from the GDS that `make layout` writes). The whole VCO's benches read each drawn block as
Magic's extraction (capacitance only) reduced by layout/reduce.py: the fingers of a transistor and
the segments of a resistor merged back into one device, and floating conductors eliminated by the
star-mesh transform of their capacitors; on the raw extraction the run deck did not finish in 30
minutes (design failures 46). The project's own check of LU.b and the wide-metal spacing rules,
which the kit's deck leaves out as signoff runs it, is layout/rules.py (`make rules`, in CI).

## Layout of the repository

cells/ (xschem leaves; cells/rf_cells.py types out core, band and buffer), netlist/ (top cell,
coil, neighbour, next stage), benches/ (plain decks and the bench fixture), diatank/ (the Python
measurement package: deck runner, waveform helpers and validity guard, Leeson arithmetic;
start-up, spectrum; one entry per command bench), layout/ (one Magic Tcl script a drawn block;
markers.py, rules.py, reduce.py and plot.py), signoff/ (configurations, locked limits, pending
list), tests/ (pytest; cases the project writes in tests/cases/; planted faults in tests/faults/),
doc/ (the one documents folder: review table, design failures, crossings, records of long runs,
layout plots, the record of the plan's second review). build/ is generated and never committed.
