"""The per-cell pipeline and the library build:
expression -> schematic -> layout (.mag) -> Magic (DRC, extract, GDS) -> checks (LVS, logic)
-> KLayout deck on every array in one run -> summary table (reports/cells.md)."""
from __future__ import annotations

import concurrent.futures
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arrays, catalogue, cores, magic, runlog, schematic, spice, tech
from .checks import balance, klayout_drc, logic, lvs, router_access
from .layout import cell as layout_cell
from .layout import dense_cell, sat_cell
from .layout import geometry

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


@dataclass
class Dirs:
    root: Path

    def __post_init__(self):
        for d in (self.mag, self.gds, self.lef, self.spice, self.schematic, self.ext, self.sim):
            d.mkdir(parents=True, exist_ok=True)

    @property
    def mag(self):
        return self.root / "mag"

    @property
    def gds(self):
        return self.root / "gds"

    @property
    def lef(self):
        return self.root / "lef"

    @property
    def spice(self):
        return self.root / "spice"

    @property
    def schematic(self):
        return self.root / "schematic"

    @property
    def ext(self):
        return self.root / "ext"

    @property
    def sim(self):
        return self.root / "sim"


@dataclass
class CellResult:
    name: str
    sites: int = 0
    area_um2: float = 0.0
    devices: int = 0
    magic_drc: dict = field(default_factory=dict)   # array name -> error count
    klayout: dict = field(default_factory=dict)     # array name -> item count
    lvs: str = "not run"
    logic: dict = field(default_factory=dict)       # corner -> list of failures
    balance: dict = field(default_factory=dict)     # "SQ/SQB", "Q/Q_b" -> worst extracted ratio
    balance_fails: list = field(default_factory=list)
    seconds: float = 0.0
    error: str = ""

    @property
    def ok(self) -> bool:
        return bool(not self.error and self.magic_drc and all(v == 0 for v in self.magic_drc.values())
                    and self.klayout and all(v == 0 for v in self.klayout.values()) and self.lvs == "match"
                    and self.logic and all(not v for v in self.logic.values()) and not self.balance_fails)


def log(msg: str):
    print(msg, flush=True)


def write_schematic(cell: catalogue.Cell, dirs: Dirs, style: str = "full") -> Path:
    path = dirs.schematic / f"{cell.name}.spice"
    path.write_text(schematic.spice(schematic.circuit(cell, style)))
    return path


BALANCE_TRIES = 16   # routable placements extracted, narrowest first, until one is balanced


GENERATORS = {"slot": layout_cell, "dense": dense_cell, "sat": sat_cell}   # each: layouts(circuit), build(circuit, choice)


def generator(cell: catalogue.Cell):
    """The layout generator the catalogue names for the cell."""
    return GENERATORS[cell.placer]


def choice_file(cell: catalogue.Cell, root: Path) -> Path:
    return Dirs(root).mag / f"{cell.name}.placement"


def recorded_choice(cell: catalogue.Cell, root: Path = BUILD) -> int:
    """Which routable placement the build drew for the cell (choose_layout); 0 when none is recorded."""
    f = choice_file(cell, root)
    return int(f.read_text()) if f.exists() else 0


def built_layout(cell: catalogue.Cell, root: Path = BUILD) -> geometry.Layout:
    """The layout the build wrote for the cell (its recorded placement)."""
    return generator(cell).build(schematic.circuit(cell), recorded_choice(cell, root))


def write_layout(cell: catalogue.Cell, dirs: Dirs, lay: geometry.Layout | None = None) -> geometry.Layout:
    """The cell's .mag and its arrays: `lay`, or the placement the build recorded."""
    lay = lay or built_layout(cell, dirs.root)
    (dirs.mag / f"{cell.name}.mag").write_text(geometry.mag_text(lay))
    for name, text in arrays.arrays_for(cell.name, lay.width).items():
        (dirs.mag / f"{name}.mag").write_text(text)
    return lay


def choose_layout(cell: catalogue.Cell, circ: schematic.Circuit, dirs: Dirs):
    """The narrowest routable placement whose extraction passes the balance check (dual-rail
    clocked cells; other kinds take the first). Each try is drawn and extracted by Magic; the
    choice is recorded beside the .mag so every later reader draws the same layout. When none of
    BALANCE_TRIES is balanced, the most balanced is kept and the balance check fails it.
    Returns (layout, lvs netlist, pex netlist, balance, balance failures)."""
    tries = []   # (k, layout, balance, failures)
    for k, lay in enumerate(generator(cell).layouts(circ)):
        (dirs.mag / f"{cell.name}.mag").write_text(geometry.mag_text(lay))
        lvs_net, pex_net = magic.extract(cell.name, dirs.mag, dirs.ext, dirs.spice)
        bal, fails = balance.check(pex_net) if cell.kind in ("sabl", "entry") else ({}, [])
        tries.append((k, lay, bal, fails))
        if not fails or len(tries) >= BALANCE_TRIES:
            break
    k, lay, bal, fails = min(tries, key=lambda t: (bool(t[3]), max(t[2].values(), default=1.0), t[0]))
    # what build() takes: the k-th routable slot placement, or the dense placement's own index
    choice_file(cell, dirs.root).write_text(f"{lay.report.get('choice', k)}\n")
    write_layout(cell, dirs, lay)
    if k != tries[-1][0]:   # the netlists on disk are the last try's
        lvs_net, pex_net = magic.extract(cell.name, dirs.mag, dirs.ext, dirs.spice)
    return lay, lvs_net, pex_net, bal, fails


def build_cell(name: str, root: Path, corners=("tt", "ss")) -> CellResult:
    """Everything for one cell except the batched KLayout run."""
    t0 = time.time()
    cell = catalogue.cell(name)
    res = CellResult(cell.name)
    dirs = Dirs(root)
    try:
        sch = write_schematic(cell, dirs)
        circ = schematic.circuit(cell)
        res.devices = len(circ.devices)
        lay, lvs_net, pex_net, bal, bal_fails = choose_layout(cell, circ, dirs)
        tpl = tech.template()
        res.sites = lay.width // tpl.site_w
        res.area_um2 = round(tech.um(lay.width) * tech.um(lay.height), 4)
        log(f"[{cell.name}] layout {res.sites} sites, {res.devices} devices")
        for arr in arrays.arrays_for(cell.name, lay.width):
            res.magic_drc[arr] = magic.drc(arr, dirs.mag).count
            magic.write_gds(arr, dirs.mag, dirs.gds)
        magic.write_gds(cell.name, dirs.mag, dirs.gds)
        lef = magic.write_lef(cell.name, dirs.mag, dirs.lef)
        if cell.placer == "sat":   # the solver generator's cells must leave the block router room
            fails = router_access.check(lef, cell.name).failures()
            if fails:
                raise RuntimeError(f"router access: {'; '.join(fails)}")
        log(f"[{cell.name}] magic drc(full) {res.magic_drc}")
        r = lvs.run_lvs(lvs_net, sch, cell.name, dirs.spice)
        res.lvs = r.summary
        log(f"[{cell.name}] lvs {r.summary}")
        if cell.kind in ("sabl", "entry"):   # the dual-rail outputs must be balanced
            res.balance, res.balance_fails = bal, bal_fails
            log(f"[{cell.name}] balance {res.balance} {res.balance_fails or 'ok'}")
        for corner in corners:
            # a run folder of the cell's own: each ngspice reads the .spiceinit of its folder
            res.logic[corner] = logic.check(cell, pex_net, spice.CORNERS[corner], dirs.sim / cell.name)
            log(f"[{cell.name}] logic {corner}: {'ok' if not res.logic[corner] else res.logic[corner][:2]}")
    except Exception as e:  # one cell's failure is reported, the others go on
        res.error = f"{type(e).__name__}: {e}"
        log(f"[{cell.name}] FAILED {res.error}")
    res.seconds = round(time.time() - t0, 1)
    return res


def klayout_all(results: list[CellResult], dirs: Dirs) -> None:
    """One KLayout run over every array (the deck's start-up dominates a single cell)."""
    arr_names = [a for r in results if not r.error for a in r.magic_drc]
    if not arr_names:
        return
    top = "entwine_all_arrays"
    h = tech.template().height
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1"]
    for k, a in enumerate(arr_names):
        lines += [f"use {a} a{k}", "timestamp 0", f"transform 1 0 0 0 1 {k * 4 * h}", f"box 0 0 1 1"]
    lines.append("<< end >>")
    (dirs.mag / f"{top}.mag").write_text("\n".join(lines) + "\n")
    gds = magic.write_gds(top, dirs.mag, dirs.gds)
    counts = klayout_drc.run_deck_by_band(gds, top, dirs.gds, band=4 * h, names=arr_names)
    for r in results:
        for a in r.magic_drc:
            r.klayout[a] = sum(counts.get(a, {}).values())
            if counts.get(a):
                log(f"[{r.name}] klayout {a}: {dict(counts[a])}")
    stray = {k: dict(v) for k, v in counts.items() if k.startswith("unattributed") and v}
    if stray:  # e.g. a fault inside a kit neighbour: reported, and charged to every cell
        log(f"[all] klayout items outside our cells: {stray}")
        for r in results:
            for a in r.klayout:
                r.klayout[a] += sum(sum(v.values()) for v in stray.values())


def peer_ratio(r: CellResult) -> str:
    """Our width over the hd peer's (same height): e.g. '5.6 (and2_1)'."""
    if not r.sites:
        return "-"
    peer = catalogue.cell(r.name).hd_peer
    peer_sites = arrays.kit_width(peer) // tech.template().site_w
    return f"{r.sites / peer_sites:.1f} ({peer.split('__')[1]})"


def bal(r: CellResult) -> str:
    if not r.balance and not r.balance_fails:
        return "-"
    text = ", ".join(f"{v:.3f}" for v in r.balance.values())
    return f"FAIL {text}" if r.balance_fails else text


# reports/cells.md's columns, named once: summary() writes them and the brief's evidence (entwine/brief.py)
# reads them. A cell passes every check when each PASSING column holds its value and the balance is no FAIL.
CELL_COLUMN, BALANCE_COLUMN = "cell", "balance SQ/SQB, Q/Q_b"
PASSING = {"Magic DRC": "0", "KLayout DRC": "0", "LVS": "match", "logic tt": "pass", "logic ss": "pass"}
COLUMNS = (CELL_COLUMN, "sites", "area um2", "x hd peer", "devices", *PASSING, BALANCE_COLUMN)


def row_fails(row: dict) -> list[str]:
    """What a reports/cells.md row shows failing (or missing): [] when the cell passes every check."""
    fails = [f"{col} {row.get(col, 'missing')}" for col, want in PASSING.items() if row.get(col) != want]
    if BALANCE_COLUMN not in row or row[BALANCE_COLUMN].startswith("FAIL"):
        fails.append(f"balance {row.get(BALANCE_COLUMN, 'missing')}")
    return fails


def summary(results: list[CellResult]) -> str:
    """The table of reports/cells.md. It carries no run time (the issue "CI that shows what is not yet met"):
    build_library logs the
    per-cell seconds and the wall time to build/logs/cells.log."""
    rows = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for r in results:
        def n(d):
            return "-" if not d else str(sum(d.values()))

        def lg(c):
            return "-" if c not in r.logic else ("pass" if not r.logic[c] else f"FAIL {len(r.logic[c])}")
        rows.append(f"| {r.name} | {r.sites} | {r.area_um2} | {peer_ratio(r)} | {r.devices} | {n(r.magic_drc)} | "
                    f"{n(r.klayout)} | {r.lvs if not r.error else 'error'} | {lg('tt')} | {lg('ss')} | "
                    f"{bal(r)} |")
    rows.append("")
    rows.append(f"{sum(r.ok for r in results)}/{len(results)} cells pass every check.")
    for r in results:
        if r.error:
            rows.append(f"- {r.name}: {r.error}")
    return "\n".join(rows) + "\n"


def build_library(names: list[str] | None = None, root: Path = BUILD, jobs: int | None = None) -> list[CellResult]:
    t0 = time.time()
    names = names or [c.name for c in catalogue.cells()]
    for n in names:
        catalogue.cell(n)  # unknown names fail before any work
    tech.pdk_root()
    for tool in ("magic", "netgen", "ngspice", "klayout"):
        magic.require(tool)
    dirs = Dirs(root)
    jobs = cores.jobs(jobs, len(names))
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(build_cell, names, [root] * len(names)))
    log("[all] KLayout deck on every array")
    klayout_all(results, dirs)
    wall = time.time() - t0
    for r in results:   # a cell's failure goes to the log too: a test's captured output is dropped
        runlog.note("cells", f"{r.name}: {r.seconds} s" + (f"; FAILED {r.error}" if r.error else ""), root)
    runlog.note("cells", f"{len(results)} cells, wall {wall:.0f} s on {cores.described(jobs)}", root)
    return results, wall
