"""A small grid router on li1 and met1 (mcon vias), correct by construction against spacing.

Grid: x every 0.23 um (half the li1 track pitch, so pins land on the hd track grid), y every
0.17 um (half the met1 pitch). Every grid item (a node square, a wire segment between two nodes, a
via with its met1 pad) records which nets' shapes it would touch or come too close to; a net may
use an item only if no other net is in that set. Terminals are the connected groups of a net's
existing shapes (diffusion-contact strips, gate pads, rails). Fixed shapes of other nets are hard
obstacles; wires of other nets are negotiated (PathFinder): every net is ripped up and rerouted
with a rising price on items other nets use, until no item is shared. Each pin net also gets an
li1 node on the hd pin grid.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

from .. import tech
from .geometry import Rect, bridge, too_close

LI, M1 = "locali", "metal1"
STEP_X = tech.u(0.23)
STEP_Y = tech.u(0.17)


ACCESS_PENALTY = 6


class RouteError(RuntimeError):
    def __init__(self, msg: str, hot: list | None = None):
        super().__init__(msg)
        self.hot = hot or []    # x nodes where nets kept competing


@dataclass
class Grid:
    nx: int      # node columns 0..nx
    ny: int      # node rows 0..ny
    half_w: dict = field(default_factory=lambda: {LI: tech.u(0.085), M1: tech.u(0.085)})
    spacing: dict = field(default_factory=dict)
    x_margin: int = 1  # keep routing nodes off the cell edge

    def xy(self, i: int, j: int) -> tuple[int, int]:
        return i * STEP_X, j * STEP_Y

    def nodes(self):
        return [(i, j) for i in range(self.x_margin, self.nx - self.x_margin + 1) for j in range(self.ny + 1)]

    def square(self, layer: str, i: int, j: int) -> Rect:
        x, y = self.xy(i, j)
        h = self.half_w[layer]
        return Rect(x - h, y - h, x + h, y + h)

    def segment(self, layer: str, a, b) -> Rect:
        ra, rb = self.square(layer, *a), self.square(layer, *b)
        return Rect(min(ra.x1, rb.x1), min(ra.y1, rb.y1), max(ra.x2, rb.x2), max(ra.y2, rb.y2))

    def via_pad(self, i: int, j: int, enc: tuple[int, int], mcon_w: int) -> Rect:
        x, y = self.xy(i, j)
        hx, hy = mcon_w // 2 + enc[1], mcon_w // 2 + enc[0]   # long side along x: clears the rails
        return Rect(x - hx, y - hy, x + hx, y + hy)


NOBODY = "#blocked"
NOTCH_PENALTY = 5    # a notch against the net's own wires: avoided where cheap, bridged if it remains


def _solid_or_apart(a: Rect, b: Rect, min_w: int) -> bool:
    """Touching shapes must overlap by a full wire width both ways, or not touch at all."""
    if not a.touches(b):
        return True
    w = min(a.x2, b.x2) - max(a.x1, b.x1)
    h = min(a.y2, b.y2) - max(a.y1, b.y1)
    return w >= min_w and h >= min_w


def _mcon_at(router, node) -> Rect:
    x, y = router.g.xy(*node)
    h = router.tpl.mcon_w // 2
    return Rect(x - h, y - h, x + h, y + h)


def _components(rects: list[Rect]) -> list[list[Rect]]:
    groups: list[list[Rect]] = []
    for r in rects:
        hit = [g for g in groups if any(r.touches(o) for o in g)]
        merged = [r] + [o for g in hit for o in g]
        groups = [g for g in groups if g not in hit] + [merged]
    return groups


class Router:
    def __init__(self, grid: Grid, shapes: list, tpl: tech.Template, strict: bool = True):
        """shapes: (layer, Rect, net) already drawn; only li1 and met1 matter here. strict: a wire
        may never come near its own net without joining it (no notches to bridge afterwards)."""
        self.strict = False   # while the fixed shapes are recorded
        self.g = grid
        self.tpl = tpl
        self.g.spacing = {LI: tpl.li1.spacing, M1: tpl.met1.spacing}
        self.fixed = {LI: [], M1: []}
        for layer, r, net in shapes:
            if layer in self.fixed:
                self.fixed[layer].append((r, net))
        self.nodes = set(self.g.nodes())
        self.item_rect = {}
        for (i, j) in self.nodes:
            for layer in (LI, M1):
                self.item_rect[(layer, (i, j))] = self.g.square(layer, i, j)
                for nb in ((i + 1, j), (i, j + 1)):
                    if nb in self.nodes:
                        self.item_rect[(layer, (i, j), nb)] = self.g.segment(layer, (i, j), nb)
            self.item_rect[("via", (i, j))] = self.g.via_pad(i, j, tpl.mcon_enc_m1, tpl.mcon_w)
        self.hard = {k: set() for k in self.item_rect}
        self.notch = {}
        for layer in (LI, M1):
            minw = tpl.li1.width if layer == LI else tpl.met1.width
            for r, net in self.fixed[layer]:
                for key in self._near(layer, r, self.g.spacing[layer]):
                    self.hard[key].add(net)
                    ir = self.item_rect[key]
                    if not _solid_or_apart(ir, r, minw):
                        self.hard[key].add(NOBODY)   # a sliver of overlap: a width error for anyone
                    self._own(key, net, ir.touches(r), +1)
        for layer, r, net in shapes:
            if layer == "viali":                     # rail contacts: mcon.2 holds for every net
                for key in self._near("viali", r, tpl.mcon_space):
                    self.hard[key].add(NOBODY)
        self.soft: dict = {}        # item -> {net: count} from routed wires
        self.hist: dict = {}        # item -> accumulated congestion price
        self.pres = 1.0
        self.routes: dict = {}      # net -> [(layer, Rect)] drawn
        self.used: dict = {}        # net -> set of items its wires occupy
        self.marks: dict = {}       # net -> [items it marked in soft]
        self.notch_marks: dict = {}  # net -> [items it marked in notch]
        self.pins: dict = {}        # net -> li1 Rect on the pin grid
        self.strict = strict
        # met1 over another net's terminal blocks that terminal's way up: make it costly
        self.access = {}
        for r, net in self.fixed[LI]:
            for key in self._near(LI, r, 0):
                if len(key) == 2 and self._hard_ok(key, net):
                    self.access.setdefault(key[1], set()).add(net)

    # -- occupancy -------------------------------------------------------------------------
    def _near(self, layer: str, r: Rect, spacing: int):
        """Items of `layer` (vias count as met1, and as mcon for `viali`) that touch `r` or
        come closer than `spacing` (square corners, as too_close)."""
        reach = spacing + tech.u(0.15)
        h = self.tpl.mcon_w // 2
        for i in range(max(0, (r.x1 - reach) // STEP_X), (r.x2 + reach) // STEP_X + 2):
            for j in range(max(0, (r.y1 - reach) // STEP_Y), (r.y2 + reach) // STEP_Y + 2):
                node = (i, j)
                if node not in self.nodes:
                    continue
                if layer == "viali":
                    x, y = i * STEP_X, j * STEP_Y
                    cands = [(("via", node), (x - h, y - h, x + h, y + h))]
                else:
                    keys = [(layer, node)] + [(layer, node, nb) for nb in ((i + 1, j), (i, j + 1))
                                              if (layer, node, nb) in self.item_rect]
                    if layer == M1:
                        keys.append(("via", node))
                    cands = [(k, self.item_rect[k]) for k in keys]
                for key, ir in cands:
                    x1, y1, x2, y2 = ir if isinstance(ir, tuple) else (ir.x1, ir.y1, ir.x2, ir.y2)
                    dx = max(0, r.x1 - x2, x1 - r.x2)
                    dy = max(0, r.y1 - y2, y1 - r.y2)
                    if (dx == 0 and dy == 0) or (dx < spacing and dy < spacing):
                        yield key

    def _own(self, key, net: str, touching: bool, d: int):
        """Count this net's shapes that touch / only come near an item."""
        slot = self.notch.setdefault(key, {}).setdefault(net, [0, 0])
        slot[0 if touching else 1] += d

    def _hard_ok(self, key, net: str) -> bool:
        """No shape of another net and no sliver of overlap; in strict mode no notch either."""
        return self.hard[key] <= {net} and not (self.strict and self._notch(key, net))

    def _notch(self, key, net: str) -> bool:
        """The item comes near this net's own shapes without joining any: it would leave a notch."""
        touch, near = self.notch.get(key, {}).get(net, (0, 0))
        return near > 0 and touch == 0

    def _price(self, key, net: str) -> float:
        others = sum(1 for n in self.soft.get(key, {}) if n != net)
        return self.pres * others + self.hist.get(key, 0.0)

    def _paint(self, net: str, layer: str, r: Rect):
        self.routes.setdefault(net, []).append((layer, r))
        sp = self.tpl.mcon_space if layer == "viali" else self.g.spacing[layer]
        for key in self._near(layer, r, sp):
            self.soft.setdefault(key, {})
            self.soft[key][net] = self.soft[key].get(net, 0) + 1
            self.marks.setdefault(net, []).append(key)
            item = _mcon_at(self, key[1]) if layer == "viali" else self.item_rect[key]
            touching = item.touches(r)
            self._own(key, net, touching, +1)
            self.notch_marks.setdefault(net, []).append((key, touching))

    def rip_up(self, net: str):
        for key, touching in self.notch_marks.pop(net, []):
            self._own(key, net, touching, -1)
        for key in self.marks.pop(net, []):
            self.soft[key][net] -= 1
            if not self.soft[key][net]:
                del self.soft[key][net]
        self.routes.pop(net, None)
        self.used.pop(net, None)
        self.pins.pop(net, None)

    # -- search ----------------------------------------------------------------------------
    def _terminal_items(self, layer: str, rects: list[Rect], net: str) -> set:
        out = set()
        for r in rects:
            for key in self._near(layer, r, 0):
                if len(key) == 2 and key[0] == layer and self._hard_ok(key, net) and self.item_rect[key].touches(r):
                    out.add(key)
        return out

    def _neighbours(self, state, net: str):
        layer, (i, j) = state
        for nb in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if nb not in self.nodes:
                continue
            seg = (layer, min((i, j), nb), max((i, j), nb))
            node = (layer, nb)
            if not (self._hard_ok(seg, net) and self._hard_ok(node, net)):
                continue
            horizontal = nb[1] == j
            cost = (1 if horizontal else 2) if layer == M1 else (3 if horizontal else 1)
            if layer == M1 and self.access.get(nb, set()) - {net}:
                cost += ACCESS_PENALTY
            cost += self._price(seg, net) + self._price(node, net)
            if self._notch(seg, net) or self._notch(node, net):
                cost += NOTCH_PENALTY
            yield node, cost, (seg, node)
        via = ("via", (i, j))
        other = (M1 if layer == LI else LI, (i, j))
        if self._hard_ok(via, net) and self._hard_ok(other, net):
            cost = 4 + self._price(via, net) + self._price(other, net)
            if self._notch(via, net):
                cost += NOTCH_PENALTY
            yield other, cost, (via, other)

    def _path(self, sources: set, targets: set, net: str):
        dist = {s: 0.0 for s in sources}
        prev = {}
        count = itertools.count()
        heap = [(0.0, next(count), s) for s in sorted(sources)]
        heapq.heapify(heap)
        while heap:
            d, _, s = heapq.heappop(heap)
            if d > dist.get(s, float("inf")):
                continue
            if s in targets:
                path = [s]
                while path[-1] in prev:
                    path.append(prev[path[-1]][0])
                items = set()
                node = s
                while node in prev:
                    items |= set(prev[node][1])
                    node = prev[node][0]
                return path[::-1], items | set(path)
            for nb, c, its in self._neighbours(s, net):
                nd = d + c
                if nd < dist.get(nb, float("inf")):
                    dist[nb] = nd
                    prev[nb] = (s, its)
                    heapq.heappush(heap, (nd, next(count), nb))
        return None

    def _draw_path(self, path, net: str):
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                self._paint(net, a[0], self.g.segment(a[0], a[1], b[1]))
            else:
                i, j = a[1]
                x, y = self.g.xy(i, j)
                h = self.tpl.mcon_w // 2
                self._paint(net, LI, self.g.square(LI, i, j))
                self._paint(net, M1, self.item_rect[("via", (i, j))])
                self._paint(net, "viali", Rect(x - h, y - h, x + h, y + h))
        if len(path) == 1:
            self._paint(net, path[0][0], self.item_rect[path[0]])

    def route_net(self, net: str, pin: bool):
        self.rip_up(net)
        rects = {layer: [r for r, n in self.fixed[layer] if n == net] for layer in (LI, M1)}
        comps = [(layer, c) for layer in (LI, M1) for c in _components(rects[layer])]
        if not comps:
            raise RouteError(f"net {net}: no terminal shapes")
        groups = [self._terminal_items(layer, c, net) for layer, c in comps]
        for (layer, c), grp in zip(comps, groups):
            if not grp:
                raise RouteError(f"net {net}: a terminal on {layer} near {c[0]} has no free grid access")
        tree, rest = set(groups[0]), groups[1:]
        used = set()
        while rest:
            found = self._path(tree, set().union(*rest), net)
            if found is None:
                raise RouteError(f"net {net}: cannot join {len(rest)} more terminal(s)",
                                 hot=[n[1][0] for g in rest for n in g])
            path, items = found
            self._draw_path(path, net)
            used |= items
            tree |= set(path)
            for g in [g for g in rest if path[-1] in g]:
                tree |= g
                rest.remove(g)
        if pin:
            # an on-grid li1 node with a free neighbour row, so the pin's li1 can reach li.6 area
            on_grid = {}
            for (i, j) in self.nodes:
                if i % 2 == 1 and j % 2 == 1 and self._hard_ok((LI, (i, j)), net):
                    for nb in ((i, j + 1), (i, j - 1)):
                        seg = (LI, min((i, j), nb), max((i, j), nb))
                        if nb in self.nodes and seg in self.item_rect and self._hard_ok(seg, net) \
                                and self._hard_ok((LI, nb), net):
                            on_grid[(LI, (i, j))] = seg
                            break
            found = self._path(tree, set(on_grid), net)
            if found is None:
                raise RouteError(f"net {net}: no free li1 pin position on the track grid")
            path, items = found
            self._draw_path(path, net)
            used |= items
            end = self.g.square(LI, *path[-1][1])
            if len(path) < 2 or path[-2][0] != LI:   # reached through a via: widen its li1
                seg = on_grid[path[-1]]
                self._paint(net, LI, self.item_rect[seg])
                used.add(seg)
            self._paint(net, LI, end)
            self.pins[net] = end
        self.used[net] = used

    def conflicts(self) -> set:
        """Items a net's wires occupy that another net's wires come too close to."""
        bad = set()
        for net, items in self.used.items():
            for key in items:
                if any(n != net for n in self.soft.get(key, {})):
                    bad.add(key)
        return bad

    def shapes(self) -> list:
        """Everything drawn: (layer, Rect, net), with any same-net notch left filled."""
        out = [(layer, r, net) for net, rs in self.routes.items() for layer, r in rs]
        for layer in (LI, M1) if not self.strict else ():
            sp = self.g.spacing[layer]
            minw = self.tpl.li1.width if layer == LI else self.tpl.met1.width
            rects = [(r, n) for r, n in self.fixed[layer]] + [(r, n) for l, r, n in out if l == layer]
            for k, (a, na) in enumerate(rects):   # one pass over the drawn shapes
                for b, nb in rects[:k]:
                    if na == nb and too_close(a, b, sp):
                        gap = bridge(a, b)
                        if not any(n == na and c.x1 <= gap.x1 and c.y1 <= gap.y1 and c.x2 >= gap.x2
                                   and c.y2 >= gap.y2 for c, n in rects):   # not already filled
                            out.append((layer, bridge(a, b, minw), na))
        return out


def route_all(grid: Grid, shapes: list, tpl: tech.Template, nets: list[str], pin_nets: set,
              iterations: int = 20, strict: bool = True) -> Router:
    """Negotiated routing: reroute every net until no two nets share an item."""
    r = Router(grid, shapes, tpl, strict)
    for _ in range(iterations):
        for net in nets:
            r.route_net(net, net in pin_nets)
        bad = r.conflicts()
        if not bad:
            return r
        for key in bad:
            r.hist[key] = r.hist.get(key, 0.0) + 1.0
        r.pres *= 1.5
    raise RouteError(f"routing did not converge in {iterations} rounds ({len(bad)} shared items)",
                     hot=[k[1][0] for k in bad])


def render(router: Router, nets: list[str]) -> str:
    """Text picture of li1 and met1 occupancy (debugging aid): one letter per net."""
    letters = {n: "abcdefghijklmnopqrstuvwxyz0123456789"[k % 36] for k, n in enumerate(nets)}
    letters.update({"VGND": "-", "VPWR": "+"})
    drawn = router.shapes()
    fixed = [(l, r, n) for l in (LI, M1) for r, n in router.fixed[l]]
    out = [" ".join(f"{v}={k}" for k, v in letters.items())]
    for layer in (LI, M1):
        out.append(layer)
        for j in range(router.g.ny, -1, -1):
            row = ""
            for i in range(router.g.nx + 1):
                x, y = router.g.xy(i, j)
                ch = "."
                for l, r, n in fixed + drawn:
                    if l == layer and r.x1 < x < r.x2 and r.y1 < y < r.y2:
                        ch = letters.get(n, "?")
                        break
                row += ch
            out.append(f"{j:2d} {row}")
    return "\n".join(out)
