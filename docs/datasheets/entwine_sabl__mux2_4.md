# entwine_sabl__mux2_4

2-to-1 multiplexer (Q_b gives its inverse). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__mux2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.55 |
| `A0` | input | signal | data rail, true of A0 | 1.09 |
| `A0_b` | input | signal | data rail, complement of A0 | 1.09 |
| `A1` | input | signal | data rail, true of A1 | 1.13 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.06 |
| `S` | input | signal | data rail, true of S | 1.10 |
| `S_b` | input | signal | data rail, complement of S | 1.08 |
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
| 53 | 24.380 x 2.720 | 66.3136 | `sky130_fd_sc_hd__mux2_1` | 9 | 5.9 |

## Layout

![entwine_sabl__mux2_4 layout](entwine_sabl__mux2_4.png)

Rendered by KLayout from build/gds/entwine_sabl__mux2_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2458 | 0.4268 | 0.2717 (`A0`) | 37.31 | 68.33 | 105.64 |
| `Q_b` | 0.2386 | 0.4048 | 0.2597 (`A1_b`) | 39.46 | 62.94 | 102.40 |

Leakage: mean 12.7 pW (cell_leakage_power), range 12 to 12.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3510 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5556 | 0.7389 | 0.6457 (`S`) | 28.04 | 49.76 | 77.80 |
| `Q_b` | 0.5392 | 0.7382 | 0.5879 (`A1_b`) | 29.92 | 46.66 | 76.58 |

Leakage: mean 29.1 pW (cell_leakage_power), range 27.2 to 44.9 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8020 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1356 | 0.2985 | 0.1583 (`A0`) | 43.65 | 83.79 | 127.44 |
| `Q_b` | 0.1334 | 0.2788 | 0.1549 (`A1_b`) | 46.13 | 78.05 | 124.18 |

Leakage: mean 46.6 pW (cell_leakage_power), range 43.2 to 47.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2370 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A0` | 0.2598 | 0.7354 | 0.1366 |
| `A0_b` | 0.2343 | 0.6188 | 0.1265 |
| `A1` | 0.2662 | 0.7620 | 0.1364 |
| `A1_b` | 0.2442 | 0.6445 | 0.1305 |
| `S` | 0.2631 | 0.7464 | 0.1360 |
| `S_b` | 0.2485 | 0.7042 | 0.1299 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A0` | rise | 0.0256 | 0.0168 | 0.0461 |
| `A0_b` | rise | 0.0151 | -0.0217 | 0.0411 |
| `A1` | rise | 0.0162 | -0.0264 | 0.0424 |
| `A1_b` | rise | 0.0151 | -0.0240 | 0.0414 |
| `S` | rise | 0.0178 | -0.0075 | 0.0417 |
| `S_b` | rise | 0.0174 | 0.0078 | 0.0414 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.581% | 3.940% | 1.111% | 3.520% | mux2_1 | 320.8% | pass |
| eval | 3.284% | 3.620% | 0.932% | 3.229% | mux2_1 | 320.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.025, 1.084.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 33 |
