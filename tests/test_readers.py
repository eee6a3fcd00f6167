"""Readers that die named (the issue "CI that passes on every run", part 3): every reader of a tool's
output, a kit file or a committed report raises readerror.ReadError, whose message starts with the
file's path, then the line or section it could not read, then what was wrong.

Each case writes a garbled copy of the reader's real input (the committed Liberty and LEF, the kit's
LEF and .mag files) into the test's temporary folder and checks the message names that copy and the
section; every damage is a deliberate test bug, made here on the copy. Controls read the whole copy.
No tool runs (opensta_read refuses the file before OpenSTA starts).
"""
from __future__ import annotations

import pickle
import re
import shutil
from pathlib import Path

import pytest

from entwine import arrays, catalogue, cli, magic, tech
from entwine.readerror import ReadError, read_with, reading, section
from entwine.checks import lvs
from entwine.views import charbench, datasheet, lef, libcheck, liberty, window_sweep
from entwine import targets

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
TT = LIB / liberty.lib_file("tt")
AND2 = "entwine_sabl__and2_1"


def planted(tmp_path: Path, source: Path, damage=lambda text: text, name: str | None = None) -> Path:
    """A copy of `source` in tmp_path (named `name`, default its own name) passed through damage."""
    copy = tmp_path / (name or source.name)
    copy.write_text(damage(source.read_text()))
    return copy


def cell_group(text: str, cell: str) -> str:
    """The text of a cell's whole group in a Liberty text, head to closing brace."""
    m = re.search(rf'\bcell\s*\(\s*"{cell}"\s*\)\s*\{{', text)
    body = libcheck.group_body(text, m.start())
    return text[m.start():text.index(body, m.start()) + len(body) + 1]


def pin_of(text: str, cell: str, pin: str) -> str:
    """The body of a pin group of a cell in a Liberty text."""
    return libcheck.find_group(libcheck.find_group(text, "cell", cell), "pin", pin)


def in_pin(text: str, cell: str, pin: str, old: str, new: str) -> str:
    """`text` with the first `old` of one pin's group replaced by `new` (that pin alone)."""
    body = pin_of(text, cell, pin)
    assert old in body
    return text.replace(body, body.replace(old, new, 1), 1)


def in_arc(text: str, cell: str, pin: str, old: str, new: str, table: str | None = None) -> str:
    """`text` with the first `old` of a pin's CLK rising_edge timing group (or of its table `table`)
    replaced by `new`."""
    arc = libcheck.matching_group(libcheck.timing_groups(pin_of(text, cell, pin)), "timing",
                                  related_pin="CLK", timing_type="rising_edge")
    part = arc if table is None else libcheck.group_body(arc, re.search(rf"\b{table}\s*\(", arc).start())
    assert old in part
    return text.replace(part, part.replace(old, new, 1), 1)


# ---------------------------------------------------------------- the error itself

def test_read_error_names_the_file_first_and_survives_a_worker():
    e = ReadError("lib/x.lib", 'cell "c" / pin "Q"', "no values")
    assert str(e) == 'lib/x.lib: cell "c" / pin "Q": no values' and isinstance(e, ValueError)
    assert str(pickle.loads(pickle.dumps(e))) == str(e)      # a process pool sends it back whole
    with pytest.raises(ReadError, match=r'^f\.lib: cell "c" / table t: not a number$'):
        with reading("f.lib"), section('cell "c"'):
            raise ValueError("table t: not a number")


def test_a_read_error_is_one_line_and_exit_2(capsys):
    def run():
        raise ReadError("kit.lef", "line 3", "a cut RECT")   # deliberate test bug: an unreadable input
    assert cli.guarded(run) == 2
    assert capsys.readouterr().err == "entwine: error: kit.lef: line 3: a cut RECT\n"


# ---------------------------------------------------------------- opensta_read (libcheck)

def test_opensta_read_without_the_library_line_names_the_file(tmp_path):
    # deliberate test bug: the library ("...") line lost
    bad = planted(tmp_path, TT, lambda t: re.sub(r'library\s*\("[^"]+"\)', "", t, count=1))
    with pytest.raises(ReadError, match=rf'^{re.escape(str(bad))}: no library \("\.\.\."\) group'):
        libcheck.opensta_read(bad)


def test_opensta_read_of_an_unknown_cell_names_the_file(tmp_path):
    # deliberate test bug: a cell the catalogue does not have
    bad = planted(tmp_path, TT, lambda t: t.replace(f'cell ("{AND2}")', 'cell ("entwine_sabl__nosuch_1")', 1))
    with pytest.raises(ReadError, match=rf'^{re.escape(str(bad))}: cell "entwine_sabl__nosuch_1": not a cell'):
        libcheck.opensta_read(bad)


def test_opensta_read_of_an_empty_file_names_it(tmp_path):
    bad = planted(tmp_path, TT, lambda t: "")              # deliberate test bug: an empty file
    with pytest.raises(ReadError, match=re.escape(str(bad))):
        libcheck.opensta_read(bad)


# ---------------------------------------------------------------- the not-met list's Liberty readers (targets)

def peer_messages(tmp_path: Path, damage) -> list[str]:
    """targets.peer_rows' rows for and2_1 on a damaged copy of the tt Liberty, read as not_met reads it."""
    bad = planted(tmp_path, TT, damage)
    kit = targets.kit_liberty("tt")
    return [r.measured for r in targets.peer_rows([catalogue.cell(AND2)], bad.read_text(), kit.read_text(), bad, kit)]


def test_peer_rows_control(tmp_path):
    assert all("not measured" not in m for m in peer_messages(tmp_path, lambda t: t))


@pytest.mark.parametrize("damage,named", [
    # deliberate test bug: the cell's group lost
    (lambda t: t.replace(cell_group(t, AND2), ""), f'no cell ("{AND2}") group'),
    # deliberate test bug: Q's CLK rising_edge timing group made another type
    (lambda t: in_arc(t, AND2, "Q", 'timing_type : "rising_edge"', 'timing_type : "rising_edgx"'),
     f'cell "{AND2}" / pin "Q" / no timing group with related_pin CLK, timing_type rising_edge'),
    # deliberate test bug: Q's cell_rise table lost its values
    (lambda t: in_arc(t, AND2, "Q", "values", "valuez", "cell_rise"),
     f'cell "{AND2}" / pin "Q" / timing CLK rising_edge / table cell_rise: no values'),
    # deliberate test bug: the rise_power table of Q's first internal_power group renamed
    (lambda t: in_pin(t, AND2, "Q", "rise_power", "rise_power_x"),
     f'cell "{AND2}" / pin "Q" / internal_power CLK / no rise_power table'),
])
def test_peer_rows_name_the_file_and_the_group(tmp_path, damage, named):
    messages = peer_messages(tmp_path, damage)
    assert messages and all(str(tmp_path / TT.name) in m and named in m for m in messages), messages


def test_slew_rows_name_the_file_and_the_pin(tmp_path):
    cell = catalogue.cell(AND2)
    # deliberate test bug: A's max_transition a word
    bad = planted(tmp_path, TT, lambda t: in_pin(t, AND2, "A", "max_transition : ", "max_transition : x"))
    rows = targets.slew_rows([cell], bad.read_text(), "tt", lambda c, k: 1.5, path=bad)
    assert [r.where for r in rows] == ["and2_1 A tt"]
    assert rows[0].measured.startswith(f'not measured: {bad}: cell "{AND2}" / pin "A" / max_transition: not a list')


def test_a_cut_liberty_is_a_row_naming_it_not_a_crash(tmp_path):
    # deliberate test bug: the file cut inside and2_1's group (its braces never close)
    bad = planted(tmp_path, TT, lambda t: t[:t.index(f'cell ("{AND2}")') + 2000])
    rows = targets.slew_rows([catalogue.cell(AND2)], bad.read_text(), "tt", lambda c, k: 1.5, path=bad)
    assert rows and all(f'{bad}: cell ("{AND2}"): the group does not close' in r.measured for r in rows)


def test_our_figures_raise_value_errors_only(tmp_path):
    """costs.py catches ValueError for a '-' figure: a lost group is one, never a StopIteration."""
    text = in_pin(TT.read_text(), AND2, "Q", "internal_power", "internal_powex")   # deliberate test bug
    with pytest.raises(ValueError, match=f'cell "{AND2}" / pin "Q" / no internal_power group with related_pin CLK'):
        targets.our_figures(text, catalogue.cell(AND2))


# ---------------------------------------------------------------- datasheets (views/datasheet)

def lib_dir_with(tmp_path: Path, damaged: str, damage) -> Path:
    """A copy of lib/ (the three Liberty files and the LEF) with `damaged` passed through damage."""
    out = tmp_path / "lib"
    out.mkdir()
    for k in datasheet.CORNERS:
        shutil.copy(LIB / liberty.lib_file(k), out)
    shutil.copy(LIB / f"{catalogue.LIBRARY}.lef", out)
    planted(out, LIB / damaged, damage)
    return out


def page(lib_dir: Path) -> str:
    src = datasheet.read_sources(lib_dir=lib_dir)
    return datasheet.page_text(catalogue.cell(AND2), src)


def test_datasheet_control(tmp_path):
    assert AND2 in page(lib_dir_with(tmp_path, TT.name, lambda t: t))


@pytest.mark.parametrize("damage,named", [
    # deliberate test bug: a word in Q's CLK cell_rise table
    (lambda t: in_arc(t, AND2, "Q", '"0.', '"oops, 0.', "cell_rise"),
     'pin "Q" / timing CLK rising_edge / table cell_rise index_1: not a list of numbers'),
    # deliberate test bug: a leakage state's value a word
    (lambda t: t.replace(cell_group(t, AND2), re.sub(r"value : [\d.e+-]+;", "value : x;", cell_group(t, AND2), count=1)),
     "leakage_power when"),
    # deliberate test bug: A's capacitance a word
    (lambda t: in_pin(t, AND2, "A", "capacitance : ", "capacitance : x"), 'pin "A" / capacitance: not a list'),
])
def test_datasheet_names_the_liberty_file_and_section(tmp_path, damage, named):
    lib_dir = lib_dir_with(tmp_path, TT.name, damage)
    with pytest.raises(ReadError) as e:
        page(lib_dir)
    assert str(e.value).startswith(f'{lib_dir / TT.name}: cell "{AND2}"') and named in str(e.value), e.value


def test_datasheet_names_a_cut_lef_line(tmp_path):
    name = f"{catalogue.LIBRARY}.lef"
    # deliberate test bug: the first RECT cut to three numbers
    lib_dir = lib_dir_with(tmp_path, name, lambda t: re.sub(r"(RECT [\d.-]+ [\d.-]+ [\d.-]+) [\d.-]+", r"\1", t, count=1))
    with pytest.raises(ReadError, match=rf"^{re.escape(str(lib_dir / name))}: line \d+: cannot read 'RECT"):
        datasheet.read_sources(lib_dir=lib_dir)


# ---------------------------------------------------------------- cell LEF readers (lef, charbench.layout_area)

def test_layout_area_control(tmp_path):
    (tmp_path / f"{AND2}.lef").write_text(lef.macro_text((LIB / f"{catalogue.LIBRARY}.lef").read_text(), AND2))
    assert charbench.layout_area(catalogue.cell(AND2), tmp_path) > 0


def test_layout_area_names_the_lef(tmp_path):
    lef_file = tmp_path / f"{AND2}.lef"
    # deliberate test bug: the macro's SIZE line taken out of a copy
    lef_file.write_text(re.sub(r"^\s*SIZE .*\n", "", lef.macro_text((LIB / f"{catalogue.LIBRARY}.lef").read_text(), AND2),
                               flags=re.M))
    with pytest.raises(ReadError, match=rf"^{re.escape(str(lef_file))}: no 'SIZE <w> BY <h>' line"):
        charbench.layout_area(catalogue.cell(AND2), tmp_path)


def test_a_lef_without_the_macro_names_the_file(tmp_path):
    bad = planted(tmp_path, LIB / f"{catalogue.LIBRARY}.lef",
                  lambda t: t.replace(f"MACRO {AND2}\n", "MACRO gone\n"))   # deliberate test bug: a macro lost
    with pytest.raises(ReadError, match=f"^{re.escape(str(bad))}: no MACRO {AND2}"):
        read_with(bad, lef.macro_text, AND2)


# ---------------------------------------------------------------- the kit's LEF and .mag files (tech, arrays)

@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """tech.hd pointed at copies of the kit's hd files in tmp_path; returns the copy's path of a kit
    file, planted by the test. The template is read again, and forgotten after the test."""
    real = tech.hd

    def copy(*parts: str) -> Path:
        path = tmp_path.joinpath(*parts)
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(real(*parts), path)
        return path
    monkeypatch.setattr(tech, "hd", copy)
    tech.template.cache_clear()
    yield copy
    tech.template.cache_clear()


TLEF = ("techlef", "sky130_fd_sc_hd__nom.tlef")
HD_LEF = ("lef", "sky130_fd_sc_hd.lef")


def test_kit_template_control(kit_copy):
    assert tech.template().site_w == tech.u(0.46)


@pytest.mark.parametrize("parts,damage,named", [
    (TLEF, lambda t: "", "no SITE unithd"),                                                     # deliberate: empty file
    (TLEF, lambda t: re.sub(r"(SITE unithd.*?SIZE [\d.]+ BY) [\d.]+", r"\1 ", t, count=1, flags=re.S),
     "SITE unithd / no SIZE"),                                                                  # deliberate: a cut SIZE
    (TLEF, lambda t: re.sub(r"(LAYER mcon.*?ENCLOSURE ABOVE [\d.]+) [\d.]+", r"\1", t, count=1, flags=re.S),
     "LAYER mcon / ENCLOSURE ABOVE: not 2 number(s)"),                                          # deliberate: one lost
    (TLEF, lambda t: re.sub(r"(LAYER li1.*?)WIDTH 0 ", r"\1WIDTH x ", t, count=1, flags=re.S),
     "LAYER li1 / no SPACINGTABLE 'WIDTH 0' spacing"),                                         # deliberate: a word
    (HD_LEF, lambda t: re.sub(r"(MACRO sky130_fd_sc_hd__inv_1\n.*?PIN VPB.*?RECT) [\d.-]+", r"\1 x", t, count=1,
                              flags=re.S), "MACRO sky130_fd_sc_hd__inv_1 / PIN VPB / no RECT"),   # deliberate: a word
])
def test_kit_lef_readers_name_the_file(kit_copy, parts, damage, named):
    path = kit_copy(*parts)
    path.write_text(damage(path.read_text()))
    with pytest.raises(ReadError, match=f"^{re.escape(str(path))}: {re.escape(named)}"):
        tech.template()


@pytest.mark.parametrize("damage,named", [
    (lambda t: t.replace("string FIXED_BBOX", "string FIXED_BOX"), "no 'string FIXED_BBOX' line"),  # deliberate
    (lambda t: re.sub(r"(string FIXED_BBOX \d+ \d+ \d+) \d+", r"\1", t), "FIXED_BBOX is not four"),  # deliberate: cut
])
def test_kit_mag_width_names_the_file(kit_copy, damage, named):
    tech.template()          # read from the whole copies first: the damage is to the .mag alone
    path = kit_copy("mag", "sky130_fd_sc_hd__and2_1.mag")
    path.write_text(damage(path.read_text()))
    with pytest.raises(ReadError, match=f"^{re.escape(str(path))}: (line \\d+: )?{re.escape(named)}"):
        arrays.kit_width("sky130_fd_sc_hd__and2_1")


def test_a_cut_extracted_netlist_names_its_file(tmp_path):
    whole = "* netlist\n.subckt c A B\nX0 A B n1 p1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 A B 0.1f\n.ends\n"
    assert ".ends" in read_with(_written(tmp_path / "whole.spice", whole), magic.canonical_netlist)
    cut = _written(tmp_path / "cut.pex.spice", whole.replace(".ends\n", ""))   # deliberate test bug: .ends lost
    with pytest.raises(ReadError, match=re.escape(str(cut)) + ".*no .ends line"):
        read_with(cut, magic.canonical_netlist)


def _written(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_a_garbled_drc_log_names_the_log(tmp_path):
    whole = _written(tmp_path / "c.drc.log", "Loading\nENTWINE-DRC-COUNT 1\nENTWINE-DRC-WHY Metal1 spacing {0 0 1 1}\n")
    assert magic.read_drc_log(whole, "c").count == 1
    cut = _written(tmp_path / "cut.drc.log", "Loading\nENTWINE-DRC-COUNT\n")   # deliberate test bug: the count cut
    with pytest.raises(magic.ToolError, match=re.escape(str(cut))):
        magic.read_drc_log(cut, "c")


def test_a_netgen_report_without_its_final_result_names_the_report(tmp_path):
    whole = _written(tmp_path / "c.lvs.txt", f"Circuit 1 ...\nFinal result: {lvs.UNIQUE}\n")
    assert lvs.verdict(whole, tmp_path / "none.json").matched
    cut = _written(tmp_path / "cut.lvs.txt", "Circuit 1 ...\n")   # deliberate test bug: the final result line lost
    r = lvs.verdict(cut, tmp_path / "none.json")
    assert not r.matched and str(cut) in r.summary and "no final result" in r.summary, r.summary


# ---------------------------------------------------------------- the timing sweep's chain cases (window_sweep)

def case_copy(tmp_path: Path, damage) -> tuple:
    """(window_chain with its Verilog a damaged copy in tmp_path, the chain's other fields as committed;
    that copy's path)."""
    chain = window_sweep.CHAINS[0]
    copy = planted(tmp_path, chain.verilog, damage)

    class Copy(window_sweep.Chain):
        @property
        def verilog(self) -> Path:
            return copy
    return Copy(chain.top, chain.inputs, chain.periods, chain.about), copy


def test_chain_case_control(tmp_path):
    chain, _ = case_copy(tmp_path, lambda t: t)
    insts = chain.instances()
    assert window_sweep.capture_register(insts).name == "ffy" and window_sweep.clock_nets(insts)


@pytest.mark.parametrize("damage, what", [
    # deliberate test bugs, each on a copy: the capturing register renamed; every SABL cell's CLK pin renamed
    (lambda t: re.sub(r"\bffy\b", "ffz", t), "no capturing register ffy"),
    (lambda t: re.sub(r"(entwine_sabl__\w+\s+\w+\s*\([^;]*?)\.CLK\(", r"\1.CLKX(", t), "no entwine_sabl cell with .CLK"),
], ids=["no ffy", "no SABL CLK"])
def test_chain_case_readers_name_the_verilog(tmp_path, damage, what):
    chain, copy = case_copy(tmp_path, damage)
    with pytest.raises(ReadError, match=f"^{re.escape(str(copy))}: {what}"):
        chain.instances()
