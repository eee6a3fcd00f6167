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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 11.38 |
| `A1` | input | signal | data rail, true of A1 | 1.22 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.32 |
| `A2` | input | signal | data rail, true of A2 | 1.17 |
| `A2_b` | input | signal | data rail, complement of A2 | 1.13 |
| `B1` | input | signal | data rail, true of B1 | 1.16 |
| `B1_b` | input | signal | data rail, complement of B1 | 1.03 |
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
| 55 | 25.300 x 2.720 | 68.816 | `sky130_fd_sc_hd__o21a_1` | 6 | 9.2 |

## Layout

![entwine_sabl__oa21_4 layout](entwine_sabl__oa21_4.png)

Rendered by KLayout from build/gds/entwine_sabl__oa21_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.3368 | 0.3053 | 0.3062 (`A2`) | 32.69 | 93.64 | 126.33 |
| `Q_b` | 0.3366 | 0.3026 | 0.2789 (`B1_b`) | 37.07 | 90.36 | 127.43 |

Leakage: mean 20.9 pW (cell_leakage_power), range 12 to 22 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4450 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.8259 | 0.5842 | 0.7088 (`A2`) | 24.13 | 72.61 | 96.74 |
| `Q_b` | 0.8075 | 0.6016 | 0.6407 (`B1_b`) | 26.84 | 68.54 | 95.38 |

Leakage: mean 36.3 pW (cell_leakage_power), range 33.7 to 57.5 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.9520 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1790 | 0.1924 | 0.1750 (`A2`) | 37.34 | 108.31 | 145.66 |
| `Q_b` | 0.1806 | 0.1805 | 0.1612 (`A1_b`) | 42.94 | 107.23 | 150.17 |

Leakage: mean 79.6 pW (cell_leakage_power), range 43.2 to 84.1 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2900 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.2483 | 0.6378 | 0.1422 |
| `A1_b` | 0.2915 | 0.7791 | 0.1610 |
| `A2` | 0.2620 | 0.7134 | 0.1429 |
| `A2_b` | 0.2219 | 0.5717 | 0.1260 |
| `B1` | 0.2156 | 0.5938 | 0.1191 |
| `B1_b` | 0.2196 | 0.6327 | 0.1260 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | -0.0119 | -0.0831 | 0.0256 |
| `A1_b` | rise | 0.0016 | -0.0406 | 0.0327 |
| `A2` | rise | -0.0255 | -0.1061 | 0.0161 |
| `A2_b` | rise | -0.0194 | -0.1012 | 0.0227 |
| `B1` | rise | -0.0585 | -0.2031 | 0.0003 |
| `B1_b` | rise | -0.0649 | -0.2222 | 0.0194 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.340% | 4.680% | 1.752% | 4.263% | o21a_1 | 382.1% | pass |
| eval | 4.899% | 5.000% | 1.626% | 4.788% | o21a_1 | 381.3% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.016, 1.081.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 35 |
