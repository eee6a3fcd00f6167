"""The block flow end to end: generate -> place and route -> merge -> sign-off -> timing, with
every figure measured in the run and written to a report (reports/block.md for `make block`,
build/block/block.md by default); the run times go to build/logs/block.log. The block is signed off
as built; the damaged copies of its merged GDS that sign-off must reject are made by the tests
(tests/test_block.py), never here.

Everything runs in build/block/ (other helpers may be building cells at the same time): the views
the block uses are first copied into build/block/views/, so one run sees one library."""
from __future__ import annotations

import os
import re
import shutil
import time
from collections import Counter
from pathlib import Path


from .. import catalogue, runlog, schematic, tech
from ..checks import kit_xor
from ..magic import ToolError
from ..readerror import reading
from ..tech import SetupError
from ..views import liberty
from . import design, merge, pnr, signoff

SDC = Path("tests") / "cases" / "block.sdc"
LIBERTY_CORNER = "tt"
BOUNDARY = (235, 4)        # Magic's prBoundary layer in our cells' GDS


# ------------------------------------------------------------------ views

def copy(src: Path, dst_dir: Path) -> Path:
    if not src.exists():
        raise SetupError(f"{src} is missing (run `make` and `python -m entwine views` first)")
    dst_dir.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copy2(src, dst_dir / src.name))


def gds_width_um(gds: Path, cell: str) -> float:
    """Width of a cell's prBoundary (its abutment box) in its own GDS (an empty or cut GDS raises
    ReadError naming it)."""
    lay = kit_xor.read_layout(gds)
    c = lay.cell(cell)
    layer = lay.find_layer(*BOUNDARY)
    if c is None or layer is None:
        raise ToolError(f"{gds} holds no cell {cell} with a boundary layer {BOUNDARY}")
    return round(c.dbbox_per_layer(layer).width(), 3)


def gds_lef_mismatches(gds: dict, lef_text: str) -> list[str]:
    """Cells whose GDS boundary and LEF SIZE disagree (a stale GDS or LEF)."""
    sizes = pnr.lef_sizes(lef_text)
    out = []
    for cell, path in gds.items():
        w = gds_width_um(path, cell)
        if cell not in sizes or abs(sizes[cell][0] - w) > 1e-3:
            out.append(f"{cell}: GDS {w} um, LEF {sizes.get(cell, ('missing',))[0]}")
    return out


def subckts(text: str) -> dict:
    """.subckt name -> (pins, sorted device cards)."""
    out = {}
    # a .subckt line without a name, or a subcircuit cut before .ends, is no entry: a mismatch, not a crash
    for name, head, body in re.findall(r"^\.subckt[ \t]+(\S+)(.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        out[name] = (head.split(), sorted(ln.strip() for ln in body.splitlines() if ln.strip() and not ln.startswith("*")))
    return out


def schematic_library() -> str:
    """SPICE of every cell from its own schematic (entwine.schematic.circuit, built from the
    expression, never from the layout): the LVS reference, as for the per-cell LVS."""
    return "\n".join(schematic.spice(schematic.circuit(c)) for c in catalogue.cells())


def spice_view_mismatches(lib_text: str, reference: str) -> list[str]:
    lib, ref = subckts(lib_text), subckts(reference)
    return [name for name in ref if lib.get(name) != ref[name]]


def snapshot_views(root: Path, work: Path) -> tuple[pnr.Views, list[str]]:
    """Copy the views into work/views and check they belong together. Returns the views and
    notes on the library's published views (reported, not fatal)."""
    vdir = work / "views"
    lef = copy(root / "lib" / f"{catalogue.LIBRARY}.lef", vdir)
    gds = {c.name: copy(root / "build" / "gds" / f"{c.name}.gds", vdir / "gds") for c in catalogue.cells()}
    with reading(lef):
        stale = gds_lef_mismatches(gds, lef.read_text())
    if stale:
        raise ToolError(f"GDS and LEF disagree: {stale}")
    ref = vdir / f"{catalogue.LIBRARY}.schematic.spice"
    ref.write_text(schematic_library())
    notes = []
    lib_spice = root / "lib" / f"{catalogue.LIBRARY}.spice"
    bad = spice_view_mismatches(lib_spice.read_text(), ref.read_text()) if lib_spice.exists() else ["(missing)"]
    if bad:
        notes.append(f"lib/{lib_spice.name} differs from the cells' schematics for {', '.join(bad)}; "
                     "LVS uses the schematics")
    lib_path = root / "lib" / liberty.lib_file(LIBERTY_CORNER)
    our_lib = copy(lib_path, vdir) if lib_path.exists() else None
    if our_lib is None:
        notes.append(f"lib/{lib_path.name} not present: our cells are black boxes to OpenSTA")
    views = pnr.Views(tech_lef=tech.hd("techlef", "sky130_fd_sc_hd__nom.tlef"), hd_lef=tech.hd("lef", "sky130_fd_sc_hd.lef"),
                      hd_lib=tech.hd("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"), our_lef=lef, our_lib=our_lib,
                      hd_gds=tech.hd("gds", "sky130_fd_sc_hd.gds"), our_gds=tuple(gds.values()),
                      hd_spice=tech.hd("spice", "sky130_fd_sc_hd.spice"), our_spice=ref)
    return views, notes


# ------------------------------------------------------------------ routed netlist

def instance_cells(verilog_text: str) -> Counter:
    """Cell name -> instance count in a flat structural netlist."""
    return Counter(re.findall(r"^\s*((?:sky130_fd_sc_hd|" + catalogue.LIBRARY + r")__\w+)\s+\S+\s*\(",
                              verilog_text, re.M))


def hd_groups(cells: Counter) -> dict:
    """hd instances split into taps, fillers (decap/fill) and the rest (logic, registers, clock)."""
    taps = sum(n for c, n in cells.items() if c == pnr.TAP)
    fill = sum(n for c, n in cells.items() if c in pnr.FILLERS)
    hd = sum(n for c, n in cells.items() if c.startswith(pnr.HD))
    return {"logic": hd - taps - fill, "taps": taps, "fill": fill}


def missing_cells(cells: Counter) -> list[str]:
    return [c.name for c in catalogue.cells() if not cells.get(c.name)]


def drt_violations(report: Path) -> int:
    """Violations listed in OpenROAD's detailed-routing DRC report (`detailed_route -output_drc`
    writes it, empty when routing ended clean). No report raises: an unread report is no count."""
    if not report.exists():
        raise ToolError(f"no detailed-routing DRC report {report}: OpenROAD did not write it")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.M))


# ------------------------------------------------------------------ the run

class Clock:
    def __init__(self):
        self.seconds: dict = {}
        self.t = time.time()

    def lap(self, name: str) -> None:
        now = time.time()
        self.seconds[name] = round(now - self.t, 1)
        self.t = now


def run_block(root: Path, params: pnr.Params = pnr.Params(), report_path: Path | None = None) -> dict:
    """Generate, place and route, sign off and time the block under root/build/block; write the
    report to `report_path` (default root/build/block/block.md; `make block` passes
    root/reports/block.md) and log the run times to root/build/logs/block.log. Returns the measured
    figures (with the times and "report": the path written)."""
    root = Path(root).resolve()
    work = root / "build" / "block"
    report_path = Path(report_path) if report_path is not None else work / "block.md"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    clock = Clock()
    views, notes = snapshot_views(root, work)
    clock.lap("views")
    block = design.build(work / "map")
    netlist = design.write(block, work)
    clock.lap("generate")
    pr = pnr.place_and_route(views, netlist, root / SDC, design.TOP, work, params)
    clock.lap("openroad")
    gds = merge.merge(work / f"{design.TOP}.def", [views.tech_lef, views.hd_lef, views.our_lef],
                      [views.hd_gds, *views.our_gds], design.TOP, work / "merged" / f"{design.TOP}.gds")
    clock.lap("merge")
    powered = work / f"{design.TOP}.pwr.v"
    so = signoff.sign_off(gds, powered, [views.hd_spice, views.our_spice], design.TOP, work / "signoff")
    clock.lap("signoff")
    timing = signoff.sta(views, work / f"{design.TOP}.routed.v", work / f"{design.TOP}.spef", root / SDC,
                         design.TOP, work / "sta")
    clock.lap("sta")
    cells = instance_cells((work / f"{design.TOP}.routed.v").read_text())
    ours = {c: n for c, n in cells.items() if c.startswith(catalogue.LIBRARY)}
    figures = {
        "ours_by_cell": {c.name: ours.get(c.name, 0) for c in catalogue.cells()},
        "ours_instances": sum(ours.values()), "ours_distinct": len(ours), "library_cells": len(catalogue.cells()),
        "missing_cells": missing_cells(cells), "hd": hd_groups(cells),
        "core_um": pr.core_um, "die_um": pr.die_um, "core_area_um2": round(pr.core_um[0] * pr.core_um[1], 1),
        "utilization_pct": pr.utilization, "wire_length_um": pr.wire_length_um,
        "routing_drc": pr.drv, "routing_drc_report": drt_violations(work / "drt.rpt"),
        "magic_drc": so.magic_drc.count, "magic_drc_rules": dict(so.magic_drc.rules),
        "klayout_items": sum(so.klayout.values()), "klayout_rules": dict(so.klayout),
        "lvs": so.lvs.summary, "signoff_clean": so.clean,
        "worst_setup_ns": timing.worst_setup_ns, "worst_hold_ns": timing.worst_hold_ns,
        "worst_window_ns": timing.worst_window_ns, "window_pins": timing.window_pins,
        "unannotated_drivers": timing.unannotated, "partly_annotated_drivers": timing.partly_annotated,
        "untimed_cells": [c for c in timing.untimed_cells
                                                                       if c.startswith(catalogue.LIBRARY)],
        "our_liberty": views.our_lib is not None, "tap_distance_um": pr.tap_distance_um,
        "notes": notes, "threads": params.threads, "cpus": len(os.sched_getaffinity(0)),
        "openroad_steps": pr.steps, "signoff_steps": so.seconds, "seconds": clock.seconds,
        "total_s": round(sum(clock.seconds.values()), 1),
    }
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(figures))
    figures["report"] = str(report_path)
    log_times(figures, root / "build")
    return figures


def log_times(f: dict, build: Path) -> None:
    """The run times, kept out of the report: printed and appended to build/logs/block.log."""
    runlog.note("block", f"wall {f['total_s']} s (OpenROAD on {f['threads']} threads, {f['cpus']} cores available); "
                "steps: " + ", ".join(f"{k} {v} s" for k, v in f["seconds"].items()) + "; OpenROAD steps: "
                + ", ".join(f"{k} {v} s" for k, v in f["openroad_steps"].items()) + "; sign-off steps: "
                + ", ".join(f"{k} {v} s" for k, v in f["signoff_steps"].items()), build)


# ------------------------------------------------------------------ report

def report(f: dict) -> str:
    hd = f["hd"]
    yes = lambda ok: "pass" if ok else "FAIL"   # noqa: E731
    lines = [
        "# Block: every entwine_sabl cell placed and routed beside hd cells",
        "",
        "Written by `python -m entwine.block` (entwine.block.run.run_block); every figure measured in this run.",
        "The block (entwine.block.design): hd registers and logic around a SABL region holding the DES",
        "last-round fragment C = S1(R ^ K) ^ L (K = 46, S1 mapped onto SABL gates by entwine.block.mapper)",
        "and chains through every remaining cell and drive; entry cells in, exit cells out, SABL clocks",
        "from our clkbuf_4/_8 fed by the inverted hd clock.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| our instances (distinct cells / library) | {f['ours_instances']} ({f['ours_distinct']} / {f['library_cells']}) |",
        f"| our instances by cell (function: drive x count) | {by_function(f['ours_by_cell'])} |",
        f"| library cells missing from the routed netlist | {', '.join(f['missing_cells']) or 'none'} |",
        f"| hd instances: logic, registers, clock / taps / decap and fill | {hd['logic']} / {hd['taps']} / {hd['fill']} |",
        f"| core (um) | {f['core_um'][0]} x {f['core_um'][1]} = {f['core_area_um2']} um2 |",
        f"| utilisation (placed cells over core, before fill) | {f['utilization_pct']} % |",
        f"| tap distance (OpenROAD -distance; taps every 2x in a row) | {f['tap_distance_um']} um |",
        f"| routed wire length | {f['wire_length_um']} um |",
        f"| detailed-routing DRC violations | {f['routing_drc']} |",
        f"| Magic drc(full) on the merged GDS | {f['magic_drc']} {f['magic_drc_rules'] or ''} |",
        f"| KLayout deck (feol, beol, offgrid) | {f['klayout_items']} items {f['klayout_rules'] or ''} |",
        f"| netgen LVS, extraction vs powered routed netlist | {f['lvs']} |",
        f"| sign-off | {yes(f['signoff_clean'])} |",
        f"| worst setup / hold slack (OpenSTA, OpenRCX parasitics, tt) | {fmt_ns(f['worst_setup_ns'])} / {fmt_ns(f['worst_hold_ns'])} |",
        f"| worst evaluation-window slack (setup_falling of {f['window_pins']} SABL rails to their own CLK fall, tt) "
        f"| {fmt_ns(f['worst_window_ns'])} |",
        f"| our Liberty read | {'yes' if f['our_liberty'] else 'no: our cells are black boxes, only hd-to-hd paths are timed'} |",
        f"| drivers without parasitics | {f['unannotated_drivers']} |",
        f"| drivers with only part of their parasitics | {f['partly_annotated_drivers']} |",
    ]
    if f["notes"]:
        lines += ["", "## Notes", ""] + [f"- {n}" for n in f["notes"]]
    return "\n".join(lines) + "\n"


def by_function(counts: dict) -> str:
    """'and2 1x16 2x7 4x1; ...' from {cell name: count}, in catalogue order."""
    groups: dict = {}
    for c in catalogue.cells():
        groups.setdefault(c.function.name, []).append(f"{c.drive}x{counts.get(c.name, 0)}")
    return "; ".join(f"{fn} {' '.join(v)}" for fn, v in groups.items())


def fmt_ns(v) -> str:
    return "no timed path" if v is None else f"{v:.3f} ns"
