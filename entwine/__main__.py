"""Command line: `python -m entwine build [CELL ...]` builds and proves cells; `dpdn` proves every
function before layout (reports/dpdn.md); `views` writes the library views under lib/ from the
build; `spread` measures the charge spread of every SABL cell and its hd peer (reports/spread.md);
`kitxor` compares every built cell with every hd cell (reports/kit_xor.md); `datasheets` writes
docs/datasheets/ from the views and reports; `margins` runs the margin tests of every clocked cell
(reports/margins.md); `timing` sweeps the clock period of a domino chain in ngspice and OpenSTA
(reports/timing.md); `list` lists the cells."""
from __future__ import annotations

import sys

from . import catalogue, cli, cores, flow, prelayout, spice, tech
from .checks import kit_xor, margins, spread
from .views import datasheet, lef, liberty, netlists, verilog, window_sweep
from .expr import ExprError
from .tech import SetupError


def write_views() -> list:
    lib = flow.ROOT / "lib"
    delays = verilog.measure_delays(flow.BUILD / "spice", flow.BUILD / "views" / "delays")
    return [lef.write_lef(flow.BUILD, lib / "entwine_sabl.lef"), netlists.write_cdl(lib / "entwine_sabl.cdl"),
            netlists.write_spice(lib / "entwine_sabl.spice"), *verilog.write_views(lib, delays),
            *[liberty.write_liberty(corner, lib) for corner in spice.CORNERS]]


CELLS_REPORT = "reports/cells.md"
SUBSET_REPORT = "build/cells.md"    # a subset of cells never rewrites the tracked table (the issue "The
                                    # not-met list tells the whole truth")


def parser() -> cli.Parser:
    ap = cli.Parser(prog="entwine", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=cli.Parser)
    b = sub.add_parser("build", help="build cells and run every per-cell check")
    b.add_argument("cells", nargs="*", help="cell names (default: the whole catalogue)")
    b.add_argument("--report", default=None,
                   help=f"summary table to write (default: {CELLS_REPORT}; {SUBSET_REPORT} for a subset)")
    b.add_argument("--jobs", type=cli.worker_count, default=None, help="workers (default: the cores allowed)")
    d = sub.add_parser("dpdn", help="schematic logic and charge spread of every function, full vs plain DPDN")
    d.add_argument("--report", default="reports/dpdn.md")
    sub.add_parser("views", help="LEF, CDL, SPICE, Verilog and Liberty (tt, ss, ff) into lib/ (after build)")
    k = sub.add_parser("kitxor", help="KLayout XOR of every built cell against every hd cell")
    k.add_argument("--report", default="reports/kit_xor.md")
    s = sub.add_parser("spread", help="charge spread of every SABL cell against its hd peer, extracted")
    s.add_argument("--report", default="reports/spread.md")
    sub.add_parser("datasheets", help="one page per cell under docs/datasheets/ (after views and spread)")
    sub.add_parser("list", help="list the catalogue")
    m = sub.add_parser("margins", help="margin tests of every clocked cell at tt and ss (reports/margins.md)")
    m.add_argument("--report", default="reports/margins.md")
    sub.add_parser("timing", help="clock-period sweep of a domino chain, ngspice against OpenSTA (reports/timing.md)")
    return ap


def cells_report(chosen: list[str], report: str | None) -> str:
    """The table's path: the tracked one only for the whole catalogue; a subset is refused it."""
    whole = not chosen or sorted(set(chosen)) == sorted(c.name for c in catalogue.cells())
    if report is None:
        return CELLS_REPORT if whole else SUBSET_REPORT
    if report and not whole and flow.ROOT.joinpath(report).resolve() == flow.ROOT.joinpath(CELLS_REPORT).resolve():
        raise SetupError(f"a subset of cells does not rewrite {CELLS_REPORT}: leave out --report "
                         f"(the table goes to {SUBSET_REPORT})")
    return report


def build(chosen: list[str], report: str, jobs: int | None) -> int:
    """Build `chosen` (every cell when empty) and write its table to `report` (none when empty)."""
    results, _ = flow.build_library(chosen or None, jobs=jobs)
    table = flow.summary(results)
    print(table)
    if report:
        path = flow.ROOT.joinpath(report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("# Cells\n\nWritten by `make`; every figure measured in this run.\n\n" + table)
    return 0 if all(r.ok for r in results) else 1


def run(args) -> int:
    if args.cmd == "list":
        for c in catalogue.cells():
            print(f"{c.name}\tQ = {c.function.expression}\t{c.function.description}")
        return 0
    tech.pdk_root()  # every other command needs the kit: refused here, before anything is written
    cores.jobs(getattr(args, "jobs", None))   # a bad $ENTWINE_JOBS: refused before any work
    chosen = [catalogue.cell(n).name for n in getattr(args, "cells", [])]   # an unknown cell: before any work
    report = cells_report(chosen, args.report) if args.cmd == "build" else None
    cli.require_writable(flow.BUILD)   # a read-only or full build/: one line, nothing run
    if args.cmd == "views":
        for path in write_views():
            print(f"[views] {path.relative_to(flow.ROOT)}")
        return 0
    if args.cmd == "datasheets":
        return datasheet.main()
    if args.cmd == "margins":
        return margins.main(args.report)
    if args.cmd == "timing":
        return window_sweep.main()
    if args.cmd == "kitxor":
        return kit_xor.main(flow.BUILD / "gds", flow.ROOT / args.report)
    if args.cmd == "spread":
        return spread.main(flow.ROOT / args.report)
    if args.cmd == "dpdn":
        results, _ = prelayout.prove_all(flow.BUILD)
        text = prelayout.report(results)
        print(text)
        flow.ROOT.joinpath(args.report).write_text(text)
        return 0 if all(not r.logic_fails for r in results) else 1
    return build(chosen, report, args.jobs)


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return cli.guarded(lambda: run(args))
    except ExprError as e:
        print(f"entwine: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
