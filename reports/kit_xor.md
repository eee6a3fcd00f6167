# KLayout XOR against every sky130_fd_sc_hd cell

Each cell against all 446 cells of the kit's sky130_fd_sc_hd.gds on diff, poly, li1, met1, aligned at the boundary's lower-left corner. Score = XOR area / union area summed over the four layers (0 = identical); equal means score <= 1e-09.

| cell | closest hd cell | score | diff XOR um2 | poly XOR um2 | li1 XOR um2 | met1 XOR um2 | equal? |
|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | sky130_fd_sc_hd__sdfbbp_1 | 0.5639 | 9.413 | 12.567 | 14.621 | 5.508 | no |
| entwine_sabl__buf_2 | sky130_fd_sc_hd__sedfxbp_2 | 0.5531 | 9.926 | 13.603 | 16.695 | 5.814 | no |
| entwine_sabl__buf_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.5882 | 10.152 | 17.348 | 22.623 | 14.563 | no |
| entwine_sabl__and2_1 | sky130_fd_sc_hd__sedfxbp_2 | 0.6258 | 12.243 | 14.481 | 20.770 | 12.636 | no |
| entwine_sabl__and2_2 | sky130_fd_sc_hd__sedfxbp_2 | 0.6177 | 12.505 | 14.899 | 20.303 | 12.529 | no |
| entwine_sabl__and2_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6384 | 16.167 | 17.962 | 25.040 | 16.316 | no |
| entwine_sabl__and3_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6155 | 12.092 | 14.386 | 17.468 | 10.980 | no |
| entwine_sabl__and3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6317 | 15.030 | 17.534 | 23.272 | 14.178 | no |
| entwine_sabl__and3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6707 | 20.001 | 18.940 | 26.403 | 19.376 | no |
| entwine_sabl__or2_1 | sky130_fd_sc_hd__sedfxbp_2 | 0.6253 | 12.243 | 14.481 | 20.655 | 12.636 | no |
| entwine_sabl__or2_2 | sky130_fd_sc_hd__sedfxbp_2 | 0.6173 | 12.505 | 14.899 | 20.187 | 12.529 | no |
| entwine_sabl__or2_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6390 | 16.167 | 17.962 | 25.026 | 16.316 | no |
| entwine_sabl__or3_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6149 | 12.092 | 14.386 | 17.506 | 10.747 | no |
| entwine_sabl__or3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6300 | 13.977 | 17.819 | 23.779 | 15.423 | no |
| entwine_sabl__or3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6721 | 20.030 | 18.940 | 26.222 | 19.247 | no |
| entwine_sabl__xor2_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6571 | 13.536 | 17.074 | 20.553 | 18.793 | no |
| entwine_sabl__xor2_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6422 | 14.821 | 17.996 | 24.740 | 17.439 | no |
| entwine_sabl__xor2_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6591 | 14.794 | 20.294 | 26.957 | 23.668 | no |
| entwine_sabl__xor3_1 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6900 | 20.778 | 18.365 | 25.119 | 18.692 | no |
| entwine_sabl__xor3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.7169 | 24.767 | 19.507 | 27.000 | 22.185 | no |
| entwine_sabl__xor3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.7501 | 29.992 | 21.171 | 29.780 | 28.929 | no |
| entwine_sabl__mux2_1 | sky130_fd_sc_hd__sedfxbp_2 | 0.6595 | 14.093 | 15.755 | 22.793 | 17.018 | no |
| entwine_sabl__mux2_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6475 | 14.892 | 19.111 | 25.356 | 18.530 | no |
| entwine_sabl__mux2_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6588 | 14.794 | 20.570 | 27.116 | 23.179 | no |
| entwine_sabl__ao21_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6211 | 12.440 | 14.550 | 17.754 | 10.595 | no |
| entwine_sabl__ao21_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6670 | 19.168 | 18.717 | 24.149 | 15.165 | no |
| entwine_sabl__ao21_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6733 | 20.087 | 19.047 | 26.331 | 18.990 | no |
| entwine_sabl__oa21_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6221 | 12.440 | 14.550 | 17.800 | 10.564 | no |
| entwine_sabl__oa21_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6670 | 19.168 | 18.717 | 24.144 | 15.165 | no |
| entwine_sabl__oa21_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6747 | 20.087 | 19.047 | 26.450 | 18.990 | no |
| entwine_sabl__maj3_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6698 | 16.553 | 15.230 | 18.867 | 16.031 | no |
| entwine_sabl__maj3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6854 | 20.636 | 18.266 | 25.490 | 19.280 | no |
| entwine_sabl__maj3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.7210 | 25.861 | 19.931 | 28.603 | 26.024 | no |
| entwine_sabl__entry_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.5884 | 11.296 | 13.550 | 16.174 | 8.140 | no |
| entwine_sabl__exit_1 | sky130_fd_sc_hd__a31o_4 | 0.4654 | 1.750 | 5.380 | 7.122 | 2.056 | no |
| entwine_sabl__clkbuf_4 | sky130_fd_sc_hd__o21ai_4 | 0.4507 | 1.095 | 5.483 | 6.984 | 1.186 | no |
| entwine_sabl__clkbuf_8 | sky130_fd_sc_hd__mux2_8 | 0.4442 | 1.753 | 9.290 | 10.877 | 2.994 | no |

Cells equal to a kit cell: 0 of 37. Score min 0.4442, max 0.7501.
