# Review table: the design-review findings R1..R9 and what answers them

One line for each finding of the design review of the plan (see that document, findings R1..R9),
with the run or test that answers it and its result. Unless a line says otherwise, the figures are
from the **schematic** (every block as transistors, with estimated wire loads) and come from the
run `signoff run signoff/multiplier.toml` (report: build/signoff/multiplier/report.json). "tt"
is 3.3 V, 1.2 V, 27 C. The other corners are ss_hot (2.97 V, 1.08 V, 85 C), ss_cold
(2.97 V, 1.08 V, -40 C) and ff_cold (3.63 V, 1.32 V, -40 C).

REVIEW_TABLE

## What was not run

NOT_RUN
