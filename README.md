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

Early days, and not yet a usable library:
- The catalogue holds `buf_1` and `and2_1`. Both match their expression-built schematic in netgen
  LVS. `buf_1` is logically correct at tt and ss on the Magic-extracted netlist with parasitics;
  `and2_1` passes at tt but FAILS at ss: with 1 ns of evaluation, A=B=1 leaves Q at 0.88 V (the
  schematic passes, so the routed wiring is what slows it). `make check` fails on this until fixed.
- `buf_1` has 0 Magic drc(full) errors between taps and 0 KLayout items. In the abutment array it
  still fails the latch-up rule LU.2: the cell is 37 sites wide, too wide to sit between taps.
- `and2_1` still has spacing errors (li.3, met1.2) and is 40 sites wide.
- The cells are 7x to 8x the area of their hd peers. The generic column placer and router are
  correct but wasteful. The next work is placement density, not more checks.

`make check` proves what holds today. It runs LVS and extracted logic per cell, and shows that
each check catches a planted fault: a removed contact (LVS), swapped A/A_b rails (logic), a
spacing cut (Magic DRC), and a floating DPDN node (the networkx proof). It does not yet assert
DRC-clean cells, because `and2_1` is not.
