"""ngspice decks: model includes per corner, dual-rail stimulus, batch runs and .meas parsing."""
from __future__ import annotations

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
    """Run a batch deck; return every `.meas` result. Fails loudly on simulator errors."""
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
    meas = {}
    for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            meas[k.lower()] = float(v)
        except ValueError:
            pass
    return meas


def read_wrdata(path: Path) -> tuple[list[float], list[float], list[float]]:
    """(time, first vector, second vector) from ngspice's `wrdata` of two vectors (columns: t a t b)."""
    t, a, b = [], [], []
    for line in path.read_text().splitlines():
        cols = line.split()
        if len(cols) >= 4:
            try:
                t.append(float(cols[0]))
                a.append(float(cols[1]))
                b.append(float(cols[3]))
            except ValueError:
                continue
    return t, a, b


def _first_problem(log: str) -> str:
    for line in log.splitlines():
        if re.search(r"error|fatal|could not", line, re.I):
            return line.strip()
    return log.strip().splitlines()[-1] if log.strip() else "no output"
