"""The DPA pipeline: build both versions, simulate them on the same inputs, save the traces.

Saved in build/dpa/traces.npz (currents, C waveforms, stimulus) and build/dpa/run.json (settings,
cell counts, wall and CPU times), so the report can be redrawn without simulating (--reuse).
"""
from __future__ import annotations

import json
import os
import resource
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..block import des
from . import circuits, sim


@dataclass(frozen=True)
class Settings:
    cycles: int = 1000
    seed: int = 8              # issue 8
    key: int = des.KEY
    chunk: int = 25            # counted cycles per ngspice process
    jobs: int = field(default_factory=lambda: os.cpu_count() or 4)
    max_step: float = sim.SAMPLE   # ngspice's largest step; only the smoke test relaxes it
    dual_entry: bool = True        # also the SABL version with dual-rail entry ("sabl_dual")


    def same_data(self, other: "Settings") -> bool:
        """Whether saved traces can stand for these settings (chunking and jobs do not change them)."""
        return ((self.cycles, self.seed, self.key, self.max_step, self.dual_entry)
                == (other.cycles, other.seed, other.key, other.max_step, other.dual_entry))


@dataclass
class Result:
    settings: Settings
    stim: sim.Stimulus
    traces: dict               # version name -> sim.Traces
    cells: dict                # version name -> {cell: count}
    wall_seconds: float
    cpu_seconds: float


def child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def simulate(settings: Settings, root: Path, spice_dir: Path) -> Result:
    """Both versions on the same seeded stimulus; every C output checked by the caller."""
    t0, c0 = time.time(), child_cpu()
    work = root.resolve()
    hd = circuits.hd_version(work, sim.DRIVER)
    sabl, _ = circuits.sabl_version(work, spice_dir.resolve())
    versions = [hd, sabl] + ([circuits.sabl_version(work, spice_dir.resolve(), dual_entry=True)[0]]
                             if settings.dual_entry else [])
    driver = work / "hd_pex" / "spice" / f"{sim.DRIVER}.pex.spice"
    stim = sim.random_stimulus(settings.cycles, settings.seed, settings.key)
    traces = sim.simulate(versions, stim, driver, work / "runs", settings.chunk, settings.jobs, settings.max_step)
    cells = {v.name: dict(v.cells) for v in versions}
    return Result(settings, stim, traces, cells, time.time() - t0, child_cpu() - c0)


def save(result: Result, root: Path) -> None:
    arrays = {"l": np.array(result.stim.l), "r": np.array(result.stim.r)}
    for name, tr in result.traces.items():
        arrays[f"{name}_parts"] = tr.parts.astype(np.float32)   # 10 ps samples: float32 keeps 7 digits
        arrays[f"{name}_c_wave"] = tr.c_wave
    np.savez_compressed(root / "traces.npz", **arrays)
    meta = {"settings": asdict(result.settings), "key": result.stim.key, "cells": result.cells,
            "wall_seconds": result.wall_seconds, "cpu_seconds": result.cpu_seconds,
            "chunk_seconds": {n: t.chunk_seconds for n, t in result.traces.items()},
            "supplies": {n: t.supplies for n, t in result.traces.items()},
            "reused_chunks": {n: t.reused_chunks for n, t in result.traces.items()}}
    (root / "run.json").write_text(json.dumps(meta, indent=1) + "\n")


def load(root: Path, settings: Settings) -> Result | None:
    """Saved traces for the same cycles, seed and key, else None."""
    meta_path, data_path = root / "run.json", root / "traces.npz"
    if not (meta_path.exists() and data_path.exists()):
        return None
    meta = json.loads(meta_path.read_text())
    saved = Settings(**meta["settings"])
    if not saved.same_data(settings):
        return None
    data = np.load(data_path)
    stim = sim.Stimulus(tuple(int(x) for x in data["l"]), tuple(int(x) for x in data["r"]), meta["key"])
    traces = {n: sim.Traces(n, data[f"{n}_parts"].astype(float), meta["supplies"][n], data[f"{n}_c_wave"],
                            meta["chunk_seconds"][n], meta.get("reused_chunks", {}).get(n, 0)) for n in meta["cells"]}
    return Result(saved, stim, traces, meta["cells"], meta["wall_seconds"], meta["cpu_seconds"])
