# entwine_sabl__or2_2

2-input OR (Q_b gives NOR). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__or2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.36 |
| `A` | input | signal | data rail, true of A | 1.08 |
| `A_b` | input | signal | data rail, complement of A | 1.09 |
| `B` | input | signal | data rail, true of B | 1.07 |
| `B_b` | input | signal | data rail, complement of B | 1.02 |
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
| 39 | 17.940 x 2.720 | 48.7968 | `sky130_fd_sc_hd__or2_1` | 5 | 7.8 |

## Layout

![entwine_sabl__or2_2 layout](entwine_sabl__or2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__or2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2099 | 0.3585 | 0.2198 (`B`) | 21.60 | 51.30 | 72.91 |
| `Q_b` | 0.1946 | 0.3314 | 0.2091 (`A_b`) | 22.88 | 47.82 | 70.70 |

Leakage: mean 8.97 pW (cell_leakage_power), range 6.04 to 9.7 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3080 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4813 | 0.6272 | 0.4853 (`B`) | 16.56 | 39.00 | 55.56 |
| `Q_b` | 0.4253 | 0.6074 | 0.4515 (`A_b`) | 17.61 | 36.02 | 53.63 |

Leakage: mean 21.9 pW (cell_leakage_power), range 19 to 33.4 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.5940 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1145 | 0.2526 | 0.1308 (`B`) | 25.24 | 60.59 | 85.83 |
| `Q_b` | 0.1085 | 0.2298 | 0.1265 (`B_b`) | 26.79 | 57.49 | 84.29 |

Leakage: mean 33.3 pW (cell_leakage_power), range 21.6 to 36.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2180 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1534 | 0.4284 | 0.0850 |
| `A_b` | 0.1484 | 0.4046 | 0.0824 |
| `B` | 0.1530 | 0.4135 | 0.0846 |
| `B_b` | 0.1545 | 0.3971 | 0.0864 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0254 | 0.0023 | 0.0513 |
| `A_b` | rise | 0.0216 | 0.0085 | 0.0437 |
| `B` | rise | 0.0179 | 0.0001 | 0.0415 |
| `B_b` | rise | 0.0212 | 0.0025 | 0.0435 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.471% | 3.820% | 1.002% | 3.427% | or2_1 | 395.0% | pass |
| eval | 4.593% | 5.060% | 1.384% | 4.494% | or2_1 | 395.2% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.049, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 23 |
