# entwine_sabl__or2_2

2-input OR (Q_b gives NOR). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__or2_1`.

## Function

```
Q = A | B
Q_b = !(A | B)
```

Liberty function: `Q = (CLK&((A)|(B)))`, `Q_b = (CLK&((A_b&B_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | Q | Q_b |
|---|---|---|---|---|
| 0 | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 12.54 |
| `A` | input | signal | data rail, true of A | 1.22 |
| `A_b` | input | signal | data rail, complement of A | 1.39 |
| `B` | input | signal | data rail, true of B | 1.25 |
| `B_b` | input | signal | data rail, complement of B | 1.15 |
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
| 43 | 19.780 x 2.720 | 53.8016 | `sky130_fd_sc_hd__or2_1` | 5 | 8.6 |

## Layout

![entwine_sabl__or2_2 layout](entwine_sabl__or2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__or2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2588 | 0.2051 | 0.2633 (`B`) | 21.31 | 85.04 | 106.34 |
| `Q_b` | 0.2414 | 0.1816 | 0.2473 (`B_b`) | 21.09 | 89.44 | 110.53 |

Leakage: mean 23.9 pW (cell_leakage_power), range 6.76 to 28.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3440 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6152 | 0.3868 | 0.5959 (`B`) | 17.13 | 71.64 | 88.76 |
| `Q_b` | 0.5639 | 0.3731 | 0.5499 (`A_b`) | 17.14 | 72.92 | 90.07 |

Leakage: mean 37.7 pW (cell_leakage_power), range 32 to 60.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6980 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1407 | 0.1397 | 0.1588 (`B`) | 23.84 | 94.38 | 118.22 |
| `Q_b` | 0.1323 | 0.1188 | 0.1503 (`A_b`) | 23.63 | 99.31 | 122.94 |

Leakage: mean 92.6 pW (cell_leakage_power), range 21.8 to 110 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2380 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1623 | 0.3929 | 0.0972 |
| `A_b` | 0.1984 | 0.5254 | 0.1124 |
| `B` | 0.1761 | 0.4695 | 0.0992 |
| `B_b` | 0.1671 | 0.4347 | 0.0928 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0101 | -0.0325 | 0.0403 |
| `A_b` | rise | 0.0017 | -0.0488 | 0.0316 |
| `B` | rise | -0.0161 | -0.0976 | 0.0224 |
| `B_b` | rise | -0.0149 | -0.0932 | 0.0231 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 0.545% | 0.600% | 0.146% | 0.543% | or2_1 | 395.0% | pass |
| eval | 0.544% | 0.600% | 0.169% | 0.542% | or2_1 | 395.2% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.091, 1.046.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
