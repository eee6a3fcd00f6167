"""The cell writer for the dense placer and router: devices, contacts and pads from the placement
(dense_place), wires from the router (dense_route), on the same hd template, pins and labels as
the slot cells (layout/cell.py).

Vertical plan: nfets stand on N_BOTTOM and pfets hang from P_TOP as in the slot cells; every gate
pad sits at PAD_Y; the diffusion contacts' li1 keeps li.3 to the pads' li1, so their strips stop
at N_STRIP_TOP below the band and start at P_STRIP_BOTTOM above it, and the band is left to pads.
"""
from __future__ import annotations

import copy

from .. import tech as T
from ..schematic import Circuit
from . import dense_place, dense_route
from .cell import (CONT_HALF, CONT_REACH_X, PAD_LI_HALF_Y, PAD_Y, RAIL_LI_HALF, check_sizes,
                   contact_rows, diff_span, supply_shapes, template)
from .geometry import Label, Layout, Rect
from .place import partner_name
from .route import RouteError

HALF = dense_place.HALF
PAD_POLY_X = CONT_HALF + T.POLY_ENC_LICON          # licon.8
PAD_POLY_Y = CONT_HALF + T.POLY_ENC_LICON_DIR      # licon.8a
PAD_LI = Rect(-CONT_HALF, PAD_Y - PAD_LI_HALF_Y, CONT_HALF, PAD_Y + PAD_LI_HALF_Y)   # at x = 0
N_STRIP_TOP = PAD_LI.y1 - T.u(0.17)                # li.3 below the pads' li1
P_STRIP_BOTTOM = PAD_LI.y2 + T.u(0.17)             # li.3 above them


def contact_cuts(kind: str, net: str, devices, tpl: T.Template):
    """Contacts of one diffusion contact (y pairs) and its li1 strip (lo, hi), joined to the rail
    for the row's own supply, kept off the pads' band."""
    return contact_rows(kind, net, devices, tpl, band=(N_STRIP_TOP, P_STRIP_BOTTOM))


def pad_runs(pl: dense_place.Placement) -> list[list[int]]:
    """Columns whose pads join: one net on neighbouring gates (dense_place._pad_shift)."""
    runs = []
    for i, col in enumerate(pl.cols):
        if runs and pl.cols[runs[-1][-1]].gate == col.gate and pl.at[i] - pl.at[runs[-1][-1]] == 2:
            runs[-1].append(i)
        else:
            runs.append([i])
    return runs


def outer_reach(pl: dense_place.Placement, dev, at: int, way: int) -> int:
    """How far a device's diffusion runs past its contact at `at` (way -1: to the left): the
    contact's enclosure (licon.5a), but where a narrower device shares the contact, only up to
    poly.4 from that device's gate (the narrower diffusion encloses the contact there)."""
    reach = CONT_REACH_X
    for c in pl.contacts:
        if c.at != at or dev not in c.devices or c.row != dev.kind:
            continue
        for other in c.devices:
            if other is dev or other.w >= dev.w:
                continue
            k = next(i for i, col in enumerate(pl.cols) if other in (col.n and col.n.dev, col.p and col.p.dev))
            gap = abs(pl.at[k] - at) * HALF - T.u(other.l) // 2 - T.POLY_DIFF_SPACE
            reach = min(reach, gap)
    return reach


def draw_devices(lay: Layout, pl: dense_place.Placement, tpl: T.Template) -> list:
    """Diffusion, channels, contacts, gate poly and pads. Returns the terminals: [(net, [(layer, Rect)])]."""
    terms = []
    ends: dict = {}   # device -> positions of its two contacts (a shared one may lie further off)
    for c in pl.contacts:
        for d in c.devices:
            ends.setdefault(d.name, []).append(c.at)
    ends = {k: (min(v), max(v)) for k, v in ends.items()}
    for col, g in zip(pl.cols, pl.at):
        xg = g * HALF
        for kind, f, fet, diff in (("n", col.n, "scnmos", "ndiff"), ("p", col.p, "scpmoshvt", "pdiff")):
            if not f:
                continue
            y1, y2 = diff_span(kind, f.dev.w)
            half_l = T.u(f.dev.l) // 2
            left, right = ends[f.dev.name]
            xl = left * HALF - outer_reach(pl, f.dev, left, -1)
            xr = right * HALF + outer_reach(pl, f.dev, right, 1)
            lay.add(fet, Rect(xg - half_l, y1, xg + half_l, y2), None)
            lay.add(diff, Rect(xl, y1, xg - half_l, y2), f.left)
            lay.add(diff, Rect(xg + half_l, y1, xr, y2), f.right)
        half_l = col.length // 2
        runs = []
        if col.n:
            n1, n2 = diff_span("n", col.n.dev.w)
            runs += [(n1 - T.POLY_PAST_GATE, n1), (n2, PAD_Y)]
        if col.p:
            p1, p2 = diff_span("p", col.p.dev.w)
            runs += [(PAD_Y, p1), (p2, p2 + T.POLY_PAST_GATE)]
        for y1, y2 in runs:
            if y2 > y1:
                lay.add("poly", Rect(xg - half_l, y1, xg + half_l, y2), col.gate)
    for c in pl.contacts:
        if not c.drawn:
            continue
        x = c.at * HALF
        cuts, lo, hi = contact_cuts(c.row, c.net, c.devices, tpl)
        layer = "ndiffc" if c.row == "n" else "pdiffc"
        for y1, y2 in cuts:
            lay.add(layer, Rect(x - CONT_HALF, y1, x + CONT_HALF, y2), c.net)
        strip = Rect(x - CONT_HALF, lo, x + CONT_HALF, hi)
        lay.add("locali", strip, c.net)
        terms.append((c.net, [("li1", strip)]))
    for run in pad_runs(pl):
        xs = [pl.at[i] * HALF + pl.shift[i] for i in run]
        net = pl.cols[run[0]].gate
        lay.add("poly", Rect(min(xs) - PAD_POLY_X, PAD_Y - PAD_POLY_Y, max(xs) + PAD_POLY_X, PAD_Y + PAD_POLY_Y), net)
        for x in xs:
            lay.add("polycont", Rect(x - CONT_HALF, PAD_Y - CONT_HALF, x + CONT_HALF, PAD_Y + CONT_HALF), net)
        gates = [pl.at[i] * HALF for i in run]   # the li1 covers the gate's grid node too (no sliver)
        li = Rect(min(xs + gates) + PAD_LI.x1, PAD_LI.y1, max(xs + gates) + PAD_LI.x2, PAD_LI.y2)
        lay.add("locali", li, net)
        terms.append((net, [("li1", li)]))
    return terms


def fixed_terminals(terms: list, tpl: T.Template, width: int) -> tuple[list, list]:
    """Router input: a supply's rail and every strip already joined to it make its first terminal
    (so only its pads are routed); every other shape is a terminal of its own."""
    h = tpl.height
    rails = {"VGND": Rect(0, -RAIL_LI_HALF, width, RAIL_LI_HALF), "VPWR": Rect(0, h - RAIL_LI_HALF, width, h + RAIL_LI_HALF)}
    fixed, obstacles = [], []
    for net, rail in rails.items():
        joined = [("li1", rail)] + [s for n, shapes in terms if n == net for s in shapes
                                    if s[1].y1 <= rail.y2 and s[1].y2 >= rail.y1]
        fixed.append((net, joined))
    for net, shapes in terms:
        if net in rails and all(s[1].y1 <= rails[net].y2 and s[1].y2 >= rails[net].y1 for s in shapes):
            continue
        fixed.append((net, shapes))
    r = tpl.rail_half
    obstacles += [("met1", Rect(0, -r, width, r), "VGND"), ("met1", Rect(0, h - r, width, h + r), "VPWR")]
    m = T.LICON // 2
    for x in range(tpl.li1.offset_x, width, tpl.li1.pitch_x):
        obstacles += [("mcon", Rect(x - m, -m, x + m, m), "VGND"), ("mcon", Rect(x - m, h - m, x + m, h + m), "VPWR")]
    return fixed, obstacles


def draw_routing(lay: Layout, routed: dense_route.Routed):
    for layer, r, net in routed.shapes:
        lay.add(MAGIC_NAMES[layer], r, net)


def labels(lay: Layout, circuit: Circuit, routed: dense_route.Routed, terms: list, tpl: T.Template):
    """Supplies on the rails and wells; each signal pin on its li1 under its mcon landing (an hd li1
    track); internal nets named on one of their li1 shapes."""
    supplies = supply_shapes(lay, tpl)
    for k, pin in enumerate(circuit.pins, start=1):
        if pin in supplies:
            layer, rect, use, abut = supplies[pin]
            lay.labels.append(Label(layer, rect, pin, k, use, "bidirectional", abut))
            continue
        if pin not in routed.landings:
            raise RouteError(f"pin {pin} has no landing")
        direction = "output" if pin in circuit.outputs else "input"
        use = "clock" if pin == "CLK" else "signal"
        lay.labels.append(Label("locali", routed.landings[pin], pin, k, use, direction))
    for net in sorted(circuit.nets() - set(circuit.pins)):
        shapes = [s for n, ss in terms if n == net for layer, s in ss]
        if shapes:
            lay.labels.append(Label("locali", min(shapes, key=lambda s: (s.x1, s.y1)), net, 0, "signal", "internal"))


def mirror_pairs(circuit: Circuit) -> list[tuple[str, str]]:
    """(Q-half net, its Q_b-half image) for every net that only the two halves' devices touch (the
    sense nodes and the outputs): the router lays their wires as mirror images."""
    shared = {n for d in circuit.devices if d.side not in ("q", "qb") for n in (d.d, d.s, d.g)}
    by_name = {d.name: d for d in circuit.devices}
    pairs: list = []
    for d in circuit.devices:
        if d.side != "q":
            continue
        e = by_name[partner_name(d.name)]
        for a, b in ((d.d, e.d), (d.s, e.s), (d.g, e.g)):   # a half's own nets first: SQ, not SQB
            if a != b and a not in shared and b not in shared and {a, b} not in map(set, pairs):
                pairs.append((a, b))
    return pairs


def draw(circuit: Circuit, pl: dense_place.Placement, tpl: T.Template) -> Layout:
    """One placement drawn and routed; RouteError when it does not route."""
    lay = Layout(circuit.name, pl.sites * tpl.site_w, tpl.height)
    template(lay, tpl)
    terms = draw_devices(lay, pl, tpl)
    fixed, obstacles = fixed_terminals(terms, tpl, lay.width)
    mirror = (pl.mirror, mirror_pairs(circuit)) if pl.mirror is not None else None
    routed = dense_route.route(fixed, obstacles, pl.positions, tpl, RAIL_LI_HALF, pins=circuit.pins, mirror=mirror)
    draw_routing(lay, routed)
    fill_notches(lay, tpl)
    bad = spacing_errors(lay, tpl)
    if bad:
        raise RouteError(f"the routed cell has width or spacing errors ({bad}): refused")
    labels(lay, circuit, routed, terms, tpl)
    lay.report.update({"placer": "dense", "sites": pl.sites, "occupancy": dense_place.occupancy(pl),
                       "li1_tracks": routed.li1_tracks, "met1_tracks": routed.met1_tracks,
                       "met1_tracks_of": routed.of_tracks, "met2": routed.met2})
    return lay


MAGIC_NAMES = {"li1": "locali", "mcon": "viali", "met1": "metal1", "via1": "via1", "met2": "metal2"}


def rules(tpl: T.Template) -> dict:
    """Magic layer -> (minimum width, minimum spacing) of the routing layers as drawn (the router's)."""
    return {MAGIC_NAMES[layer]: rule for layer, rule in dense_route.rules(tpl).items()}


def _errors(lay: Layout, layer: str, width: int, space: int) -> list:
    """Bounding boxes (klayout Box) of every width and spacing error of one layer, square metric."""
    import klayout.db as kdb
    region = kdb.Region()
    for r, _ in lay.on(layer):
        region.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    region.merge()
    pairs = list(region.width_check(width, False, kdb.Metrics.Square).each()) + \
        list(region.space_check(space, False, kdb.Metrics.Square).each())
    return [p.bbox() for p in pairs]


def fill_notches(lay: Layout, tpl: T.Template) -> int:
    """Fill each notch or gap under a routing layer's spacing whose sides are one net's (a router
    joins its own wires so): the gap's box is drawn on that net where it keeps the layer's spacing
    to every other net. Returns the number of boxes drawn; what is left is judged by spacing_errors."""
    drawn = 0
    for layer, (width, space) in rules(tpl).items():
        if layer not in ("locali", "metal1", "metal2"):
            continue
        for b in _errors(lay, layer, width, space):
            if b.width() <= 0 or b.height() <= 0:
                continue
            box = Rect(b.left, b.bottom, b.right, b.top)
            near = {n for r, n in lay.on(layer) if max(r.gap(box)) < space}
            if len(near) != 1:
                continue
            net = near.pop()
            if net is None:
                continue
            lay.add(layer, box, net)
            drawn += 1
    return drawn


def spacing_errors(lay: Layout, tpl: T.Template) -> dict:
    """Width and spacing (notches included) of each routing layer on the merged shapes of the whole
    cell, square metric (conservative): layer -> number of errors, only where there are some."""
    out = {}
    for layer, (width, space) in rules(tpl).items():
        n = len(_errors(lay, layer, width, space))
        if n:
            out[layer] = n
    return out


def layouts(circuit: Circuit):
    """Every dense placement that routes, in the placer's order; each layout's report["choice"] is
    the placement's index, what build() takes (routing one takes 10 to 80 s: build draws only it)."""
    check_sizes(circuit)
    tpl = T.template()
    errors, routed = [], 0
    for k, pl in enumerate(dense_place.place(circuit.devices, circuit.pins)):
        try:
            lay = draw(circuit, pl, tpl)
        except RouteError as e:
            errors.append(str(e))
            continue
        routed += 1
        lay.report["choice"] = k
        _drawn[_key(circuit, k)] = lay
        yield copy.deepcopy(lay)
    if not routed:
        raise RouteError(f"{circuit.name}: no dense placement routes ({'; '.join(errors[:2])})")


_drawn: dict = {}   # layouts drawn in this process, by circuit and placement index


def _key(circuit: Circuit, choice: int) -> tuple:
    return circuit.name, tuple(circuit.pins), tuple(circuit.devices), choice


def build(circuit: Circuit, choice: int = 0) -> Layout:
    """The layout of dense placement `choice` (the flow records the one it drew); RouteError when it
    does not route."""
    key = _key(circuit, choice)
    if key not in _drawn:
        check_sizes(circuit)
        placements = dense_place.place(circuit.devices, circuit.pins)
        if choice >= len(placements):
            raise RouteError(f"{circuit.name}: dense placement {choice} does not exist ({len(placements)} placements)")
        _drawn[key] = draw(circuit, placements[choice], T.template())
        _drawn[key].report["choice"] = choice
    return copy.deepcopy(_drawn[key])
