"""The characterization's data arcs with the other inputs arriving together with the measured one
(the issue "Cells right whenever their inputs arrive"): in the timing sweep's chain, whose rails all come from
entry cells of one clock, and2_1
(every DPDN node precharged) gave its output 30 ps later than its arc measured with the other inputs
early, and OpenSTA signed off a period ngspice failed. The probe now tries both and keeps the slower.
Pure: stimulus and selection only, no simulation."""
from __future__ import annotations

import pytest

from entwine import catalogue
from entwine.views import characterize as ch
from entwine.views import charbench as cb

AND2 = catalogue.cell("and2_1")
VDD, NOMINAL = 1.8, 0.0531329e-9


def starts(points: list) -> list[float]:
    """The times at which a PWL source starts to rise from 0."""
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 > 0]


@pytest.mark.parametrize("together", [False, True])
def test_the_other_rails_rise_with_the_late_one_or_before_clk(together):
    """A=1 B=0 with B_b late: A rises before CLK (others early) or at B_b's start, with its ramp."""
    env = cb.env_key({"A": 1, "B": 0})
    cyc = ch.Cycle(env, NOMINAL, late="B_b", late_slew=0.2e-9, together=together)
    sources, marks, _ = ch.timeline(AND2, [cyc], VDD, 1e-9, NOMINAL)
    m = marks[0]
    a_starts = starts(sources["A"])
    assert starts(sources["B_b"]) == [pytest.approx(m.late)]
    assert m.late >= m.clk_rise
    if together:
        assert a_starts == [pytest.approx(m.late)]
        i = sources["A"].index(next(p for p in sources["A"] if p[0] == a_starts[0]))
        assert sources["A"][i + 1][0] - a_starts[0] == pytest.approx(ch.ramp(0.2e-9))
    else:
        assert a_starts == [pytest.approx(m.early)] and m.early < m.clk_rise


def test_every_data_arc_is_tried_both_ways_where_there_are_other_inputs():
    _, data = ch.all_cycles(AND2, NOMINAL, NOMINAL)
    assert {c.together for c in data} == {False, True}
    assert sum(c.together for c in data) == sum(not c.together for c in data)
    _, buf = ch.all_cycles(catalogue.cell("buf_1"), NOMINAL, NOMINAL)
    assert {c.together for c in buf} == {False}


def probe_meas(cell, delays: dict) -> dict:
    """Fake probe measurements: every cycle 0.1 ns, the data cycles of `delays` ((rail, together) ->
    ns) slower or faster."""
    clk, data = ch.all_cycles(cell, NOMINAL, NOMINAL)
    meas = {}
    for k, cyc in enumerate(clk + data):
        d = delays.get((cyc.late, cyc.together), 0.1e-9) if cyc.late else 0.1e-9
        for j in (0, 1):
            for x in ("r", "f", "l"):
                meas[f"j{j}c{k}{x}d"], meas[f"j{j}c{k}{x}t"] = d, 0.05e-9
    return meas


@pytest.mark.parametrize("slower", [False, True])
def test_the_probe_keeps_the_slower_way_in_either_order(slower):
    """Unequal delays in both orders: the arc's cycle is the slower of 'others early' and 'together'."""
    delays = {("B_b", slower): 0.3e-9, ("B_b", not slower): 0.2e-9}
    probe = ch.probe_results(AND2, probe_meas(AND2, delays), NOMINAL, [0.5e-15, 1e-15])
    got = {key: v for key, v in probe.data_vectors.items() if key[0] == "B_b"}
    assert got and all(together == slower for _, together in got.values())
    grid = [c for c in ch.grid_cycles(AND2, probe, NOMINAL, NOMINAL) if c.late == "B_b"]
    assert grid and all(c.together == slower for c in grid)


def data_arc(rail: str, out: str, ns: float) -> cb.Arc:
    """A rail's rising data arc to `out`, `ns` at every grid point."""
    return cb.Arc(rail, out, "combinational_rise", "rise", [[ns, ns]] * 7, [[0.05, 0.05]] * 7)


@pytest.mark.parametrize("together", [False, True])
@pytest.mark.parametrize("slow", ["Q", "Q_b"])
def test_a_setup_sweep_takes_the_slower_arcs_output_and_probe_vector(slow, together):
    """Per rail, the sweep's output and vector are its slower data arc's (Q's, then Q_b's: the slower
    listed first, then last), and the vector is the probe's whether the probe kept that arc with the
    other inputs together or early: a setup sweep puts the rail before CLK, the others early anyway."""
    vectors = [cb.env_key(env) for env, _ in AND2.truth_table()]
    outs = ("Q", "Q_b")   # each (rail, output) its own vector: rail i, output j -> vectors[(i + 2j) % 4]
    probe = ch.Probe({}, {(r, o): (vectors[(i + 2 * j) % len(vectors)], together)
                          for i, r in enumerate(AND2.data_pins) for j, o in enumerate(outs)}, 1e-9, 1e-9)
    arcs = [data_arc(r, o, 0.3 if o == slow else 0.2) for r in AND2.data_pins for o in outs]
    got = ch.setup_targets(AND2, probe, arcs)
    assert got == [(r, "rise", dict(probe.data_vectors[(r, slow)][0]), slow) for r in AND2.data_pins]
    assert len({cb.env_key(env) for _, _, env, _ in got}) == len(got)   # another arc's vector would show
