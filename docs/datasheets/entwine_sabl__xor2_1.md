# entwine_sabl__xor2_1

2-input XOR (Q_b gives XNOR). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__xor2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.58 |
| `A` | input | signal | data rail, true of A | 1.26 |
| `A_b` | input | signal | data rail, complement of A | 1.22 |
| `B` | input | signal | data rail, true of B | 2.49 |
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
| 41 | 18.860 x 2.720 | 51.2992 | `sky130_fd_sc_hd__xor2_1` | 7 | 5.9 |

## Layout

![entwine_sabl__xor2_1 layout](entwine_sabl__xor2_1.png)

Rendered by KLayout from build/gds/entwine_sabl__xor2_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2151 | 0.3747 | 0.2509 (`A`) | 16.98 | 51.04 | 68.01 |
| `Q_b` | 0.2102 | 0.3536 | 0.2276 (`A_b`) | 18.34 | 48.17 | 66.51 |

Leakage: mean 7.14 pW (cell_leakage_power), range 3.05 to 8.16 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3470 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4697 | 0.6356 | 0.5755 (`A`) | 12.67 | 37.86 | 50.53 |
| `Q_b` | 0.4514 | 0.6290 | 0.4815 (`A`) | 13.91 | 35.49 | 49.40 |

Leakage: mean 22.1 pW (cell_leakage_power), range 18 to 38.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7010 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1195 | 0.2668 | 0.1478 (`A`) | 20.23 | 60.13 | 80.36 |
| `Q_b` | 0.1192 | 0.2487 | 0.1383 (`A_b`) | 21.84 | 58.60 | 80.44 |

Leakage: mean 26.8 pW (cell_leakage_power), range 10.8 to 30.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2390 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2628 | 0.5135 | 0.1146 |
| `A_b` | 0.2608 | 0.5156 | 0.1130 |
| `B` | 0.1651 | 0.4640 | 0.0877 |
| `B_b` | 0.1666 | 0.4639 | 0.0896 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0334 | 0.0512 | 0.0498 |
| `A_b` | rise | 0.0265 | 0.0192 | 0.0471 |
| `B` | rise | 0.0293 | 0.0298 | 0.0489 |
| `B_b` | rise | 0.0288 | 0.0336 | 0.0478 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.662% | 4.030% | 0.978% | 3.599% | xor2_1 | 452.9% | pass |
| eval | 3.805% | 4.190% | 0.999% | 3.735% | xor2_1 | 452.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.052, 1.075.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 21 |
