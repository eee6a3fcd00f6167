# Block: every entwine_sabl cell placed and routed beside hd cells

Written by `python -m entwine.block` (entwine.block.run.run_block); every figure measured in this run.
The block (entwine.block.design): hd registers and logic around a SABL region holding the DES
last-round fragment C = S1(R ^ K) ^ L (K = 46, S1 mapped onto SABL gates by entwine.block.mapper)
and chains through every remaining cell and drive; entry cells in, exit cells out, SABL clocks
from our clkbuf_4/_8 fed by the inverted hd clock.

| figure | value |
|---|---|
| our instances (distinct cells / library) | 153 (37 / 37) |
| our instances by cell (function: drive x count) | buf 1x1 2x1 4x1; and2 1x16 2x7 4x1; and3 1x1 2x1 4x1; or2 1x8 2x2 4x2; or3 1x1 2x1 4x1; xor2 1x4 2x1 4x6; xor3 1x1 2x1 4x1; mux2 1x11 2x1 4x1; ao21 1x16 2x2 4x1; oa21 1x17 2x1 4x1; maj3 1x1 2x1 4x1; entry 1x25; exit 1x7; clkbuf 4x4 8x4 |
| library cells missing from the routed netlist | none |
| hd instances: logic, registers, clock / taps / decap and fill | 46 / 280 / 1287 |
| core (um) | 148.58 x 146.88 = 21823.4 um2 |
| utilisation (placed cells over core, before fill) | 37.0 % |
| tap distance (OpenROAD -distance; taps every 2x in a row) | 14.26 um |
| routed wire length | 12460.0 um |
| detailed-routing DRC violations | 0 |
| Magic drc(full) on the merged GDS | 0  |
| KLayout deck (feol, beol, offgrid) | 0 items  |
| netgen LVS, extraction vs powered routed netlist | match |
| sign-off | pass |
| worst setup / hold slack (OpenSTA, OpenRCX parasitics, tt) | 16.815 ns / 0.381 ns |
| our Liberty read | no: our cells are black boxes, only hd-to-hd paths are timed |
| drivers without parasitics | 9 |
| damaged copy: wire_cut (met2 run (120.68,71.67;120.82,142.7) cut at (120.750, 107.185)) | Magic 0, KLayout 0, LVS Netlists do not match. {"badnets": [[[["entwine_sabl__oa21_1_7/A2_b", [["entwine: caught |
| damaged copy: cell_moved (entwine_sabl__and2_1 at (38.640, 111.520) moved -8.240 um) | Magic 138, KLayout 188, LVS Top level cell failed pin matching. {"badnets": [[[["VSS", [["sky130_fd_sc_hd__d: caught |

## Time (wall, OpenROAD on 2 threads, 2 cores available)

| step | s |
|---|---|
| views | 0.1 |
| generate | 0.3 |
| openroad | 76.9 |
| merge | 0.6 |
| signoff | 40.3 |
| sta | 0.8 |
| damaged | 70.6 |
| total | 189.6 |

OpenROAD steps: read 0.9 s, floorplan 0.09 s, global_place 0.14 s, repair_design 0.12 s, detail_place 0.02 s, cts 4.99 s, global_route 0.09 s, detail_route 69.69 s, fill 0.07 s, report 0.0 s, extract 0.11 s, write 0.07 s.
Sign-off steps: magic_drc 11.8 s, klayout 20.3 s, extract 6.3 s, lvs 1.9 s.

## Notes

- lib/entwine_sabl__tt_025C_1v80.lib not present: our cells are black boxes to OpenSTA
