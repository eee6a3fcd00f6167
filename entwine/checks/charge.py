"""Data-independence of the supply charge: one ngspice run per cell over every input transition.

The input sequence is a de Bruijn walk of order 2 over the 2^n input vectors, so each ordered pair
(previous vector, next vector) occurs exactly once (16 transitions for two inputs, 64 for three),
after WARMUP cycles that are simulated but not counted. The VPWR charge of each counted cycle is
integrated from one clock period to the next (precharge then evaluation); the figures are ratios
to its mean, as the customer asked.
"""
from __future__ import annotations

import itertools
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import expr, spice
from ..catalogue import Cell
from . import logic

WARMUP = 2


def transition_walk(cell: Cell) -> list[dict]:
    """Input vectors: warm-up, then the walk (its first vector closes the warm-up pair)."""
    vectors = [env for env, _ in cell.truth_table()]
    seq = expr.de_bruijn_pairs(len(vectors))
    return [vectors[seq[0]]] * WARMUP + [vectors[i] for i in seq]


@dataclass(frozen=True)
class Spread:
    charges_fc: tuple      # per counted cycle, fC drawn from VPWR
    mean_fc: float
    spread: float          # (max - min) / mean
    nsd: float             # std / mean
    ned: float             # (max - min) / max

    @classmethod
    def of(cls, charges: list[float]) -> "Spread":
        """Raises ValueError when there is no charge to judge, or the mean is not positive: a spread of
        nothing, or relative to a cell that drew nothing, is no measurement."""
        if not charges or statistics.fmean(charges) <= 0 or max(charges) <= 0:
            raise ValueError(f"no spread of the charges {list(charges)[:4]}: want at least one, a mean > 0 fC")
        mean, lo, hi = statistics.fmean(charges), min(charges), max(charges)
        return cls(tuple(round(c, 3) for c in charges), mean, (hi - lo) / mean,
                   statistics.pstdev(charges) / mean, (hi - lo) / hi)


def counted_cycles(walk: list) -> range:
    """The walk's cycles that are counted: the first counted cycle ends on its second vector."""
    return range(WARMUP + 1, len(walk))


def charge_meas(walk: list, period: float, source: str = "VPWR") -> list[str]:
    """`.meas` lines integrating the source current over each counted cycle: cycle k runs from
    the clock's fall (start of precharge) at k * period to the next fall."""
    return [f"meas tran q{k} integ i({source}) from={k * period:.6g} to={(k + 1) * period:.6g}"
            for k in counted_cycles(walk)]


def drawn_charges_fc(meas: dict, walk: list, what: str) -> list[float]:
    """Charge drawn from the source per counted cycle, fC (ngspice's source current flows into
    the + terminal: drawn charge is its negative)."""
    counted = counted_cycles(walk)
    missing = [k for k in counted if f"q{k}" not in meas]
    if missing:
        raise spice.ToolError(f"{what}: charge not measured for cycles {missing[:4]}")
    return [-meas[f"q{k}"] * 1e15 for k in counted]


def measure(cell: Cell, netlist: Path, corner: spice.Corner, workdir: Path, tag: str = "") -> Spread:
    walk = transition_walk(cell)
    lines = logic.bench(cell, netlist, corner, walk)
    p = logic.PERIOD
    lines += [f".tran 5p {len(walk) * p + logic.EDGE}", ".control", "run"]
    lines += charge_meas(walk, p)
    lines += [".endc", ".end", ""]
    meas = spice.run("\n".join(lines), workdir, f"{cell.name}.charge{tag}.{corner.models}")
    return Spread.of(drawn_charges_fc(meas, walk, cell.name))


def _key(env: dict) -> tuple:
    return tuple(sorted(env.items()))


def pairs_covered(cell: Cell) -> set:
    key = [_key(v) for v in transition_walk(cell)[WARMUP:]]
    return set(zip(key, key[1:]))


def all_pairs(cell: Cell) -> set:
    vs = [_key(env) for env, _ in cell.truth_table()]
    return set(itertools.product(vs, vs))
