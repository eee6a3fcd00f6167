"""Logic of the extracted cell (with parasitics) against its expression, every input vector.

Each vector takes one clock period: CLK low (precharge) then high (evaluate). Inputs behave as a
preceding SABL gate drives them: both rails low in precharge, the rail of the value rising shortly
after CLK rises. Q and Q_b are sampled at the end of each phase.
The other kinds state what they promise: the entry cell takes a static D set during precharge and
behaves as a SABL buffer; the exit cell's Q gives the value at the end of evaluation and still
holds it at the end of the next precharge (every transition 0->1, 1->1, 1->0, 0->0 is walked); the
clock buffer follows its input with rise and fall delays within MATCH of each other.
"""
from __future__ import annotations

from pathlib import Path

from .. import expr, spice
from ..catalogue import Cell
# the cycle, edges, data delay, load and thresholds: defined once, in the margin and pulse bench
from ..pulse_bench import DATA_DELAY, EDGE, HIGH, LOAD_F, LOW, PERIOD


def bench(cell: Cell, netlist: Path, corner: spice.Corner, vectors) -> list[str]:
    """Supplies, clock, dual-rail inputs (one vector per period) and equal loads on Q and Q_b."""
    pins = spice.subckt_pins(netlist, cell.name)
    vdd, half = corner.vdd, PERIOD / 2
    lines = [f"* {cell.name} at {corner.name}", *spice.model_lines(corner),
             f".include {netlist}", f".temp {corner.temp}",
             f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"VPB VPB 0 {vdd}", "VNB VNB 0 0"]
    clk = [(0.0, 0.0)]
    rails = {p: [(0.0, 0.0)] for p in cell.data_pins}
    for k, env in enumerate(vectors):
        t0 = k * PERIOD
        clk += [(t0 + half, 0.0), (t0 + half + EDGE, vdd), (t0 + PERIOD, vdd), (t0 + PERIOD + EDGE, 0.0)]
        for var, val in env.items():
            if not cell.dual_rail_in:   # static input: set at the start of precharge, held all period
                rails[var] += [(t0 + EDGE, rails[var][-1][1]), (t0 + 2 * EDGE, vdd * val)]
                continue
            on = var if val else f"{var}_b"
            for p in (var, f"{var}_b"):
                v = vdd if p == on else 0.0
                ts = t0 + half + DATA_DELAY
                rails[p] += [(ts, 0.0), (ts + EDGE, v), (t0 + PERIOD, v), (t0 + PERIOD + EDGE, 0.0)]
    if cell.clocked:
        lines.append(f"VCLK CLK 0 {spice.pwl(clk)}")
    for p, pts in rails.items():
        lines.append(f"V{p} {p} 0 {spice.pwl(pts)}")
    lines.append(f"XDUT {' '.join(pins)} {cell.name}")
    lines += [f"C{o} {o} 0 {LOAD_F}" for o in cell.outputs]
    return lines


def deck(cell: Cell, netlist: Path, corner: spice.Corner, vectors) -> str:
    lines = bench(cell, netlist, corner, [env for env, _ in vectors])
    half = PERIOD / 2
    tend = len(vectors) * PERIOD + EDGE
    lines += [f".tran 5p {tend}", ".control", "run"]
    for k in range(len(vectors)):
        t_pre = k * PERIOD + half * 0.95
        t_eval = k * PERIOD + PERIOD * 0.975
        for node, tag in (("Q", "q"), ("Q_b", "qb"))[:len(cell.outputs)]:
            lines.append(f"meas tran p{tag}{k} find v({node}) at={t_pre:.4g}")
            lines.append(f"meas tran e{tag}{k} find v({node}) at={t_eval:.4g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def hold_walk(cell: Cell) -> list:
    """Every (previous, next) pair of input vectors once, so the exit cell shows that it holds and
    changes both ways (0 0 1 1 0 for one input)."""
    rows = cell.truth_table()
    return [rows[i] for i in expr.de_bruijn_pairs(len(rows))]


def check(cell: Cell, netlist: Path, corner: spice.Corner, workdir: Path, vectors=None) -> list[str]:
    """Failures as readable lines; empty means every vector precharged and evaluated right."""
    if cell.kind == "clkbuf":
        return check_clkbuf(cell, netlist, corner, workdir)
    vectors = vectors or (hold_walk(cell) if cell.kind == "exit" else cell.truth_table())
    meas = spice.run(deck(cell, netlist, corner, vectors), workdir,
                     f"{cell.name}.logic.{corner.models}")
    if cell.kind == "exit":
        return held_fails(vectors, meas, corner)
    lo, hi = LOW * corner.vdd, HIGH * corner.vdd
    fails = []
    for k, (env, f) in enumerate(vectors):
        vec = " ".join(f"{a}={b}" for a, b in env.items())
        got = {t: meas.get(f"{t}{k}") for t in ("pq", "pqb", "eq", "eqb")}
        if None in got.values():
            fails.append(f"{vec}: missing measurement")
            continue
        if got["pq"] > lo or got["pqb"] > lo:
            fails.append(f"{vec}: precharge Q={got['pq']:.2f} Q_b={got['pqb']:.2f} V (want both low)")
        want_q, want_qb = (hi, lo) if f else (lo, hi)
        ok_q = got["eq"] >= hi if f else got["eq"] <= lo
        ok_qb = got["eqb"] <= lo if f else got["eqb"] >= hi
        if not (ok_q and ok_qb):
            fails.append(f"{vec}: evaluate Q={got['eq']:.2f} Q_b={got['eqb']:.2f} V (want Q={f})")
    return fails


def held_fails(vectors, meas: dict, corner: spice.Corner) -> list[str]:
    """The exit cell: Q = f at the end of evaluation, and still the previous f at the end of the
    next precharge (the first precharge, before any value was set, is not judged)."""
    lo, hi = LOW * corner.vdd, HIGH * corner.vdd
    fails = []
    for k, (env, f) in enumerate(vectors):
        vec = " ".join(f"{a}={b}" for a, b in env.items())
        q_eval, q_pre = meas.get(f"eq{k}"), meas.get(f"pq{k}")
        if q_eval is None or q_pre is None:
            fails.append(f"{vec}: missing measurement")
            continue
        if not (q_eval >= hi if f else q_eval <= lo):
            fails.append(f"{vec} (vector {k}): evaluate Q={q_eval:.2f} V (want {f})")
        if k and not (q_pre >= hi if vectors[k - 1][1] else q_pre <= lo):
            fails.append(f"{vec} (vector {k}): precharge Q={q_pre:.2f} V (want the held {vectors[k - 1][1]})")
    return fails


CLK_PERIOD = 2e-9
MATCH = 0.10            # the clock buffer's promise: |rise - fall| delay within 10 % of their mean
CLK_LOAD_F = 12.5e-15  # per unit of drive: 50 fF on clkbuf_4, about 25 SABL CLK pins of ~2 fF


def clkbuf_deck(cell: Cell, netlist: Path, corner: spice.Corner) -> str:
    pins = spice.subckt_pins(netlist, cell.name)
    a, x, vdd = cell.inputs[0], cell.outputs[0], corner.vdd
    half = CLK_PERIOD / 2
    lines = [f"* {cell.name} at {corner.name}", *spice.model_lines(corner),
             f".include {netlist}", f".temp {corner.temp}",
             f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"VPB VPB 0 {vdd}", "VNB VNB 0 0",
             f"V{a} {a} 0 PULSE(0 {vdd} {half} {EDGE} {EDGE} {half - EDGE} {CLK_PERIOD})",
             f"XDUT {' '.join(pins)} {cell.name}", f"C{x} {x} 0 {CLK_LOAD_F * cell.drive}",
             f".tran 5p {3 * CLK_PERIOD}", ".control", "run",
             f"meas tran rise trig v({a}) val={vdd / 2} rise=2 targ v({x}) val={vdd / 2} rise=2",
             f"meas tran fall trig v({a}) val={vdd / 2} fall=2 targ v({x}) val={vdd / 2} fall=2",
             f"meas tran xlo find v({x}) at={2 * CLK_PERIOD + 0.95 * half}",
             f"meas tran xhi find v({x}) at={2 * CLK_PERIOD + 1.95 * half}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def check_clkbuf(cell: Cell, netlist: Path, corner: spice.Corner, workdir: Path) -> list[str]:
    meas = spice.run(clkbuf_deck(cell, netlist, corner), workdir, f"{cell.name}.logic.{corner.models}")
    if any(meas.get(k) is None for k in ("rise", "fall", "xlo", "xhi")):
        return [f"missing measurement: {sorted(meas)}"]
    fails = []
    if meas["xlo"] > LOW * corner.vdd or meas["xhi"] < HIGH * corner.vdd:
        fails.append(f"X={meas['xlo']:.2f} V with A low, {meas['xhi']:.2f} V with A high")
    rise, fall = meas["rise"], meas["fall"]
    if abs(rise - fall) > MATCH * (rise + fall) / 2:
        fails.append(f"rise {rise * 1e12:.0f} ps and fall {fall * 1e12:.0f} ps differ by more than {MATCH:.0%}")
    return fails
