# Cells

Written by `make`; every figure measured in this run.

| cell | sites | area um2 | x hd peer | devices | Magic DRC | KLayout DRC | LVS | logic tt | logic ss | s |
|---|---|---|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | 29 | 36.2848 | 9.7 (buf_1) | 15 | 0 | 0 | match | pass | pass | 59.4 |
| entwine_sabl__and2_1 | 28 | 35.0336 | 5.6 (and2_1) | 17 | 0 | 0 | match | pass | pass | 40.8 |

2/2 cells pass every check; wall 68 s on 8 cores.
