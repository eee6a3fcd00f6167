"""Late (domino) arrival (the issue "Cells that evaluate right whenever their inputs arrive"): every clocked
dual-rail cell right whenever its inputs arrive.

In a SABL chain a gate's inputs arrive one by one while CLK is high, each when the gate before it
resolves. Here, on the extracted cell with parasitics, one input is the late one: every other rail
rises EARLY after CLK starts rising, the late input's rail at each time of ARRIVALS; every input in
turn is the late one, at tt, ss and ff. The vectors walk the truth table in a de Bruijn order, so
every vector follows every vector once (what the DPDN's internal nodes keep from the previous cycle
changes the evaluation), and the same walk with every rail EARLY is the reference.

Per cycle, judged from CLK's rise start to its fall start (the evaluation lasts the arrival plus
SETTLE, after PRECHARGE of CLK low):
  - the output that should be 1 is >= FULL * VDD when CLK starts falling;
  - the other output never rises above QUIET * VDD;
  - the 1 output crosses VDD/2 at most SLOWDOWN times the reference delay after the late rail
    crosses VDD/2 (the reference: the same cycle of the walk with every rail early, from the rails'
    VDD/2 to the output's). An output that resolved before the late rail came is on time.
A cell and corner is right up to an arrival when every cycle of every run at that arrival and at every
earlier one passes; the latest such arrival is reported (reports/margins.md, written with the margins).

Only cells with dual-rail inputs have a late rail: the entry cell's D is static and set while CLK is
low (its setup time), so its complement, made inside, is valid from CLK's rise. Its SQ/SQB are
precharged and lifted by CLK like every SABL gate's, so it has a run of its own per corner for the
device limits (limit_subjects): the same walk once, D set at the start of each precharge, judged as
the early reference walk is.

Pure functions build the deck (plan, deck) and judge the waveforms (judge, verdicts); measure() runs
one cell, corner and late input; run_all() every one in parallel.
"""
from __future__ import annotations

import bisect
import concurrent.futures
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, cores, schematic, spice
from ..catalogue import Cell
from . import device_limits, logic

EDGE, LOAD_F = logic.EDGE, logic.LOAD_F
PRECHARGE = 1e-9          # CLK low before each evaluation (the logic check's)
EARLY = 0.1e-9            # every rail but the late one starts rising this long after CLK does
ARRIVALS = (0.25e-9, 0.5e-9, 0.75e-9, 1e-9, 2e-9, 3e-9)   # the late rail, after CLK starts rising
SETTLE = 1.5e-9           # CLK stays high this long after the late rail starts rising
STEP, MAXSTEP = 10e-12, 20e-12
CORNER_NAMES = ("tt", "ss", "ff")

# acceptance limits (the issue "Cells that evaluate right whenever their inputs arrive"): fixed before the first run
FULL = 0.9                # the 1 output's level when CLK starts falling, fraction of VDD
QUIET = 0.1               # the 0 output's highest level during evaluation, fraction of VDD
SLOWDOWN = 1.5            # late delay over the early reference delay, each from its last rail


def subjects() -> list[Cell]:
    """Clocked cells whose inputs are dual rail (the SABL gates)."""
    return [c for c in catalogue.cells() if c.clocked and c.dual_rail_in]


def limit_subjects() -> list[Cell]:
    """Every clocked cell, judged for the device limits: the SABL gates on their late-arrival runs,
    a cell with a static input (entry) on a run of its own (static_points)."""
    return [c for c in catalogue.cells() if c.clocked]


def arrivals_of(cell: Cell, arrivals=ARRIVALS) -> tuple:
    """The late arrivals a cell is run at: none for a static input (only the early walk)."""
    return tuple(arrivals) if cell.dual_rail_in else ()


def run_inputs(cell: Cell) -> tuple:
    """One run per late input; a cell with static inputs has one run, named by its first input."""
    return tuple(cell.inputs) if cell.dual_rail_in else tuple(cell.inputs[:1])


@dataclass(frozen=True)
class Cycle:
    env: dict
    f: int
    rise: float       # CLK starts rising
    fall: float       # CLK starts falling
    late: float       # the late rail starts rising
    early: float      # the other rails start rising

    @property
    def late_mid(self) -> float:
        return self.late + EDGE / 2

    @property
    def early_mid(self) -> float:
        return self.early + EDGE / 2


def plan(cell: Cell, arrivals=(EARLY, *ARRIVALS)) -> list[tuple[float, list[Cycle]]]:
    """(arrival, its cycles) for each arrival, one walk after another on one time line; the walk is
    logic.hold_walk's: every vector follows every vector once (n^2 + 1 cycles)."""
    out, t = [], 0.0
    for a in arrivals:
        cycles = []
        for env, f in logic.hold_walk(cell):
            rise = t + PRECHARGE
            fall = rise + a + SETTLE
            cycles.append(Cycle(env, f, rise, fall, rise + a, rise + EARLY))
            t = fall + EDGE
        out.append((a, cycles))
    return out


def clk_points(cycles: list[Cycle], vdd: float) -> list:
    pts = [(0.0, 0.0)]
    for c in cycles:
        pts += [(c.rise, 0.0), (c.rise + EDGE, vdd), (c.fall, vdd), (c.fall + EDGE, 0.0)]
    return pts


def rail_points(pin: str, late_input: str, cycles: list[Cycle], vdd: float) -> list:
    """The rail of the value rises at its time (late or early) and falls with CLK; the other stays low."""
    var = pin[:-2] if pin.endswith("_b") else pin
    pts = [(0.0, 0.0)]
    for c in cycles:
        if (pin == var) != bool(c.env[var]):
            continue
        start = c.late if var == late_input else c.early
        pts += [(start, 0.0), (start + EDGE, vdd), (c.fall, vdd), (c.fall + EDGE, 0.0)]
    return pts


def static_points(pin: str, cycles: list[Cycle], vdd: float) -> list:
    """A static input (the entry cell's D): its value for each cycle, set at the start of the
    precharge before it (as the logic check sets it) and held through the evaluation."""
    pts, level = [(0.0, 0.0)], 0.0
    for c in cycles:
        want = vdd * c.env[pin]
        if want != level:
            start = max(c.rise - PRECHARGE, pts[-1][0])
            pts += [(start, level), (start + EDGE, want)]
            level = want
    return pts


def deck(cell: Cell, netlist: Path, corner: spice.Corner, late_input: str, data_file: str,
         arrivals=(EARLY, *ARRIVALS)) -> str:
    """The run: the walks, Q and Q_b written to `data_file`, and the device-limit probes (the
    extremes of every node pair a transistor spans, entwine.checks.device_limits)."""
    cycles = [c for _, cs in plan(cell, arrivals) for c in cs]
    vdd = corner.vdd
    pins = spice.subckt_pins(netlist, cell.name)
    lines = [f"* {cell.name} late arrival of {late_input} at {corner.name}", *spice.model_lines(corner),
             f".include {netlist.resolve()}", f".temp {corner.temp}",
             f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"VPB VPB 0 {vdd}", "VNB VNB 0 0",
             f"VCLK CLK 0 {spice.pwl(clk_points(cycles, vdd))}"]
    lines += [f"V{p} {p} 0 {spice.pwl(rail_points(p, late_input, cycles, vdd) if cell.dual_rail_in else static_points(p, cycles, vdd))}"
              for p in cell.data_pins]
    lines += [f"XDUT {' '.join(pins)} {cell.name}", *[f"C{o} {o} 0 {LOAD_F}" for o in cell.outputs]]
    probes = device_limits.probe_lines(device_limits.fets(netlist, cell.name), pins)
    lines += [f".tran {STEP:.6g} {cycles[-1].fall + 2 * EDGE:.12g} 0 {MAXSTEP:.6g}", ".control", "run",
              f"wrdata {data_file} v(q) v(q_b)", *probes, ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(t, v, level: float, start: float, stop: float) -> float | None:
    """First time in [start, stop] where v rises through `level` (linear between samples)."""
    i0, i1 = bisect.bisect_left(t, start), bisect.bisect_right(t, stop)
    for i in range(max(i0, 1), i1):
        if v[i] >= level > v[i - 1]:
            return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])
        if i == i0 and v[i] >= level:
            return t[i]
    return None


def level_at(t, v, at: float) -> float:
    i = min(max(bisect.bisect_left(t, at), 1), len(t) - 1)
    a, b = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * ((at - a) / (b - a) if b > a else 1.0)


@dataclass(frozen=True)
class Outcome:
    """One cycle: the 1 output's VDD/2 crossing after CLK rise (None: never), its level at CLK's fall
    start and the 0 output's highest level, all from the waveforms."""
    cross: float | None
    one_end: float
    zero_max: float


def outcome(c: Cycle, t, q, qb, vdd: float) -> Outcome:
    """Raises ToolError when the waveforms do not hold the whole cycle (a cut data file): a cycle
    that was not simulated has no outcome, so it can neither pass nor be left out."""
    one, zero = (q, qb) if c.f else (qb, q)
    i0, i1 = bisect.bisect_left(t, c.rise), bisect.bisect_right(t, c.fall)
    if not (len(t) == len(q) == len(qb)) or i1 - i0 < 2 or t[-1] < c.fall:
        raise spice.ToolError(f"the waveforms end at {t[-1] if t else 0:.4g} s, before the cycle "
                              f"{c.rise:.4g}..{c.fall:.4g} s ends ({i1 - i0} samples in it)")
    return Outcome(crossing(t, one, vdd / 2, c.rise, c.fall), level_at(t, one, c.fall), max(zero[i0:i1]))


def case_fails(c: Cycle, got: Outcome, reference_delay: float | None, vdd: float) -> list[str]:
    """Why a late-arrival cycle fails (empty: it passes)."""
    fails = []
    if got.zero_max > QUIET * vdd:
        fails.append(f"0 output rose to {got.zero_max:.2f} V")
    if got.one_end < FULL * vdd:
        fails.append(f"1 output {got.one_end:.2f} V when CLK falls")
    if got.cross is not None and reference_delay is not None:
        delay = got.cross - c.late_mid
        if delay > SLOWDOWN * reference_delay:
            fails.append(f"{delay * 1e12:.0f} ps after the late rail (early: {reference_delay * 1e12:.0f} ps)")
    elif got.cross is None and not fails:
        fails.append("1 output never crossed VDD/2")
    return fails


@dataclass
class Run:
    """One cell, corner and late input: per arrival, the failing cycles as text, and the slowdown."""
    cell: str
    corner: str
    late_input: str
    fails: dict = field(default_factory=dict)       # arrival -> ["prev->vec: reason", ...]
    slowest: dict = field(default_factory=dict)     # arrival -> largest late delay / reference delay
    reference_fails: list = field(default_factory=list)
    excess: list = field(default_factory=list)       # device_limits.Excess past the kit's limits, worst first
    peak: float | None = None                        # highest nfet terminal voltage of the run
    seconds: float = 0.0
    error: str = ""


def vec_text(env: dict) -> str:
    return "".join(str(v) for v in env.values())


def judge(cell: Cell, late_input: str, waves, vdd: float, arrivals=ARRIVALS) -> Run:
    """Every cycle of every arrival against the early walk's same cycle."""
    t, q, qb = waves
    planned = plan(cell, (EARLY, *arrivals))
    ref_cycles = planned[0][1]
    ref = [outcome(c, t, q, qb, vdd) for c in ref_cycles]
    r = Run(cell.name, "", late_input)
    ref_delay = []
    for k, (c, o) in enumerate(zip(ref_cycles, ref)):
        why = case_fails(c, o, None, vdd)
        if why:
            r.reference_fails.append(f"{_pair(ref_cycles, k)}: {'; '.join(why)}")
        ref_delay.append(None if o.cross is None else o.cross - c.early_mid)
    for a, cycles in planned[1:]:
        bad, worst = [], 0.0
        for k, c in enumerate(cycles):
            o = outcome(c, t, q, qb, vdd)
            why = case_fails(c, o, ref_delay[k], vdd)
            if why:
                bad.append(f"{_pair(cycles, k)}: {'; '.join(why)}")
            if o.cross is not None and ref_delay[k]:
                worst = max(worst, (o.cross - c.late_mid) / ref_delay[k])
        r.fails[a], r.slowest[a] = bad, worst
    return r


def _pair(cycles: list[Cycle], k: int) -> str:
    prev = vec_text(cycles[k - 1].env) + "->" if k else ""
    return prev + vec_text(cycles[k].env)


def netlist_of(root: Path, cell: Cell) -> Path:
    return root / "spice" / f"{cell.name}.pex.spice"


def measure(cell: Cell, corner_key: str, late_input: str, root: Path) -> Run:
    """One ngspice run on the cell's extracted netlist under `root`: every arrival's walk, the early
    reference first."""
    corner = spice.CORNERS[corner_key]
    work = root / "late_arrival" / corner_key / f"{cell.name}.{late_input}"
    data = "waves.txt"
    t0 = time.monotonic()
    net = netlist_of(root, cell)
    arrivals = arrivals_of(cell)
    try:
        devices = device_limits.fets(net, cell.name)
        device_limits.require_every_device(devices, len(schematic.circuit(cell).devices), cell.name)
        meas = spice.run(deck(cell, net, corner, late_input, data, (EARLY, *arrivals)), work, "late")
        r = judge(cell, late_input, spice.read_wrdata(work / data), corner.vdd, arrivals)
        span = device_limits.spans(devices, meas)
        r.excess = device_limits.judge(devices, span)
        r.peak = device_limits.highest_node(span)
    except Exception as e:   # noqa: BLE001 - reported per run, the others still run
        r = Run(cell.name, "", late_input, error=f"{type(e).__name__}: {e}")
    r.corner, r.seconds = corner_key, time.monotonic() - t0
    return r


def run_all(root: Path, names: list[str] | None = None, corners=CORNER_NAMES,
            jobs: int | None = None) -> tuple[list[Run], float]:
    """Every (cell, corner, late input) in parallel, `jobs` ngspice runs at a time; a cell with a
    static input has one run per corner (its device limits)."""
    tasks = [(c, k, x) for c in limit_subjects() if names is None or c.name in names
             for k in corners for x in run_inputs(c)]
    tasks.sort(key=lambda t: (-len(t[0].inputs), t[1] != "ss"))   # longest runs first
    t = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs, len(tasks))) as pool:
        runs = list(pool.map(lambda t: measure(t[0], t[1], t[2], root), tasks))
    return runs, time.monotonic() - t


# ----------------------------------------------------------------------------- per cell and corner

@dataclass
class Verdict:
    cell: str
    corner: str
    safe: float | None            # latest arrival right with every earlier one; None: not even the first
    failing: int                  # failing cycles over every arrival and late input
    cycles: int                   # cycles judged
    slowest: float                # largest late/reference delay ratio
    first: str                    # the first failure, as text
    errors: list = field(default_factory=list)
    excess: list = field(default_factory=list)   # device_limits.Excess over every run, worst first
    peak: float | None = None                    # highest nfet terminal voltage over every run


def verdicts(runs: list[Run], arrivals=ARRIVALS) -> list[Verdict]:
    """One per (cell, corner) present in `runs`, in catalogue then corner order."""
    out = []
    every = arrivals
    for cell, corner in dict.fromkeys((r.cell, r.corner) for r in runs):
        arrivals = arrivals_of(catalogue.cell(cell), every)
        mine = [r for r in runs if (r.cell, r.corner) == (cell, corner)]
        errors = [f"{r.late_input}: {r.error}" for r in mine if r.error]
        errors += [f"{r.late_input} early reference {f}" for r in mine for f in r.reference_fails[:1]]
        # every late input run and every arrival judged, or the verdict is not one
        ran = {r.late_input for r in mine}
        errors += [f"{x}: not run" for x in run_inputs(catalogue.cell(cell)) if x not in ran]
        errors += [f"{r.late_input}: late {a * 1e9:g} ns not judged" for r in mine if not r.error
                   for a in arrivals if a not in r.fails]
        safe, broken = None, bool(errors)
        fails = []
        for a in arrivals:
            at_a = [f"{r.late_input} late {a * 1e9:g} ns, {f}" for r in mine for f in r.fails.get(a, [])]
            fails += at_a
            if not broken and not at_a:
                safe = a
            else:
                broken = True
        cycles = len(logic.hold_walk(catalogue.cell(cell))) * len(arrivals) * sum(not r.error for r in mine)
        slowest = max((s for r in mine for s in r.slowest.values()), default=0.0)
        excess = sorted((e for r in mine for e in r.excess), key=lambda e: -e.over)
        peaks = [r.peak for r in mine if r.peak is not None]
        out.append(Verdict(cell, corner, safe, len(fails), cycles, slowest,
                           (errors + fails)[0] if errors or fails else "", errors, excess,
                           max(peaks) if peaks and len(peaks) == len(mine) else None))
    return out


def right_throughout(v: Verdict, arrivals=ARRIVALS) -> bool:
    return not v.errors and v.safe == arrivals[-1]


# ----------------------------------------------------------------------------- report section

def _ns(t: float) -> str:
    return f"{t * 1e9:g} ns"


def right_up_to(v: Verdict | None, arrivals=ARRIVALS) -> str:
    """The report's cell text: '3 ns (every arrival)', '0.5 ns (0.75 ns fails)', 'none (0.25 ns fails)'."""
    if v is None:
        return "not measured"
    if v.errors and v.safe is None:
        return "error"
    if v.safe == arrivals[-1]:
        return f"{_ns(v.safe)} (every arrival)"
    after = arrivals[0] if v.safe is None else arrivals[arrivals.index(v.safe) + 1]
    return f"{'none' if v.safe is None else _ns(v.safe)} ({_ns(after)} fails)"


def safe_arrival(text: str) -> float | None:
    """The latest safe arrival in seconds read back from right_up_to()'s text (0 for 'none'); None when
    the text is neither (a reader that fails closed)."""
    m = re.match(r"\s*(none|[\d.]+ ns) \(", text or "")
    if not m:
        return None
    return 0.0 if m.group(1) == "none" else float(m.group(1).split()[0]) * 1e-9


# the device-limits table's columns, named once (writer: limits_table; reader: entwine/targets.py)
LIMIT_COLUMNS = {k: f"devices past the limits ({k})" for k in CORNER_NAMES}
WORST_COLUMNS = {k: f"worst ({k})" for k in CORNER_NAMES}
PEAK_COLUMN = "highest nfet terminal, V (tt/ss/ff)"
LIMITS_COLUMNS = ("cell", PEAK_COLUMN, *LIMIT_COLUMNS.values(), *WORST_COLUMNS.values())
LIMITS_HEADING = "### Device voltage limits"


def excess_text(v: "Verdict | None") -> str:
    """A corner's cell text: the count of distinct devices past a limit ('0'), or 'not measured'."""
    if v is None or v.errors or v.peak is None:
        return "not measured"
    return str(len({e.device for e in v.excess}))


def excess_count(text: str) -> int | None:
    """excess_text() read back; None when it is not a count (a reader that fails closed)."""
    return int(text) if re.fullmatch(r"\d+", (text or "").strip()) else None


def worst_text(v: "Verdict | None") -> str:
    """A corner's worst device past a limit, or '-' (none, or not measured)."""
    return v.excess[0].text() if v and v.excess else "-"


def limits_table(by: dict, cells: list[str]) -> list[str]:
    """One row per cell: the highest node at each corner, the count of devices past a limit at each,
    and each corner's own worst device."""
    lines = ["| " + " | ".join(LIMITS_COLUMNS) + " |", "|---|" + "---|" * (len(LIMITS_COLUMNS) - 1)]
    for c in cells:
        vs = [by.get((c, k)) for k in CORNER_NAMES]
        lines.append("| " + " | ".join([
            c.split("__")[1], "/".join("-" if v is None or v.peak is None else f"{v.peak:.2f}" for v in vs),
            *[excess_text(v) for v in vs], *[worst_text(v) for v in vs]]) + " |")
    return lines


# the section's columns, named once: the writer below and the not-met list's reader (entwine/targets.py)
CELL_COLUMN = "cell"
CORNER_COLUMNS = {k: f"right up to ({k})" for k in CORNER_NAMES}
COLUMNS = (CELL_COLUMN, *CORNER_COLUMNS.values(), "failing cycles (tt/ss/ff)",
           "slowest after the last rail, x early (tt/ss/ff)", "first failure")
HEADING = "### Late arrival (domino order)"


def section(runs: list[Run], entry_cells: list[str]) -> list[str]:
    """reports/margins.md's late-arrival part: criteria, then one row per cell."""
    by = {(v.cell, v.corner): v for v in verdicts(runs)}
    cells = [c.name for c in subjects() if any(v.cell == c.name for v in by.values())]
    limit_cells = [c.name for c in limit_subjects() if any(v.cell == c.name for v in by.values())]
    bad = [(c, k) for c in cells for k in CORNER_NAMES if not right_throughout(by.get((c, k)))]
    lines = [
        '## Late arrival (the issue "Cells that evaluate right whenever their inputs arrive")', "",
        "Written by entwine/checks/late_arrival.py. In a chain a gate's rails arrive one by one while CLK is "
        "high. Bench: the logic check's supplies and loads (5 fF on Q and Q_b, 40 ps edges), "
        f"{PRECHARGE * 1e9:g} ns of precharge per cycle; every rail but one starts rising {_ns(EARLY)} after CLK "
        "starts rising, the late input's rail at "
        f"{', '.join(_ns(a) for a in ARRIVALS)}; every input in turn is the late one; CLK stays high "
        f"{_ns(SETTLE)} after the late rail. The vectors walk the truth table so that every vector follows every "
        "vector once (n^2 + 1 cycles), the same walk for each arrival in one ngspice run per cell, corner and late "
        "input, after the reference walk with every rail early. "
        f"A cycle passes when the 1 output is >= {FULL:.0%} of VDD as CLK starts falling, the 0 output stays "
        f"<= {QUIET:.0%} of VDD from CLK's rise, and the 1 output crosses VDD/2 at most {SLOWDOWN:g}x the "
        "reference delay after the late rail crosses VDD/2 (the reference: the same cycle of the early walk, "
        "from the rails' VDD/2). 'Right up to' is the latest arrival at which every cycle of every late "
        "input passes, with every earlier arrival. Limits fixed before the first run (the issue "
        '"Cells that evaluate right whenever their inputs arrive"); each cell and '
        "corner that is not right up to the last arrival is a row of the not-met list (entwine/targets.py).",
        "",
        f"The entry cell ({', '.join(n.split('__')[1] for n in entry_cells) or 'none'}) has no late rail: its "
        "D is static and set while CLK is low (its setup), so the complement it makes is valid from CLK's rise. "
        "Its device limits are judged below, on a run of its own per corner.",
        "",
        f"Result: {'every cell right up to ' + _ns(ARRIVALS[-1]) + ' at every corner' if not bad else f'{len(bad)} cell-corner(s) not right up to ' + _ns(ARRIVALS[-1])}.",
        "", HEADING, "",
        "| " + " | ".join(COLUMNS) + " |", "|---|" + "---|" * (len(COLUMNS) - 1)]
    for c in cells:
        vs = [by.get((c, k)) for k in CORNER_NAMES]
        lines.append("| " + " | ".join([
            c.split("__")[1], *[right_up_to(v) for v in vs],
            "/".join("-" if v is None else f"{v.failing}" for v in vs) + f" of {max((v.cycles for v in vs if v), default=0)}",
            "/".join("-" if v is None else f"{v.slowest:.2f}" for v in vs),
            next((f"{k}: {v.first}" for k, v in zip(CORNER_NAMES, vs) if v and v.first), "-").replace("|", "/"),
        ]) + " |")
    return lines + ["", LIMITS_HEADING, "",
                    f"Every transistor of the same runs (and of the entry cell's own run per corner: the same "
                    "walk once with D static, set at the start of each precharge) against the range where the "
                    "kit's 1.8 V device models are "
                    f"valid ({device_limits.DOCUMENT}), at every instant: |V_DS|, |V_GD| and |V_GS| at most "
                    f"{device_limits.VMAX:g} V, a channel terminal at most {device_limits.FORWARD_N:g} V below an "
                    f"nfet's body or {device_limits.FORWARD_P:g} V above a pfet's, and at most "
                    f"{device_limits.VMAX:g} V of reverse junction bias (entwine/checks/device_limits.py). "
                    "A cell-corner with a device past a limit is a row of the not-met list. The highest "
                    "nfet terminal is the highest node voltage the runs reached (a node precharged to VDD and "
                    "lifted by the rails' coupling shows here). Each corner's worst device is its own "
                    "largest excess over its limit.", "",
                    *limits_table(by, limit_cells), ""]
