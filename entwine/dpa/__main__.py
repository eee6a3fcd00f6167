"""python -m entwine.dpa: simulate both versions (or reuse saved traces), attack, write reports/dpa.md.

Exit status 1 only when a version's simulated C disagrees with the reference fragment (the traces
would then not be of the logic we claim); the attack's outcome is reported, never a failure.
"""
from __future__ import annotations

import sys

from .. import cli, cores, flow, tech
from ..block import des
from . import attack, report, run

ROOT = flow.BUILD / "dpa"
REPORT = flow.ROOT / "reports" / "dpa.md"
DOCS = flow.ROOT / "docs"


def parse(argv: list[str]):
    p = cli.Parser(prog="entwine.dpa", description=__doc__.splitlines()[0])
    d = run.Settings()
    p.add_argument("--cycles", type=int, default=d.cycles, help="counted random cycles per version")
    p.add_argument("--seed", type=int, default=d.seed, help="seed of the random L, R sequence")
    p.add_argument("--key", type=int, default=d.key, help="the 6-bit subkey K")
    p.add_argument("--chunk", type=int, default=d.chunk, help="cycles per ngspice process")
    p.add_argument("--jobs", type=cli.worker_count, default=None,
                   help="ngspice processes at a time (default: the cores allowed, capped by $ENTWINE_JOBS)")
    p.add_argument("--bit", type=int, default=attack.PAPER_BIT, help="bit of L predicted (0 = LSB)")
    p.add_argument("--step", type=int, default=0, help="cycles between rank evaluations (0: cycles/100)")
    p.add_argument("--reuse", action="store_true", help="reuse build/dpa traces of the same cycles, seed and key")
    return p.parse_args(argv)


def main(argv: list[str] | None = None) -> int:
    a = parse(sys.argv[1:] if argv is None else argv)
    if not 0 <= a.key < 1 << des.IN_BITS or not 0 <= a.bit < des.OUT_BITS:
        print(f"entwine.dpa: error: key must be 0..63 and bit 0..{des.OUT_BITS - 1}", file=sys.stderr)
        return 2
    return cli.guarded(lambda: run_dpa(a), "entwine.dpa")


def run_dpa(a) -> int:
    tech.pdk_root()   # a missing or wrong kit: one line, before anything is written
    settings = run.Settings(a.cycles, a.seed, a.key, a.chunk, cores.jobs(a.jobs))
    cli.require_writable(flow.BUILD)
    ROOT.mkdir(parents=True, exist_ok=True)
    inputs = run.inputs_digest(flow.BUILD, settings)
    result = run.load(ROOT, settings, inputs) if a.reuse else None   # traces of other inputs are not reused
    if result is None:
        result = run.simulate(settings, ROOT, flow.BUILD / "spice")
        run.save(result, ROOT, inputs)
    step = a.step or max(1, a.cycles // 100)
    if run.inputs_digest(flow.BUILD, settings) != inputs:   # the report records what the traces came from
        print("entwine.dpa: the inputs changed during the run; the report records the digest it started from, "
              "so CI will call it stale", file=sys.stderr)
    report.write(result, a.bit, ROOT, REPORT, DOCS, step, inputs)
    report.log_times(result, flow.BUILD)
    fails = report.functional_fails(result)
    print(f"wrote {REPORT.relative_to(flow.ROOT)} ({a.cycles} cycles)")
    bad = {v: f for v, f in fails.items() if f[0]}
    if bad:
        print(f"simulated C differs from the reference fragment: {bad}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
