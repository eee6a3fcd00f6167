# entwine_sabl__xor3_2

3-input XOR (Q_b gives XNOR). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__xor3_1`.

## Function

```
Q = A ^ B ^ C
Q_b = !(A ^ B ^ C)
```

Liberty function: `Q = (CLK&((A&B&C)|(A&B_b&C_b)|(A_b&B&C_b)|(A_b&B_b&C)))`, `Q_b = (CLK&((A&B&C_b)|(A&B_b&C)|(A_b&B&C)|(A_b&B_b&C_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | C | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.22 |
| `A` | input | signal | data rail, true of A | 1.12 |
| `A_b` | input | signal | data rail, complement of A | 1.16 |
| `B` | input | signal | data rail, true of B | 2.06 |
| `B_b` | input | signal | data rail, complement of B | 2.22 |
| `C` | input | signal | data rail, true of C | 2.17 |
| `C_b` | input | signal | data rail, complement of C | 2.27 |
| `Q` | output | signal | data rail, true | - |
| `Q_b` | output | signal | data rail, complement | - |
| `VGND` | inout | ground | ground | - |
| `VNB` | inout | ground | p-well bias (ground) | - |
| `VPB` | inout | power | n-well bias (power) | - |
| `VPWR` | inout | power | power | - |

## Size

Site `unithd` 0.46 um wide, row 2.72 um; sites and area from reports/cells.md, the peer's width from the kit's .mag.

| sites | width x height (um, LEF SIZE) | area (um2) | hd peer | peer sites | width / peer's |
|---|---|---|---|---|---|
| 53 | 24.380 x 2.720 | 66.3136 | `sky130_fd_sc_hd__xor3_1` | 19 | 2.8 |

## Layout

![entwine_sabl__xor3_2 layout](entwine_sabl__xor3_2.png)

Rendered by KLayout from build/gds/entwine_sabl__xor3_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2680 | 0.4040 | 0.2972 (`C`) | 22.87 | 68.01 | 90.88 |
| `Q_b` | 0.2475 | 0.3756 | 0.2744 (`B`) | 23.96 | 63.49 | 87.45 |

Leakage: mean 9.29 pW (cell_leakage_power), range 6.03 to 9.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4010 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6135 | 0.6440 | 0.7314 (`C`) | 16.09 | 45.36 | 61.45 |
| `Q_b` | 0.5417 | 0.6332 | 0.6029 (`C_b`) | 17.33 | 43.80 | 61.13 |

Leakage: mean 21 pW (cell_leakage_power), range 19 to 37.3 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.9160 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1456 | 0.3010 | 0.1706 (`C`) | 26.88 | 82.35 | 109.23 |
| `Q_b` | 0.1382 | 0.2755 | 0.1628 (`B_b`) | 28.07 | 71.92 | 99.98 |

Leakage: mean 34.6 pW (cell_leakage_power), range 21.6 to 36.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2540 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.3117 | 0.9487 | faster rail only |
| `A_b` | 0.2675 | 0.7200 | 0.1694 |
| `B` | 0.4408 | 0.7313 | 0.1401 |
| `B_b` | 0.4765 | 0.7838 | 0.1404 |
| `C` | 0.1804 | 0.5993 | 0.0939 |
| `C_b` | 0.1802 | 0.6204 | 0.0955 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0114 | 0.0414 | 0.0320 |
| `A_b` | rise | 0.0078 | 0.0096 | 0.0308 |
| `B` | rise | 0.0029 | -0.0026 | 0.0294 |
| `B_b` | rise | 0.0012 | 0.0023 | 0.0274 |
| `C` | rise | -0.0052 | 0.0684 | 0.0185 |
| `C_b` | rise | -0.0033 | 0.0827 | 0.0199 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.412% | 3.760% | 0.905% | 3.357% | xor3_1 | 244.0% | pass |
| eval | 4.650% | 5.120% | 1.085% | 4.545% | xor3_1 | 243.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.048, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 29 |
