"""Liberty views, lib/entwine_sabl__<corner>.lib: OpenSTA and yosys read each one clean; one arc of
every cell (CLK -> Q rise; the exit cell's and clock buffer's rising arc) re-simulated off the table
grid is within 10 % of the table; a halved delay table is caught; the committed files equal the
regenerated ones after normalise() (the tool version line only: the files hold no date or time).

Regeneration reuses build/char/<corner>/<cell>.json when its key (the extracted netlist, the corner
and the characterization code) is unchanged. tt is always regenerated (simulated if the cache is
stale, ~15 min on 2 cores); ss and ff are compared in full when `make` left their results current,
and otherwise by the digest of the inputs they were measured from, recorded in the file.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

import pytest

import planted_text
from entwine import catalogue, cores, spice, tech
from entwine.views import characterize, charbench, libcheck, liberty

ROOT = charbench.ROOT
REGENERATED = charbench.CHAR_DIR / "lib"
CORNERS = list(spice.CORNERS)
CELLS = [c.name for c in catalogue.cells()]
PLANTED = ["entwine_sabl__and2_1", "entwine_sabl__xor2_4", "entwine_sabl__exit_1"]
JOBS = cores.jobs()


def committed_text(corner: str) -> str:
    """The committed file: git's HEAD copy when the repository tracks it (so a `make` that rewrote
    lib/ cannot compare the file with itself), else the work tree's."""
    rel = f"lib/{liberty.lib_file(corner)}"
    proc = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True)
    if proc.returncode == 0:
        return proc.stdout
    path = ROOT / rel
    assert path.exists(), f"{rel} is not committed: write it with liberty.write_liberty('{corner}', 'lib')"
    return path.read_text()


@pytest.fixture(scope="session")
def regenerated():
    """corner -> the Liberty text regenerated under build/char/lib, or None for ss / ff when their
    characterization is not cached for the current inputs (it is after `make`)."""
    texts = {}

    def get(corner: str):
        if corner not in texts:
            if corner == "tt" or characterize.cached(corner) is not None:
                texts[corner] = liberty.write_liberty(corner, REGENERATED, JOBS).read_text()
            else:
                texts[corner] = None
        return texts[corner]
    return get


@pytest.fixture(scope="session")
def resims():
    done = {}

    def get(corner: str):
        if corner not in done:
            done[corner] = libcheck.resimulate_library(corner, JOBS)
        return done[corner]
    return get


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_clean(corner, tmp_path):
    lib = tmp_path / liberty.lib_file(corner)
    lib.write_text(committed_text(corner))
    rc, out = libcheck.opensta_read(lib)
    assert not libcheck.read_problems(rc, out), out[-3000:]
    for name in CELLS:
        assert f"Cell {name}\n" in out, f"OpenSTA did not report {name}"


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_clean(corner, tmp_path):
    lib = tmp_path / liberty.lib_file(corner)
    lib.write_text(committed_text(corner))
    rc, out = libcheck.yosys_read(lib)
    assert not libcheck.read_problems(rc, out), out[-3000:]
    assert f"Imported {len(CELLS)} cell types" in out, out[-2000:]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(corner, regenerated):
    # not characterized here (None): the committed file must come from today's inputs
    why = liberty.committed_mismatch(committed_text(corner), regenerated(corner), liberty.inputs_key(corner))
    assert why is None, f"lib/{liberty.lib_file(corner)}: {why}; regenerate it ({REGENERATED}/) and commit it"


def test_characterization_without_problems(regenerated):
    """Every output settled in every cycle, the other output stayed low, each leakage state held."""
    regenerated("tt")
    chars = characterize.cached("tt")
    assert chars is not None and [c.name for c in chars] == CELLS
    problems = {c.name: c.problems for c in chars if c.problems}
    assert not problems, problems


@pytest.mark.parametrize("corner", CORNERS)
def test_resimulated_arc_within_10_percent(corner, regenerated, resims):
    text = regenerated(corner) or committed_text(corner)
    assert {r.cell for r in resims(corner)} == set(CELLS)
    assert not libcheck.resim_failures(text, resims(corner))


@pytest.mark.parametrize("name", PLANTED)
def test_halved_delay_table_is_caught(name, regenerated, resims):
    text = regenerated("tt")
    out, related, kind = libcheck.checked_arc(catalogue.cell(name))
    bad = planted_text.scaled_arc_table(text, name, out, related, kind, "cell_rise", 0.5)
    assert bad != text
    fails = libcheck.resim_failures(bad, resims("tt"))
    assert [f.split(":")[0] for f in fails] == [name], fails


def test_normalise_touches_only_the_generated_line():
    a = "/* inputs: abc (x) */\n/* generated by ngspice-45 */\nlibrary (\"x\") { }\n"
    b = a.replace("ngspice-45", "ngspice-46")
    older = a.replace("generated by ngspice-45", "generated: 2026-01-01T00:00:00 ngspice-45")   # the dated form
    assert liberty.normalise(a) == liberty.normalise(b) == liberty.normalise(older)
    assert liberty.normalise(a.replace("abc", "abd")) != liberty.normalise(a)
    assert liberty.normalise(a.replace("\"x\"", "\"y\"")) != liberty.normalise(a)


def test_committed_files_hold_no_date():
    """The issue "CI that shows what is not yet met": the generated line names the tool only, so a regeneration
    is byte-for-byte the file
    (the work tree's files: what `make` wrote or what is about to be committed)."""
    for corner in CORNERS:
        text = (ROOT / "lib" / liberty.lib_file(corner)).read_text()
        lines = re.findall(r"/\* generated.*? \*/", text)
        assert len(lines) == 1 and re.fullmatch(r"/\* generated by ngspice-[\w.+-]+ \*/", lines[0]), lines
        assert not re.search(r"\b20\d\d-\d\d-\d\d", text)


def _liberty_eval(function: str, levels: dict) -> bool:
    py = function.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return bool(eval(py, {}, dict(levels)))   # our own generated text: names, & | ! and parentheses


@pytest.mark.parametrize("name", [c.name for c in catalogue.cells() if c.clocked and c.drive == 1])
def test_output_function_holds_in_every_domino_state(name):
    """Q / Q_b functions: both 0 in precharge and (dual rail) before the data; Q = f, Q_b = !f after."""
    cell = catalogue.cell(name)
    fq, fqb = liberty.output_function(cell, "Q"), liberty.output_function(cell, "Q_b")
    if cell.dual_rail_in:
        low = {p: False for p in cell.data_pins}
        for clk in (False, True):
            assert not _liberty_eval(fq, {"CLK": clk, **low}) and not _liberty_eval(fqb, {"CLK": clk, **low})
    for env, f in cell.truth_table():
        on = set(charbench.rails_on(cell, env))
        pins = {p: p in on for p in cell.data_pins}
        assert not _liberty_eval(fq, {"CLK": False, **pins}) and not _liberty_eval(fqb, {"CLK": False, **pins})
        assert _liberty_eval(fq, {"CLK": True, **pins}) == bool(f)
        assert _liberty_eval(fqb, {"CLK": True, **pins}) == (not f)


# --- OpenSTA times a chain entry -> and2 -> xor2 -> exit (tests/cases/sta_chain.v) ----------------------

CHAIN = ["ina", "g_and", "g_xor", "out", "ffy"]     # launching entry cell ... capturing hd flop


def chain(corner: str, text: str, tmp_path) -> libcheck.ChainPath:
    lib = tmp_path / liberty.lib_file(corner)
    lib.write_text(text)
    return libcheck.opensta_chain(lib, tech.hd("lib", f"sky130_fd_sc_hd__{spice.CORNERS[corner].name}.lib"))


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_the_chain_under_one_clock(corner, tmp_path):
    path = chain(corner, committed_text(corner), tmp_path)
    print(path.report)
    assert path.stages() == CHAIN, path.report
    for inst in CHAIN[1:4]:
        assert path.arrival(f"{inst}/Q") > path.arrival(f"{inst}/A"), f"{inst} adds no delay"
    assert path.slack > 0, path.report


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_checks_every_rail_against_its_clk_fall(corner, tmp_path):
    """The issue "OpenSTA must fail what fails": each rail of the chain's gates is checked against the CLK fall
    of the same cycle (its
    required time a setup before the 10 ns fall edge, plus the SABL clock's insertion), not the next
    rise; the slack of each is printed per corner."""
    lib = tmp_path / liberty.lib_file(corner)
    lib.write_text(committed_text(corner))
    gates = {"g_and": "entwine_sabl__and2_1", "g_xor": "entwine_sabl__xor2_1"}
    pins = [f"{g}/{p}" for g, cell in gates.items() for p in catalogue.cell(cell).data_pins]
    checks = libcheck.opensta_window_checks(lib, tech.hd("lib", f"sky130_fd_sc_hd__{spice.CORNERS[corner].name}.lib"),
                                            libcheck.CHAIN_CASE / "sta_chain.v", "sta_chain",
                                            libcheck.CHAIN_CASE / "sta_chain.sdc", pins)
    for c in checks:
        print(f"{corner} {c.endpoint}: required {c.required:.3f} ns, arrival {c.arrival:.3f} ns, slack {c.slack:.3f} ns")
        assert 9.0 < c.required < 11.0 and c.slack > 0, c     # the 10 ns fall edge, not the 15 ns rise
    assert sorted(c.endpoint for c in checks) == sorted(pins)


def test_chain_uses_our_tables():
    """Planted: and2_1's A -> Q rise table doubled; the and2 stage on the chain's path doubles too."""
    text = committed_text("tt")
    bad = planted_text.scaled_arc_table(text, "entwine_sabl__and2_1", "Q", "A", "combinational_rise", "cell_rise", 2.0)
    with tempfile.TemporaryDirectory() as tmp:
        good, worse = chain("tt", text, Path(tmp)), chain("tt", bad, Path(tmp))
    stage = lambda p: p.arrival("g_and/Q") - p.arrival("g_and/A")
    assert stage(worse) / stage(good) == pytest.approx(2.0, rel=0.05)


# --- the shortest evaluation phase (CLK min_pulse_width_high) --------------------------------------------

PULSED = [c.name for c in catalogue.cells() if c.kind in ("sabl", "entry")]


@pytest.mark.parametrize("corner", CORNERS)
def test_every_clocked_cell_states_its_shortest_evaluation(corner):
    text = committed_text(corner)
    for name in PULSED:
        body = libcheck.find_group(text, "cell", name)
        clk = libcheck.find_group(body, "pin", "CLK")
        assert clk and libcheck.attribute(clk, "min_pulse_width_high"), f"{name}: no min_pulse_width_high"


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_flags_a_short_evaluation_phase(corner, tmp_path):
    """Planted: xor3_4 (the slowest) clocked with 10 % less CLK high than its Liberty minimum: OpenSTA
    reports a pulse-width violation; with 10 % more, none."""
    lib = tmp_path / liberty.lib_file(corner)
    lib.write_text(committed_text(corner))
    cell = catalogue.cell("entwine_sabl__xor3_4")
    clk = libcheck.find_group(libcheck.find_group(lib.read_text(), "cell", cell.name), "pin", "CLK")
    need = float(libcheck.attribute(clk, "min_pulse_width_high"))
    assert libcheck.opensta_pulse_slack(lib, cell, round(need * 0.9, 3), 4.0) < 0
    assert libcheck.opensta_pulse_slack(lib, cell, round(need * 1.1, 3), 4.0) > 0
