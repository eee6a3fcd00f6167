# Cells

Written by `make`; every figure measured in this run.

| cell | sites | area um2 | devices | Magic DRC | KLayout DRC | LVS | logic tt | logic ss | s |
|---|---|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | 29 | 36.2848 | 15 | 157 | 20 | match | pass | pass | 45.2 |
| entwine_sabl__and2_1 | 32 | 40.0384 | 17 | 163 | 0 | match | pass | pass | 65.6 |

0/2 cells pass every check; wall 70 s on 8 cores.
