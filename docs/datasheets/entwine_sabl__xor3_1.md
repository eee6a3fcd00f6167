# entwine_sabl__xor3_1

3-input XOR (Q_b gives XNOR). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__xor3_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.42 |
| `A` | input | signal | data rail, true of A | 1.12 |
| `A_b` | input | signal | data rail, complement of A | 1.16 |
| `B` | input | signal | data rail, true of B | 2.08 |
| `B_b` | input | signal | data rail, complement of B | 2.24 |
| `C` | input | signal | data rail, true of C | 2.18 |
| `C_b` | input | signal | data rail, complement of C | 2.28 |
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
| 49 | 22.540 x 2.720 | 61.3088 | `sky130_fd_sc_hd__xor3_1` | 19 | 2.6 |

## Layout

![entwine_sabl__xor3_1 layout](entwine_sabl__xor3_1.png)

Rendered by KLayout from build/gds/entwine_sabl__xor3_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2645 | 0.3863 | 0.2940 (`C`) | 17.61 | 59.85 | 77.45 |
| `Q_b` | 0.2536 | 0.3610 | 0.2756 (`B`) | 18.71 | 56.03 | 74.73 |

Leakage: mean 7.59 pW (cell_leakage_power), range 3.05 to 8.16 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4110 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5868 | 0.6178 | 0.7214 (`C`) | 12.73 | 40.64 | 53.36 |
| `Q_b` | 0.5463 | 0.6110 | 0.6101 (`B`) | 13.76 | 38.63 | 52.39 |

Leakage: mean 20.2 pW (cell_leakage_power), range 18 to 37.5 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.9460 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1449 | 0.2915 | 0.1711 (`B`) | 20.78 | 72.16 | 92.94 |
| `Q_b` | 0.1418 | 0.2687 | 0.1656 (`A`) | 22.06 | 69.21 | 91.26 |

Leakage: mean 28.6 pW (cell_leakage_power), range 10.8 to 30.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2610 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | faster rail only | faster rail only | 0.1866 |
| `A_b` | 0.2957 | 0.7087 | 0.1398 |
| `B` | 0.2798 | 0.7538 | faster rail only |
| `B_b` | 0.2922 | 0.8504 | faster rail only |
| `C` | 0.1642 | 0.5344 | 0.0858 |
| `C_b` | 0.1664 | 0.5573 | 0.0869 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0110 | 0.0361 | 0.0311 |
| `A_b` | rise | 0.0094 | 0.0202 | 0.0316 |
| `B` | rise | 0.0037 | 0.0085 | 0.0290 |
| `B_b` | rise | 0.0016 | 0.0123 | 0.0270 |
| `C` | rise | -0.0112 | 0.0646 | 0.0142 |
| `C_b` | rise | -0.0101 | 0.0753 | 0.0158 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.406% | 3.750% | 0.821% | 3.352% | xor3_1 | 244.0% | pass |
| eval | 4.886% | 5.380% | 1.091% | 4.764% | xor3_1 | 243.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.057, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 25 |
