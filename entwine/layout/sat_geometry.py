"""The solver generator's geometry (the issue "Room in the cell"): what a placement fixes (diffusion,
contact strips, rails) and what it leaves the router to choose (each gate's contact pad height), in
internal units (5 nm).

A gate's contact pad (a poly licon with its poly and li1) may sit at any height its neighbourhood
allows, not only in hd's one NPC band:
- at least licon.14 (0.19 um) above every nfet diffusion within 0.19 um of the licon across;
- at least licon.9 + psdm.5a (0.11 + 0.125 um) below every pfet diffusion within that reach across
  (the p implant grows 0.125 um around pfet diffusion, and the licon keeps 0.11 um from it);
- its li1 (0.17 x 0.34 um, li.5 one direction) keeps li.3 from the rails' li1.
Two pads of different nets keep poly.2 (0.21 um) between their poly and licon.2 (0.17 um) between
their licons; a pad and a gate line beside it likewise (pads_clash).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech as T
from ..layout.cell import CONT_HALF, CONT_REACH_X, RAIL_LI_HALF, contact_rows, diff_span
from .geometry import Rect, too_close
from .sat_place import HALF, Placement, Placed

LEVEL = T.u(0.17)                 # li1 lattice in y: hd's met1 tracks (0.51 + 0.34 t um) are every other level
LI_HALF = T.u(0.085)              # half the li1 width (li.1 0.17 um)
LI_SPACE = T.u(0.17)              # li.3
LI_LEVELS = range(1, 16)          # 0 and 16 are the rails' centres
TRACK_LEVELS = (3, 5, 7, 9, 11, 13)   # hd's met1 tracks between the rails: y = 0.51 ... 2.21 um
PAD_POLY_X = CONT_HALF + T.POLY_ENC_LICON           # licon.8: 0.27 um across
PAD_POLY_Y = CONT_HALF + T.POLY_ENC_LICON_DIR       # licon.8a: 0.33 um along
PAD_LI_Y = CONT_HALF + T.LI_ENC_LICON_DIR + T.u(0.005)   # li.5 one direction, and li.6 area (0.0578 um2)
PSDM_PAD_SPACE = T.u(0.11)        # licon.9: poly licon to psdm
PSDM_PDIFF_ENC = T.u(0.125)       # psdm.5a: psdm enclosure of pfet diffusion
PAD_SHIFT = T.u(0.02)             # a pad set off its gate: two pads 0.46 um apart gain poly.2 (0.19 -> 0.23 um)
# a diffusion contact's li1 stays li.3 clear of a pad's li1 at hd's pad height (y 1.16 um), so that a
# pad fits beside any contact column (a wide device then takes fewer licons, as hd's do)
HD_PAD_Y = T.u(1.16)
N_STRIP_TOP = HD_PAD_Y - PAD_LI_Y - LI_SPACE
P_STRIP_BOTTOM = HD_PAD_Y + PAD_LI_Y + LI_SPACE


@dataclass(frozen=True)
class Strip:
    row: str
    q: int
    net: str
    rect: Rect          # li1
    cuts: tuple         # licon y pairs
    devices: tuple


@dataclass(frozen=True)
class Gate:
    q: int
    net: str
    n: Placed | None
    p: Placed | None
    spots: tuple        # pad spots the column allows: (centre y, offset x from the gate)

    def lines(self, spot: tuple) -> list[Rect]:
        """The gate's poly (lines from each device to the pad) with its pad at `spot`."""
        x = self.q * HALF
        c = spot[0]
        out = [pad_poly(self.q, spot)]
        if self.n:
            half = T.u(self.n.dev.l) // 2
            y1, y2 = diff_span("n", self.n.dev.w)
            out.append(Rect(x - half, y1 - T.POLY_PAST_GATE, x + half, max(c, y2)))
        if self.p:
            half = T.u(self.p.dev.l) // 2
            y1, y2 = diff_span("p", self.p.dev.w)
            out.append(Rect(x - half, min(c, y1), x + half, y2 + T.POLY_PAST_GATE))
        return out


@dataclass(frozen=True)
class Geometry:
    sites: int
    diffusion: tuple    # (row, Rect, Placed)
    strips: tuple       # Strip
    gates: tuple        # Gate
    rails: tuple        # (net, Rect) li1


def pad_poly(q: int, spot: tuple) -> Rect:
    c, dx = spot
    x = q * HALF + dx
    return Rect(x - PAD_POLY_X, c - PAD_POLY_Y, x + PAD_POLY_X, c + PAD_POLY_Y)


def pad_licon(q: int, spot: tuple) -> Rect:
    c, dx = spot
    x = q * HALF + dx
    return Rect(x - CONT_HALF, c - CONT_HALF, x + CONT_HALF, c + CONT_HALF)


def pad_li1(q: int, spot: tuple) -> Rect:
    """The pad's li1: on the gate's li1 track, widened to cover a licon set off sideways."""
    c, dx = spot
    x = q * HALF
    return Rect(x - LI_HALF + min(dx, 0), c - PAD_LI_Y, x + LI_HALF + max(dx, 0), c + PAD_LI_Y)


def contacts(pl: Placement) -> dict:
    """(row, position) -> (net, devices ending there)."""
    out: dict = {}
    for p in pl.devices:
        lo, hi = p.span
        for q, net in ((lo, p.left), (hi, p.right)):
            key = (p.dev.kind, q)
            prev = out.get(key)
            if prev and prev[0] != net:
                raise ValueError(f"contact {key} on two nets: {prev[0]}, {net}")
            out[key] = (net, (prev[1] if prev else ()) + (p.dev,))
    return out


def diffusion(pl: Placement) -> list:
    """Each device's diffusion: from its left contact to its right one, licon.5a past each."""
    out = []
    for p in pl.devices:
        lo, hi = p.span
        y1, y2 = diff_span(p.dev.kind, p.dev.w)
        out.append((p.dev.kind, Rect(lo * HALF - CONT_REACH_X, y1, hi * HALF + CONT_REACH_X, y2), p))
    return out


def pad_range(q: int, diff: list, height: int) -> tuple[int, int]:
    """Lowest and highest pad centre at position q (see the module's rules)."""
    lic = pad_licon(q, (height // 2, 0))
    lo = RAIL_LI_HALF + LI_SPACE + PAD_LI_Y
    hi = height - lo
    for row, r, _ in diff:
        dx = max(0, r.x1 - lic.x2, lic.x1 - r.x2)
        if row == "n" and dx < T.PCONT_DIFF_SPACE:
            lo = max(lo, r.y2 + T.PCONT_DIFF_SPACE + CONT_HALF)
        if row == "p" and dx < T.PCONT_PDIFF_SPACE:
            hi = min(hi, r.y1 - T.PCONT_PDIFF_SPACE - CONT_HALF)
    return lo, hi


def spots(lo: int, hi: int) -> tuple:
    """The pad spots tried: both ends of the height range and every li1 level between, each on the
    gate's x or set off by PAD_SHIFT either way."""
    if lo > hi:
        return ()
    inner = [k * LEVEL for k in LI_LEVELS if lo < k * LEVEL < hi]
    return tuple((c, dx) for c in sorted({lo, hi, *inner}) for dx in (0, -PAD_SHIFT, PAD_SHIFT))


def clear_of_strips(q: int, net: str, cs: tuple, strips: list) -> tuple:
    """The pad centres whose li1 keeps li.3 from every other net's strip (one net's: touching or clear)."""
    def ok(c):
        li = pad_li1(q, c)
        for s in strips:
            if s.net != net and (li.touches(s.rect) or too_close(li, s.rect, LI_SPACE)):
                return False
            if s.net == net and too_close(li, s.rect, LI_SPACE):
                return False
        return True
    return tuple(c for c in cs if ok(c))


def gates(pl: Placement, diff: list, height: int, strips: list) -> list[Gate]:
    """One gate per column position: an nfet and a pfet at one position on one net share a pad."""
    by_q: dict = {}
    for p in pl.devices:
        by_q.setdefault(p.at, []).append(p)
    out = []
    for q, ps in sorted(by_q.items()):
        n = next((p for p in ps if p.dev.kind == "n"), None)
        p_ = next((p for p in ps if p.dev.kind == "p"), None)
        groups = [(n, p_)] if n and p_ and n.dev.g == p_.dev.g else [(n, None), (None, p_)]
        for gn, gp in groups:
            if not (gn or gp):
                continue
            net = (gn or gp).dev.g
            out.append(Gate(q, net, gn, gp, clear_of_strips(q, net, spots(*pad_range(q, diff, height)), strips)))
    return out


def geometry(pl: Placement) -> Geometry:
    tpl = T.template()
    diff = diffusion(pl)
    strips = []
    for (row, q), (net, devs) in sorted(contacts(pl).items()):
        cuts, lo, hi = contact_rows(row, net, devs, tpl, band=(N_STRIP_TOP, P_STRIP_BOTTOM))
        x = q * HALF
        strips.append(Strip(row, q, net, Rect(x - CONT_HALF, lo, x + CONT_HALF, hi), tuple(cuts), devs))
    width = pl.sites * 2 * HALF
    h = tpl.height
    rails = (("VGND", Rect(0, -RAIL_LI_HALF, width, RAIL_LI_HALF)), ("VPWR", Rect(0, h - RAIL_LI_HALF, width, h + RAIL_LI_HALF)))
    return Geometry(pl.sites, tuple(diff), tuple(strips), tuple(gates(pl, diff, h, strips)), rails)


def pads_clash(a: Gate, ca: int, b: Gate, cb: int) -> bool:
    """Two gates' poly too close (poly.2) where their nets differ, or one net's poly near without
    touching (a notch), or their licons within licon.2."""
    la, lb = pad_li1(a.q, ca), pad_li1(b.q, cb)
    if (a.net != b.net and (la.touches(lb) or too_close(la, lb, LI_SPACE))) or (a.net == b.net and too_close(la, lb, LI_SPACE)):
        return True
    if too_close(pad_licon(a.q, ca), pad_licon(b.q, cb), T.LICON_SPACE) or pad_licon(a.q, ca).touches(pad_licon(b.q, cb)):
        return True
    if a.net == b.net and ca[0] == cb[0] and abs(a.q - b.q) == 2:
        return False   # one net's pads side by side at one height: the writer joins them with poly (joined_pads)
    for ra in a.lines(ca):
        for rb in b.lines(cb):
            if a.net != b.net and (ra.touches(rb) or too_close(ra, rb, T.POLY_SPACE)):
                return True
            if a.net == b.net and too_close(ra, rb, T.POLY_SPACE):
                return True
    return False


def terminals(geo: Geometry, net: str) -> list:
    """A net's terminals, each a list of (gate index or None, pad centre or None, li1 node) through
    which the flow may enter it: a strip by any node it covers, a pad by the nodes its li1 covers at
    each height. A supply's strips reach its rail, so the rail and they are one terminal."""
    from .sat_route import inside, li1_square
    nodes = [(q, k) for q in range(1, 2 * geo.sites) for k in LI_LEVELS]

    def covered(rect):
        return [(None, None, v) for v in nodes if inside(li1_square(*v), rect)]
    rails = dict(geo.rails)
    out = []
    if net in rails:
        out.append(covered(rails[net]) + [t for s in geo.strips if s.net == net for t in covered(s.rect)])
    else:
        out += [covered(s.rect) for s in geo.strips if s.net == net]
    for i, g in enumerate(geo.gates):
        if g.net == net:
            out.append([(i, c, (g.q, k)) for c in g.spots for k in LI_LEVELS
                        if inside(li1_square(g.q, k), pad_li1(g.q, c))])
    return [t for t in out if t]


STRAP_HALF = T.GATE_L // 2       # a poly strap is one minimum poly width (poly.1a) tall
MAX_STRAP = 16                   # positions a strap may span (longer joins go by li1 or met1)


def strap(a: Gate, b: Gate, c: int) -> Rect:   # c: the pads' common centre y
    """Poly joining two pads of one net at height c."""
    x1, x2 = sorted((a.q * HALF, b.q * HALF))
    return Rect(x1, c - STRAP_HALF, x2, c + STRAP_HALF)


def strap_candidates(geo: Geometry) -> list:
    """(gate index a, gate index b, spot) for each pair of one net's gates next to each other in
    the net's order, at a height both pads allow, whose strap keeps poly.4 from every diffusion."""
    out = []
    by_net: dict = {}
    for i, g in enumerate(geo.gates):
        by_net.setdefault(g.net, []).append(i)
    for net, idx in by_net.items():
        idx = sorted(idx, key=lambda i: geo.gates[i].q)
        for i, j in zip(idx, idx[1:]):
            a, b = geo.gates[i], geo.gates[j]
            if not 2 <= b.q - a.q <= MAX_STRAP:
                continue
            for c in sorted(set(a.spots) & set(b.spots)):
                if c[1] != 0:
                    continue
                r = strap(a, b, c[0])
                if all(not (d.touches(r) or too_close(d, r, T.POLY_DIFF_SPACE)) for _, d, _ in geo.diffusion):
                    out.append((i, j, c))
    return out


def strap_clash(r: Rect, net: str, g: Gate, c: int) -> bool:
    """A strap and another gate's poly: poly.2 between nets; one net's poly touching or clear."""
    for line in g.lines(c):
        if g.net != net and (line.touches(r) or too_close(line, r, T.POLY_SPACE)):
            return True
        if g.net == net and too_close(line, r, T.POLY_SPACE):
            return True
    return False
