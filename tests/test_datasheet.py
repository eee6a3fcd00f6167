"""Datasheets (entwine.views.datasheet): every page carries its cell's equation, pins, area and the
delays the committed Liberty gives; planted faults (a doubled delay table, an inverted truth table)
are caught. No simulation: the pages are read from lib/ and reports/."""
import re
from pathlib import Path

import pytest

import planted_text
from entwine import catalogue, spice
from entwine.views import charbench as cb
from entwine.views import datasheet as ds
from entwine.views import libcheck

CELLS = catalogue.cells()
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def src():
    s = ds.read_sources()
    if s.missing:
        pytest.fail(f"committed sources missing: {s.missing}")
    return s


def cells_md_area(name: str) -> str:
    """The area column of reports/cells.md, read here independently of the module (by header)."""
    lines = [ln for ln in (ROOT / "reports" / "cells.md").read_text().splitlines() if ln.startswith("|")]
    head = [h.strip() for h in lines[0].strip("|").split("|")]
    for ln in lines[2:]:
        row = dict(zip(head, (c.strip() for c in ln.strip("|").split("|"))))
        if row["cell"] == name:
            return row["area um2"]
    raise AssertionError(f"{name} not in reports/cells.md")


def section(page: str, heading: str) -> str:
    """The text under `heading` up to the next heading of the same or a higher level."""
    level = heading.split(" ")[0]
    m = re.search(rf"^{re.escape(heading)}\n(.*?)(?=^#{{1,{len(level)}}} |\Z)", page, re.S | re.M)
    assert m, f"no section {heading!r}"
    return m.group(1)


def liberty_delay(lib_text: str, cell) -> float:
    """The checked arc (CLK -> Q rise, or the static cells' input rise) interpolated straight from
    the Liberty table at the page's operating point."""
    out, related, kind = libcheck.checked_arc(cell)
    idx1, idx2, rows = libcheck.arc_table(lib_text, cell.name, out, related, kind, "cell_rise")
    return cb.bilinear(idx1[:len(rows)], idx2, rows, ds.OP_SLEW_NS, ds.OP_LOAD_PF)


def printed_delay(page: str, cell, corner_key: str) -> float:
    """The same arc as the page prints it in that corner's section."""
    rows = ds.md_tables(section(page, f"### {spice.CORNERS[corner_key].name}"))[0]
    out, related, _ = libcheck.checked_arc(cell)
    if cell.clocked:
        row = next(r for r in rows if r["output"] == f"`{out}`")
        return float(row["CLK->out rise, evaluation (ns)"])
    row = next(r for r in rows if r["arc"] == f"`{related}`->`{out}`" and r["output edge"] == "rise")
    return float(row["delay (ns)"])


def delay_faults(page: str, libs: dict, cell) -> list[str]:
    return [f"{k}: page {printed_delay(page, cell, k)}, Liberty {ds.ns(liberty_delay(libs[k], cell))}"
            for k in ds.CORNERS if ds.ns(printed_delay(page, cell, k)) != ds.ns(liberty_delay(libs[k], cell))]


def truth_table_of(page: str):
    rows = ds.md_tables(section(page, "## Truth table"))[0]
    head = list(rows[0])
    return head, [[r[h] for h in head] for r in rows]


@pytest.mark.parametrize("cell", CELLS, ids=[c.name for c in CELLS])
def test_page(cell, src, tmp_path):
    path = tmp_path / f"{cell.name}.md"
    path.write_text(ds.page_text(cell, src))
    page = path.read_text()
    assert cell.function.expression in section(page, "## Function")
    pins = section(page, "## Pins")
    for p in cell.pins:
        assert f"| `{p}` |" in pins, p
    assert f"| {cells_md_area(cell.name)} |" in section(page, "## Size")
    assert not delay_faults(page, src.libs, cell)
    head, rows = truth_table_of(page)
    assert not ds.truth_mismatches(cell, head, rows)
    assert len(rows) >= len(cell.truth_table())


def test_doubled_liberty_table_is_caught(src):
    cell = catalogue.cell("and2_1")
    out, related, kind = libcheck.checked_arc(cell)
    planted = dict(src.libs, tt=planted_text.scaled_arc_table(src.libs["tt"], cell.name, out, related, kind, "cell_rise",
                                                               2.0))
    bad = ds.page_text(cell, ds.Sources(planted, src.cells_md, src.spread_md, src.macros))
    good = ds.page_text(cell, src)
    assert printed_delay(bad, cell, "tt") != printed_delay(good, cell, "tt")
    assert [f for f in delay_faults(bad, src.libs, cell) if f.startswith("tt:")]
    assert not delay_faults(good, src.libs, cell)


@pytest.mark.parametrize("name", ["and2_1", "mux2_1", "entry_1", "exit_1", "clkbuf_4"])
def test_inverted_truth_table_is_caught(name, src):
    cell = catalogue.cell(name)
    bad = planted_text.inverted_truth_table(ds.page_text(cell, src), cell)
    head, rows = truth_table_of(bad)
    assert ds.truth_mismatches(cell, head, rows)
    head, rows = truth_table_of(ds.page_text(cell, src))
    assert not ds.truth_mismatches(cell, head, rows)


def test_operating_point_outside_a_table_is_refused():
    tab = ([0.01, 0.5], [0.001, 0.002], [[1.0, 2.0], [3.0, 4.0]])
    assert ds.at_point(tab, 0.01, 0.001) == 1.0
    with pytest.raises(ValueError):
        ds.at_point(tab, 0.1, 0.005)


def test_missing_report_row_is_said(src):
    cell = catalogue.cell("exit_1")
    page = ds.page_text(cell, src)
    assert "No row for entwine_sabl__exit_1 in reports/spread.md" in page
    empty = ds.Sources(src.libs, "", "", src.macros)
    assert "No row for entwine_sabl__exit_1 in reports/cells.md" in ds.page_text(cell, empty)


def test_main_writes_every_page_and_the_index(src, tmp_path, capsys):
    assert ds.main(tmp_path, tmp_path / "big", src, pictures=False) == 0
    assert sorted(p.name for p in tmp_path.glob("*.md")) == sorted([f"{c.name}.md" for c in CELLS] + ["README.md"])
    index = ds.md_tables((tmp_path / "README.md").read_text())[0]
    assert [r["cell"] for r in index] == [f"[{c.name}]({c.name}.md)" for c in CELLS]
    assert len(capsys.readouterr().out.strip().splitlines()) == len(CELLS)


def test_picture_is_small_and_deterministic(library, tmp_path):
    cell = catalogue.cell("xor3_4")      # the widest cell
    gds = ds.GDS_DIR / f"{cell.name}.gds"
    assert gds.exists(), f"{gds} missing after the session build"
    first, second = ds.render_png(gds, cell), ds.render_png(gds, cell)
    assert first == second
    assert first.startswith(b"\x89PNG")
    assert len(first) <= ds.MAX_PNG_BYTES
    link, note, path = ds.write_picture(cell, ds.GDS_DIR, tmp_path, tmp_path / "big")
    assert path == tmp_path / f"{cell.name}.png" and link == f"{cell.name}.png"


def without_layout(page: str) -> str:
    """The page without its picture section (the picture is rendered only where build/gds exists)."""
    return re.sub(r"^## Layout\n.*?(?=^## )", "", page, flags=re.S | re.M)


@pytest.mark.parametrize("cell", CELLS, ids=[c.name for c in CELLS])
def test_committed_page_equals_regenerated(cell, src):
    """docs/datasheets/<cell>.md is today's: regenerate with `python -m entwine datasheets` and commit."""
    committed = ds.OUT_DIR / f"{cell.name}.md"
    assert committed.exists(), f"{committed} is not written"
    assert without_layout(committed.read_text()) == without_layout(ds.page_text(cell, src))
