"""Output balance from the Magic extraction with parasitics: the two sense nodes (SQ, SQB) and the
two outputs (Q, Q_b) must see the same capacitance, or the cell's charge depends on which side
evaluates. Per node: the extracted wiring capacitance (every capacitor touching the node, coupling
included) and the diffusion area and perimeter of the device terminals on it (junction capacitance).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

PAIRS = (("SQ", "SQB"), ("Q", "Q_b"))
MAX_RATIO = 1.10   # larger over smaller, per pair and per quantity. The first extraction of all 33
                   # SABL cells gave at most 1.08 (the Q/Q_b wiring of the drive-4 cells); the
                   # devices of the two halves are mirror images, so junction figures agree exactly.


@dataclass(frozen=True)
class NodeLoad:
    wiring_ff: float     # extracted capacitance to every other net
    diff_area: float     # um2 of source/drain on the node
    diff_perim: float    # um


def _value(text: str) -> float:
    """A SPICE number with an optional f/p/u suffix, in the unit of its suffix's base (fF -> f)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1] if m.group(2) else ""]


def node_loads(netlist: Path, nodes) -> dict[str, NodeLoad]:
    """Wiring capacitance in fF and junction geometry for each named node."""
    wiring = {n: 0.0 for n in nodes}
    area = {n: 0.0 for n in nodes}
    perim = {n: 0.0 for n in nodes}
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0][0] in "Cc" and len(parts) >= 4:
            for n in parts[1:3]:
                if n in wiring:
                    wiring[n] += _value(parts[3])
        elif parts[0][0] in "Xx":
            props = dict(p.split("=", 1) for p in parts if "=" in p)
            drain, source = parts[1], parts[3]
            for n, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
                if n in area and a in props:
                    area[n] += float(props[a])
                    perim[n] += float(props[p])
    return {n: NodeLoad(round(wiring[n], 4), round(area[n], 5), round(perim[n], 4)) for n in nodes}


def ratio(a: float, b: float) -> float:
    lo, hi = sorted((a, b))
    return hi / lo if lo > 0 else (1.0 if hi == 0 else float("inf"))


def check(netlist: Path) -> tuple[dict, list[str]]:
    """({pair: worst ratio}, failures). Each pair is judged on wiring, junction area and perimeter."""
    loads = node_loads(netlist, [n for pair in PAIRS for n in pair])
    worst, fails = {}, []
    for a, b in PAIRS:
        la, lb = loads[a], loads[b]
        if la.wiring_ff == 0 and la.diff_area == 0:
            fails.append(f"{a}: not found in {netlist.name} (the layout must label it)")
            continue
        rs = {"wiring": ratio(la.wiring_ff, lb.wiring_ff), "junction area": ratio(la.diff_area, lb.diff_area),
              "junction perimeter": ratio(la.diff_perim, lb.diff_perim)}
        worst[f"{a}/{b}"] = max(rs.values())   # unrounded: a gate must see 1.0205 past 1.02
        for what, r in rs.items():
            if r > MAX_RATIO:
                fails.append(f"{a}/{b} {what}: {getattr(la, _FIELD[what])} against "
                             f"{getattr(lb, _FIELD[what])} (ratio {r:.2f} > {MAX_RATIO})")
    return worst, fails


_FIELD = {"wiring": "wiring_ff", "junction area": "diff_area", "junction perimeter": "diff_perim"}
