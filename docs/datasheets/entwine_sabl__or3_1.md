# entwine_sabl__or3_1

3-input OR (Q_b gives NOR). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__or3_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.44 |
| `A` | input | signal | data rail, true of A | 1.09 |
| `A_b` | input | signal | data rail, complement of A | 1.01 |
| `B` | input | signal | data rail, true of B | 1.07 |
| `B_b` | input | signal | data rail, complement of B | 1.06 |
| `C` | input | signal | data rail, true of C | 0.99 |
| `C_b` | input | signal | data rail, complement of C | 1.01 |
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
| 39 | 17.940 x 2.720 | 48.7968 | `sky130_fd_sc_hd__or3_1` | 5 | 7.8 |

## Layout

![entwine_sabl__or3_1 layout](entwine_sabl__or3_1.png)

Rendered by KLayout from build/gds/entwine_sabl__or3_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2446 | 0.3581 | 0.2723 (`C`) | 16.38 | 48.11 | 64.50 |
| `Q_b` | 0.2368 | 0.3296 | 0.2670 (`B_b`) | 17.86 | 45.33 | 63.19 |

Leakage: mean 7.59 pW (cell_leakage_power), range 3.08 to 8.16 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3700 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5584 | 0.6009 | 0.5852 (`C`) | 12.28 | 34.96 | 47.24 |
| `Q_b` | 0.5127 | 0.5817 | 0.5656 (`B_b`) | 13.27 | 33.03 | 46.30 |

Leakage: mean 20 pW (cell_leakage_power), range 18 to 35.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7460 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1337 | 0.2592 | 0.1667 (`C`) | 19.53 | 57.62 | 77.15 |
| `Q_b` | 0.1313 | 0.2373 | 0.1650 (`B_b`) | 21.32 | 54.98 | 76.30 |

Leakage: mean 28.6 pW (cell_leakage_power), range 10.8 to 30.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2510 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | faster rail only | 0.5396 | 0.1102 |
| `A_b` | 0.2064 | 0.4491 | 0.0952 |
| `B` | 0.2059 | 0.7020 | 0.0971 |
| `B_b` | 0.1634 | 0.4623 | 0.0861 |
| `C` | 0.1684 | 0.4725 | 0.0866 |
| `C_b` | 0.1732 | 0.4635 | 0.0912 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0206 | 0.0014 | 0.0488 |
| `A_b` | rise | 0.0155 | 0.0019 | 0.0364 |
| `B` | rise | 0.0178 | -0.0059 | 0.0409 |
| `B_b` | rise | 0.0138 | 0.0082 | 0.0349 |
| `C` | rise | 0.0107 | -0.0090 | 0.0334 |
| `C_b` | rise | 0.0090 | -0.0079 | 0.0324 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.631% | 4.000% | 0.753% | 3.596% | or3_1 | 663.9% | pass |
| eval | 6.132% | 6.750% | 1.500% | 5.957% | or3_1 | 660.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.058, 1.018.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 21 |
