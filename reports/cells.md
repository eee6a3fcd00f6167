# Cells

Written by `make`; every figure measured in this run.

| cell | sites | area um2 | devices | Magic DRC | KLayout DRC | LVS | logic tt | logic ss | s |
|---|---|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | 29 | 36.2848 | 15 | 0 | 0 | match | pass | pass | 20.5 |
| entwine_sabl__and2_1 | 28 | 35.0336 | 17 | 0 | 0 | match | pass | pass | 13.9 |

2/2 cells pass every check; wall 23 s on 8 cores.
