# DPDN: fully connected against plain, before layout

Written by `make`. Each function's schematic at tt (drive 1 sizes, 5 fF on Q and Q_b, 2 ns cycle), inputs driven as a preceding SABL gate drives them. The charge is the VPWR charge of each cycle over a de Bruijn walk in which every ordered pair of input vectors occurs once; spread = (max-min)/mean, NSD = std/mean.
Schematics carry no wiring or junction capacitance: the floating nodes of the plain network show here only through gate and overlap capacitance.

| function | Q = | DPDN fets full / plain | logic tt | cycles | charge fC (full) | spread full | spread plain | NSD full | NSD plain |
|---|---|---|---|---|---|---|---|---|---|
| buf | `A` | 2 / 2 | pass | 4 | 21.9 | 0.04% | 0.04% | 0.02% | 0.02% |
| and2 | `A & B` | 4 / 4 | pass | 16 | 22.7 | 1.88% | 3.30% | 0.64% | 1.01% |
| and3 | `A & B & C` | 6 / 6 | pass | 64 | 23.7 | 3.03% | 5.19% | 0.81% | 1.46% |
| or2 | `A \| B` | 4 / 4 | pass | 16 | 22.7 | 1.88% | 3.22% | 0.65% | 1.00% |
| or3 | `A \| B \| C` | 6 / 6 | pass | 64 | 23.7 | 3.03% | 5.15% | 0.81% | 1.46% |
| xor2 | `A ^ B` | 6 / 8 | pass | 16 | 23.7 | 0.06% | 6.46% | 0.02% | 2.27% |
| xor3 | `A ^ B ^ C` | 10 / 20 | pass | 64 | 24.9 | 0.04% | 15.26% | 0.02% | 3.69% |
| mux2 | `S ? A1 : A0` | 6 / 8 | pass | 64 | 23.6 | 0.62% | 8.11% | 0.20% | 2.27% |
| ao21 | `(A1 & A2) \| B1` | 6 / 6 | pass | 64 | 23.1 | 2.86% | 5.96% | 0.76% | 1.76% |
| oa21 | `(A1 \| A2) & B1` | 6 / 6 | pass | 64 | 23.1 | 2.91% | 5.98% | 0.76% | 1.76% |
| maj3 | `(A & B) \| (A & C) \| (B & C)` | 8 / 12 | pass | 64 | 24.2 | 2.30% | 4.86% | 0.62% | 1.09% |

Wall 26 s on 8 cores.
