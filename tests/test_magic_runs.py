"""Magic's runs as installed (the issue "CI that passes on every run"): a run that Magic does not end
with status 0 is a failure naming its signal or status, the last line it wrote and the core file it
left; the build's LEF step never enters the branch of Magic 8.3.629's `lef write` that paints from an
unset rectangle (the SIGSEGV of CI, README "Tools as installed"); the crash-count bench
(bench/magic_runs.py) counts a run that died as failed. Needs magic and gdb on PATH, no library build."""
from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from entwine import catalogue, magic, schematic, tech
from entwine.flow import generator
from entwine.layout import geometry

ROOT = Path(__file__).resolve().parent.parent
CELL = "entwine_sabl__and2_1"
SETBACK = re.compile(r"^ENTWINE-SETBACK (-?\d+)$", re.M)


def bench():
    """bench/magic_runs.py as a module (its dataclass needs it in sys.modules while it loads)."""
    spec = importlib.util.spec_from_file_location("magic_runs", ROOT / "bench" / "magic_runs.py")
    mod = sys.modules.setdefault(spec.name, importlib.util.module_from_spec(spec))
    spec.loader.exec_module(mod)
    return mod


def write_cell_mag(folder: Path, name: str = CELL) -> Path:
    """The cell's .mag as the build draws it (its first routable placement), no Magic run."""
    cell = catalogue.cell(name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.mag"
    path.write_text(geometry.mag_text(generator(cell).build(schematic.circuit(cell), 0)))
    return path


def test_a_crashed_run_is_named(tmp_path):
    # deliberate test bug: the script sends its own Magic SIGSEGV
    with pytest.raises(magic.ToolError) as e:
        magic.run('puts "before-the-signal"\nexec kill -SEGV [pid]\n', tmp_path, "crash")
    text = str(e.value)
    assert "SIGSEGV" in text and str(tmp_path / "crash.log") in text and "before-the-signal" in text, text
    if magic.core_pattern() == "core":
        assert (tmp_path / "crash.core").is_file() and str(tmp_path / "crash.core") in text, text
        assert (tmp_path / "crash.backtrace").is_file() == bool(shutil.which("gdb"))
    else:
        assert "core_pattern" in text, text


def test_a_nonzero_exit_is_a_failure(tmp_path):
    with pytest.raises(magic.ToolError, match="exit status 3"):
        magic.run("exit 3\n", tmp_path, "exit3")   # deliberate test bug: the script exits 3


def lef_setback(script: str, folder: Path) -> int:
    """The `setback` Magic's lefWriteMacro runs `script`'s LEF with, read by gdb at its entry: the
    unset-rectangle code (lefWrite.c 1869-1894 in 8.3.629) runs only when setback >= 0 (-hide)."""
    assert shutil.which("gdb"), "gdb must be on PATH (apt-get install gdb)"
    (folder / "lef.tcl").write_text(magic.script_text(script))
    out = subprocess.run(
        ["gdb", "-batch", "-ex", "set breakpoint pending on", "-ex", "break lefWriteMacro", "-ex", "run",
         "-ex", 'printf "ENTWINE-SETBACK %d\\n", setback', "-ex", "kill",
         "--args", "bash", magic.require("magic"), "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), "lef.tcl"],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300).stdout
    found = SETBACK.findall(out)
    assert len(found) == 1, f"gdb did not stop once in lefWriteMacro: {out[-800:]}"
    return int(found[0])


def test_the_build_lef_never_takes_the_hide_branch(tmp_path):
    write_cell_mag(tmp_path)
    assert lef_setback(magic.lef_script(CELL, tmp_path / "x.lef"), tmp_path) < 0


def test_the_hide_branch_is_seen_by_the_probe(tmp_path):
    write_cell_mag(tmp_path)
    script = magic.lef_script(CELL, tmp_path / "x.lef").replace("x.lef", "x.lef -hide")   # deliberate test bug: -hide back
    assert "-hide" in script
    assert lef_setback(script, tmp_path) >= 0


def test_the_bench_counts_a_run_that_died(tmp_path, monkeypatch):
    b = bench()
    write_cell_mag(tmp_path / "mag")
    # deliberate test bug: the LEF step's script sends its own Magic SIGSEGV
    monkeypatch.setattr(magic, "lef_script", lambda cell, lef: "exec kill -SEGV [pid]\n")
    results = [b.one(b.Run(step, CELL, 0, 5, 0), tmp_path / "out", tmp_path / "mag") for step in ("gds", "lef")]
    assert [status for _, status, _ in results][0] == 0
    assert results[1][1] < 0
    rows = b.table(results, ("gds", "lef")).splitlines()
    assert rows[2].startswith("| gds | 1 | 0 |") and rows[3].startswith("| lef | 1 | 1 | SIGSEGV x1"), rows
    b.tidy(results, tmp_path / "out")
    assert not (tmp_path / "out" / "gds" / f"{CELL}.0").exists()
    assert (tmp_path / "out" / "lef" / f"{CELL}.0" / "run.log").is_file()
