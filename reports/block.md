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
| hd instances: logic, registers, clock / taps / decap and fill | 46 / 290 / 1383 |
| core (um) | 152.72 x 152.32 = 23262.3 um2 |
| utilisation (placed cells over core, before fill) | 37.0 % |
| tap distance (OpenROAD -distance; taps every 2x in a row) | 14.26 um |
| routed wire length | 14028.0 um |
| detailed-routing DRC violations | 0 |
| Magic drc(full) on the merged GDS | 0  |
| KLayout deck (feol, beol, offgrid) | 0 items  |
| netgen LVS, extraction vs powered routed netlist | match |
| sign-off | pass |
| worst setup / hold slack (OpenSTA, OpenRCX parasitics, tt) | 6.165 ns / 0.407 ns |
| worst evaluation-window slack (setup_falling of 566 SABL rails to their own CLK fall, tt) | 6.955 ns |
| our Liberty read | yes |
| drivers without parasitics | 9 |
| drivers with only part of their parasitics | 0 |
