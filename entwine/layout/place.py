"""Placement: devices into gate columns on a 0.23 um grid, with shared diffusion where nets allow.

A column holds at most one nfet (lower row) and one pfet (upper row) on one poly gate. The Q half
of a SABL cell is placed, the Q_b half is its mirror image, and the shared devices (the link and
the DPDN) go in between, ordered by a beam search for the narrowest row. Gate contacts sit in the
middle band (MID) or, for nfet-only columns far enough from any pfet, in the upper band (HIGH), so
that neighbouring gates can alternate and sit two grid steps apart.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, replace

from ..schematic import Device

MID, HIGH = "MID", "HIGH"
WIRE_WEIGHT = 0.5       # grid nodes of width traded per node of wiring: long sense nodes are slow
GATE_MIN = 3            # first gate on grid node 3: diffusion keeps CELL_EDGE_DIFF from the edge


@dataclass(frozen=True)
class Placed:
    dev: Device
    flip: bool = False

    @property
    def left(self) -> str:
        return self.dev.s if self.flip else self.dev.d

    @property
    def right(self) -> str:
        return self.dev.d if self.flip else self.dev.s

    def flipped(self) -> "Placed":
        return Placed(self.dev, not self.flip)


@dataclass(frozen=True)
class Column:
    n: Placed | None = None
    p: Placed | None = None
    pad: str = MID
    x: int = 0      # gate position in grid nodes

    @property
    def gate(self) -> str:
        return (self.n or self.p).dev.g

    def row(self, kind: str) -> Placed | None:
        return self.n if kind == "n" else self.p

    @property
    def through(self) -> int:
        """-1 / +1 when the nfet and pfet share a net on their left / right terminal: one li1
        strip then joins both rows there, and the gate pad moves to the other side; else 0."""
        if self.n and self.p:
            if self.n.left == self.p.left:
                return -1
            if self.n.right == self.p.right:
                return +1
        return 0

    def orientations(self):
        shared = self.n and self.p and {self.n.dev.d, self.n.dev.s} & {self.p.dev.d, self.p.dev.s}
        for fn, fp in itertools.product((False, True), repeat=2):
            if (fn and not self.n) or (fp and not self.p):
                continue
            c = replace(self, n=self.n and (self.n.flipped() if fn else self.n),
                        p=self.p and (self.p.flipped() if fp else self.p))
            if shared and not c.through:
                continue  # a shared drain (an inverter output) is joined straight up
            yield c

    def mirrored(self, partner: dict) -> "Column":
        """The mirror-image column: partner devices, left and right terminals exchanged."""
        def m(pl):
            return pl and Placed(partner[pl.dev.name], not pl.flip)
        return replace(self, n=m(self.n), p=m(self.p))


def pitch(a: Column, b: Column) -> int:
    """Smallest gate-to-gate distance in grid nodes between neighbouring columns a | b."""
    d = 2
    for kind in ("n", "p"):
        da, db = a.row(kind), b.row(kind)
        if da and db:
            if da.right == db.left:
                d = max(d, 2 if da.dev.w == db.dev.w else 3)  # unequal widths: jog clear of poly.7
            else:
                d = max(d, 5)  # diffusion break: difftap.3 between the two end contacts
    if a.pad == b.pad:
        d = max(d, 3)      # two gate-contact pads side by side: poly.2
    if (b.pad == HIGH and a.p) or (a.pad == HIGH and b.p):
        d = max(d, 4)      # HIGH pad: licon.9 clearance to the neighbour's pdiff
    if a.through == -1 or b.through == +1:
        d = max(d, 3)      # a pad moved towards the neighbour: poly.2 to its gate
    if a.through == -1 and b.through == +1:
        d = max(d, 4)      # both pads moved towards each other: li.3
    return d


def pair_columns(devices: list[Device]) -> list[Column]:
    """Pair each pfet with an nfet on the same gate, preferring a shared drain (an inverter)."""
    ns = [d for d in devices if d.kind == "n"]
    ps = [d for d in devices if d.kind == "p"]
    cols = []
    for prefer_shared in (True, False):
        for p in list(ps):
            for n in ns:
                shared = {p.d, p.s} & {n.d, n.s}
                if n.g == p.g and (shared or not prefer_shared):
                    cols.append(Column(n=Placed(n), p=Placed(p)))
                    ns.remove(n)
                    ps.remove(p)
                    break
    cols += [Column(n=Placed(n)) for n in ns] + [Column(p=Placed(p)) for p in ps]
    return cols


def assign_pads(cols: list[Column]) -> list[Column]:
    """nfet-only columns take HIGH pads: their diffusion strips may then rise through the middle
    band, which is what makes the pull-down network routable; every other column is MID."""
    return [replace(c, pad=HIGH if c.p is None else MID) for c in cols]


def row_width(cols: list[Column]) -> int:
    return sum(pitch(a, b) for a, b in zip(cols, cols[1:]))


def positions(cols: list[Column], extra: dict | None = None) -> list[Column]:
    """Gate positions: each column at its smallest pitch from the previous (plus `extra` nodes)."""
    placed, x = [], GATE_MIN + (extra or {}).get(0, 0)
    for i, c in enumerate(cols):
        if i:
            x += pitch(cols[i - 1], c) + (extra or {}).get(i, 0)
        placed.append(replace(c, x=x))
    return placed


def wirelength(cols: list[Column]) -> int:
    """Half-perimeter (x only) of every net over the gates and diffusion terminals."""
    span: dict = {}
    for c in positions(cols):
        for pl in (c.n, c.p):
            if pl:
                for net, x in ((pl.left, c.x - 1), (pl.dev.g, c.x), (pl.right, c.x + 1)):
                    lo, hi = span.get(net, (x, x))
                    span[net] = (min(lo, x), max(hi, x))
    return sum(hi - lo for net, (lo, hi) in span.items() if net not in ("VGND", "VPWR"))


def placement_cost(cols: list[Column]) -> float:
    """Width plus weighted wiring, in grid nodes: what every placement search minimises."""
    return row_width(cols) + WIRE_WEIGHT * wirelength(cols)


def _best_center(center: list[Column], left_end: Column | None, right_start: Column | None,
                 beam: int = 300) -> list[Column]:
    """Beam search over the order and orientation of the shared columns."""
    states = [((), tuple(range(len(center))))]
    for _ in range(len(center)):
        nxt = []
        for seq, rest in states:
            for k in rest:
                for oc in center[k].orientations():
                    cand = seq + (oc,)
                    nxt.append((cand, tuple(r for r in rest if r != k)))
        def cost(state):
            seq = list(state[0])
            full = ([left_end] if left_end else []) + seq
            remaining = 2 * len(state[1])
            return row_width(assign_pads(full)) + remaining
        nxt.sort(key=cost)
        states = nxt[:beam]
    def final(state):
        full = ([left_end] if left_end else []) + list(state[0]) + ([right_start] if right_start else [])
        return placement_cost(assign_pads(full))
    return list(min(states, key=final)[0])


def _pin_contacts_odd(cols: list[Column], pin_nets: set) -> bool:
    """Output pins sit on a diffusion-contact strip: it must be on an odd node (hd li1 track)."""
    found = {}
    for c in cols:
        for pl in (c.n, c.p):
            if pl:
                for net, x in ((pl.left, c.x - 1), (pl.right, c.x + 1)):
                    if net in pin_nets:
                        found[net] = found.get(net, False) or x % 2 == 1
    return all(found.values())


def _fix_parity(cols: list[Column], n_left: int, pin_nets: set):
    """Shift the whole row, or the right half, by one node so every output pin can sit on-grid."""
    options = []
    for extra in ({}, {0: 1}, {n_left + 1: 1}, {0: 1, n_left + 1: 1}):
        placed = positions(cols, extra)
        nodes = placed[-1].x + GATE_MIN
        nodes += nodes % 2
        if _pin_contacts_odd(placed, pin_nets):
            options.append((nodes, placed))
    return min(options, key=lambda o: o[0]) if options else None


def placements(devices: list[Device], pin_nets: set = frozenset({"Q", "Q_b"}), keep: int = 12):
    """Candidate placements, narrowest (then shortest wiring) first: [(columns, width in nodes)].
    The router takes the first one it can complete."""
    half = [d for d in devices if d.side == "q"]
    partner = {d.name: next(m for m in devices if m.name == d.name[:-2] + "_qb")
               for d in half}
    shared = pair_columns([d for d in devices if d.side == ""])
    half_cols = pair_columns(half)
    centers: dict = {}
    scored = []
    for order in itertools.permutations(half_cols):
        for orient in itertools.product(*[list(c.orientations()) for c in order]):
            left = list(orient)
            right = [c.mirrored(partner) for c in reversed(left)]
            ends = (left[-1] if left else None, right[0] if right else None)
            if ends not in centers:
                centers[ends] = _best_center(shared, *ends, beam=60) if shared else []
            cols = assign_pads(left + centers[ends] + right)
            scored.append((placement_cost(cols), cols, len(left)))
    scored.sort(key=lambda s: s[0])
    out, seen = [], set()
    for _, cols, n_left in scored:
        fixed = _fix_parity(cols, n_left, pin_nets)
        key = tuple((c.gate, c.n and c.n.left, c.p and c.p.left) for c in cols)
        if fixed and key not in seen:
            seen.add(key)
            nodes, placed = fixed
            out.append((placed, nodes))
        if len(out) == keep:
            break
    if not out:
        raise ValueError("no placement puts every output pin on the li1 track grid")
    return out
