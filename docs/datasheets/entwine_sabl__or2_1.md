# entwine_sabl__or2_1

2-input OR (Q_b gives NOR). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__or2_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.58 |
| `A` | input | signal | data rail, true of A | 1.09 |
| `A_b` | input | signal | data rail, complement of A | 1.06 |
| `B` | input | signal | data rail, true of B | 1.07 |
| `B_b` | input | signal | data rail, complement of B | 1.02 |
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
| 35 | 16.100 x 2.720 | 43.792 | `sky130_fd_sc_hd__or2_1` | 5 | 7.0 |

## Layout

![entwine_sabl__or2_1 layout](entwine_sabl__or2_1.png)

Rendered by KLayout from build/gds/entwine_sabl__or2_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2050 | 0.3392 | 0.2230 (`B`) | 16.13 | 43.22 | 59.35 |
| `Q_b` | 0.1972 | 0.3150 | 0.2101 (`B_b`) | 17.48 | 41.19 | 58.67 |

Leakage: mean 7.14 pW (cell_leakage_power), range 3.07 to 8.16 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3230 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4565 | 0.5855 | 0.4827 (`B`) | 12.41 | 32.77 | 45.18 |
| `Q_b` | 0.4260 | 0.5716 | 0.4451 (`A_b`) | 13.45 | 30.90 | 44.35 |

Leakage: mean 21.2 pW (cell_leakage_power), range 18 to 33.7 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6090 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1134 | 0.2411 | 0.1337 (`B`) | 19.13 | 50.75 | 69.88 |
| `Q_b` | 0.1108 | 0.2210 | 0.1278 (`B_b`) | 20.81 | 49.18 | 69.99 |

Leakage: mean 26.8 pW (cell_leakage_power), range 10.8 to 30.8 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2300 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1774 | 0.6056 | 0.0875 |
| `A_b` | 0.1432 | 0.3791 | 0.0797 |
| `B` | 0.1523 | 0.4128 | 0.0812 |
| `B_b` | 0.1433 | 0.3665 | 0.0791 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0263 | 0.0082 | 0.0518 |
| `A_b` | rise | 0.0201 | 0.0007 | 0.0411 |
| `B` | rise | 0.0201 | -0.0082 | 0.0426 |
| `B_b` | rise | 0.0190 | -0.0050 | 0.0409 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.262% | 3.590% | 0.910% | 3.217% | or2_1 | 395.0% | pass |
| eval | 4.124% | 4.540% | 1.320% | 4.046% | or2_1 | 395.2% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.051, 1.076.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 19 |
