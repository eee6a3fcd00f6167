# Dense placer and router (the issue "Dense cells with room to route")

Written by `python -m entwine.checks.dense` after `make`; every figure measured in this run.
The library takes no cell from the dense generator (catalogue.DENSE);
every other cell from the slot placer (entwine/layout/place.py and route.py). The doubled maj3_1
(`maj3dbl_1`) is a test cell of the generator: every DPDN node precharged, every DPDN switch and
foot finger doubled. Slot placer sites: the library's layout where the slot placer draws the cell,
else the slot placer's narrowest routable placement, drawn here (for the cells the library took
from it until this change, the layout it drew).

## Placement (entwine/layout/dense_place.py)

Narrowest legal dense placement; density: most signal nets spanning one position; occupancy: gates
in the row against the gates a row of that width holds at the contacted pitch.

| cell | slot placer sites | dense sites | x hd peer | density | n row | p row | placements |
|---|---|---|---|---|---|---|---|
| and2_1 | 43 | 40 | 8.0 (and2_1) | 5 | 13/38 | 10/38 | 24 |
| xor2_1 | 49 | 44 | 6.3 (xor2_1) | 6 | 15/42 | 11/42 | 24 |
| mux2_1 | 49 | 47 | 5.2 (mux2_1) | 5 | 15/45 | 11/45 | 24 |
| maj3dbl_1 | none (17 units exceed the placer's subset search (13)) | 72 | 9.0 (maj3_1) | 8 | 29/70 | 12/70 | 24 |
| exit_1 | 15 | 13 | 1.1 (dlxtp_1) | 2 | 5/11 | 5/11 | 14 |
| clkbuf_4 | 13 | 11 | 1.8 (clkbuf_4) | 2 | 5/9 | 5/9 | 7 |
| clkbuf_8 | 23 | 18 | 1.6 (clkbuf_8) | 2 | 10/16 | 10/16 | 7 |

## The library's proof cells

None: catalogue.DENSE is empty, the library draws every cell with the slot placer; why each proof cell stays there is in the last table.

## Routing (entwine/layout/dense_route.py), the first 6 placements of each cell

| cell | placement | sites | result |
|---|---|---|---|
| and2_1 | 0 | 40 | routed: li1 9 horizontal levels, met1 6 of 6 tracks, met2 53 wire steps |
| and2_1 | 1 | 40 | routed: li1 9 horizontal levels, met1 6 of 6 tracks, met2 104 wire steps |
| and2_1 | 2 | 41 | routed: li1 9 horizontal levels, met1 6 of 6 tracks, met2 44 wire steps |
| and2_1 | 3 | 41 | routed: li1 11 horizontal levels, met1 6 of 6 tracks, met2 60 wire steps |
| and2_1 | 4 | 41 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 54 wire steps |
| and2_1 | 5 | 41 | routed: li1 11 horizontal levels, met1 6 of 6 tracks, met2 60 wire steps |
| xor2_1 | 0 | 44 | refused: li1 and met1: net MQ does not connect even through other nets' wires; with met2: wires of 2 nets still clash after 20 rounds (CLK, W) |
| xor2_1 | 1 | 44 | refused: li1 and met1: net MQ does not connect even through other nets' wires; with met2: wires of 2 nets still clash after 20 rounds (CLK, W) |
| xor2_1 | 2 | 44 | refused: li1 and met1: net MQ does not connect even through other nets' wires; with met2: wires of 2 nets still clash after 20 rounds (CLK, W) |
| xor2_1 | 3 | 45 | refused: the routed cell has width or spacing errors ({'locali': 1}): refused |
| xor2_1 | 4 | 45 | refused: li1 and met1: wires of 6 nets still clash after 20 rounds (CLK, MQ, MQB, N2, VPWR, W); with met2: wires of 2 nets still clash after 20 rounds (MQB, W) |
| xor2_1 | 5 | 45 | refused: li1 and met1: wires of 3 nets still clash after 20 rounds (MQ, VPWR, W); with met2: wires of 2 nets still clash after 20 rounds (VPWR, W) |
| mux2_1 | 0 | 47 | routed: li1 10 horizontal levels, met1 6 of 6 tracks, met2 81 wire steps |
| mux2_1 | 1 | 47 | routed: li1 10 horizontal levels, met1 6 of 6 tracks, met2 77 wire steps |
| mux2_1 | 2 | 47 | routed: li1 9 horizontal levels, met1 6 of 6 tracks, met2 66 wire steps |
| mux2_1 | 3 | 47 | routed: li1 10 horizontal levels, met1 6 of 6 tracks, met2 81 wire steps |
| mux2_1 | 4 | 47 | routed: li1 10 horizontal levels, met1 6 of 6 tracks, met2 77 wire steps |
| mux2_1 | 5 | 47 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 66 wire steps |
| maj3dbl_1 | 0 | 72 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 198 wire steps |
| maj3dbl_1 | 1 | 72 | refused: li1 and met1: wires of 9 nets still clash after 20 rounds (A, B, B_b, CLK, MQ, MQB); with met2: wires of 2 nets still clash after 20 rounds (MQ, MQB) |
| maj3dbl_1 | 2 | 72 | refused: the routed cell has width or spacing errors ({'metal1': 1}): refused |
| maj3dbl_1 | 3 | 73 | refused: li1 and met1: wires of 8 nets still clash after 20 rounds (A, B, CLK, MQ, MQB, N3); with met2: wires of 2 nets still clash after 20 rounds (CLK, N1) |
| maj3dbl_1 | 4 | 73 | refused: li1 and met1: wires of 9 nets still clash after 20 rounds (A, B, B_b, CLK, MQ, MQB); with met2: wires of 2 nets still clash after 20 rounds (N1, W) |
| maj3dbl_1 | 5 | 73 | refused: li1 and met1: wires of 8 nets still clash after 20 rounds (A, B, CLK, MQ, MQB, N3); with met2: wires of 2 nets still clash after 20 rounds (CLK, N1) |
| exit_1 | 0 | 13 | routed: li1 2 horizontal levels, met1 4 of 6 tracks, met2 0 wire steps |
| exit_1 | 1 | 13 | routed: li1 3 horizontal levels, met1 4 of 6 tracks, met2 0 wire steps |
| exit_1 | 2 | 13 | routed: li1 4 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| exit_1 | 3 | 13 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| exit_1 | 4 | 13 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| exit_1 | 5 | 13 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 0 | 11 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 1 | 11 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 2 | 12 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 3 | 12 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 4 | 12 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 5 | 14 | routed: li1 1 horizontal levels, met1 2 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 0 | 18 | routed: li1 2 horizontal levels, met1 4 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 1 | 19 | routed: li1 1 horizontal levels, met1 2 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 2 | 19 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 3 | 20 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 4 | 20 | routed: li1 3 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 5 | 23 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |

## Checks of the routed placements the library does not take

Each proof cell the library still draws with the slot placer: every placement of the first 6 that routed; the doubled maj3_1 and the test cells: the first that routed. The KLayout deck is not run here (tests/test_dense.py runs it on exit_1 and clkbuf_4); balance: extracted capacitance ratios (entwine.checks.balance, limit 1.10); sense-node wiring: SQ's and SQB's extracted wiring capacitance (fF); logic: entwine.checks.logic at tt and ss, as the build runs it; charge spread: entwine.checks.spread at tt in both arrival styles against the cell's bound (checks/spread_bounds.py), as `make` runs it.

| cell | placement | sites | Magic drc(full) between taps, in the array | LVS | balance | sense-node wiring (fF) | logic tt | logic ss | charge spread, tt |
|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | - | - | not drawn: none of the first 6 placements routed | - | - | - | - | - | - |
| mux2_1 | 0 | 47 | 0, 0 | match | Q/Q_b 1.260, SQ/SQB 1.057 | 2.09 / 2.21 | pass | pass | setup 0.870% (bound 1.400%) pass; eval 0.797% (bound 1.250%) pass |
| mux2_1 | 1 | 47 | 0, 0 | match | Q/Q_b 1.219, SQ/SQB 1.059 | 2.09 / 2.21 | pass | pass | setup 0.878% (bound 1.400%) pass; eval 0.793% (bound 1.250%) pass |
| mux2_1 | 2 | 47 | 0, 0 | match | Q/Q_b 1.371, SQ/SQB 1.050 | 2.11 / 2.21 | pass | pass | setup 0.912% (bound 1.400%) pass; eval 0.814% (bound 1.250%) pass |
| mux2_1 | 3 | 47 | 0, 0 | match | Q/Q_b 1.265, SQ/SQB 1.040 | 2.12 / 2.20 | pass | pass | setup 0.742% (bound 1.400%) pass; eval 0.672% (bound 1.250%) pass |
| mux2_1 | 4 | 47 | 0, 0 | match | Q/Q_b 1.224, SQ/SQB 1.043 | 2.11 / 2.20 | pass | pass | setup 0.749% (bound 1.400%) pass; eval 0.667% (bound 1.250%) pass |
| mux2_1 | 5 | 47 | 0, 0 | match | Q/Q_b 1.378, SQ/SQB 1.034 | 2.13 / 2.20 | pass | pass | setup 0.870% (bound 1.400%) pass; eval 0.863% (bound 1.250%) pass |
| maj3dbl_1 | 0 | 72 | 8, 66 | match | Q/Q_b 1.330, SQ/SQB 1.158 | 3.42 / 2.95 | pass | 2 failing: A=0 B=1 C=1: evaluate Q=1.10 Q_b=0.00 V (want Q=1) | - |
| exit_1 | 0 | 13 | 0, 0 | match | - | - | pass | pass | - |
| clkbuf_4 | 0 | 11 | 0, 0 | match | - | - | pass | pass | - |
| clkbuf_8 | 0 | 18 | 0, 0 | match | - | - | pass | pass | - |
