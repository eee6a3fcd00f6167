"""Pre-layout proof of every function (the issue "Fully connected DPDN builder for any expression"): the
expression-built schematic at tt, logic for
every input vector and the VPWR charge spread over every input transition, for the fully
connected DPDN and for the plain one side by side. Writes reports/dpdn.md."""
from __future__ import annotations

import concurrent.futures
import time
from dataclasses import dataclass
from pathlib import Path

from . import catalogue, cores, dpdn, runlog, schematic, spice
from .checks import charge, logic


@dataclass
class FunctionResult:
    function: str
    expression: str
    devices: dict          # style -> DPDN transistor count
    logic_fails: list      # fully connected, tt
    spread: dict           # style -> charge.Spread


def schematic_netlist(cell: catalogue.Cell, style: str, workdir: Path) -> Path:
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{cell.name}.{style}.spice"
    path.write_text(schematic.spice(schematic.sabl_circuit(cell, style)))
    return path


def prove_function(cell: catalogue.Cell, root: Path) -> FunctionResult:
    work = root / "prelayout"
    tt = spice.CORNERS["tt"]
    f = cell.function
    devices = {s: len(dpdn.build(f.expression, list(f.inputs), s)) for s in ("full", "plain")}
    full = schematic_netlist(cell, "full", work)
    fails = logic.check(cell, full, tt, work)
    spread = {s: charge.measure(cell, schematic_netlist(cell, s, work), tt, work, f".{s}")
              for s in ("full", "plain")}
    return FunctionResult(f.name, f.expression, devices, fails, spread)


def prove_all(root: Path, jobs: int | None = None) -> tuple[list[FunctionResult], float]:
    t0 = time.time()
    cells = catalogue.function_cells()
    jobs = min(cores.jobs(jobs, len(cells)), 4)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(prove_function, cells, [root] * len(cells)))
    seconds = time.time() - t0
    runlog.note("dpdn", f"{len(results)} functions, wall {seconds:.0f} s on {cores.described(jobs)}", root)
    return results, seconds


def report(results: list[FunctionResult]) -> str:
    """reports/dpdn.md; no run time in it (the issue "CI that shows what is not yet met"): prove_all logs that
    to build/logs/dpdn.log."""
    rows = ["# DPDN: fully connected against plain, before layout",
            "",
            "Written by `make`. Each function's schematic at tt (drive 1 sizes, 5 fF on Q and Q_b, "
            f"{logic.PERIOD * 1e9:g} ns cycle), inputs driven as a preceding SABL gate drives them. "
            "The charge is the VPWR charge of each cycle over a de Bruijn walk in which every "
            "ordered pair of input vectors occurs once; spread = (max-min)/mean, NSD = std/mean.",
            "Schematics carry no wiring or junction capacitance: the floating nodes of the plain "
            "network show here only through gate and overlap capacitance.",
            "",
            "| function | Q = | DPDN fets full / plain | logic tt | cycles | charge fC (full) | "
            "spread full | spread plain | NSD full | NSD plain |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        fu, pl = r.spread["full"], r.spread["plain"]
        cell_expr = r.expression.replace("|", "\\|")   # a bare | would split the table cell
        rows.append(f"| {r.function} | `{cell_expr}` | {r.devices['full']} / {r.devices['plain']} | "
                    f"{'pass' if not r.logic_fails else 'FAIL ' + str(len(r.logic_fails))} | "
                    f"{len(fu.charges_fc)} | {fu.mean_fc:.1f} | {fu.spread:.2%} | {pl.spread:.2%} | "
                    f"{fu.nsd:.2%} | {pl.nsd:.2%} |")
    return "\n".join(rows) + "\n"
