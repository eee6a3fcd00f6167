# Dense placer and router (issue 43)

Written by `python -m entwine.checks.dense` after `make`; every figure measured in this run.
The library takes no cell from the dense generator (catalogue.DENSE);
every other cell from the slot placer (entwine/layout/place.py and route.py). The doubled maj3_1
(`maj3dbl_1`) is a test cell of the generator: every DPDN node precharged, every DPDN switch and
foot finger doubled. Slot placer sites: the library's layout where the slot placer draws the cell,
else the slot placer's narrowest routable placement, drawn here (for the cells the library took
from it until this change, the layout it drew).

## Placement (entwine/layout/dense_place.py)

Narrowest legal dense placement in the placer's order (cells with mirrored halves put an output at
each end first: dense_place.outputs_at_ends); density: most signal nets spanning one position;
occupancy: gates in the row against the gates a row of that width holds at the contacted pitch.

| cell | slot placer sites | dense sites | x hd peer | density | n row | p row | placements |
|---|---|---|---|---|---|---|---|
| and2_1 | 43 | 40 | 8.0 (and2_1) | 6 | 13/38 | 10/38 | 24 |
| xor2_1 | 49 | 46 | 6.6 (xor2_1) | 8 | 15/44 | 11/44 | 24 |
| mux2_1 | 49 | 45 | 5.0 (mux2_1) | 7 | 15/43 | 11/43 | 24 |
| maj3dbl_1 | none (17 units exceed the placer's subset search (13)) | 70 | 8.8 (maj3_1) | 10 | 29/68 | 12/68 | 24 |
| exit_1 | 15 | 13 | 1.1 (dlxtp_1) | 2 | 5/11 | 5/11 | 14 |
| clkbuf_4 | 13 | 11 | 1.8 (clkbuf_4) | 2 | 5/9 | 5/9 | 7 |
| clkbuf_8 | 23 | 18 | 1.6 (clkbuf_8) | 2 | 10/16 | 10/16 | 7 |

## The library's proof cells

None: catalogue.DENSE is empty, the library draws every cell with the slot placer; why each proof cell stays there is in the last table.

## Routing (entwine/layout/dense_route.py), the first 6 placements of each cell

| cell | placement | sites | result |
|---|---|---|---|
| and2_1 | 0 | 40 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 23 wire steps |
| and2_1 | 1 | 40 | routed: li1 9 horizontal levels, met1 6 of 6 tracks, met2 69 wire steps |
| and2_1 | 2 | 40 | refused: li1 and met1: wires of 6 nets still clash after 20 rounds (CLK, MQ, MQB, N1, VPWR, W); with met2: wires of 2 nets still clash after 20 rounds (N1, W) |
| and2_1 | 3 | 41 | refused: li1 and met1: wires of 5 nets still clash after 20 rounds (CLK, MQ, MQB, N1, W); with met2: wires of 2 nets still clash after 20 rounds (N1, W) |
| and2_1 | 4 | 37 | routed: li1 11 horizontal levels, met1 6 of 6 tracks, met2 52 wire steps |
| and2_1 | 5 | 37 | refused: li1 and met1: wires of 3 nets still clash after 20 rounds (MQ, MQB, W); with met2: wires of 2 nets still clash after 20 rounds (MQB, W) |
| xor2_1 | 0 | 46 | refused: li1 and met1: wires of 9 nets still clash after 20 rounds (B, B_b, CLK, MQ, MQB, N1); with met2: wires of 2 nets still clash after 20 rounds (MQ, MQB) |
| xor2_1 | 1 | 46 | refused: li1 and met1: wires of 8 nets still clash after 20 rounds (B, B_b, CLK, MQ, MQB, N1); with met2: wires of 5 nets still clash after 20 rounds (B_b, CLK, MQB, VPWR, W) |
| xor2_1 | 2 | 47 | routed: li1 10 horizontal levels, met1 6 of 6 tracks, met2 157 wire steps |
| xor2_1 | 3 | 47 | refused: li1 and met1: wires of 7 nets still clash after 20 rounds (B, CLK, MQ, MQB, N1, N2); with met2: wires of 2 nets still clash after 20 rounds (B_b, CLK) |
| xor2_1 | 4 | 47 | routed: li1 10 horizontal levels, met1 6 of 6 tracks, met2 108 wire steps |
| xor2_1 | 5 | 45 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 113 wire steps |
| mux2_1 | 0 | 45 | refused: li1 and met1: wires of 6 nets still clash after 20 rounds (CLK, MQ, MQB, N1, N2, W); with met2: wires of 3 nets still clash after 20 rounds (MQ, MQB, N1) |
| mux2_1 | 1 | 45 | routed: li1 10 horizontal levels, met1 6 of 6 tracks, met2 157 wire steps |
| mux2_1 | 2 | 45 | refused: li1 and met1: wires of 6 nets still clash after 20 rounds (CLK, MQ, MQB, N1, N2, W); with met2: wires of 2 nets still clash after 20 rounds (N1, W) |
| mux2_1 | 3 | 45 | refused: li1 and met1: wires of 5 nets still clash after 20 rounds (MQ, MQB, N1, N2, W); with met2: wires of 2 nets still clash after 20 rounds (N1, W) |
| mux2_1 | 4 | 46 | routed: li1 7 horizontal levels, met1 6 of 6 tracks, met2 52 wire steps |
| mux2_1 | 5 | 46 | refused: li1 and met1: wires of 6 nets still clash after 20 rounds (CLK, MQ, MQB, N1, N2, W); with met2: wires of 2 nets still clash after 20 rounds (MQ, MQB) |
| maj3dbl_1 | 0 | 70 | refused: li1 and met1: wires of 10 nets still clash after 20 rounds (B, B_b, CLK, MQ, MQB, N1); with met2: wires of 5 nets still clash after 20 rounds (B, B_b, CLK, N1, W) |
| maj3dbl_1 | 1 | 70 | refused: li1 and met1: wires of 10 nets still clash after 20 rounds (B, B_b, CLK, MQ, MQB, N1); with met2: wires of 5 nets still clash after 20 rounds (B, B_b, CLK, N1, W) |
| maj3dbl_1 | 2 | 70 | refused: li1 and met1: wires of 10 nets still clash after 20 rounds (B, B_b, CLK, MQ, MQB, N1); with met2: wires of 6 nets still clash after 20 rounds (B, CLK, MQ, N1, N3, W) |
| maj3dbl_1 | 3 | 70 | refused: li1 and met1: wires of 10 nets still clash after 20 rounds (B, B_b, CLK, MQ, MQB, N1); with met2: wires of 6 nets still clash after 20 rounds (B_b, CLK, MQ, N1, N2, N3) |
| maj3dbl_1 | 4 | 72 | refused: li1 and met1: wires of 12 nets still clash after 20 rounds (A, A_b, B, B_b, C, CLK); with met2: wires of 7 nets still clash after 20 rounds (B, CLK, MQ, MQB, N2, N3) |
| maj3dbl_1 | 5 | 72 | refused: li1 and met1: wires of 13 nets still clash after 20 rounds (A, A_b, B, B_b, C, CLK); with met2: wires of 6 nets still clash after 20 rounds (B, CLK, MQ, N1, N2, W) |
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
| maj3dbl_1 | - | - | not drawn: none of the first 6 placements routed | - | - | - | - | - | - |
| and2_1 | 0 | 40 | 0, 0 | match | Q/Q_b 1.041, SQ/SQB 1.010 | 3.80 / 3.76 | pass | pass | setup 4.850% (bound 0.900%) FAIL; eval 4.422% (bound 0.900%) FAIL |
| and2_1 | 1 | 40 | 0, 0 | match | Q/Q_b 1.031, SQ/SQB 1.043 | 3.99 / 3.82 | pass | pass | setup 2.297% (bound 0.900%) FAIL; eval 2.520% (bound 0.900%) FAIL |
| and2_1 | 4 | 37 | 0, 0 | match | Q/Q_b 1.032, SQ/SQB 1.060 | 4.12 / 3.88 | pass | pass | setup 5.151% (bound 0.900%) FAIL; eval 4.910% (bound 0.900%) FAIL |
| xor2_1 | 2 | 47 | 0, 0 | match | Q/Q_b 1.035, SQ/SQB 1.060 | 5.23 / 4.94 | pass | 2 failing: A=0 B=1: evaluate Q=0.21 Q_b=-0.00 V (want Q=1) | setup 8.052% (bound 3.080%) FAIL; eval 7.264% (bound 2.450%) FAIL |
| xor2_1 | 4 | 47 | 0, 0 | match | Q/Q_b 1.040, SQ/SQB 1.016 | 4.63 / 4.71 | pass | 1 failing: A=0 B=1: evaluate Q=0.32 Q_b=0.00 V (want Q=1) | setup 6.896% (bound 3.080%) FAIL; eval 6.075% (bound 2.450%) FAIL |
| xor2_1 | 5 | 45 | 0, 0 | match | Q/Q_b 1.032, SQ/SQB 1.049 | 4.94 / 4.71 | pass | 1 failing: A=0 B=1: evaluate Q=1.25 Q_b=0.00 V (want Q=1) | setup 7.210% (bound 3.080%) FAIL; eval 6.566% (bound 2.450%) FAIL |
| mux2_1 | 1 | 45 | 0, 0 | match | Q/Q_b 1.037, SQ/SQB 1.039 | 5.02 / 4.83 | pass | 4 failing: A0=0 A1=1 S=1: evaluate Q=0.85 Q_b=0.00 V (want Q=1) | setup 7.383% (bound 1.400%) FAIL; eval 6.938% (bound 1.250%) FAIL |
| mux2_1 | 4 | 46 | 0, 0 | match | Q/Q_b 1.039, SQ/SQB 1.009 | 4.48 / 4.44 | pass | 3 failing: A0=0 A1=0 S=0: evaluate Q=0.00 Q_b=0.94 V (want Q=0) | setup 4.725% (bound 1.400%) FAIL; eval 4.197% (bound 1.250%) FAIL |
| exit_1 | 0 | 13 | 0, 0 | match | - | - | pass | pass | - |
| clkbuf_4 | 0 | 11 | 0, 0 | match | - | - | pass | pass | - |
| clkbuf_8 | 0 | 18 | 0, 0 | match | - | - | pass | pass | - |
