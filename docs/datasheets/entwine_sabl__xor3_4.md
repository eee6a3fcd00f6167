# entwine_sabl__xor3_4

3-input XOR (Q_b gives XNOR). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__xor3_1`.

## Function

```
Q = A ^ B ^ C
Q_b = !(A ^ B ^ C)
```

Liberty function: `Q = (CLK&((A&B&C)|(A&B_b&C_b)|(A_b&B&C_b)|(A_b&B_b&C)))`, `Q_b = (CLK&((A&B&C_b)|(A&B_b&C)|(A_b&B&C)|(A_b&B_b&C_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | C | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 8.12 |
| `A` | input | signal | data rail, true of A | 1.08 |
| `A_b` | input | signal | data rail, complement of A | 1.12 |
| `B` | input | signal | data rail, true of B | 2.05 |
| `B_b` | input | signal | data rail, complement of B | 2.22 |
| `C` | input | signal | data rail, true of C | 2.25 |
| `C_b` | input | signal | data rail, complement of C | 2.28 |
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
| 61 | 28.060 x 2.720 | 76.3232 | `sky130_fd_sc_hd__xor3_1` | 19 | 3.2 |

## Layout

![entwine_sabl__xor3_4 layout](entwine_sabl__xor3_4.png)

Rendered by KLayout from build/gds/entwine_sabl__xor3_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2747 | 0.4340 | 0.3045 (`B_b`) | 28.49 | 83.74 | 112.24 |
| `Q_b` | 0.2876 | 0.4373 | 0.3269 (`B`) | 34.85 | 81.91 | 116.76 |

Leakage: mean 12.7 pW (cell_leakage_power), range 12 to 12.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4370 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5993 | 0.7189 | 0.7240 (`A`) | 20.11 | 56.88 | 76.98 |
| `Q_b` | 0.6611 | 0.7334 | 0.7477 (`B`) | 25.14 | 57.49 | 82.63 |

Leakage: mean 29.2 pW (cell_leakage_power), range 27.2 to 45.6 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 1.1120 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1541 | 0.3162 | 0.1809 (`C`) | 33.65 | 103.31 | 136.96 |
| `Q_b` | 0.1604 | 0.3128 | 0.1884 (`B_b`) | 40.92 | 100.99 | 141.92 |

Leakage: mean 46.6 pW (cell_leakage_power), range 43.2 to 47.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2750 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.3730 | 1.2326 | 0.1570 |
| `A_b` | 0.3104 | 0.9590 | 0.1530 |
| `B` | 0.2643 | 0.7453 | 0.1355 |
| `B_b` | 0.2614 | 0.7445 | 0.1354 |
| `C` | 0.2427 | 0.7032 | 0.1271 |
| `C_b` | 0.2432 | 0.7056 | 0.1267 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0197 | 0.0014 | 0.0376 |
| `A_b` | rise | 0.0193 | 0.0220 | 0.0378 |
| `B` | rise | 0.0171 | 0.0256 | 0.0351 |
| `B_b` | rise | 0.0184 | 0.0307 | 0.0350 |
| `C` | rise | 0.0123 | 0.0418 | 0.0265 |
| `C_b` | rise | 0.0203 | 0.0787 | 0.0292 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 5.631% | 6.200% | 2.082% | 5.473% | xor3_1 | 244.0% | pass |
| eval | 6.614% | 7.280% | 2.386% | 6.403% | xor3_1 | 243.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.008, 1.041.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 37 |
