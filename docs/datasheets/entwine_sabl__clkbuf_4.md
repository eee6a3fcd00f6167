# entwine_sabl__clkbuf_4

Precharge clock buffer, matched rise and fall. Kind `clkbuf`, drive 4, hd peer `sky130_fd_sc_hd__clkbuf_4`.

## Function

```
X = A
```

Liberty function: `X = ((A))`

## Truth table

Static, non-inverting buffer of the precharge clock.

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise and fall) from the tt Liberty.

| pin | direction | LEF use | role | input cap tt (fF) |
|---|---|---|---|---|
| `A` | input | signal | clock (precharge clock in) | 2.23 |
| `X` | output | signal | clock (buffered) | - |
| `VGND` | inout | ground | ground | - |
| `VNB` | inout | ground | p-well bias (ground) | - |
| `VPB` | inout | power | n-well bias (power) | - |
| `VPWR` | inout | power | power | - |

## Size

Site `unithd` 0.46 um wide, row 2.72 um; sites and area from reports/cells.md, the peer's width from the kit's .mag.

| sites | width x height (um, LEF SIZE) | area (um2) | hd peer | peer sites | width / peer's |
|---|---|---|---|---|---|
| 13 | 5.980 x 2.720 | 16.2656 | `sky130_fd_sc_hd__clkbuf_4` | 6 | 2.2 |

## Layout

![entwine_sabl__clkbuf_4 layout](entwine_sabl__clkbuf_4.png)

Rendered by KLayout from build/gds/entwine_sabl__clkbuf_4.gds with the kit's sky130A.lyp colours (nwell, diff, tap, poly, licon1, li1, mcon, met1; pin labels drawn over), 60 px/um.

## Timing, energy and leakage

Read from lib/entwine_sabl__<corner>.lib at input slew 0.1 ns and load 5 fF (bilinear, as STA reads NLDM tables; the point is inside every table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is not in it).

### tt_025C_1v80

| arc | timing type | output edge | delay (ns) | energy (fJ) |
|---|---|---|---|---|
| `A`->`X` | combinational | rise | 0.1338 | 26.94 |
| `A`->`X` | combinational | fall | 0.1651 | 35.54 |

Leakage: mean 4.16 pW (cell_leakage_power), range 2.23 to 6.1 pW over 2 states (Liberty unit nW).

### ss_100C_1v60

| arc | timing type | output edge | delay (ns) | energy (fJ) |
|---|---|---|---|---|
| `A`->`X` | combinational | rise | 0.2253 | 23.16 |
| `A`->`X` | combinational | fall | 0.2794 | 28.79 |

Leakage: mean 13.6 pW (cell_leakage_power), range 11.7 to 15.5 pW over 2 states (Liberty unit nW).

### ff_n40C_1v95

| arc | timing type | output edge | delay (ns) | energy (fJ) |
|---|---|---|---|---|
| `A`->`X` | combinational | rise | 0.0923 | 30.19 |
| `A`->`X` | combinational | fall | 0.1174 | 41.54 |

Leakage: mean 13.6 pW (cell_leakage_power), range 5.55 to 21.6 pW over 2 states (Liberty unit nW).

## Spread and balance

From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = (max-min)/mean, its bound from entwine/checks/spread_bounds.py).

No row for entwine_sabl__clkbuf_4 in reports/spread.md (it measures the SABL gates only).

Balance: no figure in reports/cells.md (-): it is checked on dual-rail outputs only.

## Checks

From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the extracted netlist at tt and ss.

| Magic DRC | KLayout DRC | LVS | logic tt | logic ss | devices |
|---|---|---|---|---|---|
| 0 | 0 | match | pass | pass | 10 |
