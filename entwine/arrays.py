"""Abutment arrays: each cell between kit tap cells, beside itself and mirrored, between hd cells,
and in two rows sharing a rail (the upper row flipped), written as hierarchical .mag files."""
from __future__ import annotations

import re
from dataclasses import dataclass

from . import tech
from .readerror import read_with

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
HD_NEIGHBOUR = "sky130_fd_sc_hd__inv_1"
SELF_PAIR_MAX = tech.u(28.0)   # two cells side by side between taps: every diffusion within LU.2's 15 um


@dataclass(frozen=True)
class Instance:
    cell: str
    width: int          # internal units
    mirror_x: bool = False
    flip_y: bool = False


def kit_width(cell: str) -> int:
    """Width of a kit cell from its .mag FIXED_BBOX."""
    return read_with(tech.hd("mag", f"{cell}.mag"), fixed_bbox_width)


def fixed_bbox_width(mag_text: str) -> int:
    """Width of a .mag's FIXED_BBOX; none, or one that is not four whole numbers, raises ValueError."""
    for number, line in enumerate(mag_text.splitlines(), 1):
        if line.startswith("string FIXED_BBOX"):
            box = line.split()[2:]
            if len(box) != 4 or not all(re.fullmatch(r"-?\d+", v) for v in box):
                raise ValueError(f"line {number}: FIXED_BBOX is not four whole numbers: {line.strip()[:80]!r}")
            return int(box[2]) - int(box[0])
    raise ValueError("no 'string FIXED_BBOX' line")


def mag(name: str, rows: list[list[Instance]]) -> str:
    """A .mag whose rows are placed left to right from x = 0; row r sits at y = r * height."""
    h = tech.template().height
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1"]
    for r, row in enumerate(rows):
        x = 0
        for k, inst in enumerate(row):
            a, c = (-1, x + inst.width) if inst.mirror_x else (1, x)
            e, f = (-1, (r + 1) * h) if inst.flip_y else (1, r * h)
            lines += [f"use {inst.cell} r{r}c{k}", "timestamp 0",
                      f"transform {a} 0 {c} 0 {e} {f}", f"box 0 0 {inst.width} {h}"]
            x += inst.width
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def arrays_for(cell: str, width: int) -> dict[str, str]:
    """The arrays every cell must pass DRC in: name -> .mag text."""
    tap = Instance(TAP, kit_width(TAP))
    inv = Instance(HD_NEIGHBOUR, kit_width(HD_NEIGHBOUR))
    me = Instance(cell, width)
    mirrored = Instance(cell, width, mirror_x=True)

    def flipped(i: Instance) -> Instance:
        return Instance(i.cell, i.width, i.mirror_x, True)

    # taps close enough for latch-up (LU.2/LU.3: diffusion within 15 um of a tap): the cell beside
    # its mirror image where the pair fits between two taps, else a tap between them
    pair = [me, mirrored] if 2 * width <= SELF_PAIR_MAX else [me, tap, mirrored]
    row = [tap, *pair, tap, inv, me, tap, mirrored, inv, tap]   # an hd cell on either side
    return {
        f"{cell}__tapped": mag(f"{cell}__tapped", [[tap, me, tap]]),
        f"{cell}__array": mag(f"{cell}__array", [row, [flipped(i) for i in reversed(row)]]),
    }
