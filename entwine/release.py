"""`make release VERSION=x.y.z`: pack lib/, docs/ and reports/ of the committed tree into
build/release/entwine_sabl-<version>.tar.gz, then tag it v<version>; refused while the not-met list
(entwine/targets.py) holds a row or the tree has uncommitted changes. A wrong kit, PDK_ROOT, version or
an unwritable build/ is one line and exit 2, before anything is written."""
from __future__ import annotations

import re
import subprocess
import sys
import tarfile
from pathlib import Path

from . import cli, targets, tech

PACKED = ("lib", "docs", "reports")
VERSION = re.compile(r"\d+\.\d+\.\d+")


class Refused(RuntimeError):
    pass


def git(root: Path, *args: str) -> str:
    proc = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if proc.returncode:
        raise Refused(f"git {' '.join(args)}: {proc.stderr.strip()}")
    return proc.stdout


def pack(root: Path, version: str) -> Path:
    """The committed views, datasheets and reports in one archive, files in sorted order."""
    out = root / "build" / "release" / f"entwine_sabl-{version}.tar.gz"
    out.parent.mkdir(parents=True, exist_ok=True)
    files = sorted(p for d in PACKED for p in (root / d).rglob("*") if p.is_file())
    with tarfile.open(out, "w:gz") as tar:
        for p in files:
            tar.add(p, arcname=f"entwine_sabl-{version}/{p.relative_to(root)}")
    return out


def release(root: Path, version: str, rows: list[targets.Row]) -> Path:
    """Pack, then tag v<version>; Refused (nothing tagged, nothing left in build/release) when a target
    is not met, the tree is dirty or the tag exists. Tagging last: a failed pack leaves no tag, and a
    failed tag takes its archive away."""
    if not VERSION.fullmatch(version or ""):
        raise Refused(f"VERSION must be x.y.z, not {version!r}")
    if rows:
        raise Refused(f"{len(rows)} target(s) not met:\n{targets.table(rows)}")
    if git(root, "status", "--porcelain").strip():
        raise Refused("the work tree has uncommitted changes: commit them first")
    if git(root, "tag", "--list", f"v{version}").strip():
        raise Refused(f"tag v{version} exists already")
    path = pack(root, version)
    try:
        git(root, "tag", "-a", f"v{version}", "-m", f"entwine_sabl {version}")
    except Refused:
        path.unlink(missing_ok=True)
        raise
    return path


def run(version: str) -> int:
    tech.pdk_root()   # a wrong kit or PDK_ROOT: one line, before anything is measured or written
    if not VERSION.fullmatch(version or ""):
        raise tech.SetupError(f"VERSION must be x.y.z, not {version!r} (make release VERSION=1.2.3)")
    cli.require_writable(targets.BUILD)
    try:
        path = release(targets.ROOT, version, targets.not_met())
    except Refused as e:
        print(f"release refused: {e}", file=sys.stderr)
        return 1
    print(f"packed {path.relative_to(targets.ROOT)}; tagged v{version}")
    return 0


def main(argv=None) -> int:
    ap = cli.Parser(prog="entwine.release", description=__doc__.splitlines()[0])
    ap.add_argument("version", help="x.y.z")
    args = ap.parse_args(argv)
    return cli.guarded(lambda: run(args.version), "entwine.release")


if __name__ == "__main__":
    sys.exit(main())
