"""reports/costs.md (issue 34 part 5): every figure it shows equals the files it names, before (the
revision in its first line, read with git) and after (the committed work tree)."""
from __future__ import annotations

import re

from entwine import catalogue, costs, flow
from entwine.views.datasheet import tables_with


def committed() -> tuple[str, dict]:
    text = (flow.ROOT / costs.REPORT).read_text()
    rev = re.search(r"python -m entwine\.costs (\w+)", text).group(1)
    return rev, {r["cell"]: r for t in tables_with(text, costs.COLUMNS) for r in t}


def test_every_clocked_cell_has_a_row():
    _, rows = committed()
    assert sorted(rows) == sorted(c.name.split("__")[1] for c in catalogue.cells() if c.clocked)


def test_figures_equal_the_files_before_and_after():
    rev, rows = committed()
    before, after = costs.figures(rev), costs.figures(None)
    assert before and after
    for c in catalogue.cells():
        if not c.clocked:
            continue
        row = rows[c.name.split("__")[1]]
        for k in costs.FIGURES:
            assert row[k] == costs.pair(before[c.name].get(k), after[c.name].get(k)), (c.name, k)


def test_the_before_revision_is_not_the_work_tree():
    rev, _ = committed()
    assert costs.read_at(rev, "reports/cells.md") != costs.read_at(None, "reports/cells.md")
