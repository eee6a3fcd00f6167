"""The evaluation window proven against simulation (issue 15 part 2): a domino chain of five SABL
stages between hd registers (tests/cases/window_chain.v, the block's clock convention) simulated in
ngspice over a sweep of clock periods, and timed by OpenSTA with our Liberty at each period. At every
period the two verdicts must agree: OpenSTA fails what fails.

Simulation, with a deck of its own (no code of the characterization or of the margin tests): the
kit's full model library (libs.tech/ngspice/sky130.lib.spice, the corner's section), the kit's hd spice
netlists for the registers and the clock inverter, our extracted netlists for the SABL cells, ideal
wires. clk is a 50 % square wave with EDGE ramps (low first, rising at every multiple of the period);
a, b and c change as clk falls, walking every ordered pair of their vectors once. A period passes when
the registered output y is right in every cycle (its value sampled just before the next capture).

OpenSTA: the same Verilog, an SDC for the period (tests/cases/window_chain.sdc with the period and
the input delay, half the period, filled in), propagated clocks, our Liberty and the kit's hd Liberty
of the corner. Met when the worst setup slack and the worst minimum-pulse-width slack are >= 0.
"""
from __future__ import annotations

import concurrent.futures
import itertools
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, cores, digest, expr, spice, tech
from ..magic import ToolError, require
from . import libcheck

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
VERILOG = CASES / "window_chain.v"
SDC = CASES / "window_chain.sdc"
TOP = "window_chain"
INPUTS = ("a", "b", "c")
EDGE = 40e-12                # ramps of clk and the inputs (0-100 %)
WARMUP = 2                   # cycles before the first judged capture
FULL, QUIET = 0.9, 0.1       # every SABL output: the 1 reaches FULL x VDD, the 0 stays below QUIET x VDD
STEP, MAXSTEP = 5e-12, 10e-12
PERIODS = {                  # the sweep (ns): each corner from a failing period to passing ones
    "tt": (1.0, 1.1, 1.2, 1.25, 1.3, 1.35, 1.4, 1.5, 1.7, 2.0),
    "ss": (2.6, 2.8, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.7, 4.0),
}


# --- the chain, read from its Verilog -------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict      # pin -> net


def instances(text: str) -> list[Instance]:
    """Every `cell name (.pin(net), ...);` of a structural Verilog module."""
    out = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        if cell in ("module", "input", "output", "wire"):
            continue
        out.append(Instance(cell, name, dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))))
    return out


def chain_nets(insts: list[Instance], regs: dict) -> dict:
    """Every net's value in evaluation from the input registers' outputs: each SABL cell's function
    on its rails (entry: D; exit: A)."""
    nets = dict(regs)
    for inst in insts:
        if not inst.cell.startswith(catalogue.LIBRARY):
            continue
        cell = catalogue.cell(inst.cell)
        if cell.kind == "entry":
            v = nets[inst.pins["D"]]
        elif cell.kind == "sabl":
            v = expr.evaluate(expr.parse(cell.function.expression), {x: nets[inst.pins[x]] for x in cell.inputs})
        elif cell.kind == "exit":
            v = nets[inst.pins["A"]]
        else:
            continue
        nets[inst.pins["Q"]] = int(v)
        if "Q_b" in inst.pins:
            nets[inst.pins["Q_b"]] = 1 - int(v)
    return nets


def chain_value(insts: list[Instance], regs: dict) -> int:
    """y's next value: what the capturing register's D gets."""
    return chain_nets(insts, regs)[next(i for i in insts if i.name == "ffy").pins["D"]]


def rail_pairs(insts: list[Instance]) -> list[tuple[str, str]]:
    """(Q net, Q_b net) of every clocked SABL cell of the chain (entry cells and gates)."""
    out = []
    for i in insts:
        if i.cell.startswith(catalogue.LIBRARY) and catalogue.cell(i.cell).clocked:
            out.append((i.pins["Q"], i.pins["Q_b"]))
    return out


def clock_nets(insts: list[Instance]) -> tuple[str, str]:
    """(the SABL cells' CLK net, the capturing register's clock net)."""
    sabl = next(i.pins["CLK"] for i in insts if i.cell.startswith(catalogue.LIBRARY) and "CLK" in i.pins)
    return sabl, next(i for i in insts if i.name == "ffy").pins["CLK"]


def register_nets(insts: list[Instance]) -> dict:
    """Input port -> the net its register drives (ffa: a -> ra ...)."""
    return {i.pins["D"]: i.pins["Q"] for i in insts if i.cell.endswith("dfxtp_1") and i.pins["D"] in INPUTS}


def vectors() -> list[dict]:
    """Every ordered pair of (a, b, c) vectors once as neighbours, after WARMUP all-zero cycles."""
    table = [dict(zip(INPUTS, bits)) for bits in itertools.product((0, 1), repeat=len(INPUTS))]
    return [dict.fromkeys(INPUTS, 0)] * WARMUP + [table[i] for i in expr.de_bruijn_pairs(len(table))]


# --- simulation -------------------------------------------------------------------------------------

def kit_models(corner_key: str) -> str:
    return f".lib {tech.kit('libs.tech', 'ngspice', 'sky130.lib.spice')} {corner_key}"


def instance_line(inst: Instance, spice_dir: Path) -> str:
    if inst.cell.startswith(catalogue.LIBRARY):
        pins = spice.subckt_pins(spice_dir / f"{inst.cell}.pex.spice", inst.cell)
    else:
        pins = spice.subckt_pins(tech.hd("spice", "sky130_fd_sc_hd.spice"), inst.cell)
    nets = [inst.pins.get(p, p if p in ("VPWR", "VGND", "VPB", "VNB") else None) for p in pins]
    if None in nets:
        raise ToolError(f"{inst.name}: pin {pins[nets.index(None)]} of {inst.cell} is not connected")
    return f"X{inst.name} {' '.join(nets)} {inst.cell}"


def clk_points(period: float, cycles: int, vdd: float) -> list:
    pts = [(0.0, 0.0)]
    for k in range(1, cycles + 3):
        t = k * period
        pts += [(t, 0.0), (t + EDGE, vdd), (t + period / 2, vdd), (t + period / 2 + EDGE, 0.0)]
    return pts


def input_points(name: str, vecs: list[dict], period: float, vdd: float) -> list:
    """The input takes vector j's value as clk falls before capture j + 1 (at (j + 1/2) period)."""
    pts, level = [(0.0, vdd * vecs[0][name])], vecs[0][name]
    for j, v in enumerate(vecs):
        if v[name] != level:
            t = (j + 0.5) * period
            pts += [(t, vdd * level), (t + EDGE, vdd * v[name])]
            level = v[name]
    return pts


def probed(insts: list[Instance]) -> list[str]:
    """The nets the run writes, in order: y, the two clocks, every SABL rail."""
    return ["y", *clock_nets(insts), *[n for pair in rail_pairs(insts) for n in pair]]


def deck(corner_key: str, period: float, spice_dir: Path, data_file: str) -> str:
    corner = spice.CORNERS[corner_key]
    vdd, insts, vecs = corner.vdd, instances(VERILOG.read_text()), vectors()
    cells = sorted({i.cell for i in insts if i.cell.startswith(catalogue.LIBRARY)})
    stop = (len(vecs) + 3) * period + EDGE
    lines = [f"* {TOP} at {corner.name}, period {period * 1e9:g} ns", kit_models(corner_key),
             f".include {tech.hd('spice', 'sky130_fd_sc_hd.spice')}",
             *[f".include {(spice_dir / f'{c}.pex.spice').resolve()}" for c in cells],
             f".temp {corner.temp}", f"VPWR VPWR 0 {vdd}", f"VPB VPB 0 {vdd}", "VGND VGND 0 0", "VNB VNB 0 0",
             f"Vclk clk 0 {spice.pwl(clk_points(period, len(vecs) + 1, vdd))}",
             *[f"V{x} {x} 0 {spice.pwl(input_points(x, vecs, period, vdd))}" for x in INPUTS],
             *[instance_line(i, spice_dir) for i in insts],
             f".tran {STEP:g} {stop:.6g} 0 {MAXSTEP:g}", ".control", "run",
             f"wrdata {data_file} {' '.join(f'v({n})' for n in probed(insts))}", ".endc", ".end", ""]
    return "\n".join(lines)


def rising_edges(t: list, v: list, level: float) -> list[float]:
    return [t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
            for k in range(1, len(t)) if v[k - 1] < level <= v[k]]


def judge(waves: dict, period: float, vdd: float) -> tuple[int, int]:
    """(cycles right, cycles judged). Vector j is registered at clk's rise j + 1 and evaluated while
    clk is low after it (the SABL clock's high phase that starts then); a cycle is right when y, read
    at the capturing register's clock edge after the one that captured the chain's result, is right,
    and in that evaluation every SABL cell's right output reached FULL x VDD and the other stayed
    below QUIET x VDD (the library's definition of an evaluation, as its Liberty promises it)."""
    import bisect
    insts, vecs = instances(VERILOG.read_text()), vectors()
    regs = register_nets(insts)
    sclk, ffclk = clock_nets(insts)
    t = waves["time"]
    evals = rising_edges(t, waves[sclk], vdd / 2)
    captures = rising_edges(t, waves[ffclk], vdd / 2)
    right = judged = 0
    for j in range(WARMUP, len(vecs)):
        nets = chain_nets(insts, {regs[x]: vecs[j][x] for x in INPUTS})
        start = next(e for e in evals if e > (j + 1.5) * period - period / 4)
        stop = next((e for e in evals if e > start), t[-1])
        i0, i1 = bisect.bisect_left(t, start), bisect.bisect_left(t, stop)
        ok = True
        for q, qb in rail_pairs(insts):
            one, zero = (q, qb) if nets[q] else (qb, q)
            ok &= max(waves[one][i0:i1]) >= FULL * vdd and max(waves[zero][i0:i1]) <= QUIET * vdd
        cap = next(c for c in captures if c > start)            # captures this evaluation's result
        read = next((c for c in captures if c > cap + period / 2), None)
        if read is None:
            break
        k = bisect.bisect_left(t, read)
        ok &= (waves["y"][k] > vdd / 2) == bool(nets[next(i for i in insts if i.name == "ffy").pins["D"]])
        judged += 1
        right += int(ok)
    return right, judged


def simulate(corner_key: str, period: float, spice_dir: Path, workdir: Path) -> tuple[int, int]:
    """(cycles right, cycles judged) of one ngspice run."""
    require("ngspice")
    name = f"{TOP}.{corner_key}.{period * 1e12:.0f}ps"
    work = workdir / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "run.spice").write_text(deck(corner_key, period, spice_dir, "waves.txt"))
    proc = subprocess.run(["ngspice", "-b", "run.spice"], cwd=work, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (work / "run.log").write_text(proc.stdout + proc.stderr)
    data = work / "waves.txt"
    if proc.returncode != 0 or not data.exists():
        raise ToolError(f"ngspice failed on {work / 'run.spice'} (exit {proc.returncode})")
    names = probed(instances(VERILOG.read_text()))
    cols = list(zip(*(map(float, ln.split()) for ln in data.read_text().splitlines() if ln.strip())))
    waves = {"time": list(cols[0]), **{n: list(cols[2 * k + 1]) for k, n in enumerate(names)}}
    return judge(waves, period, spice.CORNERS[corner_key].vdd)


# --- OpenSTA ----------------------------------------------------------------------------------------

def sdc_text(period_ns: float) -> str:
    return SDC.read_text().replace("PERIOD", f"{period_ns:g}").replace("HALF", f"{period_ns / 2:g}")


@dataclass(frozen=True)
class Sta:
    setup: float          # worst setup slack, ns
    pulse: float          # worst minimum-pulse-width slack, ns
    report: str

    @property
    def met(self) -> bool:
        return self.setup >= 0 and self.pulse >= 0


def opensta(corner_key: str, period_ns: float, lib: Path) -> Sta:
    hd_lib = tech.hd("lib", f"sky130_fd_sc_hd__{spice.CORNERS[corner_key].name}.lib")
    rc, out = libcheck.run_sta([
        f"read_liberty {hd_lib}", f"read_liberty {lib}", f"read_verilog {VERILOG}", f"link_design {TOP}",
        "read_sdc {dir}/chain.sdc", "set_propagated_clock [all_clocks]",
        'puts "ENTWINE-SETUP"', "report_worst_slack -max -digits 3",
        'puts "ENTWINE-PATH"', "report_checks -path_delay max -fields {slew cap} -digits 3",
        'puts "ENTWINE-PULSE"', "report_check_types -min_pulse_width -digits 3"], {"chain.sdc": sdc_text(period_ns)})
    problems = libcheck.read_problems(rc, out)
    m = re.search(r"ENTWINE-SETUP\s*\nworst slack (?:max )?(\S+)", out)
    if problems or not m:
        raise ToolError(f"OpenSTA on {TOP} at {period_ns} ns: {problems[:3] or out[-300:]}")
    pulse = [float(v) for v in re.findall(r"^\S+ \((?:high|low)\)\s+-?\d+\.\d+\s+-?\d+\.\d+\s+(-?\d+\.\d+)",
                                          out.split("ENTWINE-PULSE", 1)[1], re.M)]
    return Sta(float(m.group(1)), min(pulse) if pulse else float("inf"),
               out.split("ENTWINE-PATH", 1)[1].split("ENTWINE-PULSE", 1)[0])


# --- the sweep ---------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: str
    period: float         # ns
    right: int
    judged: int
    sta: Sta

    @property
    def sim_passes(self) -> bool:
        return self.right == self.judged

    @property
    def agree(self) -> bool:
        return self.sim_passes == self.sta.met

    @property
    def false_pass(self) -> bool:
        """OpenSTA signs off a period the simulation fails: the lie this check exists to catch."""
        return self.sta.met and not self.sim_passes

    @property
    def verdict(self) -> str:
        if self.agree:
            return "yes"
        return "NO: false sign-off" if self.false_pass else "no: OpenSTA conservative"


def sweep(corner_key: str, lib: Path, spice_dir: Path, workdir: Path, periods=None,
          jobs: int | None = None) -> list[Point]:
    """Every period of the corner's sweep: the simulation and OpenSTA's verdict."""
    periods = periods or PERIODS[corner_key]
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs, len(periods))) as pool:
        sims = list(pool.map(lambda p: simulate(corner_key, p * 1e-9, spice_dir, workdir), periods))
    return [Point(corner_key, p, r, n, opensta(corner_key, p, lib)) for p, (r, n) in zip(periods, sims)]


# --- reports/timing.md -------------------------------------------------------------------------------

REPORT = "reports/timing.md"
CODE = ("views/window_sweep.py",)
COLUMNS = ("period (ns)", "cycles right", "simulation", "OpenSTA worst setup slack (ns)",
           "OpenSTA min pulse width slack (ns)", "OpenSTA", "agree")


def libs(corners=tuple(PERIODS)) -> dict:
    """Corner -> our committed Liberty file."""
    from .liberty import lib_file   # the writer knows the file names
    return {k: CASES.parents[1] / "lib" / lib_file(k) for k in corners}


def inputs_digest(spice_dir: Path, corners=tuple(PERIODS)) -> str:
    """The chain's extracted netlists, our Liberty and the kit's hd Liberty and spice of each corner,
    the kit's model library, the case files and this code."""
    cells = sorted({i.cell for i in instances(VERILOG.read_text()) if i.cell.startswith(catalogue.LIBRARY)})
    files = digest.netlists(spice_dir.parent, cells)
    files |= {f"lib/{p.name}": p for p in libs(corners).values()}
    files |= digest.kit_files([tech.hd("lib", f"sky130_fd_sc_hd__{spice.CORNERS[k].name}.lib") for k in corners]
                              + [tech.hd("spice", "sky130_fd_sc_hd.spice"),
                                 tech.kit("libs.tech", "ngspice", "sky130.lib.spice")], tech.pdk_root())
    files |= {f"tests/cases/{p.name}": p for p in (VERILOG, SDC)}
    files |= digest.sources(*CODE)
    return digest.of(files, {"periods": {k: PERIODS[k] for k in corners}})


def boundary(points: list[Point]) -> tuple[Point | None, Point | None]:
    """(the longest period the simulation fails, the shortest it passes)."""
    fails = [p for p in points if not p.sim_passes]
    passes = [p for p in points if p.sim_passes]
    return (max(fails, key=lambda p: p.period) if fails else None,
            min(passes, key=lambda p: p.period) if passes else None)


def sta_limit(points: list[Point]) -> float | None:
    """The period at which OpenSTA's worst setup slack crosses zero, linear between sweep points."""
    pts = sorted(points, key=lambda p: p.period)
    for a, b in zip(pts, pts[1:]):
        if a.sta.setup < 0 <= b.sta.setup:
            return a.period + (b.period - a.period) * -a.sta.setup / (b.sta.setup - a.sta.setup)
    return None


def table(points: list[Point]) -> list[str]:
    rows = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for p in points:
        pulse = "-" if p.sta.pulse == float("inf") else f"{p.sta.pulse:.3f}"
        rows.append(f"| {p.period:g} | {p.right}/{p.judged} | {'pass' if p.sim_passes else 'FAIL'} | "
                    f"{p.sta.setup:.3f} | {pulse} | {'met' if p.sta.met else 'VIOLATED'} | {p.verdict} |")
    return rows


def report(points: list[Point], inputs: str) -> str:
    out = ["# Timing: the evaluation window, OpenSTA against ngspice (issue 15)", "",
           "Written by `make timing` (entwine/views/window_sweep.py). The chain tests/cases/window_chain.v: hd "
           "dfxtp_1 registers on clk, SABL CLK = clk through hd clkinv_4 and entwine_sabl__clkbuf_4 (the block's "
           "clock convention), entry_1 x3 -> and2_1 -> or2_2 -> mux2_2 (A0 the late input) -> exit_1 -> register; "
           "y = c ? b : (a & b). Simulation: ngspice on the extracted SABL cells and the kit's hd spice netlists, the "
           "kit's full model library at the corner, ideal wires; clk a 50 % square wave (40 ps ramps); a, b, c change "
           "as clk falls and walk every ordered pair of their vectors once "
           f"({len(vectors()) - WARMUP} judged cycles after {WARMUP} warm-up); a cycle is right when y is right and "
           "every SABL output reached full swing (0.9 VDD) with the other quiet (below 0.1 VDD), as the Liberty "
           "promises; a period passes when every judged cycle is right. The capturing register's clock comes through "
           "two hd clkdlybuf4s50_1, so it captures after the SABL clock falls: only the evaluation-window check can "
           "see a chain cut short. OpenSTA: the same Verilog, tests/cases/window_chain.sdc at the period, propagated "
           "clocks, lib/ and the kit's hd Liberty of the corner; met when the worst setup slack (which includes every "
           "SABL rail's setup_falling to its own CLK fall) and the worst minimum pulse width slack are >= 0.", "",
           "A false sign-off (OpenSTA met where the simulation fails) fails `make timing` and `make check`; a period "
           "where OpenSTA is conservative is a row of the not-met list. Where OpenSTA is conservative, the library "
           "is: each rail's setup_falling is the largest over the late rail arriving 0.25 ns and 3 ns after CLK "
           "rises (a cell without the node precharge of issue 34 drifts while it waits: at 91ab4b3, before mux2_2 "
           "had it, its A0 needed 257 ps to full swing at 3 ns and 225 ps at 0.25 ns at tt, 692 and 540 ps at ss), "
           "and over every ordered vector pair, while in "
           "this chain mux2_2's late rail comes about 0.5 ns (tt) and 1.1 ns (ss) after its CLK rises and A0 = 1 "
           "with S = 0 never meets A1 = 0.", "", digest.line(inputs), ""]
    for k in dict.fromkeys(p.corner for p in points):
        mine = [p for p in points if p.corner == k]
        fail, ok = boundary(mine)
        out += [f"## {spice.CORNERS[k].name}", "", *table(mine), ""]
        edge = (f"the simulation fails at {fail.period:g} ns and passes from {ok.period:g} ns"
                if fail and ok else "the sweep does not bracket the simulation's limit")
        limit = sta_limit(mine)
        out += [f"Verdicts agree at {sum(p.agree for p in mine)} of {len(mine)} periods; {edge}; OpenSTA's "
                f"worst setup slack crosses zero at {limit:.3f} ns (linear between the periods that bracket it)."
                if limit is not None else f"Verdicts agree at {sum(p.agree for p in mine)} of {len(mine)} periods; "
                f"{edge}; OpenSTA's slack does not cross zero in the sweep.",
                f"False sign-offs (OpenSTA met, the simulation fails): {sum(p.false_pass for p in mine)}.", ""]
    return "\n".join(out)


def main(jobs: int | None = None) -> int:
    """Both sweeps, reports/timing.md; 0 unless OpenSTA signs off a period the simulation fails (a
    conservative verdict is a row of the not-met list, entwine/targets.py)."""
    from ..flow import BUILD, ROOT
    spice_dir = BUILD / "spice"
    points = []
    for k in PERIODS:
        points += sweep(k, libs((k,))[k], spice_dir, BUILD / "timing", jobs=jobs)
    (ROOT / REPORT).write_text(report(points, inputs_digest(spice_dir)))
    print(f"[timing] {ROOT / REPORT}: " + ", ".join(f"{p.corner} {p.period:g} ns {p.verdict}" for p in points),
          flush=True)
    return 1 if any(p.false_pass for p in points) else 0
