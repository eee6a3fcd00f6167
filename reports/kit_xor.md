# KLayout XOR against every sky130_fd_sc_hd cell

Each cell against all 446 cells of the kit's sky130_fd_sc_hd.gds on diff, poly, li1, met1, aligned at the boundary's lower-left corner. Score = XOR area / union area summed over the four layers (0 = identical); equal means score <= 1e-09.

| cell | closest hd cell | score | diff XOR um2 | poly XOR um2 | li1 XOR um2 | met1 XOR um2 | equal? |
|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | sky130_fd_sc_hd__sdfbbp_1 | 0.5639 | 9.413 | 12.567 | 14.621 | 5.508 | no |
| entwine_sabl__buf_2 | sky130_fd_sc_hd__sedfxbp_2 | 0.5531 | 9.926 | 13.603 | 16.695 | 5.814 | no |
| entwine_sabl__buf_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.5882 | 10.152 | 17.348 | 22.623 | 14.563 | no |
| entwine_sabl__and2_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.5977 | 11.374 | 13.975 | 17.120 | 10.910 | no |
| entwine_sabl__and2_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6289 | 15.960 | 17.277 | 22.501 | 12.337 | no |
| entwine_sabl__and2_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6705 | 19.668 | 19.441 | 25.674 | 18.566 | no |
| entwine_sabl__and3_1 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6615 | 18.988 | 17.623 | 24.576 | 14.897 | no |
| entwine_sabl__and3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6588 | 18.381 | 18.227 | 24.731 | 16.358 | no |
| entwine_sabl__and3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6888 | 21.448 | 19.506 | 27.930 | 22.535 | no |
| entwine_sabl__or2_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.5951 | 11.374 | 13.975 | 16.983 | 10.836 | no |
| entwine_sabl__or2_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6281 | 15.635 | 17.231 | 22.801 | 12.776 | no |
| entwine_sabl__or2_4 | sky130_fd_sc_hd__sdfbbn_2 | 0.6688 | 17.578 | 16.105 | 21.128 | 18.489 | no |
| entwine_sabl__or3_1 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6635 | 19.045 | 17.630 | 24.586 | 15.412 | no |
| entwine_sabl__or3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6471 | 15.068 | 18.018 | 25.108 | 17.053 | no |
| entwine_sabl__or3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6721 | 20.030 | 18.940 | 26.222 | 19.247 | no |
| entwine_sabl__xor2_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6601 | 15.720 | 15.735 | 19.337 | 16.066 | no |
| entwine_sabl__xor2_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6422 | 14.821 | 17.996 | 24.740 | 17.439 | no |
| entwine_sabl__xor2_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6591 | 14.794 | 20.294 | 26.957 | 23.668 | no |
| entwine_sabl__xor3_1 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6900 | 20.778 | 18.365 | 25.119 | 18.692 | no |
| entwine_sabl__xor3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.7192 | 24.767 | 19.507 | 26.908 | 22.185 | no |
| entwine_sabl__xor3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.7501 | 29.992 | 21.171 | 29.780 | 28.929 | no |
| entwine_sabl__mux2_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6306 | 13.166 | 15.262 | 18.677 | 15.191 | no |
| entwine_sabl__mux2_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6419 | 14.879 | 17.992 | 24.828 | 17.363 | no |
| entwine_sabl__mux2_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6588 | 14.794 | 20.570 | 27.116 | 23.179 | no |
| entwine_sabl__ao21_1 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6632 | 18.988 | 17.766 | 24.517 | 15.412 | no |
| entwine_sabl__ao21_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6609 | 18.381 | 18.369 | 24.703 | 16.874 | no |
| entwine_sabl__ao21_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6733 | 20.087 | 19.047 | 26.331 | 18.990 | no |
| entwine_sabl__oa21_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6294 | 13.223 | 14.986 | 18.625 | 15.089 | no |
| entwine_sabl__oa21_2 | sky130_fd_sc_hd__sedfxbp_2 | 0.6624 | 16.812 | 15.225 | 21.964 | 15.730 | no |
| entwine_sabl__oa21_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6901 | 21.506 | 19.644 | 27.755 | 23.436 | no |
| entwine_sabl__maj3_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.6698 | 16.553 | 15.230 | 18.867 | 16.031 | no |
| entwine_sabl__maj3_2 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.6854 | 20.636 | 18.266 | 25.490 | 19.280 | no |
| entwine_sabl__maj3_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 0.7232 | 25.861 | 19.931 | 28.519 | 26.024 | no |
| entwine_sabl__entry_1 | sky130_fd_sc_hd__sdfbbn_2 | 0.5884 | 11.296 | 13.550 | 16.174 | 8.140 | no |
| entwine_sabl__exit_1 | sky130_fd_sc_hd__a31o_4 | 0.4654 | 1.750 | 5.380 | 7.122 | 2.056 | no |
| entwine_sabl__clkbuf_4 | sky130_fd_sc_hd__o21ai_4 | 0.4507 | 1.095 | 5.483 | 6.984 | 1.186 | no |
| entwine_sabl__clkbuf_8 | sky130_fd_sc_hd__mux2_8 | 0.4442 | 1.753 | 9.290 | 10.877 | 2.994 | no |

Cells equal to a kit cell: 0 of 37. Score min 0.4442, max 0.7501.
