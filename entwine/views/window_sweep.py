"""The evaluation window proven against simulation (the issue "OpenSTA must fail what fails", part "Proof
against simulation"; the issue "Cells right whenever their inputs arrive", part "A chain through the 3-input
cells"): domino chains
of SABL stages between hd registers (CHAINS: tests/cases/<top>.v, the block's clock convention), each
simulated in ngspice over a sweep of clock periods and timed by OpenSTA with our Liberty at each
period. At every period the two verdicts must agree: OpenSTA fails what fails.

Simulation, with a deck of its own (no code of the characterization or of the margin tests): the
kit's full model library (libs.tech/ngspice/sky130.lib.spice, the corner's section), the kit's hd spice
netlists for the registers and the clock inverter, our extracted netlists for the SABL cells, ideal
wires. clk is a 50 % square wave with EDGE ramps (low first, rising at every multiple of the period);
a, b and c change as clk falls, walking every ordered pair of their vectors once. A period passes when
the registered output y is right in every cycle (its value sampled just before the next capture).

OpenSTA: the same Verilog, an SDC for the period (tests/cases/<top>.sdc with the period and the
input delay, half the period, filled in), propagated clocks, our Liberty and the kit's hd Liberty of
the corner. Met when the worst setup slack, the worst minimum-pulse-width slack, the worst max-slew
slack (our Liberty lowers an input's max_transition where a slower rail resolves wrong) and the worst
max-capacitance slack are all >= 0; a check OpenSTA did not print, or printed in a form not read
here, raises (it is never read as met).
"""
from __future__ import annotations

import concurrent.futures
import hashlib
import itertools
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, cores, digest, expr, spice, tech
from ..magic import ToolError, require
from ..readerror import read_with
from . import libcheck

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
EDGE = 40e-12                # ramps of clk and the inputs (0-100 %)
WARMUP = 2                   # cycles before the first judged capture
FULL, QUIET = 0.9, 0.1       # every SABL output: the 1 reaches FULL x VDD, the 0 stays below QUIET x VDD
STEP, MAXSTEP = 5e-12, 10e-12


@dataclass(frozen=True)
class Chain:
    """One chain of the sweep: tests/cases/<top>.v and <top>.sdc, its input ports, its periods (ns)
    per corner (from a failing period to passing ones) and a line for the report."""
    top: str
    inputs: tuple
    periods: dict = field(hash=False)       # corner key -> periods (ns)
    about: str = ""

    @property
    def verilog(self) -> Path:
        return CASES / f"{self.top}.v"

    @property
    def sdc(self) -> Path:
        return CASES / f"{self.top}.sdc"

    def instances(self) -> list:
        """The case's instances, checked for what the sweep reads of them (case_instances); a case
        that lacks it raises ReadError naming the Verilog file."""
        return read_with(self.verilog, case_instances)


CHAINS = (
    Chain("window_chain", ("a", "b", "c"), {
        "tt": (1.0, 1.1, 1.2, 1.25, 1.3, 1.35, 1.4, 1.5, 1.7, 2.0),
        "ss": (2.6, 2.8, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.7, 4.0),
    }, "entry_1 x3 -> and2_1 -> or2_2 -> mux2_2 (A0 the late input) -> exit_1 -> register; y = c ? b : (a & b)"),
    Chain("window_chain3", ("a", "b", "c"), {     # slower cells: later periods (reports/timing.md
        "tt": (1.2, 1.35, 1.5, 1.6, 1.7, 1.75, 1.8, 1.9, 2.0, 2.2),     # shows where each sweep's
        "ss": (3.4, 3.8, 4.1, 4.4, 4.7, 5.0, 5.2, 5.4, 5.6, 6.0),       # boundary lies)
    }, "entry_1 x3 -> maj3_1 -> xor3_1 (A the late input, B and C from the entry cells) -> ao21_1 (A1 the "
       "late input) -> exit_1 -> register; y = c | (!a & b), the three-input cells without the node precharge"),
)
def corners_of(chains) -> tuple:
    """Every corner any of the chains is swept at, in first-seen order."""
    return tuple(dict.fromkeys(k for c in chains for k in c.periods))


CORNERS = corners_of(CHAINS)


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


CAPTURE = "ffy"     # the capturing hd register's instance name in every chain case


def capture_register(insts: list[Instance]) -> Instance:
    """The capturing register (CAPTURE) with its D and CLK; ValueError when the case lacks it."""
    found = [i for i in insts if i.name == CAPTURE]
    if not found or not {"D", "CLK"} <= set(found[0].pins):
        raise ValueError(f"no capturing register {CAPTURE} with .D and .CLK")
    return found[0]


def sabl_clock(insts: list[Instance]) -> str:
    """The CLK net of the first of our cells that has one; ValueError when none has."""
    nets = [i.pins["CLK"] for i in insts if i.cell.startswith(catalogue.LIBRARY) and "CLK" in i.pins]
    if not nets:
        raise ValueError(f"no {catalogue.LIBRARY} cell with .CLK")
    return nets[0]


def case_instances(text: str) -> list[Instance]:
    """instances(text), with the capturing register and a SABL clock the sweep reads from them."""
    insts = instances(text)
    capture_register(insts)
    sabl_clock(insts)
    return insts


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
    return chain_nets(insts, regs)[capture_register(insts).pins["D"]]


def rail_pairs(insts: list[Instance]) -> list[tuple[str, str]]:
    """(Q net, Q_b net) of every clocked SABL cell of the chain (entry cells and gates)."""
    out = []
    for i in insts:
        if i.cell.startswith(catalogue.LIBRARY) and catalogue.cell(i.cell).clocked:
            out.append((i.pins["Q"], i.pins["Q_b"]))
    return out


def clock_nets(insts: list[Instance]) -> tuple[str, str]:
    """(the SABL cells' CLK net, the capturing register's clock net)."""
    return sabl_clock(insts), capture_register(insts).pins["CLK"]


def register_nets(insts: list[Instance], inputs: tuple) -> dict:
    """Input port -> the net its register drives (ffa: a -> ra ...)."""
    return {i.pins["D"]: i.pins["Q"] for i in insts if i.cell.endswith("dfxtp_1") and i.pins["D"] in inputs}


def vectors(chain: Chain) -> list[dict]:
    """Every ordered pair of the input vectors once as neighbours, after WARMUP all-zero cycles."""
    names = chain.inputs
    table = [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]
    return [dict.fromkeys(names, 0)] * WARMUP + [table[i] for i in expr.de_bruijn_pairs(len(table))]


def planned_cycles(chain: Chain) -> int:
    """The cycles a run of the chain's deck is judged on: every vector after the warm-up."""
    return len(vectors(chain)) - WARMUP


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


def deck(chain: Chain, corner_key: str, period: float, spice_dir: Path, data_file: str) -> str:
    corner = spice.CORNERS[corner_key]
    vdd, insts, vecs = corner.vdd, chain.instances(), vectors(chain)
    cells = sorted({i.cell for i in insts if i.cell.startswith(catalogue.LIBRARY)})
    stop = (len(vecs) + 3) * period + EDGE
    lines = [f"* {chain.top} at {corner.name}, period {period * 1e9:g} ns", kit_models(corner_key),
             f".include {tech.hd('spice', 'sky130_fd_sc_hd.spice')}",
             *[f".include {(spice_dir / f'{c}.pex.spice').resolve()}" for c in cells],
             f".temp {corner.temp}", f"VPWR VPWR 0 {vdd}", f"VPB VPB 0 {vdd}", "VGND VGND 0 0", "VNB VNB 0 0",
             f"Vclk clk 0 {spice.pwl(clk_points(period, len(vecs) + 1, vdd))}",
             *[f"V{x} {x} 0 {spice.pwl(input_points(x, vecs, period, vdd))}" for x in chain.inputs],
             *[instance_line(i, spice_dir) for i in insts],
             f".tran {STEP:g} {stop:.6g} 0 {MAXSTEP:g}", ".control", "run",
             f"wrdata {data_file} {' '.join(f'v({n})' for n in probed(insts))}", ".endc", ".end", ""]
    return "\n".join(lines)


def rising_edges(t: list, v: list, level: float) -> list[float]:
    return [t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
            for k in range(1, len(t)) if v[k - 1] < level <= v[k]]


def edge_after(edges: list[float], t0: float, what: str) -> float:
    """The first edge after t0; none (a waveform cut short) raises LookupError naming what is missing."""
    found = next((e for e in edges if e > t0), None)
    if found is None:
        raise LookupError(what)
    return found


def judge(chain: Chain, waves: dict, period: float, vdd: float) -> tuple[int, int]:
    """(cycles right, cycles judged), every planned cycle judged: a waveform without an evaluation
    edge, a capture or a read for one of them raises (a run cut short is never a pass). Vector j is
    registered at clk's rise j + 1 and evaluated while clk is low after it (the SABL clock's high
    phase that starts then); a cycle is right when y, read at the capturing register's clock edge
    after the one that captured the chain's result, is right, and in that evaluation every SABL
    cell's right output reached FULL x VDD and the other stayed below QUIET x VDD (the library's
    definition of an evaluation, as its Liberty promises it)."""
    import bisect
    insts, vecs = chain.instances(), vectors(chain)
    regs = register_nets(insts, chain.inputs)
    sclk, ffclk = clock_nets(insts)
    t = waves["time"]
    evals = rising_edges(t, waves[sclk], vdd / 2)
    captures = rising_edges(t, waves[ffclk], vdd / 2)
    right = judged = 0
    for j in range(WARMUP, len(vecs)):
        nets = chain_nets(insts, {regs[x]: vecs[j][x] for x in chain.inputs})
        try:
            start = edge_after(evals, (j + 1.5) * period - period / 4, "evaluation edge")
            stop = edge_after(evals, start, "evaluation edge after the cycle's")
            cap = edge_after(captures, start, "capture")                 # captures this evaluation's result
            read = edge_after(captures, cap + period / 2, "read of y")
        except LookupError as err:
            raise ToolError(f"{chain.top} at {period * 1e9:g} ns: no {err} for judged cycle {j - WARMUP + 1} of "
                            f"{planned_cycles(chain)} (the waves end at {t[-1] * 1e9:g} ns)") from None
        i0, i1 = bisect.bisect_left(t, start), bisect.bisect_left(t, stop)
        ok = True
        for q, qb in rail_pairs(insts):
            one, zero = (q, qb) if nets[q] else (qb, q)
            ok &= max(waves[one][i0:i1]) >= FULL * vdd and max(waves[zero][i0:i1]) <= QUIET * vdd
        k = bisect.bisect_left(t, read)
        ok &= (waves["y"][k] > vdd / 2) == bool(nets[capture_register(insts).pins["D"]])
        judged += 1
        right += int(ok)
    return right, judged


def run_key(chain: Chain, deck_text: str, spice_dir: Path) -> str:
    """What a run's waves depend on: its deck and the text of every netlist the deck includes by path
    (the kit's files are fixed by the installed kit). A run whose folder holds waves under the same
    key is not simulated again (CI's boundary re-simulation, in fresh folders, checks the counts)."""
    h = hashlib.sha256(deck_text.encode())
    for c in sorted({i.cell for i in chain.instances() if i.cell.startswith(catalogue.LIBRARY)}):
        h.update((spice_dir / f"{c}.pex.spice").read_bytes())
    return h.hexdigest()[:24]


def simulate(chain: Chain, corner_key: str, period: float, spice_dir: Path, workdir: Path) -> tuple[int, int]:
    """(cycles right, cycles judged) of one ngspice run (its folder named by chain, corner and period:
    runs never share one)."""
    require("ngspice")
    name = f"{chain.top}.{corner_key}.{period * 1e12:.0f}ps"
    work = workdir / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    text = deck(chain, corner_key, period, spice_dir, "waves.txt")
    key, data, stamp = run_key(chain, text, spice_dir), work / "waves.txt", work / "run.key"
    if not (data.exists() and stamp.exists() and stamp.read_text() == key):
        stamp.unlink(missing_ok=True)
        (work / "run.spice").write_text(text)
        proc = subprocess.run(["ngspice", "-b", "run.spice"], cwd=work, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        (work / "run.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or not data.exists():
            raise ToolError(f"ngspice failed on {work / 'run.spice'} (exit {proc.returncode})")
        stamp.write_text(key)
    names = probed(chain.instances())
    # every row: a (time, value) pair per probed vector (spice.read_columns: a cut or garbled row raises)
    cols = list(zip(*spice.read_columns(data, 2 * len(names))))
    waves = {"time": list(cols[0]), **{n: list(cols[2 * k + 1]) for k, n in enumerate(names)}}
    return judge(chain, waves, period, spice.CORNERS[corner_key].vdd)


# --- OpenSTA ----------------------------------------------------------------------------------------

def sdc_text(chain: Chain, period_ns: float) -> str:
    return chain.sdc.read_text().replace("PERIOD", f"{period_ns:g}").replace("HALF", f"{period_ns / 2:g}")


@dataclass(frozen=True)
class Sta:
    setup: float          # worst setup slack, ns
    pulse: float          # worst minimum-pulse-width slack, ns
    slew: float           # worst max-slew slack, ns (every pin's max_transition, ours and the kit's)
    cap: float            # worst max-capacitance slack, pF
    report: str
    slew_pin: str = ""    # the pin of the worst max-slew slack

    @property
    def met(self) -> bool:
        return min(self.setup, self.pulse, self.slew, self.cap) >= 0


MARK = "ENTWINE-"
SECTIONS = ("SETUP", "PATH", "PULSE", "SLEW", "CAP", "END")     # our markers, in the script's order
DIGITS = 6            # at 3 digits a violation under 0.5 ps prints as -0.000, which reads as >= 0
CHECK_ROW = re.compile(r"(\S+(?: \((?:high|low)\))?)\s+-?\d+\.\d+\s+-?\d+\.\d+\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")


def marked(out: str) -> dict:
    """OpenSTA's output cut at our `puts` markers: name -> the text up to the next marker."""
    parts = re.split(rf"^{MARK}(\w+)[ \t]*$", out, flags=re.M)
    return {parts[k]: parts[k + 1] for k in range(1, len(parts), 2)}


def check_rows(block: str, title: str, what: str) -> list[tuple[str, float]]:
    """(pin, slack) of every row `pin limit value slack (MET|VIOLATED)` of a report_check_types
    section; `title` is the line OpenSTA heads it with ('max slew', 'max capacitance'; min pulse width
    prints none). No title, no dashed rule under the column heads, a line under it that is not a row
    (a cut or garbled one is never skipped), no row, or a tag that contradicts its slack's sign raises:
    a check that was not read is never a pass."""
    lines = [ln.strip() for ln in block.splitlines()]
    if title and title not in lines:
        raise ToolError(f"{what}: no '{title}' section in OpenSTA's output: {block[-300:]!r}")
    rule = next((k for k, ln in enumerate(lines) if ln and set(ln) == {"-"}), None)
    if rule is None:
        raise ToolError(f"{what}: no column heads in OpenSTA's {title or 'min pulse width'} check: {block[-300:]!r}")
    rows = []
    for ln in lines[rule + 1:]:
        if not ln:
            continue
        m = CHECK_ROW.fullmatch(ln)
        if not m:
            raise ToolError(f"{what}: unread line in OpenSTA's {title or 'min pulse width'} check: {ln!r}")
        rows.append((m.group(1), float(m.group(2)), m.group(3)))
    if not rows:
        raise ToolError(f"{what}: no row read in OpenSTA's {title or 'min pulse width'} check: {block[-300:]!r}")
    for pin, slack, tag in rows:
        if (tag == "MET") != (slack >= 0):
            raise ToolError(f"{what}: OpenSTA tags {pin} {tag} at slack {slack}")
    return [(pin, slack) for pin, slack, _ in rows]


def read_sta(out: str, what: str) -> Sta:
    """Every check of one OpenSTA run (opensta's script), read from its output."""
    blocks = marked(out)
    missing = [k for k in SECTIONS if k not in blocks]
    if missing:
        raise ToolError(f"{what}: OpenSTA printed no {', '.join(missing)} section: {out[-300:]!r}")
    setup = re.fullmatch(r"\s*worst slack (?:max )?(-?\d+\.\d+)\s*", blocks["SETUP"])
    if not setup:       # INF (no constrained path) is no verdict either
        raise ToolError(f"{what}: no worst setup slack read: {blocks['SETUP'][-300:]!r}")
    pulse = check_rows(blocks["PULSE"], "", what)
    slew = min(check_rows(blocks["SLEW"], "max slew", what), key=lambda r: r[1])
    cap = check_rows(blocks["CAP"], "max capacitance", what)
    return Sta(float(setup.group(1)), min(s for _, s in pulse), slew[1], min(s for _, s in cap), blocks["PATH"],
               slew[0])


def opensta(chain: Chain, corner_key: str, period_ns: float, lib: Path) -> Sta:
    hd_lib = tech.hd("lib", f"sky130_fd_sc_hd__{spice.CORNERS[corner_key].name}.lib")
    rc, out = libcheck.run_sta([
        f"read_liberty {hd_lib}", f"read_liberty {lib}", f"read_verilog {chain.verilog}", f"link_design {chain.top}",
        "read_sdc {dir}/chain.sdc", "set_propagated_clock [all_clocks]",
        f'puts "{MARK}SETUP"', f"report_worst_slack -max -digits {DIGITS}",
        f'puts "{MARK}PATH"', "report_checks -path_delay max -fields {slew cap} -digits 3",
        f'puts "{MARK}PULSE"', f"report_check_types -min_pulse_width -digits {DIGITS}",
        f'puts "{MARK}SLEW"', f"report_check_types -max_slew -digits {DIGITS}",
        f'puts "{MARK}CAP"', f"report_check_types -max_capacitance -digits {DIGITS}",
        f'puts "{MARK}END"'], {"chain.sdc": sdc_text(chain, period_ns)})
    what = f"OpenSTA on {chain.top} at {corner_key}, {period_ns} ns"
    problems = libcheck.read_problems(rc, out)
    if problems:
        raise ToolError(f"{what}: {problems[:3]}")
    return read_sta(out, what)


# --- the sweep ---------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    chain: str            # its top
    corner: str
    period: float         # ns
    right: int
    judged: int
    sta: Sta
    planned: int          # cycles the deck asks to judge (planned_cycles)

    @property
    def sim_passes(self) -> bool:
        """Every planned cycle judged and right: 0 of 0, or a run judged short, is a failure."""
        return self.right == self.judged == self.planned > 0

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


def sweep(chain: Chain, corner_key: str, lib: Path, spice_dir: Path, workdir: Path, periods=None,
          jobs: int | None = None) -> list[Point]:
    """Every period of the chain's sweep at the corner: the simulation and OpenSTA's verdict."""
    periods = periods or chain.periods[corner_key]
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs, len(periods))) as pool:
        sims = list(pool.map(lambda p: simulate(chain, corner_key, p * 1e-9, spice_dir, workdir), periods))
    return [Point(chain.top, corner_key, p, r, n, opensta(chain, corner_key, p, lib), planned_cycles(chain))
            for p, (r, n) in zip(periods, sims)]


# --- reports/timing.md -------------------------------------------------------------------------------

REPORT = "reports/timing.md"
CODE = ("views/window_sweep.py",)
COLUMNS = ("period (ns)", "cycles right", "simulation", "OpenSTA worst setup slack (ns)",
           "OpenSTA min pulse width slack (ns)", "OpenSTA worst max slew slack (ns)",
           "OpenSTA worst max capacitance slack (pF)", "OpenSTA", "agree")


def section_title(top: str, corner_key: str) -> str:
    """The report's heading (after '## ') of a chain at a corner."""
    return f"{top}, {spice.CORNERS[corner_key].name}"


def sections(text: str) -> dict:
    """A report's '## ' headings -> the text under each, up to the next heading."""
    parts = re.split(r"^## (.+?)[ \t]*$", text, flags=re.M)
    return {parts[k]: parts[k + 1] for k in range(1, len(parts), 2)}


def libs(corners=CORNERS) -> dict:
    """Corner -> our committed Liberty file."""
    from .liberty import lib_file   # the writer knows the file names
    return {k: CASES.parents[1] / "lib" / lib_file(k) for k in corners}


def inputs_digest(spice_dir: Path, chains=CHAINS) -> str:
    """One digest over every chain: their extracted netlists, our Liberty and the kit's hd Liberty and
    spice of each corner, the kit's model library, the case files, the periods and this code."""
    corners = corners_of(chains)
    cells = sorted({i.cell for c in chains for i in c.instances() if i.cell.startswith(catalogue.LIBRARY)})
    files = digest.netlists(spice_dir.parent, cells)
    files |= {f"lib/{p.name}": p for p in libs(corners).values()}
    files |= digest.kit_files([tech.hd("lib", f"sky130_fd_sc_hd__{spice.CORNERS[k].name}.lib") for k in corners]
                              + [tech.hd("spice", "sky130_fd_sc_hd.spice"),
                                 tech.kit("libs.tech", "ngspice", "sky130.lib.spice")], tech.pdk_root())
    files |= {f"tests/cases/{p.name}": p for c in chains for p in (c.verilog, c.sdc)}
    files |= digest.sources(*CODE)
    return digest.of(files, {"periods": {c.top: c.periods for c in chains}})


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


def other_checks(points: list[Point]) -> str:
    """At how many periods each of OpenSTA's checks besides setup fails, and where max slew is worst:
    a verdict that is not the setup slack's is named."""
    n = len(points)
    worst = min(points, key=lambda p: p.sta.slew).sta
    return (f"OpenSTA's min pulse width check fails at {sum(p.sta.pulse < 0 for p in points)} of {n} periods, "
            f"max slew at {sum(p.sta.slew < 0 for p in points)} (worst slack {worst.slew:.3f} ns, at "
            f"{worst.slew_pin or '-'}), max capacitance at {sum(p.sta.cap < 0 for p in points)}.")


def table(points: list[Point]) -> list[str]:
    rows = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for p in points:
        rows.append(f"| {p.period:g} | {p.right}/{p.judged} | {'pass' if p.sim_passes else 'FAIL'} | "
                    f"{p.sta.setup:.3f} | {p.sta.pulse:.3f} | {p.sta.slew:.3f} | {p.sta.cap:.3f} | "
                    f"{'met' if p.sta.met else 'VIOLATED'} | {p.verdict} |")
    return rows


def report(points: list[Point], inputs: str) -> str:
    chains = [c for c in CHAINS if any(p.chain == c.top for p in points)]
    walk = " or ".join(sorted({str(len(vectors(c)) - WARMUP) for c in chains}))
    out = ["# Timing: the evaluation window, OpenSTA against ngspice (the issues "
           '"OpenSTA must fail what fails" and "Cells right whenever their inputs arrive")', "",
           f"Written by `make timing` (entwine/views/window_sweep.py). {len(chains)} chain(s), each "
           "tests/cases/<chain>.v: hd dfxtp_1 registers on clk, SABL CLK = clk through hd clkinv_4 and "
           "entwine_sabl__clkbuf_4 (the block's clock convention), then "
           + "; ".join(f"{c.top}: {c.about}" for c in chains) + ". Simulation: ngspice on the extracted SABL "
           "cells and the kit's hd spice netlists, the kit's full model library at the corner, ideal wires; clk a "
           "50 % square wave (40 ps ramps); a, b, c change as clk falls and walk every ordered pair of their "
           f"vectors once ({walk} judged cycles after {WARMUP} warm-up); a cycle is right when y is right and "
           "every SABL output reached full swing (0.9 VDD) with the other quiet (below 0.1 VDD), as the Liberty "
           "promises; a period passes when every planned cycle was judged (a run cut short is an error) and is "
           "right. The capturing register's clock comes through "
           "two hd clkdlybuf4s50_1, so it captures after the SABL clock falls: only the evaluation-window check can "
           "see a chain cut short. A run is simulated again only when its deck or an included netlist changed "
           "(run.key in its folder). OpenSTA: the same Verilog, tests/cases/<chain>.sdc at the period (with the "
           'sign-off derates the issue "One sign-off spec" gives, -late 1.05 and -early 0.95 on cells and nets: '
           "without them OpenSTA "
           "signed off window_chain at 3.7 ns at ss by 3 ps where ngspice failed 8 of 65 cycles, the Liberty's arcs "
           "3-5 % short of the chain's stage delays there, `make timing` at c6abe0c), propagated "
           "clocks, lib/ and the kit's hd Liberty of the corner; met when the worst setup slack (which includes every "
           "SABL rail's setup_falling to its own CLK fall), the worst minimum pulse width slack, the worst max slew "
           "slack (every pin's max_transition; ours is lowered on an input whose slower rail resolves wrong) and the "
           "worst max capacitance slack are all >= 0.", "",
           "A false sign-off (OpenSTA met where the simulation fails) fails `make timing` and `make check`; a period "
           "where OpenSTA is conservative is a row of the not-met list. Where OpenSTA is conservative in "
           f"window_chain ({sum(p.chain == 'window_chain' and not p.agree for p in points)} of its periods in this "
           "run), the library is: each rail's setup_falling is the largest over the late rail arriving "
           "0.25 ns and 3 ns after CLK rises (a cell without the node precharge of the issue "
           '"Cells right whenever their inputs arrive" drifts while it waits), '
           "and over every ordered vector pair, while in that chain mux2_2's late rail "
           "comes after its CLK rises and A0 = 1 with S = 0 never meets A1 = 0.",
           "", digest.line(inputs), ""]
    for c in chains:
        for k in dict.fromkeys(p.corner for p in points if p.chain == c.top):
            out += section(c.top, k, [p for p in points if p.chain == c.top and p.corner == k])
    return "\n".join(out)


def section(top: str, corner_key: str, mine: list[Point]) -> list[str]:
    """One chain at one corner: its table and what it shows."""
    fail, ok = boundary(mine)
    edge = (f"the simulation fails at {fail.period:g} ns and passes from {ok.period:g} ns"
            if fail and ok else "the sweep does not bracket the simulation's limit")
    limit = sta_limit(mine)
    crossing = (f"OpenSTA's worst setup slack crosses zero at {limit:.3f} ns (linear between the periods that "
                "bracket it)" if limit is not None else "OpenSTA's worst setup slack does not cross zero in the sweep")
    return [f"## {section_title(top, corner_key)}", "", *table(mine), "",
            f"Verdicts agree at {sum(p.agree for p in mine)} of {len(mine)} periods; {edge}; {crossing}.",
            other_checks(mine),
            f"False sign-offs (OpenSTA met, the simulation fails): {sum(p.false_pass for p in mine)}.", ""]


def main(jobs: int | None = None) -> int:
    """Every chain's sweeps, reports/timing.md; 0 unless OpenSTA signs off a period the simulation
    fails (a conservative verdict is a row of the not-met list, entwine/targets.py)."""
    from ..flow import BUILD, ROOT
    spice_dir = BUILD / "spice"
    points = []
    for chain in CHAINS:
        for k in chain.periods:
            points += sweep(chain, k, libs((k,))[k], spice_dir, BUILD / "timing", jobs=jobs)
    (ROOT / REPORT).write_text(report(points, inputs_digest(spice_dir)))
    print(f"[timing] {ROOT / REPORT}: " + ", ".join(f"{p.chain} {p.corner} {p.period:g} ns {p.verdict}"
                                                   for p in points), flush=True)
    return 1 if any(p.false_pass for p in points) else 0
