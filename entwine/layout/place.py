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
    tracks the cell needs. A strapped gate (strap_plan) reaches its net in poly, not met1."""
    where: dict = {}
    row = slots(cols)
    strapped = set(strap_plan(cols) or {})
    for k, sl in enumerate(row):
        gate = sl.column.gate if sl.column and id(sl.column) not in strapped else None
        for net in (sl.net_n, sl.net_p, gate):
            if net and net not in supplies:
                where.setdefault(net, []).append(k)
    spans = [(min(v), max(v)) for v in where.values() if min(v) < max(v)]
    return max((sum(a <= k <= b for a, b in spans) for k in range(len(row))), default=0)


def strappable(col: Column) -> bool:
    """A p-only column of a shared device (a DPDN node's precharge pfet, gate CLK)."""
    return col.n is None and col.p.dev.side == ""


def strap_plan(cols: list[Column]) -> dict | None:
    """Poly straps for the strappable columns: {id(column): index of its anchor}, the nearest column
    with the same gate net and a gate contact, reached over columns with no pfet (the strap runs in
    the p row's empty band, where only n-only columns stand). {} when there is nothing to strap;
    None when a strappable column has no anchor (the placement is refused)."""
    def anchor(c: Column, gate: str) -> bool:
        return c.gate == gate and not strappable(c)

    plan = {}
    for k, col in enumerate(cols):
        if not strappable(col):
            continue
        found = []   # the nearest anchor on each side, left first
        for way in (-1, 1):
            j = k + way
            while 0 <= j < len(cols) and not anchor(cols[j], col.gate) and (cols[j].p is None or strappable(cols[j])):
                j += way
            if 0 <= j < len(cols) and anchor(cols[j], col.gate):
                found.append(j)
        if not found:
            return None
        plan[id(col)] = min(found, key=lambda j: abs(j - k))
    return plan


def added_slots(cols: list[Column], k: int, col: Column) -> int:
    """Slots that inserting `col` before cols[k] adds: its gate and the steps on either side, less
    the step it replaces."""
    left = cols[k - 1].right if k > 0 else None
    right = cols[k] if k < len(cols) else None
    before = step(left, right) if left is not None and right is not None else 0
    after = 1 + (step(left, col) if left is not None else 0) + (step(col.right, right) if right is not None else 0)
    return after - before


def with_p_only(cols: list[Column], lo: int, hi: int, extras: list) -> list[Column]:
    """Insert p-only units (the DPDN nodes' precharge pfets: the middle's p row is otherwise empty)
    one at a time where they add the fewest slots, then the lowest net density, between column
    positions lo and hi (insertion before cols[k]); a placement whose pfet cannot be strapped comes
    last. In a diffusion break of the n row (C E C) a p-only gate takes the empty slot and adds
    only itself."""
    for unit in extras:
        options = sorted((added_slots(cols, k, col), k, n) for k in range(lo, hi + 1)
                         for n, col in enumerate(orientations(unit)))
        best = None
        for cost, k, n in options:
            if best is not None and cost > best[0][1]:
                break      # the rest add more slots than the best so far
            trial = cols[:k] + [orientations(unit)[n]] + cols[k:]
            key = (strap_plan(trial) is None, cost, density(trial))
            if best is None or key < best[0]:
                best = (key, trial)
        cols, hi = best[1], hi + 1
    return cols


def place(devices: list[Device], tracks: int = 6, keep: int = 8) -> list[list[Column]]:
    """Candidate column orders (narrowest first among those whose net density fits the tracks,
    then the rest by density): the Q half, the shared devices, and the Q_b half as the mirror
    image of the Q half. Shared p-only devices are inserted into the shared block after its
    n columns are ordered (with_p_only), which keeps the subset search small."""
    by_name = {d.name: d for d in devices}
    half = [d for d in devices if d.side == "q"]
    middle = [d for d in devices if d.side not in ("q", "qb")]
    extras = [u for u in units(middle) if u[0] is None]
    middle_units = [u for u in units(middle) if u[0] is not None]
    found = []   # (columns, first and last+1 position of the shared block)
    if not half:
        for _, cols in best_orders(units(devices)).values():
            found.append((cols, 0, len(cols)))
    else:
        mids: dict = {}

        def middles(start, end):
            key = (start, end.left if end else None)
            if key not in mids:
                mids[key] = [cols for _, cols in best_orders(middle_units, start=start, end=end).values()]
            return mids[key]

        for (iface, _), (_, left) in sequences(units(half)).items():
            right = mirrored(left, by_name)
            # the shared devices between the halves ...
            for mid in middles(iface, right[0]):
                found.append((left + mid + right, len(left), len(left) + len(mid)))
            # ... or beside the two halves, which then meet in the middle
            core = left + right
            for mid in middles(None, core[0]):
                found.append((mid + core, 0, len(mid)))
            for mid in middles(core[-1].right, None):
                found.append((core + mid, len(core), len(core) + len(mid)))
    if extras:
        # only the most promising arrangements get the p-only units: those where a column with
        # the units' gate borders the shared block (a strap can reach it), by density and width
        gate = extras[0][1].g
        def borders(cols, lo, hi):
            return any(0 <= j < len(cols) and cols[j].gate == gate for j in (lo - 1, hi))
        pre = sorted(((not borders(*f), max(0, density(f[0]) - tracks), len(slots(f[0])), k, f)
                      for k, f in enumerate(found)), key=lambda v: v[:4])
        found = [with_p_only(cols, lo, hi, extras) for *_, (cols, lo, hi) in pre[:4 * keep]]
        found = [cols for cols in found if strap_plan(cols) is not None]
    else:
        found = [cols for cols, _, _ in found]
    ranked = sorted(((max(0, d - tracks), len(slots(cols)), d, k, cols)
                     for k, (cols, d) in enumerate((cols, density(cols)) for cols in found)), key=lambda v: v[:4])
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
