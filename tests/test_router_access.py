"""The router-access check (entwine/checks/router_access.py; the issue "Room in the cell", part 3): planted
LEF abstracts, each written here from text, just past and just inside each part of the verdict (a
shape above met1, met1 between the rails over hd's largest share, a signal pin without an access
point); the inputs it refuses; hd's largest share recomputed from the kit's GDS; and the verdicts on
the committed library LEF and on hd's own and2_1, recorded as measured."""
from __future__ import annotations

import re
import time

import klayout.db as kdb
import pytest

from entwine import catalogue, tech, targets
from entwine.checks import router_access as ra
from entwine.readerror import ReadError

ROOT = targets.ROOT
LIBRARY_LEF = ROOT / "lib" / "entwine_sabl.lef"
KIT_LEF_PARTS = ("lef", "sky130_fd_sc_hd.lef")

GDS_MET1 = (68, 20)            # the kit's GDS layer of met1 drawing
GDS_CELL_BOX = (81, 4)         # areaid.standardc: each hd cell's box

H = 2.72                       # hd's row height (um)
RAIL = 0.24                    # rail half-width


# ------------------------------------------------------------------ planted LEF text

def rect(x1, y1, x2, y2) -> str:
    return f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"


def pin(name: str, layers: dict[str, list[tuple]]) -> str:
    body = "\n".join(f"      LAYER {layer} ;\n" + "\n".join(rect(*r) for r in rects) for layer, rects in layers.items())
    return f"  PIN {name}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n{body}\n    END\n  END {name}"


def macro(name: str, width: float, pins: dict[str, dict], obs: dict[str, list[tuple]] | None = None,
          size: bool = True, height: float = H) -> str:
    """A MACRO as Magic writes one: SIZE, the rails (met1 and li1, SHAPE ABUTMENT), the wells, the
    signal pins and OBS."""
    rails = f"""  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
{rect(0, -0.085, width, 0.085)}
      LAYER met1 ;
{rect(0, -RAIL, width, RAIL)}
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
{rect(0, -0.085, width, 1.015)}
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
{rect(-0.19, 1.305, width + 0.19, height + 0.19)}
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
{rect(0, height - 0.085, width, height + 0.085)}
      LAYER met1 ;
{rect(0, height - RAIL, width, height + RAIL)}
    END
  END VPWR"""
    obs_text = ""
    if obs:
        obs_text = "  OBS\n" + "\n".join(f"      LAYER {layer} ;\n" + "\n".join(rect(*r) for r in rects)
                                         for layer, rects in obs.items()) + "\n  END\n"
    size_line = f"  SIZE {width:.3f} BY {height:.3f} ;\n" if size else ""
    return (f"MACRO {name}\n  CLASS CORE ;\n  FOREIGN {name} ;\n  ORIGIN 0.000 0.000 ;\n{size_line}"
            f"  SYMMETRY X Y ;\n  SITE unithd ;\n"
            + "\n".join(pin(n, layers) for n, layers in pins.items()) + "\n" + rails + "\n" + obs_text + f"END {name}\n")


def lef(*macros: str) -> str:
    return ('VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'
            + "\n".join(macros) + "END LIBRARY\n")


def written(tmp_path, *macros: str, name: str = "planted.lef"):
    path = tmp_path / name
    path.write_text(lef(*macros))
    return path


# hd's track grid (tech LEF): li1 x 0.23 + 0.46 i, met1 y 0.17 + 0.34 j; an li1 pin like hd's: a
# 0.17 um li1 strip centred on an li1 track, from y 0.96 to 1.42, holding the mcon at y 1.19 exactly
WIDTH = 9.2                     # 20 sites
TRACK_Y = 1.19


def li1_pin(x: float) -> dict:
    return {"li1": [(x - 0.085, 0.96, x + 0.085, 1.42)]}


PIN_X = {"A": 5.29, "B": 6.21, "C": 7.13, "D": 8.05, "E": 8.97}     # li1 tracks 11, 13, 15, 17, 19


def cell(width: float = WIDTH, pins: dict | None = None, obs: dict | None = None, **kw) -> str:
    return macro("planted", width, pins if pins is not None else {p: li1_pin(x) for p, x in PIN_X.items()},
                 obs, **kw)


def met1_block(share: float, width: float = WIDTH) -> list[tuple]:
    """A met1 OBS rectangle 1 um high at the left of the cell whose area is `share` of the cell's,
    clear of every planted pin (ends at x <= 4.2)."""
    length = share * width * H / 1.0
    assert length < 4.2
    return [(0.1, 0.6, round(0.1 + length, 3), 1.6)]


def verdict(tmp_path, text: str) -> ra.Verdict:
    return ra.check(written(tmp_path, text), "planted")


# ------------------------------------------------------------------ the rules, read from the kit

def test_rules_are_the_kits():
    """hd's track grid, the rails, met1 spacing and the two cuts with their met1 enclosures, as the
    tech LEF states them (LAYER li1/met1 PITCH, OFFSET, SPACINGTABLE; LAYER via WIDTH, ENCLOSURE
    BELOW (Via 1a, Via 4a / 5a); LAYER mcon WIDTH, ENCLOSURE ABOVE (Mcon 1, Met1 4 / 5))."""
    r = ra.rules()
    assert (r.grid_x, r.grid_y) == ((230, 460), (170, 340))
    assert (r.rail_half, r.height, r.met1_space) == (240, 2720, 140)
    assert (r.via1, r.via1_enc, r.mcon, r.mcon_enc) == (150, (55, 85), 170, (30, 60))


def test_the_layer_stack_is_the_tech_lefs():
    tlef = tech.hd("techlef", "sky130_fd_sc_hd__nom.tlef").read_text()
    assert tuple(re.findall(r"^LAYER (\S+)", tlef, re.M)) == ra.STACK
    assert ra.ABOVE_MET1 == ("via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


def test_hd_largest_met1_share_is_recomputed_from_the_kit_gds():
    """HD_MET1_SHARE is hd's largest share of met1 between the rails over its 437 cells, from the kit's
    GDS (met1 68/20 clipped to each cell's areaid.standardc box less the rail half-widths, merged),
    taken by sky130_fd_sc_hd__sedfxbp_1. The issue "Room in the cell" quotes 14.1 % and that is the limit
    (HD_MET1_SHARE); this measurement gives 14.27 %, recorded here so that a change of either shows."""
    start = time.monotonic()
    layout = kdb.Layout()
    layout.read(str(tech.hd("gds", "sky130_fd_sc_hd.gds")))
    met1 = layout.find_layer(*GDS_MET1)
    box_layer = layout.find_layer(*GDS_CELL_BOX)
    assert met1 is not None and box_layer is not None
    half = round(RAIL / layout.dbu)
    shares = {}
    for index in range(layout.cells()):
        c = layout.cell(index)
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        box = kdb.Region(c.begin_shapes_rec(box_layer)).bbox()
        assert not box.empty(), c.name
        band = kdb.Region(kdb.Box(box.left, box.bottom + half, box.right, box.top - half))
        shares[c.name] = (kdb.Region(c.begin_shapes_rec(met1)) & band).merged().area() / box.area()
    largest = max(shares, key=shares.get)
    assert len(shares) == 437
    assert largest == "sky130_fd_sc_hd__sedfxbp_1"
    assert round(shares[largest], 4) == 0.1427
    assert ra.HD_MET1_SHARE == 0.141       # the figure, below the measured one
    assert sorted(shares.values())[len(shares) // 2] == 0.0              # the median hd cell: none
    assert all(shares[f"sky130_fd_sc_hd__{n}"] == 0.0 for n in ("and2_1", "xor2_1", "mux2_1"))
    # the check's own reader, on the kit's LEF of the same cell, measures the same share
    kit = ra.check(tech.hd(*KIT_LEF_PARTS), largest)
    assert kit.share == pytest.approx(shares[largest], abs=1e-9)
    assert time.monotonic() - start < 60


# ------------------------------------------------------------------ planted: each part of the verdict

def test_a_clean_cell_passes(tmp_path):
    v = verdict(tmp_path, cell())
    assert v.failures() == [] and v.share == 0 and v.pins == tuple(PIN_X)


@pytest.mark.parametrize("where", ["OBS", "PIN"])
@pytest.mark.parametrize("layer", ["met2", "via", "met5"])
def test_a_stub_above_met1_fails(tmp_path, where, layer):
    stub = (2.0, 1.0, 2.14, 1.5)
    if where == "OBS":
        text = cell(obs={layer: [stub]})
    else:
        pins = {p: li1_pin(x) for p, x in PIN_X.items()}
        pins["A"] = {**pins["A"], layer: [stub]}
        text = cell(pins=pins)
    v = verdict(tmp_path, text)
    assert v.failures() == [f"{layer} {where}: 1 shape"]


@pytest.mark.parametrize("share,fails", [(0.144, True), (ra.HD_MET1_SHARE * 1.001, True), (0.142, True),
                                         (ra.HD_MET1_SHARE * 0.999, False), (0.140, False)])
def test_met1_share_past_hds_largest_fails(tmp_path, share, fails):
    """Just past the limit (0.1 % of it), 14.2 % and 14.4 % fail; just inside (0.1 % of it) and 14.0 % pass."""
    v = verdict(tmp_path, cell(obs={"met1": met1_block(share)}))
    assert v.share == pytest.approx(share, abs=3e-5)
    assert bool(v.failures()) is fails
    if fails:
        assert v.failures() == [f"met1 {share * 100:.1f} % of area (hd's largest 14.1 %)"]


def test_met1_share_counts_only_between_the_rails_and_merges_overlaps(tmp_path):
    """The rails' met1 and met1 beyond them are not counted; overlapping shapes count once; pin met1
    counts as OBS met1 does."""
    block = met1_block(0.10)[0]
    twice = [block, block, (block[0], 2.3, block[2], 2.9)]       # a copy, and one half over the VPWR rail
    v = verdict(tmp_path, cell(obs={"met1": twice}))
    x1, _, x2, _ = block
    assert v.share == pytest.approx(((x2 - x1) * 1.0 + (x2 - x1) * (2.48 - 2.3)) / (WIDTH * H), abs=1e-6)
    pins = {p: li1_pin(x) for p, x in PIN_X.items()}
    pins["A"] = {**pins["A"], "met1": [block]}
    assert verdict(tmp_path, cell(pins=pins)).share == pytest.approx(0.10, abs=3e-5)


def test_one_fault_among_passing_items_fails_alone(tmp_path):
    """Five accessible pins at 14.0 %: passes. The same cell with one pin (C) blocked by a met1
    obstruction over it: that pin alone, and the share still passes."""
    def bar(x):        # a met1 obstruction 0.4 x 0.14 um across y 1.19
        return (round(x - 0.2, 3), 1.12, round(x + 0.2, 3), 1.26)
    block = met1_block(0.140 - 0.4 * 0.14 / (WIDTH * H))
    away = verdict(tmp_path, cell(obs={"met1": block + [bar(4.5)]}))          # clear of every pin
    assert away.failures() == [] and away.share == pytest.approx(0.140, abs=3e-5)
    over = verdict(tmp_path, cell(obs={"met1": block + [bar(PIN_X["C"])]}))   # over pin C
    assert over.share == pytest.approx(0.140, abs=3e-5)
    assert over.blocked == ("C",)
    assert over.failures() == ["no access: C"]


def test_a_pin_under_an_obstruction_is_blocked_and_the_others_not(tmp_path):
    """met1 OBS over pin B's li1 (the landing overlaps it), li1 OBS over pin D's li1 (the mcon
    overlaps it): both blocked; A, C and E keep their access points."""
    b, d = PIN_X["B"], PIN_X["D"]
    v = verdict(tmp_path, cell(obs={"met1": [(b - 0.2, 0.5, b + 0.2, 2.2)],
                                    "li1": [(d - 0.085, 0.96, d + 0.085, 1.42)]}))
    assert v.blocked == ("B", "D")
    m = ra.read_macro(tmp_path / "planted.lef", "planted")
    for p in ("A", "C", "E"):
        assert ra.access_points(m, p, ra.rules()) == [(round(PIN_X[p] * 1000), 1190)]


@pytest.mark.parametrize("gap,blocked", [(0.140, False), (0.139, True)])
def test_a_landing_just_closer_than_met1_spacing_is_blocked(tmp_path, gap, blocked):
    """Pin A's mcon at (5.29, 1.19): its landings are 0.23 x 0.29 um either way round; met1 bars above
    and below it, `gap` from the flatter landing (y 1.075..1.305), leave it 0.14 um (met1 spacing:
    an access point) or 0.139 um (none; the taller landing is closer still)."""
    x = PIN_X["A"]
    bars = [(x - 0.5, 1.305 + gap, x + 0.5, 1.305 + gap + 0.14), (x - 0.5, 1.075 - gap - 0.14, x + 0.5, 1.075 - gap)]
    v = verdict(tmp_path, cell(obs={"met1": bars}))
    assert v.blocked == (("A",) if blocked else ())


@pytest.mark.parametrize("shift,blocked", [(0.0, False), (0.005, True)])
def test_an_mcon_must_sit_inside_the_pins_li1_on_the_grid(tmp_path, shift, blocked):
    """Pin A's li1 strip exactly one mcon wide on its track: an access point; shifted 5 nm off the track,
    the mcon on the track no longer fits inside it."""
    x = PIN_X["A"] + shift
    pins = {p: li1_pin(px) for p, px in PIN_X.items()}
    pins["A"] = li1_pin(x)
    assert verdict(tmp_path, cell(pins=pins)).blocked == (("A",) if blocked else ())


@pytest.mark.parametrize("gap,blocked", [(0.140, False), (0.139, True)])
def test_a_met1_pin_takes_a_via1_landing_clear_of_other_met1(tmp_path, gap, blocked):
    """A met1 pad like the library's (0.37 x 0.23 um on the y 2.21 track) over its li1: the via1 cut
    fits inside it, and its landing (0.26 x 0.32 um either way round, reaching past the pad) keeps
    met1 spacing from the VPWR rail at 0.14 um exactly (the flat one, y 2.08..2.34). A met1
    obstruction `gap` below that landing takes the last access point at 0.139 um."""
    x = PIN_X["A"]
    pins = {p: li1_pin(px) for p, px in PIN_X.items()}
    pins["A"] = {"li1": [(x - 0.085, 0.96, x + 0.085, 2.3)], "met1": [(x - 0.185, 2.095, x + 0.185, 2.325)]}
    obs = {"met1": [(x - 0.6, 2.08 - gap - 0.14, x + 0.6, 2.08 - gap)]}
    v = verdict(tmp_path, cell(pins=pins, obs=obs))
    assert v.blocked == (("A",) if blocked else ())
    if not blocked:
        m = ra.read_macro(tmp_path / "planted.lef", "planted")
        assert ra.access_points(m, "A", ra.rules()) == [(round(x * 1000), 2210)]


# ------------------------------------------------------------------ refused inputs

def test_a_missing_lef_is_refused(tmp_path):
    with pytest.raises(ReadError, match="no such LEF file"):
        ra.check(tmp_path / "gone.lef", "planted")


@pytest.mark.parametrize("cut", [1 / 3, 0.999])
def test_a_truncated_lef_is_refused(tmp_path, cut):
    """The library LEF cut short (a third of it; all but its last bytes): KLayout's reader stops at the
    end of file inside a statement, a ReadError naming the file."""
    text = LIBRARY_LEF.read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[:int(len(text) * cut)])
    with pytest.raises(ReadError, match=r"cut\.lef.*KLayout's LEF reader.*end of file"):
        ra.check(path, "entwine_sabl__and2_1")


def test_a_garbled_number_is_refused(tmp_path):
    path = written(tmp_path, cell())
    path.write_text(path.read_text().replace("RECT 5.205", "RECT 5.2x5", 1))
    with pytest.raises(ReadError, match="KLayout's LEF reader.*floating-point"):
        ra.check(path, "planted")


def test_junk_text_is_refused(tmp_path):
    """Text that is no LEF: KLayout reads no macro from it, so the macro asked for is missing."""
    path = tmp_path / "junk.lef"
    path.write_text("this is not a LEF file { } ;\n")
    with pytest.raises(ReadError, match="no MACRO planted"):
        ra.check(path, "planted")


def test_a_macro_missing_from_the_lef_is_refused(tmp_path):
    with pytest.raises(ReadError, match="no MACRO other"):
        ra.check(written(tmp_path, cell()), "other")


def test_a_macro_without_size_is_refused(tmp_path):
    with pytest.raises(ReadError, match="no SIZE"):
        verdict(tmp_path, cell(size=False))


def test_a_macro_of_another_height_is_refused(tmp_path):
    with pytest.raises(ReadError, match="not hd's row height"):
        verdict(tmp_path, cell(height=2 * H))


def test_a_macro_without_a_signal_pin_is_refused(tmp_path):
    with pytest.raises(ReadError, match="no signal pin"):
        verdict(tmp_path, cell(pins={}))


def test_a_layer_the_kit_does_not_have_is_refused(tmp_path):
    with pytest.raises(ReadError, match="not a layer of sky130A"):
        verdict(tmp_path, cell(obs={"nosuchlayer": [(1, 1, 2, 2)]}))


def test_check_all_names_each_macro_it_cannot_judge(tmp_path):
    path = written(tmp_path, cell())
    got = ra.check_all(path, ["planted", "other"])
    assert got["planted"].failures() == [] and isinstance(got["other"], ReadError)
    with pytest.raises(ReadError):
        ra.check_all(tmp_path / "gone.lef", ["planted"])


# ------------------------------------------------------------------ the kit's and2_1, and the library as it is

def test_hd_and2_1_passes_just_inside():
    """hd's and2_1 (li1 pins only, no met1 between the rails): passes; its pin B has a single access
    point (mcon at (1.15, 1.19) inside its 0.34 x 0.25 um li1)."""
    path = tech.hd(*KIT_LEF_PARTS)
    m = ra.read_macro(path, "sky130_fd_sc_hd__and2_1")
    v = ra.judge(m)
    assert v.failures() == [] and v.share == 0 and v.pins == ("A", "B", "X")
    assert ra.access_points(m, "B", ra.rules()) == [(1150, 1190)]


def test_every_library_cell_gets_a_verdict_as_measured():
    """The committed LEF, every catalogue cell judged (none refused). As measured on the committed LEF:
    no shape above met1 and every signal pin reachable, but met1 between the rails over hd's largest
    in every SABL and entry cell (18.0 % to 24.1 %; and2_1 20.7 %: the issue quotes 20.5 % from the
    GDS), so those 34 are rows of the not-met list; exit_1, clkbuf_4 and clkbuf_8 pass."""
    cells = catalogue.cells()
    got = ra.check_all(LIBRARY_LEF, [c.name for c in cells])
    assert not [n for n, v in got.items() if isinstance(v, ReadError)]
    assert all(v.above_met1 == () and v.blocked == () for v in got.values())
    assert got["entwine_sabl__and2_1"].share == pytest.approx(0.2069, abs=5e-4)
    over = {c.name for c in cells if c.kind in ("sabl", "entry")}
    assert len(over) == 34
    assert {n for n, v in got.items() if v.failures()} == over
    shares = [got[n].share for n in over]
    assert 0.17 < min(shares) and max(shares) < 0.25


def test_the_not_met_rows_are_the_failing_verdicts():
    cells = catalogue.cells()
    got = ra.check_all(LIBRARY_LEF, [c.name for c in cells])
    rows = targets.access_rows(cells, LIBRARY_LEF)
    assert [(r.where, r.measured) for r in rows] == [(targets.short(n), "; ".join(v.failures()))
                                                      for n, v in got.items() if v.failures()]
    assert all(r.figure == "access" and r.report == "lib/entwine_sabl.lef" for r in rows)
