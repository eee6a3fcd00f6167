"""Readers that die named, continued (the issue "CI that passes on every run", part 3): the block
flow's and the DPA pipeline's readers of Yosys JSON, ngspice wrdata, OpenROAD and OpenSTA logs, LEF
and GDS, the views' readers of CDL/SPICE and delay JSON, and costs' reading of committed reports.

Each case writes a garbled copy of the reader's input into the test's temporary folder (a line cut,
a key removed, a word where a number goes, an empty file; every damage a deliberate test bug, made
here on the copy) and checks the error names that copy. A cache that cannot be read whole is no
result (measured again), as charbench.stored. No tool runs.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from entwine.block import mapper
from entwine.dpa import run, sim
from entwine.magic import ToolError
from entwine.readerror import ReadError

from test_dpa import synthetic_result


def planted(tmp_path: Path, name: str, text: str) -> Path:
    """`text` written to tmp_path/name."""
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------- Yosys JSON (mapper, dpa.circuits)

YOSYS_JSON = json.dumps({
    "creator": "Yosys 0.38",
    "modules": {"top": {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {"$abc$1": {"type": "$_NOT_", "port_directions": {"A": "input", "Y": "output"},
                             "connections": {"A": [2], "Y": [3]}}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}}}}}, indent=2)


def test_yosys_module_control(tmp_path):
    assert mapper.read_module(planted(tmp_path, "top.generic.json", YOSYS_JSON), "top")["ports"]["a"]["bits"] == [2]


@pytest.mark.parametrize("damage,named", [
    (lambda t: t[:len(t) // 2], r"line \d+"),                                  # deliberate test bug: a cut file
    (lambda t: "", "char 0"),                                                 # deliberate test bug: an empty file
    (lambda t: t.replace('"top": {', '"other": {', 1), "modules / top: missing"),   # deliberate test bug: no module
    (lambda t: t.replace('"cells"', '"cels"'), "modules / top: no cells"),    # deliberate test bug: a key removed
])
def test_yosys_module_names_the_file(tmp_path, damage, named):
    copy = planted(tmp_path, "top.generic.json", damage(YOSYS_JSON))
    with pytest.raises(ReadError, match=named) as e:
        mapper.read_module(copy, "top")
    assert str(e.value).startswith(f"{copy}: ")


# ---------------------------------------------------------------- ngspice wrdata of a DPA chunk

WAVE = " 0.000000e+00 -1.0e-05  1.80e+00\n 1.000000e-11 -1.2e-05  1.79e+00\n 2.000000e-11 -0.9e-05  1.78e+00\n"


def test_read_wave_control(tmp_path):
    assert sim.read_wave(planted(tmp_path, "hd_00000.wave", WAVE), 3).shape == (3, 3)


@pytest.mark.parametrize("damage", [
    lambda t: t[:-12],                                  # deliberate test bug: the last row cut
    lambda t: t.replace("-1.2e-05", "nan?", 1),          # deliberate test bug: a word where a number goes
    lambda t: "",                                        # deliberate test bug: an empty file
])
def test_read_wave_names_the_file(tmp_path, damage):
    copy = planted(tmp_path, "hd_00000.wave", damage(WAVE))
    with pytest.raises(ToolError, match=rf"^{copy}"):
        sim.read_wave(copy, 3)


# ---------------------------------------------------------------- DPA caches: measured again when cut

def saved_run(tmp_path: Path):
    result = synthetic_result(4)
    run.save(result, tmp_path, "a" * 24)
    return result


def test_saved_traces_control(tmp_path):
    result = saved_run(tmp_path)
    back = run.load(tmp_path, result.settings, "a" * 24)
    assert back is not None and np.allclose(back.traces["hd"].parts, result.traces["hd"].parts)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["run.json", "traces.npz"]   # no temporary left


@pytest.mark.parametrize("damage", [
    lambda root: (root / "run.json").write_text((root / "run.json").read_text()[:200]),   # deliberate test bug: a cut run.json
    lambda root: (root / "run.json").write_text(                                          # deliberate test bug: a key removed
        json.dumps({k: v for k, v in json.loads((root / "run.json").read_text()).items() if k != "settings"})),
    lambda root: (root / "traces.npz").write_bytes((root / "traces.npz").read_bytes()[:300]),  # deliberate test bug: cut traces
    lambda root: (root / "traces.npz").unlink(),                                          # deliberate test bug: traces lost
])
def test_saved_traces_that_cannot_be_read_are_simulated_again(tmp_path, damage):
    result = saved_run(tmp_path)
    damage(tmp_path)
    assert run.load(tmp_path, result.settings, "a" * 24) is None


def test_saved_chunk_that_cannot_be_read_is_simulated_again(tmp_path):
    saved = tmp_path / "hd_00000.npz"
    sim.store_arrays(saved, np.savez, parts=np.ones((2, 3, 1)), c_wave=np.zeros((2, 3, 6)), seconds=1.5,
                     deck_sha256="d")
    assert sim.saved_chunk(saved, "d")[2] == 1.5 and sim.saved_chunk(saved, "other") is None
    saved.write_bytes(saved.read_bytes()[:100])          # deliberate test bug: a chunk cut while written
    assert sim.saved_chunk(saved, "d") is None


# ---------------------------------------------------------------- block flow: LEF sizes, GDS, logs

import klayout.db as db

from entwine import tech
from entwine.block import pnr, signoff
from entwine.block import run as block_run
from entwine.checks import kit_xor
from entwine.readerror import read_with

from test_fail_closed import STA_LOG

ROOT = Path(__file__).resolve().parent.parent
OUR_LEF = ROOT / "lib" / "entwine_sabl.lef"
BUF = "entwine_sabl__buf_1"


def copied(tmp_path: Path, source: Path, damage=lambda text: text) -> Path:
    """A copy of `source` in tmp_path passed through damage."""
    return planted(tmp_path, source.name, damage(source.read_text()))


def test_lef_sizes_control(tmp_path):
    sizes = read_with(copied(tmp_path, OUR_LEF), pnr.lef_sizes)
    assert sizes[BUF][1] == 2.72 and len(sizes) > 10
    assert read_with(copied(tmp_path, tech.hd("lef", "sky130_fd_sc_hd.lef")), pnr.macro_size, pnr.TAP)[0] > 0


@pytest.mark.parametrize("damage,named", [
    (lambda t: t[:t.index(f"END {BUF}")], rf"line \d+: MACRO {BUF} has no END"),      # deliberate test bug: a cut file
    (lambda t: t.replace("SIZE 14.260 BY", "SIZE wide BY", 1), "is not two numbers"),   # deliberate test bug: a word
    (lambda t: t.replace("  SIZE 14.260 BY 2.720 ;\n", "", 1), f"MACRO {BUF} has no SIZE"),  # deliberate test bug: SIZE lost
    (lambda t: "", "no MACRO in it"),                                                  # deliberate test bug: an empty file
])
def test_lef_sizes_names_the_file(tmp_path, damage, named):
    copy = copied(tmp_path, OUR_LEF, damage)
    with pytest.raises(ReadError, match=named) as e:
        read_with(copy, pnr.lef_sizes)
    assert str(e.value).startswith(f"{copy}: ")


def test_hd_lef_without_the_tap_names_the_file(tmp_path):
    copy = copied(tmp_path, tech.hd("lef", "sky130_fd_sc_hd.lef"),
                  lambda t: t.replace(pnr.TAP, pnr.TAP + "x"))      # deliberate test bug: the tap cell renamed
    with pytest.raises(ReadError, match=f"^{copy}: no MACRO {pnr.TAP}$"):
        read_with(copy, pnr.macro_size, pnr.TAP)


def boundary_gds(path: Path, cell: str = BUF) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(cell).shapes(layout.layer(*block_run.BOUNDARY)).insert(db.Box(0, 0, 14260, 2720))
    layout.write(str(path))
    return path


def test_gds_width_names_a_cut_gds(tmp_path):
    gds = boundary_gds(tmp_path / f"{BUF}.gds")
    assert block_run.gds_width_um(gds, BUF) == 14.26
    gds.write_bytes(gds.read_bytes()[:100])           # deliberate test bug: a GDS cut while written
    with pytest.raises(ReadError, match=rf"^{gds}: not a readable GDS"):
        block_run.gds_width_um(gds, BUF)


def test_spice_subckt_without_a_name_is_a_mismatch_not_a_crash():
    text = ".subckt a X Y\nM1 X Y 0 0 n\n.ends\n.subckt \nM2 X Y 0 0 n\n.ends\n"   # deliberate test bug: no name
    assert block_run.spice_view_mismatches(text, ".subckt a X Y\nM1 X Y 0 0 n\n.ends\n") == []


PNR_LOG = ("ENTWINE-STEP floorplan 1.20\nDesign area 812.5 um^2 35.1% utilization.\nTotal wire length = 4210.3 um\n"
           "ENTWINE-DRV 0\nENTWINE-CORE 60.72 54.4\nENTWINE-DIE 70.72 64.4\nENTWINE-PNR-DONE\n")


def test_pnr_log_control(tmp_path):
    r = pnr.read_pnr_log(planted(tmp_path, "pnr.log", PNR_LOG))
    assert (r.drv, r.core_um, r.wire_length_um, r.steps) == (0, (60.72, 54.4), 4210.3, {"floorplan": 1.2})


@pytest.mark.parametrize("damage,named", [
    (lambda t: t[:t.index("ENTWINE-CORE") + 16], "stopped early"),          # deliberate test bug: a cut log
    (lambda t: t.replace("CORE 60.72", "CORE 60..72"), "lacks area"),       # deliberate test bug: a garbled number
    (lambda t: t.replace("ENTWINE-DRV 0\n", ""), "lacks area"),             # deliberate test bug: a line removed
    (lambda t: "", "stopped early"),                                         # deliberate test bug: an empty log
])
def test_pnr_log_names_the_file(tmp_path, damage, named):
    copy = planted(tmp_path, "pnr.log", damage(PNR_LOG))
    with pytest.raises(ToolError, match=rf"^{copy}: .*{named}"):
        pnr.read_pnr_log(copy)


def test_sta_log_names_the_file(tmp_path):
    assert signoff.read_sta_log(planted(tmp_path, "sta.log", STA_LOG), ["u1/A"], tmp_path / "sta.rpt").window_pins == 1
    copy = planted(tmp_path, "sta.log", STA_LOG[:STA_LOG.index("Found 0 partially")])   # deliberate test bug: a cut log
    with pytest.raises(ToolError, match=rf"^{copy}: sta printed no window sections"):
        signoff.read_sta_log(copy, ["u1/A"], tmp_path / "sta.rpt")


DRC_LOG = "ENTWINE-DRC-COUNT 3\nENTWINE-DRC-RULE 2 Metal1 spacing (met1.2)\nENTWINE-DRC-RULE 1 Via1 size\n"


def test_block_drc_log_names_the_file(tmp_path):
    assert signoff.read_drc_log(planted(tmp_path, "drc.log", DRC_LOG), "top").count == 3
    copy = planted(tmp_path, "drc.log", DRC_LOG.replace("RULE 1 Via1", "RULE one Via1"))   # deliberate test bug: a word
    with pytest.raises(ToolError, match=rf"^{copy}: .*unreadable rule line"):
        signoff.read_drc_log(copy, "top")


def test_routed_netlist_with_an_unknown_cell_names_the_file(tmp_path):
    text = f"module top (CLK);\n  {BUF} u1 (.A(a), .X(x));\n  entwine_sabl__and2_1 u2 (.A(a));\nendmodule\n"
    assert read_with(planted(tmp_path, "top.routed.v", text), signoff.sabl_rail_pins)
    copy = planted(tmp_path, "top.routed.v", text.replace("and2_1 u2", "and9_1 u2"))   # deliberate test bug: a cell renamed
    with pytest.raises(ReadError, match=rf"^{copy}: instance u2: no cell entwine_sabl__and9_1"):
        read_with(copy, signoff.sabl_rail_pins)


# ---------------------------------------------------------------- kit XOR: the kit's layer table

def test_kit_lyp_without_a_layer_names_the_file(tmp_path):
    copy = copied(tmp_path, kit_xor.kit_lyp(),
                  lambda t: t.replace("<name>met1.drawing", "<name>metal1.drawing"))   # deliberate test bug: a layer renamed
    with pytest.raises(ReadError, match=rf"^{copy}: layer 'met1.drawing'"):
        read_with(copy, kit_xor.layer_numbers, kit_xor.COMPARED_LAYERS)


# ---------------------------------------------------------------- views: SPICE/CDL and delay JSON

from entwine import costs
from entwine.views import netlists, verilog

COMMITTED_SPICE = ROOT / "lib" / "entwine_sabl.spice"
AND2 = "entwine_sabl__and2_1"


def test_spice_view_pins_control(tmp_path):
    pins = read_with(copied(tmp_path, COMMITTED_SPICE), netlists.subckt_pins, [AND2])
    assert "CLK" in pins[AND2]


@pytest.mark.parametrize("damage,named", [
    (lambda t: t[:t.index(f".subckt {AND2}") + 200] if f".subckt {AND2}" in t
     else t[:t.index(f".SUBCKT {AND2}") + 200], "no .ENDS"),                     # deliberate test bug: a cut file
    (lambda t: t.replace(AND2, AND2 + "x"), f"no .SUBCKT {AND2}"),                # deliberate test bug: the cell renamed
])
def test_spice_view_names_the_file(tmp_path, damage, named):
    copy = copied(tmp_path, COMMITTED_SPICE, damage)
    with pytest.raises(ReadError, match=rf"^{copy}: .*{re.escape(named)}"):
        netlists.check_spice_with_ngspice(copy, [AND2], tmp_path)     # refused before ngspice starts


def test_cdl_device_card_without_a_width_is_named():
    with pytest.raises(ValueError, match="device card 'MM1 a b c d sky130_fd_pr__nfet_01v8 l=0.15'"):
        netlists.device_terms("MM1 a b c d sky130_fd_pr__nfet_01v8 l=0.15")   # deliberate test bug: w= lost


DELAYS = {AND2: {"CLK->Q": (0.21, 0.19), "A->Q": (0.3, 0.28)}}


def test_delays_json_names_the_file(tmp_path):
    path = verilog.save_delays(DELAYS, tmp_path / "delays.json")
    assert verilog.load_delays(path) == DELAYS
    for damage, named in [
        (lambda t: t[:40], r"line \d+"),                                     # deliberate test bug: a cut file
        (lambda t: t.replace("0.19", '"slow"'), rf"{AND2} / CLK->Q: "),      # deliberate test bug: a word for a number
        (lambda t: t.replace("0.19", ""), r"line \d+"),                      # deliberate test bug: a number removed
    ]:
        path.write_text(damage(json.dumps(DELAYS, indent=1)))
        with pytest.raises(ReadError, match=rf"^{path}: .*{named}"):
            verilog.load_delays(path)


# ---------------------------------------------------------------- costs: committed reports' rows

def test_costs_names_a_cut_row_of_cells_md(tmp_path):
    (tmp_path / "reports").mkdir()
    report = tmp_path / "reports" / "cells.md"
    text = (ROOT / "reports" / "cells.md").read_text()
    report.write_text(text)
    assert costs.figures(None, tmp_path)[AND2]["sites"]
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {AND2} |"))
    report.write_text(text.replace(row, row[:len(row) // 3]))             # deliberate test bug: a row cut
    with pytest.raises(ReadError, match=rf"^{report}: row '{AND2}': no "):
        costs.figures(None, tmp_path)
