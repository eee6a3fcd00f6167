"""reports/costs.md (issue 34 part 5): every figure it shows equals the files it names, before and
tried (the revisions in its first line, read with git) and now (the committed work tree)."""
from __future__ import annotations

import re

from entwine import catalogue, costs, flow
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
    assert all(sets)
    for c in catalogue.cells():
        if not c.clocked:
            continue
        row = rows[c.name.split("__")[1]]
        for k in costs.FIGURES:
            assert row[k] == costs.chain(*(f[c.name].get(k) for f in sets)), (c.name, k)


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
