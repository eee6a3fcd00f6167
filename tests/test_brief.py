"""The brief as rows (the issue "The not-met list tells the whole truth"): every part the customer asked for
names its evidence; the parts built
today have all of it (a named test that disappears fails here), the parts not built are rows of the
not-met list; planted evidence of each kind is read right on both sides; reports/cells.md, which the
cell evidence reads, equals this run's build."""
from __future__ import annotations

import re

import pytest

from entwine import brief, catalogue, flow, targets
from entwine.brief import Part
from entwine.checks import spread

ROOT = flow.ROOT

# The parts not built today: each is a row. Building one removes it here, in the same change.
NOT_BUILT = {
    "SABL register",
    "shielded or paired routing of the differential nets (the block's pair-balance check)",
    "fluctuating-power (FPL) flip-flop",
    "cascade-voltage (CVL) header: n parallel nfets under random control",
    "CVL n-input OR gate and pfet bypass (no drop with every control low)",
    "compensatory unit (draws on invariant data transitions only)",
    "lowered supply entering on met2 or above, never on the shared rails",
    "reduced-swing cells reach their stated swing",
    "every cell right for any input arrival order and time in the evaluation window, every corner",
    "planted fault: DPDN link removed fails the spread check on xor2_1 (every DPDN node precharged)",
    "timing views without the known lies (entry hold, precharge width, CLK slew, pin capacitance)",
    "every gate has planted cases just past its limit on each side and kind; one run folder per worker",
    "every Liberty entry type checked by an independent simulation",
    "every reported figure (README, datasheets) checked by an independent simulation",
    "one sign-off spec (corners with RC corners, derates, clock, limits) held by a test",
    "an OpenROAD-flow-scripts design that keeps our clock and signs off with no hand edits",
    "dense cells: and2_1 drawn by the contacted-pitch placer and the li1/met1 router "
    "(entwine/layout/dense_*.py), every check of the library passed, its views regenerated",
    "dense cells: xor2_1 and mux2_1 drawn by the contacted-pitch placer and the li1/met1 router, every check "
    "of the library passed (none of their dense layouts measured passes all: reports/dense.md)",
    "room in the cell: and2_1 drawn by the solver generator (entwine/layout/sat_*.py) in 24 sites or fewer, "
    "met1 between the rails at most 14.1 % of its area, no met2, li1 pins, Q/Q_b and SQ/SQB within 1.05 by "
    "construction, every check of the library passed, its views regenerated and the test block routed with it "
    "(reports/solver.md: no placement of and2_1 the solver tried routes)",
    "room in the cell: routing proofs of xor2_1 and mux2_1 by the solver generator at each width tried",
    "the doubled maj3_1 (every DPDN node precharged, every DPDN switch and foot finger doubled) drawn by the "
    "dense generator: both DRCs clean alone and in an array, LVS-matched, balanced; its ss logic and late "
    "arrival measured",
}
BUILT = [p for p in brief.PARTS if p.name not in NOT_BUILT]


def test_not_built_names_parts_of_the_brief():
    assert NOT_BUILT <= {p.name for p in brief.PARTS}


def test_parts_are_unique_and_name_their_evidence():
    names = [p.name for p in brief.PARTS]
    assert len(names) == len(set(names))
    for p in brief.PARTS:
        assert p.tests or p.cells, p.name
        for t in p.tests:
            assert re.fullmatch(r"tests/test_\w+\.py::test_\w+", t), t


def test_the_spec_functions_are_parts():
    """Each function of step 4 of "What I need, in build order" (The customer's requirements) at the three
    drives, entry, exit and the clock buffer."""
    cells = {c for p in brief.PARTS for c in p.cells}
    for fn in ("buf", "and2", "and3", "or2", "or3", "xor2", "xor3", "mux2", "ao21", "oa21", "maj3"):
        assert {f"entwine_sabl__{fn}_{d}" for d in (1, 2, 4)} <= cells, fn
    assert {"entwine_sabl__entry_*", "entwine_sabl__exit_*", "entwine_sabl__clkbuf_*"} <= cells


@pytest.mark.parametrize("part", BUILT, ids=lambda p: p.name[:60])
def test_a_built_part_has_all_its_evidence(part):
    """Every named test exists and every named cell is in the catalogue, passing (fails when a test
    is renamed or removed, or a cell drops out)."""
    assert brief.missing_evidence([part]) == {}


def test_the_unbuilt_parts_are_rows_of_the_not_met_list():
    rows = {r.where: r for r in targets.brief_rows()}
    assert set(rows) == NOT_BUILT
    assert all(r.figure == targets.BRIEF and r.measured.startswith("not built: ") for r in rows.values())
    for key in ("SABL register", "paired routing", "FPL) flip-flop", "CVL) header", "compensatory unit",
                "met2 or above", "reduced-swing"):
        assert any(key in w for w in rows), key


# ------------------------------------------------------------------ planted evidence, each kind

def planted_repo(tmp_path, tests: str = "def test_there():\n    pass\n", cells_md: str | None = None,
                 spread_md: str | None = None):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text(tests)
    (tmp_path / "reports").mkdir()
    for name, text in (("cells.md", cells_md), ("spread.md", spread_md)):
        if text is not None:
            (tmp_path / "reports" / name).write_text(text)
    return tmp_path


def test_a_named_test_that_exists_is_evidence_and_a_missing_one_is_a_row(tmp_path):
    root = planted_repo(tmp_path, "def test_there():\n    pass\n\nclass TestNot:\n    def test_inner(self):\n        pass\n")
    there = Part("planted", "here", ("tests/test_x.py::test_there",))
    assert brief.missing_evidence([there], root, names=[]) == {}
    for gone in ("tests/test_x.py::test_gone", "tests/test_y.py::test_there", "tests/test_x.py::test_inner",
                 "tests/test_x.py::"):
        got = brief.missing_evidence([Part("planted", "here", (gone,))], root, names=[])
        assert got == {"planted": [f"no test {gone}"]}, gone


def test_a_test_file_that_does_not_parse_is_no_evidence(tmp_path):
    root = planted_repo(tmp_path, "def test_there(:\n")
    assert brief.missing_evidence([Part("p", "here", ("tests/test_x.py::test_there",))], root, names=[])


def test_a_part_with_no_evidence_is_a_row(tmp_path):
    assert brief.missing_evidence([Part("p", "here")], planted_repo(tmp_path), names=[]) == {"p": ["no evidence named"]}


def cells_table(rows: dict[str, list[str]]) -> str:
    """A planted reports/cells.md in the writer's columns: cell -> the values after the cell name."""
    head = "| " + " | ".join(flow.COLUMNS) + " |\n|" + "---|" * len(flow.COLUMNS) + "\n"
    return head + "".join(f"| {name} | " + " | ".join(v) + " |\n" for name, v in rows.items())


PASSING = ["35", "43.792", "7.0 (and2_1)", "19", "0", "0", "match", "pass", "pass", "1.050, 1.076"]
SPREAD = ("| " + " | ".join(spread.COLUMNS) + " |\n|" + "---|" * len(spread.COLUMNS) + "\n| entwine_sabl__dff_1 | "
          + " | ".join(["1"] * (len(spread.COLUMNS) - 1)) + " |\n")
REGISTER = Part("register", "next release", (), ("entwine_sabl__dff_*",), spread=True)


def register_lacks(tmp_path, names, cells_md, spread_md=SPREAD) -> list[str]:
    root = planted_repo(tmp_path, cells_md=cells_md, spread_md=spread_md)
    return brief.missing_evidence([REGISTER], root, names=names).get("register", [])


def test_a_planted_register_passing_every_check_is_built(tmp_path):
    assert register_lacks(tmp_path, ["entwine_sabl__dff_1"], cells_table({"entwine_sabl__dff_1": PASSING})) == []


def test_no_register_in_the_catalogue_is_a_row(tmp_path):
    assert register_lacks(tmp_path, ["entwine_sabl__and2_1"], cells_table({})) == ["no entwine_sabl__dff_* in the catalogue"]


@pytest.mark.parametrize("column", list(flow.PASSING) + [flow.BALANCE_COLUMN])
def test_a_register_failing_a_check_is_a_row(tmp_path, column):
    values = dict(zip(flow.COLUMNS[1:], PASSING))
    values[column] = "FAIL 2"
    lacks = register_lacks(tmp_path, ["entwine_sabl__dff_1"], cells_table({"entwine_sabl__dff_1": list(values.values())}))
    assert len(lacks) == 1 and "fails" in lacks[0], lacks


@pytest.mark.parametrize("column", flow.COLUMNS)
def test_a_renamed_cells_column_is_a_row(tmp_path, column):
    text = cells_table({"entwine_sabl__dff_1": PASSING}).replace(f"| {column} |", f"| {column} (renamed) |")
    lacks = register_lacks(tmp_path, ["entwine_sabl__dff_1"], text)
    assert len(lacks) == 1 and "no table with the columns" in lacks[0], lacks


def test_a_missing_cells_report_row_or_spread_row_is_a_row(tmp_path):
    (tmp_path / "a").mkdir(), (tmp_path / "b").mkdir(), (tmp_path / "c").mkdir()
    assert register_lacks(tmp_path / "a", ["entwine_sabl__dff_1"], None) == ["entwine_sabl__dff_1: reports/cells.md missing"]
    assert register_lacks(tmp_path / "b", ["entwine_sabl__dff_1"], cells_table({"entwine_sabl__and2_1": PASSING})) == [
        "entwine_sabl__dff_1: no row in reports/cells.md"]
    assert register_lacks(tmp_path / "c", ["entwine_sabl__dff_1"], cells_table({"entwine_sabl__dff_1": PASSING}),
                          SPREAD.replace("dff_1", "dff_2")) == ["entwine_sabl__dff_1: no row in reports/spread.md"]


# ------------------------------------------------------------------ the report the evidence reads

def test_committed_cells_report_equals_this_build(library):
    """reports/cells.md, which `make` writes and the brief's cell evidence reads, is this run's."""
    _, results = library
    table = flow.summary([results[c.name] for c in catalogue.cells()])
    assert (ROOT / "reports" / "cells.md").read_text().endswith("\n\n" + table)


# ------------------------------------------------------------------ documents cited by title, never by file or number

# How a document must not be cited: an issue by its number (with or without "#"), the
# customer's requirements by their file name, a reference paper by its file under ../shared/refs/, a note or
# toolchain record under ../shared/ by its path or file name. Each is cited by its title and section instead.
# (Written so that no pattern matches its own text here.)
BY_FILE_OR_NUMBER = {
    "an issue by number": re.compile(r"\bissues? #?\d+|(?<![\w&#])#\d{1,4}\b(?![0-9a-fA-F])", re.I),
    "the customer's requirements by file name": re.compile(r"\bSPEC\.md\b"),
    "a paper by file name": re.compile(r"\brefs/[\w.-]+|\b(tiri-verbauwhede-sabl-des-dpa|geng-fluctuating-power-logic)"
                                       r"\.txt\b|\bINDEX\.md\b"),
    "a note or toolchain record by file name": re.compile(
        r"\bshared/(notes|toolchain)/|\b(RECIPES|PNR|STA|LVS)\.md\b|\b(late-arrival|liberty-tables)\.md\b"),
}
SCANNED = ("entwine", "reports", "docs", "tests", "README.md", "Makefile", ".ci")
# Reports a tool writes, whose generator already cites by title but which are not regenerated yet: the number
# of hits each still holds (exact, so the entry goes once the report is regenerated).
NOT_YET_REGENERATED: dict[str, int] = {}


def citation_hits(root=ROOT) -> dict[str, list[str]]:
    """file -> ["line: what it cites by file or number"], over every text file SCANNED."""
    out: dict[str, list[str]] = {}
    for top in SCANNED:
        path = root / top
        files = [path] if path.is_file() else sorted(p for p in path.rglob("*") if p.is_file()) if path.is_dir() else []
        for f in files:
            if "__pycache__" in f.parts:
                continue
            try:
                text = f.read_text()
            except (UnicodeDecodeError, OSError):
                continue                                  # binary (figures)
            for n, line in enumerate(text.splitlines(), 1):
                for kind, pat in BY_FILE_OR_NUMBER.items():
                    for m in pat.finditer(line):
                        out.setdefault(str(f.relative_to(root)), []).append(f"{n}: {kind}: {m.group(0)!r}")
    return out


def test_documents_are_cited_by_title_not_by_file_or_number():
    hits = citation_hits()
    stale = {f: len(hits.pop(f, [])) for f in NOT_YET_REGENERATED}
    assert hits == {}, "cite these by title and section: " + "; ".join(f"{f}:{h}" for f, hs in hits.items() for h in hs)
    assert stale == NOT_YET_REGENERATED, f"regenerated? update NOT_YET_REGENERATED to the hits left: {stale}"


@pytest.mark.parametrize("text, kind", [
    ("as issue " + "43 asks", "an issue by number"), ("(issues " + "15 and 34)", "an issue by number"),
    ("Issue " + "7: a block", "an issue by number"), ("see #" + "43", "an issue by number"),
    ("../shared/SPEC" + ".md build 3", "the customer's requirements by file name"),
    ("refs/" + "tiri-verbauwhede-sabl-des-dpa" + ".txt", "a paper by file name"),
    ("geng-fluctuating-power-logic" + ".txt", "a paper by file name"),
    ("shared/" + "toolchain/ lists it", "a note or toolchain record by file name"),
    ("RECIPES" + ".md section 1", "a note or toolchain record by file name"),
    ("the shared notes late-arrival" + ".md", "a note or toolchain record by file name"),
])
def test_a_citation_by_file_or_number_is_caught(tmp_path, text, kind):
    (tmp_path / "entwine").mkdir()
    (tmp_path / "entwine" / "x.py").write_text(f"# {text}\n")
    hits = citation_hits(tmp_path)["entwine/x.py"]
    assert any(f": {kind}: " in h for h in hits), hits


@pytest.mark.parametrize("text", [
    'the issue "Dense cells with room to route"', "The customer's requirements, \"Phase 2\"", "color #000000",
    "&#8594;", 'the toolchain record "OpenSTA 3.1.0 and dynamic (precharge/evaluate) cells: what was probed here"',
    "waves.txt", "requirements.txt", "tis" + "sue 3",
])
def test_a_citation_by_title_passes(tmp_path, text):
    (tmp_path / "entwine").mkdir()
    (tmp_path / "entwine" / "x.py").write_text(f"# {text}\n")
    assert citation_hits(tmp_path) == {}
