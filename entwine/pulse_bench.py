"""The ngspice bench that the margin tests (entwine.checks.margins) and the characterization's
minimum CLK-high pulse (entwine.views.char_pulse) share: deck writing, the bisection inside
ngspice's .control, judging, and the pair walk and minimum-pulse measurement. Below both, so the
views do not reach into the checks; it imports only catalogue, expr and spice.

The timing and thresholds are the logic check's too (entwine.checks.logic takes them from here): 5 fF
on Q and on Q_b, ideal PWL sources, CLK low 1 ns then high in each cycle; SABL rails both low in
precharge, the rail of the value rising DATA_DELAY after CLK starts rising (40 ps edges) and falling
with CLK; the entry cell's D set in precharge and held.

- walk: every ordered pair of truth-table vectors (de Bruijn walk) at the 1 ns evaluation phase:
  per cycle the delay from CLK's rise start to the 1 output reaching HIGH (the evaluation time
  depends on the previous vector: what the DPDN's internal nodes keep).
- pulse: the shortest CLK-high time (rise start to fall start) at which, over the whole walk run at
  that width, every cycle's 1 output is >= HIGH when CLK starts falling and its 0 output stayed
  <= LOW since CLK rose. Bisection in a bracket around the walk's slowest delay (NARROW).

Small pure functions build the decks (slots, sources, judge_lines, bisect_control, walk_deck,
pulse_deck) and judge the results (walk_result, Bisection); walk_and_pulse() runs both measures,
one ngspice session each.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from . import catalogue, expr, spice
from .catalogue import Cell

PERIOD = 2e-9            # one 2 ns cycle per vector: 1 ns precharge, 1 ns evaluate
EDGE = 40e-12
DATA_DELAY = 60e-12     # after CLK rises, as from a preceding gate
LOAD_F = 5e-15          # on Q and on Q_b
LOW, HIGH = 0.2, 0.8    # fractions of VDD that count as 0 and 1

HALF = PERIOD / 2                # precharge time and the logic check's evaluation phase
STEP = 10e-12                    # transient print step of the short runs, and their maximum step:
MAXSTEP = 40e-12                 # the logic check runs at 5 ps. On and3_1, or3_4, xor2_4 and mux2_4 at
                                 # ss, 40 ps against 20 ps: delays and minimum pulses 2-5 ps longer,
                                 # the same noise margins, 35 % less time (20 ps against 5 ps on
                                 # and3_1: the same pulse bracket, noise one bisection step apart)

PW_LO = DATA_DELAY + 2 * EDGE    # shortest pulse the bench can apply (the rail rises inside it)
PW_HI = 1.5e-9                   # longer than the logic check's 1 ns phase, to measure cells above it
PW_ITERS = 8                     # (1.5 ns - 140 ps) / 2^8 = 5.3 ps
NARROW = (-80e-12, 20e-12)       # pulse bracket around the walk's slowest delay (both ends simulated;
NARROW_ITERS = 5                 # if either is not as expected, the full bracket is run instead)
GLITCH_WIDTH = 100e-12           # triangle base
GLITCH_PEAK = 60e-12             # after CLK starts rising (= DATA_DELAY: as the active rail starts)


def subjects() -> list[Cell]:
    """The cells the bench measures: every clocked cell with dual-rail outputs (kinds sabl and entry)."""
    return [c for c in catalogue.cells() if c.kind in ("sabl", "entry")]


def fmt(t) -> str:
    """A PWL time or value: a number, or a parameter expression in braces."""
    return f"{{{t}}}" if isinstance(t, str) else f"{t:.12g}"


def pwl(points) -> str:
    return "PWL(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points) + ")"


@dataclass
class Slot:
    """One vector: CLK starts rising at `rise` and starts falling `width` later (a number, or the
    name of the bisected parameter); `glitch` adds the noise triangle to its inactive rails."""
    env: dict
    f: int
    rise: float | str
    width: float | str
    glitch: bool = False

    @property
    def fall(self) -> float | str:
        return add(self.rise, self.width)


def add(t, dt):
    """t + dt, either a number or a parameter expression (text)."""
    if isinstance(t, str) or isinstance(dt, str):
        a = t if isinstance(t, str) else f"{t:.12g}"
        if isinstance(dt, str):
            return f"{a}+{dt}"
        return f"{a}{'-' if dt < 0 else '+'}{abs(dt):.12g}"
    return t + dt


def slots(vectors, width: float | str = HALF, glitch: bool = False) -> list[Slot]:
    """One slot per vector: 1 ns of precharge (CLK low, the logic check's), then CLK high for
    `width` (a number or the bisected parameter's name: then every later slot moves with it)."""
    if isinstance(width, str):
        return [Slot(env, f, f"{k}*({HALF:.12g}+{width})+{HALF:.12g}", width, glitch)
                for k, (env, f) in enumerate(vectors)]
    return [Slot(env, f, k * (HALF + width) + HALF, width, glitch) for k, (env, f) in enumerate(vectors)]


def walk_vectors(cell: Cell) -> list:
    """Every ordered pair of truth-table vectors once as neighbours (a de Bruijn walk): what a DPDN's
    internal nodes keep from the previous cycle changes the evaluation time."""
    table = cell.truth_table()
    return [table[i] for i in expr.de_bruijn_pairs(len(table))]


def header(cell: Cell, netlist: Path, corner: spice.Corner, params: dict | None = None) -> list[str]:
    pins = spice.subckt_pins(netlist, cell.name)
    vdd = corner.vdd
    lines = [f"* {cell.name} margins at {corner.name}", *spice.model_lines(corner),
             f".include {netlist.resolve()}", f".temp {corner.temp}"]
    lines += [f".param {k}={v:.6g}" for k, v in (params or {}).items()]
    lines += [f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"VPB VPB 0 {vdd}", "VNB VNB 0 0",
              f"XDUT {' '.join(pins)} {cell.name}"]
    lines += [f"C{o} {o} 0 {LOAD_F}" for o in cell.outputs]
    return lines


def clk_points(phases, vdd: float) -> list:
    """phases: (rise, fall) of each high phase, in order."""
    pts = [(0.0, 0.0)]
    for rise, fall in phases:
        pts += [(rise, 0.0), (add(rise, EDGE), vdd), (fall, vdd), (add(fall, EDGE), 0.0)]
    return pts


def rail_points(cell: Cell, pin: str, items, vdd: float) -> list:
    """items: (Slot, data_at) with data_at the time the active rail starts rising (None: stays low,
    for the late-data wait). Dual rail: the active rail rises and falls with CLK; the inactive one
    stays low, with the glitch if asked. Entry: D set in precharge, held, glitch toward the other level."""
    pts = [(0.0, 0.0)]
    for s, data_at in items:
        t0 = add(s.rise, -HALF)
        peak = add(s.rise, GLITCH_PEAK)
        g = ([(add(peak, -GLITCH_WIDTH / 2), None), (peak, "g"), (add(peak, GLITCH_WIDTH / 2), None)]
             if s.glitch else [])
        if not cell.dual_rail_in:
            level = vdd * s.env[pin]
            pts += [(add(t0, EDGE), pts[-1][1]), (add(t0, 2 * EDGE), level)]
            glitch = f"{level:.6g}-ga" if s.env[pin] else "ga"
            pts += [(t, level if v is None else glitch) for t, v in g]
            continue
        var = pin[:-2] if pin.endswith("_b") else pin
        active = (pin == var) == bool(s.env[var])
        if active and data_at is not None:
            pts += [(data_at, 0.0), (add(data_at, EDGE), vdd), (s.fall, vdd), (add(s.fall, EDGE), 0.0)]
        elif not active:
            pts += [(t, 0.0 if v is None else "ga") for t, v in g]
    return pts


def sources(cell: Cell, vdd: float, clk_phases, items) -> list[str]:
    lines = [f"VCLK CLK 0 {pwl(clk_points(clk_phases, vdd))}"]
    for p in cell.data_pins:
        lines.append(f"V{p} {p} 0 {pwl(rail_points(cell, p, items, vdd))}")
    return lines


def outputs_of(s: Slot) -> tuple[str, str]:
    """(node that should be 1, node that should stay 0)."""
    return ("q", "q_b") if s.f else ("q_b", "q")


def judge_lines(sl: list[Slot], vdd: float, x: str = "x", first: int = 0) -> list[str]:
    """Control lines that set `ok` to 0 if any vector fails: at CLK's fall start the 1 output
    >= HIGH and the 0 output's maximum from CLK rise to then <= LOW. `x` is the control variable
    holding the bisected parameter (times given as expressions of it); the measurements are named
    one<k>, zero<k> from k = first."""
    lines = ["let ok = 1"]
    for k, s in enumerate(sl, first):
        one, zero = outputs_of(s)
        if isinstance(s.rise, str):
            lines += [f"let tr = {s.rise.replace(s.width, x)}", f"let tf = tr + {x}"]
        else:
            lines += [f"let tr = {s.rise:.12g}", f"let tf = {add(s.rise, s.width):.12g}"]
        lines += [f"meas tran one{k} find v({one}) at=$&tf",
                  f"meas tran zero{k} max v({zero}) from=$&tr to=$&tf",
                  f"if one{k} < {HIGH * vdd:.6g}", "let ok = 0", "end",
                  f"if zero{k} > {LOW * vdd:.6g}", "let ok = 0", "end"]
    return lines


def bisect_control(param: str, lo: float, hi: float, iters: int, pass_high: bool, judge: list[str],
                   tran: str, at_hi: list[str] = ()) -> list[str]:
    """A .control bisection of `param` over [lo, hi]: both ends simulated first, then `iters` halvings.
    Prints lo_ok, hi_ok (1 if that end passes), result (the passing end of the final bracket) and
    other (its failing end). `at_hi` lines run after the `hi` trial if it passed."""
    def trial(val: str) -> list[str]:
        return [f"alterparam {param} = $&{val}", "reset", *tran.replace("PARAM", val).split("\n"), *judge]
    good, bad = ("hi", "lo") if pass_high else ("lo", "hi")
    # every variable is made before the first tran, in the const plot, so later plots see it
    lines = [".control", f"let lo = {lo:.6g}", f"let hi = {hi:.6g}", "let x = lo", "let k = 0",
             "let ok = 0", "let lo_ok = 0", "let hi_ok = 0", "let tr = 0", "let tf = 0", "let tstop = 0",
             *trial("x"),
             "let lo_ok = ok", "let x = hi", *trial("x"), "let hi_ok = ok",
             "if hi_ok", *at_hi, "end",
             f"while k < {iters}", "let x = (lo + hi) / 2", *trial("x"),
             "if ok", f"let {good} = x", "else", f"let {bad} = x", "end", "let k = k + 1", "end",
             "echo lo_ok = $&lo_ok", "echo hi_ok = $&hi_ok", f"echo result = $&{good}",
             f"echo other = $&{bad}", ".endc", ".end", ""]
    return lines


def walk_deck(cell: Cell, netlist: Path, corner: spice.Corner, data_file: str) -> str:
    """The pair walk at the logic check's timing (1 ns of evaluation), Q and Q_b written to `data_file`."""
    sl = slots(walk_vectors(cell))
    lines = header(cell, netlist, corner, {"ga": 0.0})
    lines += sources(cell, corner.vdd, [(s.rise, s.fall) for s in sl], [(s, s.rise + DATA_DELAY) for s in sl])
    lines += [f".tran {STEP:.12g} {sl[-1].fall + 2 * EDGE:.12g} 0 {MAXSTEP:.12g}", ".control", "run",
              f"wrdata {data_file} v(q) v(q_b)", ".endc", ".end", ""]
    return "\n".join(lines)


def walk_result(sl: list[Slot], t, q, qb, vdd: float) -> list[tuple[float | None, bool]]:
    """Per slot: (delay from CLK's rise start to the 1 output first reaching HIGH, None if it did not
    before CLK started falling; pass by the pulse criterion at the fall start)."""
    import bisect
    out = []
    for s in sl:
        one, zero = (q, qb) if s.f else (qb, q)
        i0, i1 = bisect.bisect_left(t, s.rise), bisect.bisect_right(t, s.fall)
        delay = None
        for i in range(max(i0, 1), i1):
            if one[i] >= HIGH * vdd:   # linear interpolation between samples
                a, b = one[i - 1], one[i]
                frac = (HIGH * vdd - a) / (b - a) if b != a else 1.0
                delay = t[i - 1] + frac * (t[i] - t[i - 1]) - s.rise
                break
        zmax = max(zero[i0:i1], default=0.0)
        out.append((delay, delay is not None and zmax <= LOW * vdd))
    return out


def vec_text(env: dict) -> str:
    return "".join(str(v) for v in env.values())


def worst_pairs(vectors, result, n: int) -> list[int]:
    """Slot indices (>= 1) of the n slowest evaluations of the walk (failed ones first)."""
    ks = range(1, len(vectors))
    return sorted(ks, key=lambda k: -(result[k][0] if result[k][1] else 1.0))[:n]


def pulse_deck(cell: Cell, netlist: Path, corner: spice.Corner, vectors=None, lo: float = PW_LO,
               hi: float = PW_HI, iters: int = PW_ITERS) -> str:
    """Bisection of the CLK-high time over [lo, hi]: every cycle keeps its 1 ns of precharge."""
    sl = slots(vectors or cell.truth_table(), width="tw")
    lines = header(cell, netlist, corner, {"tw": hi, "ga": 0.0})
    lines += sources(cell, corner.vdd, [(s.rise, s.fall) for s in sl],
                     [(s, add(s.rise, DATA_DELAY)) for s in sl])
    tran = (f"let tstop = {len(sl)}*({HALF:.12g}+PARAM)+{2 * EDGE:.12g}\n"
            f"tran {STEP:.12g} $&tstop 0 {MAXSTEP:.12g}")
    lines += bisect_control("tw", lo, hi, iters, True, judge_lines(sl, corner.vdd, "x"), tran)
    return "\n".join(lines)


def pulse_passes(cell: Cell, netlist: Path, corner: spice.Corner, width: float, vectors, workdir: Path,
                 name: str) -> bool:
    """One CLK-high width judged by the pulse criterion (the bisection's deck with both ends at `width`)."""
    meas = spice.run(pulse_deck(cell, netlist, corner, vectors, width, width, 0), workdir, name)
    return Bisection.of(meas).hi_ok


@dataclass
class Bisection:
    """A bisection as bisect_control prints it."""
    passed: float        # the passing end of the final bracket
    failed: float        # its failing end
    lo_ok: bool          # the range's ends, as simulated
    hi_ok: bool

    @classmethod
    def of(cls, meas: dict) -> "Bisection":
        missing = [k for k in ("result", "other", "lo_ok", "hi_ok") if k not in meas]
        if missing:
            raise ValueError(f"bisection printed no {', '.join(missing)}")
        return cls(meas["result"], meas["other"], meas["lo_ok"] > 0.5, meas["hi_ok"] > 0.5)


def netlist_of(root: Path, cell: Cell) -> Path:
    """The cell's extracted netlist under a build folder."""
    return root / "spice" / f"{cell.name}.pex.spice"


def workdir(root: Path, corner_key: str) -> Path:
    """Where the bench's ngspice runs of one corner write their decks and data."""
    return root / "margins" / corner_key


def walk_delay(result) -> float | None:
    """The walk's longest delay (CLK rise start to the 1 output at HIGH); None if a pair failed
    (a slot after the first: walk_result's pass flag)."""
    if not result or not all(ok for _, ok in result[1:]):
        return None
    return max(d for d, _ in result)


@dataclass
class PulseRun:
    """What walk_and_pulse measured, filled in as it goes."""
    vectors: list = field(default_factory=list)   # the walk (walk_vectors); the pulse bisection runs it too
    walk: list = field(default_factory=list)      # per slot of the walk at 1 ns: (delay, ok), walk_result's
    pulse: Bisection | None = None                # the minimum CLK-high bisection
    full_runs: int = 0                            # full-bracket pulse runs (walk failed or narrow missed)
    seconds: dict = field(default_factory=dict)   # measure ("walk", "pulse") -> wall seconds of its runs


def walk_and_pulse(cell: Cell, corner_key: str, root: Path, pulse: bool = True,
                   run: PulseRun | None = None) -> PulseRun:
    """The pair walk at 1 ns (one plain run), then, if `pulse`, the minimum CLK-high bisection over the
    walk: in NARROW around its slowest delay (NARROW_ITERS halvings), over [PW_LO, PW_HI] (PW_ITERS)
    instead if the walk failed or an end of the narrow bracket was not as expected. Reads
    netlist_of(root, cell), runs in workdir(root, corner_key). Fills `run` (default: a new PulseRun)
    as it goes, so a caller that catches a failure keeps what was measured before it."""
    run = PulseRun() if run is None else run
    corner = spice.CORNERS[corner_key]
    net, work = netlist_of(root, cell), workdir(root, corner_key)
    t = time.monotonic()
    run.vectors = walk_vectors(cell)
    data = f"{cell.name}.walk.txt"
    spice.run(walk_deck(cell, net, corner, data), work, f"{cell.name}.walk")
    run.seconds["walk"] = time.monotonic() - t
    run.walk = walk_result(slots(run.vectors), *spice.read_wrdata(work / data), corner.vdd)
    if pulse:
        t = time.monotonic()
        d = walk_delay(run.walk)
        if d is not None:
            lo, hi = max(PW_LO, d + NARROW[0]), min(PW_HI, d + NARROW[1])
            run.pulse = Bisection.of(spice.run(pulse_deck(cell, net, corner, run.vectors, lo, hi, NARROW_ITERS),
                                               work, f"{cell.name}.pulse"))
        if d is None or run.pulse.lo_ok or not run.pulse.hi_ok:
            run.full_runs += 1
            run.pulse = Bisection.of(spice.run(pulse_deck(cell, net, corner, run.vectors), work,
                                               f"{cell.name}.pulse.full"))
        run.seconds["pulse"] = time.monotonic() - t
    return run
