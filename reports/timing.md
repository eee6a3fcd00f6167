# Timing: the evaluation window, OpenSTA against ngspice (issue 15)

Written by `make timing` (entwine/views/window_sweep.py). The chain tests/cases/window_chain.v: hd dfxtp_1 registers on clk, SABL CLK = clk through hd clkinv_4 and entwine_sabl__clkbuf_4 (the block's clock convention), entry_1 x3 -> and2_1 -> or2_2 -> mux2_2 (A0 the late input) -> exit_1 -> register; y = c ? b : (a & b). Simulation: ngspice on the extracted SABL cells and the kit's hd spice netlists, the kit's full model library at the corner, ideal wires; clk a 50 % square wave (40 ps ramps); a, b, c change as clk falls and walk every ordered pair of their vectors once (65 judged cycles after 2 warm-up); a cycle is right when y is right and every SABL output reached full swing (0.9 VDD) with the other quiet (below 0.1 VDD), as the Liberty promises; a period passes when every judged cycle is right. The capturing register's clock comes through two hd clkdlybuf4s50_1, so it captures after the SABL clock falls: only the evaluation-window check can see a chain cut short. OpenSTA: the same Verilog, tests/cases/window_chain.sdc at the period, propagated clocks, lib/ and the kit's hd Liberty of the corner; met when the worst setup slack (which includes every SABL rail's setup_falling to its own CLK fall) and the worst minimum pulse width slack are >= 0.

A false sign-off (OpenSTA met where the simulation fails) fails `make timing` and `make check`; a period where OpenSTA is conservative is a row of the not-met list. Where OpenSTA is conservative, the library is: each rail's setup_falling is the largest over the late rail arriving 0.25 ns and 3 ns after CLK rises (a cell without the node precharge of issue 34 drifts while it waits: at 91ab4b3, before mux2_2 had it, its A0 needed 257 ps to full swing at 3 ns and 225 ps at 0.25 ns at tt, 692 and 540 ps at ss), and over every ordered vector pair, while in this chain mux2_2's late rail comes about 0.5 ns (tt) and 1.1 ns (ss) after its CLK rises and A0 = 1 with S = 0 never meets A1 = 0.

Inputs digest: `12cd2c3c2cfe11ecf8dedde9` (extracted netlists, kit models and measuring code; CI recomputes it).

## tt_025C_1v80

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA | agree |
|---|---|---|---|---|---|---|
| 1 | 16/65 | FAIL | -0.178 | 0.135 | VIOLATED | yes |
| 1.1 | 33/65 | FAIL | -0.128 | 0.185 | VIOLATED | yes |
| 1.2 | 49/65 | FAIL | -0.078 | 0.235 | VIOLATED | yes |
| 1.25 | 57/65 | FAIL | -0.053 | 0.260 | VIOLATED | yes |
| 1.3 | 57/65 | FAIL | -0.028 | 0.285 | VIOLATED | yes |
| 1.35 | 65/65 | pass | -0.003 | 0.310 | VIOLATED | no: OpenSTA conservative |
| 1.4 | 65/65 | pass | 0.022 | 0.335 | met | yes |
| 1.5 | 65/65 | pass | 0.072 | 0.385 | met | yes |
| 1.7 | 65/65 | pass | 0.172 | 0.485 | met | yes |
| 2 | 65/65 | pass | 0.322 | 0.635 | met | yes |

Verdicts agree at 9 of 10 periods; the simulation fails at 1.3 ns and passes from 1.35 ns; OpenSTA's worst setup slack crosses zero at 1.356 ns (linear between the periods that bracket it).
False sign-offs (OpenSTA met, the simulation fails): 0.

## ss_100C_1v60

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA | agree |
|---|---|---|---|---|---|---|
| 2.6 | 40/65 | FAIL | -0.307 | 0.597 | VIOLATED | yes |
| 2.8 | 49/65 | FAIL | -0.207 | 0.697 | VIOLATED | yes |
| 3 | 57/65 | FAIL | -0.107 | 0.797 | VIOLATED | yes |
| 3.1 | 57/65 | FAIL | -0.057 | 0.847 | VIOLATED | yes |
| 3.2 | 62/65 | FAIL | -0.007 | 0.897 | VIOLATED | yes |
| 3.3 | 65/65 | pass | 0.043 | 0.947 | met | yes |
| 3.4 | 65/65 | pass | 0.093 | 0.997 | met | yes |
| 3.5 | 65/65 | pass | 0.143 | 1.047 | met | yes |
| 3.7 | 65/65 | pass | 0.243 | 1.147 | met | yes |
| 4 | 65/65 | pass | 0.393 | 1.297 | met | yes |

Verdicts agree at 10 of 10 periods; the simulation fails at 3.2 ns and passes from 3.3 ns; OpenSTA's worst setup slack crosses zero at 3.214 ns (linear between the periods that bracket it).
False sign-offs (OpenSTA met, the simulation fails): 0.
