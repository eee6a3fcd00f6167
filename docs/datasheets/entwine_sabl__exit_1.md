# entwine_sabl__exit_1

Exit: dual-rail A/A_b to a static Q held through precharge. Kind `exit`, drive 1, hd peer `sky130_fd_sc_hd__dlxtp_1`.

## Function

```
Q = A (set when A rises, reset when A_b rises, held while both are low)
```

Liberty function: `Q = IQ`

## Truth table

No clock: the rails set (A high) or reset (A_b high) Q; while both are low (the SABL precharge) Q holds; both high is illegal.

| A | A_b | Q |
|---|---|---|
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 0 | 0 | Q (held) |
| 1 | 1 | X (illegal) |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `A` | input | signal | data rail, true of A | 2.39 |
| `A_b` | input | signal | data rail, complement of A | 2.36 |
| `Q` | output | signal | static data (held) | - |
| `VGND` | inout | ground | ground | - |
| `VNB` | inout | ground | p-well bias (ground) | - |
| `VPB` | inout | power | n-well bias (power) | - |
| `VPWR` | inout | power | power | - |

## Size

Site `unithd` 0.46 um wide, row 2.72 um; sites and area from reports/cells.md, the peer's width from the kit's .mag.

| sites | width x height (um, LEF SIZE) | area (um2) | hd peer | peer sites | width / peer's |
|---|---|---|---|---|---|
| 15 | 6.900 x 2.720 | 18.768 | `sky130_fd_sc_hd__dlxtp_1` | 12 | 1.2 |

## Layout

![entwine_sabl__exit_1 layout](entwine_sabl__exit_1.png)

Rendered by KLayout from build/gds/entwine_sabl__exit_1.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| arc | timing type | output edge | delay (ns) | energy (fJ) |
|---|---|---|---|---|
| `A`->`Q` | combinational_rise | rise | 0.1322 | 26.84 |
| `A_b`->`Q` | combinational_fall | fall | 0.2506 | 25.36 |

Leakage: mean 2.66 pW (cell_leakage_power), range 1.98 to 3.35 pW over 4 states (Liberty unit nW).

### ss_100C_1v60

| arc | timing type | output edge | delay (ns) | energy (fJ) |
|---|---|---|---|---|
| `A`->`Q` | combinational_rise | rise | 0.2272 | 23.23 |
| `A_b`->`Q` | combinational_fall | fall | 0.4940 | 21.58 |

Leakage: mean 15.4 pW (cell_leakage_power), range 14.1 to 16.7 pW over 4 states (Liberty unit nW).

### ff_n40C_1v95

| arc | timing type | output edge | delay (ns) | energy (fJ) |
|---|---|---|---|---|
| `A`->`Q` | combinational_rise | rise | 0.0875 | 29.05 |
| `A_b`->`Q` | combinational_fall | fall | 0.1483 | 27.99 |

Leakage: mean 8.18 pW (cell_leakage_power), range 5.5 to 10.9 pW over 4 states (Liberty unit nW).

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

No row for entwine_sabl__exit_1 in reports/spread.md (it measures the SABL gates only).

Balance: no figure in reports/cells.md (-): it is checked on dual-rail outputs only.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 10 |
