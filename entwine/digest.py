"""Inputs digests of the committed reports measured by simulation (the issue "CI that shows what is not yet
met"): spread.md, margins.md
and dpa.md each record, on a line of its own, the digest of the files it was measured from, so CI
can recompute it and call a committed report stale when it differs.

A digest is over (label, sha256 of the file's bytes) pairs in label order, then the named
parameters: labels are machine-independent (`build/spice/<cell>.pex.spice`, the kit path from
`sky130A/`, `entwine/<module>.py`), so the same inputs give the same digest on any machine and
under any PDK_ROOT. Dependency-free: callers name the files."""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent        # entwine/
LENGTH = 24
PATTERN = re.compile(r"^Inputs digest: `([0-9a-f]{24})`", re.M)


def line(digest: str) -> str:
    """The report line that records a digest."""
    return f"Inputs digest: `{digest}` (extracted netlists, kit models and measuring code; CI recomputes it)."


def recorded(text: str) -> str | None:
    """The inputs digest a report records; None when it records none. Two digest lines, or a line
    that starts as one but does not hold 24 hex digits, raise ValueError: which run the report
    comes from cannot be told."""
    lines = re.findall(r"^Inputs digest:.*$", text, re.M)
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} inputs digest lines (want one)")
    if not lines:
        return None
    m = PATTERN.match(lines[0])
    if not m:
        raise ValueError(f"an inputs digest line that cannot be read: {lines[0][:80]!r}")
    return m.group(1)


def sources(*names: str) -> dict[str, Path]:
    """Our modules by path under entwine/ (e.g. "checks/spread.py"), labelled entwine/<name>."""
    return {f"entwine/{n}": PACKAGE / n for n in names}


def netlists(root: Path, names) -> dict[str, Path]:
    """Extracted netlists <root>/spice/<name>.pex.spice, labelled build/spice/<name>.pex.spice."""
    return {f"build/spice/{n}.pex.spice": Path(root) / "spice" / f"{n}.pex.spice" for n in names}


def kit_files(paths, kit_root: Path) -> dict[str, Path]:
    """Kit files labelled by their path from the kit's sky130A folder (`kit_root`), e.g.
    sky130A/libs.ref/sky130_fd_pr/spice/...; a path outside it keeps its name only."""
    kit_root = Path(kit_root)
    out = {}
    for p in paths:
        p = Path(p)
        rel = p.relative_to(kit_root.parent) if p.is_relative_to(kit_root.parent) else Path("kit") / p.name
        out[str(rel)] = p
    return out


def included(deck_lines) -> list[Path]:
    """The files a deck's `.include <path>` lines name (e.g. spice.model_lines(corner))."""
    return [Path(m.group(1)) for ln in deck_lines for m in [re.match(r"\s*\.include\s+(\S+)", ln, re.I)] if m]


def of(files: dict[str, Path], params: dict | None = None) -> str:
    """LENGTH lowercase hex characters of sha256 over the labelled files and the parameters.
    A missing file raises FileNotFoundError naming it (the build is not there: run `make`)."""
    h = hashlib.sha256()
    for label in sorted(files):
        path = Path(files[label])
        if not path.is_file():
            raise FileNotFoundError(f"{path}: an input of the digest is missing (run `make`)")
        h.update(f"{label}\0".encode() + hashlib.sha256(path.read_bytes()).digest())
    for k in sorted(params or {}):
        h.update(f"\0{k}={params[k]!r}".encode())
    return h.hexdigest()[:LENGTH]
