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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 7.24 |
| `A1` | input | signal | data rail, true of A1 | 1.11 |
| `A1_b` | input | signal | data rail, complement of A1 | 0.98 |
| `A2` | input | signal | data rail, true of A2 | 1.00 |
| `A2_b` | input | signal | data rail, complement of A2 | 0.96 |
| `B1` | input | signal | data rail, true of B1 | 0.96 |
| `B1_b` | input | signal | data rail, complement of B1 | 0.95 |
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
| 43 | 19.780 x 2.720 | 53.8016 | `sky130_fd_sc_hd__o21a_1` | 6 | 7.2 |

## Layout

![entwine_sabl__oa21_2 layout](entwine_sabl__oa21_2.png)

Rendered by KLayout from build/gds/entwine_sabl__oa21_2.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2537 | 0.3666 | 0.2749 (`B1`) | 21.70 | 55.55 | 77.25 |
| `Q_b` | 0.2341 | 0.3416 | 0.2602 (`B1_b`) | 22.97 | 52.45 | 75.42 |

Leakage: mean 9.29 pW (cell_leakage_power), range 6.02 to 9.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3510 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5968 | 0.6124 | 0.6122 (`A2`) | 15.58 | 40.20 | 55.77 |
| `Q_b` | 0.5141 | 0.6044 | 0.5577 (`B1_b`) | 16.80 | 38.67 | 55.47 |

Leakage: mean 20.6 pW (cell_leakage_power), range 19 to 33.4 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7200 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1362 | 0.2652 | 0.1651 (`A2`) | 25.49 | 66.55 | 92.04 |
| `Q_b` | 0.1283 | 0.2431 | 0.1600 (`B1_b`) | 26.91 | 59.51 | 86.42 |

Leakage: mean 34.6 pW (cell_leakage_power), range 21.6 to 36.2 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2350 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.1652 | 0.4809 | 0.0879 |
| `A1_b` | 0.1969 | 0.5361 | 0.1017 |
| `A2` | 0.1736 | 0.4995 | 0.0922 |
| `A2_b` | 0.2087 | 0.5688 | 0.1066 |
| `B1` | 0.1996 | 0.6237 | 0.1000 |
| `B1_b` | 0.1789 | 0.4786 | 0.0949 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0210 | 0.0122 | 0.0424 |
| `A1_b` | rise | 0.0236 | 0.0138 | 0.0432 |
| `A2` | rise | 0.0117 | 0.0047 | 0.0350 |
| `A2_b` | rise | 0.0225 | 0.0069 | 0.0449 |
| `B1` | rise | 0.0007 | -0.0248 | 0.0279 |
| `B1_b` | rise | 0.0107 | -0.0051 | 0.0342 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.385% | 4.830% | 1.190% | 4.286% | o21a_1 | 382.1% | pass |
| eval | 5.118% | 5.640% | 1.110% | 4.988% | o21a_1 | 381.3% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.049, 1.019.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 25 |
