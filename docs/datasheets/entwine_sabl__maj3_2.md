# entwine_sabl__maj3_2

3-input majority. Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__maj3_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.22 |
| `A` | input | signal | data rail, true of A | 1.12 |
| `A_b` | input | signal | data rail, complement of A | 1.10 |
| `B` | input | signal | data rail, true of B | 2.30 |
| `B_b` | input | signal | data rail, complement of B | 2.12 |
| `C` | input | signal | data rail, true of C | 1.00 |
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
| 49 | 22.540 x 2.720 | 61.3088 | `sky130_fd_sc_hd__maj3_1` | 8 | 6.1 |

## Layout

![entwine_sabl__maj3_2 layout](entwine_sabl__maj3_2.png)

Rendered by KLayout from build/gds/entwine_sabl__maj3_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2674 | 0.4071 | 0.2908 (`B`) | 22.01 | 63.33 | 85.35 |
| `Q_b` | 0.2478 | 0.3728 | 0.2681 (`B_b`) | 23.28 | 56.22 | 79.50 |

Leakage: mean 9.29 pW (cell_leakage_power), range 6.03 to 9.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3720 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6039 | 0.6587 | 0.6593 (`A`) | 15.58 | 44.10 | 59.69 |
| `Q_b` | 0.5329 | 0.6505 | 0.5747 (`C_b`) | 16.81 | 40.21 | 57.03 |

Leakage: mean 21 pW (cell_leakage_power), range 19 to 37.3 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8020 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1460 | 0.2964 | 0.1760 (`B`) | 25.97 | 76.98 | 102.95 |
| `Q_b` | 0.1387 | 0.2679 | 0.1669 (`C_b`) | 27.45 | 70.03 | 97.48 |

Leakage: mean 34.6 pW (cell_leakage_power), range 21.6 to 36.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2480 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2802 | faster rail only | 0.1468 |
| `A_b` | 0.1780 | 0.5018 | 0.1180 |
| `B` | 0.2504 | 1.0330 | 0.1137 |
| `B_b` | 0.2119 | 0.5506 | 0.1078 |
| `C` | 0.2621 | 0.8884 | 0.1225 |
| `C_b` | 0.2177 | 0.5927 | 0.1116 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0167 | -0.0120 | 0.0371 |
| `A_b` | rise | 0.0209 | 0.0178 | 0.0396 |
| `B` | rise | 0.0107 | 0.0074 | 0.0333 |
| `B_b` | rise | 0.0077 | -0.0054 | 0.0319 |
| `C` | rise | 0.0039 | -0.0144 | 0.0294 |
| `C_b` | rise | 0.0063 | 0.0011 | 0.0301 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.861% | 4.250% | 0.983% | 3.798% | maj3_1 | 288.9% | pass |
| eval | 4.282% | 4.720% | 0.973% | 4.192% | maj3_1 | 288.8% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.048, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
