# entwine_sabl__buf_2

Buffer (Q = A), dual rail. Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__buf_1`.

## Function

```
Q = A
Q_b = !(A)
```

Liberty function: `Q = (CLK&((A)))`, `Q_b = (CLK&((A_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | Q | Q_b |
|---|---|---|---|
| 0 | x | 0 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 8.24 |
| `A` | input | signal | data rail, true of A | 1.23 |
| `A_b` | input | signal | data rail, complement of A | 1.22 |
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
| 33 | 15.180 x 2.720 | 41.2896 | `sky130_fd_sc_hd__buf_1` | 3 | 11.0 |

## Layout

![entwine_sabl__buf_2 layout](entwine_sabl__buf_2.png)

Rendered by KLayout from build/gds/entwine_sabl__buf_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1777 | 0.3441 | 0.1978 (`A`) | 21.94 | 47.83 | 69.78 |
| `Q_b` | 0.1427 | 0.2888 | 0.1570 (`A_b`) | 15.80 | 44.61 | 60.41 |

Leakage: mean 8.48 pW (cell_leakage_power), range 6.04 to 9.7 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2770 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.3891 | 0.6173 | 0.4169 (`A`) | 16.93 | 37.84 | 54.77 |
| `Q_b` | 0.2995 | 0.5453 | 0.3098 (`A_b`) | 12.70 | 34.52 | 47.22 |

Leakage: mean 22.8 pW (cell_leakage_power), range 19 to 30.3 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.5050 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.0999 | 0.2378 | 0.1227 (`A`) | 25.83 | 55.61 | 81.44 |
| `Q_b` | 0.0811 | 0.1958 | 0.1002 (`A_b`) | 18.22 | 53.14 | 71.36 |

Leakage: mean 31.4 pW (cell_leakage_power), range 21.6 to 36.2 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2060 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1429 | 0.3709 | 0.0832 |
| `A_b` | 0.1172 | 0.2725 | 0.0675 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0225 | -0.0039 | 0.0480 |
| `A_b` | rise | 0.0285 | 0.0055 | 0.0524 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 11.111% | 12.230% | 4.369% | 10.516% | buf_1 | 276.6% | pass |
| eval | 10.012% | 11.020% | 4.155% | 9.531% | buf_1 | 276.5% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.016, 1.022.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 21 |
