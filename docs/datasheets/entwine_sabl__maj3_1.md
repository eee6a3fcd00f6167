# entwine_sabl__maj3_1

3-input majority. Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__maj3_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.41 |
| `A` | input | signal | data rail, true of A | 1.18 |
| `A_b` | input | signal | data rail, complement of A | 1.10 |
| `B` | input | signal | data rail, true of B | 2.31 |
| `B_b` | input | signal | data rail, complement of B | 2.15 |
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
| 45 | 20.700 x 2.720 | 56.304 | `sky130_fd_sc_hd__maj3_1` | 8 | 5.6 |

## Layout

![entwine_sabl__maj3_1 layout](entwine_sabl__maj3_1.png)

Rendered by KLayout from build/gds/entwine_sabl__maj3_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2593 | 0.3884 | 0.2851 (`B`) | 16.63 | 55.08 | 71.71 |
| `Q_b` | 0.2520 | 0.3569 | 0.2733 (`B_b`) | 18.05 | 51.74 | 69.80 |

Leakage: mean 7.59 pW (cell_leakage_power), range 3.05 to 8.16 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3820 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5655 | 0.6302 | 0.6235 (`A`) | 12.25 | 38.78 | 51.03 |
| `Q_b` | 0.5318 | 0.6198 | 0.5725 (`C_b`) | 13.16 | 37.09 | 50.24 |

Leakage: mean 20.2 pW (cell_leakage_power), range 18 to 37.6 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7870 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1437 | 0.2855 | 0.1763 (`B`) | 19.89 | 66.75 | 86.64 |
| `Q_b` | 0.1418 | 0.2604 | 0.1709 (`B_b`) | 21.57 | 61.00 | 82.57 |

Leakage: mean 28.6 pW (cell_leakage_power), range 10.8 to 30.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2560 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.3830 | faster rail only | 0.1887 |
| `A_b` | 0.1916 | 0.4879 | 0.1178 |
| `B` | 0.2963 | 0.6748 | 0.1166 |
| `B_b` | 0.2234 | 0.4541 | 0.1067 |
| `C` | 0.2728 | 0.6138 | 0.1203 |
| `C_b` | 0.2164 | 0.4873 | 0.1059 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0165 | 0.0019 | 0.0359 |
| `A_b` | rise | 0.0190 | 0.0153 | 0.0377 |
| `B` | rise | 0.0105 | 0.0057 | 0.0334 |
| `B_b` | rise | 0.0061 | -0.0105 | 0.0300 |
| `C` | rise | 0.0038 | -0.0090 | 0.0298 |
| `C_b` | rise | 0.0038 | -0.0113 | 0.0279 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.775% | 4.160% | 0.918% | 3.716% | maj3_1 | 288.9% | pass |
| eval | 4.281% | 4.710% | 0.943% | 4.193% | maj3_1 | 288.8% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.057, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 23 |
