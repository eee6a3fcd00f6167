"""The Verilog views (entwine/views/verilog.py): the library file compiles in Icarus and lints
clean in Verilator with and without USE_POWER_PINS; an Icarus testbench drives every cell (every
kind: SABL, entry, exit, clock buffer) through every vector with the timing of its logic bench and
through the misuses it cannot take; the model agrees vector by vector with ngspice on the
extracted netlist at tt and ss; the specify delays are the measured ones; a model with the
function inverted is caught by both comparisons.

Delays are measured (entwine.views.verilog.measure_delays, one tt run per cell on
build/spice/<cell>.pex.spice), never typed. Needs the built library (`make`)."""
from __future__ import annotations

import concurrent.futures
import re
import subprocess
from pathlib import Path

import pytest

import planted_text
from entwine import catalogue, cores, flow, spice
from entwine.checks import verilog_model as vm
from entwine.views import verilog

CELLS = catalogue.cells()
SPICE_DIR = flow.BUILD / "spice"
CORNERS = ("tt", "ss")
DEFINES = ([], ["-DUSE_POWER_PINS"])


def _parallel(fn, items):
    with concurrent.futures.ThreadPoolExecutor(cores.jobs()) as pool:
        return list(pool.map(fn, items))


@pytest.fixture(scope="session")
def netlists(library):
    missing = [c.name for c in CELLS if not (SPICE_DIR / f"{c.name}.pex.spice").exists()]
    assert not missing, f"extracted netlists missing (run `make`): {missing}"
    return {c.name: SPICE_DIR / f"{c.name}.pex.spice" for c in CELLS}


@pytest.fixture(scope="session")
def delays(netlists, tmp_path_factory):
    return verilog.measure_delays(SPICE_DIR, tmp_path_factory.mktemp("delays"))


@pytest.fixture(scope="session")
def views(delays, tmp_path_factory):
    lib, stub = verilog.write_views(tmp_path_factory.mktemp("views"), delays)
    return lib, stub


@pytest.fixture(scope="session")
def inverted(views, tmp_path_factory):
    """A copy of the library file with every cell's function inverted (Q = !f): a deliberate test
    bug (planted_text.inverted_models)."""
    lib, _ = views
    bad = tmp_path_factory.mktemp("inverted") / lib.name
    bad.write_text(planted_text.inverted_models(lib.read_text(), CELLS))
    return bad


def expected_of_inverted(cell, monkeypatch) -> dict:
    """What a model with the cell's function inverted gives at each sample: vm.expected with every
    legal cycle's value f settled as 1 - f (vm.settled wrapped for this call only)."""
    settled = vm.settled
    with monkeypatch.context() as m:
        m.setattr(vm, "settled", lambda c, f, held: settled(c, 1 - f, held))
        return vm.expected(cell)


@pytest.fixture(scope="session")
def spice_digital(netlists, tmp_path_factory):
    """{corner: {cell: {pre<k>/eval<k>: outputs}}} from logic's decks on the extracted netlists."""
    work = tmp_path_factory.mktemp("vmodel_spice")
    jobs = [(corner, c) for corner in CORNERS for c in CELLS]
    with verilog.ngspice_one_thread():
        values = _parallel(lambda j: vm.spice_values(j[1], netlists[j[1].name], spice.CORNERS[j[0]], work), jobs)
    out = {corner: {} for corner in CORNERS}
    for (corner, c), v in zip(jobs, values):
        out[corner][c.name] = v
    return out


@pytest.fixture(scope="session")
def icarus(views, tmp_path_factory):
    lib, _ = views
    return vm.run_icarus(lib, CELLS, tmp_path_factory.mktemp("icarus"))


# ---------------------------------------------------------------- generation

def test_refuses_without_characterized_delays(tmp_path):
    with pytest.raises(verilog.MissingDelays):
        verilog.write_views(tmp_path, None)
    with pytest.raises(verilog.MissingDelays):
        verilog.write_views(tmp_path, {})
    one = CELLS[0]
    partial = {one.name: {a: (0.1, 0.1) for a in verilog.arcs(one)[1:]}}   # CLK->Q left out
    with pytest.raises(verilog.MissingDelays, match="CLK->Q"):
        verilog.write_views(tmp_path, partial, cells=[one])
    assert not list(tmp_path.iterdir())


def test_delays_round_trip_json(delays, tmp_path):
    assert verilog.load_delays(verilog.save_delays(delays, tmp_path / "d.json")) == delays


def test_every_cell_and_arc_written(views, delays):
    lib, stub = views
    text = lib.read_text()
    for c in CELLS:
        body = text.split(f"module {c.name} (")[1].split("endmodule")[0]
        for arc in verilog.arcs(c):
            src, out = arc.split("->")
            rise, fall = delays[c.name][arc]
            assert f"({src} => {out}) = ({rise:.3f}, {fall:.3f});" in body
    assert stub.read_text().count("(* blackbox *)") == len(CELLS)


def test_every_kind_has_a_model_and_a_delay_bench():
    kinds = {c.kind for c in CELLS}
    assert kinds <= set(verilog.BEHAVIOUR) and kinds <= set(verilog.DELAY_BENCH), kinds


def test_verilog_expr_operators():
    from entwine import expr
    assert verilog.verilog_expr(expr.parse("S ? A1 : A0")) == "(S ? A1 : A0)"
    assert verilog.verilog_expr(expr.parse("!(A & B) | C ^ D")) == "(~(A & B) | (C ^ D))"


# ---------------------------------------------------------------- compile and lint

@pytest.mark.parametrize("defines", DEFINES, ids=["no_power_pins", "power_pins"])
def test_iverilog_compiles(views, tmp_path, defines):
    for f in views:
        proc = subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "a.vvp"), str(f)],
                              capture_output=True, text=True)
        assert proc.returncode == 0 and not proc.stderr.strip(), proc.stderr


@pytest.mark.parametrize("defines", DEFINES, ids=["no_power_pins", "power_pins"])
def test_verilator_lint_clean(views, defines):
    """Each cell as top (a library has many tops), -Wall, both files."""
    def lint(job):
        f, c = job
        proc = subprocess.run(["verilator", "--lint-only", "-Wall", *defines, "--top-module", c.name, str(f)],
                              capture_output=True, text=True)
        return f"{f.name} {c.name}: {proc.stderr.strip()}" if proc.returncode or "%Warning" in proc.stderr else ""
    problems = [p for p in _parallel(lint, [(f, c) for f in views for c in CELLS]) if p]
    assert not problems, problems[:3]


def test_every_lint_off_states_its_reason(views):
    for f in views:
        lines = f.read_text().splitlines()
        for i, line in enumerate(lines):
            if "lint_off" in line:
                assert lines[i - 1].strip().startswith("//"), f"{f.name}:{i + 1} lint_off without a reason"


def test_blackbox_reads_as_blackboxes_in_yosys(views):
    _, stub = views
    proc = subprocess.run(["yosys", "-p", f"read_verilog {stub}; select -list =A:blackbox"],
                          capture_output=True, text=True, check=True)
    listed = set(re.findall(r"^(entwine_sabl__\w+)$", proc.stdout, re.M))
    assert listed == {c.name for c in CELLS}


# ---------------------------------------------------------------- behaviour in Icarus

@pytest.mark.parametrize("power_pins", [False, True], ids=["no_power_pins", "power_pins"])
def test_icarus_matches_expression_and_sabl_rules(views, tmp_path, power_pins):
    """SABL and entry: every vector evaluates to the expression, precharge gives 0/0, both rails
    high, a fallen rail, a switched input and an unknown one give X, an unresolved input leaves
    both low, each misuse clears at the next precharge. Exit: Q takes the value when a rail
    rises, holds through precharge, X when both rails are high or one is unknown until set again.
    Clock buffer: X follows A, X when A is unknown."""
    lib, _ = views
    results, _ = vm.run_icarus(lib, CELLS, tmp_path, power_pins=power_pins)
    fails = [f for c in CELLS for f in vm.compare(c.name, results[c.name], vm.expected(c), "expression")]
    assert not fails, fails[:5]


def test_unpowered_cell_gives_x(views, tmp_path):
    lib, _ = views
    tb = vm.testbench(CELLS).replace("wire tb_vpwr = 1'b1;", "wire tb_vpwr = 1'b0;")
    results, _ = vm.run_icarus(lib, CELLS, tmp_path, power_pins=True, tb_text=tb)
    assert all(set(v) == {"x"} for c in CELLS for v in results[c.name].values())


def test_specify_delays_are_the_measured_ones(icarus, delays):
    """The first output to rise from 0 follows the input that made it rise (a data rail, CLK for
    the entry cell's static D, A for the clock buffer) by the measured input -> output rise
    delay (Icarus with -gspecify)."""
    _, rises = icarus
    for c in CELLS:
        out, pin, at_ns = vm.first_rise(c)
        at = round(at_ns * 1000)
        first = min(t for o, t in rises[c.name] if o == out and t >= at)
        want = at + round(delays[c.name][f"{pin}->{out}"][0] * 1000)
        assert abs(first - want) <= 1, (c.name, first, want)


# ---------------------------------------------------------------- against ngspice

@pytest.mark.parametrize("corner", CORNERS)
def test_icarus_matches_ngspice(icarus, spice_digital, corner):
    """Per vector, the digital outputs of the extracted netlist (logic.LOW/HIGH thresholds) at
    the end of precharge and of evaluation equal the Verilog model's (the exit cell from its
    second precharge on: nothing is held before the first value)."""
    results, _ = icarus
    fails = [f for c in CELLS
             for f in vm.compare(c.name, results[c.name], spice_digital[corner][c.name], f"ngspice {corner}")]
    assert not fails, fails[:5]


def test_inverted_function_is_caught(inverted, spice_digital, tmp_path, monkeypatch):
    """Exactly the samples whose value depends on the function disagree: every evaluation (and
    the exit cell's held value, the clock buffer's low half), never a SABL precharge."""
    results, _ = vm.run_icarus(inverted, CELLS, tmp_path)
    for c in CELLS:
        reference = spice_digital["tt"][c.name]
        wrong = expected_of_inverted(c, monkeypatch)
        flipped = {label for label, v in vm.expected(c).items() if v != wrong[label]}
        assert {f"eval{k}" for k in range(len(vm.vectors(c)))} <= flipped, (c.name, flipped)
        assert vm.mismatches(results[c.name], reference) == flipped & set(reference), c.name
        assert vm.mismatches(results[c.name], vm.expected(c)) == flipped, c.name
