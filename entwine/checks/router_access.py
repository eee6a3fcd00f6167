"""Router access of a cell's LEF abstract (the issue "Room in the cell", part 3): what a block router
sees of each cell before the block flow runs.

The abstract is read with KLayout's LEF reader (`klayout.db`), never by hand: each MACRO becomes a
cell whose PIN shapes sit on "<layer>.PIN" (each carrying its pin's name as a property), whose OBS
shapes sit on "<layer>.OBS", and whose SIZE is the box on "OUTLINE". Coordinates are KLayout's
database units (1 nm). A macro's verdict has three parts:

a. **No layer above met1.** No PIN or OBS shape on via, met2, via2, met3, via3, met4, via4 or met5
   (the layers the kit's tech LEF lists after met1): the block router keeps met2 and above.
b. **met1 between the rails.** Every met1 shape of PIN and OBS (every pin, the rails' own met1
   included) clipped to the cell box between the rails (x over the SIZE width, y from the rail
   half-width above the bottom edge to the rail half-width below the top: 0.24 to 2.48 um, the rail
   half-width read from hd's inv_1 by tech.template()), merged, as a share of the cell's area
   (SIZE width x height): at most HD_MET1_SHARE, hd's largest share over its cells, so a cell
   of ours leaves the router at least the met1 any hd cell leaves.
c. **Every signal pin reachable from above.** A signal pin is every pin but VPWR, VGND, VPB and VNB.
   Its access point is a point (x, y), relative to the SIZE box's lower-left corner, with
     x = li1 OFFSET + i * li1 PITCH (hd's vertical li1 tracks, 0.23 + 0.46 i um: the site grid, so
         the point stays on the tracks wherever the cell is placed in a row), and
     y = met1 OFFSET + j * met1 PITCH (hd's horizontal met1 tracks, 0.17 + 0.34 j um),
   both read from the kit's tech LEF (sky130_fd_sc_hd__nom.tlef) by tech.template(), at which a
   cut and its met1 landing fit:
     - a pin with met1: a via1 cut (LAYER via WIDTH, 0.15 um, square, centred on the point) inside
       the union of the pin's met1 (its li1, if any, is not judged); its met1 landing is the cut
       grown by the tech LEF's via ENCLOSURE BELOW (0.055 um on one pair of opposite sides and
       0.085 um on the other, either way round);
     - a pin without met1 (li1 alone, as hd's pins are): an mcon cut (LAYER mcon WIDTH, 0.17 um)
       inside the union of the pin's li1, overlapping no li1 of OBS or of another pin; its met1
       landing is the cut grown by mcon's ENCLOSURE ABOVE (tech.template().mcon_enc_m1: 0.03 and
       0.06 um, either way round).
   The landing is met1 the router draws on the pin's own net, so it may reach past the pin's
   shapes; it must overlap no met1 shape of OBS or of another pin (the rails included) and keep
   met1 spacing (tech.template().met1.spacing, 0.14 um, the tech LEF's SPACINGTABLE for widths up to
   3 um; in a 2.72 um row no met1 shape is wider than that without joining the two rails) from each,
   measured Euclidean (KLayout's separation check). A pin with no such point (or with neither li1
   nor met1) is blocked.

Refused (ReadError naming the file): a missing LEF, a LEF KLayout cannot read (truncated, a word
where a number belongs), a LEF without the macro, a macro without SIZE, a macro whose height is
not hd's row height (the rails band would not be the rails), a shape on a layer the kit does not
have, and a macro without any signal pin.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..readerror import ReadError, read_with, section

HD_MET1_SHARE = tech.HD_MET1_SHARE   # the limit (entwine/tech.py says where it comes from)

RAILS = ("VPWR", "VGND", "VPB", "VNB")          # supply and body pins; every other pin is a signal pin

# The kit's layers, bottom to top, as its tech LEF (sky130_fd_sc_hd__nom.tlef) declares them; a shape
# on any other layer name is refused (tests/test_router_access.py holds this equal to the tech LEF).
STACK = ("nwell", "pwell", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
         "met4", "via4", "met5")
ABOVE_MET1 = STACK[STACK.index("met1") + 1:]

DBU = 0.001            # KLayout's LEF reader: 1 nm database unit
PURPOSES = ("PIN", "OBS")
PIN_PROPERTY = "pin"   # the property KLayout's reader gives each PIN shape, holding the pin's name


def nm(um: float) -> int:
    return int(round(um / DBU))


def from_units(units: int) -> int:
    """Magic internal units (tech.template()) to database units."""
    return nm(tech.um(units))


@dataclass(frozen=True)
class Rules:
    """Everything the verdict measures against, in database units."""
    grid_x: tuple[int, int]       # (offset, pitch): hd's vertical li1 tracks
    grid_y: tuple[int, int]       # (offset, pitch): hd's horizontal met1 tracks
    rail_half: int                # half-width of the met1 rails
    height: int                   # hd's row height
    met1_space: int               # met1 spacing below the wide-metal width
    via1: int                     # via1 cut width
    via1_enc: tuple[int, int]     # met1 ENCLOSURE BELOW of via1 (one pair of sides, the other)
    mcon: int                     # mcon cut width
    mcon_enc: tuple[int, int]     # met1 ENCLOSURE ABOVE of mcon


def _via1(tlef: str) -> dict:
    """via1's cut width and met1 enclosure from the tech LEF's LAYER via (Via 1a, Via 4a / Via 5a),
    read with tech.py's tech LEF reader."""
    block = tech._block(tlef, "LAYER", "via")
    with section("LAYER via"):
        enc = tech._nums(block, "ENCLOSURE BELOW", 2)
        return dict(via1=nm(tech._nums(block, "WIDTH")[0]), via1_enc=(nm(enc[0]), nm(enc[1])))


@functools.lru_cache(maxsize=1)
def rules() -> Rules:
    t = tech.template()
    return Rules(grid_x=(from_units(t.li1.offset_x), from_units(t.li1.pitch_x)),
                 grid_y=(from_units(t.met1.offset_y), from_units(t.met1.pitch_y)),
                 rail_half=from_units(t.rail_half), height=from_units(t.height),
                 met1_space=from_units(t.met1.spacing), mcon=from_units(t.mcon_w),
                 mcon_enc=(from_units(t.mcon_enc_m1[0]), from_units(t.mcon_enc_m1[1])),
                 **read_with(tech.hd("techlef", "sky130_fd_sc_hd__nom.tlef"), _via1))


# --- reading ----------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Macro:
    """One MACRO of a LEF as KLayout read it."""
    name: str
    box: kdb.Box                                  # SIZE, placed as the reader placed it (ORIGIN)
    pins: dict[str, dict[str, kdb.Region]]        # pin -> layer -> its shapes
    obs: dict[str, kdb.Region]                    # layer -> OBS shapes

    def signal_pins(self) -> list[str]:
        return sorted(p for p in self.pins if p not in RAILS)


def load(path: str | Path) -> kdb.Layout:
    """The LEF read by KLayout; a missing file or one KLayout cannot read is a ReadError naming it."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(path, None, "no such LEF file")
    layout = kdb.Layout()
    options = kdb.LoadLayoutOptions()
    options.lefdef_config.pin_property_name = PIN_PROPERTY
    options.lefdef_config.produce_lef_labels = False
    options.lefdef_config.produce_labels = False
    try:
        layout.read(str(path), options)
    except RuntimeError as e:         # KLayout's reader: "Unexpected end of file ... (line=..)"
        raise ReadError(path, None, f"KLayout's LEF reader: {str(e).removesuffix(' in Layout.read')}") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise ReadError(path, None, f"read at a database unit of {layout.dbu} um, not {DBU}")
    return layout


def macro(layout: kdb.Layout, name: str) -> Macro:
    """The macro `name` of a read LEF; ValueError when it is missing, has no SIZE, has a shape on a
    layer the kit does not have, or a pin shape without its pin's name."""
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"no MACRO {name}")
    box, pins, obs = kdb.Box(), {}, {}
    for li in layout.layer_indexes():
        shapes = cell.shapes(li)
        if shapes.is_empty():
            continue
        layer_name = layout.get_info(li).name
        if layer_name == "OUTLINE":
            box = cell.bbox(li)
            continue
        layer, _, purpose = layer_name.rpartition(".")
        if layer not in STACK:
            raise ValueError(f"MACRO {name}: a shape on {layer_name!r}, not a layer of {tech.KIT}'s tech LEF")
        if purpose not in PURPOSES:
            raise ValueError(f"MACRO {name}: shapes on {layer_name!r}, neither PIN nor OBS")
        for s in shapes.each():
            if not (s.is_box() or s.is_polygon() or s.is_path()):
                continue
            if purpose == "OBS":
                obs.setdefault(layer, kdb.Region()).insert(s.polygon)
                continue
            pin = s.property(PIN_PROPERTY)
            if not pin:
                raise ValueError(f"MACRO {name}: a {layer} PIN shape without its pin's name")
            pins.setdefault(str(pin), {}).setdefault(layer, kdb.Region()).insert(s.polygon)
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise ValueError(f"MACRO {name}: no SIZE")
    return Macro(name, box, pins, obs)


def read_macro(path: str | Path, name: str) -> Macro:
    """The macro `name` of the LEF at `path`, refused (ReadError naming the file) when it cannot be
    judged: missing file, unreadable LEF, no such macro, no SIZE, a height other than hd's row
    height, an unknown layer, or no signal pin."""
    return judgeable(load(path), name, path)


def judgeable(layout: kdb.Layout, name: str, path: str | Path) -> Macro:
    """The macro `name` of a LEF read from `path`, refused as read_macro refuses it."""
    height = rules().height
    try:
        m = macro(layout, name)
    except ValueError as e:
        raise ReadError(path, None, str(e)) from None
    if m.box.height() != height:
        raise ReadError(path, f"MACRO {name}", f"SIZE height {m.box.height() * DBU:g} um, not hd's row height "
                                               f"{height * DBU:g} um")
    if not m.signal_pins():
        raise ReadError(path, f"MACRO {name}", "no signal pin (every pin is one of " + ", ".join(RAILS) + ")")
    return m


# --- the verdict -------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    cell: str
    above_met1: tuple[str, ...]    # '<layer> <PIN|OBS>: <n> shape(s)' for each layer above met1
    share: float                   # met1 between the rails over the cell's area
    blocked: tuple[str, ...]       # signal pins without an access point
    pins: tuple[str, ...]          # the signal pins judged

    def failures(self) -> list[str]:
        out = list(self.above_met1)
        if self.share > HD_MET1_SHARE:
            out.append(f"met1 {self.share * 100:.1f} % of area (hd's largest {HD_MET1_SHARE * 100:.1f} %)")
        if self.blocked:
            out.append("no access: " + ", ".join(self.blocked))
        return out


def above_met1(m: Macro) -> list[str]:
    """'<layer> <PIN|OBS>: <n> shape(s)' per layer above met1 that holds a shape."""
    out = []
    for layer in ABOVE_MET1:
        n_pin = sum(regions[layer].count() for regions in m.pins.values() if layer in regions)
        n_obs = m.obs[layer].count() if layer in m.obs else 0
        out += [f"{layer} {purpose}: {n} shape{'s' * (n != 1)}" for purpose, n in (("PIN", n_pin), ("OBS", n_obs)) if n]
    return out


def layer_shapes(m: Macro, layer: str, skip_pin: str | None = None) -> kdb.Region:
    """Every shape of `layer` in OBS and in every pin but `skip_pin`."""
    out = kdb.Region()
    if layer in m.obs:
        out += m.obs[layer]
    for pin, regions in m.pins.items():
        if pin != skip_pin and layer in regions:
            out += regions[layer]
    return out


def met1_share(m: Macro, r: Rules) -> float:
    """met1 of PIN and OBS inside the cell box between the rails, merged, over the cell's area."""
    band = kdb.Box(m.box.left, m.box.bottom + r.rail_half, m.box.right, m.box.top - r.rail_half)
    inside = (layer_shapes(m, "met1") & kdb.Region(band)).merged()
    return inside.area() / m.box.area()


def grid(lo: int, hi: int, offset_pitch: tuple[int, int], origin: int) -> range:
    """Track positions from `lo` to `hi` of tracks at origin + offset + k * pitch."""
    offset, pitch = offset_pitch
    first = math.ceil((lo - origin - offset) / pitch)
    last = math.floor((hi - origin - offset) / pitch)
    return range(origin + offset + first * pitch, origin + offset + last * pitch + 1, pitch)


def square(x: int, y: int, width: int) -> kdb.Box:
    h = width // 2
    return kdb.Box(x - h, y - h, x - h + width, y - h + width)


def landings(cut: kdb.Box, enclosure: tuple[int, int]) -> list[kdb.Box]:
    """The cut grown by the enclosure, each way round."""
    a, b = enclosure
    return [cut.enlarged(a, b), cut.enlarged(b, a)]


def clear(landing: kdb.Box, others: kdb.Region, space: int) -> bool:
    """The landing overlaps none of `others` and keeps `space` from each (Euclidean)."""
    mine = kdb.Region(landing)
    return (mine & others).is_empty() and mine.separation_check(others, space).is_empty()


def access_points(m: Macro, pin: str, r: Rules) -> list[tuple[int, int]]:
    """The pin's access points (database units, see the module's docstring)."""
    shapes = m.pins[pin]
    if "met1" in shapes:
        target, cut_w, enc, beside = shapes["met1"], r.via1, r.via1_enc, kdb.Region()
    elif "li1" in shapes:
        target, cut_w, enc, beside = shapes["li1"], r.mcon, r.mcon_enc, layer_shapes(m, "li1", skip_pin=pin)
    else:
        return []
    foreign = layer_shapes(m, "met1", skip_pin=pin)
    target = target.merged()
    area = target.bbox()
    points = []
    for y in grid(area.bottom, area.top, r.grid_y, m.box.bottom):
        for x in grid(area.left, area.right, r.grid_x, m.box.left):
            cut = square(x, y, cut_w)
            cut_region = kdb.Region(cut)
            if not (cut_region - target).is_empty() or not (cut_region & beside).is_empty():
                continue
            if any(clear(land, foreign, r.met1_space) for land in landings(cut, enc)):
                points.append((x, y))
    return points


def blocked_pins(m: Macro, r: Rules) -> list[str]:
    return [p for p in m.signal_pins() if not access_points(m, p, r)]


def judge(m: Macro, r: Rules | None = None) -> Verdict:
    r = r or rules()
    return Verdict(m.name, tuple(above_met1(m)), met1_share(m, r), tuple(blocked_pins(m, r)),
                   tuple(m.signal_pins()))


def check(path: str | Path, name: str) -> Verdict:
    """The verdict on macro `name` of the LEF at `path`; ReadError when it cannot be judged."""
    return judge(read_macro(path, name))


def check_all(path: str | Path, names: list[str]) -> dict[str, Verdict | ReadError]:
    """Each macro's verdict, read once; a macro that cannot be judged maps to its ReadError (a LEF
    that cannot be read at all raises)."""
    layout = load(path)
    out: dict[str, Verdict | ReadError] = {}
    for name in names:
        try:
            out[name] = judge(judgeable(layout, name, path))
        except ReadError as e:
            out[name] = e
    return out
