"""Cell assembly: the hd template, devices drawn from the slot row, li1/met1 routing, pins, properties.

Vertical plan (as hd draws its cells): nfets stand on N_BOTTOM, pfets hang from P_TOP, every gate
contact sits at PAD_Y inside hd's NPC band, met1 runs on hd's horizontal met1 tracks.
"""
from __future__ import annotations

from .. import tech
from ..schematic import Circuit
from .geometry import Label, Layout, Rect
from .place import C, G, Slot, place, slots, strap_plan
from .route import RouteError, Segment, route

T = tech
N_BOTTOM = T.u(0.235)          # nfet diffusion bottom edge (hd)
P_TOP = T.u(2.485)             # pfet diffusion top edge (hd)
PAD_Y = T.u(1.16)              # gate-contact centre: hd's NPC band is 0.975..1.345
RAIL_LI_HALF = T.u(0.085)      # li1 under the met1 rails, as hd draws it
CONT_HALF = T.LICON // 2
CONT_REACH_X = CONT_HALF + T.DIFF_ENC_LICON        # licon.5a across the strip
PAD_LI_HALF_Y = T.u(0.17)      # li1 over a gate contact: 0.17 x 0.34 um clears li.6 (0.0561 um2)
MAX_N_W = T.u(0.65)            # widest nfet with the gate contact at PAD_Y (licon.14)
MIN_P_BOTTOM = T.u(1.485)      # lowest pfet edge with the gate contact at PAD_Y (licon.9 + psdm.5a)
# a poly strap ties the gates of the DPDN nodes' precharge pfets to a CLK column across the shared
# block, whose p row is otherwise empty: one poly.2 space above the gate pads' poly
STRAP_Y1 = PAD_Y + CONT_HALF + T.POLY_ENC_LICON_DIR + T.POLY_SPACE
STRAP_Y2 = STRAP_Y1 + T.GATE_L                 # poly.1a minimum width


def slot_x(k: int, tpl: T.Template) -> int:
    """Slot k sits on hd's li1 track k: signal pins land on the track grid."""
    return tpl.li1.offset_x + k * tpl.li1.pitch_x


def diff_span(kind: str, w_um: float) -> tuple[int, int]:
    w = T.u(w_um)
    return (N_BOTTOM, N_BOTTOM + w) if kind == "n" else (P_TOP - w, P_TOP)


def check_sizes(circuit: Circuit) -> None:
    for d in circuit.devices:
        lo, hi = diff_span(d.kind, d.w)
        if d.kind == "n" and hi - lo > MAX_N_W:
            raise ValueError(f"{d.name}: nfet {d.w} um is wider than the template's {T.um(MAX_N_W)} um")
        if d.kind == "p" and lo < MIN_P_BOTTOM:
            raise ValueError(f"{d.name}: pfet {d.w} um reaches below {T.um(MIN_P_BOTTOM)} um")


def contact_rows(kind: str, net: str, devices, tpl: T.Template,
                 band: tuple[int, int] | None = None) -> tuple[list[tuple[int, int]], int, int]:
    """Contacts of one C slot row (y pairs) and its li1 strip (lo, hi), joined to the rail for
    the row's own supply; with `band` (lo, hi), the strip stays below lo (n) or above hi (p)."""
    spans = [diff_span(kind, d.w) for d in devices]
    lo = max(s[0] for s in spans) + T.DIFF_ENC_LICON_DIR
    hi = min(s[1] for s in spans) - T.DIFF_ENC_LICON_DIR
    if band and kind == "n":
        hi = min(hi, band[0] - T.LI_ENC_LICON_DIR)
    if band and kind == "p":
        lo = max(lo, band[1] + T.LI_ENC_LICON_DIR)
    clear = RAIL_LI_HALF + tpl.li1.spacing + T.LI_ENC_LICON_DIR   # li.3 to the rail's li1
    if kind == "n" and net != "VGND":
        lo = max(lo, clear)
    if kind == "p" and net != "VPWR":
        hi = min(hi, tpl.height - clear)
    pitch = T.LICON + T.LICON_SPACE
    n = (hi - lo + T.LICON_SPACE) // pitch
    if n < 1:
        raise ValueError(f"no room for a {kind} contact on {net}")
    start = lo + (hi - lo - (n * pitch - T.LICON_SPACE)) // 2
    cs = [(start + k * pitch, start + k * pitch + T.LICON) for k in range(n)]
    s_lo, s_hi = cs[0][0] - T.LI_ENC_LICON_DIR, cs[-1][1] + T.LI_ENC_LICON_DIR
    if net == "VGND":
        s_lo = 0
    if net == "VPWR":
        s_hi = tpl.height
    return cs, s_lo, s_hi


def strapped(row: list[Slot]) -> dict:
    """{slot of a strapped gate: slot of its anchor} for the row's columns (place.strap_plan)."""
    gates = [k for k, sl in enumerate(row) if sl.kind == G]
    plan = strap_plan([row[k].column for k in gates]) or {}
    return {k: gates[plan[id(row[k].column)]] for k in gates if id(row[k].column) in plan}


def terminals(row: list[Slot], tpl: T.Template) -> list[Segment]:
    """The fixed li1 of every slot: contact strips and gate pads (a pad on VPWR rises to the rail);
    a strapped gate has no pad."""
    segs = []
    straps = strapped(row)
    for k, sl in enumerate(row):
        if sl.kind == C:
            for kind, net, devs in (("n", sl.net_n, sl.n), ("p", sl.net_p, sl.p)):
                if devs:
                    _, lo, hi = contact_rows(kind, net, devs, tpl)
                    segs.append(Segment(net, k, lo, hi))
        elif sl.kind == G and k not in straps:
            lo, hi = PAD_Y - PAD_LI_HALF_Y, PAD_Y + PAD_LI_HALF_Y
            net = sl.column.gate
            if net == "VPWR":
                hi = tpl.height
            segs.append(Segment(net, k, lo, hi))
    return segs


def draw_devices(lay: Layout, row: list[Slot], tpl: T.Template):
    # each device's diffusion runs from its left contact slot to its right one
    ends: dict[str, list[int]] = {}
    straps = strapped(row)
    for k, sl in enumerate(row):
        if sl.kind != C:
            continue
        x = slot_x(k, tpl)
        for kind, net, devs, layer in (("n", sl.net_n, sl.n, "ndiffc"), ("p", sl.net_p, sl.p, "pdiffc")):
            if not devs:
                continue
            cs, _, _ = contact_rows(kind, net, devs, tpl)
            for y1, y2 in cs:
                lay.add(layer, Rect(x - CONT_HALF, y1, x + CONT_HALF, y2), net)
            for d in devs:
                ends.setdefault(d.name, []).append(x)
    for k, sl in enumerate(row):
        if sl.kind != G:
            continue
        xg = slot_x(k, tpl)
        col = sl.column
        for kind, pl, fet, diff in (("n", col.n, "scnmos", "ndiff"), ("p", col.p, "scpmoshvt", "pdiff")):
            if not pl:
                continue
            y1, y2 = diff_span(kind, pl.dev.w)
            xs = ends[pl.dev.name]
            xl = max(x for x in xs if x < xg) - CONT_REACH_X
            xr = min(x for x in xs if x > xg) + CONT_REACH_X
            half_l = T.u(pl.dev.l) // 2
            lay.add(fet, Rect(xg - half_l, y1, xg + half_l, y2), None)
            lay.add(diff, Rect(xl, y1, xg - half_l, y2), pl.left)
            lay.add(diff, Rect(xg + half_l, y1, xr, y2), pl.right)
        if k in straps:
            draw_strap(lay, col, xg, slot_x(straps[k], tpl))
        else:
            draw_gate(lay, col, xg)


def draw_strap(lay: Layout, col, xg: int, x_anchor: int):
    """A strapped pfet's gate: poly from the strap up through the channel, and the strap along to
    the anchor column, whose own poly is extended up to the strap (an nfet-only anchor stops at
    its pad)."""
    net = col.gate
    half_l = T.u(col.p.dev.l) // 2
    p1, p2 = diff_span("p", col.p.dev.w)
    lay.add("poly", Rect(xg - half_l, STRAP_Y1, xg + half_l, p1), net)
    lay.add("poly", Rect(xg - half_l, p2, xg + half_l, p2 + T.POLY_PAST_GATE), net)
    lo, hi = sorted((xg, x_anchor))
    lay.add("poly", Rect(lo - half_l, STRAP_Y1, hi + half_l, STRAP_Y2), net)
    lay.add("poly", Rect(x_anchor - half_l, PAD_Y, x_anchor + half_l, STRAP_Y2), net)


def draw_gate(lay: Layout, col, xg: int):
    """Poly from below the nfet to above the pfet, leaving the channels unpainted, and the pad."""
    net = col.gate
    half_l = T.u(max(pl.dev.l for pl in (col.n, col.p) if pl)) // 2
    pad = Rect(xg - CONT_HALF - T.POLY_ENC_LICON, PAD_Y - CONT_HALF - T.POLY_ENC_LICON_DIR,
               xg + CONT_HALF + T.POLY_ENC_LICON, PAD_Y + CONT_HALF + T.POLY_ENC_LICON_DIR)
    lay.add("poly", pad, net)
    lay.add("polycont", Rect(xg - CONT_HALF, PAD_Y - CONT_HALF, xg + CONT_HALF, PAD_Y + CONT_HALF), net)
    runs = []
    if col.n:
        n1, n2 = diff_span("n", col.n.dev.w)
        runs += [(n1 - T.POLY_PAST_GATE, n1), (n2, pad.y1)]
    if col.p:
        p1, p2 = diff_span("p", col.p.dev.w)
        runs += [(pad.y2, p1), (p2, p2 + T.POLY_PAST_GATE)]
    for y1, y2 in runs:
        if y2 > y1:
            lay.add("poly", Rect(xg - half_l, y1, xg + half_l, y2), net)


def draw_routing(lay: Layout, row: list[Slot], routing, tpl: T.Template):
    half = tpl.mcon_w // 2
    pad_x = half + tpl.mcon_enc_m1[1]     # the 0.06 um enclosure along the track
    pad_y = half + tpl.mcon_enc_m1[0]
    wire = tpl.met1.width // 2
    merged: dict = {}
    for s in routing.segments:
        a = merged.get((s.net, s.slot))
        merged[(s.net, s.slot)] = (min(s.lo, a[0]), max(s.hi, a[1])) if a else (s.lo, s.hi)
    for (net, k), (lo, hi) in merged.items():
        x = slot_x(k, tpl)
        lay.add("locali", Rect(x - CONT_HALF, lo, x + CONT_HALF, hi), net)
        if net in routing.tracks:
            y = routing.tracks[net]
            lay.add("viali", Rect(x - half, y - half, x + half, y + half), net)
            lay.add("metal1", Rect(x - pad_x, y - pad_y, x + pad_x, y + pad_y), net)
    for net, y in routing.tracks.items():
        a, b = routing.spans[net]
        if a == b:   # a lone pad: widened along the track to met1's minimum area (m1.6)
            half_w = max(pad_x, -(-T.u2(tpl.met1.min_area_um2) // (4 * pad_y)))
            lay.add("metal1", Rect(slot_x(a, tpl) - half_w, y - pad_y, slot_x(a, tpl) + half_w, y + pad_y), net)
            continue
        lay.add("metal1", Rect(slot_x(a, tpl) - pad_x, y - wire, slot_x(b, tpl) + pad_x, y + wire), net)
    return merged


def template(lay: Layout, tpl: T.Template):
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
        # full-width implant bands at hd's heights so rows abut hd cells (the toolchain record "SKY130
        # sky130_fd_sc_hd tool recipes (probed on this machine)", section "1. Magic units, layers, DRC", "Layer
        # names")
        "MASKHINTS_NSDM": f"0 {T.u(-0.19)} {w} {T.u(1.015)}",
        "MASKHINTS_PSDM": f"0 {T.u(1.355)} {w} {T.u(2.91)}",
        "MASKHINTS_HVTP": f"0 {T.u(1.25)} {w} {h}",
        "MASKHINTS_NPC": f"0 {T.u(0.975)} {w} {T.u(1.345)}",
    })


def supply_shapes(lay: Layout, tpl: T.Template) -> dict:
    """pin -> (layer, rect, use, abutment) of the supplies: the rails and the wells."""
    w, h, r = lay.width, lay.height, tpl.rail_half
    return {"VGND": ("metal1", Rect(0, -r, w, r), "ground", True),
            "VPWR": ("metal1", Rect(0, h - r, w, h + r), "power", True),
            "VNB": ("pwell", Rect(0, -RAIL_LI_HALF, w, RAIL_LI_HALF), "ground", False),
            "VPB": ("nwell", Rect(0, h - RAIL_LI_HALF, w, h + RAIL_LI_HALF), "power", False)}


def labels(lay: Layout, circuit: Circuit, merged: dict, tpl: T.Template):
    """Supplies on the rails and wells; each signal pin on one of its li1 segments (the one
    nearest the cell centre line), which sits on an hd li1 track."""
    supplies = supply_shapes(lay, tpl)
    for k, pin in enumerate(circuit.pins, start=1):
        if pin in supplies:
            layer, rect, use, abut = supplies[pin]
            lay.labels.append(Label(layer, rect, pin, k, use, "bidirectional", abut))
            continue
        segs = [(slot, lo, hi) for (net, slot), (lo, hi) in merged.items() if net == pin]
        if not segs:
            raise RouteError(f"pin {pin} has no li1 shape")
        slot, lo, hi = max(segs, key=lambda s: (s[2] - s[1], -s[0]))
        x = slot_x(slot, tpl)
        direction = "output" if pin in circuit.outputs else "input"
        use = "clock" if pin == "CLK" else "signal"
        lay.labels.append(Label("locali", Rect(x - CONT_HALF, lo, x + CONT_HALF, hi), pin, k, use, direction))
    # internal nets keep their schematic names in the extraction (SQ, SQB, MQ, MQB, W ...)
    for net in sorted(circuit.nets() - set(circuit.pins)):
        segs = [(slot, lo, hi) for (n, slot), (lo, hi) in merged.items() if n == net]
        if segs:
            slot, lo, hi = min(segs)
            x = slot_x(slot, tpl)
            lay.labels.append(Label("locali", Rect(x - CONT_HALF, lo, x + CONT_HALF, hi), net, 0, "signal", "internal"))


def layouts(circuit: Circuit, keep: int = 64):
    """Every placement that routes, narrowest first (at most `keep` tried)."""
    check_sizes(circuit)
    tpl = T.template()
    errors, routed = [], 0
    for cols in place(circuit.devices, keep=keep):
        row = slots(cols)
        try:
            routing = route(terminals(row, tpl), tpl, pins=circuit.pins)
        except RouteError as e:
            errors.append(str(e))
            continue
        lay = Layout(circuit.name, len(row) * tpl.site_w, tpl.height)
        template(lay, tpl)
        draw_devices(lay, row, tpl)
        merged = draw_routing(lay, row, routing, tpl)
        labels(lay, circuit, merged, tpl)
        routed += 1
        yield lay
    if not routed:
        raise RouteError(f"{circuit.name}: no placement routes ({'; '.join(errors[:2])})")


def build(circuit: Circuit, choice: int = 0) -> Layout:
    """The `choice`-th placement that routes, narrowest first (the flow records which one it drew:
    the first whose extraction is balanced)."""
    for k, lay in enumerate(layouts(circuit)):
        if k == choice:
            return lay
    raise RouteError(f"{circuit.name}: placement {choice} does not exist (fewer routable placements)")
