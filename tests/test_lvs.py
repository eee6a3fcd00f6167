"""LVS (entwine.checks.lvs) shown damaged copies of every cell's extraction, a fixed list on every cell:
one device's W and its L (a device with no parallel twin; clkbuf_8 has none, so
a whole parallel group) just past netgen's 1 % tolerance on each side (x 1.011, x 0.989) must fail and
just inside (x 1.009, x 0.991) must pass; two ports swapped in the .subckt line (a dual-rail pair, an
input against an output) must fail, in LVS itself (by position). The committed SPICE view's port order
is compared with the layout's the same way, and the judge fails a missing, empty or cut report; a netgen
that ends by a signal or a status other than 0 raises ToolError.
The damage functions are in tests/planted.py."""
from __future__ import annotations

import os

import pytest

from entwine import catalogue, flow, spice
from entwine.checks import lvs
from entwine.magic import ToolError

import planted

CELLS = [c.name for c in catalogue.cells()]
PAST = (1.011, 0.989)      # netgen's setup: tolerance {w 0.01} {l 0.01}
INSIDE = (1.009, 0.991)
SPICE_VIEW = flow.ROOT / "lib" / "entwine_sabl.spice"


def swaps(cell: catalogue.Cell) -> dict[str, tuple[str, str]]:
    """A dual-rail pair (the supplies where the cell has none) and an input against an output."""
    pairs = [(p, f"{p}_b") for p in cell.pins if f"{p}_b" in cell.pins]
    return {"dual-rail pair": pairs[0] if pairs else ("VPWR", "VGND"),
            "input against output": (cell.data_pins[0], cell.outputs[0])}


def _netlists(root, name):
    dirs = flow.Dirs(root)
    return dirs.spice / f"{name}.lvs.spice", dirs.schematic / f"{name}.spice"


def _lvs_copy(tmp_path, text, sch, name):
    f = tmp_path / "damaged.spice"
    f.write_text(text)
    return lvs.run_lvs(f, sch, name, tmp_path)


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("factor", PAST + INSIDE)
def test_lvs_fails_a_device_just_past_tolerance_and_passes_just_inside(library, tmp_path, name, param, factor):
    root, _ = library
    lay, sch = _netlists(root, name)
    text = lay.read_text()
    device = planted.parallel_group(text)
    r = _lvs_copy(tmp_path, planted.scaled(text, device, param, factor), sch, name)
    if factor in PAST:
        # netgen names the damage as a property error, or (cells whose pins it can only tell apart by
        # the damaged device: buf_1, mux2_1/2, maj3_1/4) fails pin matching and lists the properties
        assert not r.matched and ("property errors" in r.summary or '"properties"' in r.summary), (
            device, param, factor, r.summary)
    else:
        assert r.matched, (device, param, factor, r.summary)


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("kind", ["dual-rail pair", "input against output"])
def test_lvs_fails_two_ports_swapped_in_the_subckt_line(library, tmp_path, name, kind):
    root, _ = library
    lay, sch = _netlists(root, name)
    a, b = swaps(catalogue.cell(name))[kind]
    r = _lvs_copy(tmp_path, planted.ports_swapped(lay.read_text(), name, a, b), sch, name)
    assert not r.matched and r.summary.startswith("by position"), (a, b, r.summary)


def _view_subckt(name: str) -> str:
    text = SPICE_VIEW.read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start) + len(".ends")] + "\n"


@pytest.mark.parametrize("name", CELLS)
def test_the_committed_spice_view_connects_by_position_as_the_layout(library, tmp_path, name):
    """The SPICE view's subcircuit (the schematic users simulate and compare against) matches the
    layout's extraction inside the position harness; with two ports swapped in it, it does not."""
    root, _ = library
    lay, _ = _netlists(root, name)
    view = tmp_path / "view.spice"
    view.write_text(_view_subckt(name))
    ok = lvs.by_position(lay, view, name, tmp_path)
    assert ok.matched, ok.summary
    a, b = swaps(catalogue.cell(name))["input against output"]
    view.write_text(planted.ports_swapped(_view_subckt(name), name, a, b))
    assert not lvs.by_position(lay, view, name, tmp_path).matched


@pytest.mark.parametrize("name", CELLS)
def test_the_committed_cdl_lists_the_layout_ports_in_order(library, name):
    root, _ = library
    lay, _ = _netlists(root, name)
    cdl = (flow.ROOT / "lib" / "entwine_sabl.cdl").read_text()
    line = next(l for l in cdl.splitlines() if l.startswith(f".SUBCKT {name} "))
    assert line.split()[2:] == spice.subckt_pins(lay, name)


REPORT_END = """Cell pin lists are equivalent.
Device classes entwine_sabl__and2_1 and entwine_sabl__and2_1 are equivalent.

Final result: Circuits match uniquely.
"""


def test_the_judge_needs_the_final_result_line():
    assert lvs.judge(REPORT_END).matched
    assert not lvs.judge("").matched                                       # empty
    assert not lvs.judge(REPORT_END.split("Final")[0]).matched              # cut before the result
    assert not lvs.judge("Circuits match uniquely.\n").matched              # the phrase without the result line
    assert not lvs.judge("Final result: Netlists do not match.\n").matched
    assert not lvs.judge(REPORT_END + "Property errors were found.\n").matched
    assert not lvs.judge("Final result: Circuits match uniquely, garbled\n").matched
    assert lvs.judge(REPORT_END, "{not json").matched    # the JSON only adds detail to a failure
    assert not lvs.judge("Final result: Netlists do not match.\n", "{not json").matched


def test_lvs_fails_on_a_missing_or_garbled_netlist(library, tmp_path):
    root, _ = library
    name = "entwine_sabl__and2_1"
    lay, sch = _netlists(root, name)
    missing = lvs.run_lvs(tmp_path / "absent.spice", sch, name, tmp_path)
    assert not missing.matched
    (tmp_path / "empty.spice").write_text("")
    assert not lvs.run_lvs(tmp_path / "empty.spice", sch, name, tmp_path).matched
    cut = "\n".join(lay.read_text().splitlines()[:5]) + "\n"
    assert not _lvs_copy(tmp_path, cut, sch, name).matched
    # netgen 1.5.321 dies on this one (SIGSEGV in MatchPins, netcmp.c:7657, tclnetgen.so+0x2cd51, on every
    # run): the check cannot run, so it fails as an error naming the signal, not as a verdict
    garbled = lay.read_text().replace(".subckt", ".subcircuit-garbled", 1)
    with pytest.raises(ToolError, match="SIGSEGV"):
        _lvs_copy(tmp_path, garbled, sch, name)


FAKE_NETGEN = """#!/bin/bash
# deliberate test double of netgen: writes a report of a unique match, then ends by {how}
for a in "$@"; do case $a in *.txt) printf 'Final result: Circuits match uniquely.\\n' > "$a";; esac; done
{how}
"""


@pytest.mark.parametrize("how", ["kill -SEGV $$", "exit 3"])
def test_a_netgen_that_ends_abnormally_is_an_error_not_a_verdict(library, tmp_path, monkeypatch, how):
    """netgen exits 0 on a match and a mismatch alike; a signal or another status is a run that did not
    finish, raised with its cause, never read as a match (its report says match) nor as 'not matched'
    (a planted fault's test would take that for its pass)."""
    root, _ = library
    name = "entwine_sabl__and2_1"
    lay, sch = _netlists(root, name)
    fake = tmp_path / "bin" / "netgen"
    fake.parent.mkdir()
    fake.write_text(FAKE_NETGEN.format(how=how))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(ToolError, match="SIGSEGV" if "SEGV" in how else "exit status 3"):
        lvs.run_lvs(lay, sch, name, tmp_path)
    with pytest.raises(ToolError):
        lvs.by_position(lay, sch, name, tmp_path)


def test_the_block_lvs_raises_on_a_netgen_that_ends_abnormally(tmp_path, monkeypatch):
    """The routed block's netgen run (entwine.block.signoff.lvs) is judged the same way: a stand-in
    netgen that writes a matching lvs.rpt and then dies by SIGSEGV raises, never a match."""
    from entwine.block import signoff
    fake = tmp_path / "bin" / "netgen"
    fake.parent.mkdir()
    fake.write_text("#!/bin/bash\n# deliberate test double of netgen: a matching report, then SIGSEGV\n"
                    "printf 'Final result: Circuits match uniquely.\\n' > lvs.rpt\nkill -SEGV $$\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(ToolError, match="SIGSEGV"):
        signoff.lvs(tmp_path / "top.spice", tmp_path / "top.v", [tmp_path / "cells.spice"], "top", work)
