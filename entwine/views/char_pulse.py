"""The shortest CLK-high (evaluation) pulse of each clocked dual-rail cell at one corner, for the
Liberty attribute `min_pulse_width_high` of its CLK pin, so that STA flags a clock whose evaluation
phase is too short for a cell instead of the cell failing silently.

The figure is the margin test's (entwine.checks.margins): the shortest CLK high, start of rise to
start of fall (equal 40 ps edges, so also 50 % to 50 %), for which every ordered pair of input
vectors evaluates right, with 5 fF on each output. It is cached apart from the tables, under
build/char/<corner>/<cell>.pulse.json, keyed by the extracted netlist, the corner and the margin
code, so a change here does not re-run the rest of the characterization.
"""
from __future__ import annotations

import concurrent.futures
import hashlib
import json
from pathlib import Path

from .. import catalogue, cores, spice
from ..checks import margins
from .charbench import CHAR_DIR, SPICE_DIR, CharError

CODE = (Path(margins.__file__), Path(__file__))


def applies(name: str) -> bool:
    """Cells with an evaluation phase to bound: the SABL gates and the entry cell."""
    return name in {c.name for c in margins.subjects()}


def pulse_key(name: str, corner_key: str, spice_dir: Path = SPICE_DIR) -> str:
    h = hashlib.sha256()
    for part in [p.read_text() for p in CODE] + [name, repr(spice.CORNERS[corner_key]),
                                                 (spice_dir / f"{name}.pex.spice").read_text()]:
        h.update(part.encode())
    return h.hexdigest()[:24]


def min_clk_high(name: str, corner_key: str, spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR) -> float:
    """The cell's shortest passing CLK-high time in ns (1 ps resolution), measured or cached."""
    key = pulse_key(name, corner_key, spice_dir)
    cache = work / corner_key / f"{name}.pulse.json"
    if cache.exists():
        stored = json.loads(cache.read_text())
        if stored.get("key") == key:
            return stored["ns"]
    m = margins.measure(catalogue.cell(name), corner_key, spice_dir.parent, what=("pulse",))
    if m.error or m.min_pulse is None:
        raise CharError(f"{name} {corner_key}: no minimum CLK-high pulse ({m.error or 'none passed'})")
    ns = round(m.min_pulse * 1e9, 3)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "ns": ns}))
    return ns


def library_pulses(corner_key: str, jobs: int | None = None, names: list[str] | None = None,
                   spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR) -> dict:
    """Cell name -> minimum CLK high (ns) for every cell it applies to, `jobs` at a time."""
    chosen = [n for n in (names or [c.name for c in catalogue.cells()]) if applies(n)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs)) as pool:
        values = pool.map(lambda n: min_clk_high(n, corner_key, spice_dir, work), chosen)
        return dict(zip(chosen, values))


def inputs_key(corner_key: str, names: list[str] | None = None, spice_dir: Path = SPICE_DIR) -> str:
    """One digest of what every cell's pulse is measured from."""
    h = hashlib.sha256()
    for n in names or [c.name for c in catalogue.cells()]:
        if applies(n):
            h.update(pulse_key(n, corner_key, spice_dir).encode())
    return h.hexdigest()[:24]
