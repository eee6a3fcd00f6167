# entwine_sabl__and3_1

3-input AND (Q_b gives NAND). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__and3_1`.

## Function

```
Q = A & B & C
Q_b = !(A & B & C)
```

Liberty function: `Q = (CLK&((A&B&C)))`, `Q_b = (CLK&((A_b)|(B_b)|(C_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | C | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.53 |
| `A` | input | signal | data rail, true of A | 1.05 |
| `A_b` | input | signal | data rail, complement of A | 1.10 |
| `B` | input | signal | data rail, true of B | 0.97 |
| `B_b` | input | signal | data rail, complement of B | 1.00 |
| `C` | input | signal | data rail, true of C | 1.04 |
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
| 39 | 17.940 x 2.720 | 48.7968 | `sky130_fd_sc_hd__and3_1` | 5 | 7.8 |

## Layout

![entwine_sabl__and3_1 layout](entwine_sabl__and3_1.png)

Rendered by KLayout from build/gds/entwine_sabl__and3_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2479 | 0.3543 | 0.2821 (`C`) | 16.26 | 48.12 | 64.38 |
| `Q_b` | 0.2372 | 0.3352 | 0.2644 (`C_b`) | 17.68 | 43.95 | 61.63 |

Leakage: mean 7.59 pW (cell_leakage_power), range 3.07 to 8.16 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3650 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5685 | 0.5933 | 0.6122 (`C`) | 12.05 | 34.97 | 47.03 |
| `Q_b` | 0.5143 | 0.5934 | 0.5542 (`C_b`) | 13.20 | 31.98 | 45.18 |

Leakage: mean 20 pW (cell_leakage_power), range 18 to 35.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7230 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1345 | 0.2570 | 0.1718 (`C`) | 19.38 | 57.57 | 76.95 |
| `Q_b` | 0.1317 | 0.2398 | 0.1640 (`C_b`) | 21.12 | 54.17 | 75.29 |

Leakage: mean 28.6 pW (cell_leakage_power), range 10.8 to 30.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2500 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1701 | 0.4641 | 0.0910 |
| `A_b` | 0.2146 | 0.4182 | 0.0970 |
| `B` | 0.1775 | 0.4947 | 0.0933 |
| `B_b` | 0.1840 | 0.5196 | 0.0930 |
| `C` | 0.1919 | 0.5496 | 0.0985 |
| `C_b` | 0.1673 | 0.4463 | 0.0891 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0163 | -0.0205 | 0.0368 |
| `A_b` | rise | 0.0230 | 0.0036 | 0.0515 |
| `B` | rise | 0.0133 | 0.0022 | 0.0362 |
| `B_b` | rise | 0.0204 | -0.0009 | 0.0429 |
| `C` | rise | 0.0080 | -0.0194 | 0.0341 |
| `C_b` | rise | 0.0120 | -0.0089 | 0.0349 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.072% | 4.480% | 0.933% | 3.990% | and3_1 | 631.2% | pass |
| eval | 3.457% | 3.810% | 0.916% | 3.409% | and3_1 | 630.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.052, 1.075.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 21 |
