# entwine_sabl__and2_2

2-input AND (Q_b gives NAND). Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__and2_1`.

## Function

```
Q = A & B
Q_b = !(A & B)
```

Liberty function: `Q = (CLK&((A&B)))`, `Q_b = (CLK&((A_b)|(B_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | Q | Q_b |
|---|---|---|---|---|
| 0 | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.59 |
| `A` | input | signal | data rail, true of A | 1.16 |
| `A_b` | input | signal | data rail, complement of A | 1.11 |
| `B` | input | signal | data rail, true of B | 1.03 |
| `B_b` | input | signal | data rail, complement of B | 1.07 |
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
| 39 | 17.940 x 2.720 | 48.7968 | `sky130_fd_sc_hd__and2_1` | 5 | 7.8 |

## Layout

![entwine_sabl__and2_2 layout](entwine_sabl__and2_2.png)

Rendered by KLayout from build/gds/entwine_sabl__and2_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2101 | 0.3564 | 0.2365 (`A`) | 21.62 | 50.82 | 72.44 |
| `Q_b` | 0.1919 | 0.3327 | 0.2030 (`B_b`) | 22.86 | 48.89 | 71.75 |

Leakage: mean 8.97 pW (cell_leakage_power), range 6.04 to 9.7 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3100 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.4819 | 0.6229 | 0.5344 (`A`) | 16.50 | 38.58 | 55.09 |
| `Q_b` | 0.4179 | 0.6114 | 0.4314 (`B_b`) | 17.59 | 36.90 | 54.49 |

Leakage: mean 21.9 pW (cell_leakage_power), range 19 to 33.4 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6080 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1143 | 0.2512 | 0.1383 (`B`) | 25.27 | 60.14 | 85.41 |
| `Q_b` | 0.1073 | 0.2303 | 0.1230 (`B_b`) | 26.74 | 58.72 | 85.47 |

Leakage: mean 33.3 pW (cell_leakage_power), range 21.6 to 36.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2180 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1583 | 0.4424 | 0.0896 |
| `A_b` | 0.1462 | 0.3605 | 0.0857 |
| `B` | 0.1741 | 0.4808 | 0.0939 |
| `B_b` | 0.1499 | 0.3785 | 0.0826 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0218 | 0.0024 | 0.0441 |
| `A_b` | rise | 0.0280 | 0.0021 | 0.0528 |
| `B` | rise | 0.0164 | -0.0163 | 0.0423 |
| `B_b` | rise | 0.0213 | 0.0028 | 0.0437 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 2.939% | 3.240% | 0.863% | 2.886% | and2_1 | 382.8% | pass |
| eval | 2.851% | 3.140% | 0.762% | 2.812% | and2_1 | 383.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.044, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 23 |
