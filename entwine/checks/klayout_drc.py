"""The kit's KLayout deck (sky130A_mr.drc) with feol, beol and offgrid, one run per GDS file."""
from __future__ import annotations

import re
import subprocess
from collections import Counter
from pathlib import Path

from .. import tech
from ..magic import ToolError, require


def run_deck(gds: Path, top: str, workdir: Path) -> Counter:
    """Violations by rule name; an empty Counter is clean. Fails loudly if the deck did not run."""
    require("klayout")
    report = workdir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    proc = subprocess.run(["klayout", "-b", "-r", str(tech.klayout_deck()), "-rd", f"input={gds}",
                           "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=true",
                           "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "thr=2"],
                          cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
    (workdir / f"{top}.klayout.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not report.exists():
        raise ToolError(f"KLayout deck failed on {gds.name}: {proc.stderr.strip()[-300:]}")
    return count_items(report.read_text())


def count_items(lyrdb: str) -> Counter:
    items = re.findall(r"<item>.*?<category>'?([^<']+)'?</category>", lyrdb, re.S)
    return Counter(items)


def run_deck_by_band(gds: Path, top: str, workdir: Path, band: int, names: list[str]) -> dict:
    """Run once on a top cell that stacks arrays every `band` internal units. The deck reports a
    violation inside a subcell once, in that subcell: such items go to the first array built
    from that cell; items in the top cell go to the array whose band holds their first point.
    Returns array name -> Counter of rules."""
    counts = run_deck(gds, top, workdir)
    per: dict = {n: Counter() for n in names}
    text = (workdir / f"{top}.lyrdb").read_text()
    band_um = tech.um(band)
    for item in re.findall(r"<item>(.*?)</item>", text, re.S):
        cat = re.search(r"<category>'?([^<']+)'?</category>", item)
        where = re.search(r"<cell>([^<]+)</cell>", item)
        cellname = where.group(1) if where else top
        if cellname == top:
            pt = re.search(r"\(\s*(-?[\d.]+)\s*,\s*(-?[\d.]+)", item)
            idx = int(float(pt.group(2)) // band_um) if pt else -1
            name = names[idx] if 0 <= idx < len(names) else f"unattributed ({cellname})"
        else:
            owners = [n for n in names if n == cellname or n.startswith(cellname + "__")]
            name = owners[0] if owners else f"unattributed ({cellname})"
        per.setdefault(name, Counter())[cat.group(1) if cat else "?"] += 1
    if sum(sum(c.values()) for c in per.values()) != sum(counts.values()):
        raise ToolError("KLayout items could not all be attributed")
    return per
