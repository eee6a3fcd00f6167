# entwine_sabl__or2_4

2-input OR (Q_b gives NOR). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__or2_1`.

## Function

```
Q = A | B
Q_b = !(A | B)
```

Liberty function: `Q = (CLK&((A)|(B)))`, `Q_b = (CLK&((A_b&B_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | Q | Q_b |
|---|---|---|---|---|
| 0 | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.56 |
| `A` | input | signal | data rail, true of A | 1.08 |
| `A_b` | input | signal | data rail, complement of A | 0.97 |
| `B` | input | signal | data rail, true of B | 1.05 |
| `B_b` | input | signal | data rail, complement of B | 0.99 |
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
| 47 | 21.620 x 2.720 | 58.8064 | `sky130_fd_sc_hd__or2_1` | 5 | 9.4 |

## Layout

![entwine_sabl__or2_4 layout](entwine_sabl__or2_4.png)

Rendered by KLayout from build/gds/entwine_sabl__or2_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2357 | 0.4000 | 0.2598 (`B`) | 37.01 | 61.96 | 98.97 |
| `Q_b` | 0.2280 | 0.3786 | 0.2524 (`A_b`) | 39.18 | 58.52 | 97.71 |

Leakage: mean 12.6 pW (cell_leakage_power), range 12 to 12.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3440 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5523 | 0.7084 | 0.5776 (`B`) | 28.03 | 46.54 | 74.57 |
| `Q_b` | 0.5234 | 0.6998 | 0.5495 (`A_b`) | 29.94 | 44.21 | 74.15 |

Leakage: mean 30.1 pW (cell_leakage_power), range 27.2 to 41.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6970 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1283 | 0.2761 | 0.1582 (`B`) | 43.12 | 75.49 | 118.61 |
| `Q_b` | 0.1254 | 0.2570 | 0.1554 (`A_b`) | 45.67 | 71.83 | 117.49 |

Leakage: mean 46.3 pW (cell_leakage_power), range 43.2 to 47.1 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2340 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1994 | 0.5340 | 0.1134 |
| `A_b` | 0.1983 | 0.5297 | 0.1101 |
| `B` | 0.2071 | 0.5532 | 0.1155 |
| `B_b` | 0.1998 | 0.5140 | 0.1130 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0262 | 0.0118 | 0.0520 |
| `A_b` | rise | 0.0184 | -0.0118 | 0.0416 |
| `B` | rise | 0.0173 | -0.0218 | 0.0420 |
| `B_b` | rise | 0.0176 | -0.0174 | 0.0419 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.497% | 3.850% | 1.012% | 3.448% | or2_1 | 395.0% | pass |
| eval | 3.807% | 4.190% | 1.153% | 3.743% | or2_1 | 395.2% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.025, 1.084.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 31 |
