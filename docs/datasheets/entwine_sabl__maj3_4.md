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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 8.10 |
| `A` | input | signal | data rail, true of A | 1.18 |
| `A_b` | input | signal | data rail, complement of A | 1.13 |
| `B` | input | signal | data rail, true of B | 2.19 |
| `B_b` | input | signal | data rail, complement of B | 2.12 |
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
| `Q` | 0.2640 | 0.4328 | 0.2977 (`C`) | 27.03 | 79.56 | 106.59 |
| `Q_b` | 0.2844 | 0.4341 | 0.3142 (`A_b`) | 34.06 | 78.20 | 112.25 |

Leakage: mean 12.7 pW (cell_leakage_power), range 12 to 12.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4010 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6000 | 0.7274 | 0.6725 (`A`) | 19.77 | 56.48 | 76.25 |
| `Q_b` | 0.6402 | 0.7531 | 0.7014 (`A_b`) | 24.39 | 55.67 | 80.06 |

Leakage: mean 29.2 pW (cell_leakage_power), range 27.2 to 45.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.9000 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1472 | 0.3095 | 0.1833 (`C`) | 31.72 | 98.02 | 129.74 |
| `Q_b` | 0.1601 | 0.3043 | 0.1903 (`B_b`) | 40.40 | 92.96 | 133.37 |

Leakage: mean 46.6 pW (cell_leakage_power), range 43.2 to 47.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2640 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2980 | 0.5821 | 0.1427 |
| `A_b` | 0.3106 | 0.6519 | 0.1422 |
| `B` | 0.2296 | 0.6576 | 0.1298 |
| `B_b` | 0.2503 | 0.7069 | 0.1295 |
| `C` | 0.2605 | 0.7526 | 0.1365 |
| `C_b` | 0.2799 | 0.7841 | 0.1462 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0226 | 0.0009 | 0.0401 |
| `A_b` | rise | 0.0201 | 0.0022 | 0.0374 |
| `B` | rise | 0.0081 | -0.0090 | 0.0338 |
| `B_b` | rise | 0.0060 | -0.0102 | 0.0307 |
| `C` | rise | 0.0052 | -0.0172 | 0.0344 |
| `C_b` | rise | 0.0050 | -0.0113 | 0.0310 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 7.079% | 7.790% | 2.464% | 6.843% | maj3_1 | 288.9% | pass |
| eval | 7.206% | 7.930% | 2.389% | 6.966% | maj3_1 | 288.8% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.009, 1.041.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 35 |
