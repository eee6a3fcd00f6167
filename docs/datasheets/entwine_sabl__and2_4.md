# entwine_sabl__and2_4

2-input AND (Q_b gives NAND). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__and2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.56 |
| `A` | input | signal | data rail, true of A | 1.03 |
| `A_b` | input | signal | data rail, complement of A | 1.10 |
| `B` | input | signal | data rail, true of B | 1.01 |
| `B_b` | input | signal | data rail, complement of B | 1.05 |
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
| 47 | 21.620 x 2.720 | 58.8064 | `sky130_fd_sc_hd__and2_1` | 5 | 9.4 |

## Layout

![entwine_sabl__and2_4 layout](entwine_sabl__and2_4.png)

Rendered by KLayout from build/gds/entwine_sabl__and2_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2363 | 0.3976 | 0.2597 (`B`) | 37.08 | 61.62 | 98.70 |
| `Q_b` | 0.2292 | 0.3791 | 0.2525 (`B_b`) | 39.36 | 57.16 | 96.53 |

Leakage: mean 12.6 pW (cell_leakage_power), range 12 to 12.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3360 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5546 | 0.7028 | 0.5794 (`B`) | 28.00 | 46.25 | 74.25 |
| `Q_b` | 0.5255 | 0.7016 | 0.5496 (`B_b`) | 30.02 | 43.18 | 73.20 |

Leakage: mean 30.1 pW (cell_leakage_power), range 27.2 to 41.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7260 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1282 | 0.2750 | 0.1582 (`B`) | 43.19 | 75.01 | 118.20 |
| `Q_b` | 0.1259 | 0.2574 | 0.1552 (`B_b`) | 45.80 | 70.64 | 116.45 |

Leakage: mean 46.3 pW (cell_leakage_power), range 43.2 to 47.1 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2280 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1980 | 0.5287 | 0.1119 |
| `A_b` | 0.1866 | 0.4728 | 0.1085 |
| `B` | 0.2110 | 0.5581 | 0.1158 |
| `B_b` | 0.1989 | 0.5100 | 0.1124 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0122 | -0.0258 | 0.0373 |
| `A_b` | rise | 0.0213 | -0.0186 | 0.0487 |
| `B` | rise | 0.0146 | -0.0262 | 0.0404 |
| `B_b` | rise | 0.0176 | -0.0184 | 0.0419 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.640% | 4.010% | 1.033% | 3.572% | and2_1 | 382.8% | pass |
| eval | 2.586% | 2.850% | 0.667% | 2.556% | and2_1 | 383.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.025, 1.084.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 31 |
