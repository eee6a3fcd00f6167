# entwine_sabl__maj3_4

3-input majority. Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__maj3_1`.

## Function

```
Q = (A & B) | (A & C) | (B & C)
Q_b = !((A & B) | (A & C) | (B & C))
```

Liberty function: `Q = (CLK&((A&B)|(A&C)|(B&C)))`, `Q_b = (CLK&((A_b&B_b)|(A_b&C_b)|(B_b&C_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | C | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 8.86 |
| `A` | input | signal | data rail, true of A | 1.18 |
| `A_b` | input | signal | data rail, complement of A | 1.14 |
| `B` | input | signal | data rail, true of B | 2.20 |
| `B_b` | input | signal | data rail, complement of B | 2.15 |
| `C` | input | signal | data rail, true of C | 1.03 |
| `C_b` | input | signal | data rail, complement of C | 0.98 |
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
| 57 | 26.220 x 2.720 | 71.3184 | `sky130_fd_sc_hd__maj3_1` | 8 | 7.1 |

## Layout

![entwine_sabl__maj3_4 layout](entwine_sabl__maj3_4.png)

Rendered by KLayout from build/gds/entwine_sabl__maj3_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2702 | 0.3189 | 0.3056 (`C`) | 25.63 | 82.78 | 108.41 |
| `Q_b` | 0.2916 | 0.3130 | 0.3201 (`B_b`) | 32.65 | 81.80 | 114.46 |

Leakage: mean 12.4 pW (cell_leakage_power), range 12 to 12.5 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4050 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6155 | 0.4799 | 0.6805 (`A`) | 18.43 | 59.66 | 78.09 |
| `Q_b` | 0.6635 | 0.4860 | 0.7100 (`A_b`) | 22.88 | 58.95 | 81.83 |

Leakage: mean 30.1 pW (cell_leakage_power), range 28.1 to 45.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8450 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1513 | 0.2334 | 0.1879 (`C`) | 29.67 | 100.51 | 130.18 |
| `Q_b` | 0.1626 | 0.2261 | 0.1937 (`B_b`) | 38.86 | 97.96 | 136.82 |

Leakage: mean 45.3 pW (cell_leakage_power), range 43.2 to 45.6 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2650 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2905 | 0.9375 | 0.1430 |
| `A_b` | 0.2924 | 1.0153 | 0.1440 |
| `B` | 0.2431 | 0.6516 | 0.1360 |
| `B_b` | 0.2418 | 0.6938 | 0.1351 |
| `C` | 0.2706 | 0.7454 | 0.1401 |
| `C_b` | 0.2834 | 0.7826 | 0.1478 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0212 | 0.0086 | 0.0409 |
| `A_b` | rise | 0.0152 | -0.0024 | 0.0361 |
| `B` | rise | 0.0082 | -0.0177 | 0.0362 |
| `B_b` | rise | 0.0045 | -0.0194 | 0.0318 |
| `C` | rise | 0.0038 | -0.0251 | 0.0348 |
| `C_b` | rise | 0.0018 | -0.0180 | 0.0299 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 7.095% | 7.790% | 2.475% | 6.860% | maj3_1 | 288.9% | pass |
| eval | 7.014% | 7.930% | 2.207% | 6.780% | maj3_1 | 288.8% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.005, 1.041.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 35 |
