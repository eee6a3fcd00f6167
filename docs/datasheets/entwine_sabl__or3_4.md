# entwine_sabl__or3_4

3-input OR (Q_b gives NOR). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__or3_1`.

## Function

```
Q = A | B | C
Q_b = !(A | B | C)
```

Liberty function: `Q = (CLK&((A)|(B)|(C)))`, `Q_b = (CLK&((A_b&B_b&C_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | C | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.50 |
| `A` | input | signal | data rail, true of A | 1.08 |
| `A_b` | input | signal | data rail, complement of A | 0.98 |
| `B` | input | signal | data rail, true of B | 1.06 |
| `B_b` | input | signal | data rail, complement of B | 1.05 |
| `C` | input | signal | data rail, true of C | 1.03 |
| `C_b` | input | signal | data rail, complement of C | 0.99 |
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
| 51 | 23.460 x 2.720 | 63.8112 | `sky130_fd_sc_hd__or3_1` | 5 | 10.2 |

## Layout

![entwine_sabl__or3_4 layout](entwine_sabl__or3_4.png)

Rendered by KLayout from build/gds/entwine_sabl__or3_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2868 | 0.4189 | 0.3163 (`C`) | 37.11 | 66.88 | 103.99 |
| `Q_b` | 0.2754 | 0.3927 | 0.3067 (`B_b`) | 39.28 | 63.55 | 102.83 |

Leakage: mean 12.7 pW (cell_leakage_power), range 12 to 12.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4060 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6956 | 0.6975 | 0.7285 (`C`) | 26.08 | 47.85 | 73.93 |
| `Q_b` | 0.6405 | 0.6869 | 0.6909 (`B_b`) | 28.10 | 46.25 | 74.35 |

Leakage: mean 29 pW (cell_leakage_power), range 27.2 to 43.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8740 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1529 | 0.2937 | 0.1866 (`C`) | 43.67 | 82.57 | 126.24 |
| `Q_b` | 0.1494 | 0.2715 | 0.1829 (`B_b`) | 46.28 | 78.69 | 124.97 |

Leakage: mean 46.6 pW (cell_leakage_power), range 43.2 to 47.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2600 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2571 | 0.8085 | 0.1328 |
| `A_b` | 0.2514 | 0.7135 | 0.1268 |
| `B` | 0.2593 | 0.7335 | 0.1346 |
| `B_b` | 0.2432 | 0.6858 | 0.1316 |
| `C` | 0.2543 | 0.6962 | 0.1329 |
| `C_b` | 0.2421 | 0.6419 | 0.1314 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0251 | 0.0281 | 0.0496 |
| `A_b` | rise | 0.0135 | -0.0237 | 0.0361 |
| `B` | rise | 0.0162 | -0.0236 | 0.0413 |
| `B_b` | rise | 0.0120 | -0.0104 | 0.0355 |
| `C` | rise | 0.0089 | -0.0303 | 0.0352 |
| `C_b` | rise | 0.0072 | -0.0254 | 0.0330 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.491% | 3.850% | 0.764% | 3.463% | or3_1 | 663.9% | pass |
| eval | 4.485% | 4.940% | 1.121% | 4.409% | or3_1 | 660.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.026, 1.084.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 33 |
