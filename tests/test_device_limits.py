"""Device voltage limits (the issue "Cells right whenever their inputs arrive", part "Device limits"): the
probes, every limit planted just past and just inside on
each side, one device failing among many, the extremes read in both orders, and the report's table
read back by the not-met list (the measured runs are tests/test_arrival.py's)."""
from __future__ import annotations

from pathlib import Path

import pytest

from entwine import catalogue, targets
from entwine.checks import device_limits as dl
from entwine.checks import late_arrival as la

STEP = 0.001    # 0.1 % past and inside each limit

NETLIST = """* a two-device cell
.subckt cell A CLK VGND VNB VPB VPWR Q
X0 N1 A W VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR CLK N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
C0 N1 VGND 1f
.ends
.subckt other A VGND VNB
X0 A A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


@pytest.fixture
def devices(tmp_path: Path):
    net = tmp_path / "cell.spice"
    net.write_text(NETLIST)
    return dl.fets(net, "cell")


def test_fets_of_one_subcircuit(devices):
    assert [(f.name, f.kind, f.d, f.g, f.s, f.b) for f in devices] == [
        ("X0", "n", "N1", "A", "W", "VNB"), ("X1", "p", "VPWR", "CLK", "N1", "VPB")]


def test_probes_name_pins_at_the_top_and_inner_nets_in_the_instance(devices):
    lines = dl.probe_lines(devices, ["A", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"])
    assert lines[:3] == ["let dl0 = v(xdut.n1) - v(xdut.w)", "meas tran dlhi0 max dl0", "meas tran dllo0 min dl0"]
    assert any("v(vpwr) - v(xdut.n1)" in ln for ln in lines) and any("v(a) - v(xdut.n1)" in ln for ln in lines)
    assert len(lines) == 3 * len(dl.pairs(devices))
    assert len(set(dl.pairs(devices))) == len(dl.pairs(devices))


def quiet(devices, vdd=1.8) -> dict:
    """Extremes of a healthy cell: every pair within [-vdd, vdd], bodies at their rails."""
    span = {}
    for a, b in dl.pairs(devices):
        span[(a, b)] = (-vdd, vdd)
    span[("VNB", "N1")] = (-vdd, 0.0)    # nfet body at 0, N1 between 0 and vdd
    span[("VNB", "W")] = (-vdd, 0.0)
    span[("VPB", "N1")] = (0.0, vdd)     # pfet body at vdd
    span[("VPB", "VPWR")] = (0.0, 0.0)
    return span


def test_a_healthy_cell_passes(devices):
    assert dl.judge(devices, quiet(devices)) == []


def test_a_device_with_two_terminals_on_one_net_is_judged():
    """A pfet whose drain and source are both VPWR (a cut-off device) stresses nothing across its channel."""
    f = dl.Fet("X9", "p", "VPWR", "CLK", "VPWR", "VPB")
    span = {("CLK", "VPWR"): (-1.8, 0.0), ("VPB", "VPWR"): (0.0, 0.0)}
    assert dl.pairs([f]) == [("CLK", "VPWR"), ("VPB", "VPWR")]
    assert dl.judge([f], span) == []


@pytest.mark.parametrize("line", [
    "D0 N1 VGND sky130_fd_pr__diode_pw2nd_05v5 area=1",              # a device of another kind
    "X2 N1 A W VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5",      # a fet of another voltage
    "X2 N1 A W VNB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",          # the standard-VT pfet, not ours
    "X2 N1 A W",                                                    # a card too short to read
    "M2 N1 A W VNB nmos w=1u l=0.15u",                              # a MOSFET card
])
def test_a_device_line_the_limits_cannot_judge_fails_the_run(tmp_path, line):
    """Every element of the subcircuit but capacitances and resistances is a judged transistor, or
    the reader raises (before: any other line was skipped and its device never judged)."""
    net = tmp_path / "cell.spice"
    net.write_text(NETLIST.replace("C0 N1 VGND 1f", f"C0 N1 VGND 1f\n{line}"))
    with pytest.raises(ValueError, match="cannot judge"):
        dl.fets(net, "cell")


def test_a_continued_card_is_read_whole(tmp_path):
    net = tmp_path / "cell.spice"
    net.write_text(NETLIST.replace("X0 N1 A W VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                                   "X0 N1 A W\n+ VNB sky130_fd_pr__nfet_01v8\n+ w=0.65 l=0.15"))
    assert [(f.name, f.kind, f.d, f.g, f.s, f.b) for f in dl.fets(net, "cell")][0] == ("X0", "n", "N1", "A", "W", "VNB")


def test_a_missing_subcircuit_raises(tmp_path):
    net = tmp_path / "cell.spice"
    net.write_text(NETLIST)
    with pytest.raises(ValueError, match="no subcircuit"):
        dl.fets(net, "nocell")


def test_every_device_of_the_schematic_is_read(devices):
    """As many transistors read as the schematic has, or the run fails: one short, one over, raise."""
    dl.require_every_device(devices, 2, "cell")
    for n in (1, 3):
        with pytest.raises(ValueError, match="the schematic has"):
            dl.require_every_device(devices, n, "cell")


def test_the_extractions_hold_the_schematics_devices(library):
    """On this run's build, every clocked cell's extraction reads whole and counts the schematic's
    transistors (what late_arrival.measure requires before it simulates)."""
    from entwine import schematic
    root, _ = library
    for c in la.limit_subjects():
        got = dl.fets(la.netlist_of(root, c), c.name)
        dl.require_every_device(got, len(schematic.circuit(c).devices), c.name)


def test_missing_probe_result_raises(devices):
    meas = {f"dlhi{k}": 0.0 for k in range(len(dl.pairs(devices)))}
    with pytest.raises(ValueError, match="printed no result"):
        dl.spans(devices, meas)


@pytest.mark.parametrize("pair,side,limit,what", [
    (("N1", "W"), 1, dl.VMAX, "channel"), (("N1", "W"), 0, dl.VMAX, "channel"),
    (("A", "N1"), 1, dl.VMAX, "gate-drain"), (("A", "N1"), 0, dl.VMAX, "gate-drain"),
    (("A", "W"), 1, dl.VMAX, "gate-source"), (("A", "W"), 0, dl.VMAX, "gate-source"),
    (("VNB", "N1"), 1, dl.FORWARD_N, "junction forward"), (("VNB", "N1"), 0, dl.VMAX, "junction reverse"),
    (("VPB", "N1"), 0, dl.FORWARD_P, "junction forward"), (("VPB", "N1"), 1, dl.VMAX, "junction reverse"),
])
def test_each_limit_fails_just_past_and_passes_just_inside(devices, pair, side, limit, what):
    """Each limit of each device kind, on each side of the pair's range: 0.1 % past is one excess (of
    this device and kind, the rest pass), 0.1 % inside is none."""
    for factor, bad in ((1 + STEP, True), (1 - STEP, False)):
        span = quiet(devices, vdd=1.0)
        lo, hi = span[pair]
        span[pair] = (lo, limit * factor) if side == 1 else (-limit * factor, hi)
        got = dl.judge(devices, span)
        if bad:
            assert [e.what for e in got] == [what], got
        else:
            assert got == [], got


def test_the_worst_excess_comes_first_in_either_order(devices):
    for a, b in ((2.2, 2.5), (2.5, 2.2)):
        span = quiet(devices)
        span[("N1", "W")] = (0.0, a)
        span[("A", "N1")] = (-b, 0.0)
        got = dl.judge(devices, span)
        assert got[0].value == pytest.approx(max(a, b)) and got[-1].value == pytest.approx(min(a, b))


def test_highest_node_is_the_max_in_either_order():
    for a, b in ((2.1, 2.4), (2.4, 2.1)):
        span = {("VNB", "N1"): (-a, 0.0), ("VNB", "N2"): (-b, 0.0), ("N1", "N2"): (-3.0, 3.0)}
        assert dl.highest_node(span) == pytest.approx(max(a, b))
    assert dl.highest_node({("N1", "N2"): (0.0, 1.0)}) is None


# ------------------------------------------------------------------ the report's table and the not-met list

def verdict(cell: str, corner: str, excess=(), peak=1.9) -> la.Verdict:
    return la.Verdict(cell, corner, la.ARRIVALS[-1], 0, 10, 1.0, "", [], list(excess), peak)


def limits_text(over_cell: str | None = None, corner: str = "ss") -> str:
    """The section's limits table for every subject, one device of `over_cell` past a limit at `corner`."""
    by = {}
    for c in la.limit_subjects():
        for k in la.CORNER_NAMES:
            ex = [dl.Excess("X3", "gate-drain", 2.0, dl.VMAX)] if (c.name.endswith(f"__{over_cell}")
                                                                   and k == corner) else []
            by[(c.name, k)] = verdict(c.name, k, ex)
    return "\n".join(la.limits_table(by, [c.name for c in la.limit_subjects()])) + "\n"


def test_no_excess_is_no_row():
    assert targets.limits_rows(limits_text()) == []


@pytest.mark.parametrize("corner", la.CORNER_NAMES)
@pytest.mark.parametrize("cell", ["and2_1", "entry_1"])
def test_one_device_past_at_one_corner_is_one_row(cell, corner):
    """A SABL gate and the entry cell alike: one device past at one corner is that cell-corner's row."""
    rows = targets.limits_rows(limits_text(cell, corner))
    assert [r.where for r in rows] == [f"{cell} {corner}"]


def test_every_clocked_cell_is_judged_for_the_limits():
    """The entry cell's SQ/SQB are precharged and lifted by CLK like a gate's: it is a subject of the
    device limits (on a run of its own), and a table without its row gives it a row at every corner."""
    names = {c.name for c in la.limit_subjects()}
    assert names == {c.name for c in catalogue.cells() if c.clocked}
    assert "entwine_sabl__entry_1" in names and names > {c.name for c in la.subjects()}
    dropped = "\n".join(ln for ln in limits_text().splitlines() if not ln.startswith("| entry_1 |"))
    rows = targets.limits_rows(dropped)
    assert {r.where for r in rows} == {f"entry_1 {k}" for k in la.CORNER_NAMES}
    assert all("not measured" in r.measured for r in rows)


def test_each_corner_row_names_its_own_worst_device():
    """Different worst devices at tt, ss and ff: each corner's row quotes its own, not tt's."""
    worst = {"tt": dl.Excess("X1", "channel", 2.0, dl.VMAX, "MQ-N2"),
             "ss": dl.Excess("X7", "gate-drain", 2.1, dl.VMAX, "VPWR-MQB"),
             "ff": dl.Excess("X9", "junction forward", 0.5, dl.FORWARD_P, "SQ-VPB")}
    by = {(c.name, k): verdict(c.name, k, [worst[k]] if c.name.endswith("__xor3_1") else [])
          for c in la.limit_subjects() for k in la.CORNER_NAMES}
    text = "\n".join(la.limits_table(by, [c.name for c in la.limit_subjects()])) + "\n"
    rows = {r.where: r.measured for r in targets.limits_rows(text)}
    assert set(rows) == {f"xor3_1 {k}" for k in la.CORNER_NAMES}
    for k, e in worst.items():
        assert e.text() in rows[f"xor3_1 {k}"], (k, rows)
        assert all(o.text() not in rows[f"xor3_1 {k}"] for j, o in worst.items() if j != k), (k, rows)


def test_a_missing_or_garbled_table_is_a_row():
    text = limits_text()
    assert targets.limits_rows(text.replace(la.PEAK_COLUMN, "peak"))
    garbled = text.replace("| and2_1 | 1.90/1.90/1.90 | 0 |", "| and2_1 | 1.90/1.90/1.90 | zero |")
    assert garbled != text
    assert [r.where for r in targets.limits_rows(garbled)] == ["and2_1 tt"]
    dropped = "\n".join(ln for ln in text.splitlines() if not ln.startswith("| xor2_1 |"))
    assert {r.where for r in targets.limits_rows(dropped)} == {f"xor2_1 {k}" for k in la.CORNER_NAMES}


def test_an_unmeasured_corner_is_not_a_count():
    assert la.excess_text(None) == "not measured" and la.excess_count("not measured") is None
    assert la.excess_text(verdict("c", "tt", peak=None)) == "not measured"
    assert la.excess_count(la.excess_text(verdict("c", "tt"))) == 0
