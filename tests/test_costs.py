"""reports/costs.md (the issue "Cells right whenever their inputs arrive", part "Costs, per cell, before and
after"): every figure it shows equals the files it names, before and
tried (the revisions in its first line, read with git) and now (the committed work tree)."""
from __future__ import annotations

import re

import pytest

from entwine import arrays, catalogue, costs, flow, targets, tech
from entwine.checks import spread
from entwine.views import liberty
from entwine.views.datasheet import tables_with


def committed() -> tuple[tuple[str, str], dict]:
    text = (flow.ROOT / costs.REPORT).read_text()
    revs = re.search(r"python -m entwine\.costs (\w+) (\w+)", text).groups()
    return revs, {r["cell"]: r for t in tables_with(text, costs.COLUMNS) for r in t}


def test_every_clocked_cell_has_a_row():
    _, rows = committed()
    assert sorted(rows) == sorted(c.name.split("__")[1] for c in catalogue.cells() if c.clocked)


def test_figures_equal_the_files_before_tried_and_now():
    revs, rows = committed()
    sets = [costs.figures(revs[0]), costs.figures(revs[1]), costs.figures(None)]
    for rev, f in zip((*revs, None), sets):
        owed = owed_figures(rev)
        assert owed, rev
        for name, keys in owed.items():
            assert keys <= set(f[name]), (rev, name, sorted(keys - set(f[name])))
    for c in catalogue.cells():
        if not c.clocked:
            continue
        row = rows[c.name.split("__")[1]]
        for k in costs.FIGURES:
            assert row[k] == costs.chain(*(f[c.name].get(k) for f in sets)), (c.name, k)


def owed_figures(rev: str | None) -> dict[str, set[str]]:
    """{clocked cell: the figures the files of `rev` must give it} (a '-' anywhere else is a reading
    that lost a figure, and the equality above would hold it as committed): every figure, less spread
    and NSD where the spread check measures nothing (entry); at a compared revision, only for the cells
    its reports/cells.md names (a cell added since is '-' there), in the work tree for every one."""
    measured = {c.name for c in spread.sabl_cells()}
    named = {r[flow.CELL_COLUMN] for t in tables_with(costs.read_at(rev, "reports/cells.md"), flow.COLUMNS)
             for r in t}
    return {c.name: set(costs.FIGURES) - (set() if c.name in measured else {"spread", "NSD"})
            for c in catalogue.cells() if c.clocked and (rev is None or c.name in named)}


def test_the_compared_revisions_differ_from_the_work_tree():
    revs, _ = committed()
    now = costs.read_at(None, "reports/cells.md")
    assert all(costs.read_at(r, "reports/cells.md") not in ("", now) for r in revs)


def spread_table(rows) -> str:
    """A reports/spread.md table in the writer's columns: rows of (cell, style, spread %, NSD %)."""
    from entwine.checks import spread
    lines = ["| " + " | ".join(spread.COLUMNS) + " |", "|" + "---|" * len(spread.COLUMNS)]
    for cell, style, s, n in rows:
        r = {c: "-" for c in spread.COLUMNS}
        r.update({spread.CELL_COLUMN: cell, spread.STYLE_COLUMN: style, spread.SPREAD_COLUMN: s,
                  spread.NSD_COLUMN: n})
        lines.append("| " + " | ".join(r[c] for c in spread.COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def test_spread_and_nsd_are_the_worse_style_in_either_order(tmp_path):
    """The report's spread and NSD are the larger of the two arrival styles, whichever row comes
    first, and each is taken on its own (the larger spread and the larger NSD may be different rows)."""
    name = "entwine_sabl__and2_1"
    (tmp_path / "reports").mkdir()
    for rows in ([(name, "setup", "3.100%", "0.700%"), (name, "eval", "2.200%", "0.900%")],
                 [(name, "eval", "2.200%", "0.900%"), (name, "setup", "3.100%", "0.700%")]):
        (tmp_path / "reports" / "spread.md").write_text(spread_table(rows))
        got = costs.figures(None, tmp_path)[name]
        assert (got["spread"], got["NSD"]) == ("3.100%", "0.900%")


# ------------------------------------------------------------------ a row follows its files, in a folder laid out like the repo

AND2, OR2 = catalogue.cell("and2_1"), catalogue.cell("or2_1")   # the cell whose files change, a bystander
BASE = {"sites": 43, "tt": 0.263, "ss": 0.612, "energy": 0.1018, "spread": 0.814, "NSD": 0.218}
AREA, DEVICES = "53.8016", "23"
Q_B = (0.1, 0.03, 0.02)   # Q_b's CLK rise (ns), rise and fall power (pJ): below every Q figure used here
COLUMN = {"sites": "sites", "tt": "CLK->Q tt (ns)", "ss": "CLK->Q ss (ns)", "energy": "energy/cycle tt (pJ)",
          "spread": "spread", "NSD": "NSD"}
SHOWN = {"sites": "43", "area um2": AREA, "devices": DEVICES, "CLK->Q tt (ns)": "0.263",
         "CLK->Q ss (ns)": "0.612", "energy/cycle tt (pJ)": "0.1018", "spread": "0.814%", "NSD": "0.218%"}
PATHS = {"cells": "reports/cells.md", "tt": f"lib/{liberty.lib_file('tt')}", "ss": f"lib/{liberty.lib_file('ss')}",
         "spread": "reports/spread.md"}
FILE_COLUMNS = {"cells": ("sites", "area um2", "devices"), "tt": ("CLK->Q tt (ns)", "energy/cycle tt (pJ)"),
                "ss": ("CLK->Q ss (ns)",), "spread": ("spread", "NSD")}


def flat(name: str, v) -> str:
    """A 2x2 Liberty table holding `v` everywhere around the operating point (0.1 ns, 5 fF)."""
    return f'{name} ("t") {{ index_1("0.01, 1.5"); index_2("0.0005, 0.1"); values("{v}, {v}", "{v}, {v}"); }}'


def lib_cell(name: str, outs: dict) -> str:
    """One cell's Liberty group: per output (CLK->out rise ns, CLK rise_power pJ, CLK fall_power pJ)."""
    pins = "".join(f'pin ("{o}") {{ direction : "output"; internal_power () {{ related_pin : "CLK"; '
                   f'{flat("rise_power", er)} {flat("fall_power", ef)} }} timing () {{ related_pin : "CLK"; '
                   f'timing_type : "rising_edge"; {flat("cell_rise", d)} }} }}\n' for o, (d, er, ef) in outs.items())
    return f'cell ("{name}") {{ pin ("CLK") {{ direction : "input"; }}\n{pins}}}\n'


def library(*cells: str) -> str:
    return 'library ("x") {\n' + "".join(cells) + "}\n"


def files(states: dict) -> dict[str, str]:
    """reports/cells.md, the tt and ss Liberty and reports/spread.md giving each cell the figures of
    `states` (cell -> BASE's keys; a string is written as it is: an unreadable figure)."""
    rows = ["| " + " | ".join(flow.COLUMNS) + " |", "|" + "---|" * len(flow.COLUMNS)]
    for name, f in states.items():
        r = {c: "-" for c in flow.COLUMNS}
        r.update({flow.CELL_COLUMN: name, "sites": str(f["sites"]), "area um2": AREA, "devices": DEVICES})
        rows.append("| " + " | ".join(r[c] for c in flow.COLUMNS) + " |")
    libs = {k: library(*(lib_cell(name, {"Q": (f[k], *halves(f["energy"] if k == "tt" else BASE["energy"])),
                                         "Q_b": Q_B}) for name, f in states.items())) for k in ("tt", "ss")}
    styles = [(name, style, s, n) for name, f in states.items()
              for style, s, n in zip(("setup", "eval"), in_styles(f["spread"]), in_styles(f["NSD"]))]
    return {"cells": "\n".join(rows) + "\n", **libs, "spread": spread_table(styles)}


def halves(energy):
    """Rise and fall power summing to `energy` (a string: unreadable in the rise table)."""
    return (energy, 0.0) if isinstance(energy, str) else (energy * 0.75, energy * 0.25)


def in_styles(v) -> tuple[str, str]:
    """A spread figure as the setup and eval rows give it: setup the worse (a string: unreadable in
    setup, eval still readable)."""
    return (v, "0.100%") if isinstance(v, str) else (f"{v:.3f}%", f"{v / 2:.3f}%")


def lay_out(root, changes: dict | None = None, left_out: str = ""):
    """`root` laid out like the repository: its files give and2_1 BASE with `changes` and or2_1 BASE;
    the file `left_out` ('cells', 'tt', 'ss', 'spread') has no and2_1. The energy is a tt figure: the
    ss Liberty keeps BASE's."""
    texts = files({AND2.name: {**BASE, **(changes or {})}, OR2.name: BASE})
    if left_out:
        texts[left_out] = files({OR2.name: BASE})[left_out]
    for key, path in PATHS.items():
        (root / path).parent.mkdir(exist_ok=True)
        (root / path).write_text(texts[key])
    return root


def rows(before: dict, tried: dict, now: dict) -> dict[str, dict[str, str]]:
    """reports/costs.md's figures (short cell name -> column -> text) for these three sets."""
    text = costs.report(("before", "tried"), before, tried, now, "now")
    return {r["cell"]: {k: r[k] for k in costs.FIGURES} for t in tables_with(text, costs.COLUMNS) for r in t}


def steady(shown: dict) -> dict[str, str]:
    return {k: costs.chain(v, v, v) for k, v in shown.items()}


CHANGES = [(k, v, text) for k, up, down in
           (("sites", (45, "45"), (41, "41")), ("tt", (0.3, "0.300"), (0.2, "0.200")),
            ("ss", (0.7, "0.700"), (0.5, "0.500")), ("energy", (0.125, "0.1250"), (0.08, "0.0800")),
            ("spread", (1.5, "1.500%"), (0.5, "0.500%")), ("NSD", (0.3, "0.300%"), (0.1, "0.100%")))
           for v, text in (up, down)]


@pytest.mark.parametrize("figure,value,text", CHANGES, ids=[f"{k}-{t}" for k, _, t in CHANGES])
def test_a_cells_row_follows_its_files_up_and_down(tmp_path, figure, value, text):
    """One figure of and2_1's files raised or lowered (tried and now): its row shows the old value,
    then the new one, in that column alone, and or2_1's row does not move."""
    before = costs.figures(None, lay_out(tmp_path))
    after = costs.figures(None, lay_out(tmp_path, {figure: value}))
    got = rows(before, after, after)
    assert got["or2_1"] == steady(SHOWN)
    assert got["and2_1"] == {**steady(SHOWN), COLUMN[figure]: costs.chain(SHOWN[COLUMN[figure]], text, text)}


LOST = [  # (what is wrong with and2_1's files, how it is laid out, the columns that show '-')
    ("no cells.md row", {}, "cells", FILE_COLUMNS["cells"]),
    ("sites not a number", {"sites": "n/a"}, "", ("sites",)),
    ("not in the tt Liberty", {}, "tt", FILE_COLUMNS["tt"]),
    ("tt CLK->Q unreadable", {"tt": "n/a"}, "", FILE_COLUMNS["tt"]),
    ("tt power unreadable", {"energy": "n/a"}, "", FILE_COLUMNS["tt"]),
    ("not in the ss Liberty", {}, "ss", FILE_COLUMNS["ss"]),
    ("ss CLK->Q unreadable", {"ss": "n/a"}, "", FILE_COLUMNS["ss"]),
    ("no spread.md row", {}, "spread", FILE_COLUMNS["spread"]),
    ("spread not a percentage", {"spread": "n/a"}, "", ("spread",)),
    ("NSD not a percentage", {"NSD": "n/a"}, "", ("NSD",)),
]


@pytest.mark.parametrize("changes,left_out,dashes", [c[1:] for c in LOST], ids=[c[0] for c in LOST])
def test_a_missing_or_unreadable_figure_is_a_dash_for_that_cell_only(tmp_path, changes, left_out, dashes):
    """A figure and2_1's files lack or that does not read: '-' in its column(s) of and2_1's row (a
    Liberty reading that fails loses CLK->Q and, at tt, the energy: one reading gives both); every
    other figure, and or2_1's row, as the files give them."""
    got = rows(*[costs.figures(None, lay_out(tmp_path, changes, left_out))] * 3)
    assert got["or2_1"] == steady(SHOWN)
    assert got["and2_1"] == steady({**SHOWN, **{k: None for k in dashes}})


@pytest.mark.parametrize("key", list(FILE_COLUMNS))
def test_a_missing_file_is_a_dash_in_its_columns_alone(tmp_path, key):
    """A revision without one of the files: '-' in that file's columns of every row, the rest read."""
    (lay_out(tmp_path) / PATHS[key]).unlink()
    got = rows(*[costs.figures(None, tmp_path)] * 3)
    want = steady({**SHOWN, **{k: None for k in FILE_COLUMNS[key]}})
    assert got["and2_1"] == want and got["or2_1"] == want


# ------------------------------------------------------------------ our_figures: the slower and the hungrier output

@pytest.mark.parametrize("q_slower", [True, False], ids=["Q slower", "Q_b slower"])
@pytest.mark.parametrize("q_hungrier", [True, False], ids=["Q more energy", "Q_b more energy"])
def test_our_figures_are_the_slower_and_the_hungrier_output(q_slower, q_hungrier):
    """CLK->Q is the slower of Q and Q_b and the energy the larger rise plus fall power of the two,
    each on its own (the hungrier output need not be the slower): the not-met list and the costs
    report must not flatter a cell with its better rail."""
    slow, fast, big, small = 0.3, 0.2, (0.010, 0.004), (0.005, 0.003)   # 0.014 and 0.008 pJ
    q = (slow if q_slower else fast, *(big if q_hungrier else small))
    q_b = (fast if q_slower else slow, *(small if q_hungrier else big))
    delay, energy = targets.our_figures(library(lib_cell(AND2.name, {"Q": q, "Q_b": q_b})), AND2)
    assert (delay, energy) == (pytest.approx(0.3), pytest.approx(0.014))


def test_dense_report_equals_the_files_before_and_now():
    """reports/dense_costs.md (the issue "Dense cells with room to route"): regenerated from the revision it
    names and the work tree, it
    is the committed text; every cell the dense generator draws has a row with no figure missing, and
    its `x hd peer` is the sites over the peer's sites (the same row height)."""
    text = (flow.ROOT / costs.DENSE_REPORT).read_text()
    rev = re.search(r"python -m entwine\.costs --dense (\w+)", text).group(1)
    after_rev = re.search(r"on top of commit (\w+)", text).group(1)
    assert text == costs.dense_report(rev, costs.figures(rev), costs.figures(None), after_rev)
    rows = {r["cell"]: r for t in tables_with(text, costs.DENSE_COLUMNS) for r in t}
    dense = [c for c in catalogue.cells() if c.placer == "dense"]
    assert sorted(rows) == sorted(c.name.split("__")[1] for c in dense)   # none while catalogue.DENSE is empty
    for c in dense:
        row = rows[c.name.split("__")[1]]
        for k in costs.DENSE_FIGURES:
            assert "-" not in row[k].split(" -> "), (c.name, k, row[k])
        sites = [int(v) for v in row["sites"].split(" -> ")]
        peer = arrays.kit_width(c.hd_peer) // tech.template().site_w
        assert row["x hd peer"] == " -> ".join(f"{s / peer:.2f}" for s in sites), row
