# entwine_sabl__and2_2

2-input AND (Q_b gives NAND). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__and2_1`.

## Function

```
Q = A & B
Q_b = !(A & B)
```

Liberty function: `Q = (CLK&((A&B)))`, `Q_b = (CLK&((A_b)|(B_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | Q | Q_b |
|---|---|---|---|---|
| 0 | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 12.52 |
| `A` | input | signal | data rail, true of A | 1.39 |
| `A_b` | input | signal | data rail, complement of A | 1.28 |
| `B` | input | signal | data rail, true of B | 1.19 |
| `B_b` | input | signal | data rail, complement of B | 1.19 |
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
| 43 | 19.780 x 2.720 | 53.8016 | `sky130_fd_sc_hd__and2_1` | 5 | 8.6 |

## Layout

![entwine_sabl__and2_2 layout](entwine_sabl__and2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__and2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2548 | 0.2041 | 0.2594 (`B`) | 21.34 | 84.86 | 106.20 |
| `Q_b` | 0.2457 | 0.1830 | 0.2515 (`B_b`) | 21.10 | 89.45 | 110.54 |

Leakage: mean 23.9 pW (cell_leakage_power), range 6.76 to 28.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3430 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6058 | 0.3841 | 0.5860 (`A`) | 17.09 | 71.46 | 88.54 |
| `Q_b` | 0.5750 | 0.3763 | 0.5612 (`B_b`) | 17.14 | 74.40 | 91.54 |

Leakage: mean 37.7 pW (cell_leakage_power), range 32 to 60.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6880 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1385 | 0.1392 | 0.1565 (`A`) | 23.87 | 94.20 | 118.07 |
| `Q_b` | 0.1347 | 0.1195 | 0.1528 (`B_b`) | 23.62 | 99.33 | 122.96 |

Leakage: mean 92.6 pW (cell_leakage_power), range 21.8 to 110 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2360 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1969 | 0.5166 | 0.1097 |
| `A_b` | 0.1571 | 0.3708 | 0.0969 |
| `B` | 0.1742 | 0.4626 | 0.0969 |
| `B_b` | 0.1691 | 0.4453 | 0.0957 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | -0.0012 | -0.0587 | 0.0298 |
| `A_b` | rise | 0.0119 | -0.0270 | 0.0419 |
| `B` | rise | -0.0159 | -0.0967 | 0.0224 |
| `B_b` | rise | -0.0151 | -0.0942 | 0.0227 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 0.631% | 0.700% | 0.206% | 0.629% | and2_1 | 382.8% | pass |
| eval | 0.543% | 0.600% | 0.178% | 0.541% | and2_1 | 383.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.091, 1.046.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
