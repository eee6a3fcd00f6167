# Charge spread on the extracted netlists

Written by `python -m entwine spread`. Extracted netlists with parasitic capacitance at tt_025C_1v80, 2 ns cycle (1 ns precharge, 1 ns evaluation), one ngspice session per cell and style over a de Bruijn walk in which every ordered pair of input vectors occurs once (2 uncounted warm-up cycles). Inputs: each rail pair driven by an extracted entwine_sabl__buf_1 (hd peers: each input by the kit's sky130_fd_sc_hd__buf_1, stepping when the SABL driver's rail would rise); 5 fF on Q and on Q_b (hd: on X). The measured cell's VPB is tied to its VPWR. hd peers come from the kit's spice netlist, which carries no wiring or junction capacitance.

Inputs digest: `f403a5f9f9a34d612e88184f` (extracted netlists, kit models and measuring code; CI recomputes it).

- **setup**: data set up during precharge (the driver's clock rises 0.6 ns before CLK).
- **eval**: data arriving during evaluation (the driver shares CLK; the rail rises one buf_1 delay after CLK).

Charge per cycle Q: spread = (max-min)/mean, NSD = std/mean, NED = (max-min)/max. Folded current (every counted cycle on one period, 10 ps samples): σmax/Imax = max pointwise std over max mean; σ/I @peak = std/mean where the mean peaks; σmax/I there = max std over the mean at its own time (the paper's ratio; '-' where the mean current there is not drawn but returned).

| cell | style | cycles | Q fC | spread | bound | NSD | NED | σmax/Imax | σ/I @peak | σmax/I there | hd peer | hd Q fC | hd spread | hd NSD | hd NED | hd σmax/Imax | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| entwine_sabl__buf_1 | setup | 4 | 39.9 | 3.311% | 3.650% | 1.179% | 3.259% | 5.66% | 2.06% | 10.22% | buf_1 | 3.9 | 276.6% | 113.7% | 100.0% | 108.0% | pass |
| entwine_sabl__buf_1 | eval | 4 | 40.1 | 2.563% | 2.820% | 1.034% | 2.532% | 12.79% | 2.06% | 23.46% | buf_1 | 3.9 | 276.5% | 113.6% | 100.0% | 108.0% | pass |
| entwine_sabl__buf_2 | setup | 4 | 46.6 | 11.111% | 12.230% | 4.369% | 10.516% | 26.92% | 3.44% | 53.84% | buf_1 | 3.9 | 276.6% | 113.7% | 100.0% | 108.0% | pass |
| entwine_sabl__buf_2 | eval | 4 | 46.1 | 10.012% | 11.020% | 4.155% | 9.531% | 29.81% | 3.42% | 69.17% | buf_1 | 3.9 | 276.5% | 113.6% | 100.0% | 108.0% | pass |
| entwine_sabl__buf_4 | setup | 4 | 62.4 | 12.474% | 13.730% | 4.792% | 11.726% | 37.17% | 3.07% | 73.40% | buf_1 | 3.9 | 276.6% | 113.7% | 100.0% | 108.0% | pass |
| entwine_sabl__buf_4 | eval | 4 | 61.3 | 11.451% | 12.600% | 4.644% | 10.825% | 35.46% | 2.99% | 64.85% | buf_1 | 3.9 | 276.5% | 113.6% | 100.0% | 108.0% | pass |
| entwine_sabl__and2_1 | setup | 16 | 49.6 | 2.901% | 3.510% | 0.808% | 2.860% | 10.47% | 1.32% | 33.11% | and2_1 | 3.3 | 382.8% | 135.3% | 107.0% | 155.5% | pass |
| entwine_sabl__and2_1 | eval | 16 | 50.6 | 3.023% | 2.170% | 0.840% | 2.989% | 11.00% | 1.32% | 34.92% | and2_1 | 3.3 | 383.6% | 135.6% | 106.9% | 155.5% | FAIL |
| entwine_sabl__and2_2 | setup | 16 | 56.5 | 3.725% | 3.240% | 1.066% | 3.659% | 16.89% | 1.36% | 60.73% | and2_1 | 3.3 | 382.8% | 135.3% | 107.0% | 155.5% | FAIL |
| entwine_sabl__and2_2 | eval | 16 | 56.2 | 3.337% | 3.140% | 0.935% | 3.296% | 17.67% | 1.36% | 57.74% | and2_1 | 3.3 | 383.6% | 135.6% | 106.9% | 155.5% | FAIL |
| entwine_sabl__and2_4 | setup | 16 | 73.1 | 3.966% | 4.010% | 1.245% | 3.894% | 24.21% | 1.61% | 56.52% | and2_1 | 3.3 | 382.8% | 135.3% | 107.0% | 155.5% | pass |
| entwine_sabl__and2_4 | eval | 16 | 72.1 | 4.683% | 2.850% | 1.659% | 4.621% | 24.97% | 1.60% | 61.73% | and2_1 | 3.3 | 383.6% | 135.6% | 106.9% | 155.5% | FAIL |
| entwine_sabl__and3_1 | setup | 64 | 55.0 | 6.195% | 4.480% | 1.461% | 5.951% | 7.98% | 0.43% | 70.37% | and3_1 | 2.1 | 631.2% | 179.9% | 113.7% | 168.3% | FAIL |
| entwine_sabl__and3_1 | eval | 64 | 56.7 | 5.746% | 3.810% | 1.283% | 5.514% | 8.32% | 0.43% | 73.04% | and3_1 | 2.1 | 630.9% | 179.5% | 113.7% | 168.3% | FAIL |
| entwine_sabl__and3_2 | setup | 64 | 62.1 | 5.837% | 4.140% | 1.579% | 5.727% | 13.59% | 0.43% | 47.79% | and3_1 | 2.1 | 631.2% | 179.9% | 113.7% | 168.3% | FAIL |
| entwine_sabl__and3_2 | eval | 64 | 63.4 | 6.464% | 3.720% | 1.590% | 6.363% | 13.76% | 0.43% | 48.24% | and3_1 | 2.1 | 630.9% | 179.5% | 113.7% | 168.3% | FAIL |
| entwine_sabl__and3_4 | setup | 64 | 80.5 | 4.830% | 4.690% | 1.274% | 4.753% | 21.56% | 0.85% | 53.67% | and3_1 | 2.1 | 631.2% | 179.9% | 113.7% | 168.3% | FAIL |
| entwine_sabl__and3_4 | eval | 64 | 81.0 | 6.037% | 3.630% | 1.418% | 5.945% | 21.67% | 0.83% | 55.84% | and3_1 | 2.1 | 630.9% | 179.5% | 113.7% | 168.3% | FAIL |
| entwine_sabl__or2_1 | setup | 16 | 49.2 | 7.073% | 3.590% | 2.412% | 6.860% | 9.14% | 0.35% | 31.67% | or2_1 | 3.2 | 395.0% | 139.1% | 106.2% | 185.8% | FAIL |
| entwine_sabl__or2_1 | eval | 16 | 49.9 | 8.910% | 4.540% | 2.780% | 8.601% | 8.39% | 0.35% | 28.96% | or2_1 | 3.2 | 395.2% | 139.1% | 106.2% | 185.8% | FAIL |
| entwine_sabl__or2_2 | setup | 16 | 53.7 | 8.933% | 3.820% | 3.192% | 8.457% | 19.85% | 0.52% | 68.34% | or2_1 | 3.2 | 395.0% | 139.1% | 106.2% | 185.8% | FAIL |
| entwine_sabl__or2_2 | eval | 16 | 53.7 | 7.681% | 5.060% | 2.759% | 7.295% | 18.95% | 0.51% | 70.12% | or2_1 | 3.2 | 395.2% | 139.1% | 106.2% | 185.8% | FAIL |
| entwine_sabl__or2_4 | setup | 16 | 71.0 | 6.067% | 3.850% | 2.056% | 5.855% | 26.84% | 2.31% | 67.21% | or2_1 | 3.2 | 395.0% | 139.1% | 106.2% | 185.8% | FAIL |
| entwine_sabl__or2_4 | eval | 16 | 70.1 | 4.243% | 4.190% | 1.401% | 4.121% | 25.00% | 2.32% | 59.05% | or2_1 | 3.2 | 395.2% | 139.1% | 106.2% | 185.8% | FAIL |
| entwine_sabl__or3_1 | setup | 64 | 56.7 | 5.451% | 4.000% | 1.465% | 5.355% | 7.98% | 0.33% | 59.09% | or3_1 | 2.1 | 663.9% | 184.2% | 112.1% | 173.0% | FAIL |
| entwine_sabl__or3_1 | eval | 64 | 58.4 | 7.258% | 6.750% | 1.669% | 7.098% | 7.80% | 0.33% | 37.73% | or3_1 | 2.1 | 660.4% | 183.5% | 112.0% | 173.0% | FAIL |
| entwine_sabl__or3_2 | setup | 64 | 61.3 | 6.926% | 4.230% | 1.875% | 6.609% | 14.05% | 0.31% | 47.40% | or3_1 | 2.1 | 663.9% | 184.2% | 112.1% | 173.0% | FAIL |
| entwine_sabl__or3_2 | eval | 64 | 62.6 | 6.090% | 6.000% | 1.588% | 5.815% | 13.64% | 0.31% | 45.53% | or3_1 | 2.1 | 660.4% | 183.5% | 112.0% | 173.0% | FAIL |
| entwine_sabl__or3_4 | setup | 64 | 68.4 | 3.491% | 3.850% | 0.764% | 3.463% | 41.60% | 33.65% | 45.47% | or3_1 | 2.1 | 663.9% | 184.2% | 112.1% | 173.0% | pass |
| entwine_sabl__or3_4 | eval | 64 | 66.1 | 4.485% | 4.940% | 1.121% | 4.409% | 43.70% | 34.35% | 50.81% | or3_1 | 2.1 | 660.4% | 183.5% | 112.0% | 173.0% | pass |
| entwine_sabl__xor2_1 | setup | 16 | 56.4 | 5.930% | 4.030% | 2.481% | 5.766% | 3.26% | 0.09% | 19.03% | xor2_1 | 4.9 | 452.9% | 137.0% | 127.5% | 180.0% | FAIL |
| entwine_sabl__xor2_1 | eval | 16 | 58.3 | 7.529% | 4.190% | 2.803% | 7.251% | 4.23% | 0.09% | 25.92% | xor2_1 | 4.9 | 452.9% | 136.8% | 127.6% | 180.0% | FAIL |
| entwine_sabl__xor2_2 | setup | 16 | 65.1 | 2.717% | 3.170% | 0.808% | 2.679% | 2.58% | 1.07% | 18.78% | xor2_1 | 4.9 | 452.9% | 137.0% | 127.5% | 180.0% | pass |
| entwine_sabl__xor2_2 | eval | 16 | 66.6 | 3.133% | 4.170% | 1.017% | 3.078% | 2.96% | 1.07% | 32.25% | xor2_1 | 4.9 | 452.9% | 136.8% | 127.6% | 180.0% | pass |
| entwine_sabl__xor2_4 | setup | 16 | 79.3 | 3.852% | 4.140% | 1.498% | 3.777% | 8.88% | 0.27% | 28.02% | xor2_1 | 4.9 | 452.9% | 137.0% | 127.5% | 180.0% | pass |
| entwine_sabl__xor2_4 | eval | 16 | 79.8 | 4.072% | 4.100% | 1.649% | 3.992% | 10.03% | 0.24% | 35.55% | xor2_1 | 4.9 | 452.9% | 136.8% | 127.6% | 180.0% | pass |
| entwine_sabl__xor3_1 | setup | 64 | 52.7 | 3.406% | 3.750% | 0.821% | 3.352% | 5.75% | 2.14% | 17.22% | xor3_1 | 11.9 | 244.0% | 63.0% | 100.0% | 71.6% | pass |
| entwine_sabl__xor3_1 | eval | 64 | 47.6 | 4.886% | 5.380% | 1.091% | 4.764% | 6.03% | 2.13% | 16.91% | xor3_1 | 11.9 | 243.9% | 63.0% | 100.0% | 71.6% | pass |
| entwine_sabl__xor3_2 | setup | 64 | 60.1 | 3.412% | 3.760% | 0.905% | 3.357% | 12.41% | 4.23% | 23.48% | xor3_1 | 11.9 | 244.0% | 63.0% | 100.0% | 71.6% | pass |
| entwine_sabl__xor3_2 | eval | 64 | 54.5 | 4.650% | 5.120% | 1.085% | 4.545% | 11.73% | 4.22% | 23.61% | xor3_1 | 11.9 | 243.9% | 63.0% | 100.0% | 71.6% | pass |
| entwine_sabl__xor3_4 | setup | 64 | 74.5 | 5.631% | 6.200% | 2.082% | 5.473% | 10.80% | 0.43% | 36.00% | xor3_1 | 11.9 | 244.0% | 63.0% | 100.0% | 71.6% | pass |
| entwine_sabl__xor3_4 | eval | 64 | 69.0 | 6.614% | 7.280% | 2.386% | 6.403% | 9.89% | 0.21% | 19.78% | xor3_1 | 11.9 | 243.9% | 63.0% | 100.0% | 71.6% | pass |
| entwine_sabl__mux2_1 | setup | 64 | 56.1 | 7.466% | 3.860% | 2.883% | 7.168% | 5.38% | 0.20% | 34.56% | mux2_1 | 5.3 | 320.8% | 95.5% | 106.0% | 132.1% | FAIL |
| entwine_sabl__mux2_1 | eval | 64 | 57.6 | 7.575% | 3.700% | 2.787% | 7.280% | 5.30% | 0.20% | 34.23% | mux2_1 | 5.3 | 320.4% | 95.4% | 106.0% | 132.1% | FAIL |
| entwine_sabl__mux2_2 | setup | 64 | 64.6 | 3.398% | 3.880% | 0.849% | 3.334% | 10.26% | 0.97% | 38.44% | mux2_1 | 5.3 | 320.8% | 95.5% | 106.0% | 132.1% | pass |
| entwine_sabl__mux2_2 | eval | 64 | 65.4 | 3.249% | 3.840% | 0.870% | 3.190% | 11.18% | 0.97% | 49.51% | mux2_1 | 5.3 | 320.4% | 95.4% | 106.0% | 132.1% | pass |
| entwine_sabl__mux2_4 | setup | 64 | 81.0 | 3.553% | 3.940% | 1.147% | 3.491% | 13.49% | 0.35% | 43.49% | mux2_1 | 5.3 | 320.8% | 95.5% | 106.0% | 132.1% | pass |
| entwine_sabl__mux2_4 | eval | 64 | 80.9 | 3.246% | 3.620% | 1.010% | 3.195% | 13.30% | 0.33% | 44.81% | mux2_1 | 5.3 | 320.4% | 95.4% | 106.0% | 132.1% | pass |
| entwine_sabl__ao21_1 | setup | 64 | 57.7 | 6.832% | 4.870% | 2.527% | 6.636% | 5.55% | 0.18% | 41.66% | a21o_1 | 4.4 | 384.7% | 111.9% | 128.6% | 128.7% | FAIL |
| entwine_sabl__ao21_1 | eval | 64 | 59.2 | 7.059% | 5.920% | 2.496% | 6.843% | 5.88% | 0.18% | 44.47% | a21o_1 | 4.4 | 385.6% | 111.9% | 128.6% | 128.7% | FAIL |
| entwine_sabl__ao21_2 | setup | 64 | 62.8 | 7.870% | 4.810% | 2.824% | 7.525% | 9.84% | 0.42% | 66.82% | a21o_1 | 4.4 | 384.7% | 111.9% | 128.6% | 128.7% | FAIL |
| entwine_sabl__ao21_2 | eval | 64 | 63.8 | 7.372% | 5.260% | 2.795% | 7.057% | 9.98% | 0.42% | 69.98% | a21o_1 | 4.4 | 385.6% | 111.9% | 128.6% | 128.7% | FAIL |
| entwine_sabl__ao21_4 | setup | 64 | 67.9 | 4.116% | 4.530% | 1.080% | 4.040% | 23.40% | 12.20% | 51.70% | a21o_1 | 4.4 | 384.7% | 111.9% | 128.6% | 128.7% | pass |
| entwine_sabl__ao21_4 | eval | 64 | 65.0 | 3.992% | 4.400% | 1.135% | 3.923% | 24.28% | 12.47% | 53.99% | a21o_1 | 4.4 | 385.6% | 111.9% | 128.6% | 128.7% | pass |
| entwine_sabl__oa21_1 | setup | 64 | 56.5 | 7.311% | 4.430% | 2.763% | 7.006% | 6.20% | 0.17% | 58.98% | o21a_1 | 4.4 | 382.1% | 111.0% | 130.1% | 139.4% | FAIL |
| entwine_sabl__oa21_1 | eval | 64 | 58.2 | 7.724% | 4.390% | 2.810% | 7.383% | 6.08% | 0.17% | 56.80% | o21a_1 | 4.4 | 381.3% | 110.9% | 129.9% | 139.4% | FAIL |
| entwine_sabl__oa21_2 | setup | 64 | 63.5 | 6.614% | 4.830% | 2.464% | 6.441% | 9.82% | 0.45% | 47.57% | o21a_1 | 4.4 | 382.1% | 111.0% | 130.1% | 139.4% | FAIL |
| entwine_sabl__oa21_2 | eval | 64 | 64.4 | 6.555% | 5.640% | 2.395% | 6.377% | 9.50% | 0.44% | 47.59% | o21a_1 | 4.4 | 381.3% | 110.9% | 129.9% | 139.4% | FAIL |
| entwine_sabl__oa21_4 | setup | 64 | 81.3 | 4.340% | 4.680% | 1.752% | 4.263% | 13.24% | 1.20% | 65.58% | o21a_1 | 4.4 | 382.1% | 111.0% | 130.1% | 139.4% | pass |
| entwine_sabl__oa21_4 | eval | 64 | 81.6 | 4.899% | 5.000% | 1.626% | 4.788% | 13.37% | 1.23% | 59.61% | o21a_1 | 4.4 | 381.3% | 110.9% | 129.9% | 139.4% | pass |
| entwine_sabl__maj3_1 | setup | 64 | 50.0 | 3.775% | 4.160% | 0.918% | 3.716% | 11.38% | 1.95% | 33.80% | maj3_1 | 4.9 | 288.9% | 100.6% | 115.4% | 136.0% | pass |
| entwine_sabl__maj3_1 | eval | 64 | 47.0 | 4.281% | 4.710% | 0.943% | 4.193% | 11.43% | 1.95% | 30.60% | maj3_1 | 4.9 | 288.8% | 100.6% | 115.4% | 136.0% | pass |
| entwine_sabl__maj3_2 | setup | 64 | 57.5 | 3.861% | 4.250% | 0.983% | 3.798% | 20.03% | 3.85% | 48.17% | maj3_1 | 4.9 | 288.9% | 100.6% | 115.4% | 136.0% | pass |
| entwine_sabl__maj3_2 | eval | 64 | 53.9 | 4.282% | 4.720% | 0.973% | 4.192% | 19.38% | 3.84% | 42.16% | maj3_1 | 4.9 | 288.8% | 100.6% | 115.4% | 136.0% | pass |
| entwine_sabl__maj3_4 | setup | 64 | 72.1 | 7.079% | 7.790% | 2.464% | 6.843% | 22.83% | 0.61% | 45.90% | maj3_1 | 4.9 | 288.9% | 100.6% | 115.4% | 136.0% | pass |
| entwine_sabl__maj3_4 | eval | 64 | 68.4 | 7.206% | 7.930% | 2.389% | 6.966% | 22.16% | 0.51% | 44.97% | maj3_1 | 4.9 | 288.8% | 100.6% | 115.4% | 136.0% | pass |

16/33 SABL cells pass (spread below the bound of entwine/checks/spread_bounds.py and below the hd peer's, both styles, logic right every cycle).
- entwine_sabl__and2_1: eval: spread 3.023% is not below its bound 2.170%
- entwine_sabl__and2_2: setup: spread 3.725% is not below its bound 3.240%; eval: spread 3.337% is not below its bound 3.140%
- entwine_sabl__and2_4: eval: spread 4.683% is not below its bound 2.850%
- entwine_sabl__and3_1: setup: spread 6.195% is not below its bound 4.480%; eval: spread 5.746% is not below its bound 3.810%
- entwine_sabl__and3_2: setup: spread 5.837% is not below its bound 4.140%; eval: spread 6.464% is not below its bound 3.720%
- entwine_sabl__and3_4: setup: spread 4.830% is not below its bound 4.690%; eval: spread 6.037% is not below its bound 3.630%
- entwine_sabl__or2_1: setup: spread 7.073% is not below its bound 3.590%; eval: spread 8.910% is not below its bound 4.540%
- entwine_sabl__or2_2: setup: spread 8.933% is not below its bound 3.820%; eval: spread 7.681% is not below its bound 5.060%
- entwine_sabl__or2_4: setup: spread 6.067% is not below its bound 3.850%; eval: spread 4.243% is not below its bound 4.190%
- entwine_sabl__or3_1: setup: spread 5.451% is not below its bound 4.000%; eval: spread 7.258% is not below its bound 6.750%
- entwine_sabl__or3_2: setup: spread 6.926% is not below its bound 4.230%; eval: spread 6.090% is not below its bound 6.000%
- entwine_sabl__xor2_1: setup: spread 5.930% is not below its bound 4.030%; eval: spread 7.529% is not below its bound 4.190%
- entwine_sabl__mux2_1: setup: spread 7.466% is not below its bound 3.860%; eval: spread 7.575% is not below its bound 3.700%
- entwine_sabl__ao21_1: setup: spread 6.832% is not below its bound 4.870%; eval: spread 7.059% is not below its bound 5.920%
- entwine_sabl__ao21_2: setup: spread 7.870% is not below its bound 4.810%; eval: spread 7.372% is not below its bound 5.260%
- entwine_sabl__oa21_1: setup: spread 7.311% is not below its bound 4.430%; eval: spread 7.724% is not below its bound 4.390%
- entwine_sabl__oa21_2: setup: spread 6.614% is not below its bound 4.830%; eval: spread 6.555% is not below its bound 5.640%

Folded VPWR current, mean and ±σ band: `docs/entwine_sabl__xor2_1.folded.png`.
