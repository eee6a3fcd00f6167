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
| and2_1 | 0 | 40 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 4 nets still clash after 20 rounds (CLK, MQB, N1, SQ) |
| and2_1 | 1 | 40 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: net W does not connect even through other nets' wires |
| and2_1 | 2 | 41 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 5 nets still clash after 20 rounds (CLK, MQ, MQB, SQ, W) |
| and2_1 | 3 | 41 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 2 nets still clash after 20 rounds (MQ, MQB) |
| and2_1 | 4 | 41 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 5 nets still clash after 20 rounds (CLK, MQ, SQ, SQB, W) |
| and2_1 | 5 | 41 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 6 nets still clash after 20 rounds (CLK, MQ, MQB, SQ, SQB, W) |
| xor2_1 | 0 | 44 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 12 nets still clash after 20 rounds (B, CLK, MQ, MQB, N1, N2) |
| xor2_1 | 1 | 44 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 10 nets still clash after 20 rounds (B, CLK, MQ, MQB, N1, Q) |
| xor2_1 | 2 | 44 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: wires of 8 nets still clash after 20 rounds (B, CLK, MQB, Q, Q_b, SQ) |
| xor2_1 | 3 | 45 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: net CLK does not connect even through other nets' wires |
| xor2_1 | 4 | 45 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: net CLK does not connect even through other nets' wires |
| xor2_1 | 5 | 45 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: net CLK does not connect even through other nets' wires |
| mux2_1 | 0 | 47 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 7 nets still clash after 20 rounds (CLK, MQ, MQB, Q, SQ, SQB) |
| mux2_1 | 1 | 47 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: net MQ does not connect even through other nets' wires |
| mux2_1 | 2 | 47 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: wires of 7 nets still clash after 20 rounds (CLK, MQ, MQB, Q, SQ, SQB) |
| mux2_1 | 3 | 47 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: wires of 4 nets still clash after 20 rounds (CLK, MQ, MQB, Q) |
| mux2_1 | 4 | 47 | refused: li1 and met1: net N1 does not connect even through other nets' wires; with met2: net MQ does not connect even through other nets' wires |
| mux2_1 | 5 | 47 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: net W does not connect even through other nets' wires |
| maj3dbl_1 | 0 | 72 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: net W does not connect even through other nets' wires |
| maj3dbl_1 | 1 | 72 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: net W does not connect even through other nets' wires |
| maj3dbl_1 | 2 | 72 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: wires of 10 nets still clash after 20 rounds (CLK, C_b, MQ, MQB, N1, N3) |
| maj3dbl_1 | 3 | 73 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: net CLK does not connect even through other nets' wires |
| maj3dbl_1 | 4 | 73 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: wires of 12 nets still clash after 20 rounds (B, B_b, C, CLK, C_b, MQ) |
| maj3dbl_1 | 5 | 73 | refused: li1 and met1: net N2 does not connect even through other nets' wires; with met2: wires of 12 nets still clash after 20 rounds (B, B_b, CLK, C_b, MQ, MQB) |
| exit_1 | 0 | 13 | refused: li1 and met1: net N does not connect even through other nets' wires; with met2: net Q does not connect even through other nets' wires |
| exit_1 | 1 | 13 | refused: li1 and met1: net P does not connect even through other nets' wires; with met2: net Q does not connect even through other nets' wires |
| exit_1 | 2 | 13 | refused: li1 and met1: net P does not connect even through other nets' wires; with met2: net Q does not connect even through other nets' wires |
| exit_1 | 3 | 13 | routed: li1 0 horizontal levels, met1 6 of 6 tracks, met2 13 wire steps |
| exit_1 | 4 | 13 | routed: li1 1 horizontal levels, met1 5 of 6 tracks, met2 20 wire steps |
| exit_1 | 5 | 13 | refused: li1 and met1: net N does not connect even through other nets' wires; with met2: net Q does not connect even through other nets' wires |
| clkbuf_4 | 0 | 11 | routed: li1 0 horizontal levels, met1 6 of 6 tracks, met2 4 wire steps |
| clkbuf_4 | 1 | 11 | routed: li1 1 horizontal levels, met1 5 of 6 tracks, met2 10 wire steps |
| clkbuf_4 | 2 | 12 | refused: li1 and met1: net X does not connect even through other nets' wires; with met2: net X does not connect even through other nets' wires |
| clkbuf_4 | 3 | 12 | refused: li1 and met1: net X does not connect even through other nets' wires; with met2: net X does not connect even through other nets' wires |
| clkbuf_4 | 4 | 12 | routed: li1 0 horizontal levels, met1 6 of 6 tracks, met2 18 wire steps |
| clkbuf_4 | 5 | 14 | routed: li1 0 horizontal levels, met1 5 of 6 tracks, met2 33 wire steps |
| clkbuf_8 | 0 | 18 | routed: li1 1 horizontal levels, met1 6 of 6 tracks, met2 22 wire steps |
| clkbuf_8 | 1 | 19 | refused: li1 and met1: net X does not connect even through other nets' wires; with met2: net X does not connect even through other nets' wires |
| clkbuf_8 | 2 | 19 | refused: li1 and met1: net X does not connect even through other nets' wires; with met2: net AN does not connect even through other nets' wires |
| clkbuf_8 | 3 | 20 | refused: li1 and met1: net X does not connect even through other nets' wires; with met2: net X does not connect even through other nets' wires |
| clkbuf_8 | 4 | 20 | refused: li1 and met1: net X does not connect even through other nets' wires; with met2: net X does not connect even through other nets' wires |
| clkbuf_8 | 5 | 23 | refused: li1 and met1: net X does not connect even through other nets' wires; with met2: net AN does not connect even through other nets' wires |

## Magic DRC and LVS of the first placement that routes

| cell | placement | sites | Magic drc(full) between taps, in the array | LVS |
|---|---|---|---|---|
| and2_1 | - | - | not drawn: no placement of the 6 routed | - |
| xor2_1 | - | - | not drawn: no placement of the 6 routed | - |
| mux2_1 | - | - | not drawn: no placement of the 6 routed | - |
| maj3dbl_1 | - | - | not drawn: no placement of the 6 routed | - |
| exit_1 | 3 | 13 | 0, 0 | match |
| clkbuf_4 | 0 | 11 | 0, 0 | match |
| clkbuf_8 | 0 | 18 | 0, 0 | match |
