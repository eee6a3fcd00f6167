"""Shared pieces of the Liberty characterization: hd's table indices, ramps and PWL text, the DUT
deck, the batch runner, the result records and the leakage operating points.

Units inside ngspice decks are SI (s, F, J, W); the records hold Liberty units (ns, pF, pJ, nW).
"""
from __future__ import annotations

import bisect
import functools
import hashlib
import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice, tech
from ..catalogue import Cell
from ..magic import ToolError, require
from ..readerror import read_with

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"
SPICE_DIR = BUILD / "spice"
LEF_DIR = BUILD / "lef"
CHAR_DIR = BUILD / "char"

SLEW_LOW, SLEW_HIGH = 0.2, 0.8     # transition thresholds (as hd's slew_*_threshold_pct)
DELAY_AT = 0.5                     # delay threshold (as hd's input/output_threshold_pct)
NOMINAL_SLEW_INDEX = 2             # hd index_1[2] = 0.053 ns: inputs that are not the swept one
GAP = 0.1e-9                       # between consecutive stimulus events
SETTLE_BASE = 0.8e-9               # output settle time allowed per phase at no load
PROBE_SETTLE = 10e-9               # settle time allowed before the real one is measured
SETTLE_TRANSITIONS = 2.5           # settle = this many 20-80 % transitions at the largest load
SETTLED_LOW, SETTLED_HIGH = 0.1, 0.9
CAP_POINT = (NOMINAL_SLEW_INDEX, 0)  # grid point whose input charge gives the pin capacitances
LEAK_GMIN = 1e-15                  # ngspice's default gmin (1e-12 S) would swamp pA leakage
LEAK_ABSTOL = 1e-16                # and its default abstol (1 pA) would blur it
LEAK_STOP, LEAK_WINDOW = 10e-9, 0.2   # leakage: settle 8 ns, average the last 2 ns
TSTEP, TMAX = 10e-12, 200e-12      # transient print step and largest internal step
# ngspice's default chgtol (10 fC) exceeds the charge of a lightly loaded output, so its error
# control stepped over 30 ps edges (transitions 87 % off at TMAX 50 ps). With these, and3_1's grid
# is within 1 % (delays; median 0.05 %) and 9 % (transitions; median 1 %) of chgtol=1e-18 trtol=1,
# itself within 0.2 % / 3 % of 20x finer steps on and2_1, at 0.55x its time points.
SIM_OPTIONS = ".option chgtol=1e-17 trtol=3"


class CharError(ToolError):
    """A measurement the tables need did not come out of ngspice."""


# --- grid indices from the kit's hd Liberty ------------------------------------------------------

def hd_lib(corner: spice.Corner) -> Path:
    return tech.hd("lib", f"sky130_fd_sc_hd__{corner.name}.lib")


@functools.lru_cache(maxsize=None)
def _hd_text(path: Path) -> str:
    return path.read_text()


def _index(block: str, name: str) -> list[float]:
    m = re.search(rf'{name}\s*\("([^"]*)"\)', block)
    if not m:
        raise CharError(f"no {name} in hd table")
    return [float(v) for v in m.group(1).split(",")]


def hd_delay_index(corner: spice.Corner, hd_cell: str) -> tuple[list[float], list[float]]:
    """index_1 (input transition, ns) and index_2 (load, pF) of hd_cell's first cell_rise table."""
    text = _hd_text(hd_lib(corner))
    start = text.find(f'cell ("{hd_cell}")')
    if start < 0:
        raise CharError(f"{hd_cell} not in {hd_lib(corner).name}")
    table = text.find("cell_rise", start)
    block = text[table:text.find("values", table)]
    return _index(block, "index_1"), _index(block, "index_2")


def hd_constraint_index(corner: spice.Corner) -> list[float]:
    """Transition index of hd's setup tables (dfxtp_1's setup_rising)."""
    text = _hd_text(hd_lib(corner))
    start = text.find('cell ("sky130_fd_sc_hd__dfxtp_1")')
    setup = text.rfind("timing ()", start, text.find('"setup_rising"', start))
    block = text[setup:text.find("values", setup)]
    return _index(block, "index_1")


def grid_for(cell: Cell, corner: spice.Corner) -> tuple[list[float], list[float]]:
    """hd's slew and load indices for the cell's hd peer at the same drive (and2 if it has none)."""
    peer = f"sky130_fd_sc_hd__{cell.function.hd_peer}_{cell.drive}"
    if f'cell ("{peer}")' not in _hd_text(hd_lib(corner)):
        peer = f"sky130_fd_sc_hd__and2_{cell.drive}"
    return hd_delay_index(corner, peer)


# --- logic helpers -------------------------------------------------------------------------------

def env_key(env: dict) -> tuple:
    return tuple(sorted(env.items()))


def function_of(cell: Cell) -> dict[tuple, int]:
    return {env_key(env): f for env, f in cell.truth_table()}


def rails_on(cell: Cell, env: dict) -> list[str]:
    """The input pins that are high for `env`: one rail per input (dual rail) or the 1 inputs."""
    if cell.dual_rail_in:
        return [var if val else f"{var}_b" for var, val in env.items()]
    return [var for var, val in env.items() if val]


# --- stimulus and decks --------------------------------------------------------------------------

def ramp(slew: float) -> float:
    """Full 0-100 % duration of a linear ramp whose 20-80 % time is `slew`."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def pwl_vector(points: list[tuple[float, float]]) -> str:
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise ValueError(f"PWL time goes backwards at {t1}")
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck_head(cell: Cell, netlist: Path, corner: spice.Corner, sources: dict, load: float) -> list[str]:
    """Models, the DUT, supplies, one PWL source per input and `load` on every output."""
    pins = spice.subckt_pins(netlist, cell.name)
    vdd = corner.vdd
    lines = [f"* {cell.name} characterization at {corner.name}", *spice.model_lines(corner),
             f".include {netlist}", f".temp {corner.temp}",
             f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"VPB VPB 0 {vdd}", "VNB VNB 0 0"]
    lines += [f"V{p} {p} 0 PWL({pwl_vector(pts)})" for p, pts in sources.items()]
    lines.append(f"XDUT {' '.join(pins)} {cell.name}")
    lines += [f"CL{o} {o} 0 {load:.6g}" for o in cell.outputs]
    return lines + [SIM_OPTIONS]


def run_point(cell: Cell, sources: dict, load: float, tstop: float, meas: list[str]) -> list[str]:
    """Control lines for one transient: new loads and stimulus, run, measure, free the plot."""
    lines = [f"alter CL{o} {load:.6g}" for o in cell.outputs]
    lines += [f"alter @V{p}[pwl] = [ {pwl_vector(pts)} ]" for p, pts in sources.items()]
    return lines + [f"tran {TSTEP:.3g} {tstop:.6g} 0 {TMAX:.3g}", *meas, "destroy all"]


def deck_text(head: list[str], control: list[str]) -> str:
    return "\n".join(head + [".control", *control, ".endc", ".end", ""])


def run_deck(text: str, workdir: Path, name: str, timeout: int = 3600) -> dict[str, float]:
    """Run a batch deck; every `name = value` it prints (spice.read_measures). A `meas` ngspice says
    failed only leaves its name out (the caller decides); one not printed or not a number, and any
    other simulator error, fails."""
    require("ngspice")
    workdir.mkdir(parents=True, exist_ok=True)
    # one thread per ngspice (its OpenMP default is 2: as fast here for these small circuits, at
    # twice the CPU); the process pool does the parallelism. ngspice reads this from its run dir.
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    path = workdir / f"{name}.spice"
    path.write_text(text)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"error|fatal|could not|no such", ln, re.I) and not re.search(r"measure|meas tran", ln)]
    if proc.returncode != 0 or bad:
        raise CharError(f"ngspice failed on {path}: {bad[0] if bad else log.strip().splitlines()[-1:]}")
    try:
        return spice.read_measures(log, text, str(path), allow_failed=True)
    except ToolError as e:
        raise CharError(str(e)) from None


def need(meas: dict, key: str, what: str) -> float:
    if key not in meas:
        raise CharError(f"{what}: ngspice gave no {key}")
    return meas[key]


def edge_meas(tag: str, trig: str, trig_edge: str, out: str, out_edge: str, t: float, vdd: float) -> list[str]:
    """`{tag}d`: trig 50 % -> out 50 % and `{tag}t`: out's 20-80 % transition, both after t."""
    h, lo, hi, eps = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd, GAP / 2
    first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
    return [
        f"meas tran {tag}d trig v({trig}) val={h} {trig_edge}=1 td={t - eps:.6g} targ v({out}) val={h} {out_edge}=1 td={t:.6g}",
        f"meas tran {tag}t trig v({out}) val={first} {out_edge}=1 td={t:.6g} targ v({out}) val={second} {out_edge}=1 td={t:.6g}",
    ]


def supply_energy_meas(tag: str, t0: float, t1: float) -> list[str]:
    return [f"meas tran {tag}ep integ i(VPWR) from={t0:.6g} to={t1:.6g}",
            f"meas tran {tag}eb integ i(VPB) from={t0:.6g} to={t1:.6g}"]


def supply_energy(meas: dict, tag: str, vdd: float, what: str) -> float:
    """Energy (J) drawn from VPWR and VPB (a source's current flows into its + terminal)."""
    return -(need(meas, tag + "ep", what) + need(meas, tag + "eb", what)) * vdd


# --- per-cell side measurements (char_pulse, char_window): cached apart from the tables -------------

def side_key(code, name: str, corner_key: str, spice_dir: Path) -> str:
    """24 hex characters over the measuring code's files, the cell, the corner and its extracted netlist."""
    h = hashlib.sha256()
    for part in [Path(p).read_text() for p in code] + [name, repr(spice.CORNERS[corner_key]),
                                                      (spice_dir / f"{name}.pex.spice").read_text()]:
        h.update(part.encode())
    return h.hexdigest()[:24]


def side_inputs_key(key_of, chosen) -> str:
    """One digest over the side keys of the cells a measurement applies to."""
    h = hashlib.sha256()
    for n in chosen:
        h.update(key_of(n).encode())
    return h.hexdigest()[:24]


def stored(path: Path, key: str):
    """The data a cache file holds for `key`; None when the file is missing, was written for another
    key, or cannot be read as {"key": ..., "data": ...} (a run cut while writing it): a cache that
    cannot be read is no result, and the caller measures again."""
    try:
        held = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(held, dict) or held.get("key") != key or "data" not in held:
        return None
    return held["data"]


def store(path: Path, key: str, data) -> None:
    """Write a cache file whole or not at all (a temporary file renamed over it)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps({"key": key, "data": data}))
    tmp.replace(path)


def side_cached(path: Path, key: str, measure):
    """The stored data at `path` if its key is `key`, else measure() stored there (JSON-able data)."""
    data = stored(path, key)
    if data is None:
        data = measure()
        store(path, key, data)
    return data


# --- results -------------------------------------------------------------------------------------

@dataclass
class Arc:
    related: str            # CLK or an input pin
    pin: str                # an output
    kind: str               # Liberty timing_type
    edge: str               # output edge the tables describe: rise | fall
    delay: list             # [slew][load] ns
    transition: list        # [slew][load] ns
    sense: str = ""         # timing_sense, where Liberty wants one


@dataclass
class Setup:
    pin: str                # data input
    edge: str               # the input's edge: rise | fall
    vector: dict            # input vector used
    clk_slews: list         # ns (index_1, related pin)
    data_slews: list        # ns (index_2, constrained pin)
    values: list            # [clk][data] ns; positive: data before CLK
    notes: list = field(default_factory=list)


@dataclass
class Power:
    pin: str                # output
    related: str
    rise: list | None       # [slew][load] pJ, or None
    fall: list | None


@dataclass
class CellChar:
    name: str
    corner: str
    area: float                         # um2
    slews: list                         # ns
    loads: list                         # pF
    pin_caps: dict                      # pin -> {"rise": pF, "fall": pF} (fall omitted if not measured)
    arcs: list                          # Arc
    power: list                         # Power
    setup: list                         # Setup
    leakage: list                       # [when, nW]
    problems: list = field(default_factory=list)     # the bench could not measure: a failure
    seconds: dict = field(default_factory=dict)
    limits: list = field(default_factory=list)       # what the cell cannot do: tables stop short

    @classmethod
    def from_json(cls, d: dict) -> "CellChar":
        d = dict(d)
        d["arcs"] = [Arc(**a) for a in d["arcs"]]
        d["setup"] = [Setup(**s) for s in d["setup"]]
        d["power"] = [Power(**p) for p in d["power"]]
        return cls(**d)


def ns_table(rows: list) -> list:
    return [[round(v * 1e9, 6) for v in r] for r in rows]


def pj_table(rows: list) -> list:
    return [[round(v * 1e12, 7) for v in r] for r in rows]


def empty_table(slews: list, loads: list) -> list:
    return [[0.0] * len(loads) for _ in slews]


def layout_area(cell: Cell, lef_dir: Path = LEF_DIR) -> float:
    """Width from the LEF SIZE x the hd row height (2.72 um)."""
    lef = lef_dir / f"{cell.name}.lef"
    if not lef.exists():
        raise CharError(f"{lef} missing: run `make` (or `python -m entwine build {cell.name}`) first")
    return round(read_with(lef, lef_width) * tech.um(tech.template().height), 4)


def lef_width(text: str) -> float:
    """The macro's width (um) from a cell LEF's SIZE line; ValueError when it has none."""
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text)
    if not m:
        raise ValueError("no 'SIZE <w> BY <h>' line")
    return float(m.group(1))


def bilinear(xs: list, ys: list, table: list, x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside), as STA tools read NLDM tables."""
    def bracket(v, axis):
        k = min(max(bisect.bisect_right(axis, v) - 1, 0), len(axis) - 2)
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = bracket(x, xs)
    j, fy = bracket(y, ys)
    v00, v01, v10, v11 = table[i][j], table[i][j + 1], table[i + 1][j], table[i + 1][j + 1]
    return v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy


def settled_problems(meas: dict, tag: str, label: str, vdd: float) -> list[str]:
    """`{tag}vh` must be high, `{tag}vo` and `{tag}vl` (where measured) low."""
    probs = []
    if f"{tag}vh" not in meas:
        probs.append(f"{label}: output level not measured ({tag}vh)")
    elif meas[f"{tag}vh"] < SETTLED_HIGH * vdd:
        probs.append(f"{label}: output reached only {meas[f'{tag}vh']:.2f} V")
    if f"{tag}vo" in meas and meas[f"{tag}vo"] > SETTLED_LOW * vdd:
        probs.append(f"{label}: the other output at {meas[f'{tag}vo']:.2f} V")
    if f"{tag}vl" in meas and meas[f"{tag}vl"] > SETTLED_LOW * vdd:
        probs.append(f"{label}: output not back low ({meas[f'{tag}vl']:.2f} V)")
    return probs


# --- leakage: one operating point, a DUT per state -----------------------------------------------

@dataclass(frozen=True)
class LeakState:
    when: str               # Liberty condition
    levels: dict            # input pin -> 0 / 1
    nodeset: dict           # DUT-internal node (or output pin) -> 0 / 1: its .ic where the state is bistable
    outputs: dict           # output pin -> the 0 / 1 it must show


def leakage_deck(cell: Cell, netlist: Path, corner: spice.Corner, states: list[LeakState]) -> str:
    """Every state's DUT on its own supplies, in one run. Bistable states (a latch, an evaluated
    sense amplifier) have a metastable DC point too, which a plain operating point found at ff for
    every evaluated state; so the run is a short transient from `.ic` (the operating point with
    those nodes held at the state's levels, then released) and the supply current is averaged at
    its end, by when the state has regenerated and settled."""
    vdd = corner.vdd
    pins = spice.subckt_pins(netlist, cell.name)
    lines = [f"* {cell.name} leakage at {corner.name}", *spice.model_lines(corner), f".include {netlist}",
             f".temp {corner.temp}", f".option gmin={LEAK_GMIN:g} abstol={LEAK_ABSTOL:g}", "VGND VGND 0 0", "VNB VNB 0 0"]
    ctrl = [f"tran {LEAK_STOP / 100:g} {LEAK_STOP:g}"]
    t0 = LEAK_STOP * (1 - LEAK_WINDOW)
    for k, st in enumerate(states):
        node = {p: f"{p}_{k}" for p in pins if p not in ("VGND", "VNB")}
        lines += [f"VPWR{k} {node['VPWR']} 0 {vdd}", f"VPB{k} {node['VPB']} 0 {vdd}"]
        lines += [f"V{p}{k} {node[p]} 0 {lv * vdd:g}" for p, lv in st.levels.items()]
        lines.append(f"XDUT{k} {' '.join(node.get(p, p) for p in pins)} {cell.name}")
        if st.nodeset:
            sets = [f"v({node[n] if n in node else f'xdut{k}.{n.lower()}'})={v * vdd:g}" for n, v in st.nodeset.items()]
            lines.append(".ic " + " ".join(sets))
        ctrl += [f"meas tran ia{k} avg i(VPWR{k}) from={t0:g} to={LEAK_STOP:g}",
                 f"meas tran ib{k} avg i(VPB{k}) from={t0:g} to={LEAK_STOP:g}",
                 f"let lk{k} = -(ia{k} + ib{k}) * {vdd}", f"print lk{k}"]
        ctrl += [f"meas tran lv{k}{o.lower()} find v({node[o]}) at={LEAK_STOP:g}" for o in st.outputs]
    return deck_text(lines, ctrl)


def leakage_results(meas: dict, states: list[LeakState], vdd: float, name: str) -> tuple[list, list]:
    """[when, nW] per state, and the states whose operating point shows the wrong outputs."""
    out, probs = [], []
    for k, st in enumerate(states):
        p = need(meas, f"lk{k}", f"{name} leakage {st.when}")
        for o, want in st.outputs.items():
            v = meas.get(f"lv{k}{o.lower()}")
            if v is None:
                probs.append(f"leakage state {st.when}: {o} not measured")
            elif not (v > SETTLED_HIGH * vdd if want else 0 <= v < SETTLED_LOW * vdd):
                probs.append(f"leakage state {st.when}: {o} = {v:.2f} V (want {want})")
        out.append([st.when, round(p * 1e9, 7)])
    return out, probs
