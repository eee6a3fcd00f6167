# entwine_sabl__and3_4

3-input AND (Q_b gives NAND). Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__and3_1`.

## Function

```
Q = A & B & C
Q_b = !(A & B & C)
```

Liberty function: `Q = (CLK&((A&B&C)))`, `Q_b = (CLK&((A_b)|(B_b)|(C_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | C | Q | Q_b |
|---|---|---|---|---|---|
| 0 | x | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.23 |
| `A` | input | signal | data rail, true of A | 1.05 |
| `A_b` | input | signal | data rail, complement of A | 1.09 |
| `B` | input | signal | data rail, true of B | 0.97 |
| `B_b` | input | signal | data rail, complement of B | 0.97 |
| `C` | input | signal | data rail, true of C | 1.04 |
| `C_b` | input | signal | data rail, complement of C | 0.98 |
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
| 51 | 23.460 x 2.720 | 63.8112 | `sky130_fd_sc_hd__and3_1` | 5 | 10.2 |

## Layout

![entwine_sabl__and3_4 layout](entwine_sabl__and3_4.png)

Rendered by KLayout from build/gds/entwine_sabl__and3_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2937 | 0.3039 | 0.3215 (`C`) | 35.98 | 69.29 | 105.28 |
| `Q_b` | 0.2832 | 0.2857 | 0.3110 (`C_b`) | 38.38 | 64.40 | 102.78 |

Leakage: mean 12.4 pW (cell_leakage_power), range 12 to 12.5 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3930 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.7119 | 0.4532 | 0.7313 (`C`) | 24.94 | 50.57 | 75.51 |
| `Q_b` | 0.6646 | 0.4572 | 0.6967 (`C_b`) | 27.29 | 47.98 | 75.27 |

Leakage: mean 29.8 pW (cell_leakage_power), range 28.1 to 43.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8350 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1551 | 0.2197 | 0.1896 (`C`) | 42.43 | 83.69 | 126.12 |
| `Q_b` | 0.1518 | 0.2026 | 0.1850 (`C_b`) | 45.08 | 79.89 | 124.97 |

Leakage: mean 45.3 pW (cell_leakage_power), range 43.2 to 45.6 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2580 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2501 | 0.6640 | 0.1341 |
| `A_b` | 0.2308 | 0.6433 | 0.1240 |
| `B` | 0.2601 | 0.6962 | 0.1381 |
| `B_b` | 0.2397 | 0.6371 | 0.1308 |
| `C` | 0.2681 | 0.7190 | 0.1405 |
| `C_b` | 0.2492 | 0.6556 | 0.1324 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0035 | -0.0495 | 0.0301 |
| `A_b` | rise | 0.0247 | -0.0041 | 0.0497 |
| `B` | rise | 0.0067 | -0.0219 | 0.0344 |
| `B_b` | rise | 0.0162 | -0.0139 | 0.0418 |
| `C` | rise | 0.0013 | -0.0421 | 0.0327 |
| `C_b` | rise | 0.0054 | -0.0325 | 0.0348 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.153% | 4.690% | 0.901% | 4.072% | and3_1 | 631.2% | pass |
| eval | 3.567% | 3.630% | 0.788% | 3.526% | and3_1 | 630.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.023, 1.085.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 33 |
