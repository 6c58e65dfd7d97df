# Review table

One row for each finding of the design review of the plan (DR-1 to DR-13) and for each case of
the second review of the plan. For each: what the design does about it, the test or run that
shows it, and its latest result with the run that made it. "Not built yet" means the part is on
signoff/pending. Figures come from the schematic (xschem leaves netlisted with the kit's
junction-area computation and estimated cparasitic wire loads), not from a layout.

## First review (DR-1 to DR-13)

| finding | what the design does | shown by | latest result |
|---|---|---|---|
RESULTS_DR

## Second review (cases found by reading the plan and the specification)

| case | held for the plan? | what the design does | shown by | latest result |
|---|---|---|---|---|
RESULTS_SR
