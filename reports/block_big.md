# Scaling block: bias distribution

Written by `python -m stscl.flow big` (make block-big); do not edit.

One scl_replica_bias per cluster of gates, pre-placed on a grid; after global placement every gate's
VBN/VBP is reconnected to the nearest bias cell, so each bias net spans one neighbourhood.
Each bias cell has its own IREF port (one mirrored 10 nA branch per cluster from the chip reference).

| block | gates | bias cells | VBN fanout | route violations | openroad time (s) | threads |
|---|---|---|---|---|---|---|
| stscl_array200 | 200 | 10 | 13..37 | 0 | 234.5 | 2 |
