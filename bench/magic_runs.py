"""Magic's failures per build step, counted (the issue "CI that passes on every run", part 1).

Each Magic step of the cell build -- DRC (the cell between taps and in its abutment array), extraction,
GDS and LEF, with the very scripts entwine.magic hands Magic -- runs on every catalogue cell RUNS times
while as many busy processes as the bench's workers keep every core it may use loaded. A run is one
Magic process in a scratch folder of its own (a copy of the .mag files it reads, from build/mag: run
`make` or `python -m entwine build` first); its exit status is counted, and a status other than 0 is
a failure whatever the log says. The environment of a run differs from the bench's own by one variable,
ENTWINE_BENCH_PAD, whose length steps through PADS from one (run, cell) to the next, and the name of
its folder ends in a tail of '_' whose length steps through TAILS: the LEF crash found with this
bench reads stack memory that earlier calls left, which moves with the size of the environment and
with the paths in the script (README, "Tools as installed"). The first failed run of each step keeps
its folder (log, core file, backtrace); the others keep their log only.

    .venv/bin/python bench/magic_runs.py [--runs 6] [--jobs N] [--steps drc,extract,gds,lef] [--mag DIR]

prints one row per step (runs, failures, the exit statuses seen) and writes the same table to
build/bench/magic_runs.md; exit status 1 when any run failed.
"""
from __future__ import annotations

import argparse
import collections
import concurrent.futures
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from entwine import arrays, catalogue, cores, magic  # noqa: E402
from entwine.views.lef import magic_version  # noqa: E402

MAG = ROOT / "build" / "mag"
OUT = ROOT / "build" / "bench" / "magic_runs"
RUNS = 6                    # per cell and step: 37 cells x 6 = 222 runs a step (the issue asks >= 200)
PADS = tuple(range(48))     # environment pad lengths, cycled over the runs (0..47 characters)
TAILS = tuple(range(0, 40, 3))   # folder-name tail lengths, cycled over the runs at another stride
STEPS = ("drc", "extract", "gds", "lef")


@dataclass(frozen=True)
class Run:
    step: str
    cell: str
    k: int          # the run's index among the cell's runs of this step
    pad: int        # characters of ENTWINE_BENCH_PAD in its environment
    tail: int       # characters of '_' at the end of its folder's name

    def folder(self, out: Path) -> Path:
        return out / self.step / f"{self.cell}.{self.k}{'_' * self.tail}"


def arrays_of(cell: str) -> list[str]:
    """The abutment arrays the build checks the cell in (their .mag files beside the cell's)."""
    return sorted(arrays.arrays_for(cell, 1))


def script_for(run: Run, folder: Path) -> tuple[str, list[str]]:
    """(the Tcl the build hands Magic for this step, the .mag files it reads). DRC alternates over
    the cell's arrays; outputs go to the run's folder."""
    if run.step == "drc":
        top = arrays_of(run.cell)[run.k % len(arrays_of(run.cell))]
        return magic.drc_script(top), [run.cell, top]
    if run.step == "extract":
        return magic.extract_script(run.cell, folder / "ext", folder / "x.lvs.spice", folder / "x.pex.spice"), [run.cell]
    if run.step == "gds":
        return magic.gds_script(run.cell, folder / "x.gds"), [run.cell]
    if run.step == "lef":
        return magic.lef_script(run.cell, folder / "x.lef"), [run.cell]
    raise ValueError(f"unknown step {run.step!r} (steps: {', '.join(STEPS)})")


def padded_env(pad: int) -> dict:
    return {**os.environ, "ENTWINE_BENCH_PAD": "x" * pad}


def planned(cells: list[str], steps, runs: int) -> list[Run]:
    """Every step's runs: the cells in catalogue order, `runs` rounds; the i-th (round, cell) of a step
    gets pad PADS[i % len(PADS)] and tail TAILS[(i // len(PADS)) % len(TAILS)], the same in every step."""
    pairs = [(k, c) for k in range(runs) for c in cells]
    return [Run(s, c, k, PADS[i % len(PADS)], TAILS[(i // len(PADS)) % len(TAILS)])
            for i, (k, c) in enumerate(pairs) for s in steps]


def one(run: Run, out: Path = OUT, mag: Path = MAG) -> tuple[Run, int, str]:
    """Magic on one run's script in a fresh folder: (run, exit status, what was kept)."""
    folder = run.folder(out)
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "ext").mkdir(parents=True)
    script, mags = script_for(run, folder)
    for m in mags:
        shutil.copy(mag / f"{m}.mag", folder)
    tcl = folder / "run.tcl"
    tcl.write_text(magic.script_text(script))
    status, pid = magic.launch(tcl, folder, folder / "run.log", env=padded_env(run.pad))
    kept = magic.keep_core(folder, "run", pid) if status < 0 else ""
    return run, status, kept


def tidy(results: list, out: Path = OUT) -> set:
    """Passed runs' folders go; of each step's failed runs the first keeps its folder, the others
    their log only (a core file is 64 MB). Returns the runs whose folder is kept whole."""
    whole = {}
    for run, status, _ in results:
        folder = run.folder(out)
        if status == 0:
            shutil.rmtree(folder, ignore_errors=True)
        elif run.step in whole:
            for f in folder.iterdir():
                if f.name != "run.log":
                    shutil.rmtree(f) if f.is_dir() else f.unlink()
        else:
            whole[run.step] = run
    return set(whole.values())


def table(results: list, steps) -> str:
    """One markdown row per step: runs, failed runs, the exit statuses seen (with counts)."""
    rows = ["| step | runs | failed | exit statuses |", "|---|---|---|---|"]
    for step in steps:
        got = [status for run, status, _ in results if run.step == step]
        seen = collections.Counter(magic.ended_by(s) if s else "0" for s in got)
        rows.append(f"| {step} | {len(got)} | {sum(1 for s in got if s)} | "
                    f"{', '.join(f'{k} x{v}' for k, v in sorted(seen.items()))} |")
    return "\n".join(rows) + "\n"


def busy_load(n: int) -> list[subprocess.Popen]:
    """n processes that keep one core each busy until they are killed."""
    return [subprocess.Popen([sys.executable, "-c", "while True: pass"]) for _ in range(n)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--runs", type=int, default=RUNS, help="runs per cell and step")
    ap.add_argument("--jobs", type=int, default=None, help="workers (default: the cores allowed)")
    ap.add_argument("--steps", default=",".join(STEPS))
    ap.add_argument("--mag", type=Path, default=MAG, help="the .mag files (default build/mag)")
    args = ap.parse_args(argv)
    steps = args.steps.split(",")
    cells = [c.name for c in catalogue.cells()]
    missing = [c for c in cells if not (args.mag / f"{c}.mag").is_file()]
    if missing:
        print(f"bench: no {args.mag / missing[0]}.mag ({len(missing)} cells): run `make` first", file=sys.stderr)
        return 2
    magic.require("magic")
    jobs = cores.jobs(args.jobs)
    runs, out = planned(cells, steps, args.runs), OUT
    for r in runs[:len(steps)]:
        script_for(r, out)   # an unknown step fails before any run
    load = busy_load(jobs)
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, runs, [out] * len(runs), [args.mag] * len(runs)))
    finally:
        for p in load:
            p.kill()
            p.wait()
    whole = tidy(results, out)
    text = (f"Magic {magic_version()}: {args.runs} runs per cell and step on {len(cells)} cells, "
            f"{cores.described(jobs)} beside {jobs} busy processes, environment pads {PADS[0]}..{PADS[-1]}, "
            f"folder tails {TAILS[0]}..{TAILS[-1]}, .mag files from {args.mag}.\n\n"
            + table(results, steps))
    for run, status, kept in results:
        if status:
            text += (f"\n- {run.step} {run.cell} run {run.k} (pad {run.pad}, tail {run.tail}): {magic.ended_by(status)}; "
                     + (kept if run in whole else f"log {run.folder(out) / 'run.log'} (core removed: the step's first kept)"))
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / "magic_runs.md").write_text(text + "\n")
    print(text)
    return 1 if any(status for _, status, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
