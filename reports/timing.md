# Timing: the evaluation window, OpenSTA against ngspice (the issues "OpenSTA must fail what fails" and "Cells right whenever their inputs arrive")

Written by `make timing` (entwine/views/window_sweep.py). 2 chain(s), each tests/cases/<chain>.v: hd dfxtp_1 registers on clk, SABL CLK = clk through hd clkinv_4 and entwine_sabl__clkbuf_4 (the block's clock convention), then window_chain: entry_1 x3 -> and2_1 -> or2_2 -> mux2_2 (A0 the late input) -> exit_1 -> register; y = c ? b : (a & b); window_chain3: entry_1 x3 -> maj3_1 -> xor3_1 (A the late input, B and C from the entry cells) -> ao21_1 (A1 the late input) -> exit_1 -> register; y = c | (!a & b), the three-input cells without the node precharge. Simulation: ngspice on the extracted SABL cells and the kit's hd spice netlists, the kit's full model library at the corner, ideal wires; clk a 50 % square wave (40 ps ramps); a, b, c change as clk falls and walk every ordered pair of their vectors once (65 judged cycles after 2 warm-up); a cycle is right when y is right and every SABL output reached full swing (0.9 VDD) with the other quiet (below 0.1 VDD), as the Liberty promises; a period passes when every planned cycle was judged (a run cut short is an error) and is right. The capturing register's clock comes through two hd clkdlybuf4s50_1, so it captures after the SABL clock falls: only the evaluation-window check can see a chain cut short. A run is simulated again only when its deck or an included netlist changed (run.key in its folder). OpenSTA: the same Verilog, tests/cases/<chain>.sdc at the period (with the sign-off derates the issue "One sign-off spec" gives, -late 1.05 and -early 0.95 on cells and nets: without them OpenSTA signed off window_chain at 3.7 ns at ss by 3 ps where ngspice failed 8 of 65 cycles, the Liberty's arcs 3-5 % short of the chain's stage delays there, `make timing` at c6abe0c), propagated clocks, lib/ and the kit's hd Liberty of the corner; met when the worst setup slack (which includes every SABL rail's setup_falling to its own CLK fall), the worst minimum pulse width slack, the worst max slew slack (every pin's max_transition; ours is lowered on an input whose slower rail resolves wrong) and the worst max capacitance slack are all >= 0.

A false sign-off (OpenSTA met where the simulation fails) fails `make timing` and `make check`; a period where OpenSTA is conservative is a row of the not-met list. Where OpenSTA is conservative in window_chain (0 of its periods in this run), the library is: each rail's setup_falling is the largest over the late rail arriving 0.25 ns and 3 ns after CLK rises (a cell without the node precharge of the issue "Cells right whenever their inputs arrive" drifts while it waits), and over every ordered vector pair, while in that chain mux2_2's late rail comes after its CLK rises and A0 = 1 with S = 0 never meets A1 = 0.

Inputs digest: `ef92072c2dde3c9145c85560` (extracted netlists, kit models and measuring code; CI recomputes it).

## window_chain, tt_025C_1v80

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 1 | 6/65 | FAIL | -0.296 | 0.094 | 1.342 | 0.127 | VIOLATED | yes |
| 1.1 | 24/65 | FAIL | -0.246 | 0.144 | 1.342 | 0.127 | VIOLATED | yes |
| 1.2 | 32/65 | FAIL | -0.196 | 0.194 | 1.342 | 0.127 | VIOLATED | yes |
| 1.25 | 32/65 | FAIL | -0.171 | 0.219 | 1.342 | 0.127 | VIOLATED | yes |
| 1.3 | 32/65 | FAIL | -0.146 | 0.244 | 1.342 | 0.127 | VIOLATED | yes |
| 1.35 | 40/65 | FAIL | -0.121 | 0.269 | 1.342 | 0.127 | VIOLATED | yes |
| 1.4 | 40/65 | FAIL | -0.096 | 0.294 | 1.342 | 0.127 | VIOLATED | yes |
| 1.5 | 57/65 | FAIL | -0.046 | 0.344 | 1.342 | 0.127 | VIOLATED | yes |
| 1.7 | 65/65 | pass | 0.054 | 0.444 | 1.342 | 0.127 | met | yes |
| 2 | 65/65 | pass | 0.204 | 0.594 | 1.342 | 0.127 | met | yes |

Verdicts agree at 10 of 10 periods; the simulation fails at 1.5 ns and passes from 1.7 ns; OpenSTA's worst setup slack crosses zero at 1.592 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 0 (worst slack 1.342 ns, at ckbuf/X), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 0.

## window_chain, ss_100C_1v60

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 2.6 | 24/65 | FAIL | -0.615 | 0.488 | 1.397 | 0.096 | VIOLATED | yes |
| 2.8 | 32/65 | FAIL | -0.515 | 0.588 | 1.397 | 0.096 | VIOLATED | yes |
| 3 | 32/65 | FAIL | -0.415 | 0.688 | 1.397 | 0.096 | VIOLATED | yes |
| 3.1 | 32/65 | FAIL | -0.365 | 0.738 | 1.397 | 0.096 | VIOLATED | yes |
| 3.2 | 33/65 | FAIL | -0.315 | 0.788 | 1.397 | 0.096 | VIOLATED | yes |
| 3.3 | 40/65 | FAIL | -0.265 | 0.838 | 1.397 | 0.096 | VIOLATED | yes |
| 3.4 | 40/65 | FAIL | -0.215 | 0.888 | 1.397 | 0.096 | VIOLATED | yes |
| 3.5 | 49/65 | FAIL | -0.165 | 0.938 | 1.397 | 0.096 | VIOLATED | yes |
| 3.7 | 57/65 | FAIL | -0.065 | 1.038 | 1.397 | 0.096 | VIOLATED | yes |
| 4 | 65/65 | pass | 0.085 | 1.188 | 1.397 | 0.096 | met | yes |

Verdicts agree at 10 of 10 periods; the simulation fails at 3.7 ns and passes from 4 ns; OpenSTA's worst setup slack crosses zero at 3.830 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 0 (worst slack 1.397 ns, at ffy/Q), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 0.

## window_chain3, tt_025C_1v80

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 1.2 | 0/65 | FAIL | -0.314 | 0.187 | -0.002 | 0.125 | VIOLATED | yes |
| 1.35 | 0/65 | FAIL | -0.239 | 0.262 | -0.002 | 0.125 | VIOLATED | yes |
| 1.5 | 30/65 | FAIL | -0.164 | 0.337 | -0.002 | 0.125 | VIOLATED | yes |
| 1.6 | 50/65 | FAIL | -0.114 | 0.387 | -0.002 | 0.125 | VIOLATED | yes |
| 1.7 | 60/65 | FAIL | -0.064 | 0.437 | -0.002 | 0.125 | VIOLATED | yes |
| 1.75 | 64/65 | FAIL | -0.039 | 0.462 | -0.002 | 0.125 | VIOLATED | yes |
| 1.8 | 65/65 | pass | -0.014 | 0.487 | -0.002 | 0.125 | VIOLATED | no: OpenSTA conservative |
| 1.9 | 65/65 | pass | 0.036 | 0.537 | -0.002 | 0.125 | VIOLATED | no: OpenSTA conservative |
| 2 | 65/65 | pass | 0.086 | 0.587 | -0.002 | 0.125 | VIOLATED | no: OpenSTA conservative |
| 2.2 | 65/65 | pass | 0.186 | 0.687 | -0.002 | 0.125 | VIOLATED | no: OpenSTA conservative |

Verdicts agree at 6 of 10 periods; the simulation fails at 1.75 ns and passes from 1.8 ns; OpenSTA's worst setup slack crosses zero at 1.828 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 10 (worst slack -0.002 ns, at g2/A), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 0.

## window_chain3, ss_100C_1v60

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 3.4 | 10/65 | FAIL | -1.009 | 0.773 | -0.040 | 0.096 | VIOLATED | yes |
| 3.8 | 37/65 | FAIL | -0.809 | 0.973 | -0.040 | 0.096 | VIOLATED | yes |
| 4.1 | 54/65 | FAIL | -0.659 | 1.123 | -0.040 | 0.096 | VIOLATED | yes |
| 4.4 | 62/65 | FAIL | -0.509 | 1.273 | -0.040 | 0.096 | VIOLATED | yes |
| 4.7 | 65/65 | pass | -0.359 | 1.423 | -0.040 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5 | 65/65 | pass | -0.209 | 1.573 | -0.040 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5.2 | 65/65 | pass | -0.109 | 1.673 | -0.040 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5.4 | 65/65 | pass | -0.009 | 1.773 | -0.040 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5.6 | 65/65 | pass | 0.091 | 1.873 | -0.040 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 6 | 65/65 | pass | 0.291 | 2.073 | -0.040 | 0.096 | VIOLATED | no: OpenSTA conservative |

Verdicts agree at 4 of 10 periods; the simulation fails at 4.4 ns and passes from 4.7 ns; OpenSTA's worst setup slack crosses zero at 5.417 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 10 (worst slack -0.040 ns, at g2/A), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 0.
