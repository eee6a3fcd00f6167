"""The solver router (the issue "Room in the cell"): for one placement (layout/sat_place.py), OR-Tools
CP-SAT either routes every net or proves that no routing of the model exists.

The model is a layered grid. li1: nodes at every position inside the cell (x = 0.23 um q, 0 < q < 2 x sites: the squares keep half of li.3 from the edge) and level (y = 0.17 um k),
each a 0.17 um square; two nets never take nodes closer than one step in x and y (li.3: at 0.23 um
the squares are 0.06 um apart, at 0.46 um 0.29; at 0.34 um in y they keep 0.17), and the writer fills
between neighbouring nodes of one net. met1: hd's six horizontal tracks between the rails (y 0.51 to
2.21 um, the levels 3, 5, ... 13), a node at every position; two nets keep two positions along a
track (a via landing is 0.29 um long: at 0.46 um 0.17 um apart, m1.2 0.14). mcon: one li1 node to
the met1 node above it; no two mcons within one step in x and one track (ct.2 0.19 and the landings'
m1.2). No met2.

Terminals: each diffusion contact's li1 strip (fixed), each supply rail, and each gate's contact
pad, whose spot the router chooses among those its column allows (sat_geometry.pad_range:
licon.14 to nfet diffusion, licon.9 with psdm.5a to pfet diffusion); pads of different nets keep
poly.2 and licon.2 (sat_geometry.pads_clash). Each net is one flow from its first terminal to every
other (one commodity per net), so a routed net is connected by construction. met1 between the rails
is held under a budget (the router-access limit, hd's largest share).

Deterministic: fixed seed, interleaved workers, a deterministic-time limit. "does not fit" is a proof
under this model (INFEASIBLE); "undecided" when the limit ends the search.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .. import tech as T
from . import sat_geometry as G
from .geometry import Rect, too_close
from .sat_place import Placement, solver

ROUTE_DTIME = 120.0        # deterministic-time limit of one routing (solver units)
M1_WIRE = T.u(0.14)        # m1.1
M1_LANDING_X = T.LICON // 2 + T.u(0.06)    # half an mcon's met1 landing along the track (m1.5 one direction)
M1_LANDING_Y = T.LICON // 2 + T.u(0.03)    # and across it (m1.4)
MET1_WEIGHT = 8            # a met1 node costs as much as this many li1 nodes in the objective


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)   # each: list of (enable literal or None, node)


@dataclass(frozen=True)
class Routed:
    status: str                 # "fits", "does not fit", "undecided"
    pads: dict                  # gate index -> pad centre y
    li1: dict                   # node -> net
    met1: dict                  # (q, t) -> net
    vias: dict                  # (q, t) -> net
    li1_edges: frozenset        # (net, node, node)
    met1_edges: frozenset
    straps: tuple               # (net, poly Rect)
    dtime: float
    conflicts: int
    core: tuple = ()            # when refused: nets whose connections alone cannot all be routed (the solver's core)


def unrouted(status: str, dtime: float = 0.0, conflicts: int = 0, core: tuple = ()) -> Routed:
    return Routed(status, {}, {}, {}, {}, frozenset(), frozenset(), (), dtime, conflicts, core)


def _core(s, connect: dict) -> list[int]:
    """Positions (in the nets' order) of the nets whose connections together cannot be routed."""
    index = {lit.Index(): k for k, lit in enumerate(connect.values())}
    return sorted(index[i] for i in s.SufficientAssumptionsForInfeasibility() if i in index)


def li1_square(q: int, k: int) -> Rect:
    h = G.LI_HALF
    return Rect(q * G.HALF - h, k * G.LEVEL - h, q * G.HALF + h, k * G.LEVEL + h)


def near(a: Rect, b: Rect, spacing: int) -> bool:
    """Touching or closer than `spacing` (square corners, as geometry.too_close)."""
    return a.touches(b) or too_close(a, b, spacing)


def inside(a: Rect, b: Rect) -> bool:
    """a lies within b: a node square that a fixed shape covers whole belongs to its net."""
    return b.x1 <= a.x1 and a.x2 <= b.x2 and b.y1 <= a.y1 and a.y2 <= b.y2


def beside(a: Rect, b: Rect) -> bool:
    """Projections overlap in x or in y (a gap between them is filled by a plain rectangle)."""
    return min(a.y2, b.y2) > max(a.y1, b.y1) or min(a.x2, b.x2) > max(a.x1, b.x1)


MARGIN = 4         # positions a net's wires may stray beyond its outermost terminals
PIN_MARGIN = 8     # a pin's: its access point may lie further off (an odd position, clear of other met1)


def domain(geo, net: str, margin: int = MARGIN) -> range:
    """The columns a net may use: its terminals' span and `margin` either side."""
    qs = [s.q for s in geo.strips if s.net == net] + [g.q for g in geo.gates if g.net == net]
    if net in ("VGND", "VPWR"):
        qs = [g.q for g in geo.gates if g.net == net]
    if not qs:
        return range(0)
    return range(max(1, min(qs) - margin), min(2 * geo.sites, max(qs) + margin + 1))


def li1_nodes(sites: int) -> list[tuple[int, int]]:
    return [(q, k) for q in range(1, 2 * sites) for k in G.LI_LEVELS]


def route(pl: Placement, dtime: float = ROUTE_DTIME, met1_budget: int | None = None,  # area, internal units^2
          pins: tuple = (), optimize: bool = False, only: frozenset | None = None) -> Routed:
    """Route a placement; each net of `pins` keeps an access point (_access). With `only`, the other
    nets keep their shapes but need not be connected (refusal_core asks this)."""
    geo = G.geometry(pl)
    m = cp_model.CpModel()
    sites = pl.sites
    width = sites * 2 * G.HALF
    nodes = li1_nodes(sites)
    tracks = list(range(len(G.TRACK_LEVELS)))
    mnodes = [(q, t) for q in range(1, 2 * sites) for t in tracks]
    nets = sorted({s.net for s in geo.strips} | {g.net for g in geo.gates})
    # pad choice
    z = {i: {c: m.NewBoolVar("") for c in g.spots} for i, g in enumerate(geo.gates)}
    for i, g in enumerate(geo.gates):
        if not g.spots:
            return unrouted("does not fit")
        m.AddExactlyOne(z[i].values())
    for (i, a), (j, b) in itertools.combinations(enumerate(geo.gates), 2):
        if abs(a.q - b.q) > 3:
            continue
        for ca, cb in itertools.product(a.spots, b.spots):
            if G.pads_clash(a, ca, b, cb):
                m.AddBoolOr([z[i][ca].Not(), z[j][cb].Not()])
    # poly straps: one net's pads joined at one height, clear of every other gate's poly
    straps = {}
    for i, j, c in G.strap_candidates(geo):
        a, b = geo.gates[i], geo.gates[j]
        r = G.strap(a, b, c[0])
        x = m.NewBoolVar("")
        m.AddImplication(x, z[i][c])
        m.AddImplication(x, z[j][c])
        for k, g in enumerate(geo.gates):
            if k in (i, j) or not (min(a.q, b.q) - 3 <= g.q <= max(a.q, b.q) + 3):
                continue
            for cg in g.spots:
                if G.strap_clash(r, a.net, g, cg):
                    m.AddBoolOr([x.Not(), z[k][cg].Not()])
        straps[(i, j, c)] = (x, r, a.net)
    for (ka, (xa, ra, na)), (kb, (xb, rb, nb)) in itertools.combinations(straps.items(), 2):
        if ra.touches(rb) and na == nb:
            continue
        if ra.touches(rb) or too_close(ra, rb, T.POLY_SPACE):
            m.AddBoolOr([xa.Not(), xb.Not()])
    # li1 occupancy: u[net][node] within the net's columns; fixed shapes block the other nets
    cols = {n: domain(geo, n, PIN_MARGIN if n in pins else MARGIN) for n in nets}
    u = {n: {v: m.NewBoolVar("") for v in nodes if v[0] in cols[n]} for n in nets}
    for v in nodes:
        here = [u[n][v] for n in nets if v in u[n]]
        if len(here) > 1:
            m.AddAtMostOne(here)
    fixed = [(s.net, s.rect, None) for s in geo.strips] + [(net, r, None) for net, r in geo.rails]
    for i, g in enumerate(geo.gates):
        fixed += [(g.net, G.pad_li1(g.q, c), z[i][c]) for c in g.spots]
    for net, rect, lit in fixed:
        for v in nodes:
            sq = li1_square(*v)
            if not near(sq, rect, G.LI_SPACE):
                continue
            for n in nets:
                if n == net or v not in u[n]:
                    continue
                if lit is None:
                    m.Add(u[n][v] == 0)
                else:
                    m.AddImplication(lit, u[n][v].Not())
            if v not in u.get(net, {}):
                continue
            if inside(sq, rect):
                if lit is None:
                    m.Add(u[net][v] == 1)
                else:
                    m.AddImplication(lit, u[net][v])
            elif not beside(sq, rect):
                # diagonal to its own shape: a node of the net beside both must close the corner
                q, k = v
                closers = [u[net][w] for w in ((q - 1, k), (q + 1, k), (q, k - 1), (q, k + 1))
                           if w in u[net] and beside(li1_square(*w), rect) and near(li1_square(*w), rect, G.LI_SPACE)]
                m.AddBoolOr(closers + [u[net][v].Not()] + ([lit.Not()] if lit is not None else []))
    # li1: nodes of two nets keep one step in x and in y
    for (q, k) in nodes:
        for dq, dk in ((1, -1), (1, 0), (1, 1), (0, 1)):
            w = (q + dq, k + dk)
            for n in nets:
                others = [u[o][w] for o in nets if o != n and w in u[o]]
                if (q, k) in u[n] and others:
                    m.Add(u[n][(q, k)] + sum(others) <= 1)
    # one net's diagonal neighbours also take a node beside both (the writer fills orthogonally)
    for (q, k) in nodes:
        for dk in (-1, 1):
            w, c1, c2 = (q + 1, k + dk), (q + 1, k), (q, k + dk)
            for n in nets:
                if (q, k) in u[n] and w in u[n]:
                    m.AddBoolOr([u[n][(q, k)].Not(), u[n][w].Not()] + [u[n][c] for c in (c1, c2) if c in u[n]])
    # met1 occupancy and vias
    mu = {n: {v: m.NewBoolVar("") for v in mnodes if v[0] in cols[n]} for n in nets}
    via = {n: {v: m.NewBoolVar("") for v in mu[n]} for n in nets}
    for v in mnodes:
        here = [mu[n][v] for n in nets if v in mu[n]]
        if len(here) > 1:
            m.AddAtMostOne(here)
        q, t = v
        for n in nets:
            if v in via[n]:
                m.AddImplication(via[n][v], mu[n][v])
                m.AddImplication(via[n][v], u[n][(q, G.TRACK_LEVELS[t])])
    for (q, t) in mnodes:
        w = (q + 1, t)
        for n in nets:
            others = [mu[o][w] for o in nets if o != n and w in mu[o]]
            if (q, t) in mu[n] and others:
                m.Add(mu[n][(q, t)] + sum(others) <= 1)
        for dq, dt in ((0, 1), (1, -1), (1, 0), (1, 1)):
            w = (q + dq, t + dt)
            near_vias = [via[n][x] for n in nets for x in ((q, t), w) if x in via[n]]
            if len(near_vias) > 1:
                m.Add(sum(near_vias) <= 1)
    access = {n: _access(m, n, nets, u, mu, via, sites) for n in pins
              if n in u and (only is None or n in only)}
    # met1 between the rails within the router-access limit: each node at most one landing's length
    # of wire, each mcon its landing's extra height (an upper bound on the drawn area)
    node_area, via_area = 2 * M1_LANDING_X * M1_WIRE, 2 * M1_LANDING_X * (2 * M1_LANDING_Y - M1_WIRE)
    budget = int(T.HD_MET1_SHARE * width * T.template().height) if met1_budget is None else met1_budget
    m.Add(node_area * sum(x for n in nets for x in mu[n].values())
          + via_area * sum(x for n in nets for x in via[n].values()) <= budget)
    # connectivity: one flow per net
    # connectivity: one flow per net, switched on by an assumption so that a refusal names its nets
    li1_e, m1_e = {}, {}
    connect = {n: m.NewBoolVar(f"connect {n}") for n in nets}
    for n in nets:
        asked = only is None or n in only
        li1_e[n], m1_e[n] = _flow(m, n, geo, list(u[n]), list(mu[n]), u[n], mu[n], via[n], z,
                                  [(i, j, x) for (i, j, c), (x, r, net) in straps.items() if net == n],
                                  connect[n] if asked else None, access.get(n, {}))
    m.AddAssumptions(list(connect.values()))
    if optimize:   # shortest wiring: slower to finish; the default stops at the first routing found
        m.Minimize(sum(x for n in nets for x in u[n].values())
                   + MET1_WEIGHT * sum(x for n in nets for x in mu[n].values()))
    s = solver(dtime)
    status = s.Solve(m)
    stats = (round(s.deterministic_time, 2), s.num_conflicts)
    if status == cp_model.INFEASIBLE:
        core = [nets[i] if i < len(nets) else str(i) for i in _core(s, connect)]
        return unrouted("does not fit", *stats, core=tuple(core))
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return unrouted("undecided", *stats)
    pads = {i: next(c for c, lit in z[i].items() if s.Value(lit)) for i in z}
    used_straps = tuple((net, r) for (x, r, net) in straps.values() if s.Value(x))
    li1 = {v: n for n in nets for v, x in u[n].items() if s.Value(x)}
    met1 = {v: n for n in nets for v, x in mu[n].items() if s.Value(x)}
    vias = {v: n for n in nets for v, x in via[n].items() if s.Value(x)}
    le = frozenset((n, a, b) for n in nets for (a, b), e in li1_e[n].items() if s.Value(e))
    me = frozenset((n, a, b) for n in nets for (a, b), e in m1_e[n].items() if s.Value(e))
    return Routed("fits", pads, li1, met1, vias, le, me, used_straps, *stats)


def _flow(m, net, geo, nodes, mnodes, u, mu, via, z, net_straps=(), on=None, access=None):
    """One commodity: the first terminal sends one unit to each other terminal over used edges; a
    pin's access point (`access`: node -> literal) is one more terminal."""
    terms = [[t for t in term if t[2] in u] for term in G.terminals(geo, net)]   # (gate, spot, node)
    terms = [t for t in terms if t]
    if access:
        terms.append([("access", x, v) for v, x in access.items()])
    k = len(terms)
    edges_l, edges_m = {}, {}
    arcs = []   # (tail, head, capacity literal)
    nodeset = set(nodes)
    for (q, kk) in nodes:
        for w in ((q + 1, kk), (q, kk + 1)):
            if w in nodeset:
                e = m.NewBoolVar("")
                m.AddImplication(e, u[(q, kk)])
                m.AddImplication(e, u[w])
                edges_l[((q, kk), w)] = e
                arcs += [(("l", q, kk), ("l",) + w, e), (("l",) + w, ("l", q, kk), e)]
    for (q, t) in mnodes:
        w = (q + 1, t)
        if w in mu:
            e = m.NewBoolVar("")
            m.AddImplication(e, mu[(q, t)])
            m.AddImplication(e, mu[w])
            edges_m[((q, t), w)] = e
            arcs += [(("m", q, t), ("m",) + w, e), (("m",) + w, ("m", q, t), e)]
        lv = ("l", q, G.TRACK_LEVELS[t])
        arcs += [(lv, ("m", q, t), via[(q, t)]), (("m", q, t), lv, via[(q, t)])]
    for ti, term in enumerate(terms):
        for gate, cand, v in term:
            lit = _literal(z, gate, cand)
            tnode = ("t", ti)
            arcs += [(tnode, ("l",) + v, lit), (("l",) + v, tnode, lit)]
    gate_term = {}
    for ti, term in enumerate(terms):
        for gate, cand, v in term:
            if isinstance(gate, int):
                gate_term[gate] = ti
    for i, j, x in net_straps:   # a strap joins the two pads' terminals
        arcs += [(("t", gate_term[i]), ("t", gate_term[j]), x), (("t", gate_term[j]), ("t", gate_term[i]), x)]
    # a used node carries an edge (no stray squares); a met1 node carries a met1 edge or its via
    inc: dict = {}
    for (a, b), e in edges_l.items():
        inc.setdefault(("l",) + a, []).append(e)
        inc.setdefault(("l",) + b, []).append(e)
    for (a, b), e in edges_m.items():
        inc.setdefault(("m",) + a, []).append(e)
        inc.setdefault(("m",) + b, []).append(e)
    for (q, t), x in via.items():   # an mcon serves its li1 node; its met1 node still needs a met1 wire
        inc.setdefault(("l", q, G.TRACK_LEVELS[t]), []).append(x)
    cover: dict = {}     # li1 nodes a terminal covers, with the literal of the pad spot that covers them
    for term in terms:
        for gate, cand, v in term:
            if gate != "access":
                cover.setdefault(v, []).append(_literal(z, gate, cand))
    for v, x in u.items():
        lits = cover.get(v, [])
        if any(lit is None for lit in lits):
            continue     # inside a strip or rail: drawn whatever the routing
        m.AddBoolOr(inc.get(("l",) + v, []) + lits + [x.Not()])
    for v, x in mu.items():
        m.Add(sum(inc.get(("m",) + v, [])) >= 1).OnlyEnforceIf(x)
    wires = list(edges_l.items()) + [((("m",) + a, ("m",) + b), e) for (a, b), e in edges_m.items()]
    if k <= 1 or on is None:   # nothing to join (or not asked): no wire at all
        for _, e in wires:
            m.Add(e == 0)
        for x in list(via.values()) + list(mu.values()):
            m.Add(x == 0)
        return edges_l, edges_m
    flows: dict = {}
    balance: dict = {}
    for tail, head, lit in arcs:
        f = m.NewIntVar(0, k - 1, "")
        if lit is not None:
            m.Add(f == 0).OnlyEnforceIf(lit.Not())
        flows[(tail, head)] = f
        balance.setdefault(tail, []).append(-f)
        balance.setdefault(head, []).append(f)
    # every wire and mcon drawn carries flow: no stray shapes (each below its minimum area)
    for (a, b), e in edges_l.items():
        m.Add(flows[(("l",) + a, ("l",) + b)] + flows[(("l",) + b, ("l",) + a)] >= 1).OnlyEnforceIf(e)
    for (a, b), e in edges_m.items():
        m.Add(flows[(("m",) + a, ("m",) + b)] + flows[(("m",) + b, ("m",) + a)] >= 1).OnlyEnforceIf(e)
    for (q, t), x in via.items():
        lv, mv = ("l", q, G.TRACK_LEVELS[t]), ("m", q, t)
        m.Add(flows[(lv, mv)] + flows[(mv, lv)] >= 1).OnlyEnforceIf(x)
    for node, terms_in in balance.items():
        if node[0] == "t":
            need = -(k - 1) if node[1] == 0 else 1
        else:
            need = 0
        c = m.Add(sum(terms_in) == need)
        if on is not None:
            c.OnlyEnforceIf(on)
    return edges_l, edges_m


def _literal(z, gate, cand):
    """The literal under which a terminal entry exists: none (a strip), a pad's spot, an access point."""
    if gate is None:
        return None
    if gate == "access":
        return cand
    return z[gate][cand]


def _access(m, n, nets, u, mu, via, sites) -> dict:
    """A pin keeps at least one access point from above, as the router-access check looks for it
    (checks/router_access.py): its li1 under a point of hd's grid (an li1 track, an odd position;
    a met1 track) where an mcon and its met1 landing (0.29 um along the track) fit: no other net's met1
    within one position along the track, no other net's mcon within one position and one track."""
    points = {}
    for q in range(1, 2 * sites, 2):
        for t, k in enumerate(G.TRACK_LEVELS):
            if (q, k) not in u[n]:
                continue
            x = m.NewBoolVar("")
            m.AddImplication(x, u[n][(q, k)])
            for o in nets:
                if o == n:
                    continue
                for dq in (-1, 0, 1):
                    if (q + dq, t) in mu[o]:
                        m.AddImplication(x, mu[o][(q + dq, t)].Not())
                    for dt in (-1, 1):
                        if (q + dq, t + dt) in via[o]:
                            m.AddImplication(x, via[o][(q + dq, t + dt)].Not())
            points[(q, k)] = x
    m.AddExactlyOne(points.values())
    return points


CORE_DTIME = 30.0     # deterministic-time limit of each try of refusal_core


def refusal_core(pl: Placement, pins: tuple = (), dtime: float = CORE_DTIME) -> tuple[list[str], int]:
    """What a refused placement was refused for: a set of nets whose connections alone cannot be
    routed, found by dropping one net at a time while the rest stays refused (a net whose try is
    undecided stays in). Returns (nets, tries)."""
    geo = G.geometry(pl)
    keep = sorted({s.net for s in geo.strips} | {g.net for g in geo.gates})
    tries = 0
    for n in list(keep):
        rest = frozenset(keep) - {n}
        tries += 1
        if route(pl, dtime, pins=pins, only=rest).status == "does not fit":
            keep.remove(n)
    return keep, tries
