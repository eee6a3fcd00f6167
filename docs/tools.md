# The tools as installed: what was measured here

Facts about the EDA tools on this machine image, each with the run that measured it. The shared
toolchain records hold the first probes; this file holds what the project found since, by tool and
version.

## Magic 8.3.629

### The LEF step's SIGSEGV (the issue "CI that passes on every run")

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
#0  DBMergeNMTiles0 (plane=..., area=..., undo=..., mergeOnce=false) at DBpaint.c:1063
#1  DBPaint (cellDef=..., rect=..., type=12) at DBpaint2.c:73          type 12: nwell
#2  lefWriteMacro (def=..., f=..., scale=0.005, setback=0, pinonly=-1, ...) at lefWrite.c:1894
#3  LefWriteCell (..., outName=".../x.lef", ..., lefHide=0, ...) at lefWrite.c:2395
#4  CmdLef (...) at lefCmd.c:442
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
backtrace above.

### How a Magic run is judged now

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
