"""ngspice decks: model includes per corner, dual-rail stimulus, batch runs and .meas parsing."""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .magic import ToolError, require


@dataclass(frozen=True)
class Corner:
    name: str       # Liberty-style corner name, as hd's
    models: str     # model corner section
    temp: float
    vdd: float


CORNERS = {
    "tt": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    "ss": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
    "ff": Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
}


def model_lines(corner: Corner) -> list[str]:
    """The two FET model sets, as the toolchain record "SKY130 sky130_fd_sc_hd tool recipes (probed on this
    machine)" shows in its section "5. ngspice": identical to the full library."""
    lod = tech.kit("libs.tech", "ngspice", "parameters", "lod.spice")
    lines = [".option scale=1.0u", ".param mc_mm_switch=0 mc_pr_switch=0", f".include {lod}",
             ".param lv_dlc_rotweak=0 lvhvt_dlc_rotweak=0",
             "+ sky130_fd_pr__nfet_01v8__dlc_rotweak=lv_dlc_rotweak",
             "+ sky130_fd_pr__pfet_01v8_hvt__dlc_rotweak=lvhvt_dlc_rotweak"]
    lines += [f".include {p}" for p in tech.fet_model_files(corner.models)]
    return lines


def subckt_pins(netlist: Path, cell: str) -> list[str]:
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not m:
        raise ToolError(f"{netlist.name} has no subcircuit {cell}")
    return (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()


def pwl(points: list[tuple[float, float]]) -> str:
    """PWL source text from (time s, volts); a point at the same time as the previous one replaces it."""
    out: list[tuple[float, float]] = []
    for t, v in points:
        if out and abs(t - out[-1][0]) < 1e-15:
            out[-1] = (t, v)
        elif out and t < out[-1][0]:
            raise ValueError(f"PWL time goes backwards at {t}")
        else:
            out.append((t, v))
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in out) + ")"


def run(deck: str, workdir: Path, name: str, timeout: int = 900) -> dict[str, float]:
    """Run a batch deck; return every `.meas` result (read_measures: each measure the deck declares
    must be printed as a number). Fails loudly on simulator errors."""
    require("ngspice")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(deck)
    # one thread: cells already run one ngspice per core, and ngspice's threads on top of that
    # oversubscribed the machine (16 runs took 17 s instead of 6 s); ngspice-45 ignores
    # OMP_NUM_THREADS but reads num_threads from the .spiceinit of its working folder
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^Error|fatal|no such|Could not find", log, re.M | re.I):
        raise ToolError(f"ngspice failed on {path}: {_first_problem(log)}")
    return read_measures(log, deck, str(path))


# a `.meas` / `meas` statement of a deck (netlist or .control): its analysis, then its name
MEAS_STATEMENT = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", re.M | re.I)
# ngspice's notice of a measure it could not take: "Error: measure  q3  trig(TRIG) : out of interval"
# and the statement echoed with "failed!" after it
MEAS_FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)\b|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!)",
                         re.M | re.I)


def declared_measures(deck: str) -> list[str]:
    """The names of every measure a deck asks for, lower case, in deck order, each once."""
    return list(dict.fromkeys(n.lower() for n in MEAS_STATEMENT.findall(deck)))


def read_measures(log: str, deck: str, what: str, allow_failed: bool = False) -> dict[str, float]:
    """Every `name = number` ngspice printed (measures, `print`ed values), lower-case names. Each
    measure the deck declares must be there with a finite number: one printed with anything else (a
    cut line, "nan", a word) or not printed at all raises ToolError naming it. With `allow_failed`, a
    measure ngspice says it could not take ("... failed!") is left out for the caller to judge; without
    it, that is an error too."""
    printed = {k.lower(): v for k, v in re.findall(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S*)", log, re.M)}
    out = {}
    for k, v in printed.items():
        try:
            out[k] = float(v)
        except ValueError:
            pass   # a declared measure printed so is an error below; another line is not a result we read
    failed = {(a or b).lower() for a, b in MEAS_FAILED.findall(log)} if allow_failed else set()
    problems = []
    for name in declared_measures(deck):
        if name in failed:
            out.pop(name, None)
        elif name not in printed:
            problems.append(f"{name}: not printed")
        elif name not in out or not math.isfinite(out[name]):
            problems.append(f"{name}: {printed[name]!r} is not a number")
    if problems:
        raise ToolError(f"ngspice's measures from {what} could not all be read: {'; '.join(problems[:5])}"
                        + (f" (and {len(problems) - 5} more)" if len(problems) > 5 else ""))
    return out


def read_columns(path: Path, columns: int) -> list[tuple[float, ...]]:
    """The rows of a whitespace-separated table of numbers (ngspice's `wrdata`), each of exactly
    `columns` finite numbers. A missing or empty file, or a row that is not so (cut, garbled, a word),
    raises ToolError naming the file and the line: a wave is never read past what it holds."""
    if not Path(path).is_file():
        raise ToolError(f"{path}: ngspice wrote no data file")
    rows = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        cols = line.split()
        try:
            row = tuple(float(c) for c in cols)
        except ValueError:
            row = ()
        if len(cols) != columns or len(row) != columns or not all(map(math.isfinite, row)):
            raise ToolError(f"{path}:{n}: not {columns} numbers: {line.strip()[:80]!r}")
        rows.append(row)
    if not rows:
        raise ToolError(f"{path}: no data rows")
    return rows


def read_wrdata(path: Path) -> tuple[list[float], list[float], list[float]]:
    """(time, first vector, second vector) from ngspice's `wrdata` of two vectors (columns: t a t b;
    both time columns the same, non-decreasing); strict as read_columns."""
    rows = read_columns(path, 4)
    for n, (t, _, t2, _) in enumerate(rows):
        if t != t2 or (n and t < rows[n - 1][0]):
            raise ToolError(f"{path}: data row {n + 1}: time {t:g} / {t2:g} out of order")
    return [r[0] for r in rows], [r[1] for r in rows], [r[3] for r in rows]


def _first_problem(log: str) -> str:
    for line in log.splitlines():
        if re.search(r"error|fatal|could not", line, re.I):
            return line.strip()
    return log.strip().splitlines()[-1] if log.strip() else "no output"
