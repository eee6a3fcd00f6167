# entwine

entwine generates a library of SABL (sense-amplifier based logic) standard cells for SkyWater
SKY130, sized to sit in `sky130_fd_sc_hd` rows. The library is `entwine_sabl`; cells are named
`entwine_sabl__<function>_<drive>` (for example `entwine_sabl__and2_1`).

Every cell is dual rail and clocked: with CLK low the cell precharges and both outputs are low
(Q = Q_b = 0); with CLK high it evaluates and exactly one of Q / Q_b rises. Each gate gives its
complement on Q_b, so nand, nor, xnor, ... come from the same cell by swapping the output rails.

## Flow

Boolean expression -> transistor schematic (differential pull-down network proven free of
floating nodes) -> layout `.mag` -> Magic DRC and extraction -> LVS (netgen) and simulation
(ngspice) -> reports (`reports/cells.md`).

## Requirements

Magic, netgen, ngspice and KLayout on PATH, and the sky130 PDK at `$PDK_ROOT/sky130A`
(`PDK_ROOT` defaults to `/opt/pdk`). On the project's machine image these are all present.
The Python packages (networkx, pytest) are installed into `.venv` by the Makefile.

## Use

Build the library, then run the tests:

```sh
make
make check
```

## Status

See reports/cells.md for the measured state of every cell (written by `make`).

All 11 functions of the spec (buf, and2, and3, or2, or3, xor2, xor3, mux2, ao21, oa21, maj3) at
drives 1, 2 and 4: 33 cells, all passing every check below (reports/cells.md). The output
inverters are skewed high (nfet 0.42 um, pfet 1.0 um per finger) as domino outputs are: with hd's
0.65 um nfet, and3_4 and mux2_4 reached only 1.28 V and 1.03 V within 1 ns of evaluation at ss.
- Layout: a deterministic slot-and-track generator (entwine/layout). Devices stand in gate
  columns one hd li1 track apart; the Q half is placed and the Q_b half is its mirror image; the
  shared DPDN goes between or beside the halves, whichever needs fewer met1 tracks. li1 runs only
  up and down each slot, met1 only along hd's horizontal met1 tracks, and the track assignment is
  a constraint search, so routing is correct by construction (or refused with the reason).
- Every cell: 0 Magic drc(full) errors and 0 KLayout (feol, beol, offgrid) items between taps and
  in the abutment array (beside its mirror image, beside hd inv_1 on both sides, a second row
  flipped); netgen LVS matches the expression-built schematic uniquely.
- Extracted logic (Magic netlist with parasitics, every input vector, 1 ns precharge + 1 ns
  evaluate): see reports/cells.md for the measured pass/fail of every cell at tt and ss. Cells
  that fail are listed there and in `make check`; they are not hidden or skipped.
- Widths are 4.6x to 13.7x the hd peer's (xor3_1 2.6x): gates stand 0.92 um apart (one contact
  slot between two gate slots), against hd's 0.46 um. Density is the next work.
- Not yet built: the entry, exit and clock-buffer cells of issue 4, and the KLayout XOR against
  every kit cell.

- All 11 functions have their fully connected DPDN, proven by networkx and simulated before
  layout at tt (reports/dpdn.md, from `make`): logic is correct for every vector, and the VPWR
  charge spread over every input transition is below that of the plain DPDN for every function
  with internal nodes (e.g. xor3 0.04 % against 15 %).

`make check` asserts all of the above per cell, and shows that each check catches a planted fault:
a removed contact (LVS), swapped input rails (logic), an li1 spacing cut (Magic DRC and the
KLayout deck), and a floating DPDN node (the networkx proof). The planted faults run on and2_1
and xor2_4; the per-cell checks run on all 33 cells from one parallel library build.
