# entwine_sabl__mux2_4

2-to-1 multiplexer (Q_b gives its inverse). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__mux2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 11.36 |
| `A0` | input | signal | data rail, true of A0 | 1.15 |
| `A0_b` | input | signal | data rail, complement of A0 | 1.04 |
| `A1` | input | signal | data rail, true of A1 | 1.17 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.23 |
| `S` | input | signal | data rail, true of S | 1.41 |
| `S_b` | input | signal | data rail, complement of S | 1.30 |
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
| 55 | 25.300 x 2.720 | 68.816 | `sky130_fd_sc_hd__mux2_1` | 9 | 6.1 |

## Layout

![entwine_sabl__mux2_4 layout](entwine_sabl__mux2_4.png)

Rendered by KLayout from build/gds/entwine_sabl__mux2_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.3149 | 0.3198 | 0.3106 (`A1`) | 36.44 | 95.32 | 131.77 |
| `Q_b` | 0.2646 | 0.2921 | 0.2828 (`A1_b`) | 32.43 | 93.16 | 125.59 |

Leakage: mean 20.9 pW (cell_leakage_power), range 12 to 22 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3930 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.7600 | 0.6186 | 0.6982 (`A1`) | 26.24 | 73.92 | 100.16 |
| `Q_b` | 0.6002 | 0.6047 | 0.6136 (`A1_b`) | 25.07 | 70.84 | 95.91 |

Leakage: mean 36.6 pW (cell_leakage_power), range 33.7 to 60.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8190 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1728 | 0.1960 | 0.1878 (`A1`) | 41.58 | 109.87 | 151.45 |
| `Q_b` | 0.1494 | 0.1722 | 0.1743 (`A1_b`) | 37.06 | 110.45 | 147.51 |

Leakage: mean 79.6 pW (cell_leakage_power), range 43.2 to 84.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2670 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A0` | 0.2221 | 0.6056 | 0.1267 |
| `A0_b` | 0.2045 | 0.5137 | 0.1204 |
| `A1` | 0.2291 | 0.6243 | 0.1303 |
| `A1_b` | 0.2097 | 0.5251 | 0.1243 |
| `S` | 0.2463 | 0.6537 | 0.1414 |
| `S_b` | 0.2464 | 0.6536 | 0.1417 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A0` | rise | -0.0478 | -0.1762 | 0.0035 |
| `A0_b` | rise | -0.0143 | -0.0917 | 0.0239 |
| `A1` | rise | -0.0150 | -0.0948 | 0.0237 |
| `A1_b` | rise | -0.0113 | -0.0840 | 0.0271 |
| `S` | rise | 0.0032 | -0.0367 | 0.0319 |
| `S_b` | rise | 0.0024 | -0.0331 | 0.0318 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.553% | 3.940% | 1.147% | 3.491% | mux2_1 | 320.8% | pass |
| eval | 3.246% | 3.620% | 1.010% | 3.195% | mux2_1 | 320.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.092, 1.057.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 35 |
