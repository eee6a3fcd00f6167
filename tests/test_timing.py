"""OpenSTA fails what fails (the issues "OpenSTA must fail what fails" and "Cells right whenever their inputs
arrive"): the clock-period sweeps of the chains of
entwine.views.window_sweep (tests/cases/window_chain.v, window_chain3.v), ngspice against OpenSTA with
our Liberty, as reports/timing.md records them. CI re-times every period of every sweep and
re-simulates each chain's and corner's boundary (the longest failing and the shortest passing period,
where there is one); planted Liberty files must sign off the longest failing period: for the first
chain one without the setup_falling arcs (the model before the issue "OpenSTA must fail what fails") and one
with them halved, for the
three-input chain one with neither the arcs nor a lowered max_transition. A sweep without a boundary
and a conservative period are rows of the not-met list (entwine.targets.timing_rows), not failures."""
from __future__ import annotations

import concurrent.futures
import itertools
import math
import re

import pytest

from entwine import catalogue, cores, digest, targets
from entwine.magic import ToolError
from entwine.views import libcheck, window_sweep as ws
from entwine.views.datasheet import md_tables

from test_liberty import ROOT, committed_text

REPORT = ROOT / ws.REPORT
CHAINS = {c.top: c for c in ws.CHAINS}
SWEEPS = [pytest.param(c, k, id=f"{c.top}-{k}") for c in ws.CHAINS for k in c.periods]

# What each chain's header says y is (its function table), and the line that says it.
FUNCTIONS = {
    "window_chain": ("y = c ? b : (a & b)", lambda a, b, c: b if c else a & b),
    "window_chain3": ("y = (n2 & b) | c = c | (!a & b)", lambda a, b, c: c | ((1 - a) & b)),
}


def report_points() -> dict:
    """(chain top, corner) -> [row dict] of reports/timing.md, in period order; a missing section is []."""
    found = ws.sections(REPORT.read_text())
    return {(c.top, k): [r for t in md_tables(found.get(ws.section_title(c.top, k), "")) for r in t]
            for c in ws.CHAINS for k in c.periods}


def sweep_rows(chain, corner: str) -> list[dict]:
    """The report's rows of one chain at one corner; a missing section fails, named."""
    rows = report_points()[(chain.top, corner)]
    assert rows, f"no '## {ws.section_title(chain.top, corner)}' table in {REPORT}: run `make timing`"
    return rows


def sim_passes(row: dict) -> bool:
    """A committed row passes when every planned cycle was judged and right (both chains plan the same
    count: test_every_chain_plans_the_same_cycles)."""
    right, judged = row["cycles right"].split("/")
    return right == judged == str(ws.planned_cycles(ws.CHAINS[0]))


def test_every_chain_plans_the_same_cycles():
    assert len({ws.planned_cycles(c) for c in ws.CHAINS}) == 1 and ws.planned_cycles(ws.CHAINS[0]) > 0


def boundary_rows(rows: list[dict]) -> list[dict]:
    """[the longest period the simulation fails, the shortest it passes], each where there is one."""
    fails = [r for r in rows if not sim_passes(r)]
    passes = [r for r in rows if sim_passes(r)]
    return ([max(fails, key=lambda r: float(r["period (ns)"]))] if fails else []) + \
           ([min(passes, key=lambda r: float(r["period (ns)"]))] if passes else [])


# ------------------------------------------------------------------ pure: the chains and their stimulus

def test_every_chain_has_its_header_function_and_a_sweep_per_corner():
    assert set(CHAINS) == set(FUNCTIONS)
    for c in ws.CHAINS:
        assert c.verilog.is_file() and c.sdc.is_file() and set(c.periods) == {"tt", "ss"}
        assert all(list(p) == sorted(p) and len(set(p)) == len(p) for p in c.periods.values())


@pytest.mark.parametrize("top", list(FUNCTIONS))
def test_the_chain_computes_what_its_header_says(top):
    chain = CHAINS[top]
    said, want = FUNCTIONS[top]
    assert said in chain.verilog.read_text()
    insts = chain.instances()
    regs = ws.register_nets(insts, chain.inputs)
    assert set(regs) == set(chain.inputs)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert ws.chain_value(insts, {regs["a"]: a, regs["b"]: b, regs["c"]: c}) == want(a, b, c), (a, b, c)


def test_five_sabl_stages_with_a_three_input_cell_among_the_last_two():
    insts = CHAINS["window_chain"].instances()
    ours = [i for i in insts if i.cell.startswith("entwine_sabl__") and "clkbuf" not in i.cell]
    chain = [i.name for i in ours]
    assert chain == ["ina", "inb", "inc", "g1", "g2", "g3", "out"]
    assert insts[[i.name for i in insts].index("g3")].cell == "entwine_sabl__mux2_2"
    assert {i.cell for i in insts if i.name.startswith("ff")} == {"sky130_fd_sc_hd__dfxtp_1"}


def test_the_second_chain_runs_through_maj3_xor3_and_ao21_with_the_late_input_deep():
    """entry x3 -> maj3_1 -> xor3_1 -> ao21_1 -> exit_1, its header's stages, cells without the node
    precharge: xor3_1's A is maj3_1's output (two stages deep) and its B and C come straight from the
    entry cells; ao21_1's A1 is xor3_1's output; the registers and the capture clock are window_chain.v's."""
    insts = {i.name: i for i in CHAINS["window_chain3"].instances()}
    ours = [n for n, i in insts.items() if i.cell.startswith("entwine_sabl__") and "clkbuf" not in i.cell]
    assert ours == ["ina", "inb", "inc", "g1", "g2", "g3", "out"]
    assert [insts[n].cell for n in ("g1", "g2", "g3")] == \
        ["entwine_sabl__maj3_1", "entwine_sabl__xor3_1", "entwine_sabl__ao21_1"]
    assert not any(catalogue.cell(insts[n].cell).node_precharge for n in ("g1", "g2", "g3"))   # as its header says
    entry = {insts[n].pins["Q"] for n in ("ina", "inb", "inc")}
    assert {insts["g1"].pins[p] for p in "ABC"} == entry
    assert insts["g2"].pins["A"] == insts["g1"].pins["Q"] and insts["g2"].pins["A_b"] == insts["g1"].pins["Q_b"]
    assert {insts["g2"].pins["B"], insts["g2"].pins["C"]} <= entry
    assert insts["g3"].pins["A1"] == insts["g2"].pins["Q"] and insts["g3"].pins["A1_b"] == insts["g2"].pins["Q_b"]
    assert {insts["g3"].pins["A2"], insts["g3"].pins["B1"]} <= entry
    assert insts["out"].pins["A"] == insts["g3"].pins["Q"]
    first = {i.name: i.cell for i in CHAINS["window_chain"].instances() if not i.name.startswith("g")}
    assert {n: insts[n].cell for n in first} == first        # registers, clocking, entry and exit cells
    assert insts["ffy"].pins["CLK"] == insts["dly2"].pins["X"] and insts["dly2"].pins["A"] == insts["dly1"].pins["X"]


@pytest.mark.parametrize("top", list(FUNCTIONS))
def test_the_walk_holds_every_ordered_pair(top):
    v = [tuple(x.values()) for x in ws.vectors(CHAINS[top])[ws.WARMUP:]]
    assert len(set(zip(v, v[1:]))) == 64


@pytest.mark.parametrize("top", list(FUNCTIONS))
def test_sdc_filled_per_period(top):
    text = ws.sdc_text(CHAINS[top], 1.3)
    assert "-period 1.3 -waveform {0 0.65}" in text and "set_input_delay 0.65" in text
    assert "PERIOD" not in text and "HALF" not in text


def test_runs_of_two_chains_never_share_a_folder(tmp_path, monkeypatch):
    """simulate names its folder by chain, corner and period (stopped before ngspice runs)."""
    monkeypatch.setattr(ws, "require", lambda tool: None)
    monkeypatch.setattr(ws, "deck", lambda *a: "")
    monkeypatch.setattr(ws, "run_key", lambda *a: "k")
    monkeypatch.setattr(ws.subprocess, "run", lambda *a, **k: (_ for _ in ()).throw(RuntimeError("stop")))
    for c in ws.CHAINS:
        with pytest.raises(RuntimeError):
            ws.simulate(c, "tt", 2e-9, tmp_path, tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(f"{c.top}.tt.2000ps" for c in ws.CHAINS)


SIGN_OFF_SPEC_DERATES = {"-late": 1.05, "-early": 0.95}    # the issue "One sign-off spec": on cells and nets,
                                                           # at every corner


@pytest.mark.parametrize("top", list(FUNCTIONS))
def test_each_chain_is_timed_with_the_sign_off_derates(top):
    """Each chain's SDC derates cells and nets as the issue "One sign-off spec" says, once each way, and
    nothing else (no -cell_delay/-net_delay split, no other value)."""
    text = CHAINS[top].sdc.read_text()
    got = re.findall(r"^set_timing_derate\s+(.*?)\s*$", text, re.M)
    assert sorted(got) == sorted(f"{k} {v}" for k, v in SIGN_OFF_SPEC_DERATES.items())


def fake_netlists(root, chain, text="* netlist\n"):
    for c in {i.cell for i in chain.instances() if i.cell.startswith("entwine_sabl__")}:
        (root / f"{c}.pex.spice").write_text(text)


def test_a_run_is_simulated_again_when_its_deck_or_a_netlist_changes(tmp_path, monkeypatch):
    """The sweep reuses a folder's waves only under the same key: the deck text and the text of every
    netlist it includes. A changed netlist, a changed deck or a missing key runs ngspice again."""
    chain, calls = ws.CHAINS[0], []
    spice_dir, work = tmp_path / "spice", tmp_path / "runs"
    spice_dir.mkdir()
    fake_netlists(spice_dir, chain)
    monkeypatch.setattr(ws, "require", lambda tool: None)
    monkeypatch.setattr(ws, "judge", lambda *a: (1, 1))
    monkeypatch.setattr(ws, "probed", lambda insts: ["y"])    # one vector: a (time, value) pair per row
    deck_text = ["deck 1"]
    monkeypatch.setattr(ws, "deck", lambda *a: deck_text[0])

    def ngspice(cmd, cwd, **kw):
        calls.append(cwd)
        (cwd / "waves.txt").write_text("0 0\n")
        return type("P", (), {"returncode": 0, "stdout": "", "stderr": ""})()
    monkeypatch.setattr(ws.subprocess, "run", ngspice)
    run = lambda: ws.simulate(chain, "tt", 2e-9, spice_dir, work)   # noqa: E731
    run(); run()
    assert len(calls) == 1                       # same deck, same netlists: reused
    fake_netlists(spice_dir, chain, "* netlist, one capacitor more\n")
    run()
    assert len(calls) == 2                       # a netlist changed
    deck_text[0] = "deck 2"
    run()
    assert len(calls) == 3                       # the deck changed
    next(work.iterdir()).joinpath("run.key").unlink()
    run()
    assert len(calls) == 4                       # no key: never reused


# Synthetic runs (in periods): the SABL clock rises DS after clk falls, the capture clock DF after clk
# rises (after the SABL clock falls, as the chain's delay buffers make it), y changes DQ after a capture.
DS, DF, DQ = 0.13, 0.29, 0.05
VDD, PERIOD = 1.8, 2e-9


def synthetic_waves(chain, period: float = PERIOD, vdd: float = VDD) -> dict:
    """The waves a right run of the chain's deck would write (probed's nets, ideal edges, 50 samples a
    period), built from the chain's own helpers: in each evaluation every clocked cell's right rail at
    VDD and the other at 0, both 0 in precharge; y the chain's value of the vector last captured."""
    insts, vecs = chain.instances(), ws.vectors(chain)
    regs = ws.register_nets(insts, chain.inputs)
    sclk, ffclk, pairs = *ws.clock_nets(insts), ws.rail_pairs(insts)
    d = next(i for i in insts if i.name == "ffy").pins["D"]
    zero = dict.fromkeys(chain.inputs, 0)
    nets = {j: ws.chain_nets(insts, {regs[x]: (vecs[j] if 0 <= j < len(vecs) else zero)[x] for x in chain.inputs})
            for j in range(-1, len(vecs) + 1)}
    at = lambda j: nets[min(max(j, -1), len(vecs))]      # noqa: E731  (outside the walk: all zero)
    h = period / 50
    t = [k * h for k in range(int(((len(vecs) + 3) * period + ws.EDGE) / h) + 1)]
    waves = {"time": t, **{n: [] for n in ws.probed(insts)}}
    for x in t:
        s, c = x / period - DS, x / period - DF
        evaluating = s % 1 >= 0.5                        # vector j evaluates in [j + 1.5 + DS, j + 2 + DS)
        waves[sclk].append(vdd if evaluating else 0.0)
        waves[ffclk].append(vdd if c >= 0 and c % 1 < 0.5 else 0.0)
        waves["y"].append(vdd * at(math.floor(c - DQ) - 2)[d])     # vector j captured at j + 2 + DF
        for q, qb in pairs:
            v = at(math.floor(s) - 1)[q]
            waves[q].append(vdd * v if evaluating else 0.0)
            waves[qb].append(vdd * (1 - v) if evaluating else 0.0)
    return waves


def planted(waves: dict, net: str, start: float, stop: float, fn) -> dict:
    """The waves with fn applied to net's samples in [start, stop) (times in periods)."""
    out = dict(waves)
    out[net] = [fn(v) if start * PERIOD <= x < stop * PERIOD else v for x, v in zip(waves["time"], waves[net])]
    return out


@pytest.mark.parametrize("top", list(FUNCTIONS))
def test_judge_reads_a_synthetic_right_run_and_its_planted_wrong_cycles(top):
    """The real judge on synthetic waves: every planned cycle judged and right; y wrong at one read,
    or one evaluation short of full swing, is one cycle wrong."""
    chain = CHAINS[top]
    n, waves = ws.planned_cycles(chain), synthetic_waves(chain)
    assert n == len(ws.vectors(chain)) - ws.WARMUP == 65
    assert ws.judge(chain, waves, PERIOD, VDD) == (n, n)
    j = 10                                               # y holds vector j's value over [j + 2, j + 3) + DF + DQ
    assert ws.judge(chain, planted(waves, "y", j + 2 + DF + DQ, j + 3 + DF + DQ, lambda v: VDD - v),
                    PERIOD, VDD) == (n - 1, n)
    q = ws.rail_pairs(chain.instances())[-1]
    sagged = planted(planted(waves, q[0], j + 1.5 + DS, j + 2 + DS, lambda v: 0.85 * v), q[1], j + 1.5 + DS,
                     j + 2 + DS, lambda v: 0.85 * v)
    assert ws.judge(chain, sagged, PERIOD, VDD) == (n - 1, n)


@pytest.mark.parametrize("top", list(FUNCTIONS))
@pytest.mark.parametrize("cut,cycle", [("capture clock", 36), ("SABL clock", 17), ("waves", 65)])
def test_judge_raises_on_a_run_cut_short(top, cut, cycle):
    """Synthetic waves cut short: the capture clock stopped at 40 periods (no read of y for judged
    cycle 36), the SABL clock stopped at 20 (no end of cycle 17's evaluation), or every wave ended at
    69 (no read for the last cycle). judge raises naming the chain, the period and the cycle; it never
    returns fewer cycles judged than the deck asked for (nor a bare StopIteration)."""
    chain = CHAINS[top]
    waves = synthetic_waves(chain)
    sclk, ffclk = ws.clock_nets(chain.instances())
    if cut == "waves":
        keep = sum(x < 69 * PERIOD for x in waves["time"])
        waves = {k: v[:keep] for k, v in waves.items()}
    else:
        waves = planted(waves, ffclk if cut == "capture clock" else sclk, 40 if cut == "capture clock" else 20,
                        math.inf, lambda v: 0.0)
    with pytest.raises(ToolError, match=rf"^{top} at 2 ns: no .+ for judged cycle {cycle} of 65 "):
        ws.judge(chain, waves, PERIOD, VDD)


# ------------------------------------------------------------------ pure: reading OpenSTA

def sta_output(slew: str = "g2/A                                    0.053    0.050    0.003 (MET)",
               skip: str = "", setup: str = "worst slack max 0.114000",
               pulse: str = "g2/CLK (high)                           0.411000 0.998000 0.587000 (MET)",
               cap: str = "inb/Q                                   0.130000 0.006000 0.124000 (MET)") -> str:
    """OpenSTA 3.1's output for opensta's script, as printed on this machine (one row per check
    unless given more)."""
    blocks = {
        "SETUP": setup,
        "PATH": "Startpoint: inb\n...",
        "PULSE": "                                     Required   Actual\nPin                                     Width    "
                 "Width    Slack\n" + "-" * 63 + "\n" + pulse,
        "SLEW": "max slew\n\nPin                                     Limit     Slew    Slack\n" + "-" * 63 + "\n" + slew,
        "CAP": "max capacitance\n\nPin                                     Limit      Cap    Slack\n" + "-" * 63 +
               "\n" + cap,
        "END": "",
    }
    return "OpenSTA 3.1.0\n" + "".join(f"{ws.MARK}{k}\n{v}\n" for k, v in blocks.items() if k != skip)


def test_every_check_is_read():
    sta = ws.read_sta(sta_output(), "t")
    assert (sta.setup, sta.pulse, sta.slew, sta.cap, sta.slew_pin) == (0.114, 0.587, 0.003, 0.124, "g2/A")
    assert sta.met and sta.report.lstrip().startswith("Startpoint")


def check_row(pin: str, limit: float, value: float, slack: float) -> str:
    """A report_check_types row as OpenSTA prints it at opensta's digits."""
    return f"{pin:<40}{limit:.6f} {value:.6f} {slack:.6f} ({'MET' if slack >= 0 else 'VIOLATED'})"


# Three rows per check, worst first: (pin, limit, value, slack).
SEVERAL = {
    "pulse": [("g1/CLK (low)", 0.411, 0.700, 0.289), ("ffy/CLK (high)", 0.411, 0.820, 0.409),
              ("g2/CLK (high)", 0.411, 0.998, 0.587)],
    "slew": [("g2/A", 0.053329, 0.057041, -0.003712), ("g3/A1", 0.150, 0.100, 0.050), ("inb/Q", 1.5, 0.2, 1.3)],
    "cap": [("g1/Q", 0.050, 0.020, 0.030), ("inb/Q", 0.130, 0.006, 0.124), ("ina/Q", 0.130, 0.002, 0.128)],
}


@pytest.mark.parametrize("worst_first", [True, False])
def test_each_check_reads_its_worst_row_in_either_order(worst_first):
    """Several rows per check, the worst first and then last: the least slack of each, and max slew's
    pin, whichever row it is (a largest one read would be a violation shown as met)."""
    out = sta_output(**{k: "\n".join(check_row(*r) for r in (rows if worst_first else rows[::-1]))
                        for k, rows in SEVERAL.items()})
    sta = ws.read_sta(out, "t")
    assert (sta.pulse, sta.slew, sta.cap, sta.slew_pin) == (0.289, -0.003712, 0.030, "g2/A")
    assert not sta.met


def test_a_max_slew_violation_is_not_met():
    sta = ws.read_sta(sta_output("g2/A                                    0.053329 0.057041 -0.003712 (VIOLATED)"), "t")
    assert sta.slew == -0.003712 and sta.setup > 0 and not sta.met


@pytest.mark.parametrize("bad", [
    {"skip": "SLEW"}, {"skip": "CAP"}, {"skip": "PULSE"}, {"skip": "SETUP"}, {"skip": "END"},
    {"slew": ""},                                                              # a section without its row
    {"slew": "g2/A  0.053 0.057 -0.004 (MET)"},                                # tag against the sign
    {"slew": "g2/A  0.053 0.053 0.000000 (VIOLATED)"},                         # a violation read as 0
    {"setup": "worst slack max INF"},                                          # nothing constrained
])
def test_a_check_missing_or_unread_raises(bad):
    with pytest.raises(ToolError):
        ws.read_sta(sta_output(**bad), "t")


CAP_ROW = "inb/Q                                   0.130000 0.006000 0.124000 (MET)"
PULSE_ROW = "g2/CLK (high)                           0.411000 0.998000 0.587000 (MET)"


@pytest.mark.parametrize("bad", [
    {"cap": CAP_ROW + "\nina/Q                                   0.130000 0.140000 -0.010"},   # a violation cut short
    {"cap": "ina/Q                                   0.130000 0.140000 -0.0100 (VIOLATED\n" + CAP_ROW},
    {"pulse": PULSE_ROW + "\ng1/CLK (low)                            0.411000 0.300000 -0.111000 (violated)"},
    {"slew": "g2/A                                    0.053 0.050 0.003 (MET) extra"},
])
def test_a_garbled_row_beside_a_good_one_raises(bad):
    """A line under a check's column heads that is not a whole row (cut, a tag garbled, a word added)
    raises though a good row sits beside it: skipped, the cut line's violation would read as met."""
    with pytest.raises(ToolError, match="unread line"):
        ws.read_sta(sta_output(**bad), "t")


def test_a_check_without_its_column_heads_raises():
    out = sta_output().replace("-" * 63 + "\n" + CAP_ROW, CAP_ROW)
    with pytest.raises(ToolError, match="no column heads"):
        ws.read_sta(out, "t")


def test_report_sections_are_per_chain_and_corner():
    text = "# T\n\nintro\n\n## window_chain, tt_025C_1v80\n\nA\n\n## window_chain3, tt_025C_1v80\n\nB\n"
    assert ws.sections(text) == {"window_chain, tt_025C_1v80": "\n\nA\n\n", "window_chain3, tt_025C_1v80": "\n\nB\n"}
    assert ws.section_title("window_chain3", "ss") == "window_chain3, ss_100C_1v60"


# ------------------------------------------------------------------ pure: a sweep's verdicts and their reader

def point(period: float, passes: bool = True, setup: float = 0.05, slew: float = 0.1, pin: str = "") -> ws.Point:
    """A window_chain tt period built here: every planned cycle right, or one wrong; OpenSTA's slacks."""
    n = ws.planned_cycles(CHAINS["window_chain"])
    return ws.Point("window_chain", "tt", period, n if passes else n - 1, n, ws.Sta(setup, 0.3, slew, 0.1, "", pin), n)


@pytest.mark.parametrize("right,judged,planned,passes", [
    (0, 0, 65, False), (0, 0, 0, False),               # nothing judged
    (60, 60, 65, False),                               # a run judged short: 60 of 65
    (64, 65, 65, False), (65, 65, 65, True)])
def test_a_period_passes_only_with_every_planned_cycle_judged_right(right, judged, planned, passes):
    """Point.sim_passes: judged == planned > 0 and every judged cycle right; OpenSTA met on a period
    judged short is a false sign-off."""
    met = ws.Sta(0.05, 0.3, 0.1, 0.1, "")
    p = ws.Point("window_chain", "tt", 2.0, right, judged, met, planned)
    assert (p.sim_passes, p.false_pass) == (passes, not passes)


@pytest.mark.parametrize("order", [1, -1])
def test_boundary_is_the_longest_failing_and_the_shortest_passing_period(order):
    pts = [point(1.0, False), point(1.1, False), point(1.2, False), point(1.3), point(1.4), point(1.5)][::order]
    fail, ok = ws.boundary(pts)
    assert (fail.period, ok.period) == (1.2, 1.3)


@pytest.mark.parametrize("order", [1, -1])
def test_sta_limit_is_where_the_setup_slack_crosses_zero_in_either_order(order):
    pts = [point(p, setup=s) for p, s in [(1.0, -0.4), (1.2, -0.1), (1.4, 0.3), (1.6, 0.5)]][::order]
    assert ws.sta_limit(pts) == pytest.approx(1.25)         # 1.2 + 0.2 x 0.1 / 0.4


@pytest.mark.parametrize("order", [1, -1])
def test_other_checks_name_the_worst_max_slew_slack_and_its_pin_in_either_order(order):
    pts = [point(1.0, slew=0.02, pin="g1/A"), point(1.2, slew=-0.04, pin="g2/A"),
           point(1.4, slew=-0.01, pin="g3/A1"), point(1.6, slew=0.03, pin="inb/Q")][::order]
    assert "max slew at 2 (worst slack -0.040 ns, at g2/A)" in ws.other_checks(pts)


def sweep_report() -> str:
    """A reports/timing.md of every chain's sweeps (Points built here): the simulation fails below the
    middle period, every planned cycle judged; OpenSTA agrees at every period."""
    points = []
    for c in ws.CHAINS:
        n = ws.planned_cycles(c)
        for k, periods in c.periods.items():
            for i, p in enumerate(periods):
                ok = i >= len(periods) // 2
                points.append(ws.Point(c.top, k, p, n if ok else n - 5, n, ws.Sta(0.05 if ok else -0.05, 0.3, 0.1, 0.1,
                                                                               ""), n))
    return ws.report(points, "0" * 24)


def test_a_healthy_sweep_report_is_no_row():
    assert targets.timing_rows(sweep_report()) == []


@pytest.mark.parametrize("cycles,simulation", [
    ("0/0", "pass"),            # nothing judged
    ("60/60", "pass"),          # a run cut short, its count short
    ("65/66", "pass"),          # not the planned count
    ("65", "pass"),             # unreadable
    ("60/65", "pass"),          # 'pass' with a wrong cycle
    ("65/65", "FAIL"),          # 'FAIL' with every cycle right
])
def test_a_period_whose_cycle_count_is_short_or_contradicts_its_verdict_is_a_row(cycles, simulation):
    """The not-met reader fails closed on 'cycles right': in window_chain tt, the first passing
    period's cells replaced (its 'agree' still 'yes', the sweep still bracketed) is one row there."""
    text, row = sweep_report(), "| 1.35 | 65/65 | pass |"
    assert text.count(row) == 1
    rows = targets.timing_rows(text.replace(row, f"| 1.35 | {cycles} | {simulation} |"))
    assert [r.where for r in rows] == ["window_chain tt"]
    assert "not measured" in rows[0].measured and "1.35 ns" in rows[0].measured


# ------------------------------------------------------------------ the committed sweep

def test_report_is_current(library):
    root, _ = library
    text = REPORT.read_text()
    assert digest.recorded(text) == ws.inputs_digest(root / "spice"), "reports/timing.md is stale: run `make timing`"


SLACKS = ("OpenSTA worst setup slack (ns)", "OpenSTA min pulse width slack (ns)", "OpenSTA worst max slew slack (ns)",
          "OpenSTA worst max capacitance slack (pF)")


@pytest.mark.parametrize("chain,corner", SWEEPS)
def test_opensta_flags_every_failing_period(chain, corner):
    """No false sign-off: at every period the simulation fails, OpenSTA reports a violation; a 'met'
    has every slack >= 0. Where OpenSTA is conservative (violated, the simulation passes), and where a
    sweep has no passing or no failing period, the not-met list has the row (targets.timing_rows)."""
    rows = sweep_rows(chain, corner)
    assert [float(r["period (ns)"]) for r in rows] == list(chain.periods[corner])
    for r in rows:
        assert (r["simulation"] == "pass") == sim_passes(r)
        if not sim_passes(r):
            assert r["OpenSTA"] == "VIOLATED", r
        if r["OpenSTA"] == "met":
            assert all(float(r[s]) >= 0 for s in SLACKS), r
        assert r["agree"] == ("yes" if (r["OpenSTA"] == "met") == sim_passes(r) else "no: OpenSTA conservative"), r


@pytest.mark.parametrize("corner", list(CHAINS["window_chain3"].periods))
def test_three_input_chain_never_signed_off_where_ngspice_fails(corner):
    """The issue "Cells right whenever their inputs arrive", part "A chain through the 3-input cells": in the
    chain through maj3_1, xor3_1 and ao21_1, at no period of the sweep does
    OpenSTA (setup, minimum pulse width, max slew and max capacitance) sign off a period the
    simulation fails."""
    rows = sweep_rows(CHAINS["window_chain3"], corner)
    assert rows and not [r["period (ns)"] for r in rows if r["OpenSTA"] == "met" and not sim_passes(r)]


def lib_file(tmp_path, corner: str, text: str):
    path = tmp_path / f"{corner}.lib"
    path.write_text(text)
    return path


def planted_lib_file(tmp_path, corner: str, text: str, what: str):
    """A planted Liberty (a copy of ours damaged on purpose) whose first line says so."""
    return lib_file(tmp_path, f"{corner}.bad", f"/* deliberate test bug: {what}; OpenSTA must sign off a "
                                                f"period that ngspice fails with it */\n{text}")


@pytest.mark.parametrize("chain,corner", SWEEPS)
def test_opensta_verdicts_as_reported(chain, corner, tmp_path):
    """OpenSTA re-run at every period with the committed Liberty: the report's slacks and verdict."""
    lib = lib_file(tmp_path, corner, committed_text(corner))
    for r in sweep_rows(chain, corner):
        sta = ws.opensta(chain, corner, float(r["period (ns)"]), lib)
        got = (sta.setup, sta.pulse, sta.slew, sta.cap)
        assert [f"{v:.3f}" for v in got] == [r[s] for s in SLACKS], r
        assert ("met" if sta.met else "VIOLATED") == r["OpenSTA"], r


@pytest.mark.parametrize("chain,corner", SWEEPS)
def test_boundary_resimulated(chain, corner, library, tmp_path):
    """ngspice re-run at the longest failing and the shortest passing period: the report's counts."""
    root, _ = library
    rows = boundary_rows(sweep_rows(chain, corner))
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(None, len(rows))) as pool:
        got = list(pool.map(lambda r: ws.simulate(chain, corner, float(r["period (ns)"]) * 1e-9, root / "spice",
                                                  tmp_path), rows))
    for r, (right, judged) in zip(rows, got):
        assert f"{right}/{judged}" == r["cycles right"], r


def without_window(text: str, scale: float | None = None) -> str:
    """The Liberty with every setup_falling group removed (scale None) or its values scaled."""
    out, pos = [], 0
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text):
        if m.start() < pos:
            continue
        body = libcheck.group_body(text, m.start())
        if 'timing_type : "setup_falling"' not in body:
            continue
        end = text.index("{", m.start()) + 1 + len(body) + 1     # past its closing brace
        out.append(text[pos:m.start()])
        if scale is not None:
            block = text[m.start():end]
            vals = re.search(r"values\s*\((.*?)\)\s*;", block, re.S)
            scaled = re.sub(r"-?\d+\.\d+", lambda v: f"{float(v.group(0)) * scale:.7f}", vals.group(1))
            out.append(block[:vals.start(1)] + scaled + block[vals.end(1):])
        pos = end
    out.append(text[pos:])
    return "".join(out)


FIRST = [p for p in SWEEPS if p.values[0].top == "window_chain"]
THREE = [p for p in SWEEPS if p.values[0].top == "window_chain3"]


def longest_failing(rows: list[dict]) -> dict:
    fails = [r for r in boundary_rows(rows) if not sim_passes(r)]
    assert fails, "the simulation fails at no period of the sweep"
    return fails[0]


@pytest.mark.parametrize("chain,corner", FIRST)
@pytest.mark.parametrize("plant", ["no setup_falling", "setup_falling halved"])
def test_planted_liberty_signs_off_a_failing_period(chain, corner, plant, tmp_path):
    """Just past the limit, on the first chain (the evidence of the issue "OpenSTA must fail what fails"; its
    verdicts turn on setup_falling):
    at the longest period the simulation fails, OpenSTA with the planted file says met (a false
    sign-off); with the committed file, violated there and met at the sweep's end. The whole verdict
    is judged, as the sweep judges it. The three-input chain's verdicts turn on max slew as well
    (its cells' lowered max_transition), so its plant is the next test's."""
    text = committed_text(corner)
    bad = without_window(text, None if plant.startswith("no") else 0.5)
    assert bad != text
    rows = sweep_rows(chain, corner)
    fail = longest_failing(rows)
    good_lib, bad_lib = lib_file(tmp_path, corner, text), planted_lib_file(tmp_path, corner, bad, plant)
    assert not ws.opensta(chain, corner, float(fail["period (ns)"]), good_lib).met
    end = ws.opensta(chain, corner, float(rows[-1]["period (ns)"]), good_lib)
    assert end.met, f"{chain.top} {corner}: OpenSTA meets no period to plant against ({end})"
    assert ws.opensta(chain, corner, float(fail["period (ns)"]), bad_lib).met, plant


def without_lowered_limits(text: str) -> str:
    """Deliberate test bug: every max_transition of the Liberty raised to the file's largest, as if
    no rail's limit had been lowered where a slow late rail resolves wrong (the issue "Cells right whenever
    their inputs arrive", part "The Liberty stops apologising")."""
    values = [float(v) for v in re.findall(r"max_transition\s*:\s*([0-9.]+)\s*;", text)]
    assert values, "no max_transition in the Liberty"
    return re.sub(r"(max_transition\s*:\s*)[0-9.]+(\s*;)", lambda m: f"{m.group(1)}{max(values):.7f}{m.group(2)}", text)


@pytest.mark.parametrize("chain,corner", THREE)
def test_planted_liberty_signs_off_the_three_input_chain(chain, corner, tmp_path):
    """The three-input chain, at the longest period the simulation fails: violated with the committed
    Liberty; met (a false sign-off) with a planted one that has neither the setup_falling arcs nor a
    lowered max_transition (the model before the issues "OpenSTA must fail what fails" and "Cells right
    whenever their inputs arrive"). Which of the two terms flags each
    sweep is in reports/timing.md's slack columns."""
    text = committed_text(corner)
    bad = without_lowered_limits(without_window(text))
    assert bad != text
    fail = longest_failing(sweep_rows(chain, corner))
    good_lib = lib_file(tmp_path, corner, text)
    bad_lib = planted_lib_file(tmp_path, corner, bad, "no setup_falling arcs and no lowered max_transition")
    assert not ws.opensta(chain, corner, float(fail["period (ns)"]), good_lib).met
    assert ws.opensta(chain, corner, float(fail["period (ns)"]), bad_lib).met
