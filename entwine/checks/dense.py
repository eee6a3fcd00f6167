"""reports/dense.md: the dense placer and router (issue 43) on its proof cells and its test cells, beside
the slot placer that builds the library. `python -m entwine.checks.dense` (after `make`, which
records the slot layouts' placements) measures every figure of it in the run.

Proof cells: and2_1, xor2_1 and mux2_1 as the catalogue defines them, and maj3_1 with every DPDN
node precharged and every DPDN switch and foot finger doubled (a test cell of the generator, not a
library cell). Test cells: the static exit and clock-buffer cells, whose networks are small.
"""
from __future__ import annotations

import concurrent.futures
import sys
from dataclasses import replace
from pathlib import Path

from .. import arrays, catalogue, cores, flow, magic, schematic, tech
from ..layout import cell as slot_cell
from ..layout import dense_cell, dense_place, geometry
from ..layout.route import RouteError
from ..schematic import Circuit
from . import balance, lvs

REPORT = flow.ROOT / "reports" / "dense.md"
PROOF = ("and2_1", "xor2_1", "mux2_1")
DOUBLED = "maj3dbl_1"                 # maj3_1, every DPDN node precharged, switches and foot doubled
STATIC = ("exit_1", "clkbuf_4", "clkbuf_8")
ROUTE_TRIES = 6                       # dense placements routed per cell, narrowest first


def doubled_maj3() -> tuple[catalogue.Cell, Circuit]:
    """maj3_1 with every DPDN node precharged (a function name outside catalogue.WITHOUT_NODE_PRECHARGE)
    and every DPDN switch and foot finger doubled (a parallel twin of each)."""
    fn = replace(next(f for f in catalogue.FUNCTIONS if f.name == "maj3"), name="maj3dbl")
    sizes = catalogue.DRIVE_SIZES[1]
    cell = catalogue.Cell(fn, 1, replace(sizes, foot_fingers=2 * sizes.foot_fingers))
    circ = schematic.circuit(cell)
    twins = [replace(d, name=f"{d.name}t") for d in circ.devices if d.name.startswith("dpdn")]
    return cell, replace(circ, devices=circ.devices + twins)


def subject(name: str) -> tuple[catalogue.Cell, Circuit]:
    if name == DOUBLED:
        return doubled_maj3()
    cell = catalogue.cell(name)
    return cell, schematic.circuit(cell)


def peer_sites(cell: catalogue.Cell) -> int:
    return arrays.kit_width(cell.hd_peer) // tech.template().site_w


def slot_sites(name: str) -> str:
    """The library's layout of the cell (its recorded placement), or why there is none."""
    if name == DOUBLED:
        _, circ = doubled_maj3()
        try:
            return str(next(slot_cell.layouts(circ, keep=8)).width // tech.template().site_w)
        except (RouteError, ValueError) as e:   # ValueError: the slot placer's subset search refuses it
            return f"none ({e})"
    return str(flow.built_layout(catalogue.cell(name)).width // tech.template().site_w)


def route_one(args) -> tuple:
    """(index, sites, report or error) of one dense placement."""
    name, k = args
    _, circ = subject(name)
    pl = dense_place.place(circ.devices, circ.pins)[k]
    try:
        lay = dense_cell.draw(circ, pl, tech.template())
        return k, pl.sites, lay.report
    except RouteError as e:
        return k, pl.sites, str(e)


def routes(names, jobs: int) -> dict:
    """name -> [(index, sites, report or error)] for the first ROUTE_TRIES placements."""
    work = []
    for name in names:
        _, circ = subject(name)
        n = len(dense_place.place(circ.devices, circ.pins))
        work += [(name, k) for k in range(min(n, ROUTE_TRIES))]
    out: dict = {name: [] for name in names}
    with concurrent.futures.ProcessPoolExecutor(jobs) as ex:
        for (name, _), got in zip(work, ex.map(route_one, work)):
            out[name].append(got)
    return out


def checked(name: str, k: int, root: Path) -> dict:
    """Magic drc(full) of the cell between taps and in its array, LVS against the expression's
    schematic and the extracted balance (SQ/SQB, Q/Q_b; clocked cells), on the k-th dense placement."""
    cell, circ = subject(name)
    dirs = flow.Dirs(root)
    sch = dirs.schematic / f"{circ.name}.spice"
    sch.write_text(schematic.spice(circ))
    pl = dense_place.place(circ.devices, circ.pins)[k]
    lay = dense_cell.draw(circ, pl, tech.template())
    (dirs.mag / f"{circ.name}.mag").write_text(geometry.mag_text(lay))
    drc = {}
    for arr, text in arrays.arrays_for(circ.name, lay.width).items():
        (dirs.mag / f"{arr}.mag").write_text(text)
        drc[arr.rsplit("__", 1)[1]] = magic.drc(arr, dirs.mag).count
    lvs_net, pex_net = magic.extract(circ.name, dirs.mag, dirs.ext, dirs.spice)
    bal = balance.check(pex_net)[0] if cell.kind in ("sabl", "entry") else {}
    return {"drc": drc, "lvs": lvs.run_lvs(lvs_net, sch, circ.name, dirs.spice).summary,
            "balance": ", ".join(f"{k} {v:.3f}" for k, v in sorted(bal.items())) or "-"}


def placement_rows(names) -> list[str]:
    rows = []
    for name in names:
        cell, circ = subject(name)
        pls = dense_place.place(circ.devices, circ.pins)
        best = pls[0]
        occ = dense_place.occupancy(best)
        rows.append(f"| {name} | {slot_sites(name)} | {best.sites} | {best.sites / peer_sites(cell):.1f} "
                    f"({cell.hd_peer.split('__')[1]}) | {dense_place.density(best)} | {occ['n']}/{occ['of']} | "
                    f"{occ['p']}/{occ['of']} | {len(pls)} |")
    return rows


def route_rows(found: dict, names) -> list[str]:
    rows = []
    for name in names:
        for k, sites, got in found[name]:
            if isinstance(got, dict):
                what = (f"routed: li1 {got['li1_tracks']} horizontal levels, met1 {got['met1_tracks']} of "
                        f"{got['met1_tracks_of']} tracks, met2 {got['met2']} wire steps")
            else:
                what = f"refused: {got}"
            rows.append(f"| {name} | {k} | {sites} | {what} |")
    return rows


def text(jobs: int, root: Path) -> str:
    names = [*PROOF, DOUBLED, *STATIC]
    found = routes(names, jobs)
    lines = ["# Dense placer and router (issue 43)", "",
             "Written by `python -m entwine.checks.dense` after `make`; every figure measured in this run.",
             "The library is still built by the slot placer (entwine/layout/place.py and route.py): no catalogue",
             "cell is drawn by the dense generator yet. The doubled maj3_1 (`maj3dbl_1`) is a test cell of the",
             "generator: every DPDN node precharged, every DPDN switch and foot finger doubled.", "",
             "## Placement (entwine/layout/dense_place.py)", "",
             "Narrowest legal dense placement; density: most signal nets spanning one position; occupancy: gates",
             "in the row against the gates a row of that width holds at the contacted pitch.", "",
             "| cell | slot placer sites | dense sites | x hd peer | density | n row | p row | placements |",
             "|---|---|---|---|---|---|---|---|", *placement_rows(names), "",
             f"## Routing (entwine/layout/dense_route.py), the first {ROUTE_TRIES} placements of each cell", "",
             "| cell | placement | sites | result |", "|---|---|---|---|", *route_rows(found, names), "",
             "## Magic DRC, LVS and balance of the first placement that routes", "",
             "The KLayout deck is not run here (tests/test_dense.py runs it on exit_1 and clkbuf_4); balance: "
             "extracted capacitance ratios (entwine.checks.balance), the library's limit 1.10.", "",
             "| cell | placement | sites | Magic drc(full) between taps, in the array | LVS | balance |",
             "|---|---|---|---|---|---|"]
    for name in names:
        ok = [(k, sites) for k, sites, got in found[name] if isinstance(got, dict)]
        if not ok:
            lines.append(f"| {name} | - | - | not drawn: no placement of the {ROUTE_TRIES} routed | - | - |")
            continue
        k, sites = ok[0]
        res = checked(name, k, root)
        lines.append(f"| {name} | {k} | {sites} | {res['drc'].get('tapped', '-')}, {res['drc'].get('array', '-')} "
                     f"| {res['lvs']} | {res['balance']} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    jobs = cores.jobs()
    REPORT.write_text(text(jobs, flow.BUILD / "dense"))
    print(f"wrote {REPORT.relative_to(flow.ROOT)} ({cores.described(jobs)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
