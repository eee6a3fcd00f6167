# entwine_sabl__mux2_2

2-to-1 multiplexer (Q_b gives its inverse). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__mux2_1`.

## Function

```
Q = S ? A1 : A0
Q_b = !(S ? A1 : A0)
```

Liberty function: `Q = (CLK&((A0&A1)|(A0&S_b)|(A1&S)))`, `Q_b = (CLK&((A0_b&A1_b)|(A0_b&S_b)|(A1_b&S)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A0 | A1 | S | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 13.86 |
| `A0` | input | signal | data rail, true of A0 | 1.16 |
| `A0_b` | input | signal | data rail, complement of A0 | 1.04 |
| `A1` | input | signal | data rail, true of A1 | 1.15 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.17 |
| `S` | input | signal | data rail, true of S | 1.39 |
| `S_b` | input | signal | data rail, complement of S | 1.32 |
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
| 49 | 22.540 x 2.720 | 61.3088 | `sky130_fd_sc_hd__mux2_1` | 9 | 5.4 |

## Layout

![entwine_sabl__mux2_2 layout](entwine_sabl__mux2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__mux2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2917 | 0.2038 | 0.3003 (`A1`) | 22.30 | 100.16 | 122.46 |
| `Q_b` | 0.2773 | 0.1816 | 0.2866 (`A1_b`) | 22.10 | 105.28 | 127.37 |

Leakage: mean 29.9 pW (cell_leakage_power), range 6.78 to 32.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3850 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.7075 | 0.3847 | 0.6973 (`A1`) | 17.77 | 83.76 | 101.54 |
| `Q_b` | 0.6612 | 0.3745 | 0.6556 (`A1_b`) | 17.78 | 87.00 | 104.78 |

Leakage: mean 39.3 pW (cell_leakage_power), range 35.3 to 71.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8010 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1591 | 0.1384 | 0.1795 (`A1`) | 24.80 | 111.19 | 135.99 |
| `Q_b` | 0.1524 | 0.1184 | 0.1728 (`A1_b`) | 24.57 | 117.04 | 141.61 |

Leakage: mean 117 pW (cell_leakage_power), range 21.8 to 129 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2540 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A0` | 0.2069 | 0.5585 | 0.1161 |
| `A0_b` | 0.1978 | 0.5230 | 0.1125 |
| `A1` | 0.2112 | 0.5674 | 0.1197 |
| `A1_b` | 0.2051 | 0.5359 | 0.1148 |
| `S` | 0.2349 | 0.6248 | 0.1329 |
| `S_b` | 0.2346 | 0.6230 | 0.1331 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A0` | rise | -0.0244 | -0.1145 | 0.0170 |
| `A0_b` | rise | -0.0234 | -0.1128 | 0.0178 |
| `A1` | rise | -0.0214 | -0.1097 | 0.0196 |
| `A1_b` | rise | -0.0201 | -0.1060 | 0.0199 |
| `S` | rise | -0.0044 | -0.0654 | 0.0280 |
| `S_b` | rise | -0.0032 | -0.0608 | 0.0292 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 1.015% | 1.120% | 0.246% | 1.010% | mux2_1 | 320.8% | pass |
| eval | 1.025% | 1.130% | 0.248% | 1.020% | mux2_1 | 320.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.091, 1.046.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 30 |
