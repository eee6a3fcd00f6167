"""The process: sky130A paths, the hd template read from the kit, and named design rules.

Everything the kit's LEF files state (site, routing pitches, widths, spacings, areas, rails, wells)
is read from them; front-end rules the LEF files do not carry are named constants citing the rule.
Layout coordinates are integers in Magic's internal unit (5 nm, `magscale 1 2`).
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .readerror import read_with, section

# Magic internal unit with magscale 1 2 (the toolchain record "SKY130 sky130_fd_sc_hd tool recipes (probed on
# this machine)", section "1. Magic units, layers, DRC", "Units")
UNIT_UM = 0.005


class SetupError(RuntimeError):
    """A missing kit, tool or bad input: reported as one line and a non-zero exit."""


def u(um: float) -> int:
    """Microns to internal units, refusing values off the 5 nm manufacturing grid."""
    v = um / UNIT_UM
    if abs(v - round(v)) > 1e-6:
        raise ValueError(f"{um} um is off the 5 nm grid")
    return int(round(v))


def u2(um2: float) -> int:
    """Square microns to square internal units, rounded up (a minimum area stays met)."""
    return -(-round(um2 / UNIT_UM ** 2 * 1e6) // 10 ** 6)


def um(units: int) -> float:
    return round(units * UNIT_UM, 4)


# --- kit locations ---------------------------------------------------------------------------

KIT = "sky130A"                       # the only kit entwine builds for
HD_LIB = "sky130_fd_sc_hd"            # the standard-cell library the cells drop into


def kit_name() -> str:
    """The kit named by $PDK (default sky130A); any other name is refused."""
    name = os.environ.get("PDK") or KIT
    if name != KIT:
        raise SetupError(f"kit '{name}' is not supported: entwine builds for {KIT} only (PDK={name})")
    return name


def pdk_root() -> Path:
    """$PDK_ROOT/sky130A, refused (one line naming the missing folder) unless it holds the kit's
    libs.tech and the hd library."""
    name = kit_name()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError(f"PDK_ROOT is not set (it must point at the folder holding {name})")
    p = Path(root) / name
    for need in (p / "libs.tech", p / "libs.ref" / HD_LIB):
        if not need.is_dir():
            raise SetupError(f"PDK_ROOT={root} holds no {need.relative_to(root)} (missing folder {need})")
    return p


def kit(*parts: str) -> Path:
    return pdk_root().joinpath(*parts)


def magicrc() -> Path:
    return kit("libs.tech", "magic", "sky130A.magicrc")


def netgen_setup() -> Path:
    return kit("libs.tech", "netgen", "sky130A_setup.tcl")


def klayout_deck() -> Path:
    return kit("libs.tech", "klayout", "drc", "sky130A_mr.drc")


def hd(*parts: str) -> Path:
    return kit("libs.ref", "sky130_fd_sc_hd", *parts)


def fet_model_files(corner: str) -> list[Path]:
    """The two FET model files a cell needs (the toolchain record "SKY130 sky130_fd_sc_hd tool recipes (probed
    on this machine)", section "5. ngspice": identical to the full lib)."""
    pr = kit("libs.ref", "sky130_fd_pr", "spice")
    return [pr / f"sky130_fd_pr__nfet_01v8__{corner}.pm3.spice",
            pr / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice",
            pr / f"sky130_fd_pr__pfet_01v8_hvt__{corner}.pm3.spice",
            pr / "sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice"]


# --- numbers read from the kit's LEF files ----------------------------------------------------

@dataclass(frozen=True)
class RoutingLayer:
    name: str
    pitch_x: int
    pitch_y: int
    offset_x: int
    offset_y: int
    width: int
    spacing: int
    min_area_um2: float


@dataclass(frozen=True)
class Template:
    site_w: int         # unithd site width
    height: int         # row height
    rail_half: int      # half-width of the met1 rails (VGND centred on y=0, VPWR on y=height)
    nwell_lo: int       # nwell bottom edge (hd VPB pin shape)
    nwell_ext: int      # nwell extension beyond the cell box left/right/top
    li1: RoutingLayer
    met1: RoutingLayer
    mcon_w: int
    mcon_space: int
    mcon_enc_m1: tuple[int, int]   # (all sides, one direction)


# The readers below take a LEF text and raise ValueError naming the block and the line they could
# not read; template() turns it into a ReadError naming the kit file.

def _block(text: str, kind: str, name: str) -> str:
    m = re.search(rf"^[ \t]*{kind} {re.escape(name)}\b(.*?)^[ \t]*END {re.escape(name)}\b", text, re.S | re.M)
    if not m:
        raise ValueError(f"no {kind} {name} ... END {name} block")
    return m.group(1)


def _numbers(text: str, what: str, count: int) -> list[float]:
    """At least `count` numbers of a LEF statement; a word, a cut or missing number raises ValueError."""
    try:
        values = [float(x) for x in text.split()]
    except ValueError:
        values = []
    if len(values) < count:
        raise ValueError(f"{what}: not {count} number(s): {text.strip()[:60]!r}")
    return values


def _nums(block: str, key: str, count: int = 1) -> list[float]:
    m = re.search(rf"^\s*{key}\s+([-\d.\s]+?)\s*;", block, re.M)
    if not m:
        raise ValueError(f"no '{key} ... ;' line")
    return _numbers(m.group(1), key, count)


def _after(block: str, pattern: str, what: str, count: int) -> list[float]:
    """The `count` numbers in the groups of `pattern` in a block."""
    m = re.search(pattern, block, re.S)
    if not m:
        raise ValueError(f"no {what}")
    return _numbers(" ".join(m.groups()), what, count)


def _routing(text: str, name: str) -> RoutingLayer:
    b = _block(text, "LAYER", name)
    with section(f"LAYER {name}"):
        px, py = (_nums(b, "PITCH") * 2)[:2]
        ox, oy = (_nums(b, "OFFSET") * 2)[:2]
        sp = _after(b, r"WIDTH 0 ([\d.]+)", "SPACINGTABLE 'WIDTH 0' spacing", 1)[0]
        return RoutingLayer(name, u(px), u(py), u(ox), u(oy), u(_nums(b, "WIDTH")[0]),
                            u(sp), _nums(b, "AREA")[0])


def _pin_rect(macro: str, pin: str) -> list[float]:
    """The first RECT (x1 y1 x2 y2) of a pin, read inside the pin's own block."""
    body = _block(macro, "PIN", pin)
    with section(f"PIN {pin}"):
        return _after(body, r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", "RECT", 4)


def _tech_rules(tlef: str) -> dict:
    """The Template fields the tech LEF gives: the unithd site, li1, met1 and mcon."""
    site = _block(tlef, "SITE", "unithd")
    with section("SITE unithd"):
        site_w, height = _after(site, r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", "SIZE", 2)
    mcon = _block(tlef, "LAYER", "mcon")
    with section("LAYER mcon"):
        enc = _nums(mcon, "ENCLOSURE ABOVE", 2)
        via = dict(mcon_w=u(_nums(mcon, "WIDTH")[0]), mcon_space=u(_nums(mcon, "SPACING")[0]),
                   mcon_enc_m1=(u(enc[0]), u(enc[1])))
    return dict(site_w=u(site_w), height=u(height), li1=_routing(tlef, "li1"), met1=_routing(tlef, "met1"), **via)


def _rails_and_wells(lef: str) -> dict:
    """The Template fields an hd cell's abstract gives (inv_1 is the simplest): rails and nwell."""
    name = "sky130_fd_sc_hd__inv_1"
    inv = _block(lef, "MACRO", name)
    with section(f"MACRO {name}"):
        vgnd, vpb = _pin_rect(inv, "VGND"), _pin_rect(inv, "VPB")
        return dict(rail_half=u(vgnd[3]), nwell_lo=u(vpb[1]), nwell_ext=u(-vpb[0]))


@functools.lru_cache(maxsize=1)
def template() -> Template:
    return Template(**read_with(hd("techlef", "sky130_fd_sc_hd__nom.tlef"), _tech_rules),
                    **read_with(hd("lef", "sky130_fd_sc_hd.lef"), _rails_and_wells))


# --- front-end rules the LEF does not carry (sky130 periphery rules, as Magic's tech names them) ---
LICON = u(0.17)                 # licon.1 contact size
LICON_SPACE = u(0.17)           # licon.2
DIFF_ENC_LICON = u(0.04)        # licon.5a
DIFF_ENC_LICON_DIR = u(0.06)    # licon.5c, one direction
POLY_ENC_LICON = u(0.05)        # licon.8
POLY_ENC_LICON_DIR = u(0.08)    # licon.8a, one direction
LI_ENC_LICON_DIR = u(0.08)      # li.5, one direction
LICON_GATE_SPACE = u(0.05)      # licon.11 (standard-cell gate types scnmos/scpmoshvt)
PCONT_DIFF_SPACE = u(0.19)      # licon.14
PCONT_PDIFF_SPACE = u(0.235)    # licon.9 + psdm.5a
GATE_L = u(0.15)                # poly.1a minimum channel length used for every device
POLY_SPACE = u(0.21)            # poly.2
POLY_DIFF_SPACE = u(0.075)      # poly.4
DIFF_PAST_GATE = u(0.25)        # poly.7 diffusion extension beyond the gate
POLY_PAST_GATE = u(0.13)        # poly.8 poly extension beyond the diffusion
DIFF_SPACE = u(0.27)            # difftap.3
DIFF_W_MIN = u(0.42)            # difftap.2 for devices we draw (hd's smallest device width)
NPC_SPACE = u(0.27)             # npc.2
NPC_GROW = u(0.10)              # Magic's NPC generation around a poly contact (sky130A.tech cifoutput)
CELL_EDGE_DIFF = u(0.135)       # half of difftap.3, so abutting cells keep diffusion spacing

# The router-access limit of the issue "Room in the cell": met1 drawn between the rails at most hd's largest
# share of cell area, 14.1 % as the issue measured it from the kit's GDS (sky130_fd_sc_hd__sedfxbp_1). Measured
# again (met1 68/20 clipped to areaid.standardc 81/4 less the rail half-widths, merged;
# tests/test_router_access.py), sedfxbp_1 gives 5.535 um^2 of 14.26 x 2.72 um = 14.27 %: the figure
# stays the limit (a stricter one), the difference is recorded, not taken. checks/router_access.py judges
# it; layout/sat_route.py routes within it.
HD_MET1_SHARE = 0.141
