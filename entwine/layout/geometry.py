"""Rectangles, nets and the Magic .mag writer (magscale 1 2: coordinates in 5 nm units)."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x1 >= self.x2 or self.y1 >= self.y2:
            raise ValueError(f"degenerate rectangle {self}")

    def grow(self, d: int) -> "Rect":
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def gap(self, other: "Rect") -> tuple[int, int]:
        """Separation along x and y (0 where the projections overlap or touch)."""
        dx = max(0, other.x1 - self.x2, self.x1 - other.x2)
        dy = max(0, other.y1 - self.y2, self.y1 - other.y2)
        return dx, dy

    def touches(self, other: "Rect") -> bool:
        return self.gap(other) == (0, 0)

    def area(self) -> int:
        return (self.x2 - self.x1) * (self.y2 - self.y1)

    def mirror_x(self, width: int) -> "Rect":
        return Rect(width - self.x2, self.y1, width - self.x1, self.y2)


def too_close(a: Rect, b: Rect, spacing: int) -> bool:
    """Closer than `spacing` without touching (square corners: conservative)."""
    dx, dy = a.gap(b)
    return (dx, dy) != (0, 0) and dx < spacing and dy < spacing


def bridge(a: Rect, b: Rect, min_w: int = 0) -> Rect:
    """The rectangle that fills the gap between two nearby rectangles, at least `min_w` wide."""
    r = _gap_rect(a, b)
    if r.x2 - r.x1 < min_w:
        c = (r.x1 + r.x2) // 2
        r = Rect(c - min_w // 2, r.y1, c - min_w // 2 + min_w, r.y2)
    if r.y2 - r.y1 < min_w:
        c = (r.y1 + r.y2) // 2
        r = Rect(r.x1, c - min_w // 2, r.x2, c - min_w // 2 + min_w)
    return r


def _gap_rect(a: Rect, b: Rect) -> Rect:
    if a.x2 >= b.x1 and b.x2 >= a.x1:  # x projections overlap: vertical gap
        x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
        if x1 == x2:
            x2 += 1
        lo, hi = (a, b) if a.y2 <= b.y1 else (b, a)
        return Rect(x1, lo.y2, x2, hi.y1)
    if a.y2 >= b.y1 and b.y2 >= a.y1:
        y1, y2 = max(a.y1, b.y1), min(a.y2, b.y2)
        if y1 == y2:
            y2 += 1
        lo, hi = (a, b) if a.x2 <= b.x1 else (b, a)
        return Rect(lo.x2, y1, hi.x1, y2)
    xs = sorted([a.x1, a.x2, b.x1, b.x2])
    ys = sorted([a.y1, a.y2, b.y1, b.y2])
    return Rect(xs[1], ys[1], xs[2], ys[2])


@dataclass(frozen=True)
class Label:
    layer: str
    rect: Rect
    text: str
    port: int       # 0: an internal net's name, not a pin
    use: str        # signal | power | ground
    direction: str  # input | output | bidirectional
    abutment: bool = False


@dataclass
class Layout:
    """A flat cell: painted rectangles per Magic layer type, each tagged with its net."""
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)   # (layer, Rect, net or None)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)
    report: dict = field(default_factory=dict)   # what the generator used (placer, tracks): not drawn

    def add(self, layer: str, rect: Rect, net: str | None = None):
        self.shapes.append((layer, rect, net))

    def on(self, layer: str):
        return [(r, n) for (l, r, n) in self.shapes if l == layer]


# Paint order matters in Magic: contacts after the layers they sit on, devices kept unpainted over.
LAYER_ORDER = ["nwell", "pwell", "ndiff", "pdiff", "scnmos", "scpmoshvt", "poly", "ndiffc",
               "pdiffc", "polycont", "locali", "viali", "metal1", "via1", "metal2"]


def mag_text(layout: Layout, timestamp: int = 1) -> str:
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {timestamp}"]
    for layer in LAYER_ORDER:
        rects = sorted({r for (l, r, _) in layout.shapes if l == layer},
                       key=lambda r: (r.y1, r.x1, r.y2, r.x2))
        if rects:
            lines.append(f"<< {layer} >>")
            lines += [f"rect {r.x1} {r.y1} {r.x2} {r.y2}" for r in rects]
    unknown = {l for (l, _, _) in layout.shapes} - set(LAYER_ORDER)
    if unknown:
        raise ValueError(f"layers without a paint order: {sorted(unknown)}")
    if layout.labels:
        lines.append("<< labels >>")
        for lb in layout.labels:
            r = lb.rect
            if not lb.port:  # an internal net: named for debugging and balance checks, not a pin
                lines.append(f"rlabel {lb.layer} s {r.x1} {r.y1} {r.x2} {r.y2} 0 {lb.text}")
                continue
            lines.append(f"flabel {lb.layer} s {r.x1} {r.y1} {r.x2} {r.y2} 0 FreeSans 100 0 0 0 {lb.text}")
            lines.append(f"port {lb.port} nsew {lb.use} {lb.direction}" + (" abutment" if lb.abutment else ""))
    if layout.properties:
        lines.append("<< properties >>")
        lines += [f"string {k} {v}" for k, v in layout.properties.items()]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"
