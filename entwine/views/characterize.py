"""Liberty characterization of every catalogue cell from our own ngspice runs on the extracted netlist
(with parasitics). Returns plain data (charbench.CellChar: ns, pF, pJ, nW); entwine.views.liberty
writes the text. This module times the clocked cells (SABL gates and the entry cell) and hands the
static ones (exit, clock buffer) to char_static; characterize_library runs cells in parallel.

How a clocked cell is driven (as entwine.checks.logic): CLK low precharges both outputs low; CLK
high evaluates and exactly one of Q / Q_b rises. Dual rails are low in precharge and the rail of
each input's value rises either before CLK rises (CLK launches the output) or after it (domino: the
rail launches it). The entry cell's static D is set during precharge and held.

Four ngspice processes per cell and corner, each one `.control` loop that `alter`s the loads and the
PWL sources between transients (no `reset`, which would re-read the models at every point):
1. probe: every vector and every (data rail, sensitizing vector) at the nominal slew, lightest and
   largest load: picks the slowest vector of each arc and how long outputs take to settle;
2. grid: one transient per (slew, load) point of hd's 7 x 7 grid, holding one cycle per CLK arc
   (CLK rise -> output rise, CLK fall -> output fall, supply energy, CLK charge) and one per data
   arc (a rail rising after CLK: delay, transition, the rail's charge);
3. setup: per data input and edge, sweeps of its arrival against CLK rise on hd's 3 x 3 constraint
   grid, centred on an estimate from the grid tables and re-centred until the limit is bracketed;
4. leakage: one operating point with a DUT per state (precharge, each evaluated vector).
"""
from __future__ import annotations

import concurrent.futures
import dataclasses
import hashlib
import time
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, cores, spice
from ..catalogue import Cell
from . import charbench as cb
from .charbench import CHAR_DIR, SPICE_DIR, Arc, CellChar, CharError, LeakState, Power, Setup, ramp

EARLY_LEAD = 0.3e-9                # early inputs settle this long before CLK starts to rise
PRECHARGE_MIN = 1.5e-9             # CLK low at least this long (a shorter one mis-evaluated mux2_4 at ss: eade3f7)
# Domino data starts as soon as CLK is fully high: the earliest a rail can come (one entry cell's
# CLK->Q after CLK), when a cell that precharges W (the issue "Cells right whenever their inputs arrive") still
# has its foot discharging W.
# (0.2 ns after CLK before c6abe0c; what the timing sweep's chain showed missing came from the other
# inputs arriving with the measured one, as that commit records: Cycle.together.)
DATA_AFTER_CLK = 0.0
DEGRADE = 0.10                     # setup: CLK -> output may grow by 10 % over its early-data value
WRONG_MAX = 0.2                    # setup: the other output must stay below 0.2 VDD
SETUP_POINTS = 5                   # offsets per setup sweep
SETUP_ROUNDS = 3                   # re-centred sweeps before a setup is reported unbracketed
SETUP_LOAD_INDEX = 3               # hd index_2[3]: a typical load for the setup sweeps
GAP = cb.GAP


# --- the cell's logic ------------------------------------------------------------------------------

def rising_output(cell: Cell, env: dict) -> str:
    return "Q" if cb.function_of(cell)[cb.env_key(env)] else "Q_b"


def other_output(out: str) -> str:
    return "Q_b" if out == "Q" else "Q"


def sensitizing(cell: Cell, env: dict, var: str) -> bool:
    f = cb.function_of(cell)
    return f[cb.env_key(env)] != f[cb.env_key({**env, var: 1 - env[var]})]


def data_arc_vectors(cell: Cell) -> list[tuple[str, dict]]:
    """(rail, vector) pairs where the rail is on and its input decides the output: the rail that
    arrives last then launches the output that rises. None for a static input (entry's D must be
    set before CLK rises)."""
    if not cell.dual_rail_in:
        return []
    out = []
    for env, _ in cell.truth_table():
        for var in cell.inputs:
            if sensitizing(cell, env, var):
                out.append((var if env[var] else f"{var}_b", env))
    return sorted(out, key=lambda pair: cell.data_pins.index(pair[0]))


# --- stimulus: cycles and their timeline -----------------------------------------------------------

@dataclass(frozen=True)
class Cycle:
    """One precharge + evaluate period. `late` moves to its level for `env` after CLK rises (setup
    None) or with its 50 % point `setup` seconds before CLK's 50 % point; every other input takes
    its level before CLK rises, or, with `together` (a data arc only), with the late one."""
    env: tuple                  # env_key of the input vector
    clk_slew: float             # s, 20-80 %
    late: str | None = None
    late_slew: float = 0.0
    setup: float | None = None
    together: bool = False      # the other inputs arrive with the late one, as from the entry cells
                                # of one clock (the issue "Cells right whenever their inputs arrive": with its
                                # DPDN nodes precharged and2_1's
                                # output in the timing sweep's chain came later than its arc with the
                                # others early; commit c6abe0c)


@dataclass(frozen=True)
class Marks:
    start: float          # CLK starts to fall (precharge)
    early: float          # early inputs start to move
    clk_rise: float       # CLK starts to rise (evaluate)
    late: float | None    # the late input starts to move
    end: float            # next cycle's start
    moves: tuple = ()     # (pin, start, ramp, edge) of the inputs moved at `early`
    next_rise: float = 0.0  # the following precharge ends (next CLK rise, or the run's end)


def timeline(cell: Cell, cycles: list[Cycle], vdd: float, settle: float, nominal: float):
    """PWL points of CLK and every input, each cycle's Marks, and the stop time."""
    clk = [(0.0, 0.0)]
    pins = {p: [(0.0, 0.0)] for p in cell.data_pins}
    level = {p: 0 for p in cell.data_pins}
    rn = ramp(nominal)

    def move(p, t0, r, v):
        if level[p] != v:
            pins[p].extend([(t0, level[p] * vdd), (t0 + r, v * vdd)])
            level[p] = v
            return True
        return False

    marks, t = [], 0.0
    for k, cyc in enumerate(cycles):
        rc = ramp(cyc.clk_slew)
        if k:
            clk += [(t, vdd), (t + rc, 0.0)]
        fall = t + rc + GAP
        target = set(cb.rails_on(cell, dict(cyc.env)))
        for p in cell.data_pins:
            if cell.dual_rail_in:      # the driving gates precharge after CLK falls
                move(p, fall, rn, 0)
            elif p == cyc.late:        # a static input's measured edge starts from the other level
                move(p, fall, rn, int(p not in target))
        free = fall + rn + GAP         # inputs may move from here on
        # precharge with the rails low first (as behind a SABL driver), the early inputs last
        clk_rise = max(t + PRECHARGE_MIN, t + rc + settle, free + rn + EARLY_LEAD)
        late, rl = None, ramp(cyc.late_slew)
        if cyc.late and cyc.setup is not None:
            late = clk_rise + rc / 2 - cyc.setup - rl / 2
            if late < free:   # very early data: push CLK back instead
                clk_rise += free - late
                late = free
        elif cyc.late:
            late = clk_rise + rc + DATA_AFTER_CLK
        early = clk_rise - EARLY_LEAD - rn
        t0, r0 = (late, rl) if cyc.together and late is not None and cyc.setup is None else (early, rn)
        moves = tuple((p, t0, r0, "rise" if p in target else "fall") for p in cell.data_pins
                      if p != cyc.late and move(p, t0, r0, int(p in target)))
        stop = clk_rise + rc
        if cyc.late:
            move(cyc.late, late, rl, int(cyc.late in target))
            stop = max(stop, late + rl)
        clk += [(clk_rise, 0.0), (clk_rise + rc, vdd)]
        end = stop + settle
        marks.append(Marks(t, early, clk_rise, late, end, moves))
        t = end
    rc = ramp(cycles[-1].clk_slew)
    clk += [(t, vdd), (t + rc, 0.0)]
    if cell.dual_rail_in:
        for p in cell.data_pins:
            move(p, t + rc + GAP, rn, 0)
    tstop = t + rc + settle
    marks = [dataclasses.replace(m, next_rise=(marks[k + 1].clk_rise if k + 1 < len(marks) else tstop))
             for k, m in enumerate(marks)]
    return {"CLK": clk, **pins}, marks, tstop


# --- measurements ------------------------------------------------------------------------------------

def clk_cycle_meas(tag: str, out: str, m: Marks, vdd: float) -> list[str]:
    """CLK rise -> out rise (`cr`, `tr`), CLK fall -> out fall (`cf`, `tf`), the supply energy of
    the evaluation (`e`) and of the following precharge (`p`), and the settled levels."""
    eps = GAP / 2
    rise = cb.edge_meas(tag + "r", "CLK", "rise", out, "rise", m.clk_rise, vdd)
    fall = cb.edge_meas(tag + "f", "CLK", "fall", out, "fall", m.end, vdd)
    return [*rise, *fall, *cb.supply_energy_meas(tag + "e", m.clk_rise, m.end),
            *cb.supply_energy_meas(tag + "p", m.end, m.next_rise),
            f"meas tran {tag}vh find v({out}) at={m.end - eps:.6g}",
            f"meas tran {tag}vo find v({other_output(out)}) at={m.end - eps:.6g}",
            f"meas tran {tag}vl find v({out}) at={m.next_rise:.6g}"]


def clk_charge_meas(tag: str, m: Marks, rc: float) -> list[str]:
    """Charge drawn from CLK over its rise and returned over its fall."""
    return [f"meas tran {tag}qcr integ i(VCLK) from={m.clk_rise:.6g} to={m.clk_rise + rc:.6g}",
            f"meas tran {tag}qcf integ i(VCLK) from={m.end:.6g} to={m.end + rc:.6g}"]


def input_charge_meas(tag: str, m: Marks) -> list[str]:
    """Charge into each input moved before CLK (a static input's rise and fall)."""
    return [f"meas tran {tag}q{p.lower()}{e[0]} integ i(V{p}) from={t0:.6g} to={t0 + r:.6g}" for p, t0, r, e in m.moves]


def rail_charge_meas(tag: str, rail: str, m: Marks, rl: float) -> list[str]:
    """Charge drawn by a data rail rising in evaluation (the domino case, where its DPDN gate sees
    a discharging channel: larger than in precharge, when source and drain sit high)."""
    return [f"meas tran {tag}ql integ i(V{rail}) from={m.late:.6g} to={m.late + rl:.6g}"]


def data_cycle_meas(tag: str, late: str, out: str, m: Marks, vdd: float) -> list[str]:
    eps = GAP / 2
    return [*cb.edge_meas(tag + "l", late, "rise", out, "rise", m.late, vdd),
            f"meas tran {tag}vh find v({out}) at={m.end - eps:.6g}",
            f"meas tran {tag}vo find v({other_output(out)}) at={m.end - eps:.6g}"]


def setup_cycle_meas(tag: str, out: str, m: Marks, vdd: float) -> list[str]:
    """CLK rise -> out rise and the other output's peak, both from CLK's rise: neither output can
    rise in precharge, when the previous cycle's output may still be falling."""
    h, eps = cb.DELAY_AT * vdd, GAP / 2
    return [
        f"meas tran {tag}sd trig v(CLK) val={h} rise=1 td={m.clk_rise - eps:.6g} targ v({out}) val={h} rise=1 td={m.clk_rise:.6g}",
        f"meas tran {tag}wm max v({other_output(out)}) from={m.clk_rise:.6g} to={m.end:.6g}",
        f"meas tran {tag}vh find v({out}) at={m.end - eps:.6g}",
    ]


# --- stage 1: probe ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    clk_vectors: dict        # out -> env_key of the slowest CLK-launched vector to it
    data_vectors: dict       # (rail, out) -> (env_key, together) of its slowest data arc
    settle_light: float      # s: output settle time to allow at the lightest load ...
    settle_heavy: float      # ... and at the largest


def all_cycles(cell: Cell, slew: float, nominal: float) -> tuple[list[Cycle], list[Cycle]]:
    """Every vector launched by CLK; every data arc's vector with the other inputs early and, where
    there are others, arriving with it (the probe keeps the slower)."""
    clk = [Cycle(cb.env_key(env), slew) for env, _ in cell.truth_table()]
    ways = (False, True) if len(cell.data_pins) > 2 else (False,)
    data = [Cycle(cb.env_key(env), nominal, late=rail, late_slew=slew, together=w)
            for rail, env in data_arc_vectors(cell) for w in ways]
    return clk, data


def probe_deck(cell: Cell, netlist: Path, corner: spice.Corner, nominal: float, loads: list) -> str:
    """Every vector at the nominal slew, at the lightest and at the largest load."""
    clk, data = all_cycles(cell, nominal, nominal)
    head, ctrl = None, []
    for j in (0, len(loads) - 1):
        sources, marks, tstop = timeline(cell, clk + data, corner.vdd, cb.SETTLE_BASE + cb.PROBE_SETTLE, nominal)
        head = head or cb.deck_head(cell, netlist, corner, sources, loads[j])
        meas = []
        for k, (cyc, m) in enumerate(zip(clk + data, marks)):
            out = rising_output(cell, dict(cyc.env))
            meas += (clk_cycle_meas(f"j{j}c{k}", out, m, corner.vdd) if cyc.late is None
                     else data_cycle_meas(f"j{j}c{k}", cyc.late, out, m, corner.vdd))
        ctrl += cb.run_point(cell, sources, loads[j], tstop, meas)
    return cb.deck_text(head, ctrl)


def probe_results(cell: Cell, meas: dict, nominal: float, loads: list) -> Probe:
    """Slowest vectors (at the lightest load) and settle times: per load, the longest delay plus
    SETTLE_TRANSITIONS 20-80 % transitions of any edge (a first-order edge is within 10 % of the
    rail 1.6 transitions after its 50 % point: 2.5 is margin)."""
    clk, data = all_cycles(cell, nominal, nominal)
    light, heavy = 0, len(loads) - 1
    slow_clk, slow_data, settle = {}, {}, {light: 0.0, heavy: 0.0}
    for k, cyc in enumerate(clk + data):
        out, what = rising_output(cell, dict(cyc.env)), f"{cell.name} probe cycle {k}"
        edges = ("r", "f") if cyc.late is None else ("l",)
        for j in (light, heavy):
            for x in edges:
                d, t = cb.need(meas, f"j{j}c{k}{x}d", what), cb.need(meas, f"j{j}c{k}{x}t", what)
                settle[j] = max(settle[j], d + cb.SETTLE_TRANSITIONS * t)
        d = cb.need(meas, f"j{light}c{k}{edges[0]}d", what)
        key, slow = (out, slow_clk) if cyc.late is None else ((cyc.late, out), slow_data)
        if key not in slow or d > slow[key][0]:
            slow[key] = (d, cyc.env if cyc.late is None else (cyc.env, cyc.together))
    return Probe({o: e for o, (_, e) in slow_clk.items()}, {k: e for k, (_, e) in slow_data.items()},
                 settle[light], settle[heavy])


# --- stage 2: the slew x load grid -------------------------------------------------------------------

def grid_cycles(cell: Cell, probe: Probe, slew: float, nominal: float) -> list[Cycle]:
    """The slowest CLK-launched vector per output, then the slowest vector of each data arc."""
    clk = [Cycle(probe.clk_vectors[o], slew) for o in ("Q", "Q_b")]
    data = [Cycle(env, nominal, late=rail, late_slew=slew, together=together)
            for (rail, _), (env, together) in sorted(probe.data_vectors.items(),
                                                     key=lambda kv: (cell.data_pins.index(kv[0][0]), kv[0][1]))]
    return clk + data


def grid_settle(probe: Probe, load: float, max_load: float) -> float:
    """Settle time per phase at `load`: linear between the probe's two loads, at least SETTLE_BASE."""
    return max(cb.SETTLE_BASE, probe.settle_light + (probe.settle_heavy - probe.settle_light) * load / max_load)


def grid_deck(cell: Cell, netlist: Path, corner: spice.Corner, probe: Probe, slews: list, loads: list) -> str:
    """slews in s, loads in F. Point (i, j) names its measurements p{i}_{j}c{k}..."""
    vdd, nominal = corner.vdd, slews[cb.NOMINAL_SLEW_INDEX]
    head, ctrl = None, []
    for i, s in enumerate(slews):
        cycles = grid_cycles(cell, probe, s, nominal)
        for j, c in enumerate(loads):
            sources, marks, tstop = timeline(cell, cycles, vdd, grid_settle(probe, c, loads[-1]), nominal)
            head = head or cb.deck_head(cell, netlist, corner, sources, c)
            meas = []
            for k, (cyc, m) in enumerate(zip(cycles, marks)):
                tag = f"p{i}_{j}c{k}"
                out = rising_output(cell, dict(cyc.env))
                if cyc.late is None:
                    meas += clk_cycle_meas(tag, out, m, vdd)
                    if (i, j) == cb.CAP_POINT:
                        meas += clk_charge_meas(tag, m, ramp(s)) + input_charge_meas(tag, m)
                else:
                    meas += data_cycle_meas(tag, cyc.late, out, m, vdd)
                    if (i, j) == cb.CAP_POINT:
                        meas += rail_charge_meas(tag, cyc.late, m, ramp(s))
            ctrl += cb.run_point(cell, sources, c, tstop, meas)
    return cb.deck_text(head, ctrl)


def grid_results(cell: Cell, probe: Probe, meas: dict, vdd: float, slews: list, loads: list):
    """Arcs, internal energies, pin capacitances, limits and problems from the grid's measurements.

    A cycle whose output did not evaluate right (the wrong output rose, or none settled) has no
    delay. That is a limit of the cell, not of the bench (a cell whose last rail rises slowly after
    CLK can resolve the wrong way; the Liberty's `/* limit */` notes name each such input): the arc's
    tables stop at the slew row before, and the Liberty writer lowers the input's max_transition to
    match."""
    nominal = slews[cb.NOMINAL_SLEW_INDEX]
    table = lambda: cb.empty_table(slews, loads)   # noqa: E731
    tables: dict = {}
    energy = {(o, e): table() for o in ("Q", "Q_b") for e in ("rise", "fall")}
    failed: dict = {}   # arc key -> {slew row: reason}
    caps, problems = {}, []
    ci, cj = cb.CAP_POINT
    _, cap_marks, _ = timeline(cell, grid_cycles(cell, probe, slews[ci], nominal), vdd,
                               grid_settle(probe, loads[cj], loads[-1]), nominal)
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            for k, cyc in enumerate(grid_cycles(cell, probe, s, nominal)):
                tag, env = f"p{i}_{j}c{k}", dict(cyc.env)
                out, what = rising_output(cell, env), f"{cell.name} point ({i},{j}) cycle {k}"
                vec = " ".join(f"{a}={b}" for a, b in env.items())
                wrong = cb.settled_problems(meas, tag, f"{vec}, {c * 1e12:.3g} pF", vdd)
                if cyc.late is None:
                    keys = [("CLK", out, "rising_edge", "rise", "r"), ("CLK", out, "falling_edge", "fall", "f")]
                else:
                    keys = [(cyc.late, out, "combinational_rise", "rise", "l")]
                for *key, x in keys:
                    dl, tr = tables.setdefault(tuple(key), (table(), table()))
                    got = meas.get(tag + x + "d"), meas.get(tag + x + "t")
                    if wrong or None in got:
                        failed.setdefault(tuple(key), {}).setdefault(i, (wrong or [f"{vec}: no {x} edge"])[0])
                    else:
                        dl[i][j], tr[i][j] = got
                if wrong:
                    continue
                if cyc.late is None:
                    # the load's C V^2 is the tool's switching energy, not internal energy
                    energy[(out, "rise")][i][j] = cb.supply_energy(meas, tag + "e", vdd, what) - c * vdd * vdd
                    energy[(out, "fall")][i][j] = cb.supply_energy(meas, tag + "p", vdd, what)
                if (i, j) == cb.CAP_POINT and cyc.late is None:
                    caps.setdefault(("CLK", "rise"), []).append(-cb.need(meas, tag + "qcr", what) / vdd)
                    caps.setdefault(("CLK", "fall"), []).append(cb.need(meas, tag + "qcf", what) / vdd)
                    for p, _, _, e in cap_marks[k].moves:
                        q = cb.need(meas, f"{tag}q{p.lower()}{e[0]}", what)
                        caps.setdefault((p, e), []).append((-q if e == "rise" else q) / vdd)
                elif (i, j) == cb.CAP_POINT:
                    caps.setdefault((cyc.late, "rise"), []).append(-cb.need(meas, tag + "ql", what) / vdd)

    def order(key):
        rel, pin, kind, _ = key
        return (rel != "CLK", rel == "CLK" or cell.data_pins.index(rel), pin, kind)
    arcs, limits = [], []
    rows_of = {}
    for key, (dl, tr) in sorted(tables.items(), key=lambda kv: order(kv[0])):
        rows = min(failed.get(key, {len(slews): ""}))
        rel, pin, kind, edge = key
        if rows == 0:
            problems.append(f"{rel} -> {pin} ({kind}) fails at the fastest slew: {failed[key][0]}")
            continue
        if rows < len(slews):
            limits.append(f"{rel} -> {pin} {kind}: tables stop at {slews[rows - 1] * 1e9:.4g} ns "
                          f"(at {slews[rows] * 1e9:.4g} ns: {failed[key][rows]})")
        rows_of[key] = rows
        arcs.append(Arc(rel, pin, kind, edge, cb.ns_table(dl[:rows]), cb.ns_table(tr[:rows]),
                        "positive_unate" if kind.startswith("comb") else ""))
    pin_caps: dict = {}
    for (p, e), vals in sorted(caps.items()):
        pin_caps.setdefault(p, {})[e] = round(max(vals) * 1e12, 7)
    power = []
    for o in ("Q", "Q_b"):   # indexed by the CLK slew: as far as that output's CLK arcs go
        clk_rows = [r for (rel, pin, _, _), r in rows_of.items() if rel == "CLK" and pin == o]
        if not clk_rows:   # no table to index the energy by: a missing power table is a problem, not a 0
            problems.append(f"{o}: no CLK arc measured, so no internal power table")
            continue
        rows = min(clk_rows)
        if rows:
            power.append(Power(o, "CLK", cb.pj_table(energy[(o, "rise")][:rows]), cb.pj_table(energy[(o, "fall")][:rows])))
    return arcs, power, pin_caps, limits, problems


# --- stage 3: setup sweeps ---------------------------------------------------------------------------

def setup_targets(cell: Cell, probe: Probe, arcs: list) -> list[tuple[str, str, dict, str]]:
    """(input, its edge, vector, rising output) to sweep. A rail: its slower data arc's vector. A
    static input: both edges (it settles either way before CLK rises)."""
    if not cell.dual_rail_in:
        out = []
        for p in cell.data_pins:
            for edge, val in (("rise", 1), ("fall", 0)):
                env = next(env for env, _ in cell.truth_table() if env[p] == val)
                out.append((p, edge, env, rising_output(cell, env)))
        return out
    out = []
    for rail in cell.data_pins:
        mine = [a for a in arcs if a.kind == "combinational_rise" and a.related == rail]
        if not mine:   # every arc of the rail failed: already a problem
            continue
        slow = max(mine, key=lambda a: a.delay[cb.NOMINAL_SLEW_INDEX][0])
        env = dict(probe.data_vectors[(rail, slow.pin)][0])
        out.append((rail, "rise", env, slow.pin))
    return out


def setup_estimate(arcs: list, rail: str, out: str, slews: list, loads: list, cs: float, ds: float,
                   load: float) -> float:
    """Centre of the first sweep (s): where the data path alone would make CLK -> out DEGRADE
    slower, from the grid tables, plus a quarter of the data ramp (a rail still rising when CLK
    rises is slower than the table's data arc, which starts with CLK high) and a 25th of the CLK
    ramp (both fitted to and2_1's full sweeps at tt). Without a data arc (a static input): half
    its ramp before CLK."""
    table = {(a.related, a.pin, a.kind): a.delay for a in arcs}
    if (rail, out, "combinational_rise") not in table:
        return ramp(ds) / 2
    clk_t, data_t = table[("CLK", out, "rising_edge")], table[(rail, out, "combinational_rise")]
    d_clk = cb.bilinear(slews[:len(clk_t)], loads, clk_t, cs, load) * 1e-9
    d_data = cb.bilinear(slews[:len(data_t)], loads, data_t, ds, load) * 1e-9
    return -((1 + DEGRADE) * d_clk - d_data) + ramp(ds) / 4 + ramp(cs) / 25


def setup_offsets(centre: float, width: float) -> list[float]:
    step = 2 * width / (SETUP_POINTS - 1)
    return [centre + width - k * step for k in range(SETUP_POINTS)]   # earliest data first


def setup_from_sweep(ref: float | None, offsets: list, delays: list, wrong: list, vdd: float):
    """Walk from the earliest data to the first offset that fails. Returns (setup, why, bracket):
    when the delay limit fails, the setup interpolated linearly between the last pass and that
    offset; when the result itself fails (the other output rises, or none does), the last pass
    and bracket = (last pass, first fail) for a finer sweep; why says what was not bracketed."""
    if ref is None:
        return None, "no reference delay", None
    limit = (1 + DEGRADE) * ref
    last = None
    for o, d, w in zip(offsets, delays, wrong):
        ok_wrong = w is not None and w < WRONG_MAX * vdd
        if d is not None and d <= limit and ok_wrong:
            last = (o, d)
            continue
        if last is None:
            return None, "earliest offset already fails", None
        if d is not None and ok_wrong and d > last[1]:
            o0, d0 = last
            return o0 + (o - o0) * (limit - d0) / (d - d0), "", None
        return last[0], "", (last[0], o)
    return (last[0] if last else None), "latest offset still passes", None


@dataclass(frozen=True)
class Sweep:
    pin: str
    env: tuple
    out: str
    clk_slew: float       # s
    data_slew: float      # s
    offsets: tuple        # setups tried (s), earliest data first


def setup_deck(cell: Cell, netlist: Path, corner: spice.Corner, sweeps: list, load: float, settle: float,
               nominal: float) -> tuple[str, list]:
    """One transient per (CLK slew, data slew), holding those sweeps' cycles. Returns the deck and
    the measurement tags of each sweep's cycles."""
    vdd = corner.vdd
    head, ctrl = None, []
    groups: dict = {}
    for n, sw in enumerate(sweeps):
        groups.setdefault((sw.clk_slew, sw.data_slew), []).append(n)
    tags = [[] for _ in sweeps]
    for (cs, ds), members in sorted(groups.items()):
        cycles, owners = [], []
        for n in members:
            sw = sweeps[n]
            for k, o in enumerate(sw.offsets):
                cycles.append(Cycle(sw.env, cs, late=sw.pin, late_slew=ds, setup=o))
                owners.append((n, k))
        sources, marks, tstop = timeline(cell, cycles, vdd, settle, nominal)
        head = head or cb.deck_head(cell, netlist, corner, sources, load)
        meas = []
        for (n, k), m in zip(owners, marks):
            tag = f"s{n}k{k}"
            meas += setup_cycle_meas(tag, sweeps[n].out, m, vdd)
            tags[n].append(tag)
        ctrl += cb.run_point(cell, sources, load, tstop, meas)
    return cb.deck_text(head, ctrl), tags


def reference_setup(cs: float, ds: float) -> float:
    """A setup early enough that CLK -> output is undegraded: the reference delay."""
    return 1e-9 + ramp(cs) + ramp(ds)


def measure_setups(cell: Cell, netlist: Path, corner: spice.Corner, probe: Probe, arcs: list, slews: list,
                   loads: list, workdir: Path) -> list[Setup]:
    """Setup tables per data input and edge, from sweeps re-centred until bracketed. The reference
    (early-data) delay depends on the input, edge and CLK slew only, so it is measured once per
    triple, in the sweep with the fastest data slew."""
    vdd = corner.vdd
    cidx = cb.hd_constraint_index(corner)
    load = loads[SETUP_LOAD_INDEX] * 1e-12   # the constraint is about the sense amplifier, hardly the load
    targets = {(p, e): (env, out) for p, e, env, out in setup_targets(cell, probe, arcs)}
    nominal = slews[cb.NOMINAL_SLEW_INDEX] * 1e-9
    s_si, l_si = [s * 1e-9 for s in slews], [c * 1e-12 for c in loads]
    windows = {}
    for (p, e), (env, out) in targets.items():
        for a, cs in enumerate(cidx):
            for b, ds in enumerate(cidx):
                centre = setup_estimate(arcs, p, out, s_si, l_si, cs * 1e-9, ds * 1e-9, load)
                windows[(p, e, a, b)] = (centre, 0.05e-9 + 0.08 * (ramp(cs * 1e-9) + ramp(ds * 1e-9)))
    found, notes, refs = {}, {}, {}
    settle = grid_settle(probe, load, l_si[-1])
    for rnd in range(SETUP_ROUNDS):
        keys = sorted(windows, key=lambda k: (cell.data_pins.index(k[0]), k[1], k[2], k[3]))
        sweeps = []
        for p, e, a, b in keys:
            centre, width = windows[(p, e, a, b)]
            cs, ds = cidx[a] * 1e-9, cidx[b] * 1e-9
            ref = [reference_setup(cs, ds)] if (p, e, a) not in refs and b == 0 else []
            env, out = targets[(p, e)]
            sweeps.append(Sweep(p, cb.env_key(env), out, cs, ds, tuple(ref + setup_offsets(centre, width))))
        text, tags = setup_deck(cell, netlist, corner, sweeps, load, settle, nominal)
        meas = cb.run_deck(text, workdir, f"{cell.name}.setup{rnd}.{corner.models}")
        results = {}
        for key, sw, tg in zip(keys, sweeps, tags):
            delays, wrong = [meas.get(f"{t}sd") for t in tg], [meas.get(f"{t}wm") for t in tg]
            if len(sw.offsets) > SETUP_POINTS:   # this sweep carried the reference
                refs[key[:3]] = delays[0]
                delays, wrong = delays[1:], wrong[1:]
            results[key] = (sw.offsets[-SETUP_POINTS:], delays, wrong)
        next_windows = {}
        for key, (offs, delays, wrong) in results.items():
            value, why, bracket = setup_from_sweep(refs.get(key[:3]), offs, delays, wrong, vdd)
            centre, width = windows[key]
            if not why:
                found[key] = value
                if bracket and rnd + 1 < SETUP_ROUNDS:   # a functional failure: look closer
                    next_windows[key] = ((bracket[0] + bracket[1]) / 2, (bracket[0] - bracket[1]) / 2)
            elif rnd + 1 < SETUP_ROUNDS and why != "no reference delay":
                # move the window past the side that did not bracket, and widen it
                next_windows[key] = (centre + width * 1.5 * (1 if why.startswith("earliest") else -1), width * 2)
            else:
                found[key] = value if value is not None else offs[0]
                notes[key] = f"{why} (window {offs[0] * 1e9:.3f}..{offs[-1] * 1e9:.3f} ns): bound reported"
        windows = next_windows
        if not windows:
            break
    setups = []
    for (p, e), (env, _) in sorted(targets.items(), key=lambda kv: (cell.data_pins.index(kv[0][0]), kv[0][1])):
        vals = [[round(found[(p, e, a, b)] * 1e9, 6) for b in range(len(cidx))] for a in range(len(cidx))]
        why = [f"clk {cidx[a]} data {cidx[b]}: {n}" for (q, f, a, b), n in notes.items() if (q, f) == (p, e)]
        setups.append(Setup(p, e, env, cidx, cidx, vals, why))
    return setups


# --- stage 4: leakage --------------------------------------------------------------------------------

def leakage_states(cell: Cell) -> list[LeakState]:
    """Precharge (for each static-input vector; dual rails are all low) and each evaluated vector.
    The sense amplifier is bistable in DC (the always-on link gives both sides a path), so each
    state nodesets its sense nodes (Q = !SQ) to what a transient leaves."""
    pins = ["CLK", *cell.data_pins]
    when = lambda lv: "&".join(p if lv[p] else f"!{p}" for p in pins)   # noqa: E731
    rows = cell.truth_table() if not cell.dual_rail_in else [({v: 0 for v in cell.inputs}, 0)]
    states = []
    for env, _ in rows:
        lv = {"CLK": 0, **{p: int(p in cb.rails_on(cell, env)) for p in cell.data_pins}} if not cell.dual_rail_in \
            else {p: 0 for p in pins}
        states.append(LeakState(when(lv), lv, {"SQ": 1, "SQB": 1}, {"Q": 0, "Q_b": 0}))
    for env, f in cell.truth_table():
        on = set(cb.rails_on(cell, env))
        lv = {"CLK": 1, **{p: int(p in on) for p in cell.data_pins}}
        states.append(LeakState(when(lv), lv, {"SQ": 1 - f, "SQB": f}, {"Q": f, "Q_b": 1 - f}))
    return states


# --- one cell, the library ---------------------------------------------------------------------------

def characterize_clocked(cell: Cell, corner: spice.Corner, netlist: Path, workdir: Path) -> CellChar:
    t0 = time.time()
    slews, loads = cb.grid_for(cell, corner)
    s_si, l_si = [s * 1e-9 for s in slews], [c * 1e-12 for c in loads]
    nominal = s_si[cb.NOMINAL_SLEW_INDEX]
    probe = probe_results(cell, cb.run_deck(probe_deck(cell, netlist, corner, nominal, l_si), workdir,
                                            f"{cell.name}.probe.{corner.models}"), nominal, l_si)
    meas = cb.run_deck(grid_deck(cell, netlist, corner, probe, s_si, l_si), workdir, f"{cell.name}.grid.{corner.models}")
    arcs, power, caps, limits, problems = grid_results(cell, probe, meas, corner.vdd, s_si, l_si)
    t1 = time.time()
    setups = measure_setups(cell, netlist, corner, probe, arcs, slews, loads, workdir)
    states = leakage_states(cell)
    leak_meas = cb.run_deck(cb.leakage_deck(cell, netlist, corner, states), workdir, f"{cell.name}.leakage.{corner.models}")
    leakage, leak_probs = cb.leakage_results(leak_meas, states, corner.vdd, cell.name)
    t2 = time.time()
    return CellChar(cell.name, "", cb.layout_area(cell), slews, loads, caps, arcs, power, setups, leakage,
                    problems + leak_probs, {"grid": round(t1 - t0, 1), "setup": round(t2 - t1, 1)}, limits)


def _code_hash() -> str:
    """The characterization code: a change to it invalidates every cached result."""
    h = hashlib.sha256()
    for name in ("characterize.py", "charbench.py", "char_static.py"):
        h.update((Path(__file__).parent / name).read_bytes())
    return h.hexdigest()[:16]


def cache_key(cell: Cell, netlist: Path, corner: spice.Corner) -> str:
    h = hashlib.sha256()
    for part in (_code_hash(), cell.name, repr(corner), netlist.read_text()):
        h.update(part.encode())
    return h.hexdigest()[:24]


def characterize_cell(name: str, corner_key: str, spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR,
                      use_cache: bool = True) -> CellChar:
    """Measure one cell at one corner, or reuse work/<corner>/<cell>.json when it reads whole and its
    key (netlist, corner, characterization code) matches."""
    from . import char_static   # the static cells' benches reuse this module's helpers
    cell, corner = catalogue.cell(name), spice.CORNERS[corner_key]
    netlist = spice_dir / f"{cell.name}.pex.spice"
    if not netlist.exists():
        raise CharError(f"{netlist} missing: run `make` first")
    workdir = work / corner_key
    cache = workdir / f"{cell.name}.json"
    key = cache_key(cell, netlist, corner)
    held = cb.stored(cache, key) if use_cache else None
    if held is not None:
        return CellChar.from_json(held)
    measure = characterize_clocked if cell.clocked else char_static.characterize_static
    result = dataclasses.replace(measure(cell, corner, netlist, workdir), corner=corner_key)
    cb.store(cache, key, dataclasses.asdict(result))
    return result


def cached(corner_key: str, names: list[str] | None = None, spice_dir: Path = SPICE_DIR,
           work: Path = CHAR_DIR) -> list[CellChar] | None:
    """Every cell's stored result for the current inputs, or None if any is missing, stale or
    unreadable (charbench.stored)."""
    out = []
    for name in names or [c.name for c in catalogue.cells()]:
        cell, corner = catalogue.cell(name), spice.CORNERS[corner_key]
        netlist, path = spice_dir / f"{cell.name}.pex.spice", work / corner_key / f"{cell.name}.json"
        held = cb.stored(path, cache_key(cell, netlist, corner)) if netlist.exists() else None
        if held is None:
            return None
        out.append(CellChar.from_json(held))
    return out


def inputs_key(corner_key: str, names: list[str] | None = None, spice_dir: Path = SPICE_DIR) -> str:
    """One digest of everything a corner's Liberty file is measured from: each cell's extracted
    netlist, the corner and the characterization code."""
    h = hashlib.sha256()
    for name in names or [c.name for c in catalogue.cells()]:
        cell = catalogue.cell(name)
        h.update(cache_key(cell, spice_dir / f"{cell.name}.pex.spice", spice.CORNERS[corner_key]).encode())
    return h.hexdigest()[:24]


def _characterize_job(args) -> CellChar:
    return characterize_cell(*args)


def characterize_library(corner_key: str, jobs: int | None = None, names: list[str] | None = None,
                         spice_dir: Path = SPICE_DIR, work: Path = CHAR_DIR,
                         use_cache: bool = True) -> tuple[list[CellChar], float]:
    """Every catalogue cell (or `names`) at one corner, `jobs` cells at a time (default: every
    core). Returns the results in catalogue order and the wall time in seconds."""
    t0 = time.time()
    names = names or [c.name for c in catalogue.cells()]
    jobs = cores.jobs(jobs)
    args = [(n, corner_key, spice_dir, work, use_cache) for n in names]
    # the longest cells first (most inputs), so the pool does not end on one long cell
    order = sorted(range(len(args)), key=lambda k: -len(catalogue.cell(names[k]).data_pins))
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(order, pool.map(_characterize_job, [args[k] for k in order])))
    return [done[k] for k in range(len(args))], time.time() - t0
