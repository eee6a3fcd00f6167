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


SCALE_TO_FF = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}


def _value(text: str, where: str = "") -> float:
    """A SPICE number with an optional a/f/p suffix (F, fF, pF ...), in fF. Anything else (a cut
    number, another suffix, a word) raises ValueError naming `where`."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    suffix = m and m.group(2).lower()
    if not m or (suffix[:1] not in SCALE_TO_FF) or suffix[1:] not in ("", "f"):
        raise ValueError(f"{where}: capacitor value {text!r} is not a number in F, fF, pF or aF")
    return float(m.group(1)) * SCALE_TO_FF[suffix[:1]]


DEVICE_GEOMETRY = ("ad", "pd", "as", "ps")


def node_loads(netlist: Path, nodes) -> dict[str, NodeLoad]:
    """Wiring capacitance in fF and junction geometry for each named node. Reads every line of the
    extracted netlist (Magic's: comments, .subckt / .ends, devices X, capacitors C) and fails closed
    with ValueError naming the line: any other line, a capacitor without a readable value, a device
    without all of ad, pd, as and ps, or a named node on no device or capacitor at all."""
    wiring = {n: 0.0 for n in nodes}
    area = {n: 0.0 for n in nodes}
    perim = {n: 0.0 for n in nodes}
    seen = set()
    for k, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        parts = line.split()
        where = f"{Path(netlist).name}:{k}"
        if not parts or parts[0].startswith("*") or parts[0].lower() in (".subckt", ".ends"):
            continue
        if parts[0][0] in "Cc" and len(parts) == 4:
            value = _value(parts[3], where)
            for n in parts[1:3]:
                if n in wiring:
                    wiring[n] += value
                    seen.add(n)
        elif parts[0][0] in "Xx" and len(parts) >= 6:
            props = dict(p.split("=", 1) for p in parts if "=" in p)
            if any(g not in props for g in DEVICE_GEOMETRY):
                raise ValueError(f"{where}: device without {'/'.join(g for g in DEVICE_GEOMETRY if g not in props)}: "
                                 f"{line.strip()[:100]!r}")
            try:
                geometry = {g: float(props[g]) for g in DEVICE_GEOMETRY}
            except ValueError:
                raise ValueError(f"{where}: unreadable device geometry: {line.strip()[:100]!r}") from None
            drain, source = parts[1], parts[3]
            for n, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
                if n in area:
                    area[n] += geometry[a]
                    perim[n] += geometry[p]
                    seen.add(n)
            seen.update(n for n in parts[1:5] if n in area)
        else:
            raise ValueError(f"{where}: not a line of an extracted netlist: {line.strip()[:100]!r}")
    missing = [n for n in nodes if n not in seen]
    if missing:
        raise ValueError(f"{Path(netlist).name}: no device or capacitor on {', '.join(missing)} (the layout must label it)")
    return {n: NodeLoad(round(wiring[n], 4), round(area[n], 5), round(perim[n], 4)) for n in nodes}


def ratio(a: float, b: float) -> float:
    """Larger over smaller; inf when the smaller is 0 (0 against 0 too: nothing was measured, and
    nothing is not balanced)."""
    lo, hi = sorted((a, b))
    return hi / lo if lo > 0 else float("inf")


def check(netlist: Path) -> tuple[dict, list[str]]:
    """({pair: worst ratio}, failures). Each pair is judged on wiring, junction area and perimeter."""
    try:
        loads = node_loads(netlist, [n for pair in PAIRS for n in pair])
    except ValueError as e:
        return {}, [str(e)]
    worst, fails = {}, []
    for a, b in PAIRS:
        la, lb = loads[a], loads[b]
        rs = {"wiring": ratio(la.wiring_ff, lb.wiring_ff), "junction area": ratio(la.diff_area, lb.diff_area),
              "junction perimeter": ratio(la.diff_perim, lb.diff_perim)}
        worst[f"{a}/{b}"] = max(rs.values())   # unrounded: a gate must see 1.0205 past 1.02
        for what, r in rs.items():
            if r > MAX_RATIO:
                fails.append(f"{a}/{b} {what}: {getattr(la, _FIELD[what])} against "
                             f"{getattr(lb, _FIELD[what])} (ratio {r:.2f} > {MAX_RATIO})")
    return worst, fails


_FIELD = {"wiring": "wiring_ff", "junction area": "diff_area", "junction perimeter": "diff_perim"}
