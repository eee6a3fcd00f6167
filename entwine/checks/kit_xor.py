"""KLayout XOR of every built cell against every cell of the kit's sky130_fd_sc_hd GDS, on diffusion,
poly, li1 and met1: no cell of ours may equal a kit cell (The customer's requirements rule out copies or renamed
kit cells in their "Out of scope"). Reports the closest kit cell per cell, so a near-copy would show as a small
score too.

Both cells are aligned at the lower-left corner of their placement boundary. Score = summed XOR
area / summed union area over the four layers: 0 is identical, 1 shares nothing.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import catalogue, cores, runlog, tech
from ..readerror import ReadError, read_with, reading

COMPARED_LAYERS = ("diff.drawing", "poly.drawing", "li1.drawing", "met1.drawing")

# Placement boundary, first found wins: ours carry prBoundary (Magic writes 235/4); the kit GDS
# carries its boundary on 236/0 instead (the toolchain record "SKY130 sky130_fd_sc_hd tool recipes (probed on
# this machine)", section "1. Magic units, layers, DRC"). Without either, the cell bbox, which nwell and
# implants overhang, so it would misalign cells by their overhang.
BOUNDARY_LAYERS = ("prBoundary.boundary", "boundary - 236/0")

# Regions hold integer database units and both GDS use 1 nm, with every edge on the 5 nm grid, so
# a faithful copy has an XOR area of exactly 0; the one float step is the division into a score.
# The epsilon only absorbs that division, it does not forgive any geometry.
EQUAL_EPSILON = 1e-9


@dataclass(frozen=True)
class Shapes:
    """One cell's compared layers, flattened and merged, moved so its boundary starts at (0, 0)."""
    name: str
    regions: tuple      # db.Region per COMPARED_LAYERS entry
    areas: tuple        # their areas in dbu^2, precomputed once


@dataclass(frozen=True)
class Match:
    cell: str
    kit_cell: str
    score: float
    xor_um2: dict       # layer name -> XOR area in um^2 against kit_cell

    @property
    def equal(self) -> bool:
        return self.score <= EQUAL_EPSILON


# --- kit layer numbers -------------------------------------------------------------------------

def kit_lyp() -> Path:
    return tech.kit("libs.tech", "klayout", "tech", "sky130A.lyp")


def hd_gds() -> Path:
    return tech.hd("gds", "sky130_fd_sc_hd.gds")


def layer_numbers(lyp_text: str, names) -> dict:
    """GDS (layer, datatype) of each named layer, read from the kit's KLayout layer properties
    (`<name>diff.drawing - 65/20</name>` entries followed by `<source>65/20@1</source>`); a layer
    not there raises ValueError."""
    found = {}
    for name in names:
        m = re.search(rf"<name>{re.escape(name)}(?: - [^<]*)?</name>\s*<source>(\d+)/(\d+)@", lyp_text)
        if not m:
            raise ValueError(f"layer {name!r}: no <name> entry with its <source>")
        found[name] = (int(m.group(1)), int(m.group(2)))
    return found


# --- geometry ----------------------------------------------------------------------------------

def layer_indexes(layout: db.Layout, numbers) -> list:
    """Layer index per (layer, datatype), or None where the file has no such layer."""
    return [layout.find_layer(l, d) for (l, d) in numbers]


def boundary_origin(cell: db.Cell, boundary_idx: list) -> db.Point:
    """Lower-left corner of the first boundary layer the cell has shapes on, else of its bbox."""
    for idx in boundary_idx:
        if idx is not None:
            box = db.Region(cell.begin_shapes_rec(idx)).bbox()
            if not box.empty():
                return box.p1
    return cell.bbox().p1


def cell_shapes(cell: db.Cell, compared_idx: list, boundary_idx: list) -> Shapes:
    shift = db.Trans(-db.Vector(boundary_origin(cell, boundary_idx)))
    regions = []
    for idx in compared_idx:
        r = db.Region(cell.begin_shapes_rec(idx)) if idx is not None else db.Region()
        regions.append(r.merged().transformed(shift))
    return Shapes(cell.name, tuple(regions), tuple(r.area() for r in regions))


def layout_shapes(layout: db.Layout, names=None) -> list[Shapes]:
    """Shapes of the named cells (every cell if None), from one loaded layout."""
    compared_idx = layer_indexes(layout, read_with(kit_lyp(), layer_numbers, COMPARED_LAYERS).values())
    boundary_idx = layer_indexes(layout, read_with(kit_lyp(), layer_numbers, BOUNDARY_LAYERS).values())
    cells = [layout.cell(n) for n in names] if names is not None else list(layout.each_cell())
    lost = [n for n, c in zip(names or (), cells) if c is None]
    if lost:
        raise ValueError(f"no cell {', '.join(lost)} in the layout")
    return [cell_shapes(c, compared_idx, boundary_idx) for c in cells]


def read_layout(gds: Path) -> db.Layout:
    """The GDS read by KLayout; a missing, empty or unreadable file, or one with no cell, raises
    ReadError naming it."""
    if not Path(gds).is_file() or Path(gds).stat().st_size == 0:
        raise ReadError(gds, None, "no GDS to read (missing or empty)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise ReadError(gds, None, f"not a readable GDS ({str(e).splitlines()[0][:200]})") from None
    if layout.cells() == 0:
        raise ReadError(gds, None, "no cell in it")
    return layout


def xor_areas(a: Shapes, b: Shapes) -> tuple[list, list]:
    """Per-layer XOR and union areas in dbu^2. One AND per layer gives both:
    union = |a| + |b| - |a & b| and xor = union - |a & b| (regions are merged)."""
    xors, unions = [], []
    for ra, rb, aa, ab in zip(a.regions, b.regions, a.areas, b.areas):
        both = (ra & rb).area() if aa and ab else 0
        unions.append(aa + ab - both)
        xors.append(aa + ab - 2 * both)
    return xors, unions


def score(xors: list, unions: list) -> float:
    total = sum(unions)
    return sum(xors) / total if total else 0.0


def score_floor(a: Shapes, b: Shapes) -> float:
    """A lower bound on score(a, b) from the areas alone: per layer xor >= | |a| - |b| | and
    union <= |a| + |b|. Lets closest_kit_cell skip the XOR of cells that cannot be closer."""
    total = sum(a.areas) + sum(b.areas)
    return sum(abs(x - y) for x, y in zip(a.areas, b.areas)) / total if total else 0.0


def closest_kit_cell(ours: Shapes, kit: list[Shapes], dbu: float) -> Match:
    """Kit cells are tried in order of their area floor, so the best score found early prunes the
    rest; ties go to the first name (some kit cells are equal on these layers, e.g. and2_1 and
    lpflow_inputiso0n_1)."""
    if not kit:
        raise ValueError(f"{ours.name}: no kit cell to compare with")
    best = None
    for floor, k in sorted(((score_floor(ours, k), k) for k in kit), key=lambda fk: (fk[0], fk[1].name)):
        if best is not None and floor >= best[0]:
            break
        xors, unions = xor_areas(ours, k)
        s = score(xors, unions)
        if best is None or s < best[0]:
            best = (s, k.name, xors)
    s, name, xors = best
    return Match(ours.name, name, s, {n: x * dbu * dbu for n, x in zip(COMPARED_LAYERS, xors)})


# --- the library -------------------------------------------------------------------------------

def our_shapes(gds_dir: Path, names: list[str]) -> list[Shapes]:
    """Each cell from its own GDS (entwine_sabl__<fn>_<drive>.gds), aligned the same way as the kit."""
    shapes = []
    for name in names:
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.exists():
            raise FileNotFoundError(f"no GDS for {name} in {gds_dir} (build the library first)")
        with reading(gds):
            got = layout_shapes(read_layout(gds), [name])[0]
        empty = [n for n, a in zip(COMPARED_LAYERS, got.areas) if not a]
        if empty:   # a cell with nothing on a compared layer would share nothing with any kit cell: no proof
            raise ReadError(gds, None, f"{name} has no shapes on {', '.join(empty)}")
        shapes.append(got)
    return shapes


def check_library(gds_dir: Path, names: list[str] | None = None) -> tuple[list[Match], float, int]:
    """Closest kit cell for every catalogue cell (or `names`), the wall time in seconds and the
    number of kit cells compared.
    Every cell of the kit's hd GDS is a candidate (fd and the few ef fill/decap cells)."""
    t0 = time.time()
    names = names if names is not None else [c.name for c in catalogue.cells()]
    if not names:
        raise ValueError("no cell to check against the kit")
    kit_layout = read_layout(hd_gds())
    kit = layout_shapes(kit_layout)
    ours = our_shapes(gds_dir, names)
    matches = [closest_kit_cell(o, kit, kit_layout.dbu) for o in ours]
    return matches, time.time() - t0, len(kit)


def report_text(matches: list[Match], kit_cells: int) -> str:
    """reports/kit_xor.md; no run time in it (the issue "CI that shows what is not yet met"): main() logs that
    to build/logs/kit_xor.log."""
    layers = [n.split(".")[0] for n in COMPARED_LAYERS]
    lines = [
        "# KLayout XOR against every sky130_fd_sc_hd cell",
        "",
        f"Each cell against all {kit_cells} cells of the kit's sky130_fd_sc_hd.gds on "
        f"{', '.join(layers)}, aligned at the boundary's lower-left corner. Score = XOR area / "
        f"union area summed over the four layers (0 = identical); equal means score <= {EQUAL_EPSILON:g}.",
        "",
        "| cell | closest hd cell | score | " + " | ".join(f"{l} XOR um2" for l in layers) + " | equal? |",
        "|---|---|---|" + "---|" * len(layers) + "---|",
    ]
    for m in matches:
        xs = " | ".join(f"{m.xor_um2[n]:.3f}" for n in COMPARED_LAYERS)
        lines.append(f"| {m.cell} | {m.kit_cell} | {m.score:.4f} | {xs} | {'yes' if m.equal else 'no'} |")
    scores = [m.score for m in matches]
    lines += [
        "",
        f"Cells equal to a kit cell: {sum(m.equal for m in matches)} of {len(matches)}. "
        f"Score min {min(scores):.4f}, max {max(scores):.4f}." if matches else "No cells checked.",
        "",
    ]
    return "\n".join(lines)


def write_report(matches: list[Match], kit_cells: int, report_path: Path) -> Path:
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(matches, kit_cells))
    return path


def main(gds_dir, report_path, names: list[str] | None = None) -> int:
    """Check the library's GDS in `gds_dir` (every catalogue cell, or `names`), write the table to
    `report_path`; 1 if any cell equals a kit cell, else 0."""
    matches, seconds, kit_cells = check_library(Path(gds_dir), names)
    write_report(matches, kit_cells, Path(report_path))
    equal = [m for m in matches if m.equal]
    for m in equal:
        print(f"{m.cell} equals kit cell {m.kit_cell} (score {m.score:g})")
    runlog.note("kit_xor", f"{len(matches)} cells, {len(equal)} equal to a kit cell, wall {seconds:.1f} s "
                f"(one process, {cores.allowed()} cores allowed) -> {report_path}")
    return 1 if equal else 0
