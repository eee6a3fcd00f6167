"""Characterization of the unclocked cells: the exit cell (dual rail A / A_b in, Q held through
precharge: A rising sets Q, A_b rising clears it, both low holds) and the precharge clock buffer
(A -> X). Each grid point is one transient of input events; the measured ones give an arc's delay
and transition and the supply energy up to the next event.

Three ngspice processes per cell and corner: probe (settle time at the largest load), grid, leakage.
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..catalogue import Cell
from . import charbench as cb
from .charbench import Arc, CellChar, LeakState, Power, ramp


@dataclass(frozen=True)
class Event:
    pin: str
    value: int                  # the level the pin moves to
    slew: float                 # s, 20-80 %
    out: str | None = None      # the output whose edge is measured, if any
    out_edge: str = ""          # rise | fall


def events_for(cell: Cell, slew: float, nominal: float) -> list[Event]:
    """The input sequence of one grid point: every arc once, from a known output level."""
    a = cell.inputs[0]
    if cell.kind == "clkbuf":
        x = cell.outputs[0]
        return [Event(a, 1, slew, x, "rise"), Event(a, 0, slew, x, "fall")]
    if cell.kind == "exit":   # clear first so Q starts low; rails return low as in precharge
        b = f"{a}_b"
        return [Event(b, 1, nominal), Event(b, 0, nominal), Event(a, 1, slew, "Q", "rise"),
                Event(a, 0, nominal), Event(b, 1, slew, "Q", "fall"), Event(b, 0, nominal)]
    raise cb.CharError(f"{cell.name}: no static bench for kind {cell.kind}")


def static_timeline(cell: Cell, events: list[Event], vdd: float, settle: float):
    """PWL points per input, each event's start time, and the stop time."""
    pins = {p: [(0.0, 0.0)] for p in cell.data_pins}
    level = {p: 0 for p in cell.data_pins}
    starts, t = [], cb.GAP
    for ev in events:
        r = ramp(ev.slew)
        pins[ev.pin] += [(t, level[ev.pin] * vdd), (t + r, ev.value * vdd)]
        level[ev.pin] = ev.value
        starts.append(t)
        t += r + settle
    return pins, starts, t


def event_meas(tag: str, ev: Event, t: float, t_next: float, vdd: float) -> list[str]:
    edge = "rise" if ev.value else "fall"
    level = "vh" if ev.out_edge == "rise" else "vl"
    return [*cb.edge_meas(tag, ev.pin, edge, ev.out, ev.out_edge, t, vdd),
            *cb.supply_energy_meas(tag + "e", t, t_next),
            f"meas tran {tag}{level} find v({ev.out}) at={t_next - cb.GAP / 2:.6g}"]


def charge_meas(tag: str, ev: Event, t: float) -> list[str]:
    return [f"meas tran {tag}q integ i(V{ev.pin}) from={t:.6g} to={t + ramp(ev.slew):.6g}"]


def point_lines(cell: Cell, events: list[Event], load: float, settle: float, vdd: float, tag: str,
                with_charge: bool) -> tuple[dict, list[str], float]:
    sources, starts, tstop = static_timeline(cell, events, vdd, settle)
    ends = starts[1:] + [tstop]
    meas = []
    for k, (ev, t, t_next) in enumerate(zip(events, starts, ends)):
        if ev.out:
            meas += event_meas(f"{tag}e{k}", ev, t, t_next, vdd)
        if with_charge:
            meas += charge_meas(f"{tag}e{k}", ev, t)
    return sources, meas, tstop


def probe_settle(cell: Cell, netlist: Path, corner: spice.Corner, nominal: float, loads: list, workdir: Path) -> float:
    """Settle time (s) at the largest load: SETTLE_TRANSITIONS of its slowest 20-80 % edge."""
    events = events_for(cell, nominal, nominal)
    sources, meas, tstop = point_lines(cell, events, loads[-1], cb.PROBE_SETTLE, corner.vdd, "x", False)
    head = cb.deck_head(cell, netlist, corner, sources, loads[-1])
    got = cb.run_deck(cb.deck_text(head, cb.run_point(cell, sources, loads[-1], tstop, meas)), workdir,
                      f"{cell.name}.probe.{corner.models}")
    edges = [cb.need(got, f"xe{k}t", f"{cell.name} probe") for k, ev in enumerate(events) if ev.out]
    return cb.SETTLE_TRANSITIONS * max(edges)


def grid_deck(cell: Cell, netlist: Path, corner: spice.Corner, slews: list, loads: list, settle_at_max: float) -> str:
    nominal = slews[cb.NOMINAL_SLEW_INDEX]
    head, ctrl = None, []
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            settle = cb.SETTLE_BASE + settle_at_max * c / loads[-1]
            sources, meas, tstop = point_lines(cell, events_for(cell, s, nominal), c, settle, corner.vdd,
                                               f"p{i}_{j}", (i, j) == cb.CAP_POINT)
            head = head or cb.deck_head(cell, netlist, corner, sources, c)
            ctrl += cb.run_point(cell, sources, c, tstop, meas)
    return cb.deck_text(head, ctrl)


def arc_kind(events: list[Event], ev: Event) -> str:
    """`combinational` when the related pin launches both output edges, else the one-edge type."""
    edges = {e.out_edge for e in events if e.out and e.pin == ev.pin}
    return "combinational" if len(edges) == 2 else f"combinational_{ev.out_edge}"


def grid_results(cell: Cell, meas: dict, vdd: float, slews: list, loads: list):
    nominal = slews[cb.NOMINAL_SLEW_INDEX]
    table = lambda: cb.empty_table(slews, loads)   # noqa: E731
    tables, energy, caps, problems = {}, {}, {}, []
    for i, s in enumerate(slews):
        events = events_for(cell, s, nominal)
        for j, c in enumerate(loads):
            for k, ev in enumerate(events):
                tag, what = f"p{i}_{j}e{k}", f"{cell.name} point ({i},{j}) event {k}"
                if (i, j) == cb.CAP_POINT:
                    q = cb.need(meas, tag + "q", what)
                    caps.setdefault((ev.pin, "rise" if ev.value else "fall"), []).append(abs(q) / vdd)
                if not ev.out:
                    continue
                sense = "positive_unate" if (ev.value == 1) == (ev.out_edge == "rise") else "negative_unate"
                key = (ev.pin, ev.out, arc_kind(events, ev), ev.out_edge, sense)
                dl, tr = tables.setdefault(key, (table(), table()))
                dl[i][j], tr[i][j] = cb.need(meas, tag + "d", what), cb.need(meas, tag + "t", what)
                e = cb.supply_energy(meas, tag + "e", vdd, what)
                # the load's C V^2 is the tool's switching energy, not internal energy
                energy.setdefault((ev.out, ev.pin, ev.out_edge), table())[i][j] = e - (c * vdd * vdd if ev.out_edge == "rise" else 0)
                v = meas.get(tag + ("vh" if ev.out_edge == "rise" else "vl"))
                if v is None or (v < cb.SETTLED_HIGH * vdd if ev.out_edge == "rise" else v > cb.SETTLED_LOW * vdd):
                    problems.append(f"{what}: {ev.out} did not settle ({v} V)")
    arcs = [Arc(rel, out, kind, edge, cb.ns_table(dl), cb.ns_table(tr), sense)
            for (rel, out, kind, edge, sense), (dl, tr) in tables.items()]
    power = []
    for out, rel in dict.fromkeys((o, r) for o, r, _ in energy):
        rise, fall = energy.get((out, rel, "rise")), energy.get((out, rel, "fall"))
        power.append(Power(out, rel, rise and cb.pj_table(rise), fall and cb.pj_table(fall)))
    pin_caps: dict = {}
    for (p, e), vals in sorted(caps.items()):
        pin_caps.setdefault(p, {})[e] = round(max(vals) * 1e12, 7)
    return arcs, power, pin_caps, problems


def leakage_states(cell: Cell) -> list[LeakState]:
    """Every static input level; the exit cell also both rails low holding each Q. That latch is
    bistable, so its nodes get a nodeset (its schematic: Q = !N, N = !P)."""
    a = cell.inputs[0]
    if cell.kind == "clkbuf":
        x = cell.outputs[0]
        return [LeakState(f"!{a}", {a: 0}, {}, {x: 0}), LeakState(a, {a: 1}, {}, {x: 1})]
    b = f"{a}_b"
    held = lambda q: {"Q": q, "N": 1 - q, "P": q}   # noqa: E731
    return [LeakState(f"{a}&!{b}", {a: 1, b: 0}, held(1), {"Q": 1}),
            LeakState(f"!{a}&{b}", {a: 0, b: 1}, held(0), {"Q": 0}),
            LeakState(f"!{a}&!{b}&Q", {a: 0, b: 0}, held(1), {"Q": 1}),
            LeakState(f"!{a}&!{b}&!Q", {a: 0, b: 0}, held(0), {"Q": 0})]


def characterize_static(cell: Cell, corner: spice.Corner, netlist: Path, workdir: Path) -> CellChar:
    t0 = time.time()
    slews, loads = cb.grid_for(cell, corner)
    s_si, l_si = [s * 1e-9 for s in slews], [c * 1e-12 for c in loads]
    settle = probe_settle(cell, netlist, corner, s_si[cb.NOMINAL_SLEW_INDEX], l_si, workdir)
    meas = cb.run_deck(grid_deck(cell, netlist, corner, s_si, l_si, settle), workdir, f"{cell.name}.grid.{corner.models}")
    arcs, power, caps, problems = grid_results(cell, meas, corner.vdd, s_si, l_si)
    t1 = time.time()
    states = leakage_states(cell)
    leak = cb.run_deck(cb.leakage_deck(cell, netlist, corner, states), workdir, f"{cell.name}.leakage.{corner.models}")
    leakage, leak_probs = cb.leakage_results(leak, states, corner.vdd, cell.name)
    return CellChar(cell.name, "", cb.layout_area(cell), slews, loads, caps, arcs, power, [], leakage,
                    problems + leak_probs, {"grid": round(t1 - t0, 1), "leakage": round(time.time() - t1, 1)})
