"""Run times and other machine-dependent figures, kept out of committed files (the issue "CI that shows what is
not yet met"): each note
is printed and appended to build/logs/<step>.log (build/ is not committed). Dependency-free, so
any module may use it; `root` is the build folder (tests pass their own)."""
from __future__ import annotations

import datetime
from pathlib import Path

BUILD = Path(__file__).resolve().parent.parent / "build"


def log_path(step: str, root: Path = BUILD) -> Path:
    return Path(root) / "logs" / f"{step}.log"


def note(step: str, text: str, root: Path = BUILD) -> Path:
    """Print `text` and append it, stamped with the local time, to <root>/logs/<step>.log."""
    print(f"[{step}] {text}", flush=True)
    path = log_path(step, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    stamp = datetime.datetime.now().isoformat(timespec="seconds")
    with path.open("a") as f:
        f.write(f"{stamp} {text}\n")
    return path
