# entwine_sabl__buf_4

Buffer (Q = A), dual rail. Kind `sabl`, drive 4, hd peer `sky130_fd_sc_hd__buf_1`.

## Function

```
Q = A
Q_b = !(A)
```

Liberty function: `Q = (CLK&((A)))`, `Q_b = (CLK&((A_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | Q | Q_b |
|---|---|---|---|
| 0 | x | 0 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 9.01 |
| `A` | input | signal | data rail, true of A | 1.21 |
| `A_b` | input | signal | data rail, complement of A | 1.22 |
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
| 41 | 18.860 x 2.720 | 51.2992 | `sky130_fd_sc_hd__buf_1` | 3 | 13.7 |

## Layout

![entwine_sabl__buf_4 layout](entwine_sabl__buf_4.png)

Rendered by KLayout from build/gds/entwine_sabl__buf_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1604 | 0.3564 | 0.1755 (`A`) | 27.70 | 60.15 | 87.85 |
| `Q_b` | 0.2123 | 0.3791 | 0.2290 (`A_b`) | 37.22 | 60.90 | 98.12 |

Leakage: mean 12.5 pW (cell_leakage_power), range 12 to 12.8 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.3120 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.3386 | 0.6528 | 0.3547 (`A`) | 22.25 | 46.78 | 69.02 |
| `Q_b` | 0.4858 | 0.7227 | 0.4954 (`A_b`) | 28.67 | 47.61 | 76.28 |

Leakage: mean 31 pW (cell_leakage_power), range 27.2 to 38.7 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.6210 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.0925 | 0.2429 | 0.1122 (`A`) | 31.68 | 71.91 | 103.58 |
| `Q_b` | 0.1202 | 0.2522 | 0.1412 (`A_b`) | 43.79 | 73.07 | 116.86 |

Leakage: mean 45.8 pW (cell_leakage_power), range 43.2 to 47.1 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2220 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1420 | 0.3326 | 0.0873 |
| `A_b` | 0.1781 | 0.4629 | 0.1043 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0265 | 0.0028 | 0.0507 |
| `A_b` | rise | 0.0088 | -0.0475 | 0.0416 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 12.474% | 13.730% | 4.792% | 11.726% | buf_1 | 276.6% | pass |
| eval | 11.451% | 12.600% | 4.644% | 10.825% | buf_1 | 276.5% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.004, 1.021.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 29 |
