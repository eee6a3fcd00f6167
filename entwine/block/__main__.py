"""`python -m entwine.block`: the issue-7 block flow (entwine.block.run.run_block); writes
reports/block.md and exits 0 only when the block is complete, routed clean and signed off."""
from __future__ import annotations

import sys
from pathlib import Path

from .. import cli, flow
from ..magic import ToolError
from ..tech import SetupError, pdk_root
from .pnr import Params
from .run import run_block

ROOT = Path(__file__).resolve().parent.parent.parent


def main(argv=None) -> int:
    ap = cli.Parser(prog="entwine.block", description=__doc__)
    ap.add_argument("--threads", type=cli.worker_count, default=Params.threads,
                    help="OpenROAD threads (capped by the cores allowed and $ENTWINE_JOBS)")
    args = ap.parse_args(argv)
    return cli.guarded(lambda: run(args), "entwine.block")


def run(args) -> int:
    pdk_root()   # a missing or wrong kit: one line, before build/block is cleared
    cli.require_writable(flow.BUILD)
    try:
        f = run_block(ROOT, Params(threads=args.threads), report_path=ROOT / "reports" / "block.md")
    except ToolError as e:
        raise SetupError(str(e)) from None
    print((ROOT / "reports" / "block.md").read_text())
    ok = f["signoff_clean"] and not f["missing_cells"] and f["routing_drc"] == 0
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
