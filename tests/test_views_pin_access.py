"""OpenROAD can reach every signal pin of every cell from met1 (detailed-router pin access on one
placed instance), as the customer's place-and-route check of a block using every cell needs.
The kit's own cells are the control: the same probe passes on them."""
from __future__ import annotations

from pathlib import Path

import pytest

from entwine import catalogue, tech
from entwine.views import lef

LIBRARY_LEF = Path(__file__).resolve().parent.parent / "lib" / "entwine_sabl.lef"
CELLS = catalogue.cells()


def test_probe_passes_on_kit_cells(tmp_path):
    kit_lef = tech.hd("lef", "sky130_fd_sc_hd.lef")
    for name, pins in (("sky130_fd_sc_hd__and2_1", ["A", "B", "X"]), ("sky130_fd_sc_hd__mux2_1", ["A0", "A1", "S", "X"])):
        assert lef.pin_access_errors([lef.tech_lef(), kit_lef], name, pins, tmp_path / name) == []


@pytest.mark.parametrize("cell", CELLS, ids=[c.name for c in CELLS])
def test_every_pin_reachable(cell, tmp_path):
    assert lef.pin_access_errors([lef.tech_lef(), LIBRARY_LEF], cell.name, cell.pins, tmp_path) == []
