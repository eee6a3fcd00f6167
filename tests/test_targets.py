"""The not-met list (the issues "CI that shows what is not yet met" and "The not-met list tells the whole
truth"): every target is a row 0.1 % past its limit on its side and not
0.1 % inside it, through its real reader; a report whose recorded digest differs from today's inputs
(or records none) is a row, and so is a report, table, column, cell or figure that is missing; the
list on this run's build agrees with figures recomputed here from other sources; a release is
refused while a row is listed, and tags only after it packed."""
from __future__ import annotations

import subprocess
import tarfile

import pytest

from entwine import arrays, catalogue, digest, flow, release, targets, tech
from entwine.checks import late_arrival, margins, spread
from entwine.dpa import report as dpa_report
from entwine.targets import TARGETS

ROOT = targets.ROOT

STEP = 1e-3   # "just past": one part in a thousand of the limit


# ------------------------------------------------------------------ every target, each side of its limit

@pytest.mark.parametrize("key", list(TARGETS))
def test_just_past_the_limit_is_a_row_and_just_inside_is_not(key):
    t = TARGETS[key]
    limit = t.limit if t.limit else 1.0
    worse, better = ((limit * (1 + STEP), limit * (1 - STEP)) if t.sense == "max" else
                     (limit * (1 - STEP), limit * (1 + STEP)))
    if not t.limit:            # a count of failures: one is past a limit of none
        worse, better = 1, 0
    assert targets.miss(t, worse, "cell tt"), (key, worse)
    assert targets.miss(t, better, "cell tt") == [], (key, better)
    assert targets.miss(t, t.limit, "cell tt") == [], "the limit itself is met"


def test_limits_are_the_issues():
    """The figures the issue "CI that shows what is not yet met" promises, with the side each limit has (the
    issue "Cells that evaluate right whenever their inputs arrive": arrival; the issue "OpenSTA must fail what
    fails":
    timing, every period of the sweep agreeing with the simulation; the issue "Cells right whenever their
    inputs arrive": no input max_transition
    below the grid's largest slew, no device past the kit's model-validity voltages; the issue "Dense cells
    with room to route": no X1
    cell wider than 15 um; the issue "Room in the cell": no failure of the router-access check)."""
    want = {"area": (2.5, "max"), "width": (15.0, "max"), "clk_q": (1.2, "max"), "energy": (2.0, "max"), "spread": (0.01, "max"),
            "nsd": (0.003, "max"), "balance": (1.02, "max"), "late": (1e-6, "min"), "dpa": (1000, "min"),
            "margins": (0, "max"), "arrival": (3e-9, "min"), "timing": (0, "max"), "slew": (1.0, "min"),
            "limits": (0, "max"), "access": (0, "max")}
    assert {k: (t.limit, t.sense) for k, t in TARGETS.items()} == want


# ------------------------------------------------------------------ stale reports

def test_a_report_is_fresh_only_with_todays_digest():
    d = "0123456789abcdef01234567"
    assert targets.stale_row("reports/x.md", d, d) == []
    assert targets.stale_row("reports/x.md", d, "f" * 24)            # inputs changed
    assert targets.stale_row("reports/x.md", None, d)                 # no digest recorded
    assert targets.stale_row("reports/x.md", d, None)                 # today's cannot be computed
    assert digest.recorded(f"# R\n\nInputs digest: `{d}` (extracted netlists ...).\n") == d
    assert digest.recorded("# R\n\nno digest\n") is None


@pytest.mark.parametrize("second", [
    "Inputs digest: `fedcba9876543210fedcba98` (extracted netlists ...).",     # a second run's line pasted in
    "Inputs digest: `0123456789abcdef0123` (extracted netlists ...).",         # cut: 20 digits
    "Inputs digest: (none)",                                                   # garbled
])
def test_a_second_or_garbled_digest_line_is_a_row(tmp_path, second):
    """A report with its own digest line and a second, cut or garbled one: digest.recorded raises
    and the report is a row of its own, though its first line matches today's digest."""
    d = "0123456789abcdef01234567"
    text = f"# R\n\nInputs digest: `{d}` (extracted netlists ...).\n{second}\n"
    with pytest.raises(ValueError):
        digest.recorded(text)
    (tmp_path / "r.md").write_text(text)
    rows = targets.report_rows(tmp_path / "r.md", lambda: d, (), lambda text: [])
    assert [r.limit for r in rows] == ["one inputs digest recorded"]


def test_a_missing_report_is_a_row(tmp_path):
    rows = targets.report_rows(tmp_path / "gone.md", lambda: "x" * 24, (), lambda text: [])
    assert rows and rows[0].measured == "missing"


# ------------------------------------------------------------------ reading the reports, planted

def md_table(columns, rows: list[dict]) -> list[str]:
    """A planted table in the writer's columns: each row's named values, '1' in every other column."""
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns),
            *("| " + " | ".join(r.get(c, "1") for c in columns) + " |" for r in rows)]


def spread_text(spread_value: str, nsd: str) -> str:
    rows = [{spread.CELL_COLUMN: c.name, spread.STYLE_COLUMN: s,
             spread.SPREAD_COLUMN: spread_value if c.name.endswith("and2_1") and s == "eval" else "0.500%",
             spread.NSD_COLUMN: nsd if c.name.endswith("and2_1") and s == "setup" else "0.100%"}
            for c in catalogue.cells() if c.kind == "sabl" for s in ("setup", "eval")]
    return "\n".join(md_table(spread.COLUMNS, rows)) + "\n"


@pytest.mark.parametrize("spread,nsd,rows", [("1.010%", "0.100%", ["spread"]), ("0.990%", "0.100%", []),
                                             ("0.500%", "0.301%", ["nsd"]), ("0.500%", "0.299%", [])])
def test_spread_and_nsd_rows_take_the_worse_style(spread, nsd, rows):
    got = targets.spread_rows(spread_text(spread, nsd))
    assert [(r.figure, r.where) for r in got] == [(k, "and2_1 tt") for k in rows]


def test_a_cell_missing_from_the_spread_report_is_a_row():
    text = "\n".join(l for l in spread_text("0.5%", "0.1%").splitlines() if "xor2_1" not in l)
    got = targets.spread_rows(text)
    assert {(r.figure, r.where) for r in got} == {("spread", "xor2_1"), ("nsd", "xor2_1")}
    assert all(r.measured.startswith("not measured") for r in got)


def test_a_spread_figure_that_is_not_a_percentage_is_a_row():
    got = targets.spread_rows(spread_text("n/a", "0.1%"))
    assert [(r.figure, r.where) for r in got] == [("spread", "and2_1")] and "not measured" in got[0].measured


@pytest.mark.parametrize("text,held", [("held 3 us; 10 us slow", 3e-6), ("held 30 us (longest tested)", 30e-6),
                                       ("0.1 us slow; 1 us slow; 3 us droops", 0.0), ("n/a", None),
                                       ("held 0.1 us; 1 us slow", 0.1e-6)])
def test_late_data_column(text, held):
    assert targets.late_held(text) == (pytest.approx(held) if held is not None else None)


def margins_text(ss_late: str, ss_verdict: str = "pass", tt_verdict: str = "pass", failing: str = "and3_1") -> str:
    """A margins report where every cell passes but `failing` (its late data at ss, its verdicts)."""
    out = []
    for name, late, verdict in (("tt_025C_1v80", "held 30 us (longest tested)", tt_verdict),
                                ("ss_100C_1v60", ss_late, ss_verdict)):
        rows = [{margins.CELL_COLUMN: targets.short(c.name),
                 margins.LATE_COLUMN: "n/a" if c.kind == "entry" else late if c.name.endswith(failing)
                 else "held 30 us (longest tested)",
                 margins.VERDICT_COLUMN: verdict if c.name.endswith(failing) else "pass"}
                for c in catalogue.cells() if c.kind in ("sabl", "entry")]
        out += [f"### {name} (VDD 1.8 V)", "", *md_table(margins.COLUMNS, rows), ""]
    return "\n".join(out) + "\n"


def arrival_text(tt_and3_1: str) -> str:
    """The late-arrival table with every cell right up to 3 ns at every corner but and3_1 at tt."""
    rows = [{**{col: "3 ns (every arrival)" for col in late_arrival.CORNER_COLUMNS.values()},
             late_arrival.CELL_COLUMN: targets.short(c.name), "failing cycles (tt/ss/ff)": "0/0/0 of 1",
             "slowest after the last rail, x early (tt/ss/ff)": "1.00/1.00/1.00", "first failure": "-"}
            for c in late_arrival.subjects()]
    for r in rows:
        if r[late_arrival.CELL_COLUMN] == "and3_1":
            r[late_arrival.CORNER_COLUMNS["tt"]] = tt_and3_1
    return "\n".join([late_arrival.HEADING, "", *md_table(late_arrival.COLUMNS, rows)]) + "\n"


def test_a_cell_not_right_up_to_3_ns_is_a_row_and_an_unreadable_figure_too():
    assert targets.arrival_rows(arrival_text("3 ns (every arrival)")) == []
    rows = targets.arrival_rows(arrival_text("0.5 ns (0.75 ns fails)"))
    assert [(r.figure, r.where, r.measured) for r in rows] == [
        ("arrival", "and3_1 tt", f"0.5 ns (0.75 ns fails); {catalogue.precharge_gap('and3_1')}")]
    rows = targets.arrival_rows(arrival_text("error"))
    assert [(r.figure, r.where) for r in rows] == [("arrival", "and3_1 tt")] and "not measured" in rows[0].measured
    rows = targets.arrival_rows(arrival_text("3 ns (every arrival)").replace(
        "| xor3_1 | 3 ns (every arrival)", "| xor3_1 | none (0.25 ns fails)"))
    assert [(r.where, r.measured) for r in rows] == [
        ("xor3_1 tt", f"none (0.25 ns fails); {catalogue.REASON_SUMMARY[catalogue.SLOW_AT_SS]}")]
    rows = targets.arrival_rows(arrival_text("3 ns (every arrival)").replace(
        "| and2_1 | 3 ns (every arrival)", "| and2_1 | 2 ns (3 ns fails)"))
    assert [(r.where, r.measured) for r in rows] == [("and2_1 tt", "2 ns (3 ns fails)")]   # it has the fix
    gone = "\n".join(l for l in arrival_text("3 ns (every arrival)").splitlines() if not l.startswith("| or2_1 "))
    assert {r.where for r in targets.arrival_rows(gone)} == {f"or2_1 {k}" for k in late_arrival.CORNER_NAMES}


def test_late_data_just_under_1_us_at_ss_is_a_row():
    under = targets.margin_rows(margins_text("held 0.999 us; 3 us slow"))
    assert [(r.figure, r.where) for r in under] == [("late", "and3_1 ss")]
    assert targets.margin_rows(margins_text("held 1.001 us; 3 us slow")) == []
    assert targets.margin_rows(margins_text("held 1 us; 3 us slow")) == []       # the limit itself is met


@pytest.mark.parametrize("late", ["n/a", "-", ""])
def test_a_sabl_cell_without_a_late_data_figure_at_ss_is_a_row(late):
    rows = targets.margin_rows(margins_text(late))
    assert [(r.figure, r.where) for r in rows] == [("late", "and3_1 ss")] and "not measured" in rows[0].measured


def test_a_cell_without_a_verdict_is_a_row():
    rows = targets.margin_rows(margins_text("held 30 us", ""))
    assert [(r.figure, r.where, r.measured) for r in rows] == [("margins", "and3_1 ss", "not measured: no verdict")]


def test_a_failed_margin_is_a_row_and_a_missing_cell_too():
    rows = targets.margin_rows(margins_text("held 30 us", "FAIL: minimum pulse 949 ps leaves less than 10%"))
    assert [(r.figure, r.where, r.measured) for r in rows] == [
        ("margins", "and3_1 ss", "minimum pulse 949 ps leaves less than 10%")]
    text = "\n".join(l for l in margins_text("held 30 us").splitlines() if not l.startswith("| or2_1 "))
    rows = targets.margin_rows(text)
    assert {r.where for r in rows} == {"or2_1 tt", "or2_1 ss"} and all("not measured" in r.measured for r in rows)


def test_a_cell_past_the_ss_margins_that_resisted_sizing_says_what_was_tried():
    """catalogue.SS_MARGIN_MISSES gives the row its measured attempts at ss, and only at ss."""
    rows = targets.margin_rows(margins_text("held 30 us", "FAIL: minimum pulse 946 ps", "FAIL: planted", "xor3_1"))
    by = {r.where: r.measured for r in rows}
    assert by["xor3_1 ss"] == f"minimum pulse 946 ps; tried: {catalogue.SS_MARGIN_MISSES['xor3_1']}"
    assert by["xor3_1 tt"] == "planted"
    rows = targets.margin_rows(margins_text("held 30 us", "FAIL: minimum pulse 949 ps"))
    assert [r.measured for r in rows] == ["minimum pulse 949 ps"]     # and3_1 has no such entry


def dpa_text(cycles: int, p2p: str, rms: str) -> str:
    """A planted reports/dpa.md in the words the report writes (SABL run length, disclosure rows)."""
    return (f"- **SABL, at the same {cycles} cycles:** ...\n\n| | hd | SABL |\n|---|---|---|\n"
            f"| **count from which the key stays first (p2p)** | **740** | **{p2p}** |\n"
            f"| **count from which the key stays first (rms)** | **740** | **{rms}** |\n")


NOT = "not within the run"


@pytest.mark.parametrize("cycles,p2p,rms,row", [
    (1001, NOT, NOT, False),                   # 0.1 % past the 1000 cycles: met
    (1000, NOT, NOT, False),                   # the limit itself
    (999, NOT, NOT, True),                     # a run shorter than the target proves nothing
    (2000, "1002", NOT, False),                # held 1001 cycles
    (2000, "1000", NOT, True),                 # held 999: disclosed at the 1000th count
    (1000, "1000", NOT, True),                 # disclosed at the last count: within the run
    (1000, NOT, "960", True)])
def test_dpa_key_disclosed_within_1000_cycles_is_a_row(cycles, p2p, rms, row):
    assert bool(targets.dpa_rows(dpa_text(cycles, p2p, rms))) == row


def test_the_planted_dpa_text_is_in_the_reports_words():
    assert dpa_report.RUN_LENGTH.format(1000) in dpa_text(1000, NOT, NOT)
    assert f"| **{dpa_report.STAYS_FIRST.format('rms')}** |" in dpa_text(1000, NOT, NOT)
    assert dpa_report.NOT_DISCLOSED == NOT


@pytest.mark.parametrize("count", ["960 cycles", "?", ""])
def test_a_dpa_count_that_is_no_number_is_a_row(count):
    rows = targets.dpa_rows(dpa_text(1000, count, NOT))
    assert len(rows) == 1 and rows[0].measured.startswith("not measured")


def test_a_dpa_report_without_counts_is_a_row():
    assert targets.dpa_rows("# DPA\n\nnothing\n")[0].measured.startswith("not measured")


# ------------------------------------------------------------------ delay and energy against the peer, planted

def liberty(cell: str, pins: list[tuple[str, str]], out: str, related: str, kind: str, rise: float, fall: float,
            e_rise: float, e_fall: float) -> str:
    """A one-cell Liberty with flat 2x2 tables (the value at any point is the table's value)."""
    def tab(name, v):
        return (f'{name} ("t") {{ index_1("0.01, 1.5"); index_2("0.0005, 0.1"); '
                f'values("{v}, {v}", "{v}, {v}"); }}')
    ins = "".join(f'pin ("{p}") {{ direction : "{d}"; capacitance : 0.002; }}\n' for p, d in pins)
    timing = (f'timing () {{ related_pin : "{related}"; timing_type : "{kind}"; '
              f'{tab("cell_rise", rise)} {tab("cell_fall", fall)} }}')
    power = f'internal_power () {{ related_pin : "{related}"; {tab("rise_power", e_rise)} {tab("fall_power", e_fall)} }}'
    outs = "".join(f'pin ("{o}") {{ direction : "output"; {power} {timing} }}\n' for o in out.split(","))
    return f'library ("x") {{ cell ("{cell}") {{ {ins}{outs} }} }}\n'


def clk_q_rows(ours: float) -> list:
    cell = catalogue.cell("entwine_sabl__and2_1")
    kit = liberty("sky130_fd_sc_hd__and2_1", [("A", "input"), ("B", "input")], "X", "A", "combinational",
                  0.08, 0.1, 0.01, 0.01)        # slower edge 0.1 ns: the limit is 0.12 ns
    lib = liberty(cell.name, [("A", "input"), ("CLK", "input")], "Q,Q_b", "CLK", "rising_edge",
                  ours, 0.05, 0.01, 0.01)
    return [r for r in targets.peer_rows([cell], lib, kit) if r.figure == "clk_q"]


def energy_rows(ours: float) -> list:
    cell = catalogue.cell("entwine_sabl__mux2_1")
    kit = liberty("sky130_fd_sc_hd__mux2_1", [("A0", "input"), ("A1", "input"), ("S", "input")], "X", "A0",
                  "combinational", 0.1, 0.1, 0.006, 0.004)      # one rise plus one fall: 0.010 pJ
    lib = liberty(cell.name, [("A0", "input"), ("CLK", "input")], "Q,Q_b", "CLK", "rising_edge",
                  0.05, 0.05, ours - 0.001, 0.001)
    return [r for r in targets.peer_rows([cell], lib, kit) if r.figure == "energy"]


@pytest.mark.parametrize("ours,row", [(0.12012, True), (0.11988, False)])
def test_clk_to_q_just_past_1_2x_the_peer_is_a_row(ours, row):
    assert bool(clk_q_rows(ours)) == row


@pytest.mark.parametrize("ours,row", [(0.02002, True), (0.01998, False)])
def test_energy_just_past_2x_the_peer_is_a_row(ours, row):
    assert bool(energy_rows(ours)) == row


def test_the_peer_arc_is_from_A_else_the_first_input():
    assert targets.peer_pins('pin ("B") { direction : "input"; } pin ("A") { direction : "input"; } '
                             'pin ("X") { direction : "output"; }') == ("A", "X")
    assert targets.peer_pins('pin ("A1") { direction : "input"; } pin ("A2") { direction : "input"; } '
                             'pin ("X") { direction : "output"; }') == ("A1", "X")


def test_a_cell_missing_from_our_liberty_is_a_row():
    cell = catalogue.cell("entwine_sabl__and2_1")
    kit = liberty("sky130_fd_sc_hd__and2_1", [("A", "input")], "X", "A", "combinational", 0.1, 0.1, 0.01, 0.01)
    rows = targets.peer_rows([cell], 'library ("x") { }', kit)
    assert {r.figure for r in rows} == {"clk_q", "energy"} and all("not measured" in r.measured for r in rows)


# ------------------------------------------------------------------ balance, planted netlists

def netlist(q: float, q_b: float) -> str:
    """Wiring capacitance q on Q and q_b on Q_b; the same device on each node (a node without its
    devices' junctions is not a balanced one: entwine.checks.balance fails it)."""
    devices = [f"X{k} {n} CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42 l=0.15"
               for k, n in enumerate(("Q", "Q_b", "SQ", "SQB"))]
    return "\n".join([*devices, f"C1 Q VGND {q}f", f"C2 Q_b VGND {q_b}f", "C3 SQ VGND 2.0f", "C4 SQB VGND 2.0f"]) + "\n"


@pytest.mark.parametrize("q_b,row", [(1.0205, True), (1.0195, False), (1.02102, True), (1.01898, False)])
def test_balance_just_past_1_02_is_a_row(tmp_path, q_b, row):
    cell = catalogue.cell("entwine_sabl__and2_1")
    (tmp_path / f"{cell.name}.pex.spice").write_text(netlist(1.0, q_b))
    assert bool(targets.balance_rows([cell], tmp_path)) == row
    (tmp_path / f"{cell.name}.pex.spice").write_text(netlist(q_b, 1.0))   # the other side
    assert bool(targets.balance_rows([cell], tmp_path)) == row


def test_balance_without_a_netlist_is_a_row(tmp_path):
    rows = targets.balance_rows([catalogue.cell("entwine_sabl__and2_1")], tmp_path)
    assert len(rows) == 1 and "not measured" in rows[0].measured


# ------------------------------------------------------------------ area

def lef_widths(text: str) -> dict[str, float]:
    """MACRO name -> SIZE width (um) of a LEF, read here with its own pattern."""
    import re
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^MACRO (\S+)\s*$.*?^\s*SIZE ([\d.]+) BY [\d.]+ ;", text, re.M | re.S)}


def independent_area_ratios() -> dict[str, float]:
    """X1 cell -> our width in the committed LEF (held equal to the regenerated one by
    tests/test_views_lef.py) over its hd peer's width in the kit's LEF: apart from area_ratio, which
    takes the layout generator's width and the kit's .mag bounding box."""
    ours = lef_widths((ROOT / "lib" / "entwine_sabl.lef").read_text())
    kit = lef_widths(tech.hd("lef", "sky130_fd_sc_hd.lef").read_text())
    return {c.name: ours[c.name] / kit[c.hd_peer] for c in catalogue.cells() if c.drive == 1}


def test_area_ratio_is_the_lef_width_over_the_peers_lef_width():
    """Every X1 cell: the reader's figure equals the one recomputed from the two LEFs."""
    ratios = independent_area_ratios()
    assert ratios["entwine_sabl__and2_1"] == pytest.approx(43 / 5)    # 43 sites against hd and2_1's 5
    for name, want in ratios.items():
        assert targets.area_ratio(catalogue.cell(name)) == pytest.approx(want, rel=1e-9), name


def plant_and2_1_width(monkeypatch, width: float):
    """and2_1's layout generator (whichever the catalogue names) planted to draw a cell `width` wide."""
    real = flow.generator
    planted = type("Planted", (), {"build": staticmethod(lambda circuit, choice=0: type("Lay", (), {"width": width})())})
    monkeypatch.setattr(flow, "generator", lambda cell: planted if cell.name.endswith("and2_1") else real(cell))


def area_rows_at(monkeypatch, ratio: float) -> list:
    """The area reader on and2_1 (and the X2 cell, never a row) whose generated layout is `ratio`
    times as wide as the kit's and2_1: only the layout generator is planted."""
    plant_and2_1_width(monkeypatch, ratio * arrays.kit_width("sky130_fd_sc_hd__and2_1"))
    return targets.area_rows([catalogue.cell("entwine_sabl__and2_1"), catalogue.cell("entwine_sabl__and2_2")])


def width_rows_at(monkeypatch, um: float) -> list:
    """The width reader on and2_1 (and the X2 cell, never a row) whose generated layout is `um` wide."""
    plant_and2_1_width(monkeypatch, um / tech.UNIT_UM)
    return targets.width_rows([catalogue.cell("entwine_sabl__and2_1"), catalogue.cell("entwine_sabl__and2_2")])


@pytest.mark.parametrize("um,row", [(15.015, True), (14.985, False)])
def test_width_just_past_15_um_is_a_row(monkeypatch, um, row):
    rows = width_rows_at(monkeypatch, um)
    assert [r.where for r in rows] == (["and2_1"] if row else [])   # X1 cells only


@pytest.mark.parametrize("ratio,row", [(2.5025, True), (2.4975, False)])
def test_area_just_past_2_5x_is_a_row(monkeypatch, ratio, row):
    rows = area_rows_at(monkeypatch, ratio)
    assert [r.where for r in rows] == (["and2_1 (peer and2_1)"] if row else [])   # X1 cells only


def timing_text(conservative: int = 0, first_pass: int | None = None) -> str:
    """A reports/timing.md of every chain's sweeps: the simulation fails below the middle period (or
    below period index `first_pass`), OpenSTA agrees except at `conservative` periods just above it
    (violated where the simulation passes)."""
    from entwine.views import window_sweep as ws
    points = []
    for chain in ws.CHAINS:
        for k, periods in chain.periods.items():
            mid = len(periods) // 2 if first_pass is None else first_pass
            for n, p in enumerate(periods):
                sim_ok = n >= mid
                met = sim_ok and not (mid <= n < mid + conservative)
                sta = ws.Sta(0.05 if met else -0.05, 0.3, 0.1, 0.1, "")
                points.append(ws.Point(chain.top, k, p, 65 if sim_ok else 60, 65, sta, ws.planned_cycles(chain)))
    return ws.report(points, "0" * 24)


@pytest.mark.parametrize("first_pass, row", [(0, "passes"), (1, None), (9, None), (10, "fails")])
def test_a_sweep_without_a_boundary_is_a_row(first_pass, row):
    """Just past each side: the simulation passing at every period, or failing at every one (the
    chain wrong however slow the clock), is a row per chain and corner even where every verdict
    agrees; one failing (or one passing) period at either end is a boundary, and no row."""
    from entwine.views import window_sweep as ws
    assert all(len(p) == 10 for c in ws.CHAINS for p in c.periods.values())
    rows = targets.timing_rows(timing_text(0, first_pass))
    if row is None:
        assert rows == []
    else:
        assert [r.where for r in rows] == [f"{c.top} {k}" for c in ws.CHAINS for k in c.periods]
        assert all(f"the simulation {row} at every period" in r.measured for r in rows)


def test_timing_rows_count_the_periods_where_opensta_and_the_simulation_differ():
    from entwine.views import window_sweep as ws
    assert targets.timing_rows(timing_text(0)) == []
    rows = targets.timing_rows(timing_text(2))
    assert [(r.figure, r.where) for r in rows] == [("timing", f"{c.top} {k}") for c in ws.CHAINS for k in c.periods]
    assert all(r.measured.startswith("2 periods") and "OpenSTA conservative" in r.measured for r in rows)
    last, corner = ws.CHAINS[-1], list(ws.CHAINS[-1].periods)[-1]
    cut = timing_text(0).split(f"## {ws.section_title(last.top, corner)}")[0]
    assert [(r.where, "not measured" in r.measured) for r in targets.timing_rows(cut)] == [(f"{last.top} {corner}", True)]


# ------------------------------------------------------------------ router access of the LEF

def access_lef(tmp, name: str, met2: int = 0):
    """A LEF holding one macro `name` as Magic writes one (2.3 um wide, pin A an li1 strip on hd's
    track grid, the rails) with `met2` met2 stubs in its OBS: that many router-access failures."""
    obs = "".join(f"      LAYER met2 ;\n        RECT {0.3 + k * 0.5:.3f} 1.0 {0.44 + k * 0.5:.3f} 1.5 ;\n"
                  for k in range(met2))
    text = f"""VERSION 5.7 ;
MACRO {name}
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.960 1.235 1.420 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
{"  OBS" + chr(10) + obs + "  END" if obs else ""}
END {name}
END LIBRARY
"""
    path = tmp / f"access_{met2}.lef"
    path.write_text(text)
    return path


def test_a_cell_failing_router_access_is_one_row_naming_its_failures(tmp_path):
    cells = [catalogue.cell("entwine_sabl__and2_1")]
    rows = targets.access_rows(cells, access_lef(tmp_path, cells[0].name, met2=2))
    assert [(r.figure, r.where, r.measured) for r in rows] == [("access", "and2_1", "met2 OBS: 2 shapes")]
    assert targets.access_rows(cells, access_lef(tmp_path, cells[0].name)) == []


def test_a_lef_or_macro_that_cannot_be_judged_is_a_row(tmp_path):
    """A missing or cut LEF is one row; a catalogue cell whose macro is not in it is a row of that
    cell: never 'met'."""
    cells = [catalogue.cell("entwine_sabl__and2_1"), catalogue.cell("entwine_sabl__xor2_1")]
    rows = targets.access_rows(cells, tmp_path / "gone.lef")
    assert [(r.where, r.measured.startswith("not measured") and "no such LEF file" in r.measured)
            for r in rows] == [("-", True)]
    cut = tmp_path / "cut.lef"
    cut.write_text(access_lef(tmp_path, cells[0].name).read_text()[:300])
    assert [r.where for r in targets.access_rows(cells, cut)] == ["-"]
    rows = targets.access_rows(cells, access_lef(tmp_path, cells[0].name))
    assert [(r.where, "no MACRO entwine_sabl__xor2_1" in r.measured) for r in rows] == [("xor2_1", True)]


def test_access_rows_sit_with_their_target_in_the_list():
    """ORDER takes every target's key: the access rows sort after the balance rows, before the DPA's."""
    assert "access" in targets.ORDER
    assert targets.ORDER.index("balance") < targets.ORDER.index("access") < targets.ORDER.index("dpa")


# ------------------------------------------------------------------ every target kind, through its reader

def plant(key: str, value: float, monkeypatch, tmp) -> list:
    """The rows of `key`'s real reader on a planted input whose figure is `value`."""
    if key == "area":
        return area_rows_at(monkeypatch, value)
    if key == "width":
        return width_rows_at(monkeypatch, value)
    if key == "clk_q":
        return clk_q_rows(value * 0.1)          # the planted peer's slower edge: 0.1 ns
    if key == "energy":
        return energy_rows(value * 0.010)       # the planted peer's rise plus fall: 0.010 pJ
    if key in ("spread", "nsd"):
        text = spread_text(f"{value:.4%}", "0.100%") if key == "spread" else spread_text("0.500%", f"{value:.4%}")
        return [r for r in targets.spread_rows(text) if r.figure == key]
    if key == "balance":
        cell = catalogue.cell("entwine_sabl__and2_1")
        (tmp / f"{cell.name}.pex.spice").write_text(netlist(1.0, value))
        return targets.balance_rows([cell], tmp)
    if key == "late":
        return [r for r in targets.margin_rows(margins_text(f"held {value * 1e6:.4f} us; 3 us slow")) if r.figure == key]
    if key == "margins":
        return targets.margin_rows(margins_text("held 30 us", "pass" if value == 0 else "FAIL: planted"))
    if key == "arrival":
        return targets.arrival_rows(arrival_text(f"{value * 1e9:.4f} ns (every arrival)"))
    if key == "dpa":      # disclosed from value + 1: the key held `value` cycles
        return targets.dpa_rows(dpa_text(4000, str(int(round(value)) + 1), NOT))
    if key == "timing":
        return targets.timing_rows(timing_text(conservative=int(round(value))))
    if key == "slew":      # and2_1's A at `value` times the grid
        cells = [catalogue.cell("entwine_sabl__and2_1")]
        text = slew_lib(cells, lambda c, p: 1.5 * (value if p == "A" else 1.0))
        return targets.slew_rows(cells, text, "tt", lambda c, k: 1.5)
    if key == "limits":    # `value` devices of and2_1 past a limit at ss
        return targets.limits_rows(limits_text_with(int(round(value))))
    if key == "access":    # and2_1's macro with `value` failures (a met2 stub in its OBS)
        return targets.access_rows([catalogue.cell("entwine_sabl__and2_1")],
                                   access_lef(tmp, "entwine_sabl__and2_1", met2=int(round(value))))
    raise AssertionError(f"no planted case for the target {key}")


@pytest.mark.parametrize("key", list(TARGETS))
def test_every_target_kind_through_its_reader(monkeypatch, tmp_path, key):
    """0.1 % past the limit is a row of that target, 0.1 % inside is none (a count of failures: one
    and none)."""
    t = TARGETS[key]
    if t.limit:
        worse, better = (t.limit * (1 + STEP), t.limit * (1 - STEP)) if t.sense == "max" else \
                        (t.limit * (1 - STEP), t.limit * (1 + STEP))
    else:
        worse, better = 1, 0
    past = plant(key, worse, monkeypatch, tmp_path)
    assert past and all(r.figure == key and "not measured" not in r.measured for r in past), (key, worse, past)
    assert plant(key, better, monkeypatch, tmp_path) == [], (key, better)


# ------------------------------------------------------------------ a renamed column is a row

def renamed(text: str, column: str) -> str:
    out = text.replace(f"| {column} |", f"| {column} (renamed) |")
    assert out != text, column
    return out


READERS = {"spread.md": (targets.spread_rows, targets.SPREAD_COLUMNS, {"spread", "nsd"}),
           "margins.md": (targets.margin_rows, targets.MARGIN_COLUMNS, {"margins", "late"}),
           "margins.md late arrival": (targets.arrival_rows, late_arrival.COLUMNS, {"arrival"}),
           "timing.md": (targets.timing_rows, ("period (ns)", "agree"), {"timing"})}


@pytest.mark.parametrize("report,column", [(r, c) for r, (_, cols, _) in READERS.items() for c in cols])
def test_a_renamed_report_column_is_a_row(report, column):
    """The committed report with one column the reader needs renamed: a row for each of its targets."""
    reader, _, figures = READERS[report]
    rows = reader(renamed((ROOT / "reports" / report.split()[0]).read_text(), column))
    assert {r.figure for r in rows} == figures
    assert all("not measured" in r.measured and repr(column) in r.measured for r in rows)


@pytest.mark.parametrize("words", [dpa_report.SABL_COLUMN, dpa_report.STAYS_FIRST.format("p2p"),
                                   dpa_report.STAYS_FIRST.format("rms"), dpa_report.RUN_LENGTH.format(1000)])
def test_renamed_dpa_words_are_a_row(words):
    text = dpa_text(1000, NOT, NOT)
    assert targets.dpa_rows(text) == []
    bad = text.replace(words, "X" + words[1:])
    assert bad != text
    rows = targets.dpa_rows(bad)
    assert len(rows) == 1 and rows[0].measured.startswith("not measured")


def test_reader_columns_are_the_writers():
    """One definition: the readers take the writers' columns, and the committed reports carry them."""
    assert targets.SPREAD_COLUMNS is spread.COLUMNS and targets.MARGIN_COLUMNS is margins.COLUMNS
    for report, columns in (("spread.md", spread.COLUMNS), ("margins.md", margins.COLUMNS),
                            ("margins.md", late_arrival.COLUMNS)):
        assert "| " + " | ".join(columns) + " |" in (ROOT / "reports" / report).read_text(), report


# ------------------------------------------------------------------ the list on this run's build

def test_not_met_list_on_this_build(library):
    """Every row is well formed; what this run measures is measured; the area rows are exactly the X1
    cells whose width, recomputed from the LEFs, is past 2.5x, with that figure; the width rows exactly
    those wider than 15 um in our LEF."""
    rows = targets.not_met()
    text = targets.table(rows)
    assert text.splitlines()[0].startswith("Not met")
    for r in rows:
        assert r.figure and r.limit and r.measured and r.where and r.report, r
        assert "|" not in r.measured + r.where, r
    assert not [r for r in rows if r.figure in ("balance", "clk_q", "energy") and "not measured" in r.measured]
    want = {targets.short(n): v for n, v in independent_area_ratios().items() if v > TARGETS["area"].limit}
    got = {r.where.split()[0]: float(r.measured.rstrip("x")) for r in rows if r.figure == "area"}
    assert got.keys() == want.keys()
    for name, v in want.items():
        assert got[name] == pytest.approx(v, abs=0.006), name     # shown with 2 decimals
    ours = lef_widths((ROOT / "lib" / "entwine_sabl.lef").read_text())
    wide = {targets.short(c.name): ours[c.name] for c in catalogue.cells() if c.drive == 1 and ours[c.name] > 15.0}
    got = {r.where: float(r.measured.removesuffix(" um")) for r in rows if r.figure == "width"}
    assert got == pytest.approx(wide, abs=0.006)


# ------------------------------------------------------------------ release

def fake_row():
    return targets.Row("area", "<= 2.50x", "7.00x", "and2_1 (peer and2_1)", "layout")


def repo(tmp_path):
    for d in release.PACKED:
        (tmp_path / d).mkdir()
        (tmp_path / d / "f.txt").write_text(d)
    (tmp_path / ".gitignore").write_text("build\n")
    for cmd in (["init", "-q"], ["add", "-A"],
                ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "x"]):
        subprocess.run(["git", *cmd], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path


def tags(root):
    return subprocess.run(["git", "tag"], cwd=root, capture_output=True, text=True).stdout.split()


def test_release_is_refused_while_a_row_is_listed(tmp_path):
    root = repo(tmp_path)
    with pytest.raises(release.Refused, match="1 target"):
        release.release(root, "0.1.0", [fake_row()])
    assert tags(root) == [] and not (root / "build").exists()


def test_release_with_no_row_tags_and_packs(tmp_path):
    root = repo(tmp_path)
    subprocess.run(["git", "config", "user.name", "t"], cwd=root, check=True)
    subprocess.run(["git", "config", "user.email", "t@t"], cwd=root, check=True)
    path = release.release(root, "0.1.0", [])
    assert tags(root) == ["v0.1.0"]
    with tarfile.open(path) as tar:
        assert sorted(tar.getnames()) == [f"entwine_sabl-0.1.0/{d}/f.txt" for d in sorted(release.PACKED)]


def test_release_refuses_a_dirty_tree_and_a_bad_version(tmp_path):
    root = repo(tmp_path)
    with pytest.raises(release.Refused, match="x.y.z"):
        release.release(root, "next", [])
    (root / "lib" / "f.txt").write_text("changed")
    with pytest.raises(release.Refused, match="uncommitted"):
        release.release(root, "0.1.0", [])
    assert tags(root) == []


def test_a_failed_pack_leaves_no_tag(tmp_path):
    root = repo(tmp_path)
    (root / "build").write_text("not a folder")        # build/release cannot be made
    with pytest.raises(OSError):
        release.release(root, "0.1.0", [])
    assert tags(root) == []


def test_a_failed_tag_leaves_no_archive(tmp_path, monkeypatch):
    root = repo(tmp_path)
    real = release.git

    def git(root_, *args):
        if args[:2] == ("tag", "-a"):
            raise release.Refused("git tag: planted failure")
        return real(root_, *args)
    monkeypatch.setattr(release, "git", git)
    with pytest.raises(release.Refused, match="planted"):
        release.release(root, "0.1.0", [])
    assert tags(root) == [] and not list((root / "build" / "release").glob("*"))


def test_an_existing_tag_is_refused(tmp_path):
    root = repo(tmp_path)
    subprocess.run(["git", "tag", "v0.1.0"], cwd=root, check=True)
    with pytest.raises(release.Refused, match="exists"):
        release.release(root, "0.1.0", [])
    assert not (root / "build").exists()


# --- input max_transition against the characterization grid (the issue "Cells right whenever their inputs
# arrive", part "The Liberty stops apologising") ---------------------------

def slew_lib(cells, value_of) -> str:
    """A Liberty with every input pin of `cells`, max_transition value_of(cell, pin) (None: no attribute)."""
    out = ["library (fake) {"]
    for c in cells:
        out.append(f'  cell ("{c.name}") {{')
        for pin in [*c.data_pins, *(["CLK"] if c.clocked else [])]:
            v = value_of(c, pin)
            out.append(f'    pin ("{pin}") {{ direction : "input"; ' +
                       (f"max_transition : {v:.7f}; " if v is not None else "") + "}")
        out.append("  }")
    return "\n".join(out + ["}"]) + "\n"


SLEW_CELLS = [catalogue.cell("entwine_sabl__and2_1"), catalogue.cell("entwine_sabl__xor3_1"),
              catalogue.cell("entwine_sabl__exit_1")]


def grid_of(cell, corner):
    return {"tt": 1.5, "ss": 5.0, "ff": 1.5}[corner]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_a_max_transition_at_the_grid_is_no_row(corner):
    text = slew_lib(SLEW_CELLS, lambda c, p: grid_of(c, corner))
    assert targets.slew_rows(SLEW_CELLS, text, corner, grid_of) == []


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_one_pin_just_below_the_grid_is_one_row(corner):
    """0.1 % below on xor3_1's B_b alone: one row, the other pins and cells pass; 0.1 % above passes."""
    for factor, want in ((1 - STEP, ["xor3_1 B_b " + corner]), (1 + STEP, [])):
        text = slew_lib(SLEW_CELLS, lambda c, p: grid_of(c, corner) * (factor if (c.name.endswith("xor3_1")
                                                                                and p == "B_b") else 1))
        assert [r.where for r in targets.slew_rows(SLEW_CELLS, text, corner, grid_of)] == want


def test_a_missing_pin_or_limit_is_a_row():
    text = slew_lib(SLEW_CELLS, lambda c, p: None if p == "A_b" and c.name.endswith("and2_1") else 1.5)
    assert [r.where for r in targets.slew_rows(SLEW_CELLS, text, "tt", grid_of)] == ["and2_1 A_b tt"]
    text = slew_lib(SLEW_CELLS[1:], lambda c, p: 1.5)
    assert {r.where.split()[0] for r in targets.slew_rows(SLEW_CELLS, text, "tt", grid_of)} == {"and2_1"}


def test_the_grid_is_the_peers_largest_input_transition():
    assert targets.grid_slew(catalogue.cell("entwine_sabl__and2_1"), "tt") == pytest.approx(1.5)
    assert targets.grid_slew(catalogue.cell("entwine_sabl__and2_1"), "ss") == pytest.approx(5.0)


def limits_text_with(devices: int) -> str:
    """reports/margins.md's device-limits table: `devices` transistors of and2_1 past a limit at ss."""
    from entwine.checks import device_limits as dl
    from entwine.checks import late_arrival as la
    by = {}
    for c in la.limit_subjects():
        for k in la.CORNER_NAMES:
            ex = ([dl.Excess(f"X{n}", "gate-drain", 2.0, dl.VMAX) for n in range(devices)]
                  if c.name.endswith("__and2_1") and k == "ss" else [])
            by[(c.name, k)] = la.Verdict(c.name, k, la.ARRIVALS[-1], 0, 10, 1.0, "", [], ex, 1.9)
    return "\n".join(la.limits_table(by, [c.name for c in la.limit_subjects()])) + "\n"
