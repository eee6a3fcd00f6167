"""The solver generator (the issue "Room in the cell"): the pad heights follow the kit's rules one unit
inside and one past, the placer's "does not fit" is a proof and its placements obey their own rules,
the writer refuses two nets' shapes closer than their spacing, and a cell it routes (exit_1) passes
Magic DRC between taps and in an array, netgen LVS and the router-access check."""
from __future__ import annotations

import functools

import pytest

from entwine import arrays, catalogue, flow, magic, schematic, tech
from entwine.checks import lvs, router_access
from entwine.layout import geometry, sat_cell, sat_geometry, sat_place, sat_route
from entwine.layout.geometry import Layout, Rect

U = tech.u
HALF = sat_place.HALF


def circuit(name: str):
    return schematic.circuit(catalogue.cell(f"entwine_sabl__{name}"))


def device(kind: str, w: float):
    return schematic.Device("d", kind, "X", "G", "Y", w)


def diffusion_at(kind: str, w: float, dx: int = 0):
    """One device's diffusion under position 10, set `dx` off across."""
    lo, hi = sat_place.N_BOTTOM, sat_place.P_TOP
    y1, y2 = (lo, lo + U(w)) if kind == "n" else (hi - U(w), hi)
    x = 10 * HALF + dx
    return [(kind, Rect(x - U(0.2), y1, x + U(0.2), y2), None)]


# --- pad heights ----------------------------------------------------------------------------------

@pytest.mark.parametrize("w,lo", [(0.65, 1.16), (0.42, 0.93)])
def test_pad_sits_licon14_above_the_nfet(w, lo):
    """licon.14: the pad's licon 0.19 um above the nfet's diffusion (the issue's 1.16 and 0.93 um)."""
    assert sat_geometry.pad_range(10, diffusion_at("n", w), tech.template().height)[0] == U(lo)


@pytest.mark.parametrize("w,hi", [(1.0, 1.165), (0.64, 1.525), (0.42, 1.745)])
def test_pad_sits_licon9_and_psdm5a_below_the_pfet(w, hi):
    """licon.9 + psdm.5a: 0.235 um from the pfet's diffusion to the licon (the issue rounds these down to
    its 0.17 um li1 levels: 1.16, 1.50, 1.67 um)."""
    assert sat_geometry.pad_range(10, diffusion_at("p", w), tech.template().height)[1] == U(hi)


def test_no_device_leaves_the_pad_to_the_rails_li1():
    lo, hi = sat_geometry.pad_range(10, [], tech.template().height)
    assert (lo, hi) == (U(0.085 + 0.17 + 0.17), tech.template().height - U(0.085 + 0.17 + 0.17))


@pytest.mark.parametrize("gap,binds", [(0.185, True), (0.19, False)])
def test_a_neighbours_nfet_binds_inside_licon14_only(gap, binds):
    """A diffusion 0.185 um across from the licon binds the pad; at 0.19 um (licon.14) it does not."""
    lic = sat_geometry.pad_licon(10, (U(1.5), 0))
    dx = lic.x2 + U(gap) + U(0.2) - 10 * HALF
    lo = sat_geometry.pad_range(10, diffusion_at("n", 0.65, dx), tech.template().height)[0]
    assert (lo == U(1.16)) is binds


# --- placement ------------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def placed(name: str, sites: int):
    return sat_place.place(circuit(name).devices, sites)


def test_and2_1_does_not_fit_in_26_sites_and_fits_in_27():
    """The placer's proof: no placement of the model at 26 sites (INFEASIBLE, not a limit reached)."""
    assert placed("and2_1", 26).status == "does not fit"
    assert placed("and2_1", 27).status == "fits"


def test_placement_keeps_its_rules():
    pl = placed("and2_1", 27).placement
    assert sorted(p.dev.name for p in pl.devices) == sorted(d.name for d in circuit("and2_1").devices)
    for kind in ("n", "p"):
        row = pl.row(kind)
        assert row[0].span[0] >= sat_place.EDGE_CONTACT and row[-1].span[1] <= pl.positions - sat_place.EDGE_CONTACT
        for a, b in zip(row, row[1:]):
            gap = b.span[0] - a.span[1]
            shared = a.right == b.left and a.dev.w == b.dev.w
            assert gap >= sat_place.BREAK or (gap == 0 and shared), (a, b)
    by_name = {p.dev.name: p for p in pl.devices}
    for p in pl.devices:   # the Q_b half mirrors the Q half, turned round
        if p.dev.side == "q":
            m = by_name[p.dev.name[:-2] + "_qb"]
            assert m.at == pl.positions - p.at and m.flip != p.flip
    for n in pl.row("n"):  # one pad per column: no pfet beside an nfet's gate
        for p in pl.row("p"):
            assert abs(n.at - p.at) != 1
            assert n.at != p.at or n.dev.g == p.dev.g


# --- the writer refuses what the router must never leave -------------------------------------------

@pytest.mark.parametrize("layer,space", [("locali", 0.17), ("metal1", 0.14), ("poly", 0.21)])
def test_two_nets_closer_than_their_spacing_are_refused(layer, space):
    lay = Layout("t", U(4.6), U(2.72))
    lay.add(layer, Rect(0, 0, U(0.5), U(0.5)), "A")
    lay.add(layer, Rect(U(0.5 + space) - 1, 0, U(1.5), U(0.5)), "B")
    assert sat_cell.spacing_faults(lay)
    inside = Layout("t", U(4.6), U(2.72))
    inside.add(layer, Rect(0, 0, U(0.5), U(0.5)), "A")
    inside.add(layer, Rect(U(0.5 + space), 0, U(1.5), U(0.5)), "B")
    assert not sat_cell.spacing_faults(inside)


# --- a routed cell through Magic and netgen ---------------------------------------------------------

@pytest.fixture(scope="module")
def exit_cell(tmp_path_factory):
    """exit_1 placed and routed by the solver at 14 sites (the slot generator's is 15; the first spread
    of sat_cell.SPREADS that routes), written,
    checked by Magic (DRC between taps and in an array), extracted and compared by netgen."""
    name = "entwine_sabl__exit_1"
    spread, v, r = list(sat_cell.tries(circuit("exit_1"), 14))[-1]
    assert r is not None and r.status == "fits", r
    lay = sat_cell.draw(circuit("exit_1"), v.placement, r)
    dirs = flow.Dirs(tmp_path_factory.mktemp("solver"))
    (dirs.mag / f"{name}.mag").write_text(geometry.mag_text(lay))
    drc = {}
    for arr, text in arrays.arrays_for(name, lay.width).items():
        (dirs.mag / f"{arr}.mag").write_text(text)
        drc[arr] = magic.drc(arr, dirs.mag).count
    lvs_net, _ = magic.extract(name, dirs.mag, dirs.ext, dirs.spice)
    sch = flow.write_schematic(catalogue.cell(name), dirs)
    lef = magic.write_lef(name, dirs.mag, dirs.lef)
    return lay, r, drc, lvs.run_lvs(lvs_net, sch, name, dirs.spice), router_access.check(lef, name)


def test_routed_exit_1_passes_magic_drc_between_taps_and_in_an_array(exit_cell):
    lay, r, drc, _, _ = exit_cell
    assert lay.width == 14 * tech.template().site_w
    assert drc and all(v == 0 for v in drc.values()), drc


def test_routed_exit_1_matches_its_schematic(exit_cell):
    assert exit_cell[3].summary == "match"


def test_routed_exit_1_leaves_the_block_router_room(exit_cell):
    lay, r, _, _, access = exit_cell
    assert not any(layer in ("metal2", "via1") for layer, _, _ in lay.shapes)
    assert access.failures() == [], access.failures()
