# Crossings (corner work, item 6)

The run bench (the whole VCO from EN, band 4, VTUNE = VDD / 2; the shortest bench that runs
every block) at the four crossings of devices, supply and passives that the specification's
corners leave out. Run: `make crossings` on a clone of commit 373e9e1 of the second cut
(2026-12-26, the four points at once, schematic, reltol 1e-3: the frequencies carry the
simulator's charge error of design failures 36, about +0.3% at tt). Each row is signoff's printed
figure; "rows" names the specification rows that the run's figures would meet or miss at that
point.

| crossing | t_start | swing | f | power | preset | FAST | handover | rows |
|---|---|---|---|---|---|---|---|---|
| ss devices, -25 C, 1.08 V, typical passives | 106.0 ns | -9.57% | 2.4252 GHz | 2.52 mW | +10.4% | 266.0 ns | +0.72% | all met |
| ff devices, 125 C, 1.08 V, bcs passives | 19.6 ns | +2.97% | 2.3191 GHz | 6.00 mW | +8.7% | 230.6 ns | +0.38% | all met |
| ss devices, -25 C, 1.08 V, bcs passives | 87.4 ns | -13.62% | 2.5304 GHz | 2.34 mW | +49.5% | 216.4 ns | +1.01% | all met; swing 1.4 points inside -15 |
| ff devices, 125 C, 1.32 V, wcs passives | 24.0 ns | +8.51% | 2.1366 GHz | 8.27 mW | -11.7% | 338.3 ns | +0.31% | all met |

Every block works at every crossing: the loop starts, hands over and settles. Two figures are
near their limits and stay listed: the swing with ss devices and bcs passives (-13.62% against
-15; the smaller bcs capacitors raise f and the tank's loss, and the swing row has the least
margin there), and the preset there (+49.5% against design review DR-1's 30%, which DR-1 asks at
the ss corner's own passives, where it reads -15.3% and -11.5%).

## On the drawn blocks, settled figures from the balance

The same four crossings on the drawn core, band and tail (their reduced extractions; pkdet, ota
and buffer as schematics), with the run bench as it is since commit b2a0044: the closed-loop
record from EN to 120 ns after FAST's end (80 ns since ca7b5ef), then at each point the slow
phase's balance by held-gate records for the settled swing, frequency, power and tail current
(slow_drift: the balance against the closed-loop record's end). Run: `make crossings` on the
working tree of commit 643960d, 2026-12-26 15:02 UTC, the four points at once beside other runs.

| crossing | t_start | swing | f | power | preset | FAST | handover | slow drift | rows |
|---|---|---|---|---|---|---|---|---|---|
| ss devices, -25 C, 1.08 V, typical passives | 62.5 ns | -9.98% | 2.4557 GHz | 2.50 mW | +12.1% | 298.9 ns | +0.02% | +0.17% | all met |
| ff devices, 125 C, 1.08 V, bcs passives | 19.5 ns | +0.93% | 2.3515 GHz | 5.79 mW | +14.3% | 244.6 ns | +0.29% | -0.06% | all met |
| ss devices, -25 C, 1.08 V, bcs passives | 55.2 ns | -14.17% | 2.5592 GHz | 2.32 mW | +45.5% | 246.7 ns | +0.05% | +0.21% | all met; swing 0.83 points inside -15 |
| ff devices, 125 C, 1.32 V, wcs passives | 107.3 ns | +7.01% | 2.1720 GHz | 8.00 mW | -7.1% | 352.3 ns | +0.16% | -0.78% | all met |

Every block still works at every crossing on the drawn blocks. The swing with ss devices and bcs
passives is now -14.17% (0.83 points inside the row; -13.62% on the schematics with the
closed-loop 1 us swing, which lies above the balance), and the preset there +45.5% against
DR-1's 30%: both stay listed (crossings). Start-up with ff devices and wcs passives at 125 C
takes 107.3 ns against 24.0 ns on the schematics (under the row's 200 ns; not traced yet). The
other benches (tune, pn, spur, pm) have not run at the crossings (TR-7's work).
