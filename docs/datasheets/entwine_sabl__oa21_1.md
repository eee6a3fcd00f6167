# entwine_sabl__oa21_1

2-input OR into 2-input AND. Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__o21a_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.53 |
| `A1` | input | signal | data rail, true of A1 | 1.11 |
| `A1_b` | input | signal | data rail, complement of A1 | 0.98 |
| `A2` | input | signal | data rail, true of A2 | 1.01 |
| `A2_b` | input | signal | data rail, complement of A2 | 0.97 |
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
| 39 | 17.940 x 2.720 | 48.7968 | `sky130_fd_sc_hd__o21a_1` | 6 | 6.5 |

## Layout

![entwine_sabl__oa21_1 layout](entwine_sabl__oa21_1.png)

Rendered by KLayout from build/gds/entwine_sabl__oa21_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2450 | 0.3488 | 0.2748 (`B1`) | 16.19 | 47.45 | 63.64 |
| `Q_b` | 0.2353 | 0.3272 | 0.2586 (`B1_b`) | 17.63 | 46.03 | 63.66 |

Leakage: mean 7.59 pW (cell_leakage_power), range 3.05 to 8.16 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3570 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.5581 | 0.5815 | 0.5911 (`B1`) | 12.06 | 34.47 | 46.53 |
| `Q_b` | 0.5084 | 0.5766 | 0.5409 (`B1_b`) | 13.11 | 33.78 | 46.89 |

Leakage: mean 19.8 pW (cell_leakage_power), range 18 to 33.7 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.7050 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1333 | 0.2547 | 0.1683 (`A2`) | 19.28 | 56.74 | 76.02 |
| `Q_b` | 0.1299 | 0.2357 | 0.1609 (`B1_b`) | 20.89 | 55.36 | 76.25 |

Leakage: mean 28.6 pW (cell_leakage_power), range 10.8 to 30.8 pW over 9 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2470 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A1` | 0.2123 | 0.6519 | 0.1010 |
| `A1_b` | 0.1897 | 0.5385 | 0.0974 |
| `A2` | 0.1659 | 0.4526 | 0.0883 |
| `A2_b` | 0.2149 | 0.7386 | 0.1027 |
| `B1` | 0.2414 | 0.5245 | 0.1084 |
| `B1_b` | 0.1630 | 0.4295 | 0.0860 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A1` | rise | 0.0274 | 0.0398 | 0.0447 |
| `A1_b` | rise | 0.0208 | 0.0053 | 0.0407 |
| `A2` | rise | 0.0137 | 0.0056 | 0.0358 |
| `A2_b` | rise | 0.0184 | -0.0017 | 0.0423 |
| `B1` | rise | 0.0022 | -0.0326 | 0.0295 |
| `B1_b` | rise | 0.0074 | -0.0162 | 0.0316 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 4.024% | 4.430% | 1.045% | 3.938% | o21a_1 | 382.1% | pass |
| eval | 3.986% | 4.390% | 0.956% | 3.909% | o21a_1 | 381.3% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.050, 1.076.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 21 |
