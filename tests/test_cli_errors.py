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


def one_error_line(proc):
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, proc.stderr
    assert lines[0].startswith("entwine: error: ")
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
