Design review: second reading
=============================

Cases found by a second reading of the plan and the specification (nothing was simulated for
them). Each entry says whether the case held for the plan, what the design does about it now,
and the run or test that shows it. Figures name their run; "CI run" means ``signoff run`` of
the configuration in CI, on the schematic (no layout yet).

1. The phase-noise estimate left out the amplitude loop's own noise
-------------------------------------------------------------------

Held for the plan. The plan's .noise deck held only the tail gate: without RF the detector sits
below VSET, the ota rails, and a source at the gate shorts out the noise of the ota, detector,
reference and filter. A filter that stops working after the fast phase would then raise the
real phase noise while the estimate stayed low.

What the design does: the pn bench adds a fifth part, the loop's own noise. VPK is held at the
level that balances the ota with the gate at its settled mean; the noise is read at the
unshorted filter output G at 1 MHz, with the detector's own output noise added; it is shaped by
the slow phase's loop gain (the same H1 and H2 that the pm bench measures) and turned into
phase noise through the measured df/dG. It is printed as ``pn_loop_dbc`` and summed into
``pn_1mhz_dbc``.

Shown by: the pn bench at every corner and temperature of the pn row. Result: the loop term is
the largest term and the row is not met (see the project's review table and the pending list,
which carry the figures of the latest CI run). Status: fixed in the bench; the row stays unmet
and listed.

2. The spur bench fixed no carrier frequency
--------------------------------------------

Held for the plan. The injected sideband grows about as f0^4, and the plan's bench ran at the
run bench's setting (band 4, VTUNE mid), near 2.37 GHz at typical and lower when slow and hot,
where the margin is larger than at the top of the required band.

What the design does: the spur bench first searches band and VTUNE for 2.60 GHz (within
2 MHz) with the neighbour attached and undriven, at every corner and temperature of the row,
then records the undriven floor and the driven sidebands there. A_nom stays 0.9 V; its margin
is judged by the spur row at 2.60 GHz.

Shown by: the spur bench (45 um, every corner, both temperatures). Result: in the project's
review table, from the latest CI run. Status: fixed.

3. A plain binary band search can end on a band that cannot reach the target
----------------------------------------------------------------------------

Held for the plan: with bands overlapping by a third and VTUNE pulling about half a band
either way, a three-step search with VTUNE mid ends on the last band at or above the target,
which for about a quarter of targets cannot be pulled onto it, while the neighbouring band
could.

What the design does: nothing yet; the band search is not built. Its rule stands in its
description on the pending list: the search finishes by comparing the counts of the two bands
around the target and keeps the nearer, and its bench checks that each target from 2.30 to
2.60 GHz lies inside the chosen band's VTUNE range. Status: not built yet (listed).
