"""The DPA pipeline: build both versions, simulate them on the same inputs, save the traces.

Saved in build/dpa/traces.npz (currents, C waveforms, stimulus) and build/dpa/run.json (settings,
cell counts, wall and CPU times, inputs digest), so the report can be redrawn without simulating
(--reuse) while the inputs are unchanged. inputs_digest names what the pipeline reads.
"""
from __future__ import annotations

import json
import os
import resource
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import catalogue, cores, digest, spice, tech
from ..block import des
from . import circuits, sim


@dataclass(frozen=True)
class Settings:
    cycles: int = 1000
    seed: int = 8              # the number of the issue "DPA reproduction"
    key: int = des.KEY
    chunk: int = 25            # counted cycles per ngspice process
    jobs: int = field(default_factory=cores.jobs)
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


# the modules whose code shapes the decks or the figures: the whole pipeline (entwine/dpa/*.py:
# circuits, stimulus and decks, model copies, attack, report), the SABL version's construction
# (entwine.block: design, mapper, netlist, des), the cells, their pins and functions (catalogue,
# expr), deck helpers and model includes (spice), the hd cells' extraction (magic)
CODE = ("dpa/__init__.py", "dpa/__main__.py", "dpa/attack.py", "dpa/circuits.py", "dpa/models.py", "dpa/report.py",
        "dpa/run.py", "dpa/sim.py", "block/design.py", "block/mapper.py", "block/netlist.py", "block/des.py",
        "catalogue.py", "expr.py", "spice.py", "magic.py")


def inputs_digest(root: Path, settings: Settings | None = None) -> str:
    """24 hex characters over what `make dpa` (or a run with `settings`) reads and what shapes its
    figures. root is the build folder (build/):
    - the extracted netlist of every catalogue cell (root/spice/<cell>.pex.spice): the SABL
      versions use the cells the mapper picks, a subset known only after Yosys runs, so all of them;
    - kit files: the hd tt Liberty the hd version is synthesised onto, the kit's hd .mag files and
      Magic's sky130A.tech (the hd cells and the hd input driver are extracted from them: every hd
      .mag, as the cells ABC picks are known only after it runs), and the files the decks include
      at sim.CORNER (spice.model_lines: lod and the FET model files that models.py copies);
    - the source of the modules in CODE;
    - the settings that change the traces (cycles, seed, key, max_step, dual_entry; not chunk or
      jobs). Tool versions (Yosys, Magic, ngspice) are not in it."""
    s = settings or Settings()
    kit = tech.pdk_root()
    files = digest.netlists(root, [c.name for c in catalogue.cells()])
    mags = sorted(tech.hd("mag").glob("*.mag"))
    kit_paths = [tech.kit(*circuits.HD_LIBERTY), tech.kit("libs.tech", "magic", "sky130A.tech"), *mags,
                 *digest.included(spice.model_lines(spice.CORNERS[sim.CORNER]))]
    files |= digest.kit_files(kit_paths, kit)
    files |= digest.sources(*CODE)
    return digest.of(files, {"cycles": s.cycles, "seed": s.seed, "key": s.key, "max_step": s.max_step,
                             "dual_entry": s.dual_entry})


def save(result: Result, root: Path, inputs: str | None = None) -> None:
    arrays = {"l": np.array(result.stim.l), "r": np.array(result.stim.r)}
    for name, tr in result.traces.items():
        arrays[f"{name}_parts"] = tr.parts.astype(np.float32)   # 10 ps samples: float32 keeps 7 digits
        arrays[f"{name}_c_wave"] = tr.c_wave
    (root / "run.json").unlink(missing_ok=True)     # a run.json stands only beside its own traces
    sim.store_arrays(root / "traces.npz", np.savez_compressed, **arrays)
    meta = {"settings": asdict(result.settings), "key": result.stim.key, "cells": result.cells,
            "wall_seconds": result.wall_seconds, "cpu_seconds": result.cpu_seconds,
            "chunk_seconds": {n: t.chunk_seconds for n, t in result.traces.items()},
            "supplies": {n: t.supplies for n, t in result.traces.items()},
            "reused_chunks": {n: t.reused_chunks for n, t in result.traces.items()}, "inputs_digest": inputs}
    tmp = root / f"run.json.{os.getpid()}.tmp"      # whole or not at all
    tmp.write_text(json.dumps(meta, indent=1) + "\n")
    tmp.replace(root / "run.json")


def load(root: Path, settings: Settings, inputs: str | None = None) -> Result | None:
    """Saved traces for the same cycles, seed and key (and, given `inputs`, saved by a run whose
    inputs digest was that one), else None. Saved traces that cannot be read whole (a run cut while
    writing them, a key lost) are None too: the caller simulates again."""
    try:
        return read_saved(root, settings, inputs)
    except sim.CACHE_ERRORS:
        return None


def read_saved(root: Path, settings: Settings, inputs: str | None) -> Result | None:
    """load's reading; a file cut or short of a key raises one of sim.CACHE_ERRORS."""
    meta = json.loads((root / "run.json").read_text())
    saved = Settings(**meta["settings"])
    if not saved.same_data(settings) or (inputs is not None and meta.get("inputs_digest") != inputs):
        return None
    with np.load(root / "traces.npz") as data:
        stim = sim.Stimulus(tuple(int(x) for x in data["l"]), tuple(int(x) for x in data["r"]), meta["key"])
        traces = {n: sim.Traces(n, data[f"{n}_parts"].astype(float), meta["supplies"][n], data[f"{n}_c_wave"],
                                meta["chunk_seconds"][n], meta.get("reused_chunks", {}).get(n, 0))
                  for n in meta["cells"]}
    return Result(saved, stim, traces, meta["cells"], meta["wall_seconds"], meta["cpu_seconds"])
