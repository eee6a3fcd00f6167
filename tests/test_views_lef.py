"""Library views: lib/entwine_sabl.lef against the layouts it abstracts and against OpenROAD,
and lib/entwine_sabl.cdl / lib/entwine_sabl.spice against the expression-built schematics.

The LEF is regenerated here from source (layouts -> .mag -> Magic `lef write`) into a temporary
folder, so the tests do not depend on build/ and see exactly what `write_lef` would commit."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from entwine import catalogue
from entwine.layout import geometry
from entwine.views import lef, netlists

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
COMMITTED_LEF = LIB / "entwine_sabl.lef"
COMMITTED_CDL = LIB / "entwine_sabl.cdl"
COMMITTED_SPICE = LIB / "entwine_sabl.spice"
CELLS = [c.name for c in catalogue.cells()]
LI1_PITCH_UM = 0.46


@pytest.fixture(scope="session")
def layouts():
    return lef.build_layouts(CELLS)


@pytest.fixture(scope="session")
def regenerated(layouts, tmp_path_factory):
    """The library LEF written from freshly drawn .mag files."""
    root = tmp_path_factory.mktemp("views")
    (root / "mag").mkdir()
    for name, lay in layouts.items():
        (root / "mag" / f"{name}.mag").write_text(geometry.mag_text(lay))
    return lef.write_lef(root, root / "entwine_sabl.lef")


def move_pin(text: str, cell: str, pin: str, dx_um: float) -> str:
    """The LEF with the first RECT of `pin` in `cell` shifted along x (a pin moved off its shape)."""
    macro = lef.macro_text(text, cell)
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", macro, re.S).group(0)

    def shift(m):
        x1, y1, x2, y2 = (float(v) for v in m.group(1).split())
        return f"RECT {x1 + dx_um:.3f} {y1:.3f} {x2 + dx_um:.3f} {y2:.3f} ;"
    moved = re.sub(r"RECT ([-\d. ]+?) ;", shift, block, count=1)
    return text.replace(macro, macro.replace(block, moved))


# (a) OpenROAD ---------------------------------------------------------------------------------

def test_openroad_reads_tech_and_library_lef_without_warnings(tmp_path):
    rc, messages, log = lef.openroad_messages([lef.tech_lef(), COMMITTED_LEF], tmp_path)
    assert rc == 0 and not messages, messages
    assert f"created {len(CELLS)} library cells" in log, log


def test_openroad_check_catches_obsolete_statement(tmp_path):
    """The check bites: Magic's own per-cell header (NOWIREEXTENSIONATPIN) makes OpenROAD warn."""
    bad = tmp_path / "bad.lef"
    bad.write_text(COMMITTED_LEF.read_text().replace("VERSION 5.7 ;\n", "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n"))
    _, messages, _ = lef.openroad_messages([lef.tech_lef(), bad], tmp_path / "or")
    assert any("LEFPARS-2008" in m for m in messages), messages


# (b) every macro equals its layout --------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_macro_matches_layout(layouts, name):
    """CLASS CORE, SITE unithd, SYMMETRY X Y, SIZE = layout size on the site grid; pin flags
    (USE CLOCK on CLK, POWER/GROUND + ABUTMENT on the rails, antenna areas); each pin is its net's
    li1/met1/well geometry and holds the labelled shape entire; OBS = the internal li1 and met1."""
    macro = lef.parse_lef(COMMITTED_LEF.read_text())[name]
    assert lef.check_macro(macro, layouts[name], catalogue.cell(name).pins) == []


def test_library_has_every_cell_and_nothing_else(layouts):
    assert lef.check_lef(COMMITTED_LEF.read_text(), layouts) == []


# (c) planted faults ----------------------------------------------------------------------------

def test_pin_moved_off_its_shape_is_caught(layouts):
    name = "entwine_sabl__and2_1"
    moved = move_pin(COMMITTED_LEF.read_text(), name, "A", LI1_PITCH_UM)
    problems = lef.check_macro(lef.parse_lef(moved)[name], layouts[name], catalogue.cell(name).pins)
    assert any(p.startswith(f"{name} A: li1 pin shapes differ") for p in problems), problems
    assert any("labelled locali shape is not inside the pin" in p for p in problems), problems


def test_clock_use_and_size_faults_are_caught(layouts):
    name = "entwine_sabl__xor2_4"
    macro = lef.macro_text(COMMITTED_LEF.read_text(), name)
    bad = re.sub(r"(PIN CLK\n.*?USE )CLOCK", r"\1SIGNAL", macro, flags=re.S)
    bad = re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m.group(1)) + 0.46:.3f} BY", bad)
    problems = lef.check_macro(lef.parse_lef(bad)[name], layouts[name], catalogue.cell(name).pins)
    assert any("CLK: DIRECTION/USE/SHAPE" in p for p in problems), problems
    assert any(": SIZE " in p for p in problems), problems


# (d) committed = regenerated --------------------------------------------------------------------

def test_committed_lef_equals_regenerated(regenerated):
    assert lef.normalise(COMMITTED_LEF.read_text()) == lef.normalise(regenerated.read_text())


def test_normalise_ignores_only_comments():
    text = COMMITTED_LEF.read_text()
    assert lef.normalise(text.replace("Magic ", "Magic 9.9.999 ")) == lef.normalise(text)
    assert lef.normalise(move_pin(text, "entwine_sabl__and2_1", "A", 0.005)) != lef.normalise(text)


def test_clock_port_use_sets_clock_once():
    mag = "flabel locali s 1 2 3 4 0 FreeSans 100 0 0 0 CLK\nport 5 nsew signal input\n"
    assert lef.clock_port_use(mag).endswith("port 5 nsew clock input\n")
    assert lef.clock_port_use(lef.clock_port_use(mag)) == lef.clock_port_use(mag)


# (e) CDL and SPICE ------------------------------------------------------------------------------

def test_committed_netlists_equal_regenerated():
    circs = netlists.circuits()
    assert COMMITTED_CDL.read_text() == netlists.cdl_library(circs)
    assert COMMITTED_SPICE.read_text() == netlists.spice_library(circs)


def test_cdl_has_every_cell_pins_and_devices():
    assert netlists.check_cdl(COMMITTED_CDL.read_text()) == []


def test_cdl_check_catches_swapped_pins_and_missing_device():
    text = COMMITTED_CDL.read_text()
    swapped = text.replace(".SUBCKT entwine_sabl__mux2_1 A0 A0_b A1", ".SUBCKT entwine_sabl__mux2_1 A1 A0_b A0", 1)
    assert any("entwine_sabl__mux2_1: pins" in p for p in netlists.check_cdl(swapped))
    dropped = re.sub(r"^Mlink .*\n", "", text, count=1, flags=re.M)
    assert any("devices differ" in p for p in netlists.check_cdl(dropped))


def test_spice_subcircuits_have_catalogue_pins():
    subs = netlists.parse_subckts(COMMITTED_SPICE.read_text())
    assert {n: s.pins for n, s in subs.items()} == {c.name: c.pins for c in catalogue.cells()}


def test_ngspice_runs_op_on_the_spice_view(tmp_path):
    """ngspice reads the library file with the kit models and solves .op for two instances
    (the smallest and the largest cell); entwine.spice.run raises on any ngspice error."""
    names = ["entwine_sabl__and2_1", "entwine_sabl__maj3_4"]
    volts = netlists.check_spice_with_ngspice(COMMITTED_SPICE, names, tmp_path)
    for k in range(len(names)):
        assert f"c{k}_q" in volts and f"c{k}_q_b" in volts, sorted(volts)[:20]
