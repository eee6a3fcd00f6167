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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 10.04 |
| `A1` | input | signal | data rail, true of A1 | 0.98 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.10 |
| `A2` | input | signal | data rail, true of A2 | 1.07 |
| `A2_b` | input | signal | data rail, complement of A2 | 1.09 |
| `B1` | input | signal | data rail, true of B1 | 0.99 |
| `B1_b` | input | signal | data rail, complement of B1 | 1.02 |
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
| 45 | 20.700 x 2.720 | 56.304 | `sky130_fd_sc_hd__a21o_1` | 6 | 7.5 |

## Layout

![entwine_sabl__ao21_2 layout](entwine_sabl__ao21_2.png)

Rendered by KLayout from build/gds/entwine_sabl__ao21_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2732 | 0.2451 | 0.2853 (`B1`) | 22.72 | 70.32 | 93.03 |
| `Q_b` | 0.2888 | 0.2230 | 0.3052 (`A2_b`) | 22.88 | 64.82 | 87.70 |

Leakage: mean 17.5 pW (cell_leakage_power), range 6.03 to 18.9 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3750 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6520 | 0.4225 | 0.6505 (`B1`) | 17.36 | 53.50 | 70.86 |
| `Q_b` | 0.7040 | 0.4094 | 0.7090 (`A2_b`) | 17.46 | 52.19 | 69.65 |

Leakage: mean 26.4 pW (cell_leakage_power), range 25.5 to 33.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8040 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1448 | 0.1709 | 0.1699 (`B1`) | 25.63 | 81.45 | 107.09 |
| `Q_b` | 0.1512 | 0.1523 | 0.1792 (`A2_b`) | 25.84 | 78.95 | 104.79 |

Leakage: mean 67.5 pW (cell_leakage_power), range 21.6 to 73.3 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2490 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.2106 | 0.5875 | 0.1134 |
| `A1_b` | 0.1755 | 0.4647 | 0.1017 |
| `A2` | 0.1733 | 0.4414 | 0.0977 |
| `A2_b` | 0.2140 | 0.6005 | 0.1147 |
| `B1` | 0.1989 | 0.5503 | 0.1044 |
| `B1_b` | 0.2064 | 0.5915 | 0.1081 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0093 | -0.0205 | 0.0365 |
| `A1_b` | rise | 0.0078 | -0.0244 | 0.0344 |
| `A2` | rise | 0.0031 | -0.0369 | 0.0312 |
| `A2_b` | rise | -0.0033 | -0.0388 | 0.0291 |
| `B1` | rise | -0.0157 | -0.0687 | 0.0216 |
| `B1_b` | rise | -0.0179 | -0.0740 | 0.0202 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 2.281% | 4.810% | 0.568% | 2.260% | a21o_1 | 384.7% | pass |
| eval | 4.331% | 5.260% | 1.259% | 4.246% | a21o_1 | 385.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.081, 1.045.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
