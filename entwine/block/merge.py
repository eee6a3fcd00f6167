"""DEF + cell GDS -> the block's GDS, with KLayout's LEF/DEF reader (as ORFS's def2stream.py does).

Magic's DEF-to-GDS was tried first: its GDS writer adds hierarchical fix-up implant shapes in the
top cell where subcells meet (e.g. a 0.285 um NSDM sliver where a tap, a decap and a flipped cell
of the next row meet), which the kit's KLayout deck flags as nsdm.1/psdm.1. KLayout only places
the cells' own GDS and draws the routing.

Runs in the venv's klayout module (requirements.txt)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import tech
from ..magic import ToolError


def layer_map() -> Path:
    return tech.kit("libs.tech", "klayout", "tech", "sky130A.map")


def def_options(lefs: list[Path]) -> db.LoadLayoutOptions:
    """DEF reader options: the kit's layer map, routing, vias, pins and labels (pin labels name the
    top-level nets for LVS); LEF macro geometry is replaced by the cells' GDS afterwards."""
    opts = db.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.map_file = str(layer_map())
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.produce_via_geometry = True
    cfg.produce_pins = True
    cfg.produce_labels = True
    cfg.produce_routing = True
    cfg.produce_special_routing = True
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.dbu = 0.001
    return opts


def merge(def_path: Path, lefs: list[Path], gds_files: list[Path], top: str, out: Path) -> Path:
    """Write `out`: the DEF's top cell with every macro cell taken from `gds_files`. Fails if a
    placed cell has no GDS or a GDS brings a cell nobody uses."""
    lay = db.Layout()
    lay.read(str(def_path), def_options(lefs))
    top_cell = lay.cell(top)
    if top_cell is None:
        raise ToolError(f"DEF {def_path} has no top cell {top}")
    for c in lay.each_cell():
        # LEF abstracts are dropped; via cells the DEF reader made stay
        if c.cell_index() != top_cell.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        lay.read(str(g))   # same-named cells get the GDS content
    final = db.Layout()
    final.dbu = lay.dbu
    final.create_cell(top).copy_tree(lay.cell(top))
    empty = sorted(c.name for c in final.each_cell() if c.is_empty())
    if empty:
        raise ToolError(f"placed cells without GDS: {empty[:5]}")
    orphans = sorted(c.name for c in final.each_cell() if c.name != top and c.parent_cells() == 0)
    if orphans:
        raise ToolError(f"orphan cells in the merged layout: {orphans[:5]}")
    out.parent.mkdir(parents=True, exist_ok=True)
    final.write(str(out))
    return out
