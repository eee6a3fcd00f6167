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


def unrouted(status: str, dtime: float = 0.0, conflicts: int = 0) -> Routed:
    return Routed(status, {}, {}, {}, {}, frozenset(), frozenset(), (), dtime, conflicts)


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


def li1_nodes(sites: int) -> list[tuple[int, int]]:
    return [(q, k) for q in range(1, 2 * sites) for k in G.LI_LEVELS]


def route(pl: Placement, dtime: float = ROUTE_DTIME, met1_budget: int | None = None,
          mirror: bool = False) -> Routed:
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
    # li1 occupancy: u[net][node]; fixed shapes block the other nets
    u = {n: {v: m.NewBoolVar(f"u_{n}_{v}") for v in nodes} for n in nets}
    for v in nodes:
        m.AddAtMostOne(u[n][v] for n in nets)
    fixed = [(s.net, s.rect, None) for s in geo.strips] + [(net, r, None) for net, r in geo.rails]
    for i, g in enumerate(geo.gates):
        fixed += [(g.net, G.pad_li1(g.q, c), z[i][c]) for c in g.spots]
    for net, rect, lit in fixed:
        for v in nodes:
            sq = li1_square(*v)
            if not near(sq, rect, G.LI_SPACE):
                continue
            for n in nets:
                if n == net:
                    continue
                if lit is None:
                    m.Add(u[n][v] == 0)
                else:
                    m.AddImplication(lit, u[n][v].Not())
            if net in u and inside(sq, rect):
                if lit is None:
                    m.Add(u[net][v] == 1)
                else:
                    m.AddImplication(lit, u[net][v])
            elif net in u and not beside(sq, rect):
                # diagonal to its own shape: a node of the net beside both must close the corner
                q, k = v
                closers = [u[net][w] for w in ((q - 1, k), (q + 1, k), (q, k - 1), (q, k + 1))
                           if w in u[net] and beside(li1_square(*w), rect) and near(li1_square(*w), rect, G.LI_SPACE)]
                m.AddBoolOr(closers + [u[net][v].Not()] + ([lit.Not()] if lit is not None else []))
    # li1: nodes of two nets keep one step in x and in y
    for (q, k) in nodes:
        for dq, dk in ((1, -1), (1, 0), (1, 1), (0, 1)):
            w = (q + dq, k + dk)
            if w not in u[nets[0]]:
                continue
            for n in nets:
                m.Add(u[n][(q, k)] + sum(u[o][w] for o in nets if o != n) <= 1)
    # one net's diagonal neighbours also take a node beside both (the writer fills orthogonally)
    for (q, k) in nodes:
        for dk in (-1, 1):
            w, c1, c2 = (q + 1, k + dk), (q + 1, k), (q, k + dk)
            if w in u[nets[0]] and c1 in u[nets[0]] and c2 in u[nets[0]]:
                for n in nets:
                    m.AddBoolOr([u[n][(q, k)].Not(), u[n][w].Not(), u[n][c1], u[n][c2]])
    # met1 occupancy and vias
    mu = {n: {v: m.NewBoolVar(f"m_{n}_{v}") for v in mnodes} for n in nets}
    via = {n: {v: m.NewBoolVar(f"c_{n}_{v}") for v in mnodes} for n in nets}
    for v in mnodes:
        m.AddAtMostOne(mu[n][v] for n in nets)
        q, t = v
        for n in nets:
            m.AddImplication(via[n][v], mu[n][v])
            m.AddImplication(via[n][v], u[n][(q, G.TRACK_LEVELS[t])])
    for (q, t) in mnodes:
        w = (q + 1, t)
        if w in mu[nets[0]]:
            for n in nets:
                m.Add(mu[n][(q, t)] + sum(mu[o][w] for o in nets if o != n) <= 1)
        for dq, dt in ((0, 1), (1, -1), (1, 0), (1, 1)):
            w = (q + dq, t + dt)
            if w in mu[nets[0]]:
                m.Add(sum(via[n][(q, t)] + via[n][w] for n in nets) <= 1)
    if met1_budget is not None:
        m.Add(sum(mu[n][v] for n in nets for v in mnodes) <= met1_budget)
    # connectivity: one flow per net
    li1_e, m1_e = {}, {}
    for n in nets:
        li1_e[n], m1_e[n] = _flow(m, n, geo, nodes, mnodes, u[n], mu[n], via[n], z,
                                  [(i, j, x) for (i, j, c), (x, r, net) in straps.items() if net == n])
    if mirror:
        _mirror(m, u, mu, nets, sites)
    m.Minimize(sum(u[n][v] for n in nets for v in nodes)
               + MET1_WEIGHT * sum(mu[n][v] for n in nets for v in mnodes))
    s = solver(dtime)
    status = s.Solve(m)
    stats = (round(s.deterministic_time, 2), s.num_conflicts)
    if status == cp_model.INFEASIBLE:
        return unrouted("does not fit", *stats)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return unrouted("undecided", *stats)
    pads = {i: next(c for c, lit in z[i].items() if s.Value(lit)) for i in z}
    used_straps = tuple((net, r) for (x, r, net) in straps.values() if s.Value(x))
    li1 = {v: n for n in nets for v in nodes if s.Value(u[n][v])}
    met1 = {v: n for n in nets for v in mnodes if s.Value(mu[n][v])}
    vias = {v: n for n in nets for v in mnodes if s.Value(via[n][v])}
    le = frozenset((n, a, b) for n in nets for (a, b), e in li1_e[n].items() if s.Value(e))
    me = frozenset((n, a, b) for n in nets for (a, b), e in m1_e[n].items() if s.Value(e))
    return Routed("fits", pads, li1, met1, vias, le, me, used_straps, *stats)


def _flow(m, net, geo, nodes, mnodes, u, mu, via, z, net_straps=()):
    """One commodity: the first terminal sends one unit to each other terminal over used edges."""
    terms = G.terminals(geo, net)   # each: list of (gate index or None, candidate or None, node)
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
            lit = z[gate][cand] if gate is not None else None
            tnode = ("t", ti)
            arcs += [(tnode, ("l",) + v, lit), (("l",) + v, tnode, lit)]
    gate_term = {}
    for ti, term in enumerate(terms):
        for gate, cand, v in term:
            if gate is not None:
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
    for v, x in mu.items():
        m.Add(sum(inc.get(("m",) + v, [])) >= 1).OnlyEnforceIf(x)
    if k <= 1:
        return edges_l, edges_m
    flows: dict = {}
    balance: dict = {}
    for tail, head, lit in arcs:
        f = m.NewIntVar(0, k - 1, "")
        if lit is not None:
            m.Add(f == 0).OnlyEnforceIf(lit.Not())
        balance.setdefault(tail, []).append(-f)
        balance.setdefault(head, []).append(f)
    for node, terms_in in balance.items():
        if node[0] == "t":
            need = -(k - 1) if node[1] == 0 else 1
        else:
            need = 0
        m.Add(sum(terms_in) == need)
    return edges_l, edges_m


def _mirror(m, u, mu, nets, sites):
    """Mirror pairs (SQ/SQB, MQ/MQB, Q/Q_b) take mirror-image nodes (not yet used by any cell)."""
    from .sat_place import MIRROR_NET
    top = 2 * sites
    for n in nets:
        o = MIRROR_NET.get(n)
        if not o or o not in u or n > o:
            continue
        for (q, k), x in u[n].items():
            if (top - q, k) in u[o]:
                m.Add(x == u[o][(top - q, k)])
