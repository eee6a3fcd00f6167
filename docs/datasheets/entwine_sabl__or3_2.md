# entwine_sabl__or3_2

3-input OR (Q_b gives NOR). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__or3_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.25 |
| `A` | input | signal | data rail, true of A | 1.08 |
| `A_b` | input | signal | data rail, complement of A | 1.00 |
| `B` | input | signal | data rail, true of B | 1.03 |
| `B_b` | input | signal | data rail, complement of B | 1.06 |
| `C` | input | signal | data rail, true of C | 0.98 |
| `C_b` | input | signal | data rail, complement of C | 1.00 |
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
| 43 | 19.780 x 2.720 | 53.8016 | `sky130_fd_sc_hd__or3_1` | 5 | 8.6 |

## Layout

![entwine_sabl__or3_2 layout](entwine_sabl__or3_2.png)

Rendered by KLayout from build/gds/entwine_sabl__or3_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2552 | 0.3785 | 0.2816 (`C`) | 21.79 | 56.38 | 78.17 |
| `Q_b` | 0.2356 | 0.3466 | 0.2654 (`B_b`) | 23.10 | 52.87 | 75.97 |

Leakage: mean 9.3 pW (cell_leakage_power), range 6.05 to 9.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3620 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6047 | 0.6370 | 0.6252 (`C`) | 15.76 | 40.90 | 56.67 |
| `Q_b` | 0.5184 | 0.6137 | 0.5711 (`B_b`) | 16.87 | 38.68 | 55.55 |

Leakage: mean 20.8 pW (cell_leakage_power), range 19 to 35.4 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7370 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1373 | 0.2706 | 0.1687 (`C`) | 25.61 | 67.83 | 93.44 |
| `Q_b` | 0.1297 | 0.2456 | 0.1628 (`B_b`) | 27.18 | 64.24 | 91.42 |

Leakage: mean 34.6 pW (cell_leakage_power), range 21.6 to 36.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2420 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2393 | 0.4859 | 0.1049 |
| `A_b` | 0.1889 | 0.5091 | 0.0958 |
| `B` | 0.2013 | 0.6272 | 0.1009 |
| `B_b` | 0.1824 | 0.5244 | 0.0965 |
| `C` | 0.1869 | 0.5262 | 0.0979 |
| `C_b` | 0.1843 | 0.4938 | 0.1005 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0247 | 0.0143 | 0.0502 |
| `A_b` | rise | 0.0172 | 0.0068 | 0.0385 |
| `B` | rise | 0.0180 | -0.0053 | 0.0415 |
| `B_b` | rise | 0.0157 | 0.0147 | 0.0375 |
| `C` | rise | 0.0112 | -0.0010 | 0.0339 |
| `C_b` | rise | 0.0109 | -0.0017 | 0.0348 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.837% | 4.230% | 0.798% | 3.800% | or3_1 | 663.9% | pass |
| eval | 5.450% | 6.000% | 1.338% | 5.320% | or3_1 | 660.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.050, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 25 |
