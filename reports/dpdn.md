# DPDN: fully connected against plain, before layout

Written by `make`. Each function's schematic at tt (drive 1 sizes, 5 fF on Q and Q_b, 2 ns cycle), inputs driven as a preceding SABL gate drives them. The charge is the VPWR charge of each cycle over a de Bruijn walk in which every ordered pair of input vectors occurs once; spread = (max-min)/mean, NSD = std/mean.
Schematics carry no wiring or junction capacitance: the floating nodes of the plain network show here only through gate and overlap capacitance.

| function | Q = | DPDN fets full / plain | logic tt | cycles | charge fC (full) | spread full | spread plain | NSD full | NSD plain |
|---|---|---|---|---|---|---|---|---|---|
| buf | `A` | 2 / 2 | pass | 4 | 21.1 | 0.04% | 0.04% | 0.02% | 0.02% |
| and2 | `A & B` | 4 / 4 | pass | 16 | 29.9 | 1.06% | 3.26% | 0.40% | 1.03% |
| and3 | `A & B & C` | 6 / 6 | pass | 64 | 22.8 | 3.02% | 5.20% | 0.83% | 1.52% |
| or2 | `A \| B` | 4 / 4 | pass | 16 | 29.9 | 1.12% | 3.18% | 0.41% | 1.02% |
| or3 | `A \| B \| C` | 6 / 6 | pass | 64 | 22.8 | 3.02% | 5.16% | 0.83% | 1.52% |
| xor2 | `A ^ B` | 6 / 8 | pass | 16 | 33.3 | 0.07% | 6.67% | 0.03% | 2.34% |
| xor3 | `A ^ B ^ C` | 10 / 20 | pass | 64 | 24.0 | 0.04% | 15.57% | 0.02% | 3.78% |
| mux2 | `S ? A1 : A0` | 6 / 8 | pass | 64 | 33.3 | 0.38% | 8.30% | 0.12% | 2.33% |
| ao21 | `(A1 & A2) \| B1` | 6 / 6 | pass | 64 | 22.2 | 2.86% | 6.04% | 0.76% | 1.82% |
| oa21 | `(A1 \| A2) & B1` | 6 / 6 | pass | 64 | 22.2 | 2.91% | 6.04% | 0.76% | 1.82% |
| maj3 | `(A & B) \| (A & C) \| (B & C)` | 8 / 12 | pass | 64 | 23.4 | 2.24% | 4.92% | 0.60% | 1.09% |
