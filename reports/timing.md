# Timing: the evaluation window, OpenSTA against ngspice (issues 15 and 34)

Written by `make timing` (entwine/views/window_sweep.py). 2 chain(s), each tests/cases/<chain>.v: hd dfxtp_1 registers on clk, SABL CLK = clk through hd clkinv_4 and entwine_sabl__clkbuf_4 (the block's clock convention), then window_chain: entry_1 x3 -> and2_1 -> or2_2 -> mux2_2 (A0 the late input) -> exit_1 -> register; y = c ? b : (a & b); window_chain3: entry_1 x3 -> maj3_1 -> xor3_1 (A the late input, B and C from the entry cells) -> ao21_1 (A1 the late input) -> exit_1 -> register; y = c | (!a & b), the three-input cells without the node precharge. Simulation: ngspice on the extracted SABL cells and the kit's hd spice netlists, the kit's full model library at the corner, ideal wires; clk a 50 % square wave (40 ps ramps); a, b, c change as clk falls and walk every ordered pair of their vectors once (65 judged cycles after 2 warm-up); a cycle is right when y is right and every SABL output reached full swing (0.9 VDD) with the other quiet (below 0.1 VDD), as the Liberty promises; a period passes when every judged cycle is right. The capturing register's clock comes through two hd clkdlybuf4s50_1, so it captures after the SABL clock falls: only the evaluation-window check can see a chain cut short. OpenSTA: the same Verilog, tests/cases/<chain>.sdc at the period, propagated clocks, lib/ and the kit's hd Liberty of the corner; met when the worst setup slack (which includes every SABL rail's setup_falling to its own CLK fall), the worst minimum pulse width slack, the worst max slew slack (every pin's max_transition; ours is lowered on an input whose slower rail resolves wrong) and the worst max capacitance slack are all >= 0.

A false sign-off (OpenSTA met where the simulation fails) fails `make timing` and `make check`; a period where OpenSTA is conservative is a row of the not-met list. Where OpenSTA is conservative in window_chain, the library is: each rail's setup_falling is the largest over the late rail arriving 0.25 ns and 3 ns after CLK rises (a cell without the node precharge of issue 34 drifts while it waits: at 91ab4b3, before mux2_2 had it, its A0 needed 257 ps to full swing at 3 ns and 225 ps at 0.25 ns at tt, 692 and 540 ps at ss), and over every ordered vector pair, while in that chain mux2_2's late rail comes about 0.5 ns (tt) and 1.1 ns (ss) after its CLK rises and A0 = 1 with S = 0 never meets A1 = 0.

Inputs digest: `f0ac97dffa3c82ef541ec3eb` (extracted netlists, kit models and measuring code; CI recomputes it).

## window_chain, tt_025C_1v80

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 1 | 6/65 | FAIL | -0.237 | 0.095 | 1.342 | 0.127 | VIOLATED | yes |
| 1.1 | 24/65 | FAIL | -0.187 | 0.145 | 1.342 | 0.127 | VIOLATED | yes |
| 1.2 | 32/65 | FAIL | -0.137 | 0.195 | 1.342 | 0.127 | VIOLATED | yes |
| 1.25 | 32/65 | FAIL | -0.112 | 0.220 | 1.342 | 0.127 | VIOLATED | yes |
| 1.3 | 32/65 | FAIL | -0.087 | 0.245 | 1.342 | 0.127 | VIOLATED | yes |
| 1.35 | 40/65 | FAIL | -0.062 | 0.270 | 1.342 | 0.127 | VIOLATED | yes |
| 1.4 | 40/65 | FAIL | -0.037 | 0.295 | 1.342 | 0.127 | VIOLATED | yes |
| 1.5 | 57/65 | FAIL | 0.013 | 0.345 | 1.342 | 0.127 | met | NO: false sign-off |
| 1.7 | 65/65 | pass | 0.113 | 0.445 | 1.342 | 0.127 | met | yes |
| 2 | 65/65 | pass | 0.263 | 0.595 | 1.342 | 0.127 | met | yes |

Verdicts agree at 9 of 10 periods; the simulation fails at 1.5 ns and passes from 1.7 ns; OpenSTA's worst setup slack crosses zero at 1.474 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 0 (worst slack 1.342 ns, at ckbuf/X), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 1.

## window_chain, ss_100C_1v60

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 2.6 | 24/65 | FAIL | -0.486 | 0.489 | 1.397 | 0.096 | VIOLATED | yes |
| 2.8 | 32/65 | FAIL | -0.386 | 0.589 | 1.397 | 0.096 | VIOLATED | yes |
| 3 | 32/65 | FAIL | -0.286 | 0.689 | 1.397 | 0.096 | VIOLATED | yes |
| 3.1 | 32/65 | FAIL | -0.236 | 0.739 | 1.397 | 0.096 | VIOLATED | yes |
| 3.2 | 33/65 | FAIL | -0.186 | 0.789 | 1.397 | 0.096 | VIOLATED | yes |
| 3.3 | 40/65 | FAIL | -0.136 | 0.839 | 1.397 | 0.096 | VIOLATED | yes |
| 3.4 | 40/65 | FAIL | -0.086 | 0.889 | 1.397 | 0.096 | VIOLATED | yes |
| 3.5 | 49/65 | FAIL | -0.036 | 0.939 | 1.397 | 0.096 | VIOLATED | yes |
| 3.7 | 57/65 | FAIL | 0.064 | 1.039 | 1.397 | 0.096 | met | NO: false sign-off |
| 4 | 65/65 | pass | 0.214 | 1.189 | 1.397 | 0.096 | met | yes |

Verdicts agree at 9 of 10 periods; the simulation fails at 3.7 ns and passes from 4 ns; OpenSTA's worst setup slack crosses zero at 3.572 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 0 (worst slack 1.397 ns, at ffy/Q), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 1.

## window_chain3, tt_025C_1v80

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 1.2 | 0/65 | FAIL | -0.286 | 0.187 | -0.004 | 0.124 | VIOLATED | yes |
| 1.35 | 0/65 | FAIL | -0.211 | 0.262 | -0.004 | 0.124 | VIOLATED | yes |
| 1.5 | 30/65 | FAIL | -0.136 | 0.337 | -0.004 | 0.124 | VIOLATED | yes |
| 1.6 | 50/65 | FAIL | -0.086 | 0.387 | -0.004 | 0.124 | VIOLATED | yes |
| 1.7 | 60/65 | FAIL | -0.036 | 0.437 | -0.004 | 0.124 | VIOLATED | yes |
| 1.75 | 64/65 | FAIL | -0.011 | 0.462 | -0.004 | 0.124 | VIOLATED | yes |
| 1.8 | 65/65 | pass | 0.014 | 0.487 | -0.004 | 0.124 | VIOLATED | no: OpenSTA conservative |
| 1.9 | 65/65 | pass | 0.064 | 0.537 | -0.004 | 0.124 | VIOLATED | no: OpenSTA conservative |
| 2 | 65/65 | pass | 0.114 | 0.587 | -0.004 | 0.124 | VIOLATED | no: OpenSTA conservative |
| 2.2 | 65/65 | pass | 0.214 | 0.687 | -0.004 | 0.124 | VIOLATED | no: OpenSTA conservative |

Verdicts agree at 6 of 10 periods; the simulation fails at 1.75 ns and passes from 1.8 ns; OpenSTA's worst setup slack crosses zero at 1.772 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 10 (worst slack -0.004 ns, at g2/A), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 0.

## window_chain3, ss_100C_1v60

| period (ns) | cycles right | simulation | OpenSTA worst setup slack (ns) | OpenSTA min pulse width slack (ns) | OpenSTA worst max slew slack (ns) | OpenSTA worst max capacitance slack (pF) | OpenSTA | agree |
|---|---|---|---|---|---|---|---|---|
| 3.4 | 10/65 | FAIL | -0.983 | 0.774 | -0.042 | 0.096 | VIOLATED | yes |
| 3.8 | 37/65 | FAIL | -0.783 | 0.974 | -0.042 | 0.096 | VIOLATED | yes |
| 4.1 | 54/65 | FAIL | -0.633 | 1.124 | -0.042 | 0.096 | VIOLATED | yes |
| 4.4 | 62/65 | FAIL | -0.483 | 1.274 | -0.042 | 0.096 | VIOLATED | yes |
| 4.7 | 65/65 | pass | -0.333 | 1.424 | -0.042 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5 | 65/65 | pass | -0.183 | 1.574 | -0.042 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5.2 | 65/65 | pass | -0.083 | 1.674 | -0.042 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5.4 | 65/65 | pass | 0.017 | 1.774 | -0.042 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 5.6 | 65/65 | pass | 0.117 | 1.874 | -0.042 | 0.096 | VIOLATED | no: OpenSTA conservative |
| 6 | 65/65 | pass | 0.317 | 2.074 | -0.042 | 0.096 | VIOLATED | no: OpenSTA conservative |

Verdicts agree at 4 of 10 periods; the simulation fails at 4.4 ns and passes from 4.7 ns; OpenSTA's worst setup slack crosses zero at 5.366 ns (linear between the periods that bracket it).
OpenSTA's min pulse width check fails at 0 of 10 periods, max slew at 10 (worst slack -0.042 ns, at g2/A), max capacitance at 0.
False sign-offs (OpenSTA met, the simulation fails): 0.
