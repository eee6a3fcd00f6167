# entwine_sabl__buf_1

Buffer (Q = A), dual rail. Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__buf_1`.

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
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.68 |
| `A` | input | signal | data rail, true of A | 1.10 |
| `A_b` | input | signal | data rail, complement of A | 1.03 |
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
| 31 | 14.260 x 2.720 | 38.7872 | `sky130_fd_sc_hd__buf_1` | 3 | 10.3 |

## Layout

![entwine_sabl__buf_1 layout](entwine_sabl__buf_1.png)

Rendered by KLayout from build/gds/entwine_sabl__buf_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1653 | 0.3181 | 0.1842 (`A`) | 16.14 | 38.25 | 54.38 |
| `Q_b` | 0.1603 | 0.2986 | 0.1754 (`A_b`) | 17.37 | 36.30 | 53.68 |

Leakage: mean 6.46 pW (cell_leakage_power), range 3.07 to 8.16 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2770 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.3534 | 0.5620 | 0.3724 (`A`) | 12.59 | 29.98 | 42.57 |
| `Q_b` | 0.3351 | 0.5542 | 0.3451 (`A_b`) | 13.56 | 27.80 | 41.35 |

Leakage: mean 22.9 pW (cell_leakage_power), range 18 to 32.5 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4810 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.0935 | 0.2225 | 0.1166 (`A`) | 19.10 | 44.38 | 63.47 |
| `Q_b` | 0.0927 | 0.2046 | 0.1119 (`A_b`) | 20.65 | 42.83 | 63.47 |

Leakage: mean 24.2 pW (cell_leakage_power), range 10.8 to 30.8 pW over 3 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2080 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.1275 | 0.3241 | 0.0737 |
| `A_b` | 0.1171 | 0.2816 | 0.0690 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0257 | 0.0003 | 0.0487 |
| `A_b` | rise | 0.0275 | 0.0010 | 0.0509 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 3.311% | 3.650% | 1.179% | 3.259% | buf_1 | 276.6% | pass |
| eval | 2.563% | 2.820% | 1.034% | 2.532% | buf_1 | 276.5% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.050, 1.076.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 17 |
