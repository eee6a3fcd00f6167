# entwine_sabl__entry_1

Entry: static D from hd logic (stable before CLK rises) to a dual-rail pair. Kind `entry`, drive 1, hd peer `sky130_fd_sc_hd__buf_1`.

## Function

```
Q = D
Q_b = !(D)
```

Liberty function: `Q = (CLK&((D)))`, `Q_b = (CLK&((!D)))`

## Truth table

D is static (from hd logic) and must be stable before CLK rises (setup below). CLK low: Q = Q_b = 0; CLK high: Q = D, Q_b = !D.

| CLK | D | Q | Q_b |
|---|---|---|---|
| 0 | x | 0 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `CLK` | input | clock | clock (high: evaluate, low: precharge) | 6.84 |
| `D` | input | signal | static data | 3.88 |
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
| 35 | 16.100 x 2.720 | 43.792 | `sky130_fd_sc_hd__buf_1` | 3 | 11.7 |

## Layout

![entwine_sabl__entry_1 layout](entwine_sabl__entry_1.png)

Rendered by KLayout from build/gds/entwine_sabl__entry_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.1739 | 0.3215 | - (static input: CLK launches) | 16.68 | 50.34 | 67.03 |
| `Q_b` | 0.1648 | 0.3241 | - (static input: CLK launches) | 19.08 | 36.01 | 55.08 |

Leakage: mean 6.69 pW (cell_leakage_power), range 3.73 to 9.65 pW over 4 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.2210 ns.

### ss_100C_1v60

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.3789 | 0.5866 | - (static input: CLK launches) | 13.26 | 40.50 | 53.76 |
| `Q_b` | 0.3462 | 0.5889 | - (static input: CLK launches) | 14.72 | 28.54 | 43.26 |

Leakage: mean 36.2 pW (cell_leakage_power), range 22.2 to 50.3 pW over 4 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.4290 ns.

### ff_n40C_1v95

| output | CLK->out rise, evaluation (ns) | CLK->out fall, precharge (ns) | slowest data rail->out rise (ns) | eval energy (fJ) | precharge energy (fJ) | cycle energy when it rises (fJ) |
|---|---|---|---|---|---|---|
| `Q` | 0.0972 | 0.2229 | - (static input: CLK launches) | 19.51 | 57.47 | 76.98 |
| `Q_b` | 0.0948 | 0.2248 | - (static input: CLK launches) | 22.77 | 41.40 | 64.17 |

Leakage: mean 23.6 pW (cell_leakage_power), range 11 to 36.2 pW over 4 states (Liberty unit nW).

Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair right, 5 fF loads): 0.1470 ns.

### Setup to CLK rise

Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew 0.1 ns), ns; a negative figure means the rail may arrive after CLK.

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| `D` | rise | 0.0480 | 0.0543 | 0.0648 |
| `D` | fall | 0.0492 | 0.0463 | 0.0634 |

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

No row for entwine_sabl__entry_1 in reports/spread.md (it measures the SABL gates only).

Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst ratio of the two sides, SQ/SQB then Q/Q_b): 1.051, 1.076.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 19 |
