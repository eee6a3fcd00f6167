"""Margin tests on the extracted cells with parasitics (the issue "Proofs special to SABL", part "Margin
tests"), at tt and ss, for every
clocked cell with dual-rail outputs (kinds "sabl" and "entry"); `python -m entwine.checks.margins`
writes reports/margins.md (the report states every criterion and limit in full).

The bench (the logic check's timing, loads and thresholds: 5 fF on Q and on Q_b, CLK low 1 ns then
high in each cycle, 40 ps edges, inputs driven as a preceding SABL gate drives them), its deck
writing, bisection and judging, and the walk and pulse measures are entwine.pulse_bench's, which
describes them; the Liberty's minimum CLK-high pulse (entwine.views.char_pulse) shares it. Per cell
and corner, one ngspice session per measure (bisections loop inside ngspice's .control:
alterparam, reset, tran); cells and corners run in parallel.

- walk and pulse (pulse_bench.walk_and_pulse): every ordered pair of truth-table vectors at the 1 ns
  evaluation phase, the delay of each cycle; the shortest CLK-high time at which that whole walk
  evaluates right.
- noise: the largest triangular glitch (GLITCH_WIDTH base, peak GLITCH_PEAK after CLK starts
  rising) on every inactive rail at once that leaves every cycle right (1 output >= HIGH at the
  fall start, 0 output <= LOW throughout), bisected over [NOISE_LIMIT, 1] VDD.
- retention: one long run (HOLD_MAXSTEP): HOLD of precharge, HOLD of evaluation after resolving
  (both static in SABL: 'no upset within HOLD' is the longest time tested), the cycle after each,
  and late data (CLK high, rails low for LATE_WAITS, then a vector): not part of the verdict here;
  judged against the 1 us-at-ss target of entwine/targets.py (a not-met row, printed by `make check`).

main() also runs the late-arrival test (entwine.checks.late_arrival, at tt, ss and ff) and writes
its section last; like late data it is judged by entwine/targets.py, not by the verdict here.

Small pure functions build the noise and retention decks (noise_deck, retention_deck, from
pulse_bench's slots, sources, judge_lines and bisect_control) and judge the results
(parse_retention, *_fails, verdict); measure() and run_all() run them; main(report_path) -> 0 if
every cell meets every limit. The report records the digest of its inputs (inputs_digest); run
times go to build/logs/margins.log.
"""
from __future__ import annotations

import concurrent.futures
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, cores, digest, pulse_bench, runlog, spice, tech
from ..catalogue import Cell
from ..pulse_bench import (DATA_DELAY, EDGE, GLITCH_PEAK, GLITCH_WIDTH, HALF, HIGH, LOW, MAXSTEP, NARROW,
                           NARROW_ITERS, PERIOD, PW_HI, PW_ITERS, PW_LO, STEP, Bisection, PulseRun, Slot, add,
                           bisect_control, header, judge_lines, netlist_of, outputs_of, slots, sources, subjects,
                           vec_text, worst_pairs)
from . import late_arrival

NOISE_PAIRS = 1                  # the noise bisection's sequence: every vector, then the walk's slowest pair
NOISE_ITERS = 6                  # over [NOISE_LIMIT, 1] VDD: 0.8 VDD / 2^6 = 1.25 % of VDD
HOLD = 20e-6                     # each retention phase
HOLD_MAXSTEP = 20e-9             # against 2 ns on and2_1 at ss: the same verdicts, levels within 60 mV

# acceptance limits, fixed before the first full run (the report states them):
PW_SLACK = 0.10    # the minimum pulse at most 90 % of the logic check's 1 ns evaluation phase
NOISE_LIMIT = LOW  # glitch margin above 0.2 VDD: an inactive rail at LOW * VDD is a valid 0 by
                   # the library's own thresholds, so no glitch up to that may flip a cell
# late data is not in the verdict here: it is judged against the 1 us-at-ss target of
# entwine/targets.py, which reads the report's late-data column (a not-met row, printed by `make check`)
CORNER_NAMES = ("tt", "ss")
MEASURES = ("walk", "pulse", "noise", "retention")


def reduced_vectors(cell: Cell, walk, result, n: int) -> list:
    """The noise bisection's sequence: every truth-table vector once, then the n slowest pairs of the
    walk (previous vector, vector), so those carry the same history as in the walk."""
    seq = list(cell.truth_table())
    for k in worst_pairs(walk, result, n):
        seq += [walk[k - 1], walk[k]]
    return seq


def noise_passes(cell: Cell, netlist: Path, corner: spice.Corner, amplitude: float, vectors, workdir: Path,
                 name: str) -> bool:
    """One glitch amplitude judged by the noise criterion (the bisection's deck at `amplitude`)."""
    meas = spice.run(noise_deck(cell, netlist, corner, vectors, amplitude, amplitude, 0), workdir, name)
    return Bisection.of(meas).hi_ok


def noise_deck(cell: Cell, netlist: Path, corner: spice.Corner, vectors=None, lo: float | None = None,
               hi: float | None = None, iters: int = NOISE_ITERS) -> str:
    """Bisection of the glitch amplitude over [lo, hi] (default [NOISE_LIMIT, 1] VDD: the low end
    is the acceptance limit itself, simulated), 1 ns evaluation."""
    sl = slots(vectors or cell.truth_table(), glitch=True)
    lines = header(cell, netlist, corner, {"ga": 0.0})
    lines += sources(cell, corner.vdd, [(s.rise, s.fall) for s in sl],
                     [(s, add(s.rise, DATA_DELAY)) for s in sl])
    tran = f"tran {STEP:.12g} {len(sl) * PERIOD + 2 * EDGE:.12g} 0 {MAXSTEP:.12g}"
    hi = corner.vdd if hi is None else hi
    lo = NOISE_LIMIT * corner.vdd if lo is None else lo
    lines += bisect_control("ga", lo, hi, iters, False, judge_lines(sl, corner.vdd, "x"), tran)
    return "\n".join(lines)

HOLD_MARKS = (10e-9, 100e-9, 1e-6, 10e-6)   # plus HOLD: when the static holds are judged
LATE_WAITS = (100e-9, 1e-6, 3e-6, 10e-6, 30e-6)   # late data: each wait is its own slot
SENSE = ("xdut.sq", "xdut.sqb")


def worst_vectors(cell: Cell, slowest: dict | None = None) -> tuple:
    """(f=1 vector, f=0 vector): the slowest of each (`slowest`: f -> vector), else the first."""
    table = cell.truth_table()
    def pick(f):
        return (slowest or {}).get(f) or next(v for v in table if v[1] == f)
    return pick(1), pick(0)


def retention_plan(cell: Cell, hold: float = HOLD, waits=LATE_WAITS, slowest: dict | None = None):
    """Slots and the data arrival of each: a normal cycle (f=1), `hold` of precharge then the f=0
    vector evaluated and held `hold`; for SABL cells, per wait and per vector (f=1, f=0): 1 ns
    precharge, CLK high with every rail low for the wait, then the vector (1 ns evaluation);
    finally 1 ns precharge and a normal cycle. Returns (slots, arrivals, late slot indices)."""
    va, vb = worst_vectors(cell, slowest)
    sl = [Slot(*va, HALF, HALF)]
    sl.append(Slot(*vb, sl[-1].fall + hold, HALF + hold))
    sl.append(Slot(*va, sl[-1].fall + HALF, HALF))    # the cycle after the evaluation hold
    late = []
    for w in (waits if cell.dual_rail_in else ()):
        for v in (va, vb):
            late.append(len(sl))
            sl.append(Slot(*v, sl[-1].fall + HALF, w + HALF))
    sl.append(Slot(*va, sl[-1].fall + HALF, HALF))
    arrive = [s.rise + DATA_DELAY + (s.width - HALF) for s in sl]
    arrive[1] = sl[1].rise + DATA_DELAY
    return sl, arrive, late


def window_lines(tag: str, nodes, kind: str, start: float, marks) -> list[str]:
    """meas lines: `kind` (min or max) of each node from `start` to each mark: <tag>_<node>_<i>."""
    return [f"meas tran {tag}_{n.split('.')[-1]}_{i} {kind} v({n}) from={start:.12g} to={m:.12g}"
            for i, m in enumerate(marks) for n in nodes]


def retention_deck(cell: Cell, netlist: Path, corner: spice.Corner, hold: float = HOLD,
                   waits=LATE_WAITS, slowest: dict | None = None) -> str:
    """One long run (coarse maximum step HOLD_MAXSTEP)."""
    sl, arrive, late = retention_plan(cell, hold, waits, slowest)
    lines = header(cell, netlist, corner, {"ga": 0.0})
    lines += sources(cell, corner.vdd, [(s.rise, s.fall) for s in sl], list(zip(sl, arrive)))
    marks = [m for m in HOLD_MARKS if m < hold] + [hold]
    lines += [f".tran {STEP:.12g} {sl[-1].fall + 2 * EDGE:.12g} 0 {HOLD_MAXSTEP:.12g}", ".control",
              "let x = 0", "let tr = 0", "let tf = 0", "let ok = 0", "run"]
    for k, s in enumerate(sl):
        lines += judge_lines([s], corner.vdd, first=k) + [f"echo ok{k} = $&ok"]
    # the evaluation right after the long precharge, judged 1 ns into it (before its own hold)
    first = Slot(sl[1].env, sl[1].f, sl[1].rise, HALF)
    lines += judge_lines([first], corner.vdd, first=len(sl)) + ["echo okpre = $&ok"]
    pre0 = sl[0].fall + HALF   # 1 ns into the long precharge: settled
    pre_marks = [pre0 + m for m in marks[:-1]] + [sl[1].rise]
    lines += window_lines("pre", ("q", "q_b"), "max", pre0, pre_marks)
    lines += window_lines("pre", SENSE, "min", pre0, pre_marks)
    one, zero = outputs_of(sl[1])
    ev0 = sl[1].rise + HALF    # 1 ns into the evaluation: resolved
    lines += window_lines("ev1", (one,), "min", ev0, [ev0 + m for m in marks])
    lines += window_lines("ev0", (zero,), "max", ev0, [ev0 + m for m in marks])
    for k in late:             # over the wait: from CLK high to the data
        st = sl[k].rise + EDGE
        lines += window_lines(f"late{k}", ("q", "q_b"), "max", st, [arrive[k]])
        lines += window_lines(f"late{k}", SENSE, "min", st, [arrive[k]])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------- runs and results

@dataclass
class Margins:
    cell: str
    corner: str
    vdd: float
    walk: list = field(default_factory=list)      # per slot of the pair walk at 1 ns: (delay, ok)
    walk_fails: list = field(default_factory=list)  # "previous -> vector" pairs that failed at 1 ns
    slowest: dict = field(default_factory=dict)   # f -> slowest vector of the walk, (env, f)
    slowest_pair: str = ""                        # and the pair with the longest delay, as text
    pulse: Bisection | None = None
    pulse_runs: int = 0                           # full-bracket pulse runs (walk failed or narrow missed)
    pulse_seq: list = field(default_factory=list)  # the vectors each bisection ran
    noise_seq: list = field(default_factory=list)
    noise: Bisection | None = None
    retention: Retention | None = None
    seconds: dict = field(default_factory=dict)   # measure -> wall seconds of its ngspice run
    error: str = ""

    @property
    def walk_delay(self) -> float | None:
        """The walk's longest delay (CLK rise start to the 1 output at HIGH); None if a slot failed."""
        return pulse_bench.walk_delay(self.walk)

    @property
    def min_pulse(self) -> float | None:
        """Shortest passing CLK-high time; None if even PW_HI failed."""
        return self.pulse.passed if self.pulse and self.pulse.hi_ok else None

    @property
    def noise_margin(self) -> float | None:
        """Largest passing glitch amplitude in V (VDD if even a full-swing glitch did not flip it;
        None if a glitch of NOISE_LIMIT VDD already did)."""
        if not self.noise or not self.noise.lo_ok:
            return None
        return self.vdd if self.noise.hi_ok else self.noise.passed


@dataclass
class Retention:
    """Per phase, how long it held and the worst levels."""
    hold: float
    pre_held: float = 0.0        # precharge: Q, Q_b <= LOW and SQ, SQB >= HIGH up to this time
    pre_next_ok: bool = False    # the evaluation right after the long precharge
    eval_held: float = 0.0       # evaluation hold: outputs within thresholds up to this time
    eval_next_ok: bool = False   # the cycle right after the evaluation hold
    late_held: float | None = None   # late data: longest wait that held (SABL only)
    late_failed: float | None = None  # shortest wait that did not
    late_status: dict = field(default_factory=dict)  # wait -> ok | slow | flips | droops
    recovery_ok: bool = False    # the normal cycle at the end (also every cycle before: ok)
    levels: dict = field(default_factory=dict)   # name -> worst level over its whole phase (V)


def held_until(marks, values, good) -> float:
    """The last mark up to which every value (cumulative over [start, mark]) is good."""
    held = 0.0
    for m, v in zip(marks, values):
        if v is None or not good(v):
            break
        held = m
    return held


def parse_retention(cell: Cell, meas: dict, vdd: float, hold: float = HOLD, waits=LATE_WAITS) -> Retention:
    sl, arrive, late = retention_plan(cell, hold, waits)   # the layout only: vectors do not matter
    lo, hi = LOW * vdd, HIGH * vdd
    marks = [m for m in HOLD_MARKS if m < hold] + [hold]
    ok = [meas.get(f"ok{k}", 0) > 0.5 for k in range(len(sl))]
    g = meas.get
    r = Retention(hold)
    pre = [[g(f"pre_{n}_{i}") for n in ("q", "q_b", "sq", "sqb")] for i in range(len(marks))]
    r.pre_held = held_until(marks, pre, lambda v: None not in v and max(v[:2]) <= lo and min(v[2:]) >= hi)
    r.pre_next_ok = meas.get("okpre", 0) > 0.5
    one, zero = outputs_of(sl[1])
    ev = [(g(f"ev1_{one}_{i}"), g(f"ev0_{zero}_{i}")) for i in range(len(marks))]
    r.eval_held = held_until(marks, ev, lambda v: None not in v and v[0] >= hi and v[1] <= lo)
    last = len(marks) - 1
    r.levels = {"precharge Q/Q_b max": max(pre[last][:2], default=None) if None not in pre[last] else None,
                "precharge SQ/SQB min": min(pre[last][2:]) if None not in pre[last] else None,
                "evaluation 1 output min": ev[last][0], "evaluation 0 output max": ev[last][1]}
    if late:
        r.late_held, fails = 0.0, []
        for i, w in enumerate(waits if cell.dual_rail_in else ()):
            ks = late[2 * i: 2 * i + 2]
            lv = [(g(f"late{k}_q_0"), g(f"late{k}_q_b_0"), g(f"late{k}_sq_0"), g(f"late{k}_sqb_0")) for k in ks]
            levels_ok = all(None not in v and max(v[:2]) <= lo and min(v[2:]) >= hi for v in lv)
            good = all(ok[k] for k in ks) and levels_ok
            flips = any((g(f"zero{k}") or 0.0) > lo for k in ks)
            r.late_status[w] = ("ok" if good else "flips" if flips else "droops" if not levels_ok else "slow")
            if not good:
                fails.append(w)
            elif not fails:
                r.late_held = w
            if None not in lv[0] and None not in lv[1]:
                r.levels[f"late {w * 1e6:g} us SQ/SQB min"] = min(min(v[2:]) for v in lv)
        r.late_failed = fails[0] if fails else None
    r.eval_next_ok = ok[2]
    r.recovery_ok = ok[0] and ok[-1]
    return r


def take_walk(m: Margins, bench: PulseRun, pulse: bool) -> None:
    """Into m, what walk_and_pulse measured (nothing of the walk before its data was read): the walk
    with its failed pairs, the slowest vector of each value and the slowest pair; if `pulse`, the
    pulse bisection and the vectors it ran."""
    m.seconds.update(bench.seconds)
    if not bench.walk:
        return
    walk = bench.vectors
    m.walk = bench.walk
    m.walk_fails = [f"{vec_text(walk[k - 1][0])}->{vec_text(walk[k][0])}" for k in range(1, len(walk))
                    if not m.walk[k][1]]
    for f in (0, 1):
        ks = [k for k in range(1, len(walk)) if walk[k][1] == f]
        if ks:
            k = max(ks, key=lambda k: m.walk[k][0] if m.walk[k][1] else 1.0)
            m.slowest[f] = walk[k]
    k = worst_pairs(walk, m.walk, 1)[0]
    m.slowest_pair = f"{vec_text(walk[k - 1][0])}->{vec_text(walk[k][0])}"
    if pulse:
        m.pulse_seq, m.pulse, m.pulse_runs = walk, bench.pulse, bench.full_runs


def measure(cell: Cell, corner_key: str, root: Path, what=MEASURES) -> Margins:
    """One cell at one corner, one ngspice session per measure: the pair walk at 1 ns first (its
    slowest pairs join the truth table in the noise bisection's sequence, its slowest vectors drive the
    retention run) and the pulse bisection (both entwine.pulse_bench.walk_and_pulse), then the noise
    bisection and the retention run."""
    corner = spice.CORNERS[corner_key]
    net = netlist_of(root, cell)
    work = pulse_bench.workdir(root, corner_key)
    m = Margins(cell.name, corner_key, corner.vdd)
    bench = PulseRun()
    try:
        try:
            pulse_bench.walk_and_pulse(cell, corner_key, root, "pulse" in what, bench)
        finally:   # a failed run keeps what was measured before it, for the report
            take_walk(m, bench, "pulse" in what)
        walk = bench.vectors
        if "noise" in what:
            t = time.monotonic()
            seq = m.noise_seq = reduced_vectors(cell, walk, m.walk, NOISE_PAIRS)
            meas = spice.run(noise_deck(cell, net, corner, seq), work, f"{cell.name}.noise")
            m.seconds["noise"] = time.monotonic() - t
            m.noise = Bisection.of(meas)
        if "retention" in what:
            t = time.monotonic()
            meas = spice.run(retention_deck(cell, net, corner, slowest=m.slowest), work, f"{cell.name}.retention")
            m.seconds["retention"] = time.monotonic() - t
            m.retention = parse_retention(cell, meas, corner.vdd)
    except Exception as e:   # noqa: BLE001 - reported per cell, the other cells still run
        m.error = f"{type(e).__name__}: {e}"
    return m


def run_all(root: Path, names: list[str] | None = None, corners=CORNER_NAMES, jobs: int | None = None,
            what=MEASURES) -> tuple[list[Margins], float]:
    """Every (cell, corner) in parallel, `jobs` ngspice processes at a time; (results, wall seconds)."""
    chosen = [c for c in subjects() if names is None or c.name in names]
    tasks = [(c, k) for c in chosen for k in corners]
    tasks.sort(key=lambda ck: (-len(ck[0].inputs), ck[1] != "ss"))   # longest runs first
    t = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs, len(tasks))) as pool:
        results = list(pool.map(lambda ck: measure(ck[0], ck[1], root, what), tasks))
    order = {c.name: i for i, c in enumerate(chosen)}
    results.sort(key=lambda m: (order[m.cell], m.corner))
    return results, time.monotonic() - t


# ----------------------------------------------------------------------------- verdicts

def pulse_fails(min_pulse: float | None, phase: float = HALF, slack: float = PW_SLACK) -> list[str]:
    """The evaluation phase must exceed the minimum pulse by `slack` of itself."""
    if min_pulse is None:
        return [f"does not resolve within the {phase * 1e9:g} ns evaluation phase"]
    if min_pulse > (1 - slack) * phase:
        return [f"minimum pulse {min_pulse * 1e12:.0f} ps leaves less than {slack:.0%} of the "
                f"{phase * 1e12:.0f} ps evaluation phase"]
    return []


def noise_fails(margin: float | None, vdd: float, limit: float = NOISE_LIMIT) -> list[str]:
    if margin is None:
        return [f"a glitch of {limit:.2f} VDD already fails it"]
    if margin <= limit * vdd:
        return [f"noise margin {margin:.3f} V <= {limit:.2f} VDD"]
    return []


def retention_fails(r: Retention | None) -> list[str]:
    """The precharge and evaluation holds and the normal cycles; late data is judged by
    entwine/targets.py, not here."""
    if r is None:
        return ["retention not measured"]
    fails = []
    if r.pre_held < r.hold or not r.pre_next_ok:
        fails.append(f"precharge held {r.pre_held * 1e6:g} of {r.hold * 1e6:g} us"
                     + ("" if r.pre_next_ok else ", next evaluation wrong"))
    if r.eval_held < r.hold:
        fails.append(f"evaluation held {r.eval_held * 1e6:g} of {r.hold * 1e6:g} us")
    if not r.eval_next_ok:
        fails.append("the cycle after the evaluation hold failed")
    if not r.recovery_ok:
        fails.append("a normal cycle of the retention run failed")
    return fails


def verdict(m: Margins) -> list[str]:
    """Why the cell fails at its corner ([] only when every measure of MEASURES was taken and met its
    limit): a measure that is missing (not run, or lost) is a failure, never a pass."""
    if m.error:
        return [m.error]
    fails = [f"{what} not measured" for what, got in (("pair walk", m.walk), ("minimum pulse", m.pulse),
                                                      ("noise margin", m.noise), ("retention", m.retention))
             if not got]
    if m.walk_fails:
        fails.append(f"pair walk at 1 ns: {len(m.walk_fails)} of {len(m.walk) - 1} pairs fail "
                     f"({', '.join(m.walk_fails[:3])}{' ...' if len(m.walk_fails) > 3 else ''})")
    if m.pulse is not None:
        if m.pulse.lo_ok:
            fails.append(f"a {PW_LO * 1e12:.0f} ps pulse passed: the bench is wrong")
        fails += pulse_fails(m.min_pulse) if m.min_pulse is not None else [
            f"does not resolve within {PW_HI * 1e9:g} ns"]
    if m.noise is not None and not m.walk_fails:   # else its sequence fails without any glitch
        fails += noise_fails(m.noise_margin, m.vdd)
    if m.retention is not None:
        fails += retention_fails(m.retention)
    return fails


# ----------------------------------------------------------------------------- report

def _ps(t):
    return "-" if t is None else f"{t * 1e12:.0f}"


def _us(t):
    return "-" if t is None else f"{t * 1e6:g}"


def late_text(r: Retention | None) -> str:
    """e.g. 'held 1 us; 3 us slow; 10 us flips' (each failing wait with how it failed)."""
    if r is None or r.late_held is None:
        return "n/a"
    held = f"held {_us(r.late_held)} us" if r.late_held else f"fails at {_us(min(r.late_status))} us"
    bad = [f"{_us(w)} us {st}" for w, st in sorted(r.late_status.items()) if st != "ok"]
    if not bad:
        return held + " (longest tested)"
    return "; ".join([held] + bad) if r.late_held else "; ".join(bad)


# The report's columns, named once: the writer below and the not-met list's reader (entwine/targets.py)
# both use these, so a renamed column cannot go unread.
CELL_COLUMN = "cell"
LATE_COLUMN = "late data (CLK high, rails low)"
VERDICT_COLUMN = "verdict"
COLUMNS = (CELL_COLUMN, "pair walk, 1 ns: slowest (ps)", "slowest pair", "min CLK-high (ps)", "slack of 1 ns",
           "noise margin (V)", "(VDD)", "precharge hold", "evaluation hold", LATE_COLUMN, VERDICT_COLUMN)


def table(results: list[Margins], corner: str) -> list[str]:
    rows = [m for m in results if m.corner == corner]
    c = spice.CORNERS[corner]
    out = [f"### {c.name} (VDD {c.vdd} V, {c.temp:g} C)", "",
           "| " + " | ".join(COLUMNS) + " |",
           "|---|---:|---|---:|---:|---:|---:|---|---|---|---|"]
    for m in rows:
        r = m.retention
        nm = m.noise_margin
        full = m.noise is not None and m.noise.hi_ok
        slack = f"{(1 - m.min_pulse / HALF):.0%}" if m.min_pulse else "-"
        walk = (f"FAIL {len(m.walk_fails)}/{len(m.walk) - 1}" if m.walk_fails else _ps(m.walk_delay)) if m.walk else "-"
        fails = verdict(m)
        out.append("| " + " | ".join([
            m.cell.split("__")[1], walk, m.slowest_pair or "-", _ps(m.min_pulse), slack,
            "n/a (fails at 1 ns)" if m.walk_fails else "-" if nm is None else (">= " if full else "") + f"{nm:.3f}",
            "-" if nm is None else (">= " if full else "") + f"{nm / m.vdd:.2f}",
            "-" if r is None else (f"no upset in {_us(r.hold)} us" if r.pre_held >= r.hold and r.pre_next_ok
                                   else f"held {_us(r.pre_held)} us" + ("" if r.pre_next_ok else ", next cycle fails")),
            "-" if r is None else (f"no upset in {_us(r.hold)} us" if r.eval_held >= r.hold else f"held {_us(r.eval_held)} us")
            + ("" if r is None or r.eval_next_ok else ", next cycle fails"),
            late_text(r), "pass" if not fails else "FAIL: " + "; ".join(fails)]) + " |")
    return out


def summary(results: list[Margins], corner: str) -> str:
    rows = [m for m in results if m.corner == corner and not m.error]
    if not rows:
        return f"- {corner}: no results"
    pw = max((m for m in rows if m.min_pulse), key=lambda m: m.min_pulse, default=None)
    nm = min((m for m in rows if m.noise_margin is not None), key=lambda m: m.noise_margin / m.vdd, default=None)
    late = [m for m in rows if m.retention and m.retention.late_held is not None]
    lt = min(late, key=lambda m: m.retention.late_held, default=None)
    parts = [f"- {spice.CORNERS[corner].name}:"]
    if pw:
        parts.append(f"longest minimum CLK-high {_ps(pw.min_pulse)} ps ({pw.cell.split('__')[1]});")
    if nm:
        parts.append(f"smallest noise margin {nm.noise_margin:.3f} V = {nm.noise_margin / nm.vdd:.2f} VDD "
                     f"({nm.cell.split('__')[1]});")
    if lt:
        parts.append(f"shortest late-data hold: {lt.cell.split('__')[1]} ({late_text(lt.retention)}).")
    return " ".join(parts)


def report(results: list[Margins], corners=CORNER_NAMES, inputs: str | None = None,
           late: list | None = None) -> str:
    """reports/margins.md; `inputs` is inputs_digest(...) of the run (recorded on its own line); `late`
    the late-arrival runs (entwine.checks.late_arrival), their section last. No run time, process count
    or load in it (the issue "CI that shows what is not yet met"): main() logs those to build/logs/margins.log."""
    bad = {(m.cell, m.corner): verdict(m) for m in results if verdict(m)}
    early = [m for m in results if m.corner == "ss" and m.retention and m.retention.late_held is not None
             and m.retention.late_held < 1e-6]
    lines = [
        '# Margins (the issue "Proofs special to SABL", part "Margin tests")', "",
        "Written by `python -m entwine.checks.margins` (entwine/checks/margins.py) on the extracted netlists "
        "with parasitics (build/spice/*.pex.spice), every clocked cell with dual-rail outputs (kinds sabl and "
        f"entry: {len({m.cell for m in results})} cells), at {', '.join(spice.CORNERS[k].name for k in corners)}.",
        "",
        *([digest.line(inputs), ""] if inputs else []),
        f"Result: {'every cell passes every limit' if not bad else f'{len(bad)} cell-corner(s) FAIL'}.", "",
        *[summary(results, k) for k in corners], "",
        "## Bench and criteria", "",
        "The logic check's bench: ideal PWL sources with 40 ps edges, 5 fF on Q and on Q_b, CLK low 1 ns then "
        "high in each slot; SABL rails both low in precharge, the rail of the value rising 60 ps after CLK starts "
        "rising and falling with CLK; the entry cell's D set in precharge. LOW = 0.2 VDD, HIGH = 0.8 VDD.", "",
        "- **Pair walk at 1 ns.** A de Bruijn walk of the truth table (every ordered pair of vectors once as "
        "neighbours, n^2 + 1 cycles) at the logic check's timing, one plain run. Per cycle: the delay from CLK's "
        "rise start to the 1 output reaching HIGH, and the pulse criterion below at the 1 ns width. The logic "
        "check walks the truth table in order; the walk shows that the evaluation time depends on the previous "
        "vector (what the DPDN's internal nodes keep). The table gives the slowest delay and its pair "
        "(previous->vector, input bits in pin order).",
        f"- **Minimum evaluation pulse (CLK-high time).** Width from the start of CLK's rise to the start of its "
        f"fall (equal edges: also the 50 %-to-50 % width). A width passes when, for every cycle, at the instant "
        f"CLK starts falling the output that should be 1 is >= HIGH and the other output stayed <= LOW from CLK "
        f"rise to that instant. The sequence: the whole pair walk, every cycle at the width under test with 1 ns "
        f"of precharge (later cycles move with the width). Bisection inside one ngspice "
        f"session over [slowest walk delay {NARROW[0] * 1e12:+.0f} ps, {NARROW[1] * 1e12:+.0f} ps], both ends "
        f"simulated, {NARROW_ITERS} halvings ({(NARROW[1] - NARROW[0]) / 2 ** NARROW_ITERS * 1e12:.1f} ps); if "
        f"the walk failed or an end was not as expected, over [{_ps(PW_LO)} ps, {PW_HI * 1e9:g} ns] with "
        f"{PW_ITERS} halvings instead. The table gives the passing end. It differs from the walk's slowest delay "
        "at 1 ns because the previous cycle's evaluation is as short as the one tested and leaves the DPDN's "
        "internal nodes differently.",
        f"- **Input noise during evaluation.** A triangular glitch, {GLITCH_WIDTH * 1e12:.0f} ps at the base, "
        f"on every inactive rail at once (SABL: the rail that stays low, all inputs together; entry: D pushed "
        f"towards the other level), peaking {GLITCH_PEAK * 1e12:.0f} ps after CLK starts rising, as the active "
        "rail starts to rise (the most damaging time among peaks at -40, 0, 30, 60, 100 and 200 ps on and2_1, "
        "and3_1, or3_1 and xor2_1 at tt). The sequence: every truth-table vector, then the walk's slowest pair; "
        "1 ns evaluation. A glitch passes when, for "
        "every cycle, the 1 output is >= HIGH when CLK starts falling and the 0 output stays <= LOW through the "
        f"whole evaluation (no output glitch beyond LOW either). Bisection of the amplitude over "
        f"[{NOISE_LIMIT:.1f} VDD (the limit), VDD], both ends simulated, {NOISE_ITERS} halvings "
        f"({(1 - NOISE_LIMIT) / 2 ** NOISE_ITERS:.2%} of VDD); '>= VDD' means even a full-swing glitch of this "
        "width flips nothing.",
        f"- **Retention (leakage).** One run per cell and corner, maximum step {HOLD_MAXSTEP * 1e9:g} ns; "
        f"ss_100C_1v60 is the corner that counts. The vectors are the walk's slowest with f = 1 and f = 0. "
        f"*Precharge hold*: CLK low {_us(HOLD)} us with the rails low; Q, Q_b <= LOW and SQ, SQB >= HIGH "
        "throughout (judged over 10 ns, 100 ns, 1 us, 10 us and the whole hold), then an evaluation must be "
        f"right. *Evaluation hold*: after the cell resolved, CLK high {_us(HOLD)} us with the rails held; the 1 "
        "output >= HIGH and the 0 output <= LOW throughout, and the next cycle right. Both are static in SABL "
        "(precharge pfets on; the resolved sense amplifier latched by its cross-coupled pair and the conducting "
        f"DPDN), so 'no upset in {_us(HOLD)} us' is the longest time tested, not a limit found. *Late data*: the "
        "one dynamic state: CLK high with every rail still low, SQ and SQB floating precharged. Waits of "
        f"{', '.join(_us(w) for w in LATE_WAITS)} us, each followed by the f = 1 and then (after 1 ns of "
        "precharge and the same wait) the f = 0 vector, 1 ns to evaluate; a wait holds when SQ/SQB stay >= HIGH "
        "and Q/Q_b <= LOW during it and both vectors then evaluate right. A failing wait is 'slow' (the 1 "
        "output short of HIGH when CLK falls, the 0 output low), 'flips' (the 0 output rose above LOW) or "
        "'droops' (SQ/SQB or Q/Q_b out of thresholds during the wait). The entry cell has no such state "
        "(D is static before CLK rises).", "",
        "Acceptance limits: every pair of the walk right at 1 ns (added after the first full run, which "
        "walked the truth table in order, when a pair walk by hand failed xor3_4 at ss); fixed before the first "
        "full run: minimum pulse <= "
        f"{1 - PW_SLACK:.0%} of the 1 ns evaluation phase ({PW_SLACK:.0%} slack); noise margin > "
        f"{NOISE_LIMIT:.1f} VDD (an inactive rail at LOW is a valid 0 by the library's own thresholds, so no glitch "
        f"up to it may flip a cell); precharge and evaluation hold the whole {_us(HOLD)} us, and the cycle after "
        "each is right. Late data is not part of this verdict: it is judged against the 1 us-at-ss target of "
        "entwine/targets.py, where each cell holding less than 1 us at ss is a row of the not-met list printed "
        f"by `make check` (in this run {len(early)} cell(s) hold less than 1 us at ss: "
        f"{', '.join(m.cell.split('__')[1] for m in early) or 'none'}). What it shows: with the data late the "
        "floating sense nodes droop, the cell evaluates slower and after some microseconds at ss resolves the "
        "wrong way ('flips'), so the clock must not be held high with data pending.",
        "",
    ]
    for k in corners:
        lines += table(results, k) + [""]
    late_ss = [m for m in results if m.corner == "ss" and m.retention and m.retention.late_failed]
    if late_ss:
        lines += ["### Late-data sense-node levels at ss (lowest of SQ/SQB over each wait, V)", "",
                  "| cell | " + " | ".join(f"{_us(w)} us" for w in LATE_WAITS) + " |",
                  "|---|" + "---:|" * len(LATE_WAITS)]
        for m in late_ss:
            lv = m.retention.levels
            lines.append(f"| {m.cell.split('__')[1]} | " + " | ".join(
                f"{lv[f'late {w * 1e6:g} us SQ/SQB min']:.3f}" if f"late {w * 1e6:g} us SQ/SQB min" in lv else "-"
                for w in LATE_WAITS) + " |")
        lines.append("")
    lines += ["One ngspice session per cell, corner and measure (the bisections loop inside ngspice: alterparam, "
              "reset, tran); the pulse bisection needed its full bracket (a second session) for "
              + (", ".join(f"{m.cell.split('__')[1]} at {m.corner}" for m in results if m.pulse_runs) or "no cell")
              + ".", ""]
    if bad:
        lines += ["## Failures", ""] + [f"- {c.split('__')[1]} at {k}: {'; '.join(f)}" for (c, k), f in bad.items()] + [""]
    if late is not None:
        entry = sorted({m.cell for m in results} - {c.name for c in late_arrival.subjects()})
        lines += late_arrival.section(late, entry)
    return "\n".join(lines)


def log_times(results: list[Margins], seconds: float, jobs: int, cpu_seconds: float, root: Path) -> None:
    """The run times, kept out of the report: printed and appended to <root>/logs/margins.log."""
    per = {w: sum(m.seconds.get(w, 0.0) for m in results) for w in MEASURES}
    runlog.note("margins", f"wall {seconds:.0f} s with {jobs} parallel ngspice processes ({cores.allowed()} cores allowed, "
                f"load average {os.getloadavg()[0]:.1f} at the end); ngspice CPU time {cpu_seconds:.0f} s in all "
                f"(about {cpu_seconds / 2 / 60:.0f} min on 2 free cores, {cpu_seconds / 8 / 60:.1f} min on 8); "
                "per measure, the sum of each run's wall time: " + ", ".join(f"{w} {per[w]:.0f} s" for w in MEASURES),
                root)


# the modules whose code shapes the decks or the figures: the benches, bisections and judging
# (margins, pulse_bench with its thresholds and timing, late_arrival, logic's bench), deck helpers and
# model includes (spice), the cells, their pins and truth tables (catalogue, expr)
CODE = ("checks/margins.py", "pulse_bench.py", "checks/late_arrival.py", "checks/device_limits.py",
        "checks/logic.py", "spice.py",
        "catalogue.py", "expr.py")


def inputs_digest(root: Path, names: list[str] | None = None, corners=CORNER_NAMES) -> str:
    """24 hex characters over what a margins run of `names` (default: every subject) at `corners`
    reads and what shapes its figures: each subject cell's extracted netlist (root/spice/<cell>.pex.spice),
    the kit files each corner's decks include (spice.model_lines: lod and the FET model files), the
    source of the modules in CODE, and the corners measured (the late-arrival corners too)."""
    chosen = [c.name for c in subjects() if names is None or c.name in names]
    files = digest.netlists(root, chosen)
    every = dict.fromkeys([*corners, *late_arrival.CORNER_NAMES])
    models = [p for k in every for p in digest.included(spice.model_lines(spice.CORNERS[k]))]
    files |= digest.kit_files(models, tech.pdk_root())
    files |= digest.sources(*CODE)
    return digest.of(files, {"corners": tuple(corners), "late arrival corners": late_arrival.CORNER_NAMES})


REPORT = "reports/margins.md"


def report_path_for(names: list[str] | None, report_path: str | None = None) -> str:
    """Where a run's report goes: the committed reports/margins.md for every subject, build/margins.md
    for a subset (the issue "The not-met list tells the whole truth": a subset never rewrites a tracked report)."""
    if report_path:
        return report_path
    return REPORT if names is None else "build/margins.md"


def main(report_path: str | None = None, root: Path | None = None, jobs: int | None = None,
         names: list[str] | None = None, corners=CORNER_NAMES) -> int:
    """Measure every cell at tt and ss, write the report; 0 if every cell passes every limit."""
    from .. import flow
    root = root or flow.BUILD
    report_path = report_path_for(names, report_path)
    jobs = cores.jobs(jobs, 2 * len(subjects()))
    missing = [c.name for c in subjects() if (names is None or c.name in names) and not netlist_of(root, c).exists()]
    if missing:
        print(f"margins: no extracted netlist for {', '.join(missing)} under {root}/spice: run `make` first",
              file=sys.stderr)
        return 2
    import resource
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, seconds = run_all(root, names, corners, jobs)
    late, late_seconds = late_arrival.run_all(root, names, jobs=jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = report(results, corners, inputs_digest(root, names, corners), late)
    print(text)
    log_times(results, seconds, jobs, cpu, root)
    runlog.note("margins", f"late arrival: wall {late_seconds:.0f} s for {len(late)} runs on {jobs} workers; "
                f"the sum of each run's wall time {sum(r.seconds for r in late):.0f} s", root)
    path = Path(report_path)
    path = path if path.is_absolute() else flow.ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return 0 if not any(verdict(m) for m in results) else 1


if __name__ == "__main__":
    from .. import cli
    ap = cli.Parser(prog="entwine", description=__doc__.splitlines()[0])
    ap.add_argument("report", nargs="?", default=None, help=f"default {REPORT} (build/margins.md for --cells)")
    ap.add_argument("--jobs", type=cli.worker_count, default=None)
    ap.add_argument("--cells", nargs="*", default=None, help="cell names (default: every sabl and entry cell)")
    args = ap.parse_args()

    def run() -> int:
        tech.pdk_root()   # a wrong kit: one line, before anything is measured or written
        names = [catalogue.cell(n).name for n in args.cells] if args.cells else None
        from .. import flow
        cli.require_writable(flow.BUILD)
        return main(args.report, jobs=args.jobs, names=names)
    sys.exit(cli.guarded(run))
