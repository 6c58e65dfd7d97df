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

## Results

RESULTS_TABLE

## Set up and run

On a machine with the tools below (the kit in $PDK_ROOT, default /opt/pdk):

    make          # netlists the cells and runs the whole VCO at typical; prints each figure and its source
    make test     # what CI runs: the Python tests, then `signoff run` on each configuration in signoff/

One bench at one point: `make startup CORNER=ss TEMP=125 VDD=1.08`, `make tune BAND=0..7`,
`make pn`, `make spur DIST=45`. `make extract` and `make model` say that they arrive with the
layout and the model. `.ci/run` installs what the tests use and runs `make test`.

Tools: ngspice 45 (with the kit's OSDI models), xschem, the IHP SG13G2 kit, Python 3 with NumPy
and pytest, GNU make, and `signoff`, the project's sign-off command (read `signoff help`). Only
signoff's last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## Layout of the repository

cells/ (xschem leaves; cells/rf_cells.py types out core, band and buffer), netlist/ (top cell,
coil, neighbour, next stage), benches/ (plain decks and the bench fixture), diatank/ (the Python
measurement package: deck runner, waveform helpers and validity guard, Leeson arithmetic;
start-up, spectrum; one entry per command bench), signoff/ (configuration, locked limits,
pending list), tests/ (pytest; cases the project writes in tests/cases/), docs/ (review table,
design failures). build/ is generated and never committed.
