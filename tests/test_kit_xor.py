"""The kit XOR check: no built cell equals a sky130_fd_sc_hd cell, and a kit cell renamed as one of
ours is caught (score 0), so the check can fail."""
from __future__ import annotations

import klayout.db as db
import pytest

from entwine import catalogue, flow
from entwine.checks import kit_xor

CELLS = [c.name for c in catalogue.cells()]
PLANTED_KIT = "sky130_fd_sc_hd__and2_1"
PLANTED_AS = CELLS[0]


@pytest.fixture(scope="module")
def gds_dir(library):
    """The GDS of every cell, from the session's library build."""
    root, _ = library
    return flow.Dirs(root).gds


def _renamed_kit_cell(kit_name: str, as_name: str, gds_dir):
    """A GDS named and topped as one of our cells whose geometry is the kit cell's, untouched."""
    kit = kit_xor.read_layout(kit_xor.hd_gds())
    out = db.Layout()
    out.dbu = kit.dbu
    out.create_cell(as_name).copy_tree(kit.cell(kit_name))
    gds_dir.mkdir(parents=True, exist_ok=True)
    out.write(str(gds_dir / f"{as_name}.gds"))


def test_layer_numbers_from_kit_lyp():
    nums = kit_xor.layer_numbers(kit_xor.kit_lyp().read_text(), kit_xor.COMPARED_LAYERS)
    assert list(nums.values()) == [(65, 20), (66, 20), (67, 20), (68, 20)]


def test_no_built_cell_equals_a_kit_cell(gds_dir, tmp_path):
    matches, _, kit_cells = kit_xor.check_library(gds_dir)
    assert [m.cell for m in matches] == CELLS
    assert kit_cells > 400
    assert not [m for m in matches if m.equal], [(m.cell, m.kit_cell, m.score) for m in matches if m.equal]
    assert all(m.score > 0.1 for m in matches), min(m.score for m in matches)
    report = kit_xor.write_report(matches, kit_cells, tmp_path / "kit_xor.md")
    assert report.read_text().count("| no |") == len(CELLS)


def test_renamed_kit_cell_is_caught(tmp_path):
    _renamed_kit_cell(PLANTED_KIT, PLANTED_AS, tmp_path / "gds")
    matches, _, _ = kit_xor.check_library(tmp_path / "gds", [PLANTED_AS])
    (m,) = matches
    assert m.equal and m.score == 0 and m.kit_cell == PLANTED_KIT, m
    assert all(a == 0 for a in m.xor_um2.values()), m.xor_um2


def test_main_fails_on_renamed_kit_cell(tmp_path):
    gds = tmp_path / "gds"
    _renamed_kit_cell(PLANTED_KIT, PLANTED_AS, gds)
    assert kit_xor.main(gds, tmp_path / "kit_xor.md", [PLANTED_AS]) == 1
    assert "| yes |" in (tmp_path / "kit_xor.md").read_text()


def test_shifted_kit_cell_is_near_but_not_equal(tmp_path):
    """One 5 nm grid step of the li1 layer: the epsilon forgives no geometry, the score stays small."""
    _renamed_kit_cell(PLANTED_KIT, PLANTED_AS, tmp_path / "gds")
    layout = kit_xor.read_layout(tmp_path / "gds" / f"{PLANTED_AS}.gds")
    li1 = layout.find_layer(67, 20)
    layout.top_cell().shapes(li1).transform(db.Trans(5, 0))
    layout.write(str(tmp_path / "gds" / f"{PLANTED_AS}.gds"))
    (m,), _, _ = kit_xor.check_library(tmp_path / "gds", [PLANTED_AS])
    assert not m.equal and m.kit_cell == PLANTED_KIT and 0 < m.score < 0.05, m
