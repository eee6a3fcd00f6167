# entwine_sabl__mux2_2

2-to-1 multiplexer (Q_b gives its inverse). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__mux2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 10.16 |
| `A0` | input | signal | data rail, true of A0 | 1.17 |
| `A0_b` | input | signal | data rail, complement of A0 | 1.17 |
| `A1` | input | signal | data rail, true of A1 | 1.08 |
| `A1_b` | input | signal | data rail, complement of A1 | 0.95 |
| `S` | input | signal | data rail, true of S | 1.40 |
| `S_b` | input | signal | data rail, complement of S | 1.28 |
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
| 47 | 21.620 x 2.720 | 58.8064 | `sky130_fd_sc_hd__mux2_1` | 9 | 5.2 |

## Layout

![entwine_sabl__mux2_2 layout](entwine_sabl__mux2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__mux2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2649 | 0.2677 | 0.2585 (`A0`) | 20.07 | 78.30 | 98.37 |
| `Q_b` | 0.2376 | 0.2501 | 0.2264 (`S`) | 20.20 | 79.34 | 99.53 |

Leakage: mean 17.5 pW (cell_leakage_power), range 6.09 to 18.9 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3590 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6232 | 0.5289 | 0.5734 (`A0`) | 15.44 | 61.90 | 77.34 |
| `Q_b` | 0.5358 | 0.5201 | 0.4830 (`S`) | 15.82 | 62.24 | 78.06 |

Leakage: mean 28.5 pW (cell_leakage_power), range 25.5 to 52.5 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7160 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1463 | 0.1763 | 0.1557 (`A0`) | 22.79 | 89.76 | 112.55 |
| `Q_b` | 0.1337 | 0.1560 | 0.1371 (`S`) | 23.11 | 90.57 | 113.68 |

Leakage: mean 67.5 pW (cell_leakage_power), range 21.6 to 73.3 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2520 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A0` | 0.1986 | 0.5174 | 0.1130 |
| `A0_b` | 0.1716 | 0.4250 | 0.0994 |
| `A1` | 0.1926 | 0.5078 | 0.1085 |
| `A1_b` | 0.1656 | 0.4179 | 0.0972 |
| `S` | 0.2158 | 0.5591 | 0.1231 |
| `S_b` | 0.2157 | 0.5594 | 0.1225 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A0` | rise | -0.0160 | -0.0986 | 0.0249 |
| `A0_b` | rise | -0.0081 | -0.0765 | 0.0272 |
| `A1` | rise | -0.0096 | -0.0785 | 0.0254 |
| `A1_b` | rise | -0.0117 | -0.0836 | 0.0248 |
| `S` | rise | 0.0057 | -0.0492 | 0.0364 |
| `S_b` | rise | 0.0030 | -0.0557 | 0.0348 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.398% | 3.880% | 0.849% | 3.334% | mux2_1 | 320.8% | pass |
| eval | 3.249% | 3.840% | 0.870% | 3.190% | mux2_1 | 320.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.068, 1.086.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
