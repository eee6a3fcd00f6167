# Cells

Written by `make`; every figure measured in this run.

| cell | sites | area um2 | x hd peer | devices | Magic DRC | KLayout DRC | LVS | logic tt | logic ss | balance SQ/SQB, Q/Q_b |
|---|---|---|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | 31 | 38.7872 | 10.3 (buf_1) | 17 | 0 | 0 | match | pass | pass | 1.050, 1.076 |
| entwine_sabl__buf_2 | 33 | 41.2896 | 11.0 (buf_1) | 21 | 0 | 0 | match | pass | pass | 1.016, 1.022 |
| entwine_sabl__buf_4 | 41 | 51.2992 | 13.7 (buf_1) | 29 | 0 | 0 | match | pass | pass | 1.004, 1.021 |
| entwine_sabl__and2_1 | 43 | 53.8016 | 8.6 (and2_1) | 23 | 0 | 0 | match | pass | pass | 1.060, 1.037 |
| entwine_sabl__and2_2 | 43 | 53.8016 | 8.6 (and2_1) | 27 | 0 | 0 | match | pass | pass | 1.091, 1.046 |
| entwine_sabl__and2_4 | 47 | 58.8064 | 9.4 (and2_1) | 31 | 0 | 0 | match | pass | pass | 1.025, 1.084 |
| entwine_sabl__and3_1 | 39 | 48.7968 | 7.8 (and3_1) | 21 | 0 | 0 | match | pass | pass | 1.052, 1.075 |
| entwine_sabl__and3_2 | 43 | 53.8016 | 8.6 (and3_1) | 25 | 0 | 0 | match | pass | pass | 1.045, 1.019 |
| entwine_sabl__and3_4 | 51 | 63.8112 | 10.2 (and3_1) | 33 | 0 | 0 | match | pass | pass | 1.023, 1.085 |
| entwine_sabl__or2_1 | 43 | 53.8016 | 8.6 (or2_1) | 23 | 0 | 0 | match | pass | pass | 1.060, 1.037 |
| entwine_sabl__or2_2 | 43 | 53.8016 | 8.6 (or2_1) | 27 | 0 | 0 | match | pass | pass | 1.091, 1.046 |
| entwine_sabl__or2_4 | 47 | 58.8064 | 9.4 (or2_1) | 31 | 0 | 0 | match | pass | pass | 1.025, 1.084 |
| entwine_sabl__or3_1 | 39 | 48.7968 | 7.8 (or3_1) | 21 | 0 | 0 | match | pass | pass | 1.058, 1.018 |
| entwine_sabl__or3_2 | 45 | 56.304 | 9.0 (or3_1) | 27 | 0 | 0 | match | pass | pass | 1.089, 1.045 |
| entwine_sabl__or3_4 | 51 | 63.8112 | 10.2 (or3_1) | 33 | 0 | 0 | match | pass | pass | 1.026, 1.084 |
| entwine_sabl__xor2_1 | 49 | 61.3088 | 7.0 (xor2_1) | 26 | 0 | 0 | match | pass | pass | 1.052, 1.035 |
| entwine_sabl__xor2_2 | 47 | 58.8064 | 6.7 (xor2_1) | 27 | 0 | 0 | match | pass | pass | 1.055, 1.037 |
| entwine_sabl__xor2_4 | 55 | 68.816 | 7.9 (xor2_1) | 35 | 0 | 0 | match | pass | pass | 1.077, 1.075 |
| entwine_sabl__xor3_1 | 49 | 61.3088 | 2.6 (xor3_1) | 25 | 0 | 0 | match | pass | pass | 1.057, 1.019 |
| entwine_sabl__xor3_2 | 53 | 66.3136 | 2.8 (xor3_1) | 29 | 0 | 0 | match | pass | pass | 1.047, 1.019 |
| entwine_sabl__xor3_4 | 61 | 76.3232 | 3.2 (xor3_1) | 37 | 0 | 0 | match | pass | pass | 1.008, 1.041 |
| entwine_sabl__mux2_1 | 49 | 61.3088 | 5.4 (mux2_1) | 26 | 0 | 0 | match | pass | pass | 1.060, 1.037 |
| entwine_sabl__mux2_2 | 49 | 61.3088 | 5.4 (mux2_1) | 30 | 0 | 0 | match | pass | pass | 1.091, 1.046 |
| entwine_sabl__mux2_4 | 55 | 68.816 | 6.1 (mux2_1) | 35 | 0 | 0 | match | pass | pass | 1.092, 1.057 |
| entwine_sabl__ao21_1 | 39 | 48.7968 | 6.5 (a21o_1) | 21 | 0 | 0 | match | pass | pass | 1.057, 1.019 |
| entwine_sabl__ao21_2 | 45 | 56.304 | 7.5 (a21o_1) | 27 | 0 | 0 | match | pass | pass | 1.081, 1.045 |
| entwine_sabl__ao21_4 | 51 | 63.8112 | 8.5 (a21o_1) | 33 | 0 | 0 | match | pass | pass | 1.025, 1.084 |
| entwine_sabl__oa21_1 | 39 | 48.7968 | 6.5 (o21a_1) | 21 | 0 | 0 | match | pass | pass | 1.050, 1.076 |
| entwine_sabl__oa21_2 | 45 | 56.304 | 7.5 (o21a_1) | 27 | 0 | 0 | match | pass | pass | 1.081, 1.045 |
| entwine_sabl__oa21_4 | 51 | 63.8112 | 8.5 (o21a_1) | 33 | 0 | 0 | match | pass | pass | 1.025, 1.084 |
| entwine_sabl__maj3_1 | 45 | 56.304 | 5.6 (maj3_1) | 23 | 0 | 0 | match | pass | pass | 1.057, 1.019 |
| entwine_sabl__maj3_2 | 49 | 61.3088 | 6.1 (maj3_1) | 27 | 0 | 0 | match | pass | pass | 1.048, 1.019 |
| entwine_sabl__maj3_4 | 57 | 71.3184 | 7.1 (maj3_1) | 35 | 0 | 0 | match | pass | pass | 1.005, 1.041 |
| entwine_sabl__entry_1 | 35 | 43.792 | 11.7 (buf_1) | 19 | 0 | 0 | match | pass | pass | 1.051, 1.076 |
| entwine_sabl__exit_1 | 15 | 18.768 | 1.2 (dlxtp_1) | 10 | 0 | 0 | match | pass | pass | - |
| entwine_sabl__clkbuf_4 | 13 | 16.2656 | 2.2 (clkbuf_4) | 10 | 0 | 0 | match | pass | pass | - |
| entwine_sabl__clkbuf_8 | 23 | 28.7776 | 2.1 (clkbuf_8) | 20 | 0 | 0 | match | pass | pass | - |

37/37 cells pass every check.
