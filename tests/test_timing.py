"""OpenSTA fails what fails (issues 15 and 34): the clock-period sweeps of the chains of
entwine.views.window_sweep (tests/cases/window_chain.v, window_chain3.v), ngspice against OpenSTA with
our Liberty, as reports/timing.md records them. CI re-times every period of every sweep and
re-simulates each chain's and corner's boundary (the longest failing and the shortest passing period,
where there is one); planted Liberty files must sign off the longest failing period: for the first
chain one without the setup_falling arcs (the model before issue 15) and one with them halved, for the
three-input chain one with neither the arcs nor a lowered max_transition. A sweep without a boundary
and a conservative period are rows of the not-met list (entwine.targets.timing_rows), not failures."""
from __future__ import annotations

import concurrent.futures
import itertools
import re

import pytest

from entwine import catalogue, cores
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
    right, judged = row["cycles right"].split("/")
    return right == judged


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


ISSUE_20_DERATES = {"-late": 1.05, "-early": 0.95}    # issue 20: on cells and nets, at every corner


@pytest.mark.parametrize("top", list(FUNCTIONS))
def test_each_chain_is_timed_with_the_sign_off_derates(top):
    """Each chain's SDC derates cells and nets as issue 20's sign-off spec says, once each way, and
    nothing else (no -cell_delay/-net_delay split, no other value)."""
    text = CHAINS[top].sdc.read_text()
    got = re.findall(r"^set_timing_derate\s+(.*?)\s*$", text, re.M)
    assert sorted(got) == sorted(f"{k} {v}" for k, v in ISSUE_20_DERATES.items())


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
    monkeypatch.setattr(ws, "probed", lambda insts: [])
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


# ------------------------------------------------------------------ pure: reading OpenSTA

def sta_output(slew: str = "g2/A                                    0.053    0.050    0.003 (MET)",
               skip: str = "", setup: str = "worst slack max 0.114000") -> str:
    """OpenSTA 3.1's output for opensta's script, as printed on this machine (one row per check)."""
    blocks = {
        "SETUP": setup,
        "PATH": "Startpoint: inb\n...",
        "PULSE": "                                     Required   Actual\nPin                                     Width    "
                 "Width    Slack\n" + "-" * 63 + "\ng2/CLK (high)                           0.411000 0.998000 0.587000 (MET)",
        "SLEW": "max slew\n\nPin                                     Limit     Slew    Slack\n" + "-" * 63 + "\n" + slew,
        "CAP": "max capacitance\n\nPin                                     Limit      Cap    Slack\n" + "-" * 63 +
               "\ninb/Q                                   0.130000 0.006000 0.124000 (MET)",
        "END": "",
    }
    return "OpenSTA 3.1.0\n" + "".join(f"{ws.MARK}{k}\n{v}\n" for k, v in blocks.items() if k != skip)


def test_every_check_is_read():
    sta = ws.read_sta(sta_output(), "t")
    assert (sta.setup, sta.pulse, sta.slew, sta.cap, sta.slew_pin) == (0.114, 0.587, 0.003, 0.124, "g2/A")
    assert sta.met and sta.report.lstrip().startswith("Startpoint")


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


def test_report_sections_are_per_chain_and_corner():
    text = "# T\n\nintro\n\n## window_chain, tt_025C_1v80\n\nA\n\n## window_chain3, tt_025C_1v80\n\nB\n"
    assert ws.sections(text) == {"window_chain, tt_025C_1v80": "\n\nA\n\n", "window_chain3, tt_025C_1v80": "\n\nB\n"}
    assert ws.section_title("window_chain3", "ss") == "window_chain3, ss_100C_1v60"


# ------------------------------------------------------------------ the committed sweep

def test_report_is_current(library):
    root, _ = library
    text = REPORT.read_text()
    got = re.search(r"Inputs digest: `(\w+)`", text)
    assert got and got.group(1) == ws.inputs_digest(root / "spice"), "reports/timing.md is stale: run `make timing`"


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
    """Issue 34 part 6: in the chain through maj3_1, xor3_1 and ao21_1, at no period of the sweep does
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
    """Just past the limit, on the first chain (issue 15's evidence; its verdicts turn on setup_falling):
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
    no rail's limit had been lowered where a slow late rail resolves wrong (issue 34 part 4)."""
    values = [float(v) for v in re.findall(r"max_transition\s*:\s*([0-9.]+)\s*;", text)]
    assert values, "no max_transition in the Liberty"
    return re.sub(r"(max_transition\s*:\s*)[0-9.]+(\s*;)", lambda m: f"{m.group(1)}{max(values):.7f}{m.group(2)}", text)


@pytest.mark.parametrize("chain,corner", THREE)
def test_planted_liberty_signs_off_the_three_input_chain(chain, corner, tmp_path):
    """The three-input chain, at the longest period the simulation fails: violated with the committed
    Liberty; met (a false sign-off) with a planted one that has neither the setup_falling arcs nor a
    lowered max_transition (the model before issues 15 and 34). Which of the two terms flags each
    sweep is in reports/timing.md's slack columns."""
    text = committed_text(corner)
    bad = without_lowered_limits(without_window(text))
    assert bad != text
    fail = longest_failing(sweep_rows(chain, corner))
    good_lib = lib_file(tmp_path, corner, text)
    bad_lib = planted_lib_file(tmp_path, corner, bad, "no setup_falling arcs and no lowered max_transition")
    assert not ws.opensta(chain, corner, float(fail["period (ns)"]), good_lib).met
    assert ws.opensta(chain, corner, float(fail["period (ns)"]), bad_lib).met
