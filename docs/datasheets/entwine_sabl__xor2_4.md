# entwine_sabl__xor2_4

2-input XOR (Q_b gives XNOR). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__xor2_1`.

## Function

```
Q = A ^ B
Q_b = !(A ^ B)
```

Liberty function: `Q = (CLK&((A&B_b)|(A_b&B)))`, `Q_b = (CLK&((A&B)|(A_b&B_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | Q | Q_b |
|---|---|---|---|---|
| 0 | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.56 |
| `A` | input | signal | data rail, true of A | 1.26 |
| `A_b` | input | signal | data rail, complement of A | 1.22 |
| `B` | input | signal | data rail, true of B | 2.47 |
| `B_b` | input | signal | data rail, complement of B | 2.20 |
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
| 53 | 24.380 x 2.720 | 66.3136 | `sky130_fd_sc_hd__xor2_1` | 7 | 7.6 |

## Layout

![entwine_sabl__xor2_4 layout](entwine_sabl__xor2_4.png)

Rendered by KLayout from build/gds/entwine_sabl__xor2_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2398 | 0.4333 | 0.2730 (`A`) | 37.59 | 69.75 | 107.34 |
| `Q_b` | 0.2403 | 0.4144 | 0.2596 (`A_b`) | 40.09 | 65.60 | 105.69 |

Leakage: mean 12.6 pW (cell_leakage_power), range 12 to 12.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3560 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5662 | 0.7597 | 0.6537 (`A`) | 28.15 | 50.46 | 78.61 |
| `Q_b` | 0.5602 | 0.7519 | 0.5914 (`A`) | 30.35 | 48.27 | 78.62 |

Leakage: mean 31 pW (cell_leakage_power), range 27.2 to 46.4 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8500 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1320 | 0.3028 | 0.1586 (`A`) | 44.14 | 85.19 | 129.33 |
| `Q_b` | 0.1341 | 0.2842 | 0.1545 (`A_b`) | 47.08 | 81.67 | 128.75 |

Leakage: mean 46.3 pW (cell_leakage_power), range 43.2 to 47.1 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2420 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2609 | 0.7413 | 0.1370 |
| `A_b` | 0.2571 | 0.7301 | 0.1344 |
| `B` | 0.2186 | 0.5901 | 0.1214 |
| `B_b` | 0.2196 | 0.5919 | 0.1225 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0312 | 0.0198 | 0.0481 |
| `A_b` | rise | 0.0216 | 0.0083 | 0.0448 |
| `B` | rise | 0.0231 | 0.0082 | 0.0460 |
| `B_b` | rise | 0.0235 | 0.0156 | 0.0460 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.762% | 4.140% | 1.099% | 3.696% | xor2_1 | 452.9% | pass |
| eval | 3.723% | 4.100% | 1.005% | 3.659% | xor2_1 | 452.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.026, 1.084.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 33 |
