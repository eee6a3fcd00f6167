"""The dense placer and router (the issue "Dense cells with room to route"): placements obey their own rules on
the proof cells, every
spacing the router keeps is tested one unit inside and one unit past its limit, the balanced pairs are
routed as mirror images, the static test cells it draws pass Magic DRC (between taps and in an array),
the KLayout deck and LVS, and the flow takes each cell from the generator the catalogue names
(catalogue.DENSE, empty today: the test block did not route with the dense and2_1)."""
from __future__ import annotations

import re
from dataclasses import astuple

import pytest

from entwine import arrays, catalogue, flow, magic, tech
from entwine.checks import dense, lvs
from entwine.layout import dense_cell, dense_place, dense_route, geometry
from entwine.layout.dense_place import BREAK, CROSSING, EDGE_CONTACT, HALF, MAX_SHIFT, PAD_PITCH, SUPPLIES
from entwine.layout.geometry import Rect
from entwine.layout.place import partner_name

PLACED = [*dense.PROOF, dense.DOUBLED, *dense.STATIC]


@pytest.fixture(scope="module", params=PLACED)
def placed(request):
    _, circ = dense.subject(request.param)
    return circ, dense_place.place(circ.devices, circ.pins)[0]


def test_every_device_placed_once(placed):
    circ, pl = placed
    names = [f.dev.name for c in pl.cols for f in (c.n, c.p) if f]
    assert sorted(names) == sorted(d.name for d in circ.devices)


def test_contacts_keep_the_edges_and_break_rules(placed):
    _, pl = placed
    for row in ("n", "p"):
        cs = sorted((c for c in pl.contacts if c.row == row), key=lambda c: c.at)
        assert cs[0].at >= EDGE_CONTACT and cs[-1].at <= pl.positions - EDGE_CONTACT
        for a, b in zip(cs, cs[1:]):
            joined = set(a.devices) & set(b.devices)
            assert joined or b.at - a.at >= BREAK, (row, a, b)


def test_gates_pads_and_crossing_contacts_keep_their_distances(placed):
    _, pl = placed
    at = list(pl.at)
    assert all(b - a >= 2 for a, b in zip(at, at[1:]))
    assert all(abs(s) <= MAX_SHIFT for s in pl.shift)
    for i in range(1, len(pl.cols)):
        if pl.cols[i].gate != pl.cols[i - 1].gate or at[i] - at[i - 1] > 2:
            assert (at[i] * HALF + pl.shift[i]) - (at[i - 1] * HALF + pl.shift[i - 1]) >= PAD_PITCH
    for c in pl.contacts:
        if c.drawn and c.net not in SUPPLIES:
            assert all(abs(g - c.at) >= CROSSING for g in at), c


def test_q_b_half_is_the_mirror_of_the_q_half(placed):
    _, pl = placed
    where = {f.dev.name: (g, f.flip, s) for c, g, s in zip(pl.cols, pl.at, pl.shift) for f in (c.n, c.p) if f}
    axes = set()
    for name, (g, flip, s) in where.items():
        if name.endswith("_q"):
            g2, flip2, s2 = where[partner_name(name)]
            axes.add(g + g2)
            assert flip2 != flip and s2 == -s, name
    assert len(axes) <= 1, axes


# --- the router's spacing gate, one unit inside and one unit past each limit -------------------------

def world_with(layer: str, r: Rect, net: str = "A"):
    w = dense_route.world(tech.template())
    w.add(layer, r, net)
    return w


@pytest.mark.parametrize("layer", ["li1", "mcon", "met1", "via1", "met2"])
def test_spacing_to_another_net_just_inside_and_just_past(layer):
    w = world_with(layer, Rect(0, 0, 40, 40))
    sp = w.spacing[layer]
    assert w.legal(layer, Rect(40 + sp, 0, 80 + sp, 40), "B")             # exactly the rule
    assert not w.legal(layer, Rect(40 + sp - 1, 0, 80 + sp, 40), "B")     # one unit (5 nm) short
    assert w.legal(layer, Rect(0, 40 + sp, 40, 80 + sp), "B")
    assert not w.legal(layer, Rect(0, 40 + sp - 1, 40, 80 + sp), "B")
    assert not w.legal(layer, Rect(39, 39, 80, 80), "B")                  # a short


def test_own_net_abuts_but_leaves_no_notch_or_corner():
    w = world_with("li1", Rect(0, 0, 40, 40))
    sp = w.spacing["li1"]
    assert w.legal("li1", Rect(40, 0, 80, 40), "A")                      # abuts: one shape
    assert not w.legal("li1", Rect(40 + sp - 1, 0, 80 + sp, 40), "A")    # a notch under li.3
    assert w.legal("li1", Rect(40 + sp, 0, 80 + sp, 40), "A")
    assert not w.legal("li1", Rect(40, 40, 80, 80), "A")                 # corner touch alone


@pytest.mark.parametrize("layer", ["locali", "metal1", "metal2", "viali", "via1"])
def test_finished_cell_check_catches_a_notch_one_unit_under_the_spacing(layer):
    """Two shapes of one net: apart by the spacing passes, one unit less is an error (a notch no
    single router step can see); a sliver under the width is an error."""
    tpl = tech.template()
    width, space = dense_cell.rules(tpl)[layer]
    def errors(gap, w=width):
        lay = geometry.Layout("t", 2000, tpl.height)
        lay.add(layer, Rect(100, 100, 100 + w, 100 + 2 * width), "A")
        lay.add(layer, Rect(100 + w + gap, 100, 100 + 2 * w + gap, 100 + 2 * width), "A")
        return dense_cell.spacing_errors(lay, tpl)
    assert errors(space) == {}
    assert layer in errors(space - 1)
    assert layer in errors(space, w=width - 1)


def test_shapes_keep_half_a_spacing_inside_the_cell_sides():
    w = dense_route.world(tech.template(), width=1000)
    half = -(-w.spacing["met1"] // 2)
    assert w.legal("met1", Rect(half, 0, 100, 28), "A")
    assert not w.legal("met1", Rect(half - 1, 0, 100, 28), "A")
    assert w.legal("met1", Rect(900, 0, 1000 - half, 28), "A")
    assert not w.legal("met1", Rect(900, 0, 1000 - half + 1, 28), "A")


def test_gap_of_one_net_is_filled_and_next_to_another_net_is_left_an_error():
    """fill_notches joins a notch between two shapes of one net; with another net's shape within the
    spacing of the gap it draws nothing and the finished-cell check still refuses the cell."""
    tpl = tech.template()
    width, space = dense_cell.rules(tpl)["locali"]
    def cell(other: bool):
        lay = geometry.Layout("t", 2000, tpl.height)
        lay.add("locali", Rect(100, 100, 100 + width, 100 + 2 * width), "A")
        lay.add("locali", Rect(100 + width + space - 1, 100, 100 + 2 * width + space - 1, 100 + 2 * width), "A")
        if other:   # B just under the spacing above the gap
            lay.add("locali", Rect(100 + width, 100 + 2 * width + space - 1, 100 + width + space, 300), "B")
        return lay
    alone = cell(False)
    assert dense_cell.fill_notches(alone, tpl) == 1 and dense_cell.spacing_errors(alone, tpl) == {}
    crowded = cell(True)
    assert dense_cell.fill_notches(crowded, tpl) == 0 and "locali" in dense_cell.spacing_errors(crowded, tpl)


def test_balanced_pair_is_routed_as_the_mirror_image():
    """Two nets whose terminals mirror each other about position P/2: the second net's wire is the
    mirror image of the first's, shape for shape."""
    tpl = tech.template()
    P = 24
    def pad(k, y):
        return [("li1", Rect(k * HALF - 17, y, k * HALF + 17, y + 34))]
    fixed = [("A", pad(3, 150)), ("A", pad(9, 330)), ("B", pad(P - 3, 150)), ("B", pad(P - 9, 330))]
    routed = dense_route.route(fixed, [], P, tpl, 17, mirror=(P, [("A", "B")]))
    def shapes(net, flip=False):
        return sorted((l, astuple(Rect(P * HALF - r.x2, r.y1, P * HALF - r.x1, r.y2) if flip else r))
                      for l, r, n in routed.shapes if n == net)
    assert shapes("A") and shapes("B") == shapes("A", flip=True)


def test_mirror_pairs_are_the_sense_nodes_and_the_outputs():
    for name in (*dense.PROOF, dense.DOUBLED):
        _, circ = dense.subject(name)
        assert dense_cell.mirror_pairs(circ) == [("SQ", "SQB"), ("Q", "Q_b")], name


def test_router_refuses_a_net_it_cannot_close():
    """Two terminals of one net walled in by another net's li1 on every side: refused with the reason."""
    tpl = tech.template()
    wall = [("li1", Rect(x1, y1, x2, y2), "W") for x1, y1, x2, y2 in
            ((0, 150, 1000, 184), (0, 400, 1000, 434), (100, 150, 134, 434), (600, 150, 634, 434))]
    fixed = [("A", [("li1", Rect(300, 260, 334, 294))]), ("A", [("li1", Rect(800, 260, 834, 294))])]
    with pytest.raises(dense_route.RouteError, match="A"):
        dense_route.route(fixed, wall + [("met1", Rect(0, 0, 1100, 544), "X")], 22, tpl, 17)


# --- the static test cells: both DRCs, LVS ---------------------------------------------------------

@pytest.fixture(scope="module")
def static_built(tmp_path_factory):
    root = tmp_path_factory.mktemp("dense")
    dirs = flow.Dirs(root)
    results = []
    for name in ("exit_1", "clkbuf_4"):
        cell, circ = dense.subject(name)
        sch = dirs.schematic / f"{circ.name}.spice"
        sch.write_text(dense.schematic.spice(circ))
        lay = next(dense_cell.layouts(circ))
        (dirs.mag / f"{circ.name}.mag").write_text(geometry.mag_text(lay))
        res = flow.CellResult(circ.name, sites=lay.width // tpl_site())
        for arr, text in arrays.arrays_for(circ.name, lay.width).items():
            (dirs.mag / f"{arr}.mag").write_text(text)
            res.magic_drc[arr] = magic.drc(arr, dirs.mag).count
            magic.write_gds(arr, dirs.mag, dirs.gds)
        lvs_net, _ = magic.extract(circ.name, dirs.mag, dirs.ext, dirs.spice)
        res.lvs = lvs.run_lvs(lvs_net, sch, circ.name, dirs.spice).summary
        results.append(res)
    flow.klayout_all(results, dirs)
    return {r.name.split("__")[1]: r for r in results}


def tpl_site() -> int:
    return tech.template().site_w


@pytest.mark.parametrize("name", ["exit_1", "clkbuf_4"])
def test_static_cells_from_the_dense_generator_pass_both_drcs_and_lvs(static_built, name):
    r = static_built[name]
    assert set(r.magic_drc) == {f"entwine_sabl__{name}__tapped", f"entwine_sabl__{name}__array"}
    assert all(v == 0 for v in r.magic_drc.values()), r.magic_drc
    assert r.klayout and all(v == 0 for v in r.klayout.values()), r.klayout
    assert r.lvs == "match", r.lvs


def test_static_cells_are_narrower_than_the_slot_placers(library, static_built):
    """Against the library's layouts (the build's recorded placements)."""
    for name, r in static_built.items():
        assert r.sites < int(dense.slot_sites(name)), (name, r.sites)


# --- the library's proof cells -----------------------------------------------------------------------

def test_the_catalogue_names_the_generator_the_flow_uses(monkeypatch):
    """A cell the catalogue lists in DENSE is drawn by the dense generator, every other by the slot one
    (flow.generator)."""
    from entwine.layout import cell as slot_cell
    cell = catalogue.cell("entwine_sabl__and2_1")
    monkeypatch.setattr(catalogue, "DENSE", ())
    assert cell.placer == "slot" and flow.generator(cell) is slot_cell
    monkeypatch.setattr(catalogue, "DENSE", ("and2_1",))
    assert cell.placer == "dense" and flow.generator(cell) is dense_cell
    assert catalogue.cell("entwine_sabl__and2_2").placer == "slot"


# --- the report -----------------------------------------------------------------------------------

def test_committed_report_placements_are_this_runs(library):
    """The placement table of reports/dense.md (the slot column read from this build)."""
    text = (flow.ROOT / "reports" / "dense.md").read_text()
    committed = [line for line in text.splitlines()
                 if re.match(r"\| (\w+) \| [^|]+ \| \d+ \| [\d.]+ \(", line)]
    assert committed == dense.placement_rows([*dense.PROOF, dense.DOUBLED, *dense.STATIC])


@pytest.mark.parametrize("reverse", [False, True])
def test_density_is_the_most_nets_over_one_position_in_either_order(reverse):
    """Three nets: A spans 2-10, B 4-6, C 12-14; positions 4-6 carry two, 12-14 one: the density is
    2 whichever way round the placement runs (not the least, not the last)."""
    spans = {"A": (2, 10), "B": (4, 6), "C": (12, 14)}
    P = 16
    contacts = tuple(dense_place.Contact("n", P - at if reverse else at, net, ())
                     for net, ends in spans.items() for at in ends)
    pl = dense_place.Placement((), (), (), contacts, P // 2)
    assert dense_place.density(pl) == 2
