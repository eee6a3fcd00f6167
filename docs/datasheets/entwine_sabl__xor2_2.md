# entwine_sabl__xor2_2

2-input XOR (Q_b gives XNOR). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__xor2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 10.29 |
| `A` | input | signal | data rail, true of A | 1.24 |
| `A_b` | input | signal | data rail, complement of A | 1.37 |
| `B` | input | signal | data rail, true of B | 2.45 |
| `B_b` | input | signal | data rail, complement of B | 2.35 |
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
| 47 | 21.620 x 2.720 | 58.8064 | `sky130_fd_sc_hd__xor2_1` | 7 | 6.7 |

## Layout

![entwine_sabl__xor2_2 layout](entwine_sabl__xor2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__xor2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2478 | 0.2739 | 0.2470 (`B_b`) | 19.94 | 79.31 | 99.25 |
| `Q_b` | 0.2240 | 0.2548 | 0.2483 (`A`) | 20.43 | 80.92 | 101.35 |

Leakage: mean 16.4 pW (cell_leakage_power), range 6.08 to 18.9 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3390 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5758 | 0.5296 | 0.5310 (`B_b`) | 14.13 | 60.71 | 74.84 |
| `Q_b` | 0.4986 | 0.5162 | 0.5202 (`B`) | 15.23 | 60.93 | 76.17 |

Leakage: mean 30.8 pW (cell_leakage_power), range 25.5 to 51.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6440 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1370 | 0.1807 | 0.1525 (`B_b`) | 22.62 | 90.74 | 113.36 |
| `Q_b` | 0.1263 | 0.1593 | 0.1562 (`B`) | 23.34 | 94.77 | 118.11 |

Leakage: mean 63 pW (cell_leakage_power), range 21.6 to 73.3 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2360 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1897 | 0.4623 | 0.1121 |
| `A_b` | 0.1901 | 0.4704 | 0.1108 |
| `B` | 0.1736 | 0.4337 | 0.1022 |
| `B_b` | 0.1702 | 0.4195 | 0.1001 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | -0.0103 | -0.0914 | 0.0256 |
| `A_b` | rise | 0.0116 | -0.0182 | 0.0403 |
| `B` | rise | 0.0018 | -0.0553 | 0.0333 |
| `B_b` | rise | -0.0038 | -0.0688 | 0.0352 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 2.717% | 3.170% | 0.808% | 2.679% | xor2_1 | 452.9% | pass |
| eval | 3.133% | 4.170% | 1.017% | 3.078% | xor2_1 | 452.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.055, 1.037.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
