"""Late (domino) arrival (the issue "Cells that evaluate right whenever their inputs arrive"): the bench, the
judge's limits on each side, the report's figures
re-measured on representative cells at tt, ss and ff, and a planted weaker cell that must fail.
The whole library is `python -m entwine.checks.margins` (reports/margins.md, section 'Late arrival')."""
from __future__ import annotations

import re

import pytest

from entwine import catalogue, cores, flow
from entwine.checks import late_arrival as la
from entwine.checks import margins

ROOT = flow.ROOT
STEP = 0.001      # planted cases 0.1 % past and inside each limit
LIFT = 0.1        # V: what a planted coupling must add to the healthy run's figures to count as caught


def cell(name: str) -> catalogue.Cell:
    return catalogue.cell(f"entwine_sabl__{name}")


# ------------------------------------------------------------------ the bench

def test_subjects_are_the_clocked_dual_rail_input_cells():
    names = {c.name for c in la.subjects()}
    assert names == {c.name for c in catalogue.cells() if c.kind == "sabl"} and len(names) == 33
    assert {c.kind for c in margins.subjects()} - {c.kind for c in la.subjects()} == {"entry"}


def test_every_vector_follows_every_vector_at_every_arrival():
    c = cell("xor3_1")
    planned = la.plan(c)
    assert [a for a, _ in planned] == [la.EARLY, *la.ARRIVALS]
    table = [tuple(env.values()) for env, _ in c.truth_table()]
    for _, cycles in planned:
        pairs = {(tuple(a.env.values()), tuple(b.env.values())) for a, b in zip(cycles, cycles[1:])}
        assert pairs == {(p, q) for p in table for q in table}
    flat = [cy for _, cs in planned for cy in cs]
    assert all(b.rise - a.fall >= la.PRECHARGE for a, b in zip(flat, flat[1:]))
    for a, cycles in planned:
        assert all(cy.late - cy.rise == pytest.approx(a) and cy.early - cy.rise == pytest.approx(la.EARLY)
                   and cy.fall - cy.late == pytest.approx(la.SETTLE) for cy in cycles)


def test_only_the_late_input_waits():
    """The active rail of the late input rises at the arrival, every other active rail at EARLY; the
    inactive rail of each input stays low."""
    c = cell("and2_1")
    cycles = la.plan(c, (la.ARRIVALS[2],))[0][1]
    k = next(i for i, cy in enumerate(cycles) if cy.env == {"A": 1, "B": 1})
    cy = cycles[k]
    rises = {p: [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 0.0 and v2 > 0 and cy.rise <= t < cy.fall]
             for p in c.data_pins for pts in [la.rail_points(p, "A", cycles, 1.8)]}
    assert rises["A"] == [pytest.approx(cy.late)] and rises["B"] == [pytest.approx(cy.early)]
    assert rises["A_b"] == [] and rises["B_b"] == []


# ------------------------------------------------------------------ the judge, on each side of each limit

def cycle() -> la.Cycle:
    return la.Cycle({"A": 1}, 1, rise=1e-9, fall=4e-9, late=2e-9, early=1.1e-9)


REF = 300e-12


def outcome(delay: float = REF, one: float = 1.8, zero: float = 0.0) -> la.Outcome:
    return la.Outcome(cycle().late_mid + delay, one, zero)


@pytest.mark.parametrize("what,past,inside", [
    ("slowdown", outcome(delay=REF * la.SLOWDOWN * (1 + STEP)), outcome(delay=REF * la.SLOWDOWN * (1 - STEP))),
    ("0 output", outcome(zero=la.QUIET * 1.8 * (1 + STEP)), outcome(zero=la.QUIET * 1.8 * (1 - STEP))),
    ("1 output", outcome(one=la.FULL * 1.8 * (1 - STEP)), outcome(one=la.FULL * 1.8 * (1 + STEP))),
])
def test_each_limit_fails_just_past_and_passes_just_inside(what, past, inside):
    assert la.case_fails(cycle(), past, REF, 1.8), what
    assert la.case_fails(cycle(), inside, REF, 1.8) == [], what


def test_an_output_that_never_rises_fails_and_one_that_was_early_passes():
    never = la.Outcome(None, 0.0, 0.0)
    assert la.case_fails(cycle(), never, REF, 1.8)
    assert la.case_fails(cycle(), la.Outcome(None, 1.8, 0.0), REF, 1.8)   # at full swing, never crossed: a bench error
    assert la.case_fails(cycle(), outcome(delay=-200e-12), REF, 1.8) == []  # resolved before the late rail


def test_latest_safe_arrival_counts_only_unbroken_arrivals():
    name = "entwine_sabl__and2_1"
    runs = [la.Run(name, "tt", "A", fails={a: [] for a in la.ARRIVALS}),
            la.Run(name, "tt", "B", fails={a: (["x"] if a == la.ARRIVALS[1] else []) for a in la.ARRIVALS})]
    v, = la.verdicts(runs)
    assert v.safe == la.ARRIVALS[0] and v.failing == 1 and not la.right_throughout(v)
    for r in runs:
        r.fails = {a: [] for a in la.ARRIVALS}
    v, = la.verdicts(runs)
    assert v.safe == la.ARRIVALS[-1] and la.right_throughout(v)
    runs[0].fails[la.ARRIVALS[0]] = ["y"]
    assert la.verdicts(runs)[0].safe is None


@pytest.mark.parametrize("peaks", [(2.1, 2.4), (2.4, 2.1)])
def test_a_corner_takes_the_highest_peak_and_the_worst_excess_over_its_runs(peaks):
    """Two late inputs with unequal peaks and excesses, in both orders: the verdict keeps the higher
    peak and lists the larger excess first (a min for the max, or the first run's, fails)."""
    from entwine.checks import device_limits as dl
    name = "entwine_sabl__and2_1"
    runs = [la.Run(name, "tt", x, fails={a: [] for a in la.ARRIVALS}, peak=p,
                   excess=[dl.Excess(f"X{k}", "channel", p, dl.VMAX)])
            for k, (x, p) in enumerate(zip(("A", "B"), peaks))]
    v, = la.verdicts(runs)
    assert v.peak == pytest.approx(max(peaks))
    assert [e.value for e in v.excess] == sorted(peaks, reverse=True)
    runs[1].peak = None    # one run without a peak: the corner has none (not measured), not the other's
    assert la.verdicts(runs)[0].peak is None


def test_the_entry_cells_d_is_static_set_at_the_start_of_each_precharge():
    """The entry cell's run (device limits only): D changes once per vector change, at the start of the
    precharge before the cycle, and holds through the evaluation; no late arrival."""
    c = cell("entry_1")
    assert not c.dual_rail_in and la.arrivals_of(c) == () and la.run_inputs(c) == ("D",)
    cycles = la.plan(c, (la.EARLY,))[0][1]
    pts = la.static_points("D", cycles, 1.8)
    for cy in cycles:
        want = 1.8 * cy.env["D"]
        inside = [v for t, v in pts if cy.rise - la.PRECHARGE + la.EDGE <= t <= cy.fall]
        assert all(v == want for v in inside), (cy, pts)
        level = next(v for t, v in reversed(pts) if t <= cy.rise)
        assert level == want
    assert all(t2 > t1 for (t1, _), (t2, _) in zip(pts, pts[1:]))


@pytest.mark.parametrize("text,value", [("3 ns (every arrival)", 3e-9), ("0.5 ns (0.75 ns fails)", 0.5e-9),
                                        ("none (0.25 ns fails)", 0.0), ("error", None), ("", None),
                                        ("not measured", None)])
def test_the_report_text_reads_back(text, value):
    got = la.safe_arrival(text)
    assert got == (pytest.approx(value) if value is not None else None)


def test_report_text_of_each_verdict():
    v = la.Verdict("c", "tt", la.ARRIVALS[2], 3, 100, 1.6, "x")
    assert la.safe_arrival(la.right_up_to(v)) == pytest.approx(la.ARRIVALS[2])
    assert la.right_up_to(la.Verdict("c", "tt", None, 3, 100, 1.6, "x")) == "none (0.25 ns fails)"
    assert la.right_up_to(la.Verdict("c", "tt", la.ARRIVALS[-1], 0, 100, 1.1, "")) == "3 ns (every arrival)"


# ------------------------------------------------------------------ measured: representatives and a planted cell

def representatives() -> list[str]:
    """One cell of each DPDN precharge (catalogue.node_precharge), measured at tt, ss and ff: xor2_1
    (every node; the late-arrival test fails it without: 18 of 204 cycles at tt before the issue "Cells right
    whenever their inputs arrive"),
    xor3_1 (none: the three-input cell whose DPDN shares the most nodes), xor2_2 (internal nodes
    only) and or3_2 (MQ and MQB only)."""
    return ["entwine_sabl__xor2_1", "entwine_sabl__xor3_1", "entwine_sabl__xor2_2", "entwine_sabl__or3_2"]


def test_the_representatives_carry_one_precharge_each():
    got = [catalogue.cell(n).node_precharge for n in representatives()]
    assert got == [catalogue.EVERY_NODE, "", catalogue.INTERNAL_NODES, catalogue.SENSE_SOURCES]


REPS = representatives()
ENTRY = "entwine_sabl__entry_1"    # the clocked cell with a static input: device limits on its own run


@pytest.fixture(scope="session")
def measured(library):
    root, _ = library
    runs, _ = la.run_all(root, [*REPS, ENTRY], jobs=cores.jobs())
    return root, runs


def committed_rows(columns=la.COLUMNS) -> dict:
    from entwine.views.datasheet import tables_with
    text = (ROOT / "reports" / "margins.md").read_text()
    return {r[columns[0]]: r for t in tables_with(text, columns) for r in t}


def test_representatives_measure_as_the_report_says(measured):
    """CI re-measures the representatives at tt, ss and ff: the same latest safe arrival, the same number
    of failing cycles and the same slowest ratio (within 0.01) as the committed report, and the same
    count of devices past the kit's limits with the same highest nfet terminal (within 0.01 V)."""
    _, runs = measured
    rows = committed_rows()
    limits = committed_rows(la.LIMITS_COLUMNS)
    assert {v.cell for v in la.verdicts(runs)} == {*REPS, ENTRY}
    for v in la.verdicts(runs):
        k = la.CORNER_NAMES.index(v.corner)
        lim = limits[v.cell.split("__")[1]]
        assert lim[la.LIMIT_COLUMNS[v.corner]] == la.excess_text(v), (v.cell, v.corner)
        assert abs(float(lim[la.PEAK_COLUMN].split("/")[k]) - v.peak) <= 0.01, (v.cell, v.corner)
        assert lim[la.WORST_COLUMNS[v.corner]] == la.worst_text(v).replace("|", "/"), (v.cell, v.corner)
        if v.cell == ENTRY:     # no late rail: judged as the early walk is, and no late-arrival row
            assert not v.errors, v.errors
            continue
        row = rows[v.cell.split("__")[1]]
        assert row[la.CORNER_COLUMNS[v.corner]] == la.right_up_to(v), (v.cell, v.corner)
        assert row["failing cycles (tt/ss/ff)"].split()[0].split("/")[k] == str(v.failing), (v.cell, v.corner)
        ratio = float(row["slowest after the last rail, x early (tt/ss/ff)"].split("/")[k])
        assert abs(ratio - v.slowest) <= 0.01, (v.cell, v.corner, ratio, v.slowest)


def test_every_subject_has_a_row_at_every_corner():
    rows = committed_rows()
    for c in la.subjects():
        row = rows[c.name.split("__")[1]]
        for k in la.CORNER_NAMES:
            assert la.safe_arrival(row[la.CORNER_COLUMNS[k]]) is not None, (c.name, k)


def planted(text: str, line: str) -> str:
    """DELIBERATE TEST BUG: a copy of the extracted netlist with `line` added inside the subcircuit;
    the cell it describes is damaged on purpose, for a check to catch (its first line says so)."""
    out = re.sub(r"^\.ends", f"{line}\n.ends", text, count=1, flags=re.M)
    assert out != text
    return f"* deliberate test bug: {line} added to the extracted cell\n" + out


def without_node_precharge(text: str, node: str) -> str:
    """DELIBERATE TEST BUG: the CLK-gated precharge pfet of `node` has its drain moved onto VPWR, so the
    node floats through precharge as it did before the issue "Cells right whenever their inputs arrive";
    must trip the late-arrival check."""
    pat = re.compile(rf"^(X\S+ )(VPWR CLK {node}|{node} CLK VPWR)( VPB sky130_fd_pr__pfet_01v8_hvt)", re.M)
    out, n = pat.subn(lambda m: f"{m.group(1)}VPWR CLK VPWR{m.group(3)}", text)
    assert n == 1, f"{n} precharge pfets on {node}"
    return "* deliberate test bug: the precharge pfet of " + node + " cut off\n" + out


def planted_root(root, tag: str, cell, text: str):
    """A build root of its own under root/late_arrival/planted/<tag>, whose spice/ holds `text` (a
    deliberately damaged copy of the cell's extraction) as the cell's extracted netlist: la.measure
    reads it there as it reads the real one, and writes its runs there."""
    planted_at = root / "late_arrival" / "planted" / tag
    net = la.netlist_of(planted_at, cell)
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(text)
    return planted_at


def test_planted_weaker_cell_fails_and_the_cell_passes_at_the_limit(measured):
    """xor2_1, which precharges every DPDN node, is right at the last arrival (3 ns) at tt; with all
    five of its node pfets cut off (deliberate test bug: N1, N2, W, MQ and MQB float through
    precharge, the circuit before the issue "Cells right whenever their inputs arrive" on today's layout) it is
    not, with A late. (10 fF more on
    N1, the plant of this test before every node was precharged, no longer upsets it: measured at tt,
    0 failing cycles, and so does cutting MQ's and MQB's pfets alone.)"""
    root, runs = measured
    c = catalogue.cell(REPS[0])
    healthy = next(v for v in la.verdicts(runs) if v.cell == c.name and v.corner == "tt")
    assert la.right_throughout(healthy), la.right_up_to(healthy)
    text = la.netlist_of(root, c).read_text()
    for node in ("N1", "N2", "W", "MQ", "MQB"):
        text = without_node_precharge(text, node)
    r = la.measure(c, "tt", "A", planted_root(root, "weak", c, text))
    assert not r.error, r.error
    assert any(r.fails[a] for a in la.ARRIVALS), r.fails


def healthy_then_cut(measured, name: str, nodes: tuple, corner: str) -> None:
    """`name` is right up to the last arrival at `corner`; a copy of its extraction with the precharge
    pfets of `nodes` cut off (deliberate test bug, without_node_precharge) is not, with A late."""
    root, runs = measured
    c = catalogue.cell(name)
    healthy = next(v for v in la.verdicts(runs) if v.cell == c.name and v.corner == corner)
    assert la.right_throughout(healthy), la.right_up_to(healthy)
    text = la.netlist_of(root, c).read_text()
    for node in nodes:
        text = without_node_precharge(text, node)
    r = la.measure(c, corner, "A", planted_root(root, "unfixed", c, text))
    assert not r.error, r.error
    assert any(r.fails[a] for a in la.ARRIVALS), r.fails


def test_the_cell_without_its_node_precharge_fails(measured):
    """The representative that precharges its internal nodes only (xor2_2), at ss, with both node
    pfets cut off (the circuit before the issue "Cells right whenever their inputs arrive" on today's layout;
    at tt and ff that copy stays right:
    measured once, 600dbee)."""
    healthy_then_cut(measured, REPS[2], ("N1", "N2"), "ss")


def test_the_cell_without_its_sense_source_precharge_fails(measured):
    """The representative that precharges MQ and MQB alone (or3_2), at tt, with both pfets cut off
    (measured on a build of 5c6bc04 with or3_2's MQ/MQB precharge: 8 failing cycles at every arrival
    at tt)."""
    healthy_then_cut(measured, REPS[3], ("MQ", "MQB"), "tt")


def sq_stress(r: la.Run) -> float:
    """The largest excess of a run on a device across SQ (0 when none)."""
    return max((e.value for e in r.excess if "SQ" in e.nets.split("-")), default=0.0)


def test_planted_coupling_past_the_device_limits_is_caught(measured):
    """xor2_1 at ff with 10 fF from CLK onto SQ (deliberate test bug): CLK's rise lifts the precharged,
    now floating, sense node further. Judged against the healthy run of the same bench (xor2_1, ff,
    A late), which is itself past the limits: the plant must raise the highest node and the worst
    stress across SQ each by more than LIFT over the healthy run's."""
    root, runs = measured
    c = catalogue.cell(REPS[0])
    healthy = next(r for r in runs if (r.cell, r.corner, r.late_input) == (c.name, "ff", "A"))
    assert not healthy.error and healthy.peak is not None, healthy.error
    lifted = planted(la.netlist_of(root, c).read_text(), "Cplant SQ CLK 10f")
    r = la.measure(c, "ff", "A", planted_root(root, "lifted", c, lifted))
    assert not r.error, r.error
    assert r.peak > healthy.peak + LIFT, (r.peak, healthy.peak)
    assert sq_stress(r) > sq_stress(healthy) + LIFT, (sq_stress(r), sq_stress(healthy), r.excess[:3])
