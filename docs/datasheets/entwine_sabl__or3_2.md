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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 10.02 |
| `A` | input | signal | data rail, true of A | 1.19 |
| `A_b` | input | signal | data rail, complement of A | 1.24 |
| `B` | input | signal | data rail, true of B | 1.12 |
| `B_b` | input | signal | data rail, complement of B | 1.08 |
| `C` | input | signal | data rail, true of C | 0.95 |
| `C_b` | input | signal | data rail, complement of C | 0.90 |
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
| 45 | 20.700 x 2.720 | 56.304 | `sky130_fd_sc_hd__or3_1` | 5 | 9.0 |

## Layout

![entwine_sabl__or3_2 layout](entwine_sabl__or3_2.png)

Rendered by KLayout from build/gds/entwine_sabl__or3_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2996 | 0.2492 | 0.3157 (`C`) | 23.40 | 72.58 | 95.98 |
| `Q_b` | 0.2724 | 0.2235 | 0.2907 (`B_b`) | 22.94 | 67.26 | 90.20 |

Leakage: mean 17.5 pW (cell_leakage_power), range 6.06 to 18.9 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3910 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.7317 | 0.4317 | 0.7416 (`C`) | 17.73 | 55.96 | 73.69 |
| `Q_b` | 0.6504 | 0.4114 | 0.6623 (`A_b`) | 17.33 | 49.95 | 67.28 |

Leakage: mean 26.7 pW (cell_leakage_power), range 25.5 to 36 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8430 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1568 | 0.1730 | 0.1847 (`C`) | 26.32 | 83.57 | 109.89 |
| `Q_b` | 0.1441 | 0.1521 | 0.1729 (`B_b`) | 25.97 | 81.34 | 107.32 |

Leakage: mean 67.5 pW (cell_leakage_power), range 21.6 to 73.3 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2580 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1561 | 0.3798 | 0.0946 |
| `A_b` | 0.2307 | 0.6393 | 0.1241 |
| `B` | 0.1865 | 0.5009 | 0.1059 |
| `B_b` | 0.2270 | 0.6396 | 0.1225 |
| `C` | 0.2193 | 0.6310 | 0.1164 |
| `C_b` | 0.2013 | 0.5500 | 0.1071 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0155 | -0.0145 | 0.0479 |
| `A_b` | rise | -0.0003 | -0.0366 | 0.0292 |
| `B` | rise | 0.0038 | -0.0354 | 0.0313 |
| `B_b` | rise | -0.0041 | -0.0407 | 0.0283 |
| `C` | rise | -0.0151 | -0.0654 | 0.0219 |
| `C_b` | rise | -0.0160 | -0.0709 | 0.0216 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.267% | 4.230% | 0.903% | 3.222% | or3_1 | 663.9% | pass |
| eval | 5.262% | 6.000% | 1.560% | 5.153% | or3_1 | 660.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.089, 1.045.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
