"""OpenSTA fails what fails (issue 15): the clock-period sweep of tests/cases/window_chain.v, ngspice
against OpenSTA with our Liberty, as reports/timing.md records it. CI re-times every period of both
sweeps and re-simulates each corner's boundary (the longest failing and the shortest passing period);
planted Liberty files, one without the setup_falling arcs (the model before issue 15) and one with
them halved, must disagree with the simulation at the boundary."""
from __future__ import annotations

import concurrent.futures
import itertools
import re

import pytest

from entwine import cores, spice
from entwine.views import libcheck, window_sweep as ws
from entwine.views.datasheet import md_tables

from test_liberty import ROOT, committed_text

REPORT = ROOT / ws.REPORT
CORNERS = list(ws.PERIODS)


def report_points() -> dict:
    """corner -> [row dict] of reports/timing.md, in period order."""
    text = REPORT.read_text()
    out = {}
    for k in CORNERS:
        section = text.split(f"## {spice.CORNERS[k].name}", 1)[1].split("\n## ", 1)[0]
        out[k] = [r for t in md_tables(section) for r in t]
    return out


def sim_passes(row: dict) -> bool:
    right, judged = row["cycles right"].split("/")
    return right == judged


def boundary_rows(rows: list[dict]) -> tuple[dict, dict]:
    fails = [r for r in rows if not sim_passes(r)]
    passes = [r for r in rows if sim_passes(r)]
    return (max(fails, key=lambda r: float(r["period (ns)"])), min(passes, key=lambda r: float(r["period (ns)"])))


# ------------------------------------------------------------------ pure: the chain and its stimulus

def test_the_chain_computes_what_its_header_says():
    insts = ws.instances(ws.VERILOG.read_text())
    regs = ws.register_nets(insts)
    assert set(regs) == set(ws.INPUTS)
    for a, b, c in itertools.product((0, 1), repeat=3):
        want = b if c else a & b
        assert ws.chain_value(insts, {regs["a"]: a, regs["b"]: b, regs["c"]: c}) == want


def test_five_sabl_stages_with_a_three_input_cell_among_the_last_two():
    insts = ws.instances(ws.VERILOG.read_text())
    ours = [i for i in insts if i.cell.startswith("entwine_sabl__") and "clkbuf" not in i.cell]
    chain = [i.name for i in ours]
    assert chain == ["ina", "inb", "inc", "g1", "g2", "g3", "out"]
    assert insts[[i.name for i in insts].index("g3")].cell == "entwine_sabl__mux2_2"
    assert {i.cell for i in insts if i.name.startswith("ff")} == {"sky130_fd_sc_hd__dfxtp_1"}


def test_the_walk_holds_every_ordered_pair():
    v = [tuple(x.values()) for x in ws.vectors()[ws.WARMUP:]]
    assert len(set(zip(v, v[1:]))) == 64


def test_sdc_filled_per_period():
    text = ws.sdc_text(1.3)
    assert "-period 1.3 -waveform {0 0.65}" in text and "set_input_delay 0.65" in text
    assert "PERIOD" not in text and "HALF" not in text


# ------------------------------------------------------------------ the committed sweep

def test_report_is_current(library):
    root, _ = library
    text = REPORT.read_text()
    got = re.search(r"Inputs digest: `(\w+)`", text)
    assert got and got.group(1) == ws.inputs_digest(root / "spice"), "reports/timing.md is stale: run `make timing`"


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_flags_every_failing_period_and_the_sweep_brackets_the_limit(corner):
    """No false sign-off: at every period the simulation fails, OpenSTA reports a violation. Where
    OpenSTA is conservative (violated, the simulation passes) the not-met list has the row."""
    rows = report_points()[corner]
    assert [float(r["period (ns)"]) for r in rows] == list(ws.PERIODS[corner])
    assert any(sim_passes(r) for r in rows) and any(not sim_passes(r) for r in rows)
    for r in rows:
        assert (r["simulation"] == "pass") == sim_passes(r)
        if not sim_passes(r):
            assert r["OpenSTA"] == "VIOLATED", r
        assert r["agree"] == ("yes" if (r["OpenSTA"] == "met") == sim_passes(r) else "no: OpenSTA conservative"), r
    assert rows[-1]["OpenSTA"] == "met" and sim_passes(rows[-1])


def lib_file(tmp_path, corner: str, text: str):
    path = tmp_path / f"{corner}.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_verdicts_as_reported(corner, tmp_path):
    """OpenSTA re-run at every period with the committed Liberty: the report's slack and verdict."""
    lib = lib_file(tmp_path, corner, committed_text(corner))
    for r in report_points()[corner]:
        sta = ws.opensta(corner, float(r["period (ns)"]), lib)
        assert f"{sta.setup:.3f}" == r["OpenSTA worst setup slack (ns)"], r
        assert ("met" if sta.met else "VIOLATED") == r["OpenSTA"], r


@pytest.mark.parametrize("corner", CORNERS)
def test_boundary_resimulated(corner, library, tmp_path):
    """ngspice re-run at the longest failing and the shortest passing period: the report's counts."""
    root, _ = library
    rows = boundary_rows(report_points()[corner])
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(None, len(rows))) as pool:
        got = list(pool.map(lambda r: ws.simulate(corner, float(r["period (ns)"]) * 1e-9, root / "spice", tmp_path), rows))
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


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("plant", ["no setup_falling", "setup_falling halved"])
def test_planted_liberty_signs_off_a_failing_period(corner, plant, tmp_path):
    """Just past the limit: at the longest period the simulation fails, OpenSTA with the planted file
    says met (a false sign-off); with the committed file, violated there and met at the sweep's end."""
    text = committed_text(corner)
    bad = without_window(text, None if plant.startswith("no") else 0.5)
    assert bad != text
    rows = report_points()[corner]
    fail, _ = boundary_rows(rows)
    good_lib, bad_lib = lib_file(tmp_path, corner, text), lib_file(tmp_path, f"{corner}.bad", bad)
    assert not ws.opensta(corner, float(fail["period (ns)"]), good_lib).met
    assert ws.opensta(corner, float(rows[-1]["period (ns)"]), good_lib).met
    assert ws.opensta(corner, float(fail["period (ns)"]), bad_lib).met, plant
