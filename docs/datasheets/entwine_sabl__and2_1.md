# entwine_sabl__and2_1

2-input AND (Q_b gives NAND). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__and2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.58 |
| `A` | input | signal | data rail, true of A | 1.16 |
| `A_b` | input | signal | data rail, complement of A | 1.11 |
| `B` | input | signal | data rail, true of B | 1.03 |
| `B_b` | input | signal | data rail, complement of B | 1.08 |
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
| 35 | 16.100 x 2.720 | 43.792 | `sky130_fd_sc_hd__and2_1` | 5 | 7.0 |

## Layout

![entwine_sabl__and2_1 layout](entwine_sabl__and2_1.png)

Rendered by KLayout from build/gds/entwine_sabl__and2_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2055 | 0.3368 | 0.2273 (`A`) | 16.17 | 42.88 | 59.05 |
| `Q_b` | 0.1975 | 0.3165 | 0.2097 (`B_b`) | 17.49 | 41.56 | 59.04 |

Leakage: mean 7.14 pW (cell_leakage_power), range 3.07 to 8.16 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3200 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4584 | 0.5803 | 0.4992 (`A`) | 12.42 | 32.53 | 44.95 |
| `Q_b` | 0.4271 | 0.5741 | 0.4404 (`B_b`) | 13.46 | 31.21 | 44.67 |

Leakage: mean 21.2 pW (cell_leakage_power), range 18 to 33.7 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.5990 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1133 | 0.2402 | 0.1348 (`A`) | 19.17 | 50.35 | 69.52 |
| `Q_b` | 0.1110 | 0.2219 | 0.1274 (`B_b`) | 20.76 | 49.63 | 70.39 |

Leakage: mean 26.8 pW (cell_leakage_power), range 10.8 to 30.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2290 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1429 | 0.3773 | 0.0795 |
| `A_b` | 0.1506 | 0.4075 | 0.0810 |
| `B` | 0.1561 | 0.4256 | 0.0827 |
| `B_b` | 0.1422 | 0.3629 | 0.0760 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0201 | -0.0024 | 0.0416 |
| `A_b` | rise | 0.0254 | -0.0030 | 0.0503 |
| `B` | rise | 0.0177 | -0.0113 | 0.0413 |
| `B_b` | rise | 0.0194 | -0.0036 | 0.0415 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.182% | 3.510% | 0.873% | 3.126% | and2_1 | 382.8% | pass |
| eval | 1.972% | 2.170% | 0.643% | 1.958% | and2_1 | 383.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.050, 1.076.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 19 |
