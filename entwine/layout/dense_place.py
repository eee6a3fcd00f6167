"""Dense placement: a gate on every 0.46 um where its neighbours allow (the contacted poly pitch).

Positions are half-sites: position k sits at x = 0.23 k um, so odd positions are hd's li1 tracks
and even ones the site boundaries. A column is one gate (an nfet below and/or a pfet above on the
same gate net) at one position; its diffusion contacts sit `reach` positions to either side (one
for a 0.15 um gate, two for the 0.35 um link). Two neighbouring devices of a row share a contact
where their nets meet, the diffusion runs on without a contact where the junction joins only those
two devices, and a diffusion break keeps BREAK positions between contacts (difftap.3). Every gate
has its contact pad at PAD_Y (hd's NPC band); pads of different nets on neighbouring gates are
offset sideways (up to MAX_SHIFT) to keep poly.2 between them, or the gate moves on. A contact on
a signal net keeps CROSSING positions from every gate, so its li1 can pass the band between the
pads (at 0.23 um from a pad's li1 it could not: li.3); a contact on a rail needs only the gate's
own reach. A gate that is a pin stands on an li1 track (an odd position), its pad under the pin's
mcon.

The order of columns is searched as the slot placer searches it (the Q half, the shared devices,
the Q_b half as the mirror image of the Q half); the positions are then laid left to right, the Q_b
half at the mirror positions of the Q half, so both sense nodes see the same devices and spacing.
Parallel fingers of one switch (same gate and nets) are folded: two gates on one shared middle
terminal, the outer terminals on the same net.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .. import tech as T
from ..schematic import Device
from .place import Column, Placed, partner_name

HALF = T.u(0.23)                 # one position: half the unithd site
EDGE_CONTACT = 2                 # first contact position: its diffusion keeps CELL_EDGE_DIFF (0.135 um) to the edge
BREAK = 3                        # positions between contacts of different nets in a row: difftap.3 (0.27 um)
PAD_W = T.LICON + 2 * T.POLY_ENC_LICON            # poly pad width across the gate (licon.8)
PAD_PITCH = PAD_W + T.POLY_SPACE                  # pads of different nets at one height (poly.2)
MAX_SHIFT = 2 * HALF - PAD_W // 2 - T.GATE_L // 2 - T.POLY_SPACE   # pad offset keeping poly.2 to a neighbour gate
SHIFT_STEP = T.u(0.02)
SUPPLIES = ("VGND", "VPWR")       # contacts on the rails: their li1 runs straight to the rail
MIN_GATE_STEP = 2                # poly.2 between neighbouring gates (0.46 um)
CROSSING = 2                     # a signal contact and the nearest gate: the pads' li1 keeps li.3 to its strip
UNEQUAL = 2                      # a shared contact of two widths and the gate beyond it
MAX_UNITS = 13                   # subset search is 2^n (a doubled maj3 middle is 13)
DENSITY_FITS = 4                 # nets across one position that the met1 tracks left free of pads and contacts carry
KEEP = 24                        # orders legalized per cell, narrowest first


Finger = Placed      # one device as drawn: `flip` puts its source on the left


@dataclass(frozen=True)
class Col(Column):
    """One gate: an nfet below and/or a pfet above (Finger or None)."""

    @property
    def length(self) -> int:
        return max(T.u(f.dev.l) for f in (self.n, self.p) if f)

    @property
    def reach(self) -> int:
        """Positions from the gate to its diffusion contacts (licon.11 to the gate)."""
        need = self.length // 2 + T.LICON_GATE_SPACE + T.LICON // 2
        return -(-need // HALF)

    def nets(self, side: str) -> set:
        return {(f.left if side == "left" else f.right) for f in (self.n, self.p) if f}

    def reach_to(self, side: str) -> int:
        """Positions to the contacts on one side: a signal contact keeps CROSSING from every gate
        so its li1 can pass the pads' band; a supply contact needs only the gate's own reach."""
        if self.nets(side) - set(SUPPLIES):
            return max(self.reach, CROSSING)
        return self.reach


@dataclass(frozen=True)
class Contact:
    row: str
    at: int            # position
    net: str
    devices: tuple     # the devices whose diffusion ends here
    drawn: bool = True # False: a junction of two series devices only (no contact, no li1)


@dataclass(frozen=True)
class Placement:
    cols: tuple
    at: tuple          # gate position of each column
    shift: tuple       # pad offset of each column (internal units)
    contacts: tuple    # Contact
    sites: int
    mirror: int | None = None   # P: the Q_b half's columns sit at P - position of their Q partner

    @property
    def positions(self) -> int:
        return 2 * self.sites


# --- units: the things the order search moves -------------------------------------------------

def _signature(d: Device) -> tuple:
    return (d.kind, d.g, frozenset((d.d, d.s)), d.w, d.l, d.side)


def fold(devices: list[Device]) -> list[tuple]:
    """Group identical parallel devices in pairs (a folded pair shares its middle terminal)."""
    out, pool = [], sorted(devices, key=lambda d: d.name)
    while pool:
        d = pool.pop(0)
        mate = next((e for e in pool if _signature(e) == _signature(d)), None)
        if mate:
            pool.remove(mate)
            out.append((d, mate))
        else:
            out.append((d,))
    return out


def units(devices: list[Device]) -> list[tuple]:
    """Each nfet group paired with pfets on the same gate net and side (name order): a folded pair
    of nfets takes a folded pair of pfets, or two single ones (the foot fingers under the two
    precharge pfets of a half)."""
    groups = fold(devices)
    ns = [g for g in groups if g[0].kind == "n"]
    ps = [g for g in groups if g[0].kind == "p"]
    out = []
    for n in ns:
        same = [p for p in ps if p[0].g == n[0].g and p[0].side == n[0].side]
        mate = next((p for p in same if len(p) == len(n)), None)
        if mate:
            ps.remove(mate)
        elif len(n) == 2 and len([p for p in same if len(p) == 1]) >= 2:
            a, b = [p for p in same if len(p) == 1][:2]
            ps.remove(a)
            ps.remove(b)
            mate = ("distinct", a[0], b[0])
        out.append((n, mate))
    return out + [(None, p) for p in ps]


def _finger_options(group) -> list[list[Finger]]:
    """Every way to draw a group: one device either way round; a folded pair on its shared middle
    terminal; two distinct devices in either order, each either way round."""
    if group is None:
        return [[]]
    if group[0] == "distinct":
        _, a, b = group
        return [[Finger(x, fx), Finger(y, fy)] for x, y in ((a, b), (b, a))
                for fx in (False, True) for fy in (False, True)]
    if len(group) == 1:
        return [[Finger(group[0], f)] for f in (False, True)]
    a, b = group
    return [[Finger(a, f), Finger(b, not f)] for f in (False, True)]


def orientations(unit) -> list[tuple]:
    """Every orientation of a unit as a tuple of columns."""
    n, p = unit
    out = []
    for fns in _finger_options(n):
        for fps in _finger_options(p):
            k = max(len(fns), len(fps))
            out.append(tuple(Col(fns[i] if i < len(fns) else None, fps[i] if i < len(fps) else None)
                             for i in range(k)))
    return out


def _left(cols) -> tuple:
    return tuple(f.left if f else None for f in (cols[0].n, cols[0].p))


def _right(cols) -> tuple:
    return tuple(f.right if f else None for f in (cols[-1].n, cols[-1].p))


def inner(cols) -> int:
    """Order cost inside a unit of several columns."""
    return sum(step(_right([a]), _left([b])) for a, b in zip(cols, cols[1:]))


def step(prev: tuple | None, nxt: tuple) -> int:
    """Order cost between interfaces: 1 where every row shares or is free, BREAK + 1 otherwise."""
    if prev is None:
        return 0
    clash = any(a is not None and b is not None and a != b for a, b in zip(prev, nxt))
    return BREAK + 1 if clash else 1


def best_orders(unit_list: list, start: tuple | None = None) -> dict:
    """Dynamic programme over subsets: for every right-hand interface the cheapest order of all
    units. Returns {right interface: (cost, [columns])}."""
    if len(unit_list) > MAX_UNITS:
        raise ValueError(f"{len(unit_list)} units exceed the dense placer's subset search ({MAX_UNITS})")
    opts = [orientations(u) for u in unit_list]
    full = (1 << len(unit_list)) - 1
    by_mask: list[dict] = [dict() for _ in range(full + 1)]
    by_mask[0][start] = (0, ())
    for mask in range(full + 1):
        for iface, (cost, path) in by_mask[mask].items():
            for k, options in enumerate(opts):
                if mask & (1 << k):
                    continue
                nxt = by_mask[mask | (1 << k)]
                for cols in options:
                    c = cost + step(iface, _left(cols)) + inner(cols)
                    r = _right(cols)
                    if r not in nxt or c < nxt[r][0]:
                        nxt[r] = (c, path + cols)
    return {iface: (cost, list(path)) for iface, (cost, path) in by_mask[full].items()}


def sequences(unit_list: list) -> list[list[Col]]:
    """Every order and orientation of a few units (identical units counted once), cheapest per
    (right interface, gate order)."""
    out: dict = {}
    seen = set()
    for perm in itertools.permutations(range(len(unit_list))):
        sig = tuple(tuple(_signature(d) for g in unit_list[k] if g for d in g if isinstance(d, Device))
                    for k in perm)
        if sig in seen:
            continue
        seen.add(sig)
        states = {None: (0, ())}
        for k in perm:
            nxt: dict = {}
            for iface, (cost, cols) in states.items():
                for o in orientations(unit_list[k]):
                    c = cost + step(iface, _left(o)) + inner(o)
                    r = _right(o)
                    if r not in nxt or c < nxt[r][0]:
                        nxt[r] = (c, cols + o)
            states = nxt
        for iface, (cost, cols) in states.items():
            key = (iface, tuple(c.gate for c in cols))
            if key not in out or cost < out[key][0]:
                out[key] = (cost, list(cols))
    return [cols for _, cols in sorted(out.values(), key=lambda v: v[0])]


def mirrored(cols: list[Col], by_name: dict) -> list[Col]:
    """The Q_b half: the Q half reversed, each device replaced by its partner, left and right swapped."""
    def m(f):
        return f and Finger(by_name[partner_name(f.dev.name)], not f.flip)
    return [Col(m(c.n), m(c.p)) for c in reversed(cols)]


# --- positions ------------------------------------------------------------------------------

class _Rows:
    """Left-to-right state: per row the last contact (position, net, index in `contacts`), the last
    gate and the last pad (x, net, gate position)."""

    def __init__(self):
        self.last = {"n": None, "p": None}
        self.gate = None
        self.pad = None
        self.contacts: list = []   # [row, position, net, devices]
        self.crossing: list = []   # positions of signal contacts (no gate within CROSSING - 1)

    def copy(self) -> "_Rows":
        new = _Rows()
        new.last, new.gate, new.pad = dict(self.last), self.gate, self.pad
        new.crossing = list(self.crossing)
        new.contacts = [list(c) for c in self.contacts]
        return new


def _pad_shift(state: _Rows, col: Col, g: int, want: int | None):
    """The smallest pad offset at position g (or `want`, for a mirrored column) keeping poly.2 to
    the previous pad; None when none fits. Pads of one net on neighbouring gates join."""
    lo = -MAX_SHIFT
    if state.pad is not None:
        px, pnet, pg = state.pad
        if pnet != col.gate or g - pg > 2:
            lo = max(lo, px + PAD_PITCH - g * HALF)
    lo = -(-lo // SHIFT_STEP) * SHIFT_STEP
    if want is not None:
        return want if lo <= want <= MAX_SHIFT else None
    return lo if lo <= MAX_SHIFT else None


def _row_ok(state: _Rows, col: Col, g: int) -> bool:
    if state.gate is not None and g - state.gate < MIN_GATE_STEP:
        return False          # poly.2 between neighbouring gates
    if any(abs(g - c) < CROSSING for c in state.crossing[-4:]):
        return False          # a signal contact's strip passes the band here
    if state.gate is not None and col.nets("left") - set(SUPPLIES) and g - col.reach_to("left") - state.gate < CROSSING:
        return False
    for kind in ("n", "p"):
        f = col.row(kind)
        if not f:
            continue
        c = g - col.reach_to("left")
        if c < EDGE_CONTACT:
            return False
        last = state.last[kind]
        if last is None:
            continue
        at, net, index = last
        if net == f.left:
            if c < at:
                return False  # shares the previous contact: the gate keeps its reach to it
            if any(d.w != f.dev.w for d in state.contacts[index][3]) and g - at < UNEQUAL:
                return False  # the wider diffusion keeps poly.7 past its gate and poly.4 to the other
        elif c < at + BREAK:
            return False
    return True


def _put(state: _Rows, col: Col, g: int, s: int):
    for kind in ("n", "p"):
        f = col.row(kind)
        if not f:
            continue
        last = state.last[kind]
        if last is not None and last[1] == f.left:
            state.contacts[last[2]][3] += (f.dev,)   # shared with the previous device
        else:
            state.contacts.append([kind, g - col.reach_to("left"), f.left, (f.dev,)])
            if f.left not in SUPPLIES:
                state.crossing.append(g - col.reach_to("left"))
        state.contacts.append([kind, g + col.reach_to("right"), f.right, (f.dev,)])
        if f.right not in SUPPLIES:
            state.crossing.append(g + col.reach_to("right"))
        state.last[kind] = (g + col.reach_to("right"), f.right, len(state.contacts) - 1)
    state.gate = g
    state.pad = (g * HALF + s, col.gate, g)


def _first(state: _Rows, col: Col, pins=()):
    """The first legal position after the last gate, and its pad offset. A gate that is a pin
    stands on an li1 track (an odd position): its pad takes the pin's mcon."""
    g = (state.gate + 2) if state.gate is not None else 1
    while True:
        if (col.gate not in pins or g % 2) and _row_ok(state, col, g):
            s = _pad_shift(state, col, g, None)
            if s is not None:
                return g, s
        g += 1


def legalize(cols: list[Col], partner: dict, pins=()):
    """Positions left to right, each column at the first position its row, poly and pad rules allow;
    a column listed in `partner` (index -> index of its mirror) sits at P - position of its partner,
    with the smallest even P for which every column is legal. Returns (positions, shifts, contacts,
    P or None)."""
    state, at, shift = _Rows(), [], []
    k = 0
    while k < len(cols) and k not in partner:
        g, s = _first(state, cols[k], pins)
        _put(state, cols[k], g, s)
        at.append(g)
        shift.append(s)
        k += 1
    if k == len(cols):
        return at, shift, state.contacts, None
    lowest = at[partner[k]] + state.gate + 2
    for P in range(lowest + lowest % 2, lowest + 8 * len(cols), 2):
        trial, tat, tsh = state.copy(), list(at), list(shift)
        for j in range(k, len(cols)):
            if j in partner:
                g, s = P - at[partner[j]], -shift[partner[j]]
                if not _row_ok(trial, cols[j], g) or _pad_shift(trial, cols[j], g, s) is None:
                    break
            else:
                g, s = _first(trial, cols[j], pins)
            _put(trial, cols[j], g, s)
            tat.append(g)
            tsh.append(s)
        else:
            return tat, tsh, trial.contacts, P
    raise ValueError("no mirror position fits")   # cannot happen: a wide enough P always fits


def _uncontacted(net: str, counts: dict, pins, gates) -> bool:
    return counts.get(net, 0) == 2 and net not in pins and net not in gates


def finish(cols: list[Col], at: list, shift: list, raw: list, devices: list[Device], pins,
           mirror: int | None = None) -> Placement:
    counts: dict = {}
    for d in devices:
        for n in (d.d, d.s):
            counts[n] = counts.get(n, 0) + 1
    gates = {d.g for d in devices}
    contacts = tuple(Contact(kind, pos, net, devs, drawn=not (len(devs) == 2 and _uncontacted(net, counts, pins, gates)))
                     for kind, pos, net, devs in raw)
    last = max(c.at for c in contacts)
    sites = -(-(last + EDGE_CONTACT) // 2)   # the last contact keeps EDGE_CONTACT to the right edge
    return Placement(tuple(cols), tuple(at), tuple(shift), contacts, sites, mirror)


def orders(devices: list[Device]) -> list[tuple[list[Col], dict]]:
    """Column orders with their mirror map: Q half + shared + Q_b half, or the shared devices
    beside the two halves; cells without halves take the best orders of all units."""
    by_name = {d.name: d for d in devices}
    half = [d for d in devices if d.side == "q"]
    middle = [d for d in devices if d.side not in ("q", "qb")]
    out = []
    if not half:
        for _, cols in best_orders(units(devices)).values():
            out.append((cols, {}))
        return out
    mids = {}

    def middle_orders(start):
        if start not in mids:
            mids[start] = [cols for _, cols in sorted(best_orders(units(middle), start=start).values(),
                                                       key=lambda v: v[0])] if middle else [[]]
        return mids[start]

    for left in sequences(units(half)):
        right = mirrored(left, by_name)
        n = len(left)
        for mid in middle_orders(_right(left)):
            cols = left + mid + right
            m = len(left) + len(mid)
            out.append((cols, {m + j: n - 1 - j for j in range(n)}))
        core = left + right
        for mid in middle_orders(None):
            cols = mid + core
            out.append((cols, {len(mid) + n + j: len(mid) + n - 1 - j for j in range(n)}))
    return out


def place(devices: list[Device], pins=(), keep: int = KEEP) -> list[Placement]:
    """Legal placements, narrowest first (at most `keep`)."""
    found, seen = [], set()
    for cols, partner in orders(devices):
        key = tuple((c.n and (c.n.dev.name, c.n.flip), c.p and (c.p.dev.name, c.p.flip)) for c in cols)
        if key in seen:
            continue
        seen.add(key)
        at, shift, raw, mirror = legalize(cols, partner, [p for p in pins if p not in SUPPLIES])
        found.append(finish(cols, at, shift, raw, devices, pins, mirror))
    found.sort(key=lambda pl: (max(0, density(pl) - DENSITY_FITS), pl.sites, density(pl), pl.at))
    return found[:keep]


def density(pl: Placement) -> int:
    """Most signal nets spanning one position (each from its first to its last contact or gate):
    what the router has to carry across there."""
    where: dict = {}
    for c in pl.contacts:
        if c.drawn and c.net not in SUPPLIES:
            where.setdefault(c.net, []).append(c.at)
    for col, g in zip(pl.cols, pl.at):
        if col.gate not in SUPPLIES:
            where.setdefault(col.gate, []).append(g)
    spans = [(min(v), max(v)) for v in where.values() if min(v) < max(v)]
    return max((sum(a <= k <= b for a, b in spans) for k in range(pl.positions + 1)), default=0)


def occupancy(pl: Placement) -> dict:
    """Gates per row against the gates a row of the cell's width holds at the contacted pitch (one
    per site, less the two edge sites)."""
    return {"n": sum(1 for c in pl.cols if c.n), "p": sum(1 for c in pl.cols if c.p), "of": pl.sites - 2}
