"""`make release VERSION=x.y.z`: tag the committed tree and pack lib/, docs/ and reports/ into
build/release/entwine_sabl-<version>.tar.gz, refused while the not-met list (entwine/targets.py)
holds a row or the tree has uncommitted changes."""
from __future__ import annotations

import re
import subprocess
import sys
import tarfile
from pathlib import Path

from . import targets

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
    """Tag v<version> and pack; Refused (nothing tagged or written) when a target is not met."""
    if not VERSION.fullmatch(version or ""):
        raise Refused(f"VERSION must be x.y.z, not {version!r}")
    if rows:
        raise Refused(f"{len(rows)} target(s) not met:\n{targets.table(rows)}")
    if git(root, "status", "--porcelain").strip():
        raise Refused("the work tree has uncommitted changes: commit them first")
    git(root, "tag", "-a", f"v{version}", "-m", f"entwine_sabl {version}")
    return pack(root, version)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m entwine.release", description=__doc__.splitlines()[0])
    ap.add_argument("version", help="x.y.z")
    args = ap.parse_args(argv)
    try:
        path = release(targets.ROOT, args.version, targets.not_met())
    except Refused as e:
        print(f"release refused: {e}", file=sys.stderr)
        return 1
    print(f"tagged v{args.version}; packed {path.relative_to(targets.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
