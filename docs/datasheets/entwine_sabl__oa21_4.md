# entwine_sabl__oa21_4

2-input OR into 2-input AND. Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__o21a_1`.

## Function

```
Q = (A1 | A2) & B1
Q_b = !((A1 | A2) & B1)
```

Liberty function: `Q = (CLK&((A1&B1)|(A2&B1)))`, `Q_b = (CLK&((B1_b)|(A1_b&A2_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A1 | A2 | B1 | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.51 |
| `A1` | input | signal | data rail, true of A1 | 1.11 |
| `A1_b` | input | signal | data rail, complement of A1 | 0.97 |
| `A2` | input | signal | data rail, true of A2 | 0.99 |
| `A2_b` | input | signal | data rail, complement of A2 | 0.96 |
| `B1` | input | signal | data rail, true of B1 | 0.96 |
| `B1_b` | input | signal | data rail, complement of B1 | 0.94 |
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
| 51 | 23.460 x 2.720 | 63.8112 | `sky130_fd_sc_hd__o21a_1` | 6 | 8.5 |

## Layout

![entwine_sabl__oa21_4 layout](entwine_sabl__oa21_4.png)

Rendered by KLayout from build/gds/entwine_sabl__oa21_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2860 | 0.4072 | 0.3104 (`A2`) | 37.04 | 66.00 | 103.04 |
| `Q_b` | 0.2753 | 0.3871 | 0.2999 (`B1_b`) | 39.34 | 63.38 | 102.72 |

Leakage: mean 12.7 pW (cell_leakage_power), range 12 to 12.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3870 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6885 | 0.6718 | 0.7149 (`B1`) | 25.80 | 47.12 | 72.92 |
| `Q_b` | 0.6374 | 0.6758 | 0.6754 (`B1_b`) | 27.94 | 46.37 | 74.31 |

Leakage: mean 28.8 pW (cell_leakage_power), range 27.2 to 41.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8730 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1521 | 0.2876 | 0.1836 (`A2`) | 43.56 | 81.11 | 124.67 |
| `Q_b` | 0.1481 | 0.2685 | 0.1793 (`B1_b`) | 46.03 | 77.97 | 124.00 |

Leakage: mean 46.6 pW (cell_leakage_power), range 43.2 to 47.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2520 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.2299 | 0.6359 | 0.1221 |
| `A1_b` | 0.2402 | 0.6471 | 0.1236 |
| `A2` | 0.2342 | 0.6476 | 0.1253 |
| `A2_b` | 0.2527 | 0.7047 | 0.1328 |
| `B1` | 0.2569 | 0.7360 | 0.1331 |
| `B1_b` | 0.2343 | 0.6274 | 0.1253 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0245 | 0.0138 | 0.0444 |
| `A1_b` | rise | 0.0169 | -0.0131 | 0.0409 |
| `A2` | rise | 0.0116 | -0.0133 | 0.0357 |
| `A2_b` | rise | 0.0163 | -0.0191 | 0.0420 |
| `B1` | rise | -0.0007 | -0.0516 | 0.0302 |
| `B1_b` | rise | 0.0043 | -0.0325 | 0.0324 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.247% | 4.680% | 1.154% | 4.156% | o21a_1 | 382.1% | pass |
| eval | 4.544% | 5.000% | 0.981% | 4.439% | o21a_1 | 381.3% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.025, 1.084.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 33 |
