# entwine_sabl__ao21_1

2-input AND into 2-input OR. Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__a21o_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.42 |
| `A1` | input | signal | data rail, true of A1 | 1.09 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.15 |
| `A2` | input | signal | data rail, true of A2 | 1.08 |
| `A2_b` | input | signal | data rail, complement of A2 | 0.95 |
| `B1` | input | signal | data rail, true of B1 | 1.01 |
| `B1_b` | input | signal | data rail, complement of B1 | 0.99 |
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
| 39 | 17.940 x 2.720 | 48.7968 | `sky130_fd_sc_hd__a21o_1` | 6 | 6.5 |

## Layout

![entwine_sabl__ao21_1 layout](entwine_sabl__ao21_1.png)

Rendered by KLayout from build/gds/entwine_sabl__ao21_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2430 | 0.3512 | 0.2666 (`B1`) | 16.44 | 47.67 | 64.11 |
| `Q_b` | 0.2364 | 0.3250 | 0.2624 (`A2_b`) | 17.97 | 44.86 | 62.83 |

Leakage: mean 7.59 pW (cell_leakage_power), range 3.05 to 8.16 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3540 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5516 | 0.5848 | 0.5706 (`B1`) | 12.29 | 34.51 | 46.80 |
| `Q_b` | 0.5093 | 0.5705 | 0.5527 (`A2_b`) | 13.30 | 32.82 | 46.12 |

Leakage: mean 19.8 pW (cell_leakage_power), range 18 to 33.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6910 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1330 | 0.2570 | 0.1639 (`B1`) | 19.58 | 57.13 | 76.71 |
| `Q_b` | 0.1305 | 0.2355 | 0.1628 (`A2_b`) | 21.29 | 51.28 | 72.57 |

Leakage: mean 28.6 pW (cell_leakage_power), range 10.8 to 30.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2450 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.2243 | 1.0047 | 0.0988 |
| `A1_b` | 0.1630 | 0.4361 | 0.0866 |
| `A2` | 0.2363 | 0.5380 | 0.1032 |
| `A2_b` | 0.1619 | 0.4409 | 0.0809 |
| `B1` | 0.1633 | 0.4568 | 0.0842 |
| `B1_b` | 0.2039 | 0.5921 | 0.0976 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0166 | 0.0098 | 0.0393 |
| `A1_b` | rise | 0.0202 | 0.0104 | 0.0399 |
| `A2` | rise | 0.0136 | -0.0121 | 0.0382 |
| `A2_b` | rise | 0.0128 | 0.0087 | 0.0340 |
| `B1` | rise | 0.0032 | -0.0226 | 0.0283 |
| `B1_b` | rise | 0.0043 | -0.0165 | 0.0293 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.422% | 4.870% | 1.058% | 4.329% | a21o_1 | 384.7% | pass |
| eval | 5.373% | 5.920% | 1.457% | 5.236% | a21o_1 | 385.6% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.057, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 21 |
