# entwine_sabl__oa21_2

2-input OR into 2-input AND. Kind `sabl`, drive 2, hd peer `sky130_fd_sc_hd__o21a_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 10.05 |
| `A1` | input | signal | data rail, true of A1 | 1.11 |
| `A1_b` | input | signal | data rail, complement of A1 | 1.15 |
| `A2` | input | signal | data rail, true of A2 | 1.04 |
| `A2_b` | input | signal | data rail, complement of A2 | 1.00 |
| `B1` | input | signal | data rail, true of B1 | 1.01 |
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
| 45 | 20.700 x 2.720 | 56.304 | `sky130_fd_sc_hd__o21a_1` | 6 | 7.5 |

## Layout

![entwine_sabl__oa21_2 layout](entwine_sabl__oa21_2.png)

Rendered by KLayout from build/gds/entwine_sabl__oa21_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2661 | 0.2430 | 0.2826 (`A2`) | 22.63 | 70.20 | 92.82 |
| `Q_b` | 0.2932 | 0.2241 | 0.3060 (`B1_b`) | 22.79 | 68.63 | 91.42 |

Leakage: mean 17.5 pW (cell_leakage_power), range 6.03 to 18.9 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3830 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6353 | 0.4176 | 0.6393 (`B1`) | 17.27 | 53.20 | 70.47 |
| `Q_b` | 0.7138 | 0.4132 | 0.7153 (`B1_b`) | 17.39 | 52.22 | 69.62 |

Leakage: mean 26.4 pW (cell_leakage_power), range 25.5 to 33.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8170 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1411 | 0.1697 | 0.1684 (`A2`) | 25.59 | 81.33 | 106.92 |
| `Q_b` | 0.1534 | 0.1525 | 0.1791 (`B1_b`) | 25.72 | 78.63 | 104.35 |

Leakage: mean 67.5 pW (cell_leakage_power), range 21.6 to 73.3 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2520 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.1813 | 0.4795 | 0.1019 |
| `A1_b` | 0.2159 | 0.6043 | 0.1144 |
| `A2` | 0.2189 | 0.6152 | 0.1153 |
| `A2_b` | 0.1824 | 0.4877 | 0.1005 |
| `B1` | 0.1931 | 0.5287 | 0.1021 |
| `B1_b` | 0.2103 | 0.6063 | 0.1090 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0094 | -0.0202 | 0.0370 |
| `A1_b` | rise | 0.0084 | -0.0225 | 0.0349 |
| `A2` | rise | -0.0028 | -0.0380 | 0.0287 |
| `A2_b` | rise | 0.0017 | -0.0367 | 0.0302 |
| `B1` | rise | -0.0167 | -0.0755 | 0.0210 |
| `B1_b` | rise | -0.0164 | -0.0684 | 0.0211 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 2.088% | 4.830% | 0.619% | 2.072% | o21a_1 | 382.1% | pass |
| eval | 4.040% | 5.640% | 1.318% | 3.968% | o21a_1 | 381.3% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.081, 1.045.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 27 |
