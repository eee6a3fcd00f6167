"""Placement: devices into gate columns on a row of 0.46 um slots, sharing diffusion where nets allow.

The cell is a row of slots, one hd li1 track apart (x = 0.23 + 0.46 k), each holding one thing:
  G  a gate column (poly, one nfet below and/or one pfet above on the same gate net);
  C  a diffusion-contact column (an li1 strip per row that has a contact there);
  E  empty (the cell ends, and the middle of a diffusion break).
Two neighbouring gates share one C slot where both rows can share diffusion; where a row cannot,
the break takes C E C (difftap.3 needs 0.27 um between the two diffusions).

A SABL cell is placed as: the Q half (columns of the `q` side), the shared devices (link and DPDN),
and the Q_b half as the exact mirror image of the Q half, so both sense nodes see the same
intrinsic capacitance. Orders and orientations are searched by dynamic programming over subsets.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..schematic import Device

E, C, G = "E", "C", "G"
BREAK_SLOTS = 3      # C E C
MAX_UNITS = 13       # subset search is 2^n: the largest SABL middle (xor3 + link) is 11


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


@dataclass(frozen=True)
class Column:
    n: Placed | None = None
    p: Placed | None = None

    @property
    def gate(self) -> str:
        return (self.n or self.p).dev.g

    def row(self, kind: str) -> Placed | None:
        return self.n if kind == "n" else self.p

    @property
    def right(self) -> tuple:
        return (self.n.right if self.n else None, self.p.right if self.p else None)

    @property
    def left(self) -> tuple:
        return (self.n.left if self.n else None, self.p.left if self.p else None)


@dataclass(frozen=True)
class Slot:
    kind: str                       # E, C or G
    column: Column | None = None    # G
    n: tuple = ()                   # C: devices whose n contact is here
    p: tuple = ()                   # C: devices whose p contact is here
    net_n: str | None = None
    net_p: str | None = None


def units(devices: list[Device]) -> list[tuple[Device | None, Device | None]]:
    """Pair each nfet with a pfet on the same gate net (same side), in name order; the rest alone."""
    units, spare_p = [], sorted((d for d in devices if d.kind == "p"), key=lambda d: d.name)
    for n in sorted((d for d in devices if d.kind == "n"), key=lambda d: d.name):
        mate = next((p for p in spare_p if p.g == n.g and p.side == n.side), None)
        if mate:
            spare_p.remove(mate)
        units.append((n, mate))
    units += [(None, p) for p in spare_p]
    return units


def orientations(unit) -> list[Column]:
    n, p = unit
    out = []
    for fn in ((False, True) if n else (None,)):
        for fp in ((False, True) if p else (None,)):
            out.append(Column(n and Placed(n, fn), p and Placed(p, fp)))
    return out


def step(prev: tuple | None, col: Column) -> int:
    """Slots between the previous column (its right nets) and this one: 1 shared C, or a break."""
    if prev is None:
        return 0
    for a, b in zip(prev, col.left):
        if a is not None and b is not None and a != b:
            return BREAK_SLOTS
    return 1


def best_orders(unit_list: list, start: tuple | None = None, end=None) -> dict:
    """Dynamic programme over subsets: for every right-hand interface, the cheapest order of all
    units (slots between columns, plus the step from `start`, plus the step into `end` if given).
    Returns {right interface: (cost, [columns])}."""
    if len(unit_list) > MAX_UNITS:
        raise ValueError(f"{len(unit_list)} units exceed the placer's subset search ({MAX_UNITS})")
    cols = [orientations(u) for u in unit_list]
    full = (1 << len(unit_list)) - 1
    by_mask: list[dict] = [dict() for _ in range(full + 1)]
    by_mask[0][start] = (0, ())
    for mask in range(full + 1):      # adding a unit only raises the mask: increasing order works
        for iface, (cost, path) in by_mask[mask].items():
            for k, options in enumerate(cols):
                if mask & (1 << k):
                    continue
                nxt = by_mask[mask | (1 << k)]
                for col in options:
                    c = cost + step(iface, col)
                    if col.right not in nxt or c < nxt[col.right][0]:
                        nxt[col.right] = (c, path + (col,))
    out = {}
    for iface, (cost, path) in by_mask[full].items():
        extra = step(iface, end) if end is not None else 0
        out[iface] = (cost + extra, list(path))
    return out


def partner_name(name: str) -> str:
    return name[:-3] + "_q" if name.endswith("_qb") else name[:-2] + "_qb"


def mirrored(cols: list[Column], by_name: dict) -> list[Column]:
    """The Q_b half: the Q half reversed, each device replaced by its partner, left and right swapped."""
    def m(pl):
        return pl and Placed(by_name[partner_name(pl.dev.name)], not pl.flip)
    return [Column(m(c.n), m(c.p)) for c in reversed(cols)]


def sequences(unit_list: list) -> dict:
    """Every order and orientation of a few units (identical fingers counted once), cheapest per
    (right interface, gate order): {key: (cost, [columns])}."""
    out: dict = {}
    seen = set()
    for perm in itertools.permutations(range(len(unit_list))):
        sig = tuple(_signature(unit_list[k]) for k in perm)
        if sig in seen:
            continue
        seen.add(sig)
        states = {None: (0, ())}      # orientations along this order, cheapest per interface
        for k in perm:
            nxt: dict = {}
            for iface, (cost, cols) in states.items():
                for col in orientations(unit_list[k]):
                    c = cost + step(iface, col)
                    if col.right not in nxt or c < nxt[col.right][0]:
                        nxt[col.right] = (c, cols + (col,))
            states = nxt
        for iface, (cost, cols) in states.items():
            key = (iface, tuple(c.gate for c in cols))
            if key not in out or cost < out[key][0]:
                out[key] = (cost, list(cols))
    return out


def _signature(unit) -> tuple:
    return tuple((d.kind, d.g, frozenset((d.d, d.s)), d.w) if d else None for d in unit)


def density(cols: list[Column], supplies=("VGND", "VPWR")) -> int:
    """Most signal nets crossing one slot, each net spanning its first to last slot: the met1
    tracks the cell needs."""
    where: dict = {}
    row = slots(cols)
    for k, sl in enumerate(row):
        for net in (sl.net_n, sl.net_p, sl.column.gate if sl.column else None):
            if net and net not in supplies:
                where.setdefault(net, []).append(k)
    spans = [(min(v), max(v)) for v in where.values() if min(v) < max(v)]
    return max((sum(a <= k <= b for a, b in spans) for k in range(len(row))), default=0)


def place(devices: list[Device], tracks: int = 6, keep: int = 8) -> list[list[Column]]:
    """Candidate column orders (narrowest first among those whose net density fits the tracks,
    then the rest by density): the Q half, the shared devices, and the Q_b half as the mirror
    image of the Q half."""
    by_name = {d.name: d for d in devices}
    half = [d for d in devices if d.side == "q"]
    middle = [d for d in devices if d.side not in ("q", "qb")]
    found = []
    if not half:
        for cost, cols in best_orders(units(devices)).values():
            found.append((cost, cols))
    else:
        mids: dict = {}

        def middles(start, end):
            key = (start, end.left if end else None)
            if key not in mids:
                mids[key] = list(best_orders(units(middle), start=start, end=end).values())
            return mids[key]

        for (iface, _), (cost_l, left) in sequences(units(half)).items():
            right = mirrored(left, by_name)
            # the shared devices between the halves ...
            for cost_m, mid in middles(iface, right[0]):
                found.append((2 * cost_l + cost_m, left + mid + right))
            # ... or beside the two halves, which then meet in the middle
            core = left + right
            cost_c = 2 * cost_l + step(left[-1].right, right[0])
            for cost_m, mid in middles(None, core[0]):
                found.append((cost_c + cost_m, mid + core))
            for cost_m, mid in middles(core[-1].right, None):
                found.append((cost_c + cost_m, core + mid))
    dens = [density(cols) for _, cols in found]
    ranked = sorted(((max(0, d - tracks), cost, d, k, cols)
                     for k, ((cost, cols), d) in enumerate(zip(found, dens))), key=lambda v: v[:4])
    return [v[-1] for v in ranked[:keep]]


def slots(cols: list[Column]) -> list[Slot]:
    """The slot row for a column order: E C G (C|C E C) G ... G C E."""
    out = [Slot(E)]

    def contact(n=(), p=()):
        nets_n = {pl.left if i == "L" else pl.right for pl, i in n}
        nets_p = {pl.left if i == "L" else pl.right for pl, i in p}
        assert len(nets_n) <= 1 and len(nets_p) <= 1
        return Slot(C, n=tuple(pl.dev for pl, _ in n), p=tuple(pl.dev for pl, _ in p),
                    net_n=next(iter(nets_n), None), net_p=next(iter(nets_p), None))

    first = cols[0]
    out.append(contact([(first.n, "L")] if first.n else [], [(first.p, "L")] if first.p else []))
    out.append(Slot(G, column=first))
    for prev, col in zip(cols, cols[1:]):
        if step(prev.right, col) == 1:
            n = [(pl, i) for pl, i in ((prev.n, "R"), (col.n, "L")) if pl]
            p = [(pl, i) for pl, i in ((prev.p, "R"), (col.p, "L")) if pl]
            out.append(contact(n, p))
        else:
            first_c, last_c = {"n": [], "p": []}, {"n": [], "p": []}
            for kind in ("n", "p"):
                a, b = prev.row(kind), col.row(kind)
                if a and b and a.right == b.left:      # this row shares across the break
                    first_c[kind] += [(a, "R"), (b, "L")]
                else:
                    if a:
                        first_c[kind].append((a, "R"))
                    if b:
                        last_c[kind].append((b, "L"))
            out += [contact(first_c["n"], first_c["p"]), Slot(E), contact(last_c["n"], last_c["p"])]
        out.append(Slot(G, column=col))
    last = cols[-1]
    out.append(contact([(last.n, "R")] if last.n else [], [(last.p, "R")] if last.p else []))
    out.append(Slot(E))
    return out
