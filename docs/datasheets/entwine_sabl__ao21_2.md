# entwine_sabl__ao21_2

2-input AND into 2-input OR. Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__a21o_1`.

## Function

```
Q = (A1 & A2) | B1
Q_b = !((A1 & A2) | B1)
```

Liberty function: `Q = (CLK&((B1)|(A1&A2)))`, `Q_b = (CLK&((A1_b&B1_b)|(A2_b&B1_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A1 | A2 | B1 | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 |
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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.26 |
| `A1` | input | signal | data rail, true of A1 | 1.09 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.15 |
| `A2` | input | signal | data rail, true of A2 | 1.03 |
| `A2_b` | input | signal | data rail, complement of A2 | 0.94 |
| `B1` | input | signal | data rail, true of B1 | 1.00 |
| `B1_b` | input | signal | data rail, complement of B1 | 0.98 |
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
| 43 | 19.780 x 2.720 | 53.8016 | `sky130_fd_sc_hd__a21o_1` | 6 | 7.2 |

## Layout

![entwine_sabl__ao21_2 layout](entwine_sabl__ao21_2.png)

Rendered by KLayout from build/gds/entwine_sabl__ao21_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2537 | 0.3711 | 0.2758 (`B1`) | 21.83 | 55.92 | 77.75 |
| `Q_b` | 0.2353 | 0.3413 | 0.2608 (`A2_b`) | 23.20 | 52.41 | 75.61 |

Leakage: mean 9.29 pW (cell_leakage_power), range 6.02 to 9.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3530 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5964 | 0.6200 | 0.6113 (`B1`) | 15.71 | 40.43 | 56.14 |
| `Q_b` | 0.5138 | 0.6021 | 0.5594 (`A2_b`) | 16.83 | 38.50 | 55.32 |

Leakage: mean 20.6 pW (cell_leakage_power), range 19 to 33.4 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7170 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1367 | 0.2681 | 0.1658 (`B1`) | 25.66 | 67.24 | 92.90 |
| `Q_b` | 0.1289 | 0.2435 | 0.1606 (`A2_b`) | 27.16 | 60.36 | 87.52 |

Leakage: mean 34.6 pW (cell_leakage_power), range 21.6 to 36.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2370 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.1991 | 0.6944 | 0.0955 |
| `A1_b` | 0.1697 | 0.4326 | 0.0942 |
| `A2` | 0.2186 | 0.7807 | 0.1056 |
| `A2_b` | 0.1786 | 0.5031 | 0.0911 |
| `B1` | 0.1786 | 0.5134 | 0.0946 |
| `B1_b` | 0.1957 | 0.5241 | 0.1020 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0175 | 0.0126 | 0.0408 |
| `A1_b` | rise | 0.0223 | 0.0172 | 0.0430 |
| `A2` | rise | 0.0143 | -0.0118 | 0.0391 |
| `A2_b` | rise | 0.0153 | 0.0152 | 0.0365 |
| `B1` | rise | 0.0041 | -0.0129 | 0.0293 |
| `B1_b` | rise | 0.0071 | -0.0091 | 0.0322 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.372% | 4.810% | 1.104% | 4.284% | a21o_1 | 384.7% | pass |
| eval | 4.775% | 5.260% | 1.322% | 4.669% | a21o_1 | 385.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.049, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 25 |
