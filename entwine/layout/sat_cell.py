"""The solver generator's writer (the issue "Room in the cell"): the layout of a placement
(sat_place) and its routing (sat_route) on the hd template, and the generator's two calls,
`layouts(circuit)` and `build(circuit, choice)`, beside the slot generator's.

Implants and NPC: nfets under hd's n-implant band and pfets under its p-implant band, as the slot
cells draw them (so rows abut hd cells), but the p band is cut around each pad that stands higher
than its lower edge allows (licon.9: 0.11 um from the licon; the cut is at least psdm.2 wide and
keeps psdm.5a over every pfet diffusion: sat_geometry.pad_range); NPC is not drawn as a band: Magic
grows it around each poly contact and bridges neighbours closer than npc.2 (the kit's cifoutput).
Before Magic sees the layout, `spacing_faults` checks li1, met1 and poly between nets.
"""
from __future__ import annotations

import itertools

from .. import tech as T
from ..schematic import Circuit
from . import sat_geometry as G
from . import sat_place, sat_route
from .cell import CONT_HALF, diff_span, supply_shapes, template
from .geometry import Label, Layout, Rect, bridge, too_close
from .route import RouteError

HALF = sat_place.HALF
PSDM_BAND = (T.u(1.355), T.u(2.91))      # hd's p-implant band (layout/cell.py template)
PSDM_MIN = T.u(0.38)                     # psdm.1 width and psdm.2 spacing
M1_HALF = T.u(0.07)                      # met1 wire: m1.1 0.14 um
M1_PAD_X = CONT_HALF + T.u(0.06)         # mcon landing along the track (m1.5 one direction)
M1_PAD_Y = CONT_HALF + T.u(0.03)         # and across it (m1.4)


def draw_devices(lay: Layout, geo: G.Geometry):
    for row, r, p in geo.diffusion:
        x = p.at * HALF
        half = T.u(p.dev.l) // 2
        diff, fet = ("ndiff", "scnmos") if row == "n" else ("pdiff", "scpmoshvt")
        lay.add(diff, Rect(r.x1, r.y1, x - half, r.y2), p.left)
        lay.add(fet, Rect(x - half, r.y1, x + half, r.y2), None)
        lay.add(diff, Rect(x + half, r.y1, r.x2, r.y2), p.right)
    for s in geo.strips:
        x = s.q * HALF
        layer = "ndiffc" if s.row == "n" else "pdiffc"
        for y1, y2 in s.cuts:
            lay.add(layer, Rect(x - CONT_HALF, y1, x + CONT_HALF, y2), s.net)
        lay.add("locali", s.rect, s.net)


def gate_poly(g: G.Gate, spot: tuple) -> list[Rect]:
    """The gate's poly outside its channels: below and above each device, up (or down) to the pad."""
    x = g.q * HALF
    out = [G.pad_poly(g.q, spot)]
    c = spot[0]
    for kind, f in (("n", g.n), ("p", g.p)):
        if not f:
            continue
        half = T.u(f.dev.l) // 2
        y1, y2 = diff_span(kind, f.dev.w)
        lo, hi = (y1 - T.POLY_PAST_GATE, y1), (y2, y2 + T.POLY_PAST_GATE)
        out.append(Rect(x - half, lo[0], x + half, lo[1]))
        out.append(Rect(x - half, hi[0], x + half, hi[1]))
        if kind == "n" and c > y2:
            out.append(Rect(x - half, y2, x + half, c))
        if kind == "p" and c < y1:
            out.append(Rect(x - half, c, x + half, y1))
    return out


def draw_gates(lay: Layout, geo: G.Geometry, routed: sat_route.Routed) -> list:
    """Poly, poly licons and pad li1; one net's pads side by side at one height are joined.
    Returns the li1 shapes [(net, Rect)]."""
    li = []
    for i, g in enumerate(geo.gates):
        c = routed.pads[i]
        for r in gate_poly(g, c):
            lay.add("poly", r, g.net)
        lay.add("polycont", G.pad_licon(g.q, c), g.net)
        li.append((g.net, G.pad_li1(g.q, c)))
    for (i, a), (j, b) in itertools.combinations(enumerate(geo.gates), 2):
        if a.net == b.net and abs(a.q - b.q) == 2 and routed.pads[i][0] == routed.pads[j][0]:
            lay.add("poly", bridge(G.pad_poly(a.q, routed.pads[i]), G.pad_poly(b.q, routed.pads[j])), a.net)
    for net, r in routed.straps:
        lay.add("poly", r, net)
    return li


def draw_li1(lay: Layout, routed: sat_route.Routed, fixed: list):
    """Node squares, and a fill between any two li1 shapes of one net closer than li.3."""
    shapes = list(fixed) + [(net, sat_route.li1_square(*v)) for v, net in routed.li1.items()]
    for net, r in shapes:
        lay.add("locali", r, net)
    for (na, a), (nb, b) in itertools.combinations(shapes, 2):
        fill = join(a, b) if na == nb and too_close(a, b, G.LI_SPACE) else None
        if fill:
            lay.add("locali", fill, na)


def join(a: Rect, b: Rect) -> Rect | None:
    """li1 that merges two shapes of one net closer than li.3: the gap over their common span. Shapes
    only diagonal to each other get none: the router has put a node of the net beside both, whose
    own fills close the corner."""
    return bridge(a, b) if sat_route.beside(a, b) else None


def draw_met1(lay: Layout, routed: sat_route.Routed):
    for (q, t), net in routed.vias.items():
        x, y = q * HALF, G.TRACK_LEVELS[t] * G.LEVEL
        lay.add("viali", Rect(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF), net)
        lay.add("metal1", Rect(x - M1_PAD_X, y - M1_PAD_Y, x + M1_PAD_X, y + M1_PAD_Y), net)
    for net, (q, t), (q2, t2) in routed.met1_edges:
        y = G.TRACK_LEVELS[t] * G.LEVEL
        lay.add("metal1", Rect(q * HALF - M1_PAD_X, y - M1_HALF, q2 * HALF + M1_PAD_X, y + M1_HALF), net)


def psdm_hints(width: int, geo: G.Geometry, routed: sat_route.Routed) -> list[Rect]:
    """hd's p-implant band, less a cut under each pad whose licon comes within licon.9 of it; cuts
    closer than psdm.2 merge, and band pieces narrower than psdm.1 go."""
    lo, hi = PSDM_BAND
    cuts = []
    for i, g in enumerate(geo.gates):
        lic = G.pad_licon(g.q, routed.pads[i])
        if lic.y2 + G.PSDM_PAD_SPACE > lo:
            half = max(CONT_HALF + G.PSDM_PAD_SPACE, PSDM_MIN // 2)
            cuts.append([g.q * HALF - half, g.q * HALF + half, lic.y2 + G.PSDM_PAD_SPACE])
    cuts.sort()
    merged: list = []
    for c in cuts:
        if merged and c[0] - merged[-1][1] < PSDM_MIN:
            merged[-1] = [merged[-1][0], max(merged[-1][1], c[1]), max(merged[-1][2], c[2])]
        else:
            merged.append(c)
    out, x = [], 0
    for x1, x2, top in merged:
        if x1 - x >= PSDM_MIN or (x == 0 and x1 > 0):
            out.append(Rect(x, lo, x1, hi))
        out.append(Rect(x1, top, x2, hi))
        x = x2
    if width > x:
        out.append(Rect(x, lo, width, hi))
    return out


def spacing_faults(lay: Layout) -> list[str]:
    """Shapes of two nets closer than the layer's spacing, or touching (li1, met1, poly)."""
    rules = {"locali": G.LI_SPACE, "metal1": T.u(0.14), "poly": T.POLY_SPACE}
    out = []
    for layer, space in rules.items():
        shapes = [(r, n) for r, n in lay.on(layer) if n]
        for (a, na), (b, nb) in itertools.combinations(shapes, 2):
            if na != nb and (a.touches(b) or too_close(a, b, space)):
                out.append(f"{layer} {na} {a} / {nb} {b}")
    return out


def pin_shape(net: str, fixed: list) -> Rect:
    """The pin's label: its li1 on an hd li1 track (odd position) where it has one, the tallest."""
    own = [r for n, r in fixed if n == net]
    if not own:
        raise RouteError(f"pin {net} has no li1 shape")
    on_track = [r for r in own if ((r.x1 + r.x2) // 2) // HALF % 2 == 1]
    return max(on_track or own, key=lambda r: (r.y2 - r.y1, -r.x1))


def labels(lay: Layout, circuit: Circuit, fixed: list, tpl: T.Template):
    supplies = supply_shapes(lay, tpl)
    for k, pin in enumerate(circuit.pins, start=1):
        if pin in supplies:
            layer, rect, use, abut = supplies[pin]
            lay.labels.append(Label(layer, rect, pin, k, use, "bidirectional", abut))
            continue
        direction = "output" if pin in circuit.outputs else "input"
        use = "clock" if pin == "CLK" else "signal"
        lay.labels.append(Label("locali", pin_shape(pin, fixed), pin, k, use, direction))
    for net in sorted(circuit.nets() - set(circuit.pins)):
        own = [r for n, r in fixed if n == net]
        if own:
            lay.labels.append(Label("locali", min(own, key=lambda r: (r.x1, r.y1)), net, 0, "signal", "internal"))


def draw(circuit: Circuit, pl: sat_place.Placement, routed: sat_route.Routed) -> Layout:
    tpl = T.template()
    geo = G.geometry(pl)
    width = pl.sites * tpl.site_w
    lay = Layout(circuit.name, width, tpl.height)
    template(lay, tpl)
    del lay.properties["MASKHINTS_NPC"]   # Magic grows NPC around each poly contact
    lay.properties["MASKHINTS_PSDM"] = " ".join(f"{r.x1} {r.y1} {r.x2} {r.y2}" for r in psdm_hints(width, geo, routed))
    draw_devices(lay, geo)
    pads = draw_gates(lay, geo, routed)
    fixed = [(s.net, s.rect) for s in geo.strips] + pads
    draw_li1(lay, routed, fixed)
    draw_met1(lay, routed)
    labels(lay, circuit, fixed, tpl)
    faults = spacing_faults(lay)
    if faults:
        raise RouteError(f"{circuit.name}: the drawn cell breaks spacing: {'; '.join(faults[:3])}")
    lay.report.update(placer="sat", sites=pl.sites, met1_nodes=len(routed.met1), vias=len(routed.vias))
    return lay


# --- the generator's two calls ------------------------------------------------------------------

MAX_SITES = 40              # widest tried: the slot generator's and2_1 is 43 sites
SPREADS = (3, 2, 1, 0)      # positions added to every diffusion break, most room first (sat_place.place)


def signal_pins(circuit: Circuit) -> tuple:
    return tuple(p for p in circuit.pins if p not in ("VGND", "VPWR", "VNB", "VPB"))


def tries(circuit: Circuit, sites: int):
    """Each spread at one width: yields (spread, placement verdict, routing or None), until one routes."""
    for spread in SPREADS:
        v = sat_place.place(circuit.devices, sites, spread=spread)
        if v.status != "fits":
            yield spread, v, None
            continue
        r = sat_route.route(v.placement, pins=signal_pins(circuit))
        yield spread, v, r
        if r.status == "fits":
            return


def search(circuit: Circuit, start: int | None = None, stop: int = MAX_SITES):
    """Every width tried, narrowest first: yields (sites, spread, placement verdict, routing or None)
    until a routing fits."""
    for sites in range(start or sat_place.lower_bound(circuit.devices), stop + 1):
        for spread, v, r in tries(circuit, sites):
            yield sites, spread, v, r
            if r is not None and r.status == "fits":
                return


def layouts(circuit: Circuit, start: int | None = None):
    """The narrowest routed layout (one: the search ends at the first that fits)."""
    for sites, spread, v, r in search(circuit, start):
        if r is not None and r.status == "fits":
            yield draw(circuit, v.placement, r)
            return
    raise RouteError(f"{circuit.name}: no placement of {MAX_SITES} sites or fewer routes")


def build(circuit: Circuit, choice: int = 0) -> Layout:
    if choice != 0:
        raise RouteError(f"{circuit.name}: the solver generator draws one layout (choice {choice} asked)")
    return next(layouts(circuit))
