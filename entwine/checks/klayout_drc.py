"""The kit's KLayout deck (sky130A_mr.drc) with feol, beol and offgrid, one run per GDS file."""
from __future__ import annotations

import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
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
    return count_items(report.read_text(), str(report), top)


@dataclass(frozen=True)
class Item:
    category: str                 # the deck's rule name
    cell: str                     # the cell the deck reports it in
    point: tuple | None           # (x, y) um: the first point of its first value, if it has one


POINT = re.compile(r"\(\s*(-?[\d.]+(?:e-?\d+)?)\s*,\s*(-?[\d.]+(?:e-?\d+)?)")


def read_report(lyrdb: str, where: str, top: str | None = None) -> list[Item]:
    """Every item of a KLayout report database (lyrdb XML, read with xml.etree). Fails closed with
    ToolError naming `where`: text that is not XML (an empty or cut file), a root that is not a report
    database, another top cell than `top`, no <items> section, an element in it that is not an item,
    or an item without a category the report declares or without a cell."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as e:
        raise ToolError(f"{where}: not a readable KLayout report ({e})") from None
    if root.tag != "report-database":
        raise ToolError(f"{where}: <{root.tag}> is not a KLayout report database")
    if top is not None and (root.findtext("top-cell") or "").strip() != top:
        raise ToolError(f"{where}: the report's top cell is {root.findtext('top-cell')!r}, not {top!r}")
    declared = {(c.findtext("name") or "").strip() for c in root.iter("category")}
    items = root.find("items")
    if items is None:
        raise ToolError(f"{where}: the report has no <items> section")
    out = []
    for k, item in enumerate(items, 1):
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        if item.tag != "item" or not cat or not cell:
            raise ToolError(f"{where}: item {k} is unreadable (<{item.tag}>, category {cat!r}, cell {cell!r})")
        if cat not in declared:
            raise ToolError(f"{where}: item {k} has a category the report does not declare: {cat!r}")
        value = item.find("values/value")
        pt = POINT.search(value.text or "") if value is not None else None
        out.append(Item(cat, cell, (float(pt.group(1)), float(pt.group(2))) if pt else None))
    return out


def count_items(lyrdb: str, where: str = "KLayout report", top: str | None = None) -> Counter:
    """Violations by rule name (read_report: an unreadable report raises, never counts 0)."""
    return Counter(i.category for i in read_report(lyrdb, where, top))


def run_deck_by_band(gds: Path, top: str, workdir: Path, band: int, names: list[str]) -> dict:
    """Run once on a top cell that stacks arrays every `band` internal units. The deck reports a
    violation inside a subcell once, in that subcell: such items go to the first array built
    from that cell; items in the top cell go to the array whose band holds their first point.
    Returns array name -> Counter of rules."""
    counts = run_deck(gds, top, workdir)
    per: dict = {n: Counter() for n in names}
    report = workdir / f"{top}.lyrdb"
    band_um = tech.um(band)
    for item in read_report(report.read_text(), str(report), top):
        if item.cell == top:
            if item.point is None:
                raise ToolError(f"{report}: a {item.category} item in {top} has no point to place it by")
            idx = int(item.point[1] // band_um)
            name = names[idx] if 0 <= idx < len(names) else f"unattributed ({item.cell})"
        else:
            owners = [n for n in names if n == item.cell or n.startswith(item.cell + "__")]
            name = owners[0] if owners else f"unattributed ({item.cell})"
        per.setdefault(name, Counter())[item.category] += 1
    if sum(sum(c.values()) for c in per.values()) != sum(counts.values()):
        raise ToolError("KLayout items could not all be attributed")
    return per
