"""Dense routing: a maze router on li1 (both directions) and met1 (hd's horizontal met1 tracks, with
vertical jogs), met2 only where those two cannot close the cell; every wire is checked against every
drawn shape when it is laid, so what it returns is legal by construction (Magic and the KLayout deck
judge it all the same).

The grid: li1 nodes at every position (0.23 um apart, dense_place.HALF) and every 0.085 um in y;
met1 (and met2) nodes at every position on hd's six met1 tracks (route.tracks); an mcon joins li1 and
met1 where a met1 track crosses, a via1 met1 and met2. A wire is the union of squares on its nodes
(li1 0.17 um, metals 0.14 um), so each step adds one rectangle; a step is legal when its rectangle
overlaps or abuts only shapes of its own net, keeps the layer's spacing to every other shape (square
corners: conservative) and stays half a spacing inside the cell's sides; a notch against its own
net, which no single step can judge, is checked on the finished cell (dense_cell.spacing_errors).
The balanced pairs of a cell with mirrored halves (the sense nodes, the outputs) are routed first,
each net along the mirror image of the other's wire, and fixed; the other nets pay HALO to pass
beside them, so what couples to one net of a pair couples to its image too (balance, charge spread).
The other nets are routed together by negotiated congestion (as PathFinder): each net's terminals are
joined one at a time (Dijkstra from its tree to the nearest unconnected terminal), crossing other
nets' wires at a price that rises every round, until no two nets' wires meet. A pin with one
terminal (a gate pad on an li1 track) takes its mcon and a met1 pad of met1's minimum area first;
the others after routing, or first on a second try. Refused with the reason when nothing closes.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .. import tech as T
from .dense_place import HALF
from .geometry import Rect
from .route import RouteError, tracks

LI_HALF = T.LICON // 2                     # li1 wire half-width (li.1: 0.17 um)
Y_STEP = T.u(0.085)                        # li1 grid in y
MCON_HALF = T.LICON // 2                   # mcon is 0.17 um (ct.1), as licon
MCON_SPACE = T.u(0.19)                     # ct.2
M1_HALF = T.u(0.07)                        # met1 wire half-width (met1.1: 0.14 um)
COST_LI_X, COST_LI_Y, COST_M1_X, COST_M1_Y, COST_VIA = 12, 2, 6, 30, 20   # li1 the vertical layer, met1 the horizontal one
COST_M2_X, COST_M2_Y, COST_VIA1 = 20, 40, 80    # met2 only where li1 and met1 cannot close (it blocks the block's met2)
VIA1_HALF = T.u(0.13)                      # Magic's via1 contact (0.15 um cut + 0.055 um border, via.1a/via.4a)
VIA1_SPACE = T.u(0.17)                     # via.2 (cuts 0.17 apart: contacts 0.06 um apart, Magic's rule is on cuts)
VIA1_ENC_DIR = T.u(0.03)                   # via.5a / met2 enclosure: 0.085 um in one direction (0.055 in the contact)
M2_HALF = T.u(0.07)                        # met2.1 0.14 um
M2_SPACE = T.u(0.14)                       # met2.2

OFF_MIRROR = 30                            # a balanced net's step off its partner's mirror image
HALO, HALO_REACH = 40, T.u(0.34)           # other nets' steps beside a balanced pair (two li1 pitches)
PAIR_PASSES = 2                            # each net of a balanced pair laid again along the other's image
CUTS = ("mcon", "via1")                    # two cuts of one net are one cut or keep the spacing (ct.2, via.2)
ROUNDS = 20
PENALTY = 40
HISTORY_STEP = 10
VIA_RETRIES = 6                            # searches of one connection with its crowded vias barred


@dataclass
class World:
    """Every drawn shape on the routing layers, bucketed along x."""
    spacing: dict
    width: int = 0      # the cell's: shapes keep half a spacing from each side, so abutted cells keep it
    shapes: dict = field(default_factory=lambda: {"li1": [], "mcon": [], "met1": [], "via1": [], "met2": []})
    buckets: dict = field(default_factory=dict)
    BUCKET = 4 * HALF

    def add(self, layer: str, r: Rect, net: str):
        self.shapes[layer].append((r, net))
        for b in range(r.x1 // self.BUCKET - 1, r.x2 // self.BUCKET + 2):
            self.buckets.setdefault((layer, b), []).append((r, net))

    def near(self, layer: str, r: Rect):
        seen = set()
        for b in range(r.x1 // self.BUCKET, r.x2 // self.BUCKET + 1):
            for item in self.buckets.get((layer, b), ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def legal(self, layer: str, r: Rect, net: str, own: bool = True) -> bool:
        """No other net overlaps, abuts or comes within the layer's spacing; the net's own shapes
        may overlap or abut, but not touch at a corner only or come near without touching (a
        notch under the spacing rule; `own` False skips that: the caller joins them)."""
        sp = self.spacing[layer]
        if self.width and (r.x1 < -(-sp // 2) or r.x2 > self.width - -(-sp // 2)):
            return False
        for r2, n2 in self.near(layer, r):
            ox = min(r.x2, r2.x2) - max(r.x1, r2.x1)
            oy = min(r.y2, r2.y2) - max(r.y1, r2.y1)
            touch = (ox > 0 and oy >= 0) or (ox >= 0 and oy > 0)
            if n2 == net and (r2 == r if layer in CUTS else (touch or not own)):
                continue      # a cut of the net's own is the same cut or keeps the cut spacing
            if ox >= 0 and oy >= 0:
                return False      # another net's short, or a corner touch
            if max(0, -ox) < sp and max(0, -oy) < sp:
                return False
        return True

    def conflicts(self, layer: str, r: Rect, net: str) -> int:
        """Shapes of other nets that `r` would short or come too close to."""
        sp, n = self.spacing[layer], 0
        for r2, n2 in self.near(layer, r):
            if n2 == net:
                continue
            ox = min(r.x2, r2.x2) - max(r.x1, r2.x1)
            oy = min(r.y2, r2.y2) - max(r.y1, r2.y1)
            if (ox >= 0 and oy >= 0) or (max(0, -ox) < sp and max(0, -oy) < sp):
                n += 1
        return n

def rules(tpl: T.Template) -> dict:
    """Router layer -> (minimum width, minimum spacing) as drawn (li.1/li.3, ct.1/ct.2, met1.1/met1.2,
    Magic's via1 contact and its cut spacing, met2.1/met2.2)."""
    return {"li1": (tpl.li1.width, tpl.li1.spacing), "mcon": (T.LICON, MCON_SPACE),
            "met1": (tpl.met1.width, tpl.met1.spacing),
            "via1": (2 * VIA1_HALF, VIA1_SPACE - 2 * T.u(0.055)), "met2": (2 * M2_HALF, M2_SPACE)}


def world(tpl: T.Template, width: int = 0) -> World:
    return World({layer: space for layer, (_, space) in rules(tpl).items()}, width)


@dataclass
class Grid:
    positions: int
    levels: list       # li1 y values
    tracks: list       # met1 y values (and met2's, where allowed)
    met2: bool = False

    def xy(self, node) -> tuple[int, int]:
        layer, k, j = node
        return k * HALF, (self.levels[j] if layer == "li1" else self.tracks[j])   # met1, met2: tracks


def grid(positions: int, tpl: T.Template, rail_li_half: int, met2: bool = False) -> Grid:
    lo = rail_li_half + tpl.li1.spacing + LI_HALF
    levels = list(range(-(-lo // Y_STEP) * Y_STEP, tpl.height - lo + 1, Y_STEP))
    return Grid(positions, levels, tracks(tpl), met2)


def node_rect(g: Grid, node) -> Rect:
    x, y = g.xy(node)
    h = {"li1": LI_HALF, "met1": M1_HALF, "met2": M2_HALF}[node[0]]
    return Rect(x - h, y - h, x + h, y + h)


def span(a: Rect, b: Rect) -> Rect:
    return Rect(min(a.x1, b.x1), min(a.y1, b.y1), max(a.x2, b.x2), max(a.y2, b.y2))


def via_shapes(g: Grid, k: int, t: int, tpl: T.Template, pad: tuple | None = None) -> list:
    """mcon, its li1 landing and the met1 pad (enclosure 0.03 um across, 0.06 um along the track,
    or the half-sizes `pad` gives)."""
    x, y = k * HALF, g.tracks[t]
    px, py = pad or (MCON_HALF + tpl.mcon_enc_m1[1], MCON_HALF + tpl.mcon_enc_m1[0])
    return [("mcon", Rect(x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)),
            ("li1", Rect(x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF)),
            ("met1", Rect(x - px, y - py, x + px, y + py))]


def via1_shapes(g: Grid, k: int, t: int) -> list:
    """Magic's via1 contact and its met1 and met2 pads (0.085 um beyond the cut along the track)."""
    x, y = k * HALF, g.tracks[t]
    v, e = VIA1_HALF, VIA1_HALF + VIA1_ENC_DIR
    return [("via1", Rect(x - v, y - v, x + v, y + v)), ("met1", Rect(x - e, y - v, x + e, y + v)),
            ("met2", Rect(x - e, y - v, x + e, y + v))]


def level_of(g: Grid, y: int) -> int | None:
    return g.levels.index(y) if y in g.levels else None


def moves(g: Grid, node, tpl: T.Template):
    """(next node, cost, shapes) of every step from a node."""
    layer, k, j = node
    r = node_rect(g, node)
    if layer == "li1":
        for dk in (-1, 1):
            if 0 <= k + dk <= g.positions:
                n2 = ("li1", k + dk, j)
                yield n2, COST_LI_X, [("li1", span(r, node_rect(g, n2)))]
        for dj in (-1, 1):
            if 0 <= j + dj < len(g.levels):
                n2 = ("li1", k, j + dj)
                yield n2, COST_LI_Y, [("li1", span(r, node_rect(g, n2)))]
        y = g.levels[j]
        if y in g.tracks:
            t = g.tracks.index(y)
            yield ("met1", k, t), COST_VIA, via_shapes(g, k, t, tpl)
    else:
        cx, cy = (COST_M1_X, COST_M1_Y) if layer == "met1" else (COST_M2_X, COST_M2_Y)
        for dk in (-1, 1):
            if 0 <= k + dk <= g.positions:
                n2 = (layer, k + dk, j)
                yield n2, cx, [(layer, span(r, node_rect(g, n2)))]
        for dj in (-1, 1):
            if 0 <= j + dj < len(g.tracks):
                n2 = (layer, k, j + dj)
                yield n2, cy, [(layer, span(r, node_rect(g, n2)))]
        if layer == "met1":
            lj = level_of(g, g.tracks[j])
            if lj is not None:
                yield ("li1", k, lj), COST_VIA, via_shapes(g, k, j, tpl)
            if g.met2:
                yield ("met2", k, j), COST_VIA1, via1_shapes(g, k, j)
        else:
            yield ("met1", k, j), COST_VIA1, via1_shapes(g, k, j)


def covered(g: Grid, w: World, shapes: list, net: str) -> set:
    """Grid nodes whose square overlaps one of `shapes` (layer, Rect) and is legal for the net."""
    out = set()
    for layer, r in shapes:
        if layer not in ("li1", "met1"):
            continue
        h = LI_HALF if layer == "li1" else M1_HALF
        ys = g.levels if layer == "li1" else g.tracks
        for k in range(max(0, (r.x1 - h) // HALF), min(g.positions, (r.x2 + h) // HALF + 1) + 1):
            for j, y in enumerate(ys):
                node = (layer, k, j)
                nr = node_rect(g, node)
                if min(nr.x2, r.x2) > max(nr.x1, r.x1) and min(nr.y2, r.y2) > max(nr.y1, r.y1) \
                        and w.legal(layer, nr, net, own=False):
                    out.add(node)
    return out


def search(g: Grid, w: World, net: str, sources: set, targets: set, tpl: T.Template,
           soft: World | None = None, penalty: int = 0, history: dict | None = None,
           layers=("li1", "met1", "met2"), banned=frozenset()):
    """Cheapest legal path from any source node to any target node: [(node, shapes)]. With `soft`
    (the other nets' current wires), crossing them is allowed at `penalty` per shape and the
    node's `history` (negotiated congestion, as PathFinder)."""
    dist = {s: 0 for s in sources}
    prev: dict = {}
    heap = [(0, s) for s in sources]
    heapq.heapify(heap)
    history = history or {}
    while heap:
        d, node = heapq.heappop(heap)
        if d > dist.get(node, 1 << 60):
            continue
        if node in targets:
            path = []
            while node in prev:
                before, shapes = prev[node]
                path.append((node, shapes))
                node = before
            return path[::-1]
        for n2, c, shapes in moves(g, node, tpl):
            if n2[0] not in layers or n2 in banned:
                continue
            nd = d + c + history.get(n2, 0)
            if nd >= dist.get(n2, 1 << 60):
                continue
            if not all(w.legal(layer, r, net, own=False) for layer, r in shapes):
                continue      # a notch against the net's own wire is judged on the whole cell (dense_cell)
            if soft is not None:
                nd += penalty * sum(soft.conflicts(layer, r, net) for layer, r in shapes)
                if nd >= dist.get(n2, 1 << 60):
                    continue
            dist[n2] = nd
            prev[n2] = (node, shapes)
            heapq.heappush(heap, (nd, n2))
    return None


@dataclass
class Routed:
    shapes: list                 # (layer, Rect, net): li1 wires, mcons, met1
    landings: dict               # pin -> li1 Rect on an li1 track under its mcon
    li1_tracks: int              # distinct li1 y levels with a horizontal wire
    met1_tracks: int             # distinct met1 tracks used
    of_tracks: int               # met1 tracks the cell had
    met2: int = 0                # met2 wire steps (a cell that needs none has 0)


def _terminals(fixed: list) -> dict:
    """net -> list of terminals (each a list of (layer, Rect)); the caller gives a supply's rail and
    everything touching it as one terminal (dense_cell.fixed_terminals)."""
    out: dict = {}
    for net, shapes in fixed:
        out.setdefault(net, []).append(shapes)
    return out


def route(fixed: list, obstacles: list, positions: int, tpl: T.Template, rail_li_half: int,
          pins=(), supplies=("VGND", "VPWR"), mirror=None) -> Routed:
    """li1 and met1 alone first; met2 only when they cannot close the cell. `mirror`: (P, pairs):
    each pair's nets are routed first, the second along the mirror image (position k -> P - k) of
    the first's wire wherever that is legal."""
    try:
        return route_layers(fixed, obstacles, positions, tpl, rail_li_half, pins, supplies, False, mirror)
    except RouteError as first:
        try:
            return route_layers(fixed, obstacles, positions, tpl, rail_li_half, pins, supplies, True, mirror)
        except RouteError as second:
            raise RouteError(f"li1 and met1: {first}; with met2: {second}") from None


def route_layers(fixed, obstacles, positions, tpl, rail_li_half, pins, supplies, met2: bool, mirror=None) -> Routed:
    """route_once, with a pin that found no landing after routing landed first on the next try."""
    early: set = set()
    while True:
        try:
            return route_once(fixed, obstacles, positions, tpl, rail_li_half, pins, supplies, early, met2, mirror)
        except LandingError as e:
            if e.pin in early:
                raise
            early.add(e.pin)


class LandingError(RouteError):
    def __init__(self, pin: str):
        super().__init__(f"pin {pin} has no legal mcon landing on an li1 track")
        self.pin = pin


def route_once(fixed: list, obstacles: list, positions: int, tpl: T.Template, rail_li_half: int,
               pins, supplies, early, met2: bool, mirror=None) -> Routed:
    """fixed: [(net, [(layer, Rect)])] terminals to connect (a supply's first terminal is its rail);
    obstacles: [(layer, Rect, net)] drawn shapes that need no routing. Nets are routed together
    by negotiated congestion: every net is laid ignoring the others' wires at a price that rises
    each round, and a node where wires met costs more in every later round, until no two nets'
    wires touch or come within spacing (at most ROUNDS rounds). Each pin gets its landing first."""
    g = grid(positions, tpl, rail_li_half, met2)
    terms = {n: list(t) for n, t in _terminals(fixed).items()}
    nets = sorted((n for n, t in terms.items() if len(t) > 1), key=lambda n: (_width(terms[n]), n))
    hard = world(tpl, positions * HALF)
    for layer, r, net in obstacles:
        hard.add(layer, r, net)
    for net, ts in terms.items():
        for t in ts:
            for layer, r in t:
                hard.add(layer, r, net)
    landings, landed = {}, []   # a pin of one terminal lands first (its pad is on an li1 track)
    for pin in pins:
        if pin in supplies or pin not in terms or (len(terms[pin]) > 1 and pin not in early):
            continue
        shapes = _landed(g, hard, pin, tpl, landings, landed)
        terms[pin][0] = terms[pin][0] + shapes
    wires: dict = {}      # net -> [(node, shapes)]
    for a, b in (mirror[1] if mirror else ()):   # the balanced pairs first, into `hard`
        if a in nets and b in nets:
            _route_pair(g, hard, terms, a, b, mirror[0], tpl, wires)
            nets = [n for n in nets if n not in (a, b)]
    paired = set(wires)
    history: dict = halo(g, [s for n in paired for s in _shapes(wires[n]) + [x for t in terms[n] for x in t]])
    penalty = PENALTY
    clash: list = []
    for _ in range(ROUNDS):
        for net in nets:
            wires.pop(net, None)
            soft = world(tpl)
            for other, path in wires.items():
                if other in paired:
                    continue       # in `hard` already
                for _, shapes in path:
                    for layer, r in shapes:
                        soft.add(layer, r, other)
            got = _connect(g, hard, net, terms[net], tpl, soft, penalty, history)
            if got is None:
                raise RouteError(f"net {net} does not connect even through other nets' wires")
            wires[net] = got
        clash = _clashes(wires, tpl)
        if not clash:
            break
        for _, node in clash:
            history[node] = history.get(node, 0) + HISTORY_STEP
        penalty = penalty * 3 // 2
    else:
        names = sorted({n for n, _ in clash})
        raise RouteError(f"wires of {len(names)} nets still clash after {ROUNDS} rounds ({', '.join(names[:6])})")
    added = []
    for net, path in wires.items():
        for _, shapes in path:
            for layer, r in shapes:
                if net not in paired:
                    hard.add(layer, r, net)
                added.append((layer, r, net))
    for pin in pins:             # the others where their wire allows, after routing
        if pin in supplies or pin not in terms or pin in landings:
            continue
        via = next((r for layer, r, net in added if net == pin and layer == "mcon"
                    and ((r.x1 + r.x2) // 2) % (2 * HALF) == HALF), None)
        if via is not None:
            landings[pin] = Rect(via.x1, via.y1, via.x2, via.y2)
            continue
        _landed(g, hard, pin, tpl, landings, landed)
    return _summary(added + landed, landings, g)


class _OffMirror:
    """search's node cost (its `history`) for the second net of a balanced pair: OFF_MIRROR off the
    mirror image of the first net's wire."""

    def __init__(self, along: set):
        self.along = along

    def get(self, node, default=0):
        return 0 if node in self.along else OFF_MIRROR


def _route_pair(g: Grid, w: World, terms: dict, a: str, b: str, P: int, tpl: T.Template, wires: dict):
    """A balanced pair's wires, laid into `w` and `wires` before any other net: `a` as any net, then
    `b` at OFF_MIRROR a step off the mirror image (position k -> P - k) of a's wire, so it follows it
    except where a's own wire is in the way (the cross-coupled sense nodes must cross each other);
    then PAIR_PASSES times each is laid again following the other's image, so a detour one takes
    the other takes too. The pass whose two wires differ least in length (wire_length) is kept."""
    def lay(net: str, other: str | None, follow) -> list:
        ww = World(w.spacing, w.width)
        for layer, items in w.shapes.items():
            for r, n in items:
                ww.add(layer, r, n)
        for _, shapes in (follow if other else ()):
            for layer, r in shapes:
                ww.add(layer, r, other)
        cost = _OffMirror({(n[0], P - n[1], n[2]) for n, _ in follow}) if follow else None
        path = _connect(g, ww, net, terms[net], tpl, history=cost)
        if path is None:
            raise RouteError(f"net {net} of the balanced pair {a}/{b} does not connect")
        return path
    pa = lay(a, None, None)
    pb = lay(b, a, pa)
    tries = [(pa, pb)]
    for _ in range(PAIR_PASSES):
        pa = lay(a, b, pb)
        pb = lay(b, a, pa)
        tries.append((pa, pb))
    pa, pb = min(tries, key=lambda t: abs(wire_length(t[0]) - wire_length(t[1])))
    for net, path in ((a, pa), (b, pb)):
        for _, shapes in path:
            for layer, r in shapes:
                w.add(layer, r, net)
        wires[net] = path


def _shapes(path: list) -> list:
    return [(layer, r) for _, shapes in path for layer, r in shapes]


def halo(g: Grid, shapes: list) -> dict:
    """Node -> HALO for every routing node within HALO_REACH of a balanced pair's wire or terminal on
    its layer: the other nets pay to run beside them (search's `history`), so what couples to one
    net of a pair couples to its image too, or to neither."""
    out: dict = {}
    for layer, r in shapes:
        if layer not in ("li1", "met1", "met2"):
            continue
        grown = r.grow(HALO_REACH)
        ys = g.levels if layer == "li1" else g.tracks
        for k in range(max(0, grown.x1 // HALF), min(g.positions, grown.x2 // HALF + 1) + 1):
            for j, y in enumerate(ys):
                if grown.y1 <= y <= grown.y2 and grown.x1 <= k * HALF <= grown.x2:
                    out[(layer, k, j)] = HALO
    return out


def wire_length(path: list) -> int:
    """Drawn wire of a path: the area of its metal shapes (li1, met1, met2), internal units squared."""
    return sum(r.area() for _, shapes in path for layer, r in shapes if layer in ("li1", "met1", "met2"))


def _landed(g: Grid, hard: World, pin: str, tpl: T.Template, landings: dict, landed: list) -> list:
    """The pin's landing laid (recorded in `landings` and `landed`), or LandingError."""
    got = _land(g, hard, pin, tpl)
    if got is None:
        raise LandingError(pin)
    landings[pin], shapes = got
    landed += [(l, r, pin) for l, r in shapes]
    return shapes


def _clashes(wires: dict, tpl: T.Template) -> list:
    """(net, node) of every wire step that shorts or crowds another net's wire."""
    soft = world(tpl)
    for net, path in wires.items():
        for _, shapes in path:
            for layer, r in shapes:
                soft.add(layer, r, net)
    return [(net, node) for net, path in wires.items() for node, shapes in path
            if any(soft.conflicts(layer, r, net) for layer, r in shapes)]


def _width(ts) -> int:
    xs = [r.x1 for t in ts for _, r in t] + [r.x2 for t in ts for _, r in t]
    return max(xs) - min(xs)


def _connect(g: Grid, w: World, net: str, ts: list, tpl: T.Template, soft=None, penalty=0, history=None):
    """Connect every terminal of a net: [(node, shapes)] of its wire, or None. The wire is added
    to the net's tree as it grows (not to the world: the caller decides)."""
    path_all = []
    own = World(w.spacing, w.width)     # the net's wire so far (its vias keep their cut spacing)
    tree = covered(g, w, ts[0], net)
    rest = list(ts[1:])
    while rest:
        targets = {}
        for i, t in enumerate(rest):
            for node in covered(g, w, t, net):
                targets.setdefault(node, i)
        if not tree or not targets:
            return None
        banned: set = set()
        for _ in range(VIA_RETRIES):
            path = search(g, w, net, tree, set(targets), tpl, soft, penalty, history, banned=frozenset(banned))
            crowded = path and crowded_vias(path, own)
            if not crowded:
                break
            banned |= crowded
        else:
            return None
        if path is None:
            return None
        for _, shapes in path:
            for layer, r in shapes:
                own.add(layer, r, net)
        path_all += path
        for node, _ in path:
            tree.add(node)
        hit = path[-1][0] if path else next(iter(tree & set(targets)))
        done = rest.pop(targets[hit])
        tree |= covered(g, w, done, net)
    return path_all


def crowded_vias(path: list, own: World) -> set:
    """Nodes of the path whose via (mcon or via1) comes within spacing of another via of the same
    wire without being it: a cut spacing no single step could see."""
    cuts = [(node, layer, r) for node, shapes in path for layer, r in shapes if layer in ("mcon", "via1")]
    bad = set()
    for i, (node, layer, r) in enumerate(cuts):
        others = [(l2, r2) for _, l2, r2 in cuts[:i]] + [(layer, r2) for r2, _ in own.shapes[layer]]
        for l2, r2 in others:
            if l2 == layer and r2 != r and max(r2.x1 - r.x2, r.x1 - r2.x2) < own.spacing[layer] \
                    and max(r2.y1 - r.y2, r.y1 - r2.y2) < own.spacing[layer]:
                bad.add(node)
    return bad


def _land(g: Grid, w: World, pin: str, tpl: T.Template):
    """An mcon and a minimum-area met1 pad on an li1 track (an odd position) joined to the pin's
    li1, reached through li1 if needed. Returns (li1 Rect under the mcon, shapes laid)."""
    narrow = MCON_HALF + tpl.mcon_enc_m1[0]
    long = max(MCON_HALF + tpl.mcon_enc_m1[1], -(-T.u2(tpl.met1.min_area_um2) // (4 * narrow)))
    pads = [(long, narrow), (narrow, long)]    # along the track, or across it (met1.6 either way)
    mine = [(l, r) for l, r, n in ((l, r, n) for l in ("li1",) for r, n in w.shapes[l]) if n == pin]
    tree = covered(g, w, mine, pin)
    targets: dict = {}
    for k in range(1, g.positions, 2):
        for t, y in enumerate(g.tracks):
            j = level_of(g, y)
            if j is None:
                continue
            for pad in pads:
                if all(w.legal(l, r, pin, own=l != "li1") for l, r in via_shapes(g, k, t, tpl, pad)):
                    targets.setdefault(("li1", k, j), pad)
    path = search(g, w, pin, tree, set(targets), tpl, layers=("li1",)) if tree else None
    if path is None:
        return None
    laid = []
    for _, shapes in path:
        for layer, r in shapes:
            w.add(layer, r, pin)
            laid.append((layer, r))
    end = path[-1][0] if path else next(iter(sorted(tree & set(targets))))
    t = g.tracks.index(g.levels[end[2]])
    for layer, r in via_shapes(g, end[1], t, tpl, targets[end]):
        w.add(layer, r, pin)
        laid.append((layer, r))
    return node_rect(g, end), laid


def _summary(added: list, landings: dict, g: Grid) -> Routed:
    li_levels = {(r.y1 + r.y2) // 2 for l, r, _ in added if l == "li1" and r.x2 - r.x1 > 2 * LI_HALF}
    m1 = {(r.y1 + r.y2) // 2 for l, r, _ in added if l == "met1"}
    m1_tracks = {y for y in g.tracks if any(abs(y - c) <= M1_HALF for c in m1)}
    met2 = sum(1 for l, _, _ in added if l == "met2")
    return Routed(added, landings, len(li_levels), len(m1_tracks), len(g.tracks), met2)
