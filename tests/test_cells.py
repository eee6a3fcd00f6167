"""Every catalogue cell through layout, Magic extraction, LVS and extracted-netlist logic, with
the planted faults each check must catch (a contact removed -> LVS; A and A_b swapped -> logic)."""
from __future__ import annotations

import pytest

from entwine import arrays, catalogue, flow, magic, spice
from entwine.checks import klayout_drc, logic, lvs

CELLS = [c.name for c in catalogue.cells()]


@pytest.fixture(scope="module", params=CELLS)
def built(request, tmp_path_factory):
    root = tmp_path_factory.mktemp(request.param)
    cell = catalogue.cell(request.param)
    dirs = flow.Dirs(root)
    sch = flow.write_schematic(cell, dirs)
    lay = flow.write_layout(cell, dirs)
    lvs_net, pex_net = magic.extract(cell.name, dirs.mag, dirs.ext, dirs.spice)
    return cell, dirs, sch, lay, lvs_net, pex_net


def test_width_on_site_grid(built):
    cell, dirs, sch, lay, *_ = built
    assert lay.width % 92 == 0 and lay.height == 544


def test_magic_drc_clean_between_taps_and_in_arrays(built):
    cell, dirs, sch, lay, *_ = built
    counts = {a: magic.drc(a, dirs.mag).count for a in arrays.arrays_for(cell.name, lay.width)}
    assert counts and all(v == 0 for v in counts.values()), counts


def test_klayout_deck_clean_between_taps_and_in_arrays(built):
    cell, dirs, sch, lay, *_ = built
    items = {}
    for a in arrays.arrays_for(cell.name, lay.width):
        gds = magic.write_gds(a, dirs.mag, dirs.gds)
        items[a] = dict(klayout_drc.run_deck(gds, a, dirs.gds))
    assert items and not any(items.values()), items


def _plant_li_stub(cell, dirs, lay, work):
    """Copy the cell and its arrays into `work`, with an li1 stub 0.10 um from a Q strip
    (li.3 asks 0.17 um)."""
    work.mkdir()
    for a in arrays.arrays_for(cell.name, lay.width):
        (work / f"{a}.mag").write_text((dirs.mag / f"{a}.mag").read_text())
    strip = next(r for (l, r, n) in lay.shapes if l == "locali" and n == "Q")
    stub = f"rect {strip.x2 + 20} {strip.y1} {strip.x2 + 54} {strip.y1 + 70}\n"
    text = (dirs.mag / f"{cell.name}.mag").read_text().replace("<< locali >>\n", "<< locali >>\n" + stub, 1)
    (work / f"{cell.name}.mag").write_text(text)


def test_klayout_deck_catches_spacing_cut(built, tmp_path):
    cell, dirs, sch, lay, *_ = built
    work = tmp_path / "mag"
    _plant_li_stub(cell, dirs, lay, work)
    top = f"{cell.name}__tapped"
    gds = magic.write_gds(top, work, tmp_path / "gds")
    items = klayout_drc.run_deck(gds, top, tmp_path / "gds")
    assert items.get("li.3", 0) > 0, dict(items)


def test_lvs_matches_expression_schematic(built):
    cell, dirs, sch, lay, lvs_net, _ = built
    r = lvs.run_lvs(lvs_net, sch, cell.name, dirs.spice)
    assert r.matched, r.summary


def test_lvs_catches_removed_contact(built, tmp_path):
    """Remove the only contact of the Q output's nfet strip: Q loses its pull-down."""
    cell, dirs, sch, lay, *_ = built
    work = tmp_path / "mag"
    work.mkdir()
    text = (dirs.mag / f"{cell.name}.mag").read_text()
    q_strips = [r for (l, r, n) in lay.shapes if l == "ndiffc" and n == "Q"]
    assert q_strips, "the Q nfet has a contact"
    for r in q_strips:  # every contact of that one diffusion node
        text = text.replace(f"rect {r.x1} {r.y1} {r.x2} {r.y2}\n", "", 1)
    (work / f"{cell.name}.mag").write_text(text)
    lvs_net, _ = magic.extract(cell.name, work, tmp_path / "ext", tmp_path / "spice")
    r = lvs.run_lvs(lvs_net, sch, cell.name, tmp_path / "spice")
    assert not r.matched


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_logic(built, corner, tmp_path):
    cell, dirs, sch, lay, _, pex = built
    fails = logic.check(cell, pex, spice.CORNERS[corner], tmp_path)
    assert fails == []


def test_logic_catches_swapped_rails(built, tmp_path):
    """A and A_b swapped at the cell's pins: the check must see the wrong output."""
    cell, dirs, sch, lay, _, pex = built
    fails = logic.check(cell, pex, spice.CORNERS["tt"], tmp_path, wiring={"A": "A_b", "A_b": "A"})
    assert fails, "swapped A/A_b went unnoticed"


def test_magic_drc_catches_spacing_cut(built, tmp_path):
    cell, dirs, sch, lay, *_ = built
    work = tmp_path / "mag"
    _plant_li_stub(cell, dirs, lay, work)
    before = magic.drc(cell.name, dirs.mag).count
    after = magic.drc(cell.name, work).count
    assert after > before, (before, after)


def test_lef_abstract_matches_layout(built):
    """Magic's LEF: core class on unithd, the layout's size, every pin with a shape."""
    cell, dirs, sch, lay, *_ = built
    text = magic.write_lef(cell.name, dirs.mag, dirs.lef).read_text()
    w, h = lay.width * 0.005, lay.height * 0.005
    assert "CLASS CORE" in text and "SITE unithd" in text
    assert f"SIZE {w:.3f} BY {h:.3f}" in text
    for pin in cell.pins:
        block = text.split(f"PIN {pin}\n", 1)
        assert len(block) == 2, f"no PIN {pin}"
        assert "RECT" in block[1].split(f"END {pin}")[0], f"PIN {pin} has no shape"


def test_signal_pins_on_li1_track_grid(built):
    """hd's li1 tracks: x = 0.23 + 0.46 k, y = 0.17 + 0.34 k (internal units of 5 nm)."""
    cell, dirs, sch, lay, *_ = built
    signals = [lb for lb in lay.labels if lb.use == "signal"]
    assert sorted(lb.text for lb in signals) == sorted(p for p in cell.pins if p not in ("VGND", "VNB", "VPB", "VPWR"))
    for lb in signals:
        cx, cy = (lb.rect.x1 + lb.rect.x2) // 2, (lb.rect.y1 + lb.rect.y2) // 2
        assert lb.layer == "locali" and (cx - 46) % 92 == 0 and (cy - 34) % 68 == 0, (lb.text, cx, cy)
