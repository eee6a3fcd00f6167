# entwine_sabl datasheets

One page per cell, written by `entwine.views.datasheet` from the catalogue, lib/ and reports/. Delay: CLK->Q rise (evaluation) at tt_025C_1v80, input slew 0.1 ns, load 5 fF; the exit cell and the clock buffers have no clock, their input's rising arc is given instead.

| cell | function | area (um2) | CLK->Q delay tt (ns) |
|---|---|---|---|
| [entwine_sabl__buf_1](entwine_sabl__buf_1.md) | Buffer (Q = A), dual rail: `A` | 38.7872 | 0.1653 |
| [entwine_sabl__buf_2](entwine_sabl__buf_2.md) | Buffer (Q = A), dual rail: `A` | 41.2896 | 0.1777 |
| [entwine_sabl__buf_4](entwine_sabl__buf_4.md) | Buffer (Q = A), dual rail: `A` | 51.2992 | 0.1604 |
| [entwine_sabl__and2_1](entwine_sabl__and2_1.md) | 2-input AND (Q_b gives NAND): `A & B` | 53.8016 | 0.2631 |
| [entwine_sabl__and2_2](entwine_sabl__and2_2.md) | 2-input AND (Q_b gives NAND): `A & B` | 53.8016 | 0.2548 |
| [entwine_sabl__and2_4](entwine_sabl__and2_4.md) | 2-input AND (Q_b gives NAND): `A & B` | 58.8064 | 0.2363 |
| [entwine_sabl__and3_1](entwine_sabl__and3_1.md) | 3-input AND (Q_b gives NAND): `A & B & C` | 48.7968 | 0.2479 |
| [entwine_sabl__and3_2](entwine_sabl__and3_2.md) | 3-input AND (Q_b gives NAND): `A & B & C` | 53.8016 | 0.2553 |
| [entwine_sabl__and3_4](entwine_sabl__and3_4.md) | 3-input AND (Q_b gives NAND): `A & B & C` | 63.8112 | 0.2937 |
| [entwine_sabl__or2_1](entwine_sabl__or2_1.md) | 2-input OR (Q_b gives NOR): `A | B` | 53.8016 | 0.2669 |
| [entwine_sabl__or2_2](entwine_sabl__or2_2.md) | 2-input OR (Q_b gives NOR): `A | B` | 53.8016 | 0.2588 |
| [entwine_sabl__or2_4](entwine_sabl__or2_4.md) | 2-input OR (Q_b gives NOR): `A | B` | 58.8064 | 0.2357 |
| [entwine_sabl__or3_1](entwine_sabl__or3_1.md) | 3-input OR (Q_b gives NOR): `A | B | C` | 48.7968 | 0.2446 |
| [entwine_sabl__or3_2](entwine_sabl__or3_2.md) | 3-input OR (Q_b gives NOR): `A | B | C` | 56.304 | 0.2996 |
| [entwine_sabl__or3_4](entwine_sabl__or3_4.md) | 3-input OR (Q_b gives NOR): `A | B | C` | 63.8112 | 0.2868 |
| [entwine_sabl__xor2_1](entwine_sabl__xor2_1.md) | 2-input XOR (Q_b gives XNOR): `A ^ B` | 61.3088 | 0.2988 |
| [entwine_sabl__xor2_2](entwine_sabl__xor2_2.md) | 2-input XOR (Q_b gives XNOR): `A ^ B` | 58.8064 | 0.2478 |
| [entwine_sabl__xor2_4](entwine_sabl__xor2_4.md) | 2-input XOR (Q_b gives XNOR): `A ^ B` | 68.816 | 0.2578 |
| [entwine_sabl__xor3_1](entwine_sabl__xor3_1.md) | 3-input XOR (Q_b gives XNOR): `A ^ B ^ C` | 61.3088 | 0.2645 |
| [entwine_sabl__xor3_2](entwine_sabl__xor3_2.md) | 3-input XOR (Q_b gives XNOR): `A ^ B ^ C` | 66.3136 | 0.2711 |
| [entwine_sabl__xor3_4](entwine_sabl__xor3_4.md) | 3-input XOR (Q_b gives XNOR): `A ^ B ^ C` | 76.3232 | 0.2747 |
| [entwine_sabl__mux2_1](entwine_sabl__mux2_1.md) | 2-to-1 multiplexer (Q_b gives its inverse): `S ? A1 : A0` | 61.3088 | 0.3019 |
| [entwine_sabl__mux2_2](entwine_sabl__mux2_2.md) | 2-to-1 multiplexer (Q_b gives its inverse): `S ? A1 : A0` | 61.3088 | 0.2917 |
| [entwine_sabl__mux2_4](entwine_sabl__mux2_4.md) | 2-to-1 multiplexer (Q_b gives its inverse): `S ? A1 : A0` | 68.816 | 0.3149 |
| [entwine_sabl__ao21_1](entwine_sabl__ao21_1.md) | 2-input AND into 2-input OR: `(A1 & A2) | B1` | 48.7968 | 0.2430 |
| [entwine_sabl__ao21_2](entwine_sabl__ao21_2.md) | 2-input AND into 2-input OR: `(A1 & A2) | B1` | 56.304 | 0.2732 |
| [entwine_sabl__ao21_4](entwine_sabl__ao21_4.md) | 2-input AND into 2-input OR: `(A1 & A2) | B1` | 63.8112 | 0.2852 |
| [entwine_sabl__oa21_1](entwine_sabl__oa21_1.md) | 2-input OR into 2-input AND: `(A1 | A2) & B1` | 48.7968 | 0.2450 |
| [entwine_sabl__oa21_2](entwine_sabl__oa21_2.md) | 2-input OR into 2-input AND: `(A1 | A2) & B1` | 56.304 | 0.2661 |
| [entwine_sabl__oa21_4](entwine_sabl__oa21_4.md) | 2-input OR into 2-input AND: `(A1 | A2) & B1` | 63.8112 | 0.2860 |
| [entwine_sabl__maj3_1](entwine_sabl__maj3_1.md) | 3-input majority: `(A & B) | (A & C) | (B & C)` | 56.304 | 0.2593 |
| [entwine_sabl__maj3_2](entwine_sabl__maj3_2.md) | 3-input majority: `(A & B) | (A & C) | (B & C)` | 61.3088 | 0.2674 |
| [entwine_sabl__maj3_4](entwine_sabl__maj3_4.md) | 3-input majority: `(A & B) | (A & C) | (B & C)` | 71.3184 | 0.2702 |
| [entwine_sabl__entry_1](entwine_sabl__entry_1.md) | Entry: static D from hd logic (stable before CLK rises) to a dual-rail pair: `D` | 43.792 | 0.1739 |
| [entwine_sabl__exit_1](entwine_sabl__exit_1.md) | Exit: dual-rail A/A_b to a static Q held through precharge: `A` | 18.768 | 0.1322 (A->Q, no clock) |
| [entwine_sabl__clkbuf_4](entwine_sabl__clkbuf_4.md) | Precharge clock buffer, matched rise and fall: `A` | 16.2656 | 0.1338 (A->X, no clock) |
| [entwine_sabl__clkbuf_8](entwine_sabl__clkbuf_8.md) | Precharge clock buffer, matched rise and fall: `A` | 28.7776 | 0.1263 (A->X, no clock) |
