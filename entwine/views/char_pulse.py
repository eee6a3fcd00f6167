"""The shortest CLK-high (evaluation) pulse of each clocked dual-rail cell at one corner, for the
Liberty attribute `min_pulse_width_high` of its CLK pin, so that STA flags a clock whose evaluation
phase is too short for a cell instead of the cell failing silently.

The figure is the margin test's, measured by the bench both share (entwine.pulse_bench): the
shortest CLK high, start of rise to start of fall (equal 40 ps edges, so also 50 % to 50 %), for
which every ordered pair of input vectors evaluates right, with 5 fF on each output. It is cached
apart from the tables, under build/char/<corner>/<cell>.pulse.json, keyed by the extracted netlist,
the corner and the bench code, so a change here does not re-run the rest of the characterization.
"""
from __future__ import annotations

import concurrent.futures
from pathlib import Path

from .. import catalogue, cores, pulse_bench, spice
from . import charbench as cb
from .charbench import CHAR_DIR, SPICE_DIR, CharError

CODE = (Path(pulse_bench.__file__), Path(__file__))


def applies(name: str) -> bool:
    """Cells with an evaluation phase to bound: the SABL gates and the entry cell."""
    return name in {c.name for c in pulse_bench.subjects()}


def pulse_key(name: str, corner_key: str, spice_dir: Path = SPICE_DIR) -> str:
    return cb.side_key(CODE, name, corner_key, spice_dir)


def min_clk_high(name: str, corner_key: str, spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR) -> float:
    """The cell's shortest passing CLK-high time in ns (1 ps resolution), measured or cached."""
    def measure() -> float:
        try:
            pulse = pulse_bench.walk_and_pulse(catalogue.cell(name), corner_key, spice_dir.parent).pulse
        except Exception as e:   # noqa: BLE001 - any failure: one line naming the cell and corner
            raise CharError(f"{name} {corner_key}: no minimum CLK-high pulse ({type(e).__name__}: {e})") from None
        if not pulse.hi_ok:
            raise CharError(f"{name} {corner_key}: no minimum CLK-high pulse (none passed)")
        return round(pulse.passed * 1e9, 3)
    return cb.side_cached(work / corner_key / f"{name}.pulse.json", pulse_key(name, corner_key, spice_dir), measure)


def library_pulses(corner_key: str, jobs: int | None = None, names: list[str] | None = None,
                   spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR) -> dict:
    """Cell name -> minimum CLK high (ns) for every cell it applies to, `jobs` at a time."""
    chosen = [n for n in (names or [c.name for c in catalogue.cells()]) if applies(n)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs)) as pool:
        values = pool.map(lambda n: min_clk_high(n, corner_key, spice_dir, work), chosen)
        return dict(zip(chosen, values))


def inputs_key(corner_key: str, names: list[str] | None = None, spice_dir: Path = SPICE_DIR) -> str:
    """One digest of what every cell's pulse is measured from."""
    chosen = [n for n in names or [c.name for c in catalogue.cells()] if applies(n)]
    return cb.side_inputs_key(lambda n: pulse_key(n, corner_key, spice_dir), chosen)
