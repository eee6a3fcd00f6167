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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.32 |
| `A0` | input | signal | data rail, true of A0 | 1.10 |
| `A0_b` | input | signal | data rail, complement of A0 | 1.10 |
| `A1` | input | signal | data rail, true of A1 | 1.13 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.07 |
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
| 45 | 20.700 x 2.720 | 56.304 | `sky130_fd_sc_hd__mux2_1` | 9 | 5.0 |

## Layout

![entwine_sabl__mux2_2 layout](entwine_sabl__mux2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__mux2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2198 | 0.3844 | 0.2359 (`A0`) | 21.95 | 57.60 | 79.55 |
| `Q_b` | 0.2046 | 0.3580 | 0.2215 (`A1_b`) | 23.21 | 52.50 | 75.71 |

Leakage: mean 9.29 pW (cell_leakage_power), range 6.03 to 9.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3160 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4823 | 0.6576 | 0.5358 (`S`) | 16.58 | 42.50 | 59.09 |
| `Q_b` | 0.4371 | 0.6449 | 0.4782 (`S`) | 17.54 | 38.52 | 56.06 |

Leakage: mean 20.9 pW (cell_leakage_power), range 19 to 36.5 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6280 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1220 | 0.2748 | 0.1402 (`A1`) | 25.75 | 68.71 | 94.46 |
| `Q_b` | 0.1161 | 0.2521 | 0.1342 (`A1_b`) | 27.24 | 63.90 | 91.14 |

Leakage: mean 34.6 pW (cell_leakage_power), range 21.6 to 36.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2200 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A0` | 0.2014 | 0.6233 | 0.1015 |
| `A0_b` | 0.1919 | 0.5076 | 0.1001 |
| `A1` | 0.2006 | 0.6263 | 0.1025 |
| `A1_b` | 0.1925 | 0.5083 | 0.1013 |
| `S` | 0.1918 | 0.6250 | 0.0980 |
| `S_b` | 0.1869 | 0.5885 | 0.0970 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A0` | rise | 0.0208 | 0.0137 | 0.0432 |
| `A0_b` | rise | 0.0205 | 0.0037 | 0.0427 |
| `A1` | rise | 0.0154 | -0.0064 | 0.0406 |
| `A1_b` | rise | 0.0207 | 0.0034 | 0.0426 |
| `S` | rise | 0.0155 | 0.0079 | 0.0401 |
| `S_b` | rise | 0.0147 | 0.0040 | 0.0395 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.519% | 3.880% | 1.091% | 3.460% | mux2_1 | 320.8% | pass |
| eval | 3.485% | 3.840% | 0.991% | 3.424% | mux2_1 | 320.4% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.049, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 25 |
