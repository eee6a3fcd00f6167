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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 13.88 |
| `A0` | input | signal | data rail, true of A0 | 1.16 |
| `A0_b` | input | signal | data rail, complement of A0 | 1.04 |
| `A1` | input | signal | data rail, true of A1 | 1.15 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.17 |
| `S` | input | signal | data rail, true of S | 1.39 |
| `S_b` | input | signal | data rail, complement of S | 1.32 |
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
| 49 | 22.540 x 2.720 | 61.3088 | `sky130_fd_sc_hd__mux2_1` | 9 | 5.4 |

## Layout

![entwine_sabl__mux2_1 layout](entwine_sabl__mux2_1.png)

Rendered by KLayout from build/gds/entwine_sabl__mux2_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.3019 | 0.2085 | 0.3099 (`A1`) | 16.85 | 96.11 | 112.96 |
| `Q_b` | 0.2907 | 0.1870 | 0.2997 (`A1_b`) | 17.18 | 101.42 | 118.60 |

Leakage: mean 28.2 pW (cell_leakage_power), range 3.8 to 31.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4060 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.7191 | 0.3864 | 0.7072 (`A1`) | 14.30 | 80.90 | 95.21 |
| `Q_b` | 0.6831 | 0.3774 | 0.6769 (`A1_b`) | 14.51 | 84.36 | 98.87 |

Leakage: mean 38.5 pW (cell_leakage_power), range 34.4 to 71.4 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8320 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1666 | 0.1450 | 0.1869 (`A1`) | 18.69 | 106.23 | 124.91 |
| `Q_b` | 0.1614 | 0.1252 | 0.1817 (`A1_b`) | 19.07 | 112.32 | 131.40 |

Leakage: mean 111 pW (cell_leakage_power), range 11 to 123 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2760 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A0` | 0.2016 | 0.5431 | 0.1129 |
| `A0_b` | 0.1953 | 0.5138 | 0.1128 |
| `A1` | 0.2085 | 0.5543 | 0.1159 |
| `A1_b` | 0.1999 | 0.5281 | 0.1152 |
| `S` | 0.2298 | 0.6093 | 0.1294 |
| `S_b` | 0.2295 | 0.6059 | 0.1300 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A0` | rise | -0.0261 | -0.1170 | 0.0142 |
| `A0_b` | rise | -0.0256 | -0.1166 | 0.0146 |
| `A1` | rise | -0.0230 | -0.1124 | 0.0169 |
| `A1_b` | rise | -0.0225 | -0.1104 | 0.0167 |
| `S` | rise | -0.0063 | -0.0688 | 0.0253 |
| `S_b` | rise | -0.0048 | -0.0642 | 0.0265 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 1.268% | 1.400% | 0.318% | 1.261% | mux2_1 | 320.8% | pass |
| eval | 1.133% | 1.250% | 0.275% | 1.128% | mux2_1 | 320.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.060, 1.037.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 26 |
