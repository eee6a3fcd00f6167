# entwine_sabl__xor2_1

2-input XOR (Q_b gives XNOR). Kind `sabl`, drive 1, hd peer `sky130_fd_sc_hd__xor2_1`.

## Function

```
Q = A ^ B
Q_b = !(A ^ B)
```

Liberty function: `Q = (CLK&((A&B_b)|(A_b&B)))`, `Q_b = (CLK&((A&B)|(A_b&B_b)))`

## Truth table

CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): the inputs below are logic values, each carried as a rail pair (X high for 1, X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises and holds until CLK falls.

| CLK | A | B | Q | Q_b |
|---|---|---|---|---|
| 0 | x | x | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 13.03 |
| `A` | input | signal | data rail, true of A | 1.35 |
| `A_b` | input | signal | data rail, complement of A | 1.24 |
| `B` | input | signal | data rail, true of B | 2.50 |
| `B_b` | input | signal | data rail, complement of B | 2.54 |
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
| 49 | 22.540 x 2.720 | 61.3088 | `sky130_fd_sc_hd__xor2_1` | 7 | 7.0 |

## Layout

![entwine_sabl__xor2_1 layout](entwine_sabl__xor2_1.png)

Rendered by KLayout from build/gds/entwine_sabl__xor2_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.2988 | 0.2207 | 0.3115 (`A`) | 15.72 | 99.45 | 115.17 |
| `Q_b` | 0.2693 | 0.1972 | 0.2771 (`A`) | 16.41 | 104.60 | 121.02 |

Leakage: mean 25.7 pW (cell_leakage_power), range 3.8 to 31.2 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4150 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.6943 | 0.4092 | 0.6946 (`A`) | 12.82 | 82.44 | 95.26 |
| `Q_b` | 0.5994 | 0.3907 | 0.5896 (`A`) | 13.21 | 85.54 | 98.76 |

Leakage: mean 41.8 pW (cell_leakage_power), range 34.4 to 71.4 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.8330 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1665 | 0.1512 | 0.1890 (`B_b`) | 17.56 | 110.16 | 127.72 |
| `Q_b` | 0.1533 | 0.1304 | 0.1720 (`A`) | 18.47 | 116.35 | 134.81 |

Leakage: mean 101 pW (cell_leakage_power), range 11 to 123 pW over 5 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2800 ns.

### Evaluation window: data before CLK falls

Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing (setup_falling, CLK and rail slew 0.1 ns), ns: in a domino chain each rail must arrive this long before the CLK of the cell that receives it falls. 'faster rail only' where the rail's max_transition is below 0.1 ns (the Liberty's limit notes say why).

| pin | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| `A` | 0.2250 | 0.5860 | 0.1309 |
| `A_b` | 0.2154 | 0.5570 | 0.1236 |
| `B` | 0.1872 | 0.4918 | 0.1074 |
| `B_b` | 0.1947 | 0.5176 | 0.1100 |


### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `A` | rise | 0.0002 | -0.0551 | 0.0314 |
| `A_b` | rise | -0.0000 | -0.0550 | 0.0302 |
| `B` | rise | -0.0192 | -0.1040 | 0.0210 |
| `B_b` | rise | -0.0185 | -0.1002 | 0.0214 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

| style | spread | bound | NSD | NED | hd peer | hd spread | verdict |
|---|---|---|---|---|---|---|---|
| setup | 2.800% | 3.080% | 0.826% | 2.763% | xor2_1 | 452.9% | pass |
| eval | 2.225% | 2.450% | 0.774% | 2.197% | xor2_1 | 452.9% | pass |

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.052, 1.035.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 26 |
