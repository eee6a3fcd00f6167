# entwine

entwine generates `entwine_sabl`, a library of SABL (sense-amplifier based logic) standard cells
for SkyWater SKY130 that drop into `sky130_fd_sc_hd` rows (unithd site, 2.72 um rows, hd rails,
wells and implant bands), with every view a block needs and the proofs that the cells work.

SABL cells are dual rail and clocked: with CLK low the cell precharges and both outputs are low
(Q = Q_b = 0); with CLK high it evaluates and exactly one of Q / Q_b rises, drawing the same charge
whatever the data. Each gate gives its complement on Q_b, so nand, nor, xnor ... are the same cell
with the output rails swapped. Cells are named `entwine_sabl__<function>_<drive>`.

## Use

On a fresh machine (Debian with the project's EDA image: Magic, netgen, ngspice, KLayout, OpenROAD,
OpenSTA, Yosys, Icarus, Verilator and the sky130A kit at `$PDK_ROOT`, default `/opt/pdk`), two
commands; each installs the Python packages it needs (pinned in requirements.txt, so the committed
pictures regenerate byte for byte) into `.venv` itself (and, as root, python3-venv with apt-get when
the venv cannot be made):

```sh
make          # build the library: every cell, its checks, the views under lib/, reports/
make check    # prove it: every test, every planted fault, then the not-met list (what CI runs)
```

`make block` runs the test block alone (OpenROAD P&R and sign-off, reports/block.md); `make margins`
the margin tests (reports/margins.md); `make timing` the clock-period sweep of a domino chain, ngspice
against OpenSTA (reports/timing.md); `make dpa` the DPA reproduction (reports/dpa.md, hours);
`make targets` prints the not-met list alone; `make release VERSION=x.y.z` packs lib/, docs/ and
reports/ into build/release/ and then tags the tree v$(VERSION) (a failed pack leaves no tag, a
failed tag no archive), and refuses, printing the rows, while the not-met list holds one (it does
today: see below).

Bad input is one line naming the problem and exit 2, with nothing tracked rewritten: a wrong kit or
`PDK_ROOT` (every entry point, `make release` too), a read-only or full `build/` (refused before any
work), `--jobs` or `$ENTWINE_JOBS` below 1 or not a number, an unknown cell. Building a subset
(`python -m entwine build and2_1`) writes its table to build/cells.md, never to reports/cells.md.

Every pool of workers (cells, ngspice runs, Magic extractions, OpenROAD threads) is sized by the
cores the process may use (its CPU affinity, so `taskset -c 0,1 make check` runs 2 workers on an
8-core machine), capped by `--jobs` and `ENTWINE_JOBS`; the logs under build/logs/ give that number.

The kit is `$PDK` (default `sky130A`, the only one entwine builds for) under `$PDK_ROOT`: any other
kit name, or a `$PDK_ROOT` without sky130A, is refused with one line and exit 2 before anything is
written. `make` leaves the work tree as committed: the files it regenerates (lib/, reports/, docs/)
carry no timestamp, run time or core count (those go to build/logs/), so a rebuild on another
machine equals the committed files byte for byte.

CI (`bash .ci/run`, as root in a fresh clone): apt-get installs the Debian packages it uses
(python3, python3-venv, make, git, gdb), every EDA tool the tests run and the kit are checked (one line
naming what is missing, exit 2), `make check` runs with HOME set to a new empty folder, and the run
fails if it left `git status --porcelain` non-empty; it prints each stage's wall time, and pytest its
25 slowest tests. Nothing in tests/ is skipped or xfailed, and no
test asserts a time: times are printed, limits are counts. When a test fails, `make check` prints
pytest's short summary (one line per failed test, with its reason, a cell's build error included)
again after the not-met list, so the end of CI's output says why; pytest's whole output is kept in
build/logs/pytest.out, and each cell's build error in build/logs/cells.log.

**Magic as installed** (below, "Tools as installed"). Every Magic run writes its log to a file as
Magic prints it and may leave a core file; a run that Magic does not end with status 0 is a failure
naming the signal or status, the log, the core file with its gdb backtrace, and the last line Magic
wrote, and is never retried. The SIGSEGV that failed CI in the build's LEF step was Magic's
`lef write -hide` painting from a rectangle it never sets (stack memory, so it came and went with the
environment and the paths); the build writes its per-cell LEF without -hide, as the library LEF
already was, and tests/test_magic_runs.py holds that the LEF step never enters that code.
`bench/magic_runs.py` counts each Magic step's failures over every cell beside a CPU load (its counts before and after
are below).

**Readers name the file.** A tool's output, a kit file or a committed Liberty or LEF that a reader
cannot read raises entwine.readerror.ReadError, whose message starts with the file's path and then
the line or section (e.g. `cell "entwine_sabl__and2_1" / pin "Q" / timing CLK rising_edge`);
tests/test_readers.py and tests/test_readers_block.py garble a copy of each reader's real input and
check the message names it. That includes the two readers in files hashed into a committed report's
inputs digest, charbench's layout_area (a LEF without a SIZE line) and window_sweep's chain case
reader (a case Verilog without its capturing register ffy or without a SABL cell's CLK): their fix
moved every corner's Liberty digest and reports/timing.md's, so lib/ and the timing report were
measured again with it: `make` (19:28-20:20 UTC on 2026-12-20, on this machine) wrote each corner's
Liberty equal to the one before but for its inputs digest line, and `make timing` (20:20-20:42,
every run simulated again) wrote reports/timing.md equal but for its digest: every period's
verdict and figure as before.

**Gates fail closed; faults are planted only by tests.** Every pass/fail check reads its tool's
output strictly: the ngspice measures a deck declares must each print a finite number, wave files
must parse row by row, Magic's DRC log must give exactly one count that agrees with the errors it
lists (and a .mag that cannot be read is an error, not an empty clean cell), the KLayout report is
parsed as XML, netgen's report must end in its final result line, a balance node on no element and
a margin verdict without every measure fail, and so do a lost STA section, a line under an OpenSTA
check's column heads that is not a whole row, a lost parasitic-annotation summary, a detailed-routing
DRC report OpenROAD did not write, a report with two inputs digest lines, a missing Liberty table,
a kit XOR with nothing to compare and a LEF pin the router cannot see; a characterization cache that
cannot be read whole is no result and is measured again; tests/test_fail_closed.py
gives each gate a missing and a garbled input (an empty file, a cut line, an unknown word) and
checks the message names what is missing. No function, flag, parameter or environment variable of
entwine/ plants a fault (tests/test_no_planting.py scans for them): each planted fault is a function
in tests/planted.py, tests/planted_text.py or tests/planted_block.py that edits a copy, its
docstring starting "DELIBERATE TEST BUG".

## Not met (entwine/targets.py)

One list of what the library promises: every part of the brief (entwine/brief.py) and every figure,
each with its limit and where it is measured.
`make check` ends by printing every row that misses its target (figure, limit, measured, cell and
corner, report); the exit code is the tests' alone, and `make release` refuses while a row is there.
Each figure is measured by the run itself (area from the layout generator; balance from this run's
extraction; delay and energy from the committed Liberty, which the tests prove equal to the
regenerated one, against the kit's Liberty) or read from a committed report whose recorded inputs
digest (extracted netlists, kit models, measuring code) is recomputed: a stale report is itself a row.

| target | limit |
|---|---|
| area of each X1 cell over its hd peer's | <= 2.5x |
| CLK->Q at tt, 0.1 ns / 5 fF, over the hd peer's slower A->X (same function and drive) | <= 1.2x |
| energy per cycle at tt, 0.1 ns / 5 fF, over the peer's one output rise plus one fall (internal energy) | <= 2.0x |
| charge spread per cycle / NSD, every SABL cell (reports/spread.md) | <= 1.0 % / <= 0.3 % |
| SQ/SQB and Q/Q_b extracted balance | <= 1.02 |
| late-data hold at ss (reports/margins.md) | >= 1 us |
| every margin limit of reports/margins.md (all cells, tt and ss) | no failure |
| latest arrival of a late rail at which every SABL cell is right, at tt, ss and ff (reports/margins.md) | >= 3 ns after CLK rises |
| transistors past the kit's 1.8 V model-validity voltages over those runs (reports/margins.md) | none |
| an input pin's max_transition in our Liberty over the largest input transition of the cell's grid, each corner | >= 1.0x |
| router-access failures of each cell's macro in lib/entwine_sabl.lef (below) | none |
| SABL key not disclosed by the DPA (reports/dpa.md) | within 1000 cycles |

**The brief as rows.** Each part of the customer's brief (The customer's requirements: the 11 functions at three drives,
entry, exit, clock buffer, each view, each margin test, each proof, planted fault and CI-damaged
copy; the register and paired routing of the next release; the FPL flip-flop, CVL header, OR gate
and bypass, compensatory unit, met2+ supply and reduced swing of phase 2) and each standing
requirement of the developers' guide that an open issue tracks (the issues "Cells that evaluate right whenever their inputs arrive", "OpenSTA must fail what fails", "The other timing lies", "Every gate tested just past its limit", "An independent check of every timing entry of the Liberty", "An independent check of capacitance, energy, leakage, function and timing sense", "One sign-off spec", "The library used the way users use it" and "Cells right whenever their inputs arrive") names its evidence:
tests by name (`tests/<file>.py::<test>`, which CI runs) and catalogue cells, which must pass every
check in reports/cells.md (held equal to the run's build) and, for gates, hold a spread row. A part
whose evidence is missing is a row, "not built"; tests/test_brief.py fails when a built part's test
disappears.

**Readers fail closed.** A missing report, table, column, cell or an unreadable figure is a row,
never "met"; each report's column names are defined once, by its writer, and read by the list
(a planted report with any column renamed is a row: tests/test_targets.py, tests/test_brief.py).

Each target has a planted case 0.1 % past its limit and one 0.1 % inside, through its real reader
(area, delay, energy, spread, NSD, balance, late data, margins, late arrival, device limits,
max_transition, timing, DPA: tests/test_targets.py); the
area reader is held to widths read apart from it (our LEF against the kit's LEF), and the list on
the run's build is compared with them.
These are goals, not the hard checks: DRC, LVS, logic, the balance limit of 1.10, the spread
bounds fixed from the first extraction and the margins of the cells `make check` measures stay
pass/fail tests.

Today the list holds 455 rows (`python -m entwine.targets` in /work/main on 8a7be24's tree, with build/
from `make` and `make timing` of e5f9abb's tree, whose cells the later commits leave as they were; CI
prints the same list): 36 more than before the issue "Room in the cell", 34 router-access rows (every
SABL and entry cell's met1 between the rails, 18.0 % to 24.1 % of its area against 14.1 %) and its two
parts not built (and2_1 from the solver generator; routing proofs of xor2_1 and mux2_1). 21 parts of the brief not built (the register, paired
routing, the FPL flip-flop, CVL header, OR gate and bypass, compensatory unit, met2+ supply, reduced
swing, the planted plain DPDN of The customer's requirements ("Planted faults") caught by the spread check on xor2_1: with every DPDN node
precharged its plain network measured 2.54 % against the bound of 3.08 % (tests/test_spread.py's
planted case, `bash .ci/run` at 51c7508), and no figure of the check tells it from the cell; and the guide's issues: late-arrival correctness ("Cells that evaluate right whenever their inputs arrive", "Cells right whenever their inputs arrive"),
"The other timing lies", planted cases for every gate ("Every gate tested just past its limit"), independent checks of every Liberty entry and
reported figure (the two "An independent check of ..." issues), "One sign-off spec", an OpenROAD-flow-scripts design ("The library used the way users use it"), and the and2_1, xor2_1 and mux2_1 of the issue "Dense cells with room to route"
drawn by the dense generator and its doubled maj3_1 test cell: below); width 11 (the X1 cells
wider than 15 um: entry_1 16.10 um to xor2_1, xor3_1 and mux2_1 22.54 um); timing 2 (OpenSTA conservative at 4 tt and 6 ss
periods of the three-input chain's sweep: reports/timing.md); area 12 (every X1 cell but exit_1,
2.58x for xor3_1 to 11.67x for entry_1); CLK->Q 18 of the 34 clocked cells (1.22x to 1.62x); energy
26 (2.01x to 7.28x); charge spread on 29 SABL cells (1.02 % to 12.47 %: and2_1/2 and or2_1/2 meet the
1 % goal) and NSD on 28 (0.32 % to 4.79 %); balance on all 34 clocked cells (1.021 to 1.092); late
data at ss 7; margins at ss 2 (xor3_1, xor3_4); late arrival 31 cell-corners (below); device limits on all 34 clocked
cells (the 33 SABL cells and entry_1) at all three corners (102: below); max_transition below the grid on 96 input pins of 16 cells
(cells without a node precharge, the issue "Cells right whenever their inputs arrive"); the DPA key disclosed from 960 of 1000 cycles with
entry_1; and reports/dpa.md itself, which records no inputs digest (it predates them). So no
release can be cut yet.

## Flow (one folder per step)

expression (`entwine/expr.py`, `catalogue.py`) -> schematic (`dpdn.py`: fully connected
differential pull-down network, proven free of floating nodes; `schematic.py`) -> layout
(`layout/`: slot-and-track placer, constraint router, .mag writer; the dense placer, maze router and
their writer, `dense_*.py`; the catalogue names each cell's generator, catalogue.DENSE the cells the
dense one draws, today none, and flow.generator draws it) -> Magic (`magic.py`: DRC,
extraction, GDS) -> checks (`checks/`: KLayout deck, netgen LVS, extracted-netlist logic at tt and
ss, output balance, kit XOR, Verilog model against ngspice) -> views (`views/`: LEF, CDL, SPICE,
Verilog) -> block (`block/`: DES S1 fragment, OpenROAD place and route, merged-GDS sign-off).

The catalogue (`entwine/catalogue.py`) is data: adding a cell is adding a line; the generator,
every check and the test block iterate over it.

## The library (reports/cells.md, written by `make`)

37 cells, all passing every check:
- 11 SABL functions (buf, and2, and3, or2, or3, xor2, xor3, mux2, ao21, oa21, maj3) at drives
  1, 2 and 4 (the drive is the number of output-inverter fingers). Against late arrival (the issue "Cells right whenever their inputs arrive";
  late arrival, below) seven of them, and2_1, and2_2, or2_1, or2_2, mux2_1, mux2_2 and xor2_1,
  precharge every node of their DPDN on CLK: a pfet_01v8_hvt (0.42/0.15 um, from VPWR) on each
  internal node (N1, N2, ...), on W and on MQ and MQB. With every node at VDD when evaluation starts,
  an early rail joins nodes at the same voltage, nothing is shared, and the sense amplifier waits for
  the path to W; and since every node starts each evaluation at VDD and ends it at 0 V whichever
  switches conduct during precharge, the charge per cycle no longer follows the data: their charge
  spread (the worse arrival style) fell from 2.94-4.59 % to 0.55-2.80 % (reports/spread.md, `make` at bf3e402). It costs 4 or 5
  pfets and 4 to 8 sites a cell, CLK->Q +45 to +86 ps at tt and +124 to +257 ps at ss, and +52 to
  +80 % energy per cycle (reports/costs.md, `python -m entwine.costs 91ab4b3 ad50c00` at 6cb3258:
  its before and now columns). xor2_2, xor2_4 and mux2_4 keep the first fix, a
  pfet on the internal nodes only (with every node no placement of xor2_2/4 routes on 6 met1 tracks,
  and mux2_4 needs 902-979 ps of CLK-high at ss). or3_2, ao21_2 and oa21_2 precharge MQ and MQB alone
  (`SENSE_SOURCES_ONLY`): measured on their layouts (`make margins` and `make` on ab8703c's tree) they are right
  up to 3 ns at tt, ss and ff (before: or3_2 none at ss, ao21_2 0.5 ns, oa21_2 1 ns), need 804-843 ps
  of CLK-high at ss and stay within their spread bounds; their X1 and X4 siblings with the same pair
  were too slow at ss or broke their spread bounds. The other cells with internal nodes carry none
  (`WITHOUT_NODE_PRECHARGE` in entwine/catalogue.py, each with the measurements that failed): the
  other three-input cells, whose 3-high stack of 0.65 um nfets (the template's widest) takes 985 to
  1218 ps of CLK-high at ss with every node precharged (maj3: no placement routes), and and2_4 and
  or2_4 (spread bound or balance limit). These stay rows of the late-arrival target, each naming its
  reason. The internal-node precharge alone draws charge that follows the data (the node pfets
  charge W, MQ and MQB through switches whose rails are high during precharge), which is why it broke
  17 spread bounds when it was built into every cell (ad50c00). and3_4, maj3_4 and xor3_2 have 1.0 um
  sense-node precharge pfets instead of 0.64 um (`WIDER_PRECHARGE`), for the ss logic check;
- `entry_1` (static D from hd logic, stable before CLK rises, to a dual-rail pair), `exit_1`
  (a NOR set-reset latch: dual rail in, static Q held through precharge), and the precharge clock
  buffers `clkbuf_4` / `clkbuf_8` (rise and fall delays within 10 % of their mean at tt and ss: `MATCH` in entwine/checks/logic.py).

Per cell, in `make` and `make check`: Magic drc(full) 0 and the kit's KLayout deck (feol, beol,
offgrid) 0 between taps and in an abutment array (beside its mirror image, beside hd inv_1 on both
sides, a second row flipped); netgen LVS against the expression-built schematic, by name and by
position (each netlist inside a harness that places the cell by order, so two ports swapped in a
`.subckt` line fail in LVS itself): netgen's final result a unique match with no property error
(entwine/checks/lvs.py). tests/test_lvs.py shows LVS damaged copies of every cell's extraction: one
device's W and its L (a device with no parallel twin; clkbuf_8's smallest parallel pair) x 1.011 and
x 0.989 fail, x 1.009 and x 0.991 match (the kit's setup allows 1 %), a dual-rail pair and an input
against an output swapped in the `.subckt` line fail; the SPICE view connects by position as the
layout does, and the CDL lists the layout's ports in order;
ngspice on the Magic extraction with parasitics correct for every input vector at tt and ss
(exit: holds through precharge; clkbuf: matched delays); SQ/SQB and Q/Q_b extracted wiring
capacitance and junction geometry within 1.10 of each other (measured at most 1.089).

Router access (entwine/checks/router_access.py, the issue "Room in the cell"): each cell's macro in
lib/entwine_sabl.lef, read by KLayout's LEF reader, fails for a PIN or OBS shape above met1; for
met1 between the rails (y 0.24 to 2.48 um, PIN and OBS merged) over 14.1 % of the cell's area, hd's
largest share as the issue measured it (sky130_fd_sc_hd__sedfxbp_1; tests/test_router_access.py
measures it again from the kit's GDS at 14.27 % and records the difference; the issue's figure stays
the limit); and for a signal pin without an access
point: a point on hd's li1 x tracks and met1 y tracks where a via1 cut fits inside the pin's met1
(an mcon inside its li1 for an li1-only pin), its met1 landing 0.14 um from every other met1 shape
of the macro (the module's docstring gives the exact geometry). A LEF or macro it cannot judge is
refused. Each failing cell is a row of the not-met list (target `access`, limit no failure); on the
committed LEF (tests/test_router_access.py) no cell has a shape above met1 or a blocked pin, and
the 34 SABL and entry cells are rows for met1 alone (18.0 % to 24.1 %, and2_1 20.7 %), while
exit_1, clkbuf_4 and clkbuf_8 (7.3 % to 8.7 %) and hd's own and2_1 pass.

Layout: devices stand in gate columns one hd li1 track apart; the Q half is placed and the Q_b
half is its exact mirror image; li1 runs up and down each slot, met1 only along hd's horizontal
met1 tracks, so routing is correct by construction (or refused with the reason). Every signal pin
is an li1 shape on the hd track grid with an mcon landing and a met1 pad over it (the LEF's PIN holds
both), reachable by OpenROAD's router. The
DPDN nodes' precharge pfets stand in the shared block's otherwise empty p row and reach CLK by a
poly strap to the neighbouring CLK column (no met1 track: entwine/layout/place.py `strap_plan`).
Routable placements are extracted by Magic narrowest first until one passes the balance check;
the build records which (build/mag/<cell>.placement) so the LEF and area readers draw the same.

Area is the weak point: widths are 4.6x to 13.7x the hd peer's (xor3_1 2.6x, exit_1 1.2x
dlxtp_1), against the 2.5x goal: gates stand 0.92 um apart where hd packs them at 0.46 um, and a
SABL gate has 3 to 4 times the peer's transistors. Denser placement is the next work.

The dense generator (the issue "Dense cells with room to route", in progress; reports/dense.md, written by `python -m entwine.checks.dense`
after `make`, every figure measured in that run): `layout/dense_place.py` puts a gate on any 0.23 um
position its neighbours allow (0.46 um apart where two devices share a rail contact; a signal
contact keeps 0.46 um to each gate so its li1 can pass the band of gate pads), the Q_b half at the
mirror positions of the Q half; `layout/dense_route.py` is a maze router on li1 (both ways) and
met1, met2 only when those two cannot close the cell, nets negotiated as PathFinder does, every
wire step checked against every other net's shapes. The balanced pairs (SQ/SQB, Q/Q_b: the nets
only the two halves touch) are routed first, each net laid again along the mirror image of the
other's wire, and the other nets pay to run within 0.34 um of them, so what couples to one couples
to its image. Notches between one net's own shapes are filled, and the finished cell's width and
spacing are checked on the merged shapes with KLayout's region checks, a cell that fails refused.
The catalogue names each cell's generator (catalogue.DENSE) and the flow draws it with that one.
It names none today. The dense and2_1 (40 sites against the slot placer's 43) passed every check of
the cell build (`make` at 32d15d7: balance SQ/SQB 1.077 and Q/Q_b 1.045, logic at tt and ss, charge
spread 0.668 % and 0.858 % against its bound of 0.900 %; CLK->Q at tt 0.263 -> 0.273 ns, energy per
cycle 0.1018 -> 0.1027 pJ), but the test block did not route with it: in `bash .ci/run` on a clean
clone of 632dedf, OpenROAD's run passed its 1800 s limit, and the same pnr.tcl rerun by hand on 4
threads left the detailed router at 22 violations from its 5th iteration into the stubborn-tiles
iterations (196, 99, 91, 31, 27, 22, 22), several minutes each (its LEF blocks met2 and most met1
over the cell: 22 met2 and 107 met1 shapes against the slot cell's 0 and 75). So and2_1 is drawn by the
slot placer again (43 sites) and reports/dense_costs.md lists no cell. reports/dense.md is the 0602f77
run's (when and2_1 was still a library cell, so its checks table has no and2_1 rows) with its header
line, placement rows and library section rewritten by the generator's own functions
(entwine.checks.dense.placement_rows and library_section) for the empty DENSE list; a full rerun takes
about 40 min on 4 cores and was not made. xor2_1 and mux2_1 stay on the
slot placer. In reports/dense.md
(`python -m entwine.checks.dense` at 0602f77's tree, 4 cores): each of mux2_1's first 6 dense
placements (47 sites, 5.2x hd's mux2_1) routes and passes Magic DRC, LVS, logic at tt and ss and its
spread bound (0.67 % to 0.91 % against 1.40 % and 1.25 %), but misses the Q/Q_b balance limit: 1.219 to
1.378 against 1.10 (Q's wire couples to the shared devices' nets beside the core, 0.445 to 0.50 fF of
wiring against Q_b's 0.365 fF); a wider halo around the pairs (HALO 80 at 0.51 um instead of 40 at
0.34 um, a script on placements 0 to 3, not committed) left the ratios unchanged (1.219 to 1.371).
None of xor2_1's first 6 placements (44 to 45 sites) routes. The doubled maj3_1 test cell routes in
its first placement (72 sites, 33 um): LVS matches; Magic drc(full) finds 8 errors between taps and
66 in the array, all latch-up distance (LU.2, LU.3: a 33 um cell with taps only at its sides), its
balance is Q/Q_b 1.330 and SQ/SQB 1.158, and 2 vectors resolve wrong at ss. A placement that put an
output at each end of the cell (d2d495c's placer; its reports/dense.md, committed at 32d15d7) ran the
sense nodes across the shared devices: 3.8 to 5.2 fF of wiring each, and each of its 8 routed proof
layouts broke its spread bound (2.3 to 8.1 %), those of xor2_1 and mux2_1 the ss logic check too. Not
done: the proof cells are 8.0x, 6.3x and 5.2x their hd peers against 3.2x and 3.5x; the two open proof
parts and the 15 um width are rows of the not-met list. What the measured tries point to: a router
that balances a pair's coupling to its neighbours (not only its own wire), and a tap inside a cell
wider than 15 um.

The solver generator (the issue "Room in the cell", in progress; reports/solver.md, written by
`python -m entwine.checks.solver`, which names its commit): `layout/sat_place.py` places a width's
devices with OR-Tools CP-SAT or proves that none fits (INFEASIBLE, not a search that gave up): gates
on 0.23 um positions, a contact shared by equal widths of one net, breaks of 3 positions (0.69 um
between contacts), the Q_b half the mirror of the Q half with the shared devices between, one gate
pad per column, and a `spread` that widens every break for room to route. `layout/sat_route.py`
routes one placement with CP-SAT or proves it cannot: li1 both ways on a 0.23 x 0.17 um lattice
(li.3 as exclusion between nets), met1 on hd's six tracks within the router-access limit (no met2),
poly straps between one net's pads, each gate's contact pad at a spot its own column allows
(`layout/sat_geometry.py`: licon.14 above nfet diffusion, licon.9 with psdm.5a below pfet diffusion,
set off 0.02 um sideways for poly.2 to the next pad), one flow per net, and every signal pin's li1
reaching an access point of the router-access check. `layout/sat_cell.py` writes the cell (the p
implant band cut under pads above it, NPC left to Magic's generation around each poly contact),
refusing two nets' li1, met1 or poly closer than their spacing. Every search is one CP-SAT thread
with seed 1 and a deterministic-time limit. The flow registers it as generator `sat` and fails the
build of a cell it draws that misses the router-access check; the catalogue gives it no cell yet.
Measured: tests/test_solver.py (run on 8a7be24's tree) draws exit_1 at 14 sites (the slot
generator's 15) with Magic DRC 0 between taps and in an array, netgen LVS match and the router-access
check passed (met1 11.9 % of its area); reports/solver.md (8a7be24's tree with 371b98b's solver.py and sat_route.py, 4 processes) routes exit_1 at
13 sites (5.98 um, spread 3; 10 to 12 refused for the placements tried) and proves and2_1's placement
model refuses 16 to 26 sites and fits at 27 (the issue's Euler bound is 16: the model's diffusion
breaks, unequal widths kept apart and one pad per column cost the rest). No and2_1 placement tried has
routed: at 27, 28 and 29 sites the router proves the placer's placement unroutable (12.8 to 19.6
deterministic time); at 27 the refusal core is Q_b and SQB alone, while their mirror images Q and SQ
are not in it (why the halves differ was not investigated); by hand, the placements at 34 and 36 sites
with spread 2 were undecided after 100. xor2_1 and mux2_1 have no placement up to 29 sites (18 to 28
refused by proof, 29 undecided at the placement limit).
What is not built: and2_1 from this generator (so its 24-site, 14.1 % met1 and 1.05 balance targets are
rows of the not-met list as a part not built), pair-mirrored routing with a crossing window, poly jogs
to pads off the gate column, a KLayout check of every poly contact's NPC and every implant edge in the
written GDS (Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four.
Truncated." for these cells as for hd's tap cell; not investigated), xor2_1 and mux2_1 beyond their
narrowest placement, and the removal of `layout/dense_*.py`.

## Views (lib/, regenerated by `make`)

- `entwine_sabl.lef`: one MACRO per cell (CORE, unithd, SYMMETRY X Y, pins = the li1/met1 of the
  pin's net, USE CLOCK on CLK, rails with SHAPE ABUTMENT, antenna areas, OBS); OpenROAD reads it
  with the kit's tech LEF with no warning.
- `entwine_sabl.cdl`, `entwine_sabl.spice`: the expression-built schematics.
- `entwine_sabl.v` (behavioural models with specify delays measured by ngspice on the
  extractions; they agree with ngspice on every vector at tt and ss) and `entwine_sabl_blackbox.v`.
- `entwine_sabl__tt_025C_1v80.lib`, `__ss_100C_1v60.lib`, `__ff_n40C_1v95.lib`: characterized by
  our own ngspice runs on the extracted netlists (NLDM tables over hd's slew x load grid for CLK
  rise (evaluate) and fall (precharge) to Q/Q_b and the data rails' domino arcs, setup of the data
  rails to CLK rise, pin capacitance, energy per cycle, leakage per input state). OpenSTA and
  `yosys read_liberty` read them with no warning; one arc per cell re-simulated off the grid lies
  within 10 % of the table. Results are cached under build/char by the digest of their inputs;
  characterization times go to build/logs/liberty.log. Each domino arc (a rail rising after CLK,
  from the moment CLK is fully high) is the slower of two stimuli: the other inputs set up before
  CLK, or rising together with the measured rail, as the rails of entry cells of one clock do (issue
  34: with its DPDN nodes precharged, and2_1's output in the timing sweep's chain at tt came later
  than its arc measured with the others early, as commit c6abe0c records;
  entwine/views/characterize.py, Cycle.together). The files are about 1.3 MB each (7x7
  tables for every arc of 37 cells). OpenSTA times the chain entry -> and2 -> xor2 -> exit between
  hd flops under one clock (tests/cases/sta_chain.v) with positive slack at tt, ss and ff on a
  10 ns clock (tests/test_liberty.py), and a doubled and2 table doubles its stage.
- The evaluation window (the issue "OpenSTA must fail what fails"): every rail of every SABL gate has a `setup_falling`
  (rise_constraint) arc to the gate's own CLK: the latest arrival before CLK's 50 % fall at which the
  right output still reaches full swing (0.9 VDD), the other stays below 0.1 VDD and the next
  precharge and evaluation are right, one rail late after the others (0.25 and 3 ns after CLK rises,
  every ordered vector pair), at the lightest grid load, over CLK transitions 0.01/0.12/1.5 ns
  (index_1) and the rail transitions of the cell's grid (index_2) (entwine/views/char_window.py).
  OpenSTA then checks each rail of a domino chain, whose arrivals ripple through the
  combinational_rise arcs, against the falling CLK of the cell that receives it, in the same cycle:
  a chain that does not finish evaluating before its CLK falls is a violation (before this the
  rails had only setup_rising, against the next CLK rise, and OpenSTA signed off chains that fail).
  Why setup_falling and not a latch model: a SABL gate is not transparent (its output rises once per
  evaluation and holds until precharge), and OpenSTA and `yosys read_liberty` read setup_falling with
  no warning (the toolchain record "OpenSTA 3.1.0 and dynamic (precharge/evaluate) cells: what was probed here", section "setup_falling checks a data pin against the falling CLK edge"). A rail whose slowest cycle resolves wrong beyond some
  transition keeps its table up to the transition before and its pin's max_transition is lowered to
  match (a `/* limit */` note in the file), and each such pin is a row of the not-met list (target
  `slew`: max_transition below the largest input transition of the cell's grid, at any corner); an arrival at which a cell resolves wrong with CLK held
  (the late-arrival rows of the issue "Cells that evaluate right whenever their inputs arrive") is left out and named in a note too. The arcs hold for rails that
  arrive up to 3 ns after their CLK rises, the latest arrival characterized: a gate that waits longer
  for its last rail drifts further (the issue "Cells that evaluate right whenever their inputs arrive"), so a design must not let a rail come later. The load's share of a gate's
  time is in its rail -> output arcs, so the consumer's own setup_falling (or the register that
  captures an exit) checks it at the real load. tests/test_liberty.py prints the window slack of
  every rail of the sta_chain gates per corner; reports/block.md states the block's worst.

## Timing sweep (reports/timing.md, `make timing`)

OpenSTA must fail what fails (the issue of that title and "Cells right whenever their inputs arrive"). Two chains (entwine/views/window_sweep.py, CHAINS),
each between hd dfxtp_1 registers on clk, the SABL clock = clk through hd clkinv_4 and our
clkbuf_4 (the block's convention), the capturing register's clock through two hd clkdlybuf4s50_1 so
that it captures after the SABL clock falls (then only the evaluation-window check can see a chain
cut short): tests/cases/window_chain.v, entry_1 x3 -> and2_1 -> or2_2 -> mux2_2 -> exit_1 (three
cells with every DPDN node precharged), and tests/cases/window_chain3.v, entry_1 x3 -> maj3_1 ->
xor3_1 (A the late input, two stages deep; B and C from the entry cells) -> ao21_1 -> exit_1 (three
cells without a node precharge). Over a sweep of clock periods at tt and ss, ngspice on the extracted
cells (the kit's full model library, the kit's hd spice netlists, its own deck) runs every ordered
pair of the three inputs' vectors; a period passes when the registered output is right in every
cycle and every SABL output reached full swing with the other quiet, every planned cycle judged (a
waveform cut short is an error of the run, and the not-met list reads each period's cycle count). OpenSTA with lib/ gives its
verdict at each period: met when the setup (including every rail's setup_falling), minimum pulse
width, max slew and max capacitance slacks are all >= 0. The chains' SDC carries the sign-off
derates the issue "One sign-off spec" gives (-late 1.05, -early 0.95 on cells and nets): without them (`make timing` on
c6abe0c's tree, as commit 51c7508 records) OpenSTA signed off window_chain at 3.7 ns at ss by 3 ps
where ngspice failed 8 of 65 cycles, the Liberty's arcs 3 to 5 % short of the chain's stage delays
there (the independent check of the issue "An independent check of every timing entry of the Liberty" is the open work on that). A period
where OpenSTA signs off what the simulation fails fails `make timing` and `make check`; a period
where it is conservative, and a sweep with no passing or no failing period, is a row of the not-met
list (figure `timing`). `make check` re-times every period, re-simulates each sweep's boundary (the
longest failing and the shortest passing period), and shows that planted Liberty files sign off the
longest failing period: for window_chain one without the setup_falling arcs and one with them
halved, for window_chain3 one with neither the arcs nor a lowered max_transition. A run is simulated
again only when its deck or an included netlist changed (run.key). At 51c7508 (with the derates,
`make timing`): window_chain agrees at all 10 tt and 10 ss periods (ngspice passes from 1.7 ns at
tt and 4 ns at ss; before the node precharge of and2_1 and or2_2, from 1.35 and 3.3 ns); window_chain3
passes in ngspice from 1.8 ns at tt and 4.7 ns at ss, and OpenSTA is conservative at the 4 and 6
periods above (max slew at every period, by 2 ps at tt and 40 ps at ss: xor3_1's A max_transition,
lowered to 0.053 ns at tt and 0.079 ns at ss where a slower late rail resolves wrong, against
maj3_1's rail; at ss also the setup slack up to 5.4 ns). No false sign-off in either chain.

## Datasheets (docs/datasheets/, written by `make`)

One page per cell: function and truth table, pins with their capacitance, size against the hd
peer, a layout picture, delays, energy, leakage and setup at the three corners (read from the
committed Liberty at 0.1 ns slew and 5 fF), spread, balance and the checks it passed. The tests
regenerate every page and compare it with the committed one.

## Proofs special to SABL (reports/)

- `spread.md` (`python -m entwine spread`, in `make`): every input-transition pair in one ngspice
  session per cell on the extracted netlist, rails driven by an extracted buf_1, both arrival
  styles, against the hd peer through the kit's buf_1. Every SABL cell is below its bound
  (entwine/checks/spread_bounds.py, fixed from the first extraction) and 20 to 200 times below its
  hd peer (and2_1: 3.2 % against 383 %). The plain DPDN (no link) planted fails the bound.
- Balance (in reports/cells.md): SQ/SQB and Q/Q_b within 1.10; a met2 stub planted on Q fails it.
- `margins.md` (`make margins`): minimum evaluation pulse over every ordered vector pair,
  noise margin to a 100 ps glitch on the inactive rails, 20 us precharge and evaluation holds and
  late data at tt and ss (100 C). Every cell-corner that misses a limit, and every cell that holds
  late data for less than 1 us at ss, is a row of the not-met list; today the margin rows are at ss
  (`make margins` on ab8703c's tree): xor3_4 needs 1.11 ns of evaluation for 3 of its 64 vector
  pairs and evaluates late after a 20 us hold, and xor3_1 keeps 5 % slack on 1 ns (946 ps); each
  row names what was tried on it (catalogue.SS_MARGIN_MISSES). and3_4, maj3_4 and xor3_2 failed
  before 1.0 um sense-node precharge pfets (949, 900 with the cycle after the hold failing, 916 ps;
  now 835, 845, 894 ps). Until
  they are fixed, at ss a SABL region should be clocked with at least 1.25 ns of evaluation. Each
  clocked cell's shortest evaluation is in the Liberty as CLK `min_pulse_width_high` (tt
  0.22-0.44 ns, ss 0.43-1.11 ns, ff 0.15-0.28 ns), so OpenSTA flags a clock whose high phase is
  too short for a cell (a planted 10 % short phase on xor3_4 is caught). `make check` measures the
  margins of three cells (the deepest X1 stack, the widest two-input cell, the entry cell) as
  pass/fail tests.
- Late arrival (`margins.md`, last section; entwine/checks/late_arrival.py): in a chain a gate's
  rails arrive one by one while CLK is high. Every SABL cell, every input in turn late (the others
  0.1 ns after CLK rises) at 0.25, 0.5, 0.75, 1, 2 and 3 ns, every vector after every vector, at
  tt, ss and ff: the 1 output must reach 90 % of VDD, the 0 output stay below 10 %, and the output
  move within 1.5x the all-early delay after the late rail. The cause, measured
  (the shared notes 'Late (domino) arrival in the SABL gate: what goes wrong, and what was measured
  to fix it', section 'Mechanism'): the early rails share the charge of the DPDN's internal nodes
  (discharged in the previous cycle) unequally with the sense amplifier, which tips before the last
  rail comes. The cure built (the issue "Cells right whenever their inputs arrive"): a CLK-gated precharge pfet on every DPDN node (internal
  nodes, W, MQ and MQB; the library section above). At bf3e402 (`make margins`) the seven cells that
  carry it and the three with the first, internal-node precharge (mux2_4, xor2_2, xor2_4) are right
  up to 3 ns at tt, ss and ff; the seven's slowest cycle is 1.00x the early delay at every corner
  (before: or2_1 right only up to 0.25 ns at ss, xor2_1 0.25 ns at ss and 0.75 ns at tt, mux2_1
  0.75 ns at ss). buf_1/2/4, and2_1/2/4 and or2_2 were right without it. or3_2, ao21_2 and oa21_2,
  with MQ and MQB precharged alone, are right up to 3 ns at tt, ss and ff at ab8703c (`make margins`
  on its tree; before: or3_2 0.25 ns at tt and none at ss, ao21_2 0.5 ns and oa21_2 1 ns at ss).
  **31 cell-corners are not right up to 3 ns** (35 before, 40 before bf3e402), each a row with its
  latest safe arrival and why the cell lacks the fix: or2_4 at ss and every other three-input cell at
  one to three corners; maj3_1 at every corner, or3_1 at tt and ss, and xor3_1 and maj3_2 at ss fail
  even at 0.25 ns, and maj3_1 and xor3_1 resolve to the wrong output at full swing at tt.
  **For block designers until these rows are gone:** use a SABL gate
  only where every one of its rails arrives within its 'right up to' time of the corner after CLK
  rises (reports/margins.md); for a cell marked 'none' even one rail 0.15 ns behind the others (0.25
  ns against 0.1 ns) fails, so feed it only from gates that resolve together (e.g. all from entry
  cells of the same clock). Why the other cells do not carry it: see the library section above and
  catalogue.WITHOUT_NODE_PRECHARGE. `make check` re-measures xor2_1 (every node), xor3_1 (none),
  xor2_2 (internal nodes) and or3_2 (MQ and MQB) at tt, ss and ff against the report; xor2_1 with its
  five node pfets cut off (at tt), xor2_2 with its two (at ss: at tt and ff that copy stays right) and
  or3_2 with its two (at tt) must fail.
- Device voltage limits (`margins.md`, after the late-arrival table; entwine/checks/device_limits.py):
  the same runs measure, for every transistor, its channel, gate-oxide and junction voltages against
  the range where the kit's 1.8 V models are valid (SkyWater SKY130 PDK documentation, Device
  Details, '1.8V NMOS FET' and '1.8V high-VT PMOS FET': |V_DS|, |V_GS| up to 1.95 V, V_BS +0.3 to
  -1.95 V for the nfet and -0.1 to +1.95 V for the pfet), the issue-34 question of whether the
  precharged nodes couple above VDD. The entry cell, whose SQ/SQB are precharged and lifted by CLK
  like a gate's but which has no late rail, has a run of its own per corner (the same walk once, D
  static, set at the start of each precharge). Every extracted device is judged: a device line the
  reader cannot judge, or a count of transistors other than the schematic's, fails the run.
  **Every clocked cell is past them at every corner (102 rows)**:
  CLK's 40 ps rise lifts the precharged sense nodes SQ/SQB, floating once their pfets turn off, to
  2.00/1.78/2.15 V at tt/ss/ff (0.20 V above the pfets' n-well at tt); in the cells with a node
  precharge the rails' rise lifts the precharged nodes further: the highest node (MQ, or N2 in
  xor2_1) to 2.16-2.29/1.91-2.02/2.34-2.49 V in the seven with every node precharged, the N nodes to
  2.20-2.21/1.94/2.39-2.40 V in the three with the internal ones (`make margins` at bf3e402), and in
  the three with MQ and MQB precharged the highest node to 2.23-2.29/1.97-2.04/2.41-2.47 V
  (ab8703c); entry_1 to 1.96/1.80/2.11 V, its worst device at each corner on D_b, the complement
  its static inverter makes (`make margins` on cbe5a25's tree). Each corner's row names that
  corner's own worst device. The limits are the models' range, not a stated
  breakdown; whether a clock edge as slow as our clock buffer's keeps the nodes inside is not
  measured yet. `make check` compares the representatives' (and entry_1's) counts, highest node and
  worst devices with the report; a planted 10 fF from CLK onto xor2_1's SQ at ff must raise the
  highest node and the largest stress across SQ each by more than 0.1 V over the healthy run of the
  same bench (xor2_1 at ff with A late, itself past the limits).

## Block (reports/block.md)

The DES last-round fragment C = S1(R ^ K) ^ L with S1 mapped onto SABL gates, plus chains through
every remaining cell and drive, between hd registers, entered through entry cells and left through
exit cells, clocked through our clock buffers: OpenROAD places and routes it (signals and
clocks on met1-met3, the power grid on met4/met5: with signals on met1-met5 the detailed router left
two met3 jogs between a via3 and a via2 under met3.6's 0.24 um2 in the block of c6abe0c, which
Magic and the KLayout deck flagged and the router's own check did not) with 0 DRC violations, and the merged GDS passes Magic drc(full) (0), the KLayout deck (0) and netgen LVS
(match). `make block` signs off the block as built; tests/test_block.py damages copies of its merged
GDS (a routed wire cut, a cell moved half its width: tests/planted_block.py) and each must fail sign-off.

## DPA reproduction (reports/dpa.md, `make dpa`)

The DES last-round S1 fragment of "Securing Encryption Algorithms against DPA at the Logic Level" (Tiri and Verbauwhede, section "4.1 Description of Experimental Setup") in hd cells (Yosys/ABC, 78 cells) and in our cells (117),
both Magic-extracted, 1000 random cycles at tt in ngspice, supply current every 10 ps, the paper's
selection function on every bit of L. hd discloses the key (bit 1 of DES: first from 740 cycles
to the end). The SABL version with `entry_1` cells also ranks the key first from 960 cycles, and
the per-supply attack shows why: the SABL gates alone do not disclose it (rank 9 of 64); the entry
cells do, from 140 cycles, because their static input inverter switches with the plaintext bit.
Fed instead from both outputs of its registers (Q and Q_N into a SABL buf_1, no inverter), the
same fragment does not disclose the key in the 1000 cycles (rank 5 by p2p, 9 by rms; the other
bits of L rank 18 to 53). So: where the register has Q_N, enter SABL through buf_1, not entry_1.
The clock buffers' own current (4 uA peak-to-peak difference, swamped in the total) ranks the key
first from 630 cycles: the CLK pins' load depends slightly on the gates' state. Energy per cycle:
hd 0.72 pJ, SABL 11.0 pJ (15x). Routing parasitics are not included. The committed report predates
the inputs digest that reports now record, so the not-met list calls it stale until `make dpa` is
run again (about 2.5 h on 6 cores; run times go to build/logs/dpa.log).

## Tools as installed

Facts about the EDA tools on this machine image, each with the run that measured it. The shared
toolchain records hold the first probes; this section holds what the project found since, by tool
and version.

### Magic 8.3.629

#### The LEF step's SIGSEGV (the issue "CI that passes on every run")

**Seen.** A `bash .ci/run` on a clean clone of d1c2ff5 pinned to 2 cores (the issue's run): Magic
died with SIGSEGV in the build's LEF step of 13 of the 37 cells, 20 crashes in that run in all, each
logged by the kernel as `segfault at 2b ... in tclmagic.so[6ee00,...]`. The same tree had passed CI
three times on 8 quiet cores, and 110 runs of one cell's LEF script by hand had not crashed.

**Where.** tclmagic.so carries its debug information. Offset 0x6ee00 is `DBMergeNMTiles0+100`,
DBpaint.c line 1063 (`gdb -batch -ex "info line *0x6ee00" tclmagic.so`): the loop that walks a tile's
left-bottom stitch (LB) down to the row it starts from, reading BOTTOM (offset 0x2c). A fault at
address 0x2b is BOTTOM of the tile at -1, which is BADTILE, the stitch the plane's bottom boundary
tile points out of the plane with (`TiNewPlane` stores -1): the walk went below the plane. A core file
of a crashed run (bench/magic_runs.py keeps one per step, `gdb -batch -c core -ex bt`):

```
frame 0: DBMergeNMTiles0 (plane=..., area=..., undo=..., mergeOnce=false) at DBpaint.c:1063
frame 1: DBPaint (cellDef=..., rect=..., type=12) at DBpaint2.c:73          type 12: nwell
frame 2: lefWriteMacro (def=..., f=..., scale=0.005, setback=0, pinonly=-1, ...) at lefWrite.c:1894
frame 3: LefWriteCell (..., outName=".../x.lef", ..., lefHide=0, ...) at lefWrite.c:2395
frame 4: CmdLef (...) at lefCmd.c:442
```

with `brect = {r_ll = {-1, -1}, r_ur = {1, -2147483647}}` in DBPaint: the rectangle painted had x
from 0 to 0 and a top of -2147483648.

**Cause.** `lef write -hide` sets lefWriteMacro's `setback` to 0; only with setback >= 0 does it run
the branch (lefWrite.c 1869-1894) that paints every routing layer's obstruction. For each layer it sets
`layerBound.r_xbot = layerBound.r_xtop = 0` and nothing else (the disassembly of line 1873 stores x
only), lets every tile of the layer widen the rectangle (lefGetBound; GeoInclude replaces an empty
rectangle whole), clips it to the cell and DBPaints it. A layer with no paint in the cell keeps the
y range the stack held before. GeoClip lowers a top that lies above the cell but not one below it;
DBPaint's merge then starts its walk at that top, and a top below the plane's bottom tile (an int from
0x80000000 to about -2^30) walks off the plane. In our cells the first layer the loop visits, nwell
(type 12), is one whose rectangle keeps the stack's y range (gdb, below), and it is the layer of
every crashed run's backtrace.
gdb stopped at line 1874 in 48 runs of and3_1's build LEF script (address-space randomization on)
and read the unset y range as (0, 0) in 27 runs, (-1426063360, 0) in 10, (1852402720, 33554432) in
11; another run read (-1426063360, 1879048192). So the crash is Magic reading memory it never set;
nothing in our .mag files causes it.

**Why it came and went.** What lies in that stack slot is left by earlier calls and moves with the
address-space layout (random per run) and the size of the process's environment. and3_1's build LEF
script run by a bash loop, 8 at a time on 8 cores, with one extra environment variable of n
characters: n = 0..48, 8 runs each, 107 of 392 runs died; n = 0..2040 in steps of 8, 2 runs each,
2 of 512; every cell's build LEF script, 4 runs per cell, 0 of 148 with this session's
environment and 0 of 148 with a bare one (`env -i`, HOME empty, CI=true). The CI run's environment
was one where it came often; a `python -m entwine build` of d1c2ff5 on 3 cores, run in another
clone while this session's benches loaded the other cores, lost 9 of 37 cells to it.

**The mask-hint message is not it.** Magic prints "Mask-hint property number of values is not
divisible by four. Truncated." when it loads any of our cells (and the kit's tap cell); the DRC,
extraction and GDS steps load the same cells and did not fail in 222 runs each (below). Why the
reader prints it for hints of four values was not looked into.

**Fix.** The build's LEF step (entwine/magic.py `lef_script`, used by `write_lef` and by the library
LEF writer entwine/views/lef.py) writes without -hide, so lefWriteMacro runs with setback -1 and never
enters that branch. Its output is read for SIZE, class, site and pins only (the area reader and
tests/test_cells.py); the library LEF was already written without -hide. tests/test_magic_runs.py
holds it: under gdb, the build's `lef write` enters lefWriteMacro with setback < 0, and a copy with
-hide put back with setback >= 0 (so the probe sees the branch).

**Counts.** bench/magic_runs.py runs every Magic step of the build with the scripts entwine.magic
writes, on every cell, each run in a folder of its own, beside as many busy processes as workers.
Its environment pad (0..47 characters) and, from be13771 on, a folder-name tail (0..39 characters)
vary over the runs. The same session, this machine (8 cores):

| run | DRC | extraction | GDS | LEF |
|---|---|---|---|---|
| 7e56362 (LEF with -hide) in /work/main, 6 runs per cell and step, 5 workers on cores 0-4 | 0 of 222 | 0 of 222 | 0 of 222 | 6 of 222 SIGSEGV |
| 9dcffe8 (LEF without -hide) in /work/main, the same | 0 of 222 | 0 of 222 | 0 of 222 | 0 of 222 |
| 7e56362 in a worktree in /tmp, LEF only, 24 runs per cell, 5 workers | | | | 0 of 888 |
| 180bf6d (without -hide) in /work/main, LEF only, 24 runs per cell, 5 workers | | | | 0 of 888 |
| be13771 with 7e56362's entwine/magic.py (with -hide), worktree /tmp/wt-hide, LEF only, 24 runs per cell, 8 workers | | | | 0 of 888 |
| be13771 (without -hide), worktree /tmp/wt-none, the same | | | | 0 of 888 |

So the bench reproduced the crash in one place of the four it ran the -hide script from, at 2.7 %
there. The one comparison that held every condition but -hide fixed and crashed often is a bash loop
(the build's own LEF script of and3_1 from d1c2ff5's build, each run in a fresh folder under /tmp,
8 at a time on 8 cores, one environment variable of 0..48 characters, 8 runs each): with -hide 107
of 392 runs died with SIGSEGV, without it 0 of 392. Every SIGSEGV whose core was read had the
backtrace above. In the 2-core CI runs under load of aa70e2e (stopped after 1992 of its 2120
tests) and of 34cd693 (whole, passed; below) no Magic run failed, and the kernel logged no Magic
segfault in the latter.

#### How a Magic run is judged now

entwine/magic.py `run` (every Magic run of the project):
- Magic's stdout and stderr go into the run's log file as Magic writes them, one stream in order,
  and the script sets Tcl's stdout to line buffering, so the log of a run that dies ends where it
  died (a crashed run's log ended at "Diagnostic: Scale value is 0.005000", the line lefWriteMacro
  prints before the branch above).
- The core file size limit is raised to its hard limit for Magic, so a crash leaves a core (with the
  kernel's core_pattern `core` here, in the run's folder); `run` renames it `<name>.core` next to the
  log and, where gdb is on PATH (.ci/run installs it), writes its backtrace to `<name>.backtrace`.
- Any exit but status 0 is a ToolError naming the signal or status, the log, the core and backtrace
  (or why there is none) and the last line Magic wrote. Nothing is retried.

### netgen 1.5.321

**Exit status.** `netgen -batch lvs` exits 0 on a unique match, on a mismatch with property errors
and on a netlist file that does not exist alike (three runs of and2_1's build netlists by hand in
/tmp, this session); the wrapper script `exec`s netgenexec, so a crash reaches the caller as the
signal. entwine/checks/lvs.py raises ToolError on any other exit, naming the signal or status, the
log and netgen's last line, and so does the routed block's netgen run (entwine/block/signoff.py); before, a crash was read as "netgen wrote no report", not matched, which a
test that wants a planted fault caught takes for its pass.

**A crash on a garbled netlist.** With the first `.subckt` of and2_1's extraction renamed
`.subcircuit-garbled` (tests/test_lvs.py::test_lvs_fails_on_a_missing_or_garbled_netlist), netgenexec
dies with SIGSEGV on every run (3 of 3 by hand, and the test's run), after "Verilog placeholder (null)
replaced by SPICE definition": the kernel logs `segfault at 30 ... tclnetgen.so[2cd51]`, which
`addr2line -f -e tclnetgen.so 0x2cd51` names MatchPins, netcmp.c:7657. It is the one netgen segfault
the kernel logged in the 2-core CI run of aa70e2e (same offset), so that run's crash was this test,
read then as a failed match. The test now requires the ToolError naming SIGSEGV;
tests/test_lvs.py::test_a_netgen_that_ends_abnormally_is_an_error_not_a_verdict runs a stand-in
netgen that writes a matching report and then dies by SIGSEGV or exits 3, and requires the error.

## Status

See reports/ for measured figures and the not-met list above for what is open: area (denser
layouts against the 2.5x goal and 15 um; the dense generator's and2_1, 40 sites against 43, passes the
cell checks but the test block does not route with it; it routes the static cells, mux2_1 (unbalanced outputs) and the doubled maj3_1 (latch-up distance,
balance, ss logic), not xor2_1: reports/dense.md), delay and energy against the hd peers, the charge spread and
balance goals, the ss margins (xor3_1 and xor3_4), late data at ss, late arrival (the
every-node precharge in the 17 cells with internal nodes that carry none, in the three with the
internal-node one and in the three with MQ and MQB alone: a faster core for the three-input cells,
whose 3-high stacks need 985-1218 ps at ss with every node precharged, a routable maj3 and xor2_2/4,
and and2_4/or2_4 inside their spread and
balance bounds; see the library and margins sections), the device voltage limits, the lowered
max_transition of the cells without the fix (which alone keeps OpenSTA conservative in the
three-input chain of the timing sweep), the 3-5 % gap between the Liberty's arcs and the chain's
stage delays at ss that the sign-off derates now cover (the issue "An independent check of every timing entry of the Liberty"), and an entry cell without a
data-dependent static inverter (see DPA above).

`make check` (CI) rebuilds every cell from source and runs every check above, including the test
block and the planted faults, then prints the not-met list. At a04f581, `bash .ci/run` on a clean
clone with ../shared beside it and an empty HOME, on all 8 cores of this machine with nothing else
running: 2041 tests passed in 3009 s (`bash .ci/run`: 3113 s, 52 min; 184 CPU-minutes). Pinned to 2
cores: on d1c2ff5 (the issue "CI that passes on every run") 27 failed, 2014 passed in 5752 s (5879 s
in all), Magic's LEF SIGSEGV above among them. On 34cd693, `taskset -c 0,1 bash .ci/run` on a clean
clone (../shared beside it without write bits, HOME an empty folder, `env -i` with PATH, PDK_ROOT,
PDK and CI=true) while one busy process ran on each of the other 6 cores (a `python3 -c "while True:
pass"` pinned to each), 17:34 to 19:22 UTC on 2026-12-20: **passed**, exit 0, the work tree clean
after. Stages: apt-get 4 s, venv 24 s, make check 6499 s; total 6527 s (109 min). pytest: 2120
passed in 6400 s; its slowest test, the tt Liberty regeneration of tests/test_liberty.py
(test_committed_equals_regenerated[tt]), took 2912 s of it, the block's setup 214 s. The not-met
list it printed holds 420 rows. The kernel logged no Magic segfault in that run and one netgen
segfault, the garbled-netlist test's (netgen 1.5.321 above), which that test requires as an error.
That is 109 min against the 120 at which nothing lands and the customer's 60: the issue "Every
corner's Liberty regenerated" is the work that cuts it. The project's CI of a0d5df3 (the tree before
the two netgen commits) passed in 3422 s on its own machine, as the issue tracker's record of that
stop says; what load that machine carried is not known here. 3711a61 (the two last readers named, lib/ and reports/timing.md measured
again; two later commits, not run whole, give the netgen runs one runner and mend a test's docstring), `bash .ci/run` on a clean
clone the same way but on all 8 cores with no load beside it, 20:49 to 21:48 UTC: passed, 2124
tests in 3372 s, total 3506 s (apt-get 5 s, venv 31 s, make check 3469 s), the not-met list at 419
rows, the work tree clean after; it was not run pinned to 2 cores. Earlier runs, with their commits and core counts, are in this file's git history.
Extracted netlists are written in a canonical order so that the regenerated Liberty equals the
committed one.
