# entwine_sabl__or2_1

2-input OR (Q_b gives NOR). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__or2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 12.57 |
| `A` | input | signal | data rail, true of A | 1.22 |
| `A_b` | input | signal | data rail, complement of A | 1.39 |
| `B` | input | signal | data rail, true of B | 1.25 |
| `B_b` | input | signal | data rail, complement of B | 1.15 |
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
| 43 | 19.780 x 2.720 | 53.8016 | `sky130_fd_sc_hd__or2_1` | 5 | 8.6 |

## Layout

![entwine_sabl__or2_1 layout](entwine_sabl__or2_1.png)

Rendered by KLayout from build/gds/entwine_sabl__or2_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2669 | 0.2092 | 0.2712 (`B`) | 15.88 | 80.97 | 96.85 |
| `Q_b` | 0.2525 | 0.1863 | 0.2581 (`B_b`) | 16.21 | 85.54 | 101.75 |

Leakage: mean 22 pW (cell_leakage_power), range 3.79 to 26.6 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3660 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6218 | 0.3864 | 0.6019 (`B`) | 13.49 | 68.50 | 81.99 |
| `Q_b` | 0.5793 | 0.3741 | 0.5650 (`A_b`) | 13.73 | 70.04 | 83.77 |

Leakage: mean 37 pW (cell_leakage_power), range 31.1 to 60.4 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7220 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1473 | 0.1456 | 0.1654 (`B`) | 17.71 | 89.45 | 107.17 |
| `Q_b` | 0.1403 | 0.1251 | 0.1582 (`B_b`) | 18.14 | 94.52 | 112.66 |

Leakage: mean 86.1 pW (cell_leakage_power), range 11 to 105 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2540 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1582 | 0.3841 | 0.0965 |
| `A_b` | 0.1925 | 0.5063 | 0.1085 |
| `B` | 0.1698 | 0.4532 | 0.0949 |
| `B_b` | 0.1625 | 0.4239 | 0.0918 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0084 | -0.0335 | 0.0355 |
| `A_b` | rise | -0.0001 | -0.0517 | 0.0290 |
| `B` | rise | -0.0175 | -0.0989 | 0.0193 |
| `B_b` | rise | -0.0171 | -0.0966 | 0.0194 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 0.568% | 0.630% | 0.161% | 0.566% | or2_1 | 395.0% | pass |
| eval | 0.538% | 0.600% | 0.126% | 0.537% | or2_1 | 395.2% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.060, 1.037.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 23 |
