# entwine_sabl__mux2_1

2-to-1 multiplexer (Q_b gives its inverse). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__mux2_1`.

## Function

```
Q = S ? A1 : A0
Q_b = !(S ? A1 : A0)
```

Liberty function: `Q = (CLK&((A0&A1)|(A0&S_b)|(A1&S)))`, `Q_b = (CLK&((A0_b&A1_b)|(A0_b&S_b)|(A1_b&S)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A0 | A1 | S | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.48 |
| `A0` | input | signal | data rail, true of A0 | 1.10 |
| `A0_b` | input | signal | data rail, complement of A0 | 1.11 |
| `A1` | input | signal | data rail, true of A1 | 1.13 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.08 |
| `S` | input | signal | data rail, true of S | 1.10 |
| `S_b` | input | signal | data rail, complement of S | 1.10 |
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
| 41 | 18.860 x 2.720 | 51.2992 | `sky130_fd_sc_hd__mux2_1` | 9 | 4.6 |

## Layout

![entwine_sabl__mux2_1 layout](entwine_sabl__mux2_1.png)

Rendered by KLayout from build/gds/entwine_sabl__mux2_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2155 | 0.3648 | 0.2385 (`A0`) | 16.56 | 49.31 | 65.87 |
| `Q_b` | 0.2095 | 0.3414 | 0.2289 (`A1_b`) | 17.95 | 45.12 | 63.07 |

Leakage: mean 7.59 pW (cell_leakage_power), range 3.05 to 8.16 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3310 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4619 | 0.6150 | 0.5261 (`S`) | 12.67 | 36.41 | 49.08 |
| `Q_b` | 0.4442 | 0.6079 | 0.4883 (`A1_b`) | 13.60 | 32.79 | 46.38 |

Leakage: mean 20.1 pW (cell_leakage_power), range 18 to 36.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6330 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1210 | 0.2638 | 0.1429 (`A1`) | 19.72 | 58.55 | 78.27 |
| `Q_b` | 0.1194 | 0.2441 | 0.1385 (`A1_b`) | 21.39 | 54.90 | 76.30 |

Leakage: mean 28.6 pW (cell_leakage_power), range 10.8 to 30.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2350 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A0` | 0.2039 | 0.6642 | 0.0980 |
| `A0_b` | 0.1908 | 0.5397 | 0.0953 |
| `A1` | 0.2064 | 0.6772 | 0.0996 |
| `A1_b` | 0.1956 | 0.5503 | 0.0975 |
| `S` | 0.2123 | 0.7100 | 0.0998 |
| `S_b` | 0.1946 | 0.6216 | 0.0939 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A0` | rise | 0.0209 | 0.0154 | 0.0420 |
| `A0_b` | rise | 0.0189 | -0.0004 | 0.0404 |
| `A1` | rise | 0.0165 | -0.0077 | 0.0396 |
| `A1_b` | rise | 0.0191 | -0.0001 | 0.0403 |
| `S` | rise | 0.0159 | 0.0066 | 0.0393 |
| `S_b` | rise | 0.0151 | 0.0028 | 0.0384 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.503% | 3.860% | 1.027% | 3.444% | mux2_1 | 320.8% | pass |
| eval | 3.359% | 3.700% | 0.962% | 3.304% | mux2_1 | 320.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.057, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 21 |
