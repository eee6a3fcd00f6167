# entwine_sabl__xor3_2

3-input XOR (Q_b gives XNOR). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__xor3_1`.

## Function

```
Q = A ^ B ^ C
Q_b = !(A ^ B ^ C)
```

Liberty function: `Q = (CLK&((A&B&C)|(A&B_b&C_b)|(A_b&B&C_b)|(A_b&B_b&C)))`, `Q_b = (CLK&((A&B&C_b)|(A&B_b&C)|(A_b&B&C)|(A_b&B_b&C_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | C | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.91 |
| `A` | input | signal | data rail, true of A | 1.12 |
| `A_b` | input | signal | data rail, complement of A | 1.16 |
| `B` | input | signal | data rail, true of B | 2.10 |
| `B_b` | input | signal | data rail, complement of B | 2.25 |
| `C` | input | signal | data rail, true of C | 2.18 |
| `C_b` | input | signal | data rail, complement of C | 2.30 |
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
| 53 | 24.380 x 2.720 | 66.3136 | `sky130_fd_sc_hd__xor3_1` | 19 | 2.8 |

## Layout

![entwine_sabl__xor3_2 layout](entwine_sabl__xor3_2.png)

Rendered by KLayout from build/gds/entwine_sabl__xor3_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2711 | 0.3032 | 0.2955 (`C`) | 21.57 | 71.36 | 92.93 |
| `Q_b` | 0.2545 | 0.2769 | 0.2768 (`B`) | 22.75 | 67.34 | 90.09 |

Leakage: mean 9.01 pW (cell_leakage_power), range 6.03 to 9.38 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3980 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6285 | 0.4354 | 0.7086 (`B`) | 15.01 | 48.82 | 63.83 |
| `Q_b` | 0.5719 | 0.4239 | 0.6151 (`B`) | 16.27 | 46.70 | 62.98 |

Leakage: mean 21.8 pW (cell_leakage_power), range 19.9 to 37.3 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8940 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1458 | 0.2268 | 0.1730 (`C`) | 25.21 | 85.77 | 110.98 |
| `Q_b` | 0.1404 | 0.2053 | 0.1658 (`A_b`) | 26.66 | 77.86 | 104.53 |

Leakage: mean 33.3 pW (cell_leakage_power), range 21.6 to 34.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2570 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2924 | 0.8180 | 0.1996 |
| `A_b` | 0.2628 | 0.6835 | 0.1673 |
| `B` | 0.3505 | 0.6947 | 0.1429 |
| `B_b` | 0.3562 | 0.7315 | 0.1424 |
| `C` | 0.1898 | 0.5762 | 0.0989 |
| `C_b` | 0.1891 | 0.5938 | 0.1025 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0094 | 0.0114 | 0.0344 |
| `A_b` | rise | 0.0065 | -0.0156 | 0.0338 |
| `B` | rise | 0.0026 | -0.0254 | 0.0296 |
| `B_b` | rise | 0.0004 | -0.0305 | 0.0303 |
| `C` | rise | -0.0100 | -0.0099 | 0.0201 |
| `C_b` | rise | -0.0072 | -0.0009 | 0.0217 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.456% | 3.760% | 0.911% | 3.400% | xor3_1 | 244.0% | pass |
| eval | 4.651% | 5.120% | 1.093% | 4.540% | xor3_1 | 243.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.047, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 29 |
