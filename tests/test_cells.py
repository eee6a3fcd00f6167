"""Every catalogue cell through layout, both DRCs, Magic extraction, LVS and extracted-netlist logic
at tt and ss, from one parallel library build (as `make` runs it); and the planted faults each
check must catch (a spacing cut -> Magic and KLayout DRC; a contact removed -> LVS; A and A_b
swapped -> logic; on mux2, the asymmetric cell: A0 and A0_b swapped and A0 and S swapped -> logic,
its inner node N1 cut -> LVS), planted on representative cells: the checks are the same code for
every cell."""
from __future__ import annotations

import pytest

import planted_text
from entwine import arrays, catalogue, flow, magic, spice
from entwine.checks import balance, klayout_drc, logic, lvs

CELLS = [c.name for c in catalogue.cells()]
PLANTED = ["entwine_sabl__and2_1", "entwine_sabl__xor2_4"]   # a small cell, a drive-4 cell


@pytest.mark.parametrize("name", CELLS)
def test_cell_passes_every_check(library, name):
    """Magic drc(full) and the KLayout deck 0 on every array, LVS unique match, logic at tt and ss."""
    _, results = library
    r = results[name]
    assert not r.error, r.error
    assert r.magic_drc and all(v == 0 for v in r.magic_drc.values()), r.magic_drc
    assert r.klayout and all(v == 0 for v in r.klayout.values()), r.klayout
    assert r.lvs == "match", r.lvs
    assert set(r.logic) == {"tt", "ss"} and not any(r.logic.values()), r.logic
    if catalogue.cell(name).kind in ("sabl", "entry"):
        assert set(r.balance) == {"SQ/SQB", "Q/Q_b"} and not r.balance_fails, r.balance_fails


@pytest.fixture(scope="module", params=CELLS)
def built(request, library):
    root, _ = library
    cell = catalogue.cell(request.param)
    dirs = flow.Dirs(root)
    sch = dirs.schematic / f"{cell.name}.spice"
    lay = flow.write_layout(cell, dirs)   # deterministic: rewrites the same .mag
    return cell, dirs, sch, lay, dirs.spice / f"{cell.name}.lvs.spice", dirs.spice / f"{cell.name}.pex.spice"


@pytest.fixture(scope="module", params=PLANTED)
def planted(request, library):
    root, _ = library
    cell = catalogue.cell(request.param)
    dirs = flow.Dirs(root)
    lay = flow.write_layout(cell, dirs)
    return cell, dirs, dirs.schematic / f"{cell.name}.spice", lay, None, dirs.spice / f"{cell.name}.pex.spice"


def test_width_on_site_grid(built):
    cell, dirs, sch, lay, *_ = built
    assert lay.width % 92 == 0 and lay.height == 544


def _plant_li_stub(cell, dirs, lay, work):
    """DELIBERATE TEST BUG: copy the cell and its arrays into `work`, with an li1 stub 0.10 um from
    a Q strip (li.3 asks 0.17 um); must trip Magic DRC and the KLayout deck."""
    work.mkdir()
    for a in arrays.arrays_for(cell.name, lay.width):
        (work / f"{a}.mag").write_text((dirs.mag / f"{a}.mag").read_text())
    strip = next(r for (l, r, n) in lay.shapes if l == "locali" and n == "Q")
    stub = f"rect {strip.x2 + 20} {strip.y1} {strip.x2 + 54} {strip.y1 + 70}\n"
    text = (dirs.mag / f"{cell.name}.mag").read_text().replace("<< locali >>\n", "<< locali >>\n" + stub, 1)
    (work / f"{cell.name}.mag").write_text(text)


def test_klayout_deck_catches_spacing_cut(planted, tmp_path):
    cell, dirs, sch, lay, *_ = planted
    work = tmp_path / "mag"
    _plant_li_stub(cell, dirs, lay, work)
    top = f"{cell.name}__tapped"
    gds = magic.write_gds(top, work, tmp_path / "gds")
    items = klayout_drc.run_deck(gds, top, tmp_path / "gds")
    assert items.get("li.3", 0) > 0, dict(items)


def test_lvs_catches_removed_contact(planted, tmp_path):
    """Remove the only contact of the Q output's nfet strip: Q loses its pull-down."""
    cell, dirs, sch, lay, *_ = planted
    work = tmp_path / "mag"
    work.mkdir()
    text = (dirs.mag / f"{cell.name}.mag").read_text()
    q_strips = [r for (l, r, n) in lay.shapes if l == "ndiffc" and n == "Q"]
    assert q_strips, "the Q nfet has a contact"
    text = _without_rects(text, "ndiffc", q_strips)   # every contact of that one diffusion node
    (work / f"{cell.name}.mag").write_text(text)
    lvs_net, _ = magic.extract(cell.name, work, tmp_path / "ext", tmp_path / "spice")
    r = lvs.run_lvs(lvs_net, sch, cell.name, tmp_path / "spice")
    assert not r.matched


def crossed(cell, pex, pairs, out):
    """A copy of the extracted netlist with the nets of each pair swapped inside the cell
    (planted_text.nets_swapped, a deliberate test bug), written to `out`."""
    out.write_text(planted_text.nets_swapped(pex.read_text(), cell.name, pairs))
    return out


def test_logic_catches_swapped_rails(planted, tmp_path):
    """The first input's rails swapped at the cell's pins: the check must see the wrong output."""
    cell, dirs, sch, lay, _, pex = planted
    a = cell.inputs[0]
    bad = crossed(cell, pex, [(a, f"{a}_b")], tmp_path / f"{cell.name}.crossed.pex.spice")
    fails = logic.check(cell, bad, spice.CORNERS["tt"], tmp_path)
    assert fails, f"swapped {a}/{a}_b went unnoticed"


def test_balance_catches_metal_on_one_output(planted, tmp_path):
    """A 10 um met2 stub on Q's met1 trunk (via1 between them), Q_b untouched."""
    cell, dirs, sch, lay, *_ = planted
    work = tmp_path / "mag"
    work.mkdir()
    trunk = max((r for (l, r, n) in lay.shapes if l == "metal1" and n == "Q"), key=lambda r: r.x2 - r.x1)
    cx, cy = (trunk.x1 + trunk.x2) // 2, (trunk.y1 + trunk.y2) // 2
    stub = (f"<< via1 >>\nrect {cx - 15} {cy - 15} {cx + 15} {cy + 15}\n"
            f"<< metal2 >>\nrect {cx - 40} {cy - 30} {cx + 2000} {cy + 30}\n")
    text = (dirs.mag / f"{cell.name}.mag").read_text().replace("<< labels >>\n", stub + "<< labels >>\n", 1)
    (work / f"{cell.name}.mag").write_text(text)
    _, pex = magic.extract(cell.name, work, tmp_path / "ext", tmp_path / "spice")
    worst, fails = balance.check(pex)
    assert any(f.startswith("Q/Q_b wiring") for f in fails), (worst, fails)
    assert balance.check(dirs.spice / f"{cell.name}.pex.spice")[1] == []   # the unplanted cell passes


MUX = "entwine_sabl__mux2_1"     # the asymmetric cell: its inputs are not interchangeable


def _without_rects(text: str, layer: str, rects) -> str:
    """The .mag text with the given rects removed from one layer's section only."""
    head = f"<< {layer} >>\n"
    start = text.index(head) + len(head)
    end = text.index("<<", start)
    section = text[start:end]
    for r in rects:
        line = f"rect {r.x1} {r.y1} {r.x2} {r.y2}\n"
        assert line in section, line
        section = section.replace(line, "", 1)
    return text[:start] + section + text[end:]


@pytest.fixture(scope="module")
def mux(library):
    root, _ = library
    cell = catalogue.cell(MUX)
    dirs = flow.Dirs(root)
    return cell, dirs, flow.write_layout(cell, dirs)


def test_logic_catches_a_and_a_b_swapped_on_mux2(mux, tmp_path):
    cell, dirs, _ = mux
    pex = dirs.spice / f"{cell.name}.pex.spice"
    assert not logic.check(cell, pex, spice.CORNERS["tt"], tmp_path / "ok")   # unplanted: passes
    bad = crossed(cell, pex, [("A0", "A0_b")], tmp_path / f"{cell.name}.crossed.pex.spice")
    fails = logic.check(cell, bad, spice.CORNERS["tt"], tmp_path / "bad")
    assert fails, "A0 and A0_b swapped on mux2 went unnoticed"


def test_logic_catches_two_inputs_swapped_on_mux2(mux, tmp_path):
    """Data input A0 and select S exchanged (both rails) at the pins: a different function."""
    cell, dirs, _ = mux
    pex = dirs.spice / f"{cell.name}.pex.spice"
    bad = crossed(cell, pex, [("A0", "S"), ("A0_b", "S_b")], tmp_path / f"{cell.name}.crossed.pex.spice")
    assert logic.check(cell, bad, spice.CORNERS["tt"], tmp_path)


def test_lvs_catches_an_inner_node_cut(mux, tmp_path):
    """The met1 of the DPDN's inner node N1 removed: N1 falls apart into separate diffusions."""
    cell, dirs, lay = mux
    inner = [r for (l, r, n) in lay.shapes if l == "metal1" and n == "N1"]
    assert inner, "mux2's N1 is joined on met1"
    work = tmp_path / "mag"
    work.mkdir()
    text = _without_rects((dirs.mag / f"{cell.name}.mag").read_text(), "metal1", inner)
    (work / f"{cell.name}.mag").write_text(text)
    sch = dirs.schematic / f"{cell.name}.spice"
    lvs_net, _ = magic.extract(cell.name, work, tmp_path / "ext", tmp_path / "spice")
    r = lvs.run_lvs(lvs_net, sch, cell.name, tmp_path / "spice")
    assert not r.matched
    (tmp_path / "ok").mkdir()
    assert lvs.run_lvs(dirs.spice / f"{cell.name}.lvs.spice", sch, cell.name, tmp_path / "ok").matched


def test_magic_drc_catches_spacing_cut(planted, tmp_path):
    cell, dirs, sch, lay, *_ = planted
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
    """hd's li1 tracks: each pin shape is centred on x = 0.23 + 0.46 k and covers a track
    crossing y = 0.17 + 0.34 k (internal units of 5 nm)."""
    cell, dirs, sch, lay, *_ = built
    signals = [lb for lb in lay.labels if lb.port and lb.use in ("signal", "clock")]
    assert sorted(lb.text for lb in signals) == sorted(p for p in cell.pins if p not in ("VGND", "VNB", "VPB", "VPWR"))
    for lb in signals:
        cx = (lb.rect.x1 + lb.rect.x2) // 2
        crossings = [y for y in range(34, 544, 68) if lb.rect.y1 + 17 <= y <= lb.rect.y2 - 17]
        assert lb.layer == "locali" and (cx - 46) % 92 == 0 and crossings, (lb.text, cx, lb.rect)
