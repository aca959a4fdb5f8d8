# dilstacksram: review table

Each finding of the design review of the architecture (R1-R12) and of its second review (cases
S1-S3), the circuit or logic that answers it, the test or run that shows it, and what that run
gave. "Not run yet" names the bench and corner that will show it; those are on `signoff/pending`.
Figures come from the schematic (xschem leaf netlists, hand-written SPICE levels, estimated wire
loads), never from a layout, unless a row says otherwise.

| id | finding | answer in the design | test or run | result |
|---|---|---|---|---|
REVIEW_ROWS
