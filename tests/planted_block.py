"""Deliberate test bugs: each function writes a damaged copy of the block's merged GDS, for
tests/test_block.py to see sign-off (entwine.block.signoff.sign_off) fail on it: a routed wire cut
(an open: LVS), and one of our cells moved half its width onto its neighbour (overlapping devices
and wells: DRC and LVS). The GDS they read is never touched. Nothing in entwine/ calls these; the
product never plants a fault."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from entwine import catalogue

MET2 = (69, 20)          # routing met2 drawing: only signal routes live on it in the top cell
CUT_UM = 0.4             # gap cut across the wire (met2 spacing is 0.14 um: clearly open)
MIN_RUN_UM = 4.0         # only cut a straight run at least this long


def _load(gds: Path) -> tuple[db.Layout, db.Cell]:
    lay = db.Layout()
    lay.read(str(gds))
    return lay, lay.top_cell()


def cut_wire(gds: Path, out: Path) -> str:
    """DELIBERATE TEST BUG: a gap cut across the longest straight met2 run drawn in the top cell,
    written to `out`; must trip LVS (an open). Returns where."""
    lay, top = _load(gds)
    layer = lay.find_layer(*MET2)
    if layer is None:
        raise ValueError(f"{gds} has no met2 routing")
    wires = db.Region(top.shapes(layer))
    wires.merge()
    # straight runs only (rectangles), so the cut crosses exactly one wire
    runs = sorted((p.bbox() for p in wires.each() if p.is_box()), key=lambda b: -max(b.width(), b.height()))
    if not runs or max(runs[0].width(), runs[0].height()) * lay.dbu < MIN_RUN_UM:
        raise ValueError(f"no met2 run of {MIN_RUN_UM} um in {gds}")
    b = runs[0]
    c = b.center()
    half = int(CUT_UM / lay.dbu / 2)
    if b.height() > b.width():   # vertical run: cut horizontally across it
        gap = db.Box(b.left - 100, c.y - half, b.right + 100, c.y + half)
    else:
        gap = db.Box(c.x - half, b.bottom - 100, c.x + half, b.top + 100)
    kept = db.Region(top.shapes(layer)) - db.Region(gap)
    top.shapes(layer).clear()
    top.shapes(layer).insert(kept)
    lay.write(str(out))
    return f"met2 run {b.transformed(db.CplxTrans(lay.dbu))} cut at ({c.x * lay.dbu:.3f}, {c.y * lay.dbu:.3f})"


def move_cell(gds: Path, out: Path) -> str:
    """DELIBERATE TEST BUG: the first (by name) instance of one of our cells moved half its width
    to the left, onto its neighbour, written to `out`; must trip Magic DRC and the KLayout deck
    (overlapping devices and wells). Returns which."""
    lay, top = _load(gds)
    ours = sorted((i for i in top.each_inst() if i.cell.name.startswith(catalogue.LIBRARY + "__")),
                  key=lambda i: (i.cell.name, i.trans.disp.x, i.trans.disp.y))
    if not ours:
        raise ValueError(f"{gds} holds no {catalogue.LIBRARY} instance")
    inst = ours[0]
    shift = inst.cell.bbox().width() // 2
    before = inst.dcplx_trans.disp
    inst.transform(db.Trans(-shift, 0))
    lay.write(str(out))
    return f"{inst.cell.name} at ({before.x:.3f}, {before.y:.3f}) moved {-shift * lay.dbu:.3f} um"
