import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from entwine import expr, magic, tech

ROOT = Path(__file__).resolve().parent.parent


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "entwine", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def base_env():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def one_error_line(proc, prefix="entwine: error: "):
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, proc.stderr
    assert lines[0].startswith(prefix)
    return lines[0]


def test_list():
    proc = run_cli("list", env=base_env())
    assert proc.returncode == 0, proc.stderr
    assert "entwine_sabl__and2_1" in proc.stdout


def test_unknown_cell():
    proc = run_cli("build", "no_such_cell_9", env=base_env())
    assert proc.returncode == 2
    line = one_error_line(proc)
    assert line.startswith("entwine: error: unknown cell")


def test_pdk_root_unset():
    env = base_env()
    env.pop("PDK_ROOT")
    proc = run_cli("build", "and2_1", "--report", "", env=env)
    assert proc.returncode == 2
    assert "PDK_ROOT" in one_error_line(proc)


def test_pdk_root_missing():
    env = base_env()
    env["PDK_ROOT"] = "/nonexistent"
    proc = run_cli("build", "and2_1", "--report", "", env=env)
    assert proc.returncode == 2
    assert "PDK_ROOT" in one_error_line(proc)


def test_pdk_root_function(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.SetupError, match="PDK_ROOT"):
        tech.pdk_root()


# --- a wrong kit: one line, exit 2, nothing written ---------------------------------------------

WRITTEN = ("build", "lib", "reports", "docs")   # every folder a command writes under
KIT_COMMANDS = {"build": ("build", "entwine_sabl__and2_1"), "views": ("views",), "spread": ("spread",),
                "kitxor": ("kitxor",), "dpdn": ("dpdn",), "datasheets": ("datasheets",), "margins": ("margins",)}
# the other entry points of the Makefile (make block, make dpa, make targets, make release)
MODULES = {"entwine.block": "entwine.block: error: ", "entwine.dpa": "entwine.dpa: error: ",
           "entwine.targets": "entwine: error: "}


def snapshot():
    """(path, size, mtime_ns) of every file and folder under the written folders (which may not exist)."""
    seen = set()
    for top in WRITTEN:
        base = ROOT / top
        if not base.exists():
            seen.add((top, None, None))
            continue
        for dirpath, dirnames, filenames in os.walk(base):
            for name in [".", *dirnames, *filenames]:
                p = Path(dirpath, name)
                st = p.lstat()
                seen.add((str(p.relative_to(ROOT)), st.st_size, st.st_mtime_ns))
    return seen


def run_writes_nothing(args, env, module="entwine", prefix="entwine: error: "):
    before = snapshot()
    proc = subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    after = snapshot()
    assert proc.returncode == 2, (proc.returncode, proc.stderr)
    assert after == before, f"written: {sorted(after - before)[:5]}, gone: {sorted(before - after)[:5]}"
    return one_error_line(proc, prefix)


@pytest.mark.parametrize("cmd", list(KIT_COMMANDS))
def test_wrong_kit_refused_before_writing(cmd):
    env = base_env()
    env["PDK"] = "nokit"
    line = run_writes_nothing(KIT_COMMANDS[cmd], env)
    assert "nokit" in line and "sky130A" in line


@pytest.mark.parametrize("module", list(MODULES))
def test_wrong_kit_refused_by_every_entry_point(module):
    env = base_env()
    env["PDK"] = "nokit"
    line = run_writes_nothing((), env, module, MODULES[module])
    assert "nokit" in line and "sky130A" in line


def test_pdk_root_without_sky130a_writes_nothing(tmp_path):
    env = base_env()
    env.pop("PDK", None)          # the default kit, sky130A
    env["PDK_ROOT"] = str(tmp_path)
    line = run_writes_nothing(KIT_COMMANDS["build"], env)
    assert "sky130A" in line and str(tmp_path) in line
    assert not any(tmp_path.iterdir())


def test_kit_name_function(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert tech.kit_name() == "sky130A"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(tech.SetupError, match="kit 'nokit' is not supported"):
        tech.kit_name()
    with pytest.raises(tech.SetupError, match="nokit"):
        tech.pdk_root()


def test_tool_not_on_path():
    with pytest.raises(tech.SetupError, match="not on PATH"):
        magic.require("definitely-not-a-tool")


def test_bad_expression():
    with pytest.raises(expr.ExprError):
        expr.parse("A &&")


def test_magic_script_error_is_caught(tmp_path, monkeypatch):
    assert shutil.which("magic"), "magic must be on PATH"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    tech.pdk_root()
    with pytest.raises(magic.ToolError):
        magic.run("this_is_not_a_command\n", tmp_path, "bad")
    assert (tmp_path / "bad.log").exists()


def test_magic_good_script_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    log = magic.run("puts \"hello-entwine\"\n", tmp_path, "good")
    assert "hello-entwine" in log
