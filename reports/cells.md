# Cells

Written by `make`; every figure measured in this run.

| cell | sites | area um2 | devices | Magic DRC | KLayout DRC | LVS | logic tt | logic ss | s |
|---|---|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | 37 | 46.2944 | 15 | 12 | 0 | match | pass | pass | 68.3 |
| entwine_sabl__and2_1 | 40 | 50.048 | 17 | 44 | 3 | match | pass | FAIL 1 | 164.2 |

0/2 cells pass every check; wall 167 s on 8 cores.
