# entwine_sabl__ao21_4

2-input AND into 2-input OR. Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__a21o_1`.

## Function

```
Q = (A1 & A2) | B1
Q_b = !((A1 & A2) | B1)
```

Liberty function: `Q = (CLK&((B1)|(A1&A2)))`, `Q_b = (CLK&((A1_b&B1_b)|(A2_b&B1_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A1 | A2 | B1 | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.53 |
| `A1` | input | signal | data rail, true of A1 | 1.06 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.15 |
| `A2` | input | signal | data rail, true of A2 | 1.08 |
| `A2_b` | input | signal | data rail, complement of A2 | 0.95 |
| `B1` | input | signal | data rail, true of B1 | 1.05 |
| `B1_b` | input | signal | data rail, complement of B1 | 0.97 |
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
| 51 | 23.460 x 2.720 | 63.8112 | `sky130_fd_sc_hd__a21o_1` | 6 | 8.5 |

## Layout

![entwine_sabl__ao21_4 layout](entwine_sabl__ao21_4.png)

Rendered by KLayout from build/gds/entwine_sabl__ao21_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2852 | 0.4118 | 0.3105 (`B1`) | 37.16 | 66.35 | 103.52 |
| `Q_b` | 0.2753 | 0.3874 | 0.3016 (`A2_b`) | 39.45 | 62.98 | 102.44 |

Leakage: mean 12.7 pW (cell_leakage_power), range 12 to 12.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3880 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6872 | 0.6822 | 0.7144 (`B1`) | 26.01 | 47.39 | 73.40 |
| `Q_b` | 0.6347 | 0.6764 | 0.6789 (`A2_b`) | 27.99 | 46.00 | 73.99 |

Leakage: mean 28.8 pW (cell_leakage_power), range 27.2 to 41.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8590 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1522 | 0.2907 | 0.1839 (`B1`) | 43.73 | 81.91 | 125.64 |
| `Q_b` | 0.1486 | 0.2692 | 0.1804 (`A2_b`) | 46.22 | 77.65 | 123.87 |

Leakage: mean 46.6 pW (cell_leakage_power), range 43.2 to 47.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2560 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.2671 | 0.7764 | 0.1326 |
| `A1_b` | 0.2095 | 0.5554 | 0.1185 |
| `A2` | 0.2712 | 0.8260 | 0.1382 |
| `A2_b` | 0.2352 | 0.6536 | 0.1253 |
| `B1` | 0.2465 | 0.6807 | 0.1302 |
| `B1_b` | 0.2356 | 0.6349 | 0.1263 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0203 | 0.0202 | 0.0409 |
| `A1_b` | rise | 0.0159 | -0.0126 | 0.0406 |
| `A2` | rise | 0.0125 | -0.0295 | 0.0390 |
| `A2_b` | rise | 0.0107 | -0.0107 | 0.0356 |
| `B1` | rise | 0.0022 | -0.0413 | 0.0313 |
| `B1_b` | rise | 0.0032 | -0.0322 | 0.0308 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.116% | 4.530% | 1.080% | 4.040% | a21o_1 | 384.7% | pass |
| eval | 3.992% | 4.400% | 1.135% | 3.923% | a21o_1 | 385.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.025, 1.084.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 33 |
