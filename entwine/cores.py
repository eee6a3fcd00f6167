"""How many workers a pool may start (the issue "The not-met list tells the whole truth"): the cores this
process may run on, i.e. its CPU
affinity (which `taskset` and cgroup cpusets set), not the machine's count; capped by $ENTWINE_JOBS
and by a command's --jobs. Every pool of entwine is sized here and every log reports this number.
Dependency-free apart from tech.SetupError, so any floor may use it."""
from __future__ import annotations

import os

from .tech import SetupError

ENV = "ENTWINE_JOBS"


def allowed() -> int:
    """The cores this process may use (`taskset -c 0,1` -> 2 on an 8-core machine)."""
    return len(os.sched_getaffinity(0))


def positive(value, what: str) -> int:
    """A worker count of at least 1, else a SetupError naming where it came from."""
    try:
        n = int(value)
    except (TypeError, ValueError):
        raise SetupError(f"{what} must be a whole number of workers, not {value!r}") from None
    if n < 1:
        raise SetupError(f"{what} must be at least 1 worker, not {n}")
    return n


def jobs(requested: int | None = None, tasks: int | None = None) -> int:
    """Workers for one pool: the allowed cores, capped by $ENTWINE_JOBS, by `requested` (--jobs)
    and by the number of tasks (at least one worker)."""
    n = allowed()
    env = os.environ.get(ENV, "").strip()
    if env:
        n = min(n, positive(env, f"${ENV}"))
    if requested is not None:
        n = min(n, positive(requested, "--jobs"))
    if tasks is not None:
        n = min(n, max(tasks, 1))
    return n


def described(n: int) -> str:
    """The log's wording: '2 workers (2 cores allowed of 8)'."""
    return f"{n} workers ({allowed()} cores allowed of {os.cpu_count()})"
