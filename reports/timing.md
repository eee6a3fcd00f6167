# Timing: the evaluation window, OpenSTA against ngspice (issue 15)

Written by `make timing` (entwine/views/window_sweep.py). The chain tests/cases/window_chain.v: hd dfxtp_1 registers on clk, SABL CLK = clk through hd clkinv_4 and entwine_sabl__clkbuf_4 (the block's clock convention), entry_1 x3 -> and2_1 -> or2_2 -> mux2_2 (A0 the late input) -> exit_1 -> register; y = c ? b : (a & b). Simulation: ngspice on the extracted SABL cells and the kit's hd spice netlists, the kit's full model library at the corner, ideal wires; clk a 50 % square wave (40 ps ramps); a, b, c change as clk falls and walk every ordered pair of their vectors once (65 judged cycles after 2 warm-up); a cycle is right when y is right and every SABL output reached full swing (0.9 VDD) with the other quiet (below 0.1 VDD), as the Liberty promises; a period passes when every judged cycle is right. The capturing register's clock comes through two hd clkdlybuf4s50_1, so it captures after the SABL clock falls: only the evaluation-window check can see a chain cut short. OpenSTA: the same Verilog, tests/cases/window_chain.sdc at the period, propagated clocks, lib/ and the kit's hd Liberty of the corner; met when the worst setup slack (which includes every SABL rail's setup_falling to its own CLK fall) and the worst minimum pulse width slack are >= 0.

A false sign-off (OpenSTA met where the simulation fails) fails `make timing` and `make check`; a period where OpenSTA is conservative is a row of the not-met list. Where OpenSTA is conservative, the library is: each rail's setup_falling is the largest over the late rail arriving 0.25 ns and 3 ns after CLK rises (the sense amplifier drifts while it waits, issue 14: mux2_2's A0 needs 257 ps to full swing at 3 ns and 225 ps at 0.25 ns at tt, 692 and 540 ps at ss), and over every ordered vector pair, while in this chain mux2_2's late rail comes about 0.5 ns (tt) and 1.1 ns (ss) after its CLK rises and A0 = 1 with S = 0 never meets A1 = 0.

Inputs digest: `4de803b848606cd4508f1931` (extracted netlists, kit models and measuring code; CI recomputes it).

## tt_025C_1v80

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA | agree |
|---|---|---|---|---|---|---|
| 1 | 17/65 | FAIL | -0.183 | 0.176 | VIOLATED | yes |
| 1.1 | 35/65 | FAIL | -0.133 | 0.226 | VIOLATED | yes |
| 1.2 | 52/65 | FAIL | -0.083 | 0.276 | VIOLATED | yes |
| 1.25 | 65/65 | pass | -0.058 | 0.301 | VIOLATED | no: OpenSTA conservative |
| 1.3 | 65/65 | pass | -0.033 | 0.326 | VIOLATED | no: OpenSTA conservative |
| 1.35 | 65/65 | pass | -0.008 | 0.351 | VIOLATED | no: OpenSTA conservative |
| 1.4 | 65/65 | pass | 0.017 | 0.376 | met | yes |
| 1.5 | 65/65 | pass | 0.067 | 0.426 | met | yes |
| 1.7 | 65/65 | pass | 0.167 | 0.526 | met | yes |
| 2 | 65/65 | pass | 0.317 | 0.676 | met | yes |

Verdicts agree at 7 of 10 periods; the simulation fails at 1.2 ns and passes from 1.25 ns; OpenSTA's worst setup slack crosses zero at 1.366 ns (linear between the periods that bracket it).
False sign-offs (OpenSTA met, the simulation fails): 0.

## ss_100C_1v60

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA | agree |
|---|---|---|---|---|---|---|
| 2.6 | 32/65 | FAIL | -0.409 | 0.663 | VIOLATED | yes |
| 2.8 | 49/65 | FAIL | -0.309 | 0.763 | VIOLATED | yes |
| 3 | 61/65 | FAIL | -0.209 | 0.863 | VIOLATED | yes |
| 3.1 | 65/65 | pass | -0.159 | 0.913 | VIOLATED | no: OpenSTA conservative |
| 3.2 | 65/65 | pass | -0.109 | 0.963 | VIOLATED | no: OpenSTA conservative |
| 3.3 | 65/65 | pass | -0.059 | 1.013 | VIOLATED | no: OpenSTA conservative |
| 3.4 | 65/65 | pass | -0.009 | 1.063 | VIOLATED | no: OpenSTA conservative |
| 3.5 | 65/65 | pass | 0.041 | 1.113 | met | yes |
| 3.7 | 65/65 | pass | 0.141 | 1.213 | met | yes |
| 4 | 65/65 | pass | 0.291 | 1.363 | met | yes |

Verdicts agree at 6 of 10 periods; the simulation fails at 3 ns and passes from 3.1 ns; OpenSTA's worst setup slack crosses zero at 3.418 ns (linear between the periods that bracket it).
False sign-offs (OpenSTA met, the simulation fails): 0.
