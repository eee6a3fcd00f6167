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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.58 |
| `A` | input | signal | data rail, true of A | 1.26 |
| `A_b` | input | signal | data rail, complement of A | 1.22 |
| `B` | input | signal | data rail, true of B | 2.48 |
| `B_b` | input | signal | data rail, complement of B | 2.21 |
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
| 45 | 20.700 x 2.720 | 56.304 | `sky130_fd_sc_hd__xor2_1` | 7 | 6.4 |

## Layout

![entwine_sabl__xor2_2 layout](entwine_sabl__xor2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__xor2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2183 | 0.3933 | 0.2601 (`A`) | 22.59 | 58.97 | 81.56 |
| `Q_b` | 0.2011 | 0.3687 | 0.2161 (`A_b`) | 23.71 | 55.47 | 79.19 |

Leakage: mean 8.97 pW (cell_leakage_power), range 6.03 to 9.7 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3440 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4923 | 0.6749 | 0.6212 (`A`) | 16.81 | 43.64 | 60.45 |
| `Q_b` | 0.4366 | 0.6632 | 0.4593 (`A_b`) | 18.00 | 40.97 | 58.97 |

Leakage: mean 22.8 pW (cell_leakage_power), range 19 to 38 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7360 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1201 | 0.2779 | 0.1502 (`A`) | 26.61 | 70.07 | 96.68 |
| `Q_b` | 0.1141 | 0.2563 | 0.1314 (`A_b`) | 27.92 | 67.71 | 95.63 |

Leakage: mean 33.3 pW (cell_leakage_power), range 21.6 to 36.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2330 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2804 | 0.5872 | 0.1238 |
| `A_b` | 0.2876 | 0.5911 | 0.1232 |
| `B` | 0.1828 | 0.5387 | 0.0994 |
| `B_b` | 0.1839 | 0.5372 | 0.1009 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0351 | 0.0784 | 0.0499 |
| `A_b` | rise | 0.0221 | 0.0081 | 0.0458 |
| `B` | rise | 0.0320 | 0.0543 | 0.0507 |
| `B_b` | rise | 0.0324 | 0.0600 | 0.0505 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 2.876% | 3.170% | 0.914% | 2.836% | xor2_1 | 452.9% | pass |
| eval | 3.784% | 4.170% | 1.045% | 3.706% | xor2_1 | 452.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.045, 1.018.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 25 |
