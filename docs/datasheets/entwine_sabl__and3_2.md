# entwine_sabl__and3_2

3-input AND (Q_b gives NAND). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__and3_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.50 |
| `A` | input | signal | data rail, true of A | 1.04 |
| `A_b` | input | signal | data rail, complement of A | 1.10 |
| `B` | input | signal | data rail, true of B | 0.96 |
| `B_b` | input | signal | data rail, complement of B | 0.96 |
| `C` | input | signal | data rail, true of C | 1.04 |
| `C_b` | input | signal | data rail, complement of C | 0.97 |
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
| 43 | 19.780 x 2.720 | 53.8016 | `sky130_fd_sc_hd__and3_1` | 5 | 8.6 |

## Layout

![entwine_sabl__and3_2 layout](entwine_sabl__and3_2.png)

Rendered by KLayout from build/gds/entwine_sabl__and3_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2553 | 0.3731 | 0.2942 (`C`) | 21.70 | 55.99 | 77.69 |
| `Q_b` | 0.2313 | 0.3502 | 0.2576 (`C_b`) | 23.04 | 50.74 | 73.78 |

Leakage: mean 9.3 pW (cell_leakage_power), range 6.05 to 9.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3630 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6046 | 0.6227 | 0.6582 (`C`) | 15.50 | 40.46 | 55.97 |
| `Q_b` | 0.5075 | 0.6225 | 0.5490 (`C_b`) | 16.88 | 37.43 | 54.32 |

Leakage: mean 20.8 pW (cell_leakage_power), range 19 to 35.4 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7530 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1366 | 0.2675 | 0.1758 (`C`) | 25.54 | 67.36 | 92.91 |
| `Q_b` | 0.1279 | 0.2471 | 0.1587 (`C_b`) | 27.15 | 63.07 | 90.22 |

Leakage: mean 34.6 pW (cell_leakage_power), range 21.6 to 36.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2420 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1886 | 0.5307 | 0.1028 |
| `A_b` | 0.1826 | 0.5168 | 0.0971 |
| `B` | 0.2027 | 0.5943 | 0.1044 |
| `B_b` | 0.1787 | 0.4595 | 0.0952 |
| `C` | 0.2152 | 0.6311 | 0.1101 |
| `C_b` | 0.1769 | 0.4693 | 0.0957 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0193 | -0.0142 | 0.0391 |
| `A_b` | rise | 0.0250 | 0.0056 | 0.0534 |
| `B` | rise | 0.0108 | -0.0016 | 0.0363 |
| `B_b` | rise | 0.0226 | 0.0048 | 0.0444 |
| `C` | rise | 0.0057 | -0.0268 | 0.0343 |
| `C_b` | rise | 0.0153 | 0.0026 | 0.0371 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.756% | 4.140% | 0.841% | 3.675% | and3_1 | 631.2% | pass |
| eval | 3.381% | 3.720% | 0.818% | 3.327% | and3_1 | 630.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.045, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 25 |
