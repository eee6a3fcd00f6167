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

Early days: two cells, both proven end to end.
- The catalogue holds `buf_1` and `and2_1`. Each has 0 Magic drc(full) errors and 0 KLayout
  (feol, beol, offgrid) items between taps and in the abutment array (self, mirrored, beside hd
  inv_1, two rows with the upper flipped). Each matches its expression-built schematic in netgen
  LVS and is logically correct at tt and ss on the Magic-extracted netlist with parasitics
  (2 ns cycle: 1 ns precharge, 1 ns evaluate).
- Widths: buf_1 29 sites and and2_1 28 sites, 9.7x and 5.6x the area of their hd peers (3 and 5
  sites; goal 2.5x).
  The placer trades width for shorter sense-node wiring; placement density is the next work.

- All 11 functions of the spec (buf, and2, and3, or2, or3, xor2, xor3, mux2, ao21, oa21, maj3)
  are in the catalogue with their fully connected DPDN, proven by networkx and simulated before
  layout at tt (reports/dpdn.md, from `make`): logic is correct for every vector, and the VPWR
  charge spread over every input transition is below that of the plain DPDN for every function
  with internal nodes (e.g. xor3 0.04 % against 15 %). Only buf and and2 have layouts yet: the
  others do not route cleanly (catalogue `drives=()` until they do).

`make check` asserts all of the above per cell, and shows that each check catches a planted fault:
a removed contact (LVS), swapped A/A_b rails (logic), an li1 spacing cut (Magic DRC and the
KLayout deck), and a floating DPDN node (the networkx proof).
