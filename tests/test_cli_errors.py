import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from entwine import catalogue, expr, flow, magic, tech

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
                "kitxor": ("kitxor",), "dpdn": ("dpdn",), "datasheets": ("datasheets",), "margins": ("margins",),
                "timing": ("timing",)}
# the other entry points of the Makefile (make block, make dpa, make targets, make release): module ->
# (its error prefix, the arguments `make` gives it)
MODULES = {"entwine.block": ("entwine.block: error: ", ()), "entwine.dpa": ("entwine.dpa: error: ", ()),
           "entwine.targets": ("entwine: error: ", ()), "entwine.release": ("entwine.release: error: ", ("1.0.0",)),
           "entwine.checks.margins": ("entwine: error: ", ())}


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
    prefix, args = MODULES[module]
    line = run_writes_nothing(args, env, module, prefix)
    assert "nokit" in line and "sky130A" in line


def test_release_with_pdk_root_without_the_kit_writes_nothing(tmp_path):
    env = base_env()
    env["PDK_ROOT"] = str(tmp_path)
    line = run_writes_nothing(("1.0.0",), env, "entwine.release", "entwine.release: error: ")
    assert "sky130A" in line and str(tmp_path) in line
    assert subprocess.run(["git", "tag", "--list", "v1.0.0"], cwd=ROOT, capture_output=True, text=True).stdout == ""


def test_make_release_with_a_wrong_kit_is_one_line_and_exit_2():
    """Through the Makefile, as a user types it: our one line, then make's own."""
    env = base_env()
    env["PDK"] = "nokit"
    before = snapshot()
    proc = subprocess.run(["make", "-s", "release", "VERSION=1.0.0"], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    assert proc.returncode == 2 and snapshot() == before
    ours = [l for l in proc.stderr.splitlines() if l.strip() and not l.startswith("make")]
    assert len(ours) == 1 and ours[0].startswith("entwine.release: error: kit 'nokit'"), proc.stderr


# --- a read-only or full build/: one line, exit 2, nothing tracked rewritten ---------------------

BUILD = ROOT / "build"
RO_COMMANDS = {**{k: ("entwine", v, "entwine: error: ") for k, v in KIT_COMMANDS.items()},
               "block": ("entwine.block", (), "entwine.block: error: "),
               "dpa": ("entwine.dpa", (), "entwine.dpa: error: "),
               "release": ("entwine.release", ("1.0.0",), "entwine.release: error: ")}


def in_mount_namespace(setup: str, module: str, args) -> subprocess.CompletedProcess:
    """Run `python -m module args` where build/ is as `setup` (shell, in a private mount namespace)
    leaves it: the real build/ is never changed."""
    BUILD.mkdir(exist_ok=True)
    cmd = " ".join(shlex.quote(a) for a in (sys.executable, "-m", module, *args))
    return subprocess.run(["unshare", "-rm", "sh", "-c", f"{setup} && exec {cmd}"], cwd=ROOT, env=base_env(),
                          capture_output=True, text=True)


READ_ONLY = f"mount --bind {shlex.quote(str(BUILD))} {shlex.quote(str(BUILD))} && " \
            f"mount -o remount,bind,ro {shlex.quote(str(BUILD))}"
FULL = f"mount -t tmpfs -o size=256k tmpfs {shlex.quote(str(BUILD))} && " \
       f"{{ dd if=/dev/zero of={shlex.quote(str(BUILD / 'fill'))} bs=4k 2>/dev/null; true; }}"


def refused_in_namespace(setup: str, cmd: str) -> str:
    module, args, prefix = RO_COMMANDS[cmd]
    tracked = {p: p.stat().st_mtime_ns for top in ("reports", "lib", "docs") for p in (ROOT / top).rglob("*")}
    proc = in_mount_namespace(setup, module, args)
    assert proc.returncode == 2, (proc.returncode, proc.stderr[-2000:])
    assert {p: p.stat().st_mtime_ns for p in tracked} == tracked
    return one_error_line(proc, prefix)


@pytest.mark.parametrize("cmd", list(RO_COMMANDS))
def test_read_only_build_folder_is_one_line(cmd):
    line = refused_in_namespace(READ_ONLY, cmd)
    assert "build" in line and "read-only" in line, line


@pytest.mark.parametrize("cmd", ["build", "views", "spread", "margins", "timing", "dpa"])
def test_full_build_folder_is_one_line(cmd):
    line = refused_in_namespace(FULL, cmd)
    assert "build" in line and "full" in line, line


def test_the_namespace_really_makes_build_read_only_and_full():
    """The two set-ups do what the tests above rely on (a check of the bench itself)."""
    probe = shlex.quote(str(BUILD / ".ns-probe"))
    ro = subprocess.run(["unshare", "-rm", "sh", "-c", f"{READ_ONLY} && touch {probe}"], capture_output=True, text=True)
    assert ro.returncode != 0 and "Read-only" in ro.stderr
    full = subprocess.run(["unshare", "-rm", "sh", "-c", f"{FULL} && dd if=/dev/zero of={probe} bs=4k count=1"],
                          capture_output=True, text=True)
    assert full.returncode != 0 and "No space" in full.stderr
    assert not (BUILD / ".ns-probe").exists()


# --- worker counts -------------------------------------------------------------------------------

@pytest.mark.parametrize("module,args,prefix", [
    ("entwine", ("build", "and2_1", "--jobs", "-1"), "entwine: error: "),
    ("entwine", ("build", "and2_1", "--jobs", "0"), "entwine: error: "),
    ("entwine", ("build", "and2_1", "--jobs", "two"), "entwine: error: "),
    ("entwine.dpa", ("--jobs", "0"), "entwine.dpa: error: "),
    ("entwine.block", ("--threads", "0"), "entwine.block: error: "),
    ("entwine.checks.margins", ("--jobs", "0"), "entwine: error: ")])
def test_a_worker_count_below_one_is_one_line(module, args, prefix):
    line = run_writes_nothing(args, base_env(), module, prefix)
    assert "--jobs" in line or "--threads" in line


@pytest.mark.parametrize("value", ["0", "-3", "many"])
def test_a_bad_entwine_jobs_is_one_line(value):
    env = base_env()
    env["ENTWINE_JOBS"] = value
    line = run_writes_nothing(("build", "and2_1"), env)
    assert "ENTWINE_JOBS" in line


def test_unknown_cell_writes_nothing():
    line = run_writes_nothing(("build", "and2_1", "no_such_cell_9"), base_env())
    assert "unknown cell 'no_such_cell_9'" in line


# --- a subset of cells never rewrites the tracked table ----------------------------------------

def test_a_subset_table_goes_under_build():
    from entwine import __main__ as cli_main
    assert cli_main.cells_report([], None) == "reports/cells.md"
    assert cli_main.cells_report(["entwine_sabl__and2_1"], None) == "build/cells.md"
    assert cli_main.cells_report([c.name for c in catalogue.cells()], None) == "reports/cells.md"
    with pytest.raises(tech.SetupError, match="subset"):
        cli_main.cells_report(["entwine_sabl__and2_1"], "reports/cells.md")


def test_building_a_subset_leaves_reports_as_they_are(monkeypatch):
    """`python -m entwine build and2_1` end to end but for the build itself (planted results)."""
    from entwine import __main__ as cli_main
    monkeypatch.setenv("PDK_ROOT", base_env()["PDK_ROOT"])
    monkeypatch.delenv("PDK", raising=False)
    seen = {}

    def planted_build(names, root=flow.BUILD, jobs=None):
        seen["names"], seen["jobs"] = names, jobs
        return [flow.CellResult(n) for n in names], 0.0
    monkeypatch.setattr(flow, "build_library", planted_build)
    before = snapshot()
    table = ROOT / "build" / "cells.md"
    table.unlink(missing_ok=True)
    assert cli_main.main(["build", "and2_1", "--jobs", "1"]) == 1       # the planted results pass nothing
    assert seen == {"names": ["entwine_sabl__and2_1"], "jobs": 1}
    changed = {p for p, *_ in before ^ snapshot() if not p.startswith("build")}
    assert changed == set() and "entwine_sabl__and2_1" in table.read_text()


def test_a_subset_with_the_tracked_report_is_refused():
    line = run_writes_nothing(("build", "and2_1", "--report", "reports/cells.md"), base_env())
    assert "subset" in line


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
