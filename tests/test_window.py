"""The evaluation window in the Liberty (the issue "OpenSTA must fail what fails"): every rail of every SABL
gate carries a
setup_falling constraint to its own CLK, measured by entwine.views.char_window; the bench's timeline
and the Liberty text are checked here, the figures against simulation in tests/test_timing.py."""
from __future__ import annotations

import pytest

from entwine import catalogue, spice
from entwine.views import char_window as cw
from entwine.views import charbench, libcheck, liberty
from entwine.views.charbench import Setup

from test_liberty import committed_text

SABL = [c for c in catalogue.cells() if cw.applies(c.name)]
CORNERS = list(spice.CORNERS)


def test_applies_to_the_sabl_gates_only():
    assert {c.kind for c in SABL} == {"sabl"}
    assert not cw.applies("entwine_sabl__entry_1") and not cw.applies("entwine_sabl__exit_1")


def test_timeline_one_rail_late_then_clk_falls_after_it():
    cell = catalogue.cell("and2_1")
    vdd, nominal = 1.8, 0.05e-9
    env = {"A": 1, "B": 0}
    cycles = [cw.Cycle(env, 0, "A", 1e-9, 0.1e-9), cw.Cycle(env, 0, "A", 1e-9, 0.1e-9, fall_after=0.2e-9)]
    pts, marks, stop = cw.sources(cell, cycles, vdd, nominal)
    for m in marks:
        assert m.rise < m.rail50 < m.fall
    # fall_after places CLK's 50 % fall; the mark is where it starts
    assert marks[1].fall + charbench.ramp(nominal) / 2 == pytest.approx(marks[1].rail50 + 0.2e-9)
    assert marks[0].end == pytest.approx(marks[1].rise)
    assert marks[0].rail50 == pytest.approx(marks[0].rise + 1e-9 + charbench.ramp(0.1e-9) / 2)
    # B's rail (B_b: B = 0) rises EARLY after CLK; A_b and B stay low
    rises = [t for t, v in pts["B_b"] if v == vdd]
    assert rises[0] == pytest.approx(marks[0].rise + cw.EARLY + charbench.ramp(nominal))
    assert all(v == 0 for _, v in pts["A_b"]) and all(v == 0 for _, v in pts["B"])
    for p in pts.values():
        assert all(b[0] > a[0] for a, b in zip(p, p[1:])), p
    assert stop > marks[-1].fall


def test_the_rail_that_rises():
    assert cw.Cycle({"A": 0, "B": 1}, 0, "A", 0, 0).rail == "A_b"
    assert cw.Cycle({"A": 1, "B": 1}, 1, "B", 0, 0).rail == "B"


def falling(text: str, cell: str, pin: str) -> str | None:
    body = libcheck.find_group(libcheck.find_group(text, "cell", cell), "pin", pin)
    return next((t for t in libcheck.timing_groups(body) if libcheck.attribute(t, "timing_type") == "setup_falling"), None)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_sabl_rail_has_setup_falling_to_its_clk(corner):
    text = committed_text(corner)
    for c in SABL:
        for pin in c.data_pins:
            t = falling(text, c.name, pin)
            assert t is not None, f"{c.name}/{pin}: no setup_falling"
            assert libcheck.attribute(t, "related_pin") == "CLK"
            table = libcheck.read_table(t, "rise_constraint")
            assert table and all(v > 0 for v in table[2][0]), (c.name, pin)   # a sharp CLK: data first
    for name in ("entwine_sabl__entry_1", "entwine_sabl__exit_1"):
        body = libcheck.find_group(text, "cell", name)
        assert "setup_falling" not in body, name


def test_a_cut_clk_cannot_fall_before_it_rose():
    """Asked for a CLK fall before CLK has risen, the bench falls as soon as it can (bisect_cuts
    starts its bracket there)."""
    cell = catalogue.cell("buf_1")
    nominal = 0.05e-9
    c = cw.Cycle({"A": 1}, 1, "A", 0.25e-9, nominal, fall_after=-1e-9, clk_slew=1.5e-9)
    _, (m,), _ = cw.sources(cell, [c], 1.8, nominal)
    assert m.fall == pytest.approx(m.rise + charbench.ramp(nominal) + charbench.GAP)


def test_interpolate_as_sta_reads_a_table():
    assert cw.interpolate([0.01, 0.1, 1.5], [3.0, 2.0, 1.0], 0.055) == pytest.approx(2.5)
    assert cw.interpolate([0.01, 0.1, 1.5], [3.0, 2.0, 1.0], 0.0) == pytest.approx(3.0 + 1 / 9)
    assert cw.interpolate([0.01, 0.1, 1.5], [3.0, 2.0, 1.0], 2.9) == pytest.approx(0.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_clk_index_is_the_grid_at_clk_index(corner):
    text = committed_text(corner)
    for c in SABL:
        slews, _ = charbench.grid_for(c, spice.CORNERS[corner])
        clk, rail, _ = libcheck.read_table(falling(text, c.name, c.data_pins[0]), "rise_constraint")
        assert clk == pytest.approx([slews[k] for k in cw.CLK_INDEX])
        assert rail == pytest.approx(slews[:len(rail)]) and len(rail) > charbench.NOMINAL_SLEW_INDEX


def test_truncated_window_lowers_max_transition():
    """A rail whose window stops short of the grid gets that rail transition as max_transition."""
    char = charbench.CellChar("entwine_sabl__and2_1", "tt", 1.0, [0.01, 0.1, 1.5], [0.001], {"A": {"rise": 0.001}},
                              [], [], [], [])
    w = cw.Window(char.name, "tt", [Setup("A", "rise", {}, [0.01, 0.5, 1.5], [0.01, 0.1], [[0.2, 0.21]] * 3)])
    pin = "\n".join(liberty.input_pin(char, "A", None, w.setups))
    assert "max_transition : 0.1000000;" in pin
    assert 'timing_type : "setup_falling";' in pin


def test_windows_measured_without_problems():
    """Every SABL gate at tt (regenerated by tests/test_liberty.py before this file runs, or cached by
    `make`): a window for every rail and no problem."""
    windows = cw.library_windows("tt")
    assert set(windows) == {c.name for c in SABL}
    problems = {n: w.problems for n, w in windows.items() if w.problems}
    assert not problems, problems
    for n, w in windows.items():
        assert [s.pin for s in w.setups] == catalogue.cell(n).data_pins
