"""reports/dense.md: the dense placer and router (the issue "Dense cells with room to route") on its proof
cells and its test cells, beside
the slot placer. `python -m entwine.checks.dense` (after `make`, which records each cell's placement)
measures every figure of it in the run.

Proof cells: and2_1, xor2_1 and mux2_1, which the library now takes from the dense generator
(catalogue.DENSE), and maj3_1 with every DPDN node precharged and every DPDN switch and foot finger
doubled (a test cell of the generator, not a library cell). Test cells: the static exit and
clock-buffer cells, whose networks are small (the library still draws them with the slot placer).
"""
from __future__ import annotations

import concurrent.futures
import sys
from dataclasses import replace
from pathlib import Path

from .. import arrays, catalogue, cores, flow, magic, schematic, spice, tech
from ..layout import cell as slot_cell
from ..layout import dense_cell, dense_place, geometry
from ..layout.route import RouteError
from ..schematic import Circuit
from . import balance, logic, lvs, spread, spread_bounds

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
    """The slot placer's layout of the cell: the library's (its recorded placement) where the library
    draws it so; else the slot placer's narrowest routable placement, or why there is none."""
    cell, circ = subject(name)
    if name != DOUBLED and cell.placer == "slot":
        return str(flow.built_layout(cell).width // tech.template().site_w)
    try:
        return str(next(slot_cell.layouts(circ, keep=8)).width // tech.template().site_w)
    except (RouteError, ValueError) as e:   # ValueError: the slot placer's subset search refuses it
        return f"none ({e})"


def route_one(args) -> tuple:
    """(index, sites, report or error, layout or None) of one dense placement."""
    name, k = args
    _, circ = subject(name)
    pl = dense_place.place(circ.devices, circ.pins)[k]
    try:
        lay = dense_cell.draw(circ, pl, tech.template())
        return k, pl.sites, lay.report, lay
    except RouteError as e:
        return k, pl.sites, str(e), None


def routes(names, jobs: int) -> dict:
    """name -> [(index, sites, report or error, layout or None)] for the first ROUTE_TRIES placements."""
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


def checked(args) -> dict:
    """(name, placement, layout, folder): Magic drc(full) of the drawn cell between taps and in its
    array, LVS against the expression's schematic, the extracted balance and sense-node wiring (SQ,
    SQB; clocked cells) and the logic check at tt and ss, in a folder of its own."""
    name, k, lay, root = args
    cell, circ = subject(name)
    dirs = flow.Dirs(root)
    sch = dirs.schematic / f"{circ.name}.spice"
    sch.write_text(schematic.spice(circ))
    (dirs.mag / f"{circ.name}.mag").write_text(geometry.mag_text(lay))
    drc = {}
    for arr, text in arrays.arrays_for(circ.name, lay.width).items():
        (dirs.mag / f"{arr}.mag").write_text(text)
        drc[arr.rsplit("__", 1)[1]] = magic.drc(arr, dirs.mag).count
    lvs_net, pex_net = magic.extract(circ.name, dirs.mag, dirs.ext, dirs.spice)
    bal, wiring = {}, "-"
    if cell.kind in ("sabl", "entry"):
        bal = balance.check(pex_net)[0]
        loads = balance.node_loads(pex_net, ["SQ", "SQB"])
        wiring = f"{loads['SQ'].wiring_ff:.2f} / {loads['SQB'].wiring_ff:.2f}"
    result = {"k": k, "drc": drc, "lvs": lvs.run_lvs(lvs_net, sch, circ.name, dirs.spice).summary,
              "balance": ", ".join(f"{p} {v:.3f}" for p, v in sorted(bal.items())) or "-", "wiring": wiring}
    for corner in ("tt", "ss"):
        fails = logic.check(cell, pex_net, spice.CORNERS[corner], root / f"logic_{corner}")
        result[corner] = "pass" if not fails else f"{len(fails)} failing: {fails[0]}"
    result["spread"] = spread_figures(cell, pex_net, root / "spread")
    return result


def spread_figures(cell: catalogue.Cell, pex_net: Path, work: Path) -> str:
    """Charge spread of a library cell's layout in both arrival styles against the cell's bound
    (entwine.checks.spread, as `make` runs it: driven by the build's extracted buf_1); '-' for a cell
    without a bound (the test cells)."""
    out = []
    for style in spread.STYLES:
        limit = spread_bounds.bound(cell.name, style)
        if limit is None:
            return "-"
        work.mkdir(parents=True, exist_ok=True)
        run = spread.measure_sabl(cell, pex_net, flow.BUILD / "spice" / f"{spread.DRIVER}.pex.spice", work, style)
        verdict = "pass" if run.spread.spread < limit and not run.logic_fails else "FAIL"
        out.append(f"{style} {run.spread.spread:.3%} (bound {limit:.3%}) {verdict}")
    return "; ".join(out)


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
        for k, sites, got, _ in found[name]:
            if isinstance(got, dict):
                what = (f"routed: li1 {got['li1_tracks']} horizontal levels, met1 {got['met1_tracks']} of "
                        f"{got['met1_tracks_of']} tracks, met2 {got['met2']} wire steps")
            else:
                what = f"refused: {got}"
            rows.append(f"| {name} | {k} | {sites} | {what} |")
    return rows


def library_rows() -> list[str]:
    """The proof cells as the library builds them: the dense placement the flow chose (the first
    balanced one, flow.choose_layout) and its figures."""
    rows = []
    for name in [n for n in PROOF if catalogue.cell(n).placer == "dense"]:
        cell = catalogue.cell(name)
        lay = flow.built_layout(cell)
        sites = lay.width // tech.template().site_w
        rows.append(f"| {name} | {lay.report['choice']} | {sites} | {sites / peer_sites(cell):.1f} | "
                    f"{lay.report['li1_tracks']} | {lay.report['met1_tracks']} of {lay.report['met1_tracks_of']} | "
                    f"{lay.report['met2']} |")
    return rows


def library_section() -> list[str]:
    rows = library_rows()
    if not rows:
        return ["None: catalogue.DENSE is empty, the library draws every cell with the slot placer; why each "
                "proof cell stays there is in the last table."]
    return ["The placement `make` drew (flow.choose_layout: the first that routes and passes the balance check;",
            "Magic DRC, the KLayout deck, LVS, logic and balance of it in reports/cells.md).", "",
            "| cell | placement | sites | x hd peer | li1 horizontal levels | met1 tracks | met2 wire steps |",
            "|---|---|---|---|---|---|---|", *rows]


def text(jobs: int, root: Path) -> str:
    names = [*PROOF, DOUBLED, *STATIC]
    found = routes(names, jobs)
    lines = ['# Dense placer and router (the issue "Dense cells with room to route")', "",
             "Written by `python -m entwine.checks.dense` after `make`; every figure measured in this run.",
             f"The library takes {', '.join(catalogue.DENSE) or 'no cell'} from the dense generator (catalogue.DENSE);",
             "every other cell from the slot placer (entwine/layout/place.py and route.py). The doubled maj3_1",
             "(`maj3dbl_1`) is a test cell of the generator: every DPDN node precharged, every DPDN switch and",
             "foot finger doubled. Slot placer sites: the library's layout where the slot placer draws the cell,",
             "else the slot placer's narrowest routable placement, drawn here (for the cells the library took",
             "from it until this change, the layout it drew).", "",
             "## Placement (entwine/layout/dense_place.py)", "",
             "Narrowest legal dense placement; density: most signal nets spanning one position; occupancy: gates",
             "in the row against the gates a row of that width holds at the contacted pitch.", "",
             "| cell | slot placer sites | dense sites | x hd peer | density | n row | p row | placements |",
             "|---|---|---|---|---|---|---|---|", *placement_rows(names), "",
             "## The library's proof cells", "", *library_section(), "",
             f"## Routing (entwine/layout/dense_route.py), the first {ROUTE_TRIES} placements of each cell", "",
             "| cell | placement | sites | result |", "|---|---|---|---|", *route_rows(found, names), "",
             "## Checks of the routed placements the library does not take", "",
             "Each proof cell the library still draws with the slot placer: every placement of the first "
             f"{ROUTE_TRIES} that routed; the doubled maj3_1 and the test cells: the first that routed. The KLayout "
             "deck is not run here (tests/test_dense.py runs it on exit_1 and clkbuf_4); balance: extracted "
             "capacitance ratios (entwine.checks.balance, limit 1.10); sense-node wiring: SQ's and SQB's extracted "
             "wiring capacitance (fF); logic: entwine.checks.logic at tt and ss, as the build runs it; charge "
             "spread: entwine.checks.spread at tt in both arrival styles against the cell's bound "
             "(checks/spread_bounds.py), as `make` runs it.", "",
             "| cell | placement | sites | Magic drc(full) between taps, in the array | LVS | balance | "
             "sense-node wiring (fF) | logic tt | logic ss | charge spread, tt |", "|---|---|---|---|---|---|---|---|---|---|"]
    work = []
    for name in [n for n in PROOF if catalogue.cell(n).placer != "dense"] + [DOUBLED, *STATIC]:
        ok = [(k, lay) for k, sites, got, lay in found[name] if lay is not None]
        if not ok:
            lines.append(f"| {name} | - | - | not drawn: none of the first {ROUTE_TRIES} placements routed | - | - "
                         f"| - | - | - | - |")
            continue
        for k, lay in (ok if name in PROOF else ok[:1]):
            work.append((name, k, lay, root / f"{name}_{k}"))
    with concurrent.futures.ProcessPoolExecutor(jobs) as ex:
        for (name, k, lay, _), res in zip(work, ex.map(checked, work)):
            sites = lay.width // tech.template().site_w
            lines.append(f"| {name} | {k} | {sites} | {res['drc'].get('tapped', '-')}, {res['drc'].get('array', '-')} "
                         f"| {res['lvs']} | {res['balance']} | {res['wiring']} | {res['tt']} | {res['ss']} | {res['spread']} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    jobs = cores.jobs()
    REPORT.write_text(text(jobs, flow.BUILD / "dense"))
    print(f"wrote {REPORT.relative_to(flow.ROOT)} ({cores.described(jobs)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
