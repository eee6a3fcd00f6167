# Dense placer and router (issue 43)

Written by `python -m entwine.checks.dense` after `make`; every figure measured in this run.
The library is still built by the slot placer (entwine/layout/place.py and route.py): no catalogue
cell is drawn by the dense generator yet. The doubled maj3_1 (`maj3dbl_1`) is a test cell of the
generator: every DPDN node precharged, every DPDN switch and foot finger doubled.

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

## Routing (entwine/layout/dense_route.py), the first 6 placements of each cell

| cell | placement | sites | result |
|---|---|---|---|
| and2_1 | 0 | 40 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 32 wire steps |
| and2_1 | 1 | 40 | routed: li1 7 horizontal levels, met1 6 of 6 tracks, met2 12 wire steps |
| and2_1 | 2 | 41 | routed: li1 9 horizontal levels, met1 6 of 6 tracks, met2 0 wire steps |
| and2_1 | 3 | 41 | routed: li1 6 horizontal levels, met1 6 of 6 tracks, met2 23 wire steps |
| and2_1 | 4 | 41 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 0 wire steps |
| and2_1 | 5 | 41 | routed: li1 9 horizontal levels, met1 6 of 6 tracks, met2 0 wire steps |
| xor2_1 | 0 | 44 | refused: the routed cell has width or spacing errors ({'locali': 1}): refused |
| xor2_1 | 1 | 44 | refused: the routed cell has width or spacing errors ({'locali': 1}): refused |
| xor2_1 | 2 | 44 | routed: li1 6 horizontal levels, met1 6 of 6 tracks, met2 66 wire steps |
| xor2_1 | 3 | 45 | refused: the routed cell has width or spacing errors ({'locali': 1}): refused |
| xor2_1 | 4 | 45 | refused: the routed cell has width or spacing errors ({'locali': 1}): refused |
| xor2_1 | 5 | 45 | routed: li1 5 horizontal levels, met1 6 of 6 tracks, met2 49 wire steps |
| mux2_1 | 0 | 47 | refused: the routed cell has width or spacing errors ({'locali': 1}): refused |
| mux2_1 | 1 | 47 | refused: the routed cell has width or spacing errors ({'locali': 1}): refused |
| mux2_1 | 2 | 47 | routed: li1 7 horizontal levels, met1 6 of 6 tracks, met2 40 wire steps |
| mux2_1 | 3 | 47 | routed: li1 8 horizontal levels, met1 6 of 6 tracks, met2 12 wire steps |
| mux2_1 | 4 | 47 | routed: li1 7 horizontal levels, met1 6 of 6 tracks, met2 20 wire steps |
| mux2_1 | 5 | 47 | routed: li1 7 horizontal levels, met1 6 of 6 tracks, met2 23 wire steps |
| maj3dbl_1 | 0 | 72 | refused: li1 and met1: wires of 9 nets still clash after 20 rounds (A, B, B_b, CLK, MQ, MQB); with met2: wires of 2 nets still clash after 20 rounds (N1, N3) |
| maj3dbl_1 | 1 | 72 | refused: li1 and met1: wires of 11 nets still clash after 20 rounds (A, B, B_b, CLK, MQ, MQB); with met2: wires of 4 nets still clash after 20 rounds (MQ, MQB, SQ, W) |
| maj3dbl_1 | 2 | 72 | refused: the routed cell has width or spacing errors ({'metal1': 2}): refused |
| maj3dbl_1 | 3 | 73 | refused: li1 and met1: wires of 8 nets still clash after 20 rounds (A, B, B_b, CLK, MQ, MQB); with met2: wires of 2 nets still clash after 20 rounds (CLK, W) |
| maj3dbl_1 | 4 | 73 | refused: li1 and met1: wires of 10 nets still clash after 20 rounds (A, B, B_b, CLK, MQ, MQB); with met2: wires of 2 nets still clash after 20 rounds (N1, W) |
| maj3dbl_1 | 5 | 73 | refused: li1 and met1: wires of 9 nets still clash after 20 rounds (A, B, B_b, CLK, MQ, MQB); with met2: wires of 2 nets still clash after 20 rounds (CLK, W) |
| exit_1 | 0 | 13 | routed: li1 2 horizontal levels, met1 4 of 6 tracks, met2 0 wire steps |
| exit_1 | 1 | 13 | routed: li1 3 horizontal levels, met1 4 of 6 tracks, met2 0 wire steps |
| exit_1 | 2 | 13 | routed: li1 4 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| exit_1 | 3 | 13 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| exit_1 | 4 | 13 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| exit_1 | 5 | 13 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 0 | 11 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 1 | 11 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 2 | 12 | refused: the routed cell has width or spacing errors ({'metal1': 1}): refused |
| clkbuf_4 | 3 | 12 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 4 | 12 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_4 | 5 | 14 | routed: li1 1 horizontal levels, met1 2 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 0 | 18 | routed: li1 2 horizontal levels, met1 4 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 1 | 19 | routed: li1 1 horizontal levels, met1 2 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 2 | 19 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 3 | 20 | routed: li1 2 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 4 | 20 | routed: li1 3 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |
| clkbuf_8 | 5 | 23 | routed: li1 1 horizontal levels, met1 3 of 6 tracks, met2 0 wire steps |

## Magic DRC, LVS and balance of the first placement that routes

The KLayout deck is not run here (tests/test_dense.py runs it on exit_1 and clkbuf_4); balance: extracted capacitance ratios (entwine.checks.balance), the library's limit 1.10.

| cell | placement | sites | Magic drc(full) between taps, in the array | LVS | balance |
|---|---|---|---|---|---|
| and2_1 | 0 | 40 | 0, 0 | match | Q/Q_b 1.005, SQ/SQB 1.147 |
| xor2_1 | 2 | 44 | 0, 0 | match | Q/Q_b 1.054, SQ/SQB 1.040 |
| mux2_1 | 2 | 47 | 0, 0 | match | Q/Q_b 1.345, SQ/SQB 1.255 |
| maj3dbl_1 | - | - | not drawn: no placement of the 6 routed | - | - |
| exit_1 | 0 | 13 | 0, 0 | match | - |
| clkbuf_4 | 0 | 11 | 0, 0 | match | - |
| clkbuf_8 | 0 | 18 | 0, 0 | match | - |
