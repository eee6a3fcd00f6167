"""Logic of the extracted cell (with parasitics) against its expression, every input vector.

Each vector takes one clock period: CLK low (precharge) then high (evaluate). Inputs behave as a
preceding SABL gate drives them: both rails low in precharge, the rail of the value rising shortly
after CLK rises. Q and Q_b are sampled at the end of each phase.
"""
from __future__ import annotations

from pathlib import Path

from .. import spice
from ..catalogue import Cell

PERIOD = 2e-9            # one 2 ns cycle per vector: 1 ns precharge, 1 ns evaluate
EDGE = 40e-12
DATA_DELAY = 60e-12     # after CLK rises, as from a preceding gate
LOAD_F = 5e-15          # on Q and on Q_b
LOW, HIGH = 0.2, 0.8    # fractions of VDD that count as 0 and 1


def bench(cell: Cell, netlist: Path, corner: spice.Corner, vectors, wiring: dict | None = None) -> list[str]:
    """Supplies, clock, dual-rail inputs (one vector per period) and equal loads on Q and Q_b.
    `wiring` reconnects cell pins to other testbench nodes (used to plant faults)."""
    pins = [(wiring or {}).get(p, p) for p in spice.subckt_pins(netlist, cell.name)]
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
            on = var if val else f"{var}_b"
            for p in (var, f"{var}_b"):
                v = vdd if p == on else 0.0
                ts = t0 + half + DATA_DELAY
                rails[p] += [(ts, 0.0), (ts + EDGE, v), (t0 + PERIOD, v), (t0 + PERIOD + EDGE, 0.0)]
    lines.append(f"VCLK CLK 0 {spice.pwl(clk)}")
    for p, pts in rails.items():
        lines.append(f"V{p} {p} 0 {spice.pwl(pts)}")
    lines.append(f"XDUT {' '.join(pins)} {cell.name}")
    lines += [f"CQ Q 0 {LOAD_F}", f"CQB Q_b 0 {LOAD_F}"]
    return lines


def deck(cell: Cell, netlist: Path, corner: spice.Corner, vectors, wiring: dict | None = None) -> str:
    lines = bench(cell, netlist, corner, [env for env, _ in vectors], wiring)
    half = PERIOD / 2
    tend = len(vectors) * PERIOD + EDGE
    lines += [f".tran 5p {tend}", ".control", "run"]
    for k in range(len(vectors)):
        t_pre = k * PERIOD + half * 0.95
        t_eval = k * PERIOD + PERIOD * 0.975
        for node, tag in (("Q", "q"), ("Q_b", "qb")):
            lines.append(f"meas tran p{tag}{k} find v({node}) at={t_pre:.4g}")
            lines.append(f"meas tran e{tag}{k} find v({node}) at={t_eval:.4g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check(cell: Cell, netlist: Path, corner: spice.Corner, workdir: Path, vectors=None,
          wiring: dict | None = None) -> list[str]:
    """Failures as readable lines; empty means every vector precharged and evaluated right."""
    vectors = vectors or cell.truth_table()
    meas = spice.run(deck(cell, netlist, corner, vectors, wiring), workdir,
                     f"{cell.name}.logic.{corner.models}")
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
