"""Cell assembly: the hd template, devices drawn from the placement, routing, pins and properties."""
from __future__ import annotations

from dataclasses import replace

from .. import tech
from ..schematic import Circuit
from .geometry import Label, Layout, Rect
from .place import GATE_MIN, Column, placements
from .route import STEP_X, STEP_Y, Grid, RouteError, route_all

T = tech
# Vertical plan of the rows (internal units), as hd draws its cells.
N_BOTTOM = T.u(0.235)          # nfet diffusion bottom edge
P_TOP = T.u(2.485)             # pfet diffusion top edge
PAD_Y = {"MID": (T.u(1.075), T.u(1.245)),   # gate contacts in the hd NPC band (0.975..1.345)
         "HIGH": (T.u(1.785), T.u(1.955))}  # npc.2 clear of that band, on router row 11
# li1 over a gate contact reaches the top of router row 7 (MID) so a route meets it solidly
PAD_LI_TOP = {"MID": T.u(1.275), "HIGH": T.u(1.955)}
HALF_L = T.GATE_L // 2
CONT_HALF = T.LICON // 2
CONT_REACH = CONT_HALF + T.DIFF_ENC_LICON_DIR      # contact centre to diffusion end
RAIL_LI_HALF = T.u(0.085)                          # li1 under the met1 rails, as hd draws it


def _x(node: int) -> int:
    return node * STEP_X


def _diff_span(kind: str, w_um: float) -> tuple[int, int]:
    w = T.u(w_um)
    return (N_BOTTOM, N_BOTTOM + w) if kind == "n" else (P_TOP - w, P_TOP)


def _contact_window(kind: str, net: str, spans: list[tuple[int, int]], tpl: T.Template) -> tuple[int, int]:
    """Where contacts may sit: inside every diffusion sharing it, with li1 strip clearances."""
    lo = max(s[0] for s in spans) + T.DIFF_ENC_LICON
    hi = min(s[1] for s in spans) - T.DIFF_ENC_LICON
    li_sp = tpl.li1.spacing
    if kind == "n":
        if net != "VGND":
            lo = max(lo, RAIL_LI_HALF + li_sp + T.LI_ENC_LICON_DIR)
        hi = min(hi, PAD_Y["MID"][0] - li_sp - T.LI_ENC_LICON_DIR)
    else:
        if net != "VPWR":
            hi = min(hi, tpl.height - RAIL_LI_HALF - li_sp - T.LI_ENC_LICON_DIR)
        lo = max(lo, PAD_LI_TOP["MID"] + li_sp + T.LI_ENC_LICON_DIR)
    if hi - lo < T.LICON:
        raise ValueError(f"no room for a {kind} contact on {net} ({lo}..{hi})")
    return lo, hi


def _contacts(lo: int, hi: int) -> list[tuple[int, int]]:
    pitch = T.LICON + T.LICON_SPACE
    n = max(1, (hi - lo + T.LICON_SPACE) // pitch)
    start = lo + (hi - lo - (n * pitch - T.LICON_SPACE)) // 2
    return [(start + k * pitch, start + k * pitch + T.LICON) for k in range(n)]


def _terminals(cols: list[Column], kind: str):
    """Diffusion contacts of one row: (node, net, [devices' spans]) with shared contacts once."""
    out = []
    prev = None  # (column, placed) of the previous column if it has a device in this row
    for idx, c in enumerate(cols):
        pl = c.row(kind)
        if pl is None:
            if prev:
                pc, pp = prev
                out.append((pc.x + 1, pp.right, [_diff_span(kind, pp.dev.w)], (pc.x,)))
            prev = None
            continue
        span = _diff_span(kind, pl.dev.w)
        if prev and prev[1].right == pl.left:
            pc, pp = prev
            pspan = _diff_span(kind, pp.dev.w)
            node = c.x - 1 if pl.dev.w > pp.dev.w else pc.x + 1  # next to the wider gate
            out.append((node, pl.left, [pspan, span], (pc.x, c.x)))
        else:
            if prev:
                pc, pp = prev
                out.append((pc.x + 1, pp.right, [_diff_span(kind, pp.dev.w)], (pc.x,)))
            out.append((c.x - 1, pl.left, [span], (c.x,)))
        prev = (c, pl)
    if prev:
        pc, pp = prev
        out.append((pc.x + 1, pp.right, [_diff_span(kind, pp.dev.w)], (pc.x,)))
    return out


def _n_strip_top(node: int, contacts_top: int, cols: list[Column], p_nodes: set, tpl: T.Template) -> int:
    """nfet strips rise towards the upper band when no MID pad or pfet strip is beside them."""
    li_sp = tpl.li1.spacing
    top = PAD_Y["HIGH"][0] - li_sp
    for c in cols:
        if abs(c.x - node) <= 1 and c.pad == "MID":
            top = PAD_Y["MID"][0] - li_sp
    if node in p_nodes:
        top = PAD_Y["MID"][0] - li_sp
    return max(top, contacts_top + T.LI_ENC_LICON_DIR)


def _draw_through_strips(lay: Layout, cols: list[Column]):
    """One li1 strip from the nfet contact to the pfet contact where a column's rows share a net."""
    for c in cols:
        if c.through:
            x = _x(c.x + c.through)
            net = c.n.left if c.through < 0 else c.n.right
            strips = [r for (l, r, n) in lay.shapes if l == "locali" and n == net and r.x1 == x - CONT_HALF]
            lay.add("locali", Rect(x - CONT_HALF, min(r.y1 for r in strips), x + CONT_HALF,
                                   max(r.y2 for r in strips)), net)


def _draw_devices(lay: Layout, cols: list[Column], tpl: T.Template):
    p_nodes = {node for node, *_ in _terminals(cols, "p")}
    for kind, diff, fet, cont in (("n", "ndiff", "scnmos", "ndiffc"), ("p", "pdiff", "scpmoshvt", "pdiffc")):
        terms = _terminals(cols, kind)
        contact_x = {}
        for node, net, spans, gates in terms:
            x = _x(node)
            lo, hi = _contact_window(kind, net, spans, tpl)
            cs = _contacts(lo, hi)
            for y1, y2 in cs:
                lay.add(cont, Rect(x - CONT_HALF, y1, x + CONT_HALF, y2), net)
            y1 = cs[0][0] - T.LI_ENC_LICON_DIR
            y2 = cs[-1][1] + T.LI_ENC_LICON_DIR
            if kind == "n" and net != "VGND":
                y2 = _n_strip_top(node, cs[-1][1], cols, p_nodes, tpl)
            if net == "VGND":
                y1 = 0
            if net == "VPWR":
                y2 = tpl.height
            lay.add("locali", Rect(x - CONT_HALF, y1, x + CONT_HALF, y2), net)
            for g in gates:
                contact_x[(g, "L" if node < g else "R")] = x
        for c in cols:
            pl = c.row(kind)
            if pl is None:
                continue
            y1, y2 = _diff_span(kind, pl.dev.w)
            xg = _x(c.x)
            lay.add(fet, Rect(xg - HALF_L, y1, xg + HALF_L, y2), None)
            xl, xr = contact_x[(c.x, "L")], contact_x[(c.x, "R")]
            lay.add(diff, Rect(xl - CONT_REACH, y1, xg - HALF_L, y2), pl.left)
            lay.add(diff, Rect(xg + HALF_L, y1, xr + CONT_REACH, y2), pl.right)


PAD_SHIFT = T.u(0.19)   # a pad moved off a through strip: li.3 between pad and strip


def _draw_gates(lay: Layout, cols: list[Column]):
    for c in cols:
        xg = _x(c.x) - c.through * PAD_SHIFT
        py1, py2 = PAD_Y[c.pad]
        pad = Rect(xg - CONT_HALF - T.POLY_ENC_LICON, py1 - T.POLY_ENC_LICON_DIR,
                   xg + CONT_HALF + T.POLY_ENC_LICON, py2 + T.POLY_ENC_LICON_DIR)
        lay.add("poly", pad, c.gate)
        lay.add("polycont", Rect(xg - CONT_HALF, py1, xg + CONT_HALF, py2), c.gate)
        lay.add("locali", Rect(xg - CONT_HALF - T.LI_ENC_LICON_DIR, py1,
                               xg + CONT_HALF + T.LI_ENC_LICON_DIR, PAD_LI_TOP[c.pad]), c.gate)
        # poly line, leaving the transistor rectangles unpainted
        xg = _x(c.x)
        stops = []
        if c.n:
            n1, n2 = _diff_span("n", c.n.dev.w)
            stops += [(n1 - T.POLY_PAST_GATE, n1), (n2, pad.y2)]
        if c.p:
            p1, p2 = _diff_span("p", c.p.dev.w)
            stops += [(pad.y1, p1), (p2, p2 + T.POLY_PAST_GATE)]
        for y1, y2 in stops:
            if y2 > y1:
                lay.add("poly", Rect(xg - HALF_L, y1, xg + HALF_L, y2), c.gate)


def _template(lay: Layout, tpl: T.Template):
    w, h = lay.width, lay.height
    r = tpl.rail_half
    lay.add("metal1", Rect(0, -r, w, r), "VGND")
    lay.add("metal1", Rect(0, h - r, w, h + r), "VPWR")
    lay.add("locali", Rect(0, -RAIL_LI_HALF, w, RAIL_LI_HALF), "VGND")
    lay.add("locali", Rect(0, h - RAIL_LI_HALF, w, h + RAIL_LI_HALF), "VPWR")
    # mcon every li1 track along both rails, as hd cells tie their li1 rails to met1
    m = tpl.mcon_w // 2
    for x in range(tpl.li1.offset_x, w, tpl.li1.pitch_x):
        lay.add("viali", Rect(x - m, -m, x + m, m), "VGND")
        lay.add("viali", Rect(x - m, h - m, x + m, h + m), "VPWR")
    ext = tpl.nwell_ext
    lay.add("nwell", Rect(-ext, tpl.nwell_lo, w + ext, h + ext), "VPB")
    lay.add("pwell", Rect(0, -RAIL_LI_HALF, w, T.u(1.015)), "VNB")
    lay.properties.update({
        "LEFclass": "CORE", "LEFsite": "unithd", "LEFsymmetry": "X Y",
        "FIXED_BBOX": f"0 0 {w} {h}",
        # full-width implant bands at hd's heights so rows abut hd cells (RECIPES.md section 1)
        "MASKHINTS_NSDM": f"0 {T.u(-0.19)} {w} {T.u(1.015)}",
        "MASKHINTS_PSDM": f"0 {T.u(1.355)} {w} {T.u(2.91)}",
        "MASKHINTS_HVTP": f"0 {T.u(1.25)} {w} {h}",
        "MASKHINTS_NPC": f"0 {T.u(0.975)} {w} {T.u(1.345)}",
    })


def _labels(lay: Layout, circuit: Circuit, pins: dict, tpl: T.Template):
    w, h, r = lay.width, lay.height, tpl.rail_half
    supplies = {"VGND": ("metal1", Rect(0, -r, w, r), "ground", True),
                "VPWR": ("metal1", Rect(0, h - r, w, h + r), "power", True),
                "VNB": ("pwell", Rect(0, -RAIL_LI_HALF, w, RAIL_LI_HALF), "ground", False),
                "VPB": ("nwell", Rect(0, h - RAIL_LI_HALF, w, h + RAIL_LI_HALF), "power", False)}
    for k, pin in enumerate(circuit.pins, start=1):
        if pin in supplies:
            layer, rect, use, abut = supplies[pin]
            lay.labels.append(Label(layer, rect, pin, k, use, "bidirectional", abut))
        else:
            direction = "output" if pin in ("Q", "Q_b") else "input"
            lay.labels.append(Label("locali", pins[pin], pin, k, "signal", direction))


CHANNEL = 4          # extra grid nodes (even: output pins stay on the track grid) opening free li1 columns
MAX_CHANNELS = 8


def build(circuit: Circuit, candidates: int = 3) -> Layout:
    """Route the best placements; where nets keep competing, open routing channels (symmetric
    about the cell centre) and try again. The narrowest routed result wins."""
    results, errors = [], []
    tries = [(strict, cols) for strict in (True, False) for cols, _ in placements(circuit.devices)[:candidates]]
    for strict, cols in tries:
        if results and not strict:
            break   # a notch-free routing exists: never settle for a bridged one
        extra: dict = {}
        while sum(extra.values()) <= MAX_CHANNELS * CHANNEL:
            placed, nodes = widen(cols, extra)
            try:
                results.append(_build(circuit, placed, nodes, strict))
                break
            except RouteError as e:
                errors.append(str(e))
                b = _hot_boundary(placed, e.hot)
                for k in {b, len(cols) - b}:
                    extra[k] = extra.get(k, 0) + CHANNEL
        if results and not extra:
            break
    if not results:
        raise RouteError(f"{circuit.name}: no placement routes; last: {errors[-1]}")
    return min(results, key=lambda lay: lay.width)


def widen(cols: list[Column], extra: dict) -> tuple[list[Column], int]:
    """Columns re-positioned with `extra` nodes before column k (k = 0 .. len), width even."""
    x, placed = cols[0].x + extra.get(0, 0), []
    for k, c in enumerate(cols):
        if k:
            x += (c.x - cols[k - 1].x) + extra.get(k, 0)
        placed.append(replace(c, x=x))
    nodes = x + GATE_MIN
    return placed, nodes + nodes % 2


def _hot_boundary(cols: list[Column], hot: list) -> int:
    """The column boundary (1 .. len-1) closest to where routing competed most."""
    if not hot:
        return len(cols) // 2
    x = sorted(hot)[len(hot) // 2]
    best = min(range(1, len(cols)), key=lambda k: abs((cols[k - 1].x + cols[k].x) / 2 - x))
    return best


def _build(circuit: Circuit, cols: list[Column], nodes: int, strict: bool = True) -> Layout:
    tpl = T.template()
    lay = Layout(circuit.name, nodes * STEP_X, tpl.height)
    if lay.width % tpl.site_w:
        raise AssertionError("cell width off the site grid")
    _template(lay, tpl)
    _draw_devices(lay, cols, tpl)
    _draw_gates(lay, cols)
    _draw_through_strips(lay, cols)
    signal_pins = {p for p in circuit.pins if p not in ("VGND", "VPWR", "VNB", "VPB")}
    li_nets = {n for (l, _, n) in lay.shapes if l == "locali" and n}
    nets = [n for n in sorted(li_nets) if n not in ("VGND", "VPWR") or _needs_rail_route(lay, n)]
    grid = Grid(nx=nodes, ny=tpl.height // STEP_Y)
    router = route_all(grid, lay.shapes, tpl, nets, signal_pins, strict=strict)
    for layer, rect, net in router.shapes():
        lay.add(layer, rect, net)
    _labels(lay, circuit, router.pins, tpl)
    lay.columns = cols
    return lay


def _needs_rail_route(lay: Layout, net: str) -> bool:
    """A supply net needs routing when a gate pad sits on it (the always-on link)."""
    return any(l == "polycont" and n == net for (l, _, n) in lay.shapes)
