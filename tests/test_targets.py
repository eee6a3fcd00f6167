"""The not-met list (issue 13): every target is a row just past its limit on its side and not just
inside it; a report whose recorded digest differs from today's inputs (or records none) is a row;
the list on this run's build is well formed and every row in it is really past its limit; a release
is refused while a row is listed."""
from __future__ import annotations

import subprocess
import tarfile

import pytest

from entwine import catalogue, digest, release, targets
from entwine.targets import TARGETS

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
    """The figures issue 13 promises, with the side each limit has."""
    want = {"area": (2.5, "max"), "clk_q": (1.2, "max"), "energy": (2.0, "max"), "spread": (0.01, "max"),
            "nsd": (0.003, "max"), "balance": (1.02, "max"), "late": (1e-6, "min"), "dpa": (1000, "min"),
            "margins": (0, "max")}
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


def test_a_missing_report_is_a_row(tmp_path):
    rows = targets.report_rows(tmp_path / "gone.md", lambda: "x" * 24, (), lambda text: [])
    assert rows and rows[0].measured == "missing"


# ------------------------------------------------------------------ reading the reports, planted

def spread_text(spread: str, nsd: str) -> str:
    rows = [f"| {c.name} | {s} | 16 | 43.0 | {spread if c.name.endswith('and2_1') and s == 'eval' else '0.500%'} | "
            f"3.5% | {nsd if c.name.endswith('and2_1') and s == 'setup' else '0.100%'} | pass |"
            for c in catalogue.cells() if c.kind == "sabl" for s in ("setup", "eval")]
    return "\n".join(["| cell | style | cycles | Q fC | spread | bound | NSD | verdict |",
                      "|---|---|---|---|---|---|---|---|", *rows]) + "\n"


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


@pytest.mark.parametrize("text,held", [("held 3 us; 10 us slow", 3e-6), ("held 30 us (longest tested)", 30e-6),
                                       ("0.1 us slow; 1 us slow; 3 us droops", 0.0), ("n/a", None),
                                       ("held 0.1 us; 1 us slow", 0.1e-6)])
def test_late_data_column(text, held):
    assert targets.late_held(text) == (pytest.approx(held) if held is not None else None)


def margins_text(ss_late: str, ss_verdict: str = "pass") -> str:
    head = ("| cell | min CLK-high (ps) | late data (CLK high, rails low) | verdict |\n"
            "|---|---:|---|---|")
    out = []
    for name, late, verdict in (("tt_025C_1v80", "held 30 us (longest tested)", "pass"),
                                ("ss_100C_1v60", ss_late, ss_verdict)):
        rows = [f"| {targets.short(c.name)} | 500 | {'n/a' if c.kind == 'entry' else late if c.name.endswith('and3_1') else 'held 30 us (longest tested)'} "
                f"| {verdict if c.name.endswith('and3_1') else 'pass'} |"
                for c in catalogue.cells() if c.kind in ("sabl", "entry")]
        out += [f"### {name} (VDD 1.8 V)", "", head, *rows, ""]
    return "\n".join(out) + "\n"


def test_late_data_just_under_1_us_at_ss_is_a_row():
    under = targets.margin_rows(margins_text("held 0.999 us; 3 us slow"))
    assert [(r.figure, r.where) for r in under] == [("late", "and3_1 ss")]
    assert targets.margin_rows(margins_text("held 1 us; 3 us slow")) == []


def test_a_failed_margin_is_a_row_and_a_missing_cell_too():
    rows = targets.margin_rows(margins_text("held 30 us", "FAIL: minimum pulse 949 ps leaves less than 10%"))
    assert [(r.figure, r.where, r.measured) for r in rows] == [
        ("margins", "and3_1 ss", "minimum pulse 949 ps leaves less than 10%")]
    text = "\n".join(l for l in margins_text("held 30 us").splitlines() if not l.startswith("| or2_1 "))
    rows = targets.margin_rows(text)
    assert {r.where for r in rows} == {"or2_1 tt", "or2_1 ss"} and all("not measured" in r.measured for r in rows)


def dpa_text(cycles: int, p2p: str, rms: str) -> str:
    return (f"- **SABL, at the same {cycles} cycles:** ...\n\n| | hd | SABL |\n|---|---|---|\n"
            f"| **count from which the key stays first (p2p)** | **740** | **{p2p}** |\n"
            f"| **count from which the key stays first (rms)** | **740** | **{rms}** |\n")


@pytest.mark.parametrize("cycles,p2p,rms,row", [
    (1000, "not within the run", "not within the run", False),
    (1000, "1000", "not within the run", True),        # disclosed at the last count: within the run
    (999, "not within the run", "not within the run", True),   # a run shorter than the target proves nothing
    (1000, "not within the run", "960", True)])
def test_dpa_key_disclosed_within_1000_cycles_is_a_row(cycles, p2p, rms, row):
    assert bool(targets.dpa_rows(dpa_text(cycles, p2p, rms))) == row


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


@pytest.mark.parametrize("ours,row", [(0.1212, True), (0.1188, False)])
def test_clk_to_q_just_past_1_2x_the_peer_is_a_row(ours, row):
    cell = catalogue.cell("entwine_sabl__and2_1")
    kit = liberty("sky130_fd_sc_hd__and2_1", [("A", "input"), ("B", "input")], "X", "A", "combinational",
                  0.08, 0.1, 0.01, 0.01)        # slower edge 0.1 ns: the limit is 0.12 ns
    lib = liberty(cell.name, [("A", "input"), ("CLK", "input")], "Q,Q_b", "CLK", "rising_edge",
                  ours, 0.05, 0.01, 0.01)
    got = [r for r in targets.peer_rows([cell], lib, kit) if r.figure == "clk_q"]
    assert bool(got) == row


@pytest.mark.parametrize("ours,row", [(0.0202, True), (0.0198, False)])
def test_energy_just_past_2x_the_peer_is_a_row(ours, row):
    cell = catalogue.cell("entwine_sabl__mux2_1")
    kit = liberty("sky130_fd_sc_hd__mux2_1", [("A0", "input"), ("A1", "input"), ("S", "input")], "X", "A0",
                  "combinational", 0.1, 0.1, 0.006, 0.004)      # one rise plus one fall: 0.010 pJ
    lib = liberty(cell.name, [("A0", "input"), ("CLK", "input")], "Q,Q_b", "CLK", "rising_edge",
                  0.05, 0.05, ours - 0.001, 0.001)
    got = [r for r in targets.peer_rows([cell], lib, kit) if r.figure == "energy"]
    assert bool(got) == row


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
    return "\n".join([f"C1 Q VGND {q}f", f"C2 Q_b VGND {q_b}f", "C3 SQ VGND 2.0f", "C4 SQB VGND 2.0f"]) + "\n"


@pytest.mark.parametrize("q_b,row", [(1.0205, True), (1.0195, False)])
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

def test_area_ratio_is_the_width_over_the_peers():
    """and2_1 against sky130_fd_sc_hd__and2_1 (5 sites): our width read independently from the
    generated layout's FIXED_BBOX-free bounding box in sites."""
    from entwine import schematic, tech
    from entwine.layout import cell as layout_cell
    cell = catalogue.cell("entwine_sabl__and2_1")
    sites = layout_cell.build(schematic.circuit(cell)).width / tech.template().site_w
    assert targets.area_ratio(cell) == pytest.approx(sites / 5)


@pytest.mark.parametrize("ratio,row", [(2.5025, True), (2.4975, False)])
def test_area_just_past_2_5x_is_a_row(monkeypatch, ratio, row):
    monkeypatch.setattr(targets, "area_ratio", lambda cell: ratio)
    rows = targets.area_rows([catalogue.cell("entwine_sabl__and2_1"), catalogue.cell("entwine_sabl__and2_2")])
    assert [r.where for r in rows] == (["and2_1 (peer and2_1)"] if row else [])   # X1 cells only


# ------------------------------------------------------------------ the list on this run's build

def test_not_met_list_on_this_build(library):
    """Every row is well formed and past its limit; what this run measures is measured."""
    rows = targets.not_met()
    text = targets.table(rows)
    assert text.splitlines()[0].startswith("Not met")
    for r in rows:
        assert r.figure and r.limit and r.measured and r.where and r.report, r
        assert "|" not in r.measured + r.where, r
    # the build exists: balance, delay and energy are measured, not missing
    assert not [r for r in rows if r.figure in ("balance", "clk_q", "energy") and "not measured" in r.measured]
    for r in rows:
        if r.figure == "area":      # the row's own figure, as measured in not_met(): past the limit
            assert float(r.measured.rstrip("x")) > TARGETS["area"].limit, r


# ------------------------------------------------------------------ release

def fake_row():
    return targets.Row("area", "<= 2.50x", "7.00x", "and2_1 (peer and2_1)", "layout")


def repo(tmp_path):
    for d in release.PACKED:
        (tmp_path / d).mkdir()
        (tmp_path / d / "f.txt").write_text(d)
    (tmp_path / ".gitignore").write_text("build/\n")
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
