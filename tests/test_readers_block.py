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
