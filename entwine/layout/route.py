"""Routing: li1 up and down each slot, met1 along hd's horizontal met1 tracks. Correct by construction.

Every slot is one li1 column (slots are 0.46 um apart, so li1 in neighbouring slots never comes
within li.3). Within a slot, each net owns one li1 segment: its diffusion-contact strip or gate pad,
stretched to the met1 track the net was given. A net that touches several slots gets one met1
trunk on one track, with an mcon in each slot it touches. The track assignment is a small
constraint search: trunks on one track do not overlap; within a slot, segments keep li.3 apart and
the mcon pads of different nets do not sit on neighbouring tracks (their met1 pads would be 0.11 um
apart, under met1.2).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech

T = tech


class RouteError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    net: str
    slot: int
    lo: int      # li1 y extent, internal units
    hi: int


def tracks(tpl: T.Template) -> list[int]:
    """hd's met1 tracks whose mcon pads clear both rails by met1 spacing."""
    m = tpl.met1
    pad_half = tpl.mcon_w // 2 + tpl.mcon_enc_m1[0]
    out, y = [], m.offset_y
    while y < tpl.height:
        if y - pad_half - tpl.rail_half >= m.spacing and tpl.height - tpl.rail_half - (y + pad_half) >= m.spacing:
            out.append(y)
        y += m.pitch_y
    return out


@dataclass
class Routing:
    tracks: dict           # net -> track y
    segments: list         # final li1 segments (Segment)
    spans: dict            # net -> (first slot, last slot) of its met1 trunk


def route(fixed: list[Segment], tpl: T.Template, pins=(), supplies=("VGND", "VPWR")) -> Routing:
    """Give every multi-slot signal net a track so that all constraints hold. A pin in one slot
    gets a track too (an mcon and met1 pad on its li1): a router must land a via on it, and a
    gate pad crossed by another net's met1 had no access point (OpenROAD DRT-0073)."""
    ys = tracks(tpl)
    li_space = tpl.li1.spacing
    half = tpl.mcon_w // 2
    by_slot: dict[int, list[Segment]] = {}
    for s in fixed:
        by_slot.setdefault(s.slot, []).append(s)
    slots_of: dict[str, set] = {}
    for s in fixed:
        slots_of.setdefault(s.net, set()).add(s.slot)
    nets = [n for n, sl in slots_of.items() if n not in supplies and (len(sl) > 1 or n in pins)]
    # widest first; then the most constrained
    nets.sort(key=lambda n: (-(max(slots_of[n]) - min(slots_of[n])), n))
    spans = {n: (min(slots_of[n]), max(slots_of[n])) for n in nets}
    # a lone pad (a pin in one slot) is widened along its track to met1's minimum area, so it
    # keeps its neighbouring slots on that track free (the drawing follows `reach`)
    reach = {n: ((a - 1, b + 1) if a == b else (a, b)) for n, (a, b) in spans.items()}

    def extent(seg: Segment, t: int | None) -> tuple[int, int]:
        if t is None:
            return seg.lo, seg.hi
        return min(seg.lo, t - half), max(seg.hi, t + half)

    def slot_ok(slot: int, assign: dict) -> bool:
        segs = by_slot.get(slot, [])
        ext = {}
        for s in segs:
            lo, hi = extent(s, assign.get(s.net))
            a = ext.get(s.net)
            ext[s.net] = (min(lo, a[0]), max(hi, a[1])) if a else (lo, hi)
        items = sorted(ext.items(), key=lambda kv: kv[1])
        for (na, (alo, ahi)), (nb, (blo, bhi)) in zip(items, items[1:]):
            if blo - ahi < li_space:
                return False
        vias = sorted((ys.index(assign[n]), n) for n in ext if n in assign)
        for (ta, na), (tb, nb) in zip(vias, vias[1:]):
            if tb - ta < 2 and na != nb:
                return False
        return True

    def track_ok(net: str, t: int, assign: dict) -> bool:
        a0, a1 = reach[net]
        for other, tt in assign.items():
            if tt == t and other != net:
                b0, b1 = reach[other]
                if not (a1 < b0 or b1 < a0):
                    return False
        return True

    def centre(net: str) -> float:
        segs = [s for s in fixed if s.net == net]
        return sum((s.lo + s.hi) / 2 for s in segs) / len(segs)

    # every fixed slot must already be legal
    for slot in by_slot:
        if not slot_ok(slot, {}):
            raise RouteError(f"slot {slot}: terminals of different nets already collide")

    assign: dict[str, int] = {}
    budget = [200000]

    def solve(i: int) -> bool:
        if i == len(nets):
            return True
        budget[0] -= 1
        if budget[0] < 0:
            return False
        net = nets[i]
        c = centre(net)
        for t in sorted(ys, key=lambda y: abs(y - c)):
            if not track_ok(net, t, assign):
                continue
            assign[net] = t
            if all(slot_ok(s, assign) for s in slots_of[net]) and solve(i + 1):
                return True
            del assign[net]
        return False

    if not solve(0):
        raise RouteError(f"no track assignment for {len(nets)} nets on {len(ys)} tracks")
    final = []
    for s in fixed:
        lo, hi = extent(s, assign.get(s.net))
        final.append(Segment(s.net, s.slot, lo, hi))
    return Routing(dict(assign), final, spans)
