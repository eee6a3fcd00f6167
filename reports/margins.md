# Margins (the issue "Proofs special to SABL", part "Margin tests")

Written by `python -m entwine.checks.margins` (entwine/checks/margins.py) on the extracted netlists with parasitics (build/spice/*.pex.spice), every clocked cell with dual-rail outputs (kinds sabl and entry: 34 cells), at tt_025C_1v80, ss_100C_1v60.

Inputs digest: `a703277288e4fed854dc546d` (extracted netlists, kit models and measuring code; CI recomputes it).

Result: 2 cell-corner(s) FAIL.

- tt_025C_1v80: longest minimum CLK-high 437 ps (xor3_4); smallest noise margin 1.215 V = 0.68 VDD (and3_1); shortest late-data hold: and3_1 (held 10 us; 30 us droops).
- ss_100C_1v60: longest minimum CLK-high 1112 ps (xor3_4); smallest noise margin 1.180 V = 0.74 VDD (or3_4); shortest late-data hold: and3_1 (0.1 us slow; 1 us slow; 3 us droops; 10 us flips; 30 us flips).

## Bench and criteria

The logic check's bench: ideal PWL sources with 40 ps edges, 5 fF on Q and on Q_b, CLK low 1 ns then high in each slot; SABL rails both low in precharge, the rail of the value rising 60 ps after CLK starts rising and falling with CLK; the entry cell's D set in precharge. LOW = 0.2 VDD, HIGH = 0.8 VDD.

- **Pair walk at 1 ns.** A de Bruijn walk of the truth table (every ordered pair of vectors once as neighbours, n^2 + 1 cycles) at the logic check's timing, one plain run. Per cycle: the delay from CLK's rise start to the 1 output reaching HIGH, and the pulse criterion below at the 1 ns width. The logic check walks the truth table in order; the walk shows that the evaluation time depends on the previous vector (what the DPDN's internal nodes keep). The table gives the slowest delay and its pair (previous->vector, input bits in pin order).
- **Minimum evaluation pulse (CLK-high time).** Width from the start of CLK's rise to the start of its fall (equal edges: also the 50 %-to-50 % width). A width passes when, for every cycle, at the instant CLK starts falling the output that should be 1 is >= HIGH and the other output stayed <= LOW from CLK rise to that instant. The sequence: the whole pair walk, every cycle at the width under test with 1 ns of precharge (later cycles move with the width). Bisection inside one ngspice session over [slowest walk delay -80 ps, +20 ps], both ends simulated, 5 halvings (3.1 ps); if the walk failed or an end was not as expected, over [140 ps, 1.5 ns] with 8 halvings instead. The table gives the passing end. It differs from the walk's slowest delay at 1 ns because the previous cycle's evaluation is as short as the one tested and leaves the DPDN's internal nodes differently.
- **Input noise during evaluation.** A triangular glitch, 100 ps at the base, on every inactive rail at once (SABL: the rail that stays low, all inputs together; entry: D pushed towards the other level), peaking 60 ps after CLK starts rising, as the active rail starts to rise (the most damaging time among peaks at -40, 0, 30, 60, 100 and 200 ps on and2_1, and3_1, or3_1 and xor2_1 at tt). The sequence: every truth-table vector, then the walk's slowest pair; 1 ns evaluation. A glitch passes when, for every cycle, the 1 output is >= HIGH when CLK starts falling and the 0 output stays <= LOW through the whole evaluation (no output glitch beyond LOW either). Bisection of the amplitude over [0.2 VDD (the limit), VDD], both ends simulated, 6 halvings (1.25% of VDD); '>= VDD' means even a full-swing glitch of this width flips nothing.
- **Retention (leakage).** One run per cell and corner, maximum step 20 ns; ss_100C_1v60 is the corner that counts. The vectors are the walk's slowest with f = 1 and f = 0. *Precharge hold*: CLK low 20 us with the rails low; Q, Q_b <= LOW and SQ, SQB >= HIGH throughout (judged over 10 ns, 100 ns, 1 us, 10 us and the whole hold), then an evaluation must be right. *Evaluation hold*: after the cell resolved, CLK high 20 us with the rails held; the 1 output >= HIGH and the 0 output <= LOW throughout, and the next cycle right. Both are static in SABL (precharge pfets on; the resolved sense amplifier latched by its cross-coupled pair and the conducting DPDN), so 'no upset in 20 us' is the longest time tested, not a limit found. *Late data*: the one dynamic state: CLK high with every rail still low, SQ and SQB floating precharged. Waits of 0.1, 1, 3, 10, 30 us, each followed by the f = 1 and then (after 1 ns of precharge and the same wait) the f = 0 vector, 1 ns to evaluate; a wait holds when SQ/SQB stay >= HIGH and Q/Q_b <= LOW during it and both vectors then evaluate right. A failing wait is 'slow' (the 1 output short of HIGH when CLK falls, the 0 output low), 'flips' (the 0 output rose above LOW) or 'droops' (SQ/SQB or Q/Q_b out of thresholds during the wait). The entry cell has no such state (D is static before CLK rises).

Acceptance limits: every pair of the walk right at 1 ns (added after the first full run, which walked the truth table in order, when a pair walk by hand failed xor3_4 at ss); fixed before the first full run: minimum pulse <= 90% of the 1 ns evaluation phase (10% slack); noise margin > 0.2 VDD (an inactive rail at LOW is a valid 0 by the library's own thresholds, so no glitch up to it may flip a cell); precharge and evaluation hold the whole 20 us, and the cycle after each is right. Late data is not part of this verdict: it is judged against the 1 us-at-ss target of entwine/targets.py, where each cell holding less than 1 us at ss is a row of the not-met list printed by `make check` (in this run 7 cell(s) hold less than 1 us at ss: and2_4, and3_1, and3_2, and3_4, or3_4, ao21_4, oa21_4). What it shows: with the data late the floating sense nodes droop, the cell evaluates slower and after some microseconds at ss resolves the wrong way ('flips'), so the clock must not be held high with data pending.

### tt_025C_1v80 (VDD 1.8 V, 25 C)

| cell | pair walk, 1 ns: slowest (ps) | slowest pair | min CLK-high (ps) | slack of 1 ns | noise margin (V) | (VDD) | precharge hold | evaluation hold | late data (CLK high, rails low) | verdict |
|---|---:|---|---:|---:|---:|---:|---|---|---|---|
| buf_1 | 279 | 1->1 | 277 | 72% | 1.552 | 0.86 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| buf_2 | 282 | 1->1 | 277 | 72% | 1.373 | 0.76 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| buf_4 | 317 | 0->0 | 312 | 69% | 1.485 | 0.83 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and2_1 | 366 | 01->11 | 364 | 64% | 1.778 | 0.99 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and2_2 | 345 | 00->11 | 343 | 66% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and2_4 | 334 | 00->11 | 336 | 66% | 1.688 | 0.94 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and3_1 | 367 | 001->111 | 365 | 63% | 1.215 | 0.68 | no upset in 20 us | no upset in 20 us | held 10 us; 30 us droops | pass |
| and3_2 | 365 | 001->111 | 363 | 64% | 1.238 | 0.69 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and3_4 | 395 | 000->111 | 393 | 61% | 1.508 | 0.84 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or2_1 | 368 | 00->01 | 366 | 63% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or2_2 | 349 | 00->01 | 344 | 66% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or2_4 | 346 | 11->01 | 344 | 66% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or3_1 | 372 | 111->001 | 370 | 63% | 1.462 | 0.81 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or3_2 | 393 | 110->001 | 391 | 61% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or3_4 | 408 | 110->001 | 406 | 59% | 1.732 | 0.96 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor2_1 | 413 | 11->10 | 415 | 59% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor2_2 | 337 | 10->01 | 339 | 66% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor2_4 | 366 | 11->11 | 364 | 64% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor3_1 | 407 | 000->111 | 411 | 59% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor3_2 | 397 | 001->111 | 398 | 60% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor3_4 | 429 | 010->110 | 437 | 56% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| mux2_1 | 408 | 000->111 | 406 | 59% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| mux2_2 | 387 | 000->111 | 385 | 62% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| mux2_4 | 398 | 111->111 | 393 | 61% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| ao21_1 | 356 | 111->101 | 354 | 65% | 1.508 | 0.84 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| ao21_2 | 374 | 111->100 | 375 | 62% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| ao21_4 | 387 | 110->101 | 388 | 61% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| oa21_1 | 359 | 001->011 | 357 | 64% | 1.417 | 0.79 | no upset in 20 us | no upset in 20 us | held 10 us; 30 us droops | pass |
| oa21_2 | 379 | 001->010 | 383 | 62% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| oa21_4 | 382 | 101->011 | 387 | 61% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| maj3_1 | 378 | 011->101 | 382 | 62% | 1.508 | 0.84 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| maj3_2 | 371 | 011->101 | 372 | 63% | 1.620 | 0.90 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| maj3_4 | 401 | 110->010 | 405 | 59% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| entry_1 | 223 | 1->1 | 221 | 78% | >= 1.800 | >= 1.00 | no upset in 20 us | no upset in 20 us | n/a | pass |

### ss_100C_1v60 (VDD 1.6 V, 100 C)

| cell | pair walk, 1 ns: slowest (ps) | slowest pair | min CLK-high (ps) | slack of 1 ns | noise margin (V) | (VDD) | precharge hold | evaluation hold | late data (CLK high, rails low) | verdict |
|---|---:|---|---:|---:|---:|---:|---|---|---|---|
| buf_1 | 483 | 1->1 | 481 | 52% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 10 us; 30 us droops | pass |
| buf_2 | 506 | 0->1 | 505 | 50% | 1.560 | 0.97 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| buf_4 | 629 | 1->0 | 621 | 38% | 1.500 | 0.94 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and2_1 | 717 | 00->11 | 715 | 29% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and2_2 | 690 | 00->11 | 688 | 31% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| and2_4 | 743 | 00->11 | 726 | 27% | 1.440 | 0.90 | no upset in 20 us | no upset in 20 us | held 0.1 us; 1 us slow; 3 us slow; 10 us slow; 30 us droops | pass |
| and3_1 | 722 | 001->111 | 723 | 28% | 1.220 | 0.76 | no upset in 20 us | no upset in 20 us | 0.1 us slow; 1 us slow; 3 us droops; 10 us flips; 30 us flips | pass |
| and3_2 | 755 | 001->111 | 753 | 25% | 1.200 | 0.75 | no upset in 20 us | no upset in 20 us | 0.1 us slow; 1 us slow; 3 us slow; 10 us droops; 30 us flips | pass |
| and3_4 | 830 | 101->111 | 835 | 17% | 1.380 | 0.86 | no upset in 20 us | no upset in 20 us | held 0.1 us; 1 us slow; 3 us slow; 10 us slow; 30 us slow | pass |
| or2_1 | 724 | 00->01 | 722 | 28% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or2_2 | 697 | 00->01 | 698 | 30% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or2_4 | 718 | 00->01 | 697 | 30% | 1.480 | 0.92 | no upset in 20 us | no upset in 20 us | held 1 us; 3 us slow; 10 us slow; 30 us slow | pass |
| or3_1 | 745 | 111->001 | 746 | 25% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or3_2 | 842 | 010->001 | 843 | 16% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| or3_4 | 883 | 110->000 | 874 | 13% | 1.180 | 0.74 | no upset in 20 us | no upset in 20 us | held 0.1 us; 1 us slow; 3 us slow; 10 us slow; 30 us slow | pass |
| xor2_1 | 832 | 00->10 | 833 | 17% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor2_2 | 646 | 11->10 | 644 | 36% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor2_4 | 721 | 10->00 | 719 | 28% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor3_1 | 951 | 010->111 | 946 | 5% | 1.500 | 0.94 | no upset in 20 us | no upset in 20 us | held 10 us; 30 us slow | FAIL: minimum pulse 946 ps leaves less than 10% of the 1000 ps evaluation phase |
| xor3_2 | 896 | 001->100 | 894 | 11% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| xor3_4 | FAIL 3/64 | 111->011 | 1112 | -11% | n/a (fails at 1 ns) | - | no upset in 20 us | no upset in 20 us, next cycle fails | held 30 us (longest tested) | FAIL: pair walk at 1 ns: 3 of 64 pairs fail (111->011, 010->110, 100->000); minimum pulse 1112 ps leaves less than 10% of the 1000 ps evaluation phase; the cycle after the evaluation hold failed |
| mux2_1 | 834 | 101->111 | 832 | 17% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| mux2_2 | 803 | 000->111 | 801 | 20% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| mux2_4 | 837 | 001->111 | 819 | 18% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 3 us; 10 us slow; 30 us slow | pass |
| ao21_1 | 687 | 110->101 | 691 | 31% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| ao21_2 | 800 | 110->100 | 804 | 20% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| ao21_4 | 874 | 010->101 | 859 | 14% | 1.580 | 0.99 | no upset in 20 us | no upset in 20 us | held 0.1 us; 1 us slow; 3 us slow; 10 us slow; 30 us slow | pass |
| oa21_1 | 697 | 001->011 | 705 | 30% | 1.420 | 0.89 | no upset in 20 us | no upset in 20 us | held 1 us; 3 us slow; 10 us droops; 30 us flips | pass |
| oa21_2 | 813 | 001->010 | 817 | 18% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| oa21_4 | 884 | 000->011 | 873 | 13% | 1.380 | 0.86 | no upset in 20 us | no upset in 20 us | held 0.1 us; 1 us slow; 3 us slow; 10 us slow; 30 us slow | pass |
| maj3_1 | 779 | 001->101 | 787 | 21% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| maj3_2 | 800 | 001->101 | 802 | 20% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| maj3_4 | 837 | 110->010 | 845 | 16% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | held 30 us (longest tested) | pass |
| entry_1 | 431 | 1->1 | 429 | 57% | >= 1.600 | >= 1.00 | no upset in 20 us | no upset in 20 us | n/a | pass |

### Late-data sense-node levels at ss (lowest of SQ/SQB over each wait, V)

| cell | 0.1 us | 1 us | 3 us | 10 us | 30 us |
|---|---:|---:|---:|---:|---:|
| buf_1 | 1.484 | 1.409 | 1.372 | 1.328 | 1.277 |
| and2_4 | 1.552 | 1.385 | 1.344 | 1.310 | 1.273 |
| and3_1 | 1.392 | 1.315 | 1.269 | 1.221 | 1.163 |
| and3_2 | 1.408 | 1.341 | 1.310 | 1.273 | 1.232 |
| and3_4 | 1.523 | 1.472 | 1.445 | 1.410 | 1.369 |
| or2_4 | 1.537 | 1.398 | 1.358 | 1.323 | 1.283 |
| or3_4 | 1.562 | 1.416 | 1.380 | 1.340 | 1.295 |
| xor3_1 | 1.570 | 1.503 | 1.465 | 1.415 | 1.343 |
| mux2_4 | 1.622 | 1.525 | 1.500 | 1.466 | 1.418 |
| ao21_4 | 1.566 | 1.436 | 1.403 | 1.368 | 1.327 |
| oa21_1 | 1.453 | 1.373 | 1.331 | 1.279 | 1.222 |
| oa21_4 | 1.544 | 1.419 | 1.386 | 1.350 | 1.311 |

One ngspice session per cell, corner and measure (the bisections loop inside ngspice: alterparam, reset, tran); the pulse bisection needed its full bracket (a second session) for xor3_4 at ss.

## Failures

- xor3_1 at ss: minimum pulse 946 ps leaves less than 10% of the 1000 ps evaluation phase
- xor3_4 at ss: pair walk at 1 ns: 3 of 64 pairs fail (111->011, 010->110, 100->000); minimum pulse 1112 ps leaves less than 10% of the 1000 ps evaluation phase; the cycle after the evaluation hold failed

## Late arrival (the issue "Cells that evaluate right whenever their inputs arrive")

Written by entwine/checks/late_arrival.py. In a chain a gate's rails arrive one by one while CLK is high. Bench: the logic check's supplies and loads (5 fF on Q and Q_b, 40 ps edges), 1 ns of precharge per cycle; every rail but one starts rising 0.1 ns after CLK starts rising, the late input's rail at 0.25 ns, 0.5 ns, 0.75 ns, 1 ns, 2 ns, 3 ns; every input in turn is the late one; CLK stays high 1.5 ns after the late rail. The vectors walk the truth table so that every vector follows every vector once (n^2 + 1 cycles), the same walk for each arrival in one ngspice run per cell, corner and late input, after the reference walk with every rail early. A cycle passes when the 1 output is >= 90% of VDD as CLK starts falling, the 0 output stays <= 10% of VDD from CLK's rise, and the 1 output crosses VDD/2 at most 1.5x the reference delay after the late rail crosses VDD/2 (the reference: the same cycle of the early walk, from the rails' VDD/2). 'Right up to' is the latest arrival at which every cycle of every late input passes, with every earlier arrival. Limits fixed before the first run (the issue "Cells that evaluate right whenever their inputs arrive"); each cell and corner that is not right up to the last arrival is a row of the not-met list (entwine/targets.py).

The entry cell (entry_1) has no late rail: its D is static and set while CLK is low (its setup), so the complement it makes is valid from CLK's rise. Its device limits are judged below, on a run of its own per corner.

Result: 31 cell-corner(s) not right up to 3 ns.

### Late arrival (domino order)

| cell | right up to (tt) | right up to (ss) | right up to (ff) | failing cycles (tt/ss/ff) | slowest after the last rail, x early (tt/ss/ff) | first failure |
|---|---|---|---|---|---|---|
| buf_1 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 30 | 1.05/1.10/1.02 | - |
| buf_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 30 | 1.03/1.06/1.02 | - |
| buf_4 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 30 | 1.02/1.05/1.01 | - |
| and2_1 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.00/1.00/1.00 | - |
| and2_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.00/1.00/1.00 | - |
| and2_4 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.14/1.36/1.09 | - |
| and3_1 | 0.25 ns (0.5 ns fails) | 0.25 ns (0.5 ns fails) | 3 ns (every arrival) | 36/40/0 of 1170 | 2.05/3.04/1.41 | tt: A late 0.5 ns, 111->011: 246 ps after the late rail (early: 160 ps) |
| and3_2 | 3 ns (every arrival) | 0.75 ns (1 ns fails) | 3 ns (every arrival) | 0/14/0 of 1170 | 1.48/1.81/1.27 | ss: A late 1 ns, 111->011: 484 ps after the late rail (early: 320 ps) |
| and3_4 | 3 ns (every arrival) | 1 ns (2 ns fails) | 3 ns (every arrival) | 0/8/0 of 1170 | 1.38/1.63/1.22 | ss: A late 2 ns, 111->011: 643 ps after the late rail (early: 423 ps) |
| or2_1 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.00/1.00/1.00 | - |
| or2_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.00/1.00/1.00 | - |
| or2_4 | 3 ns (every arrival) | 2 ns (3 ns fails) | 3 ns (every arrival) | 0/1/0 of 204 | 1.23/1.60/1.14 | ss: A late 3 ns, 00->10: 762 ps after the late rail (early: 475 ps) |
| or3_1 | none (0.25 ns fails) | none (0.25 ns fails) | 0.25 ns (0.5 ns fails) | 46/74/27 of 1170 | 3.73/3.83/1.92 | tt: A late 0.25 ns, 101->100: 267 ps after the late rail (early: 164 ps) |
| or3_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 1170 | 1.19/1.17/1.14 | - |
| or3_4 | 2 ns (3 ns fails) | 0.25 ns (0.5 ns fails) | 3 ns (every arrival) | 4/19/0 of 1170 | 1.54/2.51/1.31 | tt: A late 3 ns, 101->100: 291 ps after the late rail (early: 191 ps) |
| xor2_1 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.00/1.00/1.00 | - |
| xor2_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.02/1.05/1.01 | - |
| xor2_4 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 204 | 1.01/1.04/1.00 | - |
| xor3_1 | 0.25 ns (0.5 ns fails) | none (0.25 ns fails) | 0.25 ns (0.5 ns fails) | 138/212/65 of 1170 | 3.52/2.33/2.16 | tt: A late 0.5 ns, 000->111: 0 output rose to 1.80 V; 1 output 0.00 V when CLK falls |
| xor3_2 | 0.25 ns (0.5 ns fails) | 0.25 ns (0.5 ns fails) | 1 ns (2 ns fails) | 69/129/14 of 1170 | 2.89/2.01/1.88 | tt: A late 0.5 ns, 000->111: 419 ps after the late rail (early: 274 ps) |
| xor3_4 | 3 ns (every arrival) | 0.25 ns (0.5 ns fails) | 3 ns (every arrival) | 0/138/0 of 1170 | 1.35/1.88/1.24 | ss: A late 0.5 ns, 000->111: 0 output rose to 1.59 V; 1 output 0.00 V when CLK falls |
| mux2_1 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 1170 | 1.00/1.00/1.00 | - |
| mux2_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 1170 | 1.00/1.00/1.00 | - |
| mux2_4 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 1170 | 1.00/1.02/1.00 | - |
| ao21_1 | 0.5 ns (0.75 ns fails) | 0.25 ns (0.5 ns fails) | 3 ns (every arrival) | 24/62/0 of 1170 | 1.86/2.45/1.35 | tt: A2 late 0.75 ns, 000->110: 309 ps after the late rail (early: 203 ps) |
| ao21_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 1170 | 1.00/1.00/0.99 | - |
| ao21_4 | 3 ns (every arrival) | 0.25 ns (0.5 ns fails) | 3 ns (every arrival) | 0/26/0 of 1170 | 1.30/2.17/1.19 | ss: A1 late 0.5 ns, 000->110: 1149 ps after the late rail (early: 717 ps) |
| oa21_1 | 0.75 ns (1 ns fails) | 0.25 ns (0.5 ns fails) | 3 ns (every arrival) | 18/59/0 of 1170 | 1.76/3.13/1.36 | tt: B1 late 1 ns, 011->101: 309 ps after the late rail (early: 201 ps) |
| oa21_2 | 3 ns (every arrival) | 3 ns (every arrival) | 3 ns (every arrival) | 0/0/0 of 1170 | 1.07/1.04/1.05 | - |
| oa21_4 | 3 ns (every arrival) | 0.75 ns (1 ns fails) | 3 ns (every arrival) | 0/23/0 of 1170 | 1.29/2.16/1.18 | ss: A1 late 1 ns, 111->001: 1022 ps after the late rail (early: 679 ps) |
| maj3_1 | none (0.25 ns fails) | none (0.25 ns fails) | none (0.25 ns fails) | 109/160/48 of 1170 | 2.60/2.64/1.97 | tt: A late 0.25 ns, 111->110: 0 output rose to 1.80 V; 1 output 0.00 V when CLK falls |
| maj3_2 | none (0.25 ns fails) | none (0.25 ns fails) | 0.25 ns (0.5 ns fails) | 48/97/37 of 1170 | 1.74/2.67/2.33 | tt: A late 0.25 ns, 111->110: 376 ps after the late rail (early: 230 ps) |
| maj3_4 | 1 ns (2 ns fails) | 0.5 ns (0.75 ns fails) | 3 ns (every arrival) | 8/32/0 of 1170 | 1.62/2.25/1.26 | tt: A late 2 ns, 111->001: 380 ps after the late rail (early: 252 ps) |

### Device voltage limits

Every transistor of the same runs (and of the entry cell's own run per corner: the same walk once with D static, set at the start of each precharge) against the range where the kit's 1.8 V device models are valid (SkyWater SKY130 PDK documentation, Device Details (docs/rules/device-details.rst), '1.8V NMOS FET' and '1.8V high-VT PMOS FET': Operating Voltages where SPICE models are valid), at every instant: |V_DS|, |V_GD| and |V_GS| at most 1.95 V, a channel terminal at most 0.3 V below an nfet's body or 0.1 V above a pfet's, and at most 1.95 V of reverse junction bias (entwine/checks/device_limits.py). A cell-corner with a device past a limit is a row of the not-met list. The highest nfet terminal is the highest node voltage the runs reached (a node precharged to VDD and lifted by the rails' coupling shows here). Each corner's worst device is its own largest excess over its limit.

| cell | highest nfet terminal, V (tt/ss/ff) | devices past the limits (tt) | devices past the limits (ss) | devices past the limits (ff) | worst (tt) | worst (ss) | worst (ff) |
|---|---|---|---|---|---|---|---|
| buf_1 | 2.00/1.78/2.15 | 7 | 4 | 17 | X5 junction forward SQ-VPB 0.20 V > 0.1 V | X5 junction forward SQ-VPB 0.18 V > 0.1 V | X1 junction reverse SQ-VNB 2.15 V > 1.95 V |
| buf_2 | 2.10/1.87/2.26 | 15 | 4 | 21 | X14 junction forward SQ-VPB 0.30 V > 0.1 V | X14 junction forward SQ-VPB 0.27 V > 0.1 V | X1 junction reverse SQ-VNB 2.26 V > 1.95 V |
| buf_4 | 2.06/1.84/2.22 | 13 | 4 | 29 | X11 junction forward SQB-VPB 0.26 V > 0.1 V | X11 junction forward SQB-VPB 0.24 V > 0.1 V | X7 gate-source SQB-VGND 2.22 V > 1.95 V |
| and2_1 | 2.28/2.02/2.47 | 23 | 18 | 23 | X15 junction forward MQ-VPB 0.48 V > 0.1 V | X15 junction forward MQ-VPB 0.42 V > 0.1 V | X0 junction reverse MQ-VNB 2.47 V > 1.95 V |
| and2_2 | 2.26/2.00/2.45 | 23 | 18 | 27 | X1 junction forward MQ-VPB 0.46 V > 0.1 V | X1 junction forward MQ-VPB 0.40 V > 0.1 V | X0 junction reverse MQ-VNB 2.45 V > 1.95 V |
| and2_4 | 1.90/1.71/2.06 | 5 | 5 | 31 | X13 junction forward SQ-VPB 0.10 V > 0.1 V | X13 junction forward SQ-VPB 0.11 V > 0.1 V | X3 gate-source VPWR-MQ 2.08 V > 1.95 V |
| and3_1 | 2.00/1.78/2.16 | 13 | 9 | 21 | X9 junction forward SQ-VPB 0.20 V > 0.1 V | X9 junction forward SQ-VPB 0.18 V > 0.1 V | X1 junction reverse SQ-VNB 2.16 V > 1.95 V |
| and3_2 | 2.03/1.81/2.19 | 20 | 14 | 25 | X18 junction forward SQ-VPB 0.23 V > 0.1 V | X18 junction forward SQ-VPB 0.21 V > 0.1 V | X1 junction reverse SQ-VNB 2.19 V > 1.95 V |
| and3_4 | 1.92/1.71/2.08 | 8 | 7 | 33 | X0 junction forward VNB-N2 0.36 V > 0.3 V | X4 junction forward VNB-N1 0.33 V > 0.3 V | X3 gate-source VPWR-MQ 2.12 V > 1.95 V |
| or2_1 | 2.24/1.98/2.43 | 23 | 18 | 23 | X15 junction forward MQ-VPB 0.44 V > 0.1 V | X15 junction forward MQ-VPB 0.38 V > 0.1 V | X0 junction reverse MQ-VNB 2.43 V > 1.95 V |
| or2_2 | 2.22/1.96/2.40 | 23 | 18 | 27 | X1 junction forward MQ-VPB 0.42 V > 0.1 V | X1 junction forward MQ-VPB 0.36 V > 0.1 V | X0 junction reverse MQ-VNB 2.40 V > 1.95 V |
| or2_4 | 1.90/1.71/2.06 | 2 | 2 | 31 | X13 junction forward SQ-VPB 0.10 V > 0.1 V | X13 junction forward SQ-VPB 0.11 V > 0.1 V | X2 gate-source VPWR-MQB 2.08 V > 1.95 V |
| or3_1 | 2.01/1.79/2.17 | 14 | 9 | 21 | X9 junction forward SQ-VPB 0.21 V > 0.1 V | X9 junction forward SQ-VPB 0.19 V > 0.1 V | X3 gate-drain VPWR-MQB 2.18 V > 1.95 V |
| or3_2 | 2.23/1.97/2.41 | 27 | 18 | 27 | X1 channel MQ-N2 2.43 V > 1.95 V | X2 junction forward MQ-VPB 0.37 V > 0.1 V | X1 channel MQ-N2 2.59 V > 1.95 V |
| or3_4 | 1.91/1.71/2.06 | 8 | 7 | 33 | X1 junction forward VNB-N2 0.35 V > 0.3 V | X4 junction forward VNB-N1 0.32 V > 0.3 V | X3 gate-drain VPWR-MQB 2.11 V > 1.95 V |
| xor2_1 | 2.16/1.91/2.34 | 22 | 14 | 26 | X19 junction forward N2-VPB 0.36 V > 0.1 V | X20 junction forward SQ-VPB 0.31 V > 0.1 V | X0 junction reverse N2-VNB 2.34 V > 1.95 V |
| xor2_2 | 2.20/1.94/2.39 | 23 | 12 | 27 | X19 junction forward N1-VPB 0.40 V > 0.1 V | X19 junction forward N1-VPB 0.34 V > 0.1 V | X1 junction reverse N1-VNB 2.39 V > 1.95 V |
| xor2_4 | 2.20/1.94/2.40 | 31 | 6 | 35 | X25 junction forward N1-VPB 0.40 V > 0.1 V | X25 junction forward N1-VPB 0.34 V > 0.1 V | X1 junction reverse N1-VNB 2.40 V > 1.95 V |
| xor3_1 | 2.01/1.79/2.17 | 19 | 14 | 25 | X3 gate-drain VPWR-MQB 2.06 V > 1.95 V | X13 junction forward SQ-VPB 0.19 V > 0.1 V | X3 gate-drain VPWR-MQB 2.22 V > 1.95 V |
| xor3_2 | 2.06/1.84/2.22 | 21 | 14 | 29 | X22 junction forward SQ-VPB 0.26 V > 0.1 V | X22 junction forward SQ-VPB 0.24 V > 0.1 V | X3 gate-drain VPWR-MQB 2.26 V > 1.95 V |
| xor3_4 | 2.03/1.81/2.20 | 33 | 12 | 37 | X28 junction forward SQ-VPB 0.23 V > 0.1 V | X28 junction forward SQ-VPB 0.21 V > 0.1 V | X3 gate-drain VPWR-MQB 2.21 V > 1.95 V |
| mux2_1 | 2.29/2.02/2.49 | 26 | 20 | 26 | X17 junction forward MQ-VPB 0.49 V > 0.1 V | X17 junction forward MQ-VPB 0.42 V > 0.1 V | X0 junction reverse MQ-VNB 2.49 V > 1.95 V |
| mux2_2 | 2.26/2.00/2.46 | 26 | 20 | 30 | X1 junction forward MQ-VPB 0.46 V > 0.1 V | X1 junction forward MQ-VPB 0.40 V > 0.1 V | X0 junction reverse MQ-VNB 2.46 V > 1.95 V |
| mux2_4 | 2.21/1.94/2.40 | 27 | 12 | 35 | X25 junction forward N1-VPB 0.41 V > 0.1 V | X25 junction forward N1-VPB 0.34 V > 0.1 V | X1 junction reverse N1-VNB 2.40 V > 1.95 V |
| ao21_1 | 2.01/1.79/2.17 | 15 | 10 | 21 | X9 junction forward SQ-VPB 0.21 V > 0.1 V | X9 junction forward SQ-VPB 0.19 V > 0.1 V | X1 junction reverse SQ-VNB 2.17 V > 1.95 V |
| ao21_2 | 2.29/2.04/2.47 | 23 | 18 | 27 | X3 channel MQB-N2 2.52 V > 1.95 V | X19 junction forward MQB-VPB 0.44 V > 0.1 V | X3 channel MQB-N2 2.67 V > 1.95 V |
| ao21_4 | 1.90/1.71/2.06 | 9 | 8 | 33 | X3 junction forward VNB-N2 0.36 V > 0.3 V | X3 junction forward VNB-N2 0.35 V > 0.3 V | X2 gate-source VPWR-MQB 2.10 V > 1.95 V |
| oa21_1 | 2.00/1.78/2.15 | 14 | 14 | 21 | X9 junction forward SQ-VPB 0.20 V > 0.1 V | X9 junction forward SQ-VPB 0.18 V > 0.1 V | X1 junction reverse SQ-VNB 2.15 V > 1.95 V |
| oa21_2 | 2.24/2.00/2.43 | 23 | 18 | 27 | X2 channel MQB-N2 2.54 V > 1.95 V | X2 channel MQB-N2 2.29 V > 1.95 V | X2 channel MQB-N2 2.70 V > 1.95 V |
| oa21_4 | 1.90/1.71/2.06 | 9 | 8 | 33 | X0 junction forward VNB-N1 0.35 V > 0.3 V | X0 junction forward VNB-N1 0.35 V > 0.3 V | X3 gate-drain VPWR-MQB 2.09 V > 1.95 V |
| maj3_1 | 2.01/1.79/2.17 | 17 | 12 | 23 | X3 gate-drain VPWR-MQB 2.06 V > 1.95 V | X11 junction forward SQ-VPB 0.19 V > 0.1 V | X3 gate-drain VPWR-MQB 2.21 V > 1.95 V |
| maj3_2 | 2.04/1.82/2.21 | 21 | 12 | 27 | X3 gate-drain VPWR-MQB 2.11 V > 1.95 V | X20 junction forward SQ-VPB 0.22 V > 0.1 V | X3 gate-drain VPWR-MQB 2.26 V > 1.95 V |
| maj3_4 | 2.04/1.82/2.21 | 31 | 10 | 35 | X26 junction forward SQ-VPB 0.24 V > 0.1 V | X26 junction forward SQ-VPB 0.22 V > 0.1 V | X1 junction reverse SQ-VNB 2.21 V > 1.95 V |
| entry_1 | 1.96/1.80/2.11 | 7 | 5 | 19 | X13 junction forward D_b-VPB 0.16 V > 0.1 V | X13 junction forward D_b-VPB 0.20 V > 0.1 V | X10 channel D_b-VGND 2.11 V > 1.95 V |
