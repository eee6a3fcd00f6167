"""Pools are sized by the cores the process may use (the issue "The not-met list tells the whole truth"): its
CPU affinity, not the machine's
count, capped by $ENTWINE_JOBS, by --jobs and by the number of tasks; nothing in entwine/ sizes a pool
by os.cpu_count()."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from entwine import cores, tech

ROOT = Path(__file__).resolve().parent.parent


def test_allowed_is_the_affinity():
    assert cores.allowed() == len(os.sched_getaffinity(0))


def test_one_pinned_core_gives_one_worker():
    """As `taskset -c 0` would: the child may run on one core of however many the machine has."""
    code = "from entwine import cores; print(cores.allowed(), cores.jobs(), cores.jobs(8))"
    proc = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True,
                          preexec_fn=lambda: os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}),
                          env={**os.environ, "ENTWINE_JOBS": ""})
    assert proc.stdout.split() == ["1", "1", "1"]


def test_caps(monkeypatch):
    monkeypatch.setattr(cores, "allowed", lambda: 6)
    monkeypatch.delenv(cores.ENV, raising=False)
    assert cores.jobs() == 6
    assert cores.jobs(4) == 4 and cores.jobs(64) == 6          # --jobs caps, never raises the count
    assert cores.jobs(tasks=3) == 3 and cores.jobs(tasks=0) == 1
    monkeypatch.setenv(cores.ENV, "2")
    assert cores.jobs() == 2 and cores.jobs(4) == 2
    monkeypatch.setenv(cores.ENV, "")
    assert cores.jobs() == 6                                   # empty: not set


@pytest.mark.parametrize("value", [0, -1, "0", "x", "1.5", None])
def test_a_worker_count_below_one_or_not_a_number_is_refused(value):
    with pytest.raises(tech.SetupError, match="--jobs"):
        cores.jobs(value) if value is not None else cores.positive(None, "--jobs")


def test_a_bad_environment_count_is_refused(monkeypatch):
    monkeypatch.setenv(cores.ENV, "0")
    with pytest.raises(tech.SetupError, match=cores.ENV):
        cores.jobs()


CPU_COUNT = re.compile(r"\bos\.cpu_count\(|\bmultiprocessing\.cpu_count\(")


def test_no_pool_is_sized_by_the_machines_count():
    found = [f"{p.relative_to(ROOT)}:{k}" for p in sorted((ROOT / "entwine").rglob("*.py")) if p.name != "cores.py"
             for k, line in enumerate(p.read_text().splitlines(), 1) if CPU_COUNT.search(line)]
    found += [f"{p.relative_to(ROOT)}:{k}" for p in sorted((ROOT / "tests").glob("*.py")) if p.name != Path(__file__).name
              for k, line in enumerate(p.read_text().splitlines(), 1) if CPU_COUNT.search(line)]
    assert found == []


@pytest.mark.parametrize("line", ["jobs = jobs or os.cpu_count() or 2", "n = multiprocessing.cpu_count()"])
def test_a_planted_cpu_count_is_caught(line):
    assert CPU_COUNT.search(line)
