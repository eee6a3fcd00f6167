# DPDN: fully connected against plain, before layout

Written by `make`. Each function's schematic at tt (drive 1 sizes, 5 fF on Q and Q_b, 2 ns cycle), inputs driven as a preceding SABL gate drives them. The charge is the VPWR charge of each cycle over a de Bruijn walk in which every ordered pair of input vectors occurs once; spread = (max-min)/mean, NSD = std/mean.
Schematics carry no wiring or junction capacitance: the floating nodes of the plain network show here only through gate and overlap capacitance.

| function | Q = | DPDN fets full / plain | logic tt | cycles | charge fC (full) | spread full | spread plain | NSD full | NSD plain |
|---|---|---|---|---|---|---|---|---|---|
| buf | `A` | 2 / 2 | pass | 4 | 20.4 | 0.03% | 0.03% | 0.01% | 0.01% |
| and2 | `A & B` | 4 / 4 | pass | 16 | 21.2 | 1.74% | 3.07% | 0.58% | 0.88% |
| and3 | `A & B & C` | 6 / 6 | pass | 64 | 22.1 | 2.77% | 4.94% | 0.75% | 1.34% |
| or2 | `A \| B` | 4 / 4 | pass | 16 | 21.2 | 1.74% | 3.00% | 0.59% | 0.87% |
| or3 | `A \| B \| C` | 6 / 6 | pass | 64 | 22.1 | 2.77% | 4.90% | 0.75% | 1.34% |
| xor2 | `A ^ B` | 6 / 8 | pass | 16 | 22.1 | 0.06% | 5.69% | 0.02% | 1.96% |
| xor3 | `A ^ B ^ C` | 10 / 20 | pass | 64 | 23.4 | 0.04% | 14.97% | 0.01% | 3.54% |
| mux2 | `S ? A1 : A0` | 6 / 8 | pass | 64 | 22.1 | 0.69% | 8.03% | 0.27% | 2.07% |
| ao21 | `(A1 & A2) \| B1` | 6 / 6 | pass | 64 | 21.5 | 3.36% | 5.18% | 0.86% | 1.52% |
| oa21 | `(A1 \| A2) & B1` | 6 / 6 | pass | 64 | 21.5 | 3.40% | 5.19% | 0.86% | 1.52% |
| maj3 | `(A & B) \| (A & C) \| (B & C)` | 8 / 12 | pass | 64 | 22.6 | 2.56% | 5.73% | 0.77% | 1.40% |

Wall 30 s on 8 cores.
