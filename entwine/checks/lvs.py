"""netgen LVS of the Magic extraction against the expression-built schematic (kit setup file)."""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..magic import require


@dataclass
class LvsResult:
    matched: bool        # "Circuits match uniquely." and no property errors
    summary: str


def run_lvs(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path) -> LvsResult:
    require("netgen")
    report = workdir / f"{cell}.lvs.txt"
    js = workdir / f"{cell}.lvs.json"
    proc = subprocess.run(["netgen", "-batch", "lvs", f"{layout_spice} {cell}", f"{schematic_spice} {cell}",
                           str(tech.netgen_setup()), str(report), "-json"],
                          cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    (workdir / f"{cell}.lvs.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        return LvsResult(False, f"netgen wrote no report ({proc.stderr.strip()[-200:]})")
    text = report.read_text()
    unique = "Circuits match uniquely." in text
    prop_err = "Property errors were found" in text
    detail = ""
    if js.exists():
        data = json.loads(js.read_text())
        last = data[-1] if isinstance(data, list) and data else {}
        bad = {k: last.get(k) for k in ("badnets", "badelements", "properties") if last.get(k)}
        if bad:
            detail = f" {json.dumps(bad)[:300]}"
    if unique and not prop_err:
        return LvsResult(True, "match")
    why = "property errors" if unique else "netlists do not match"
    return LvsResult(False, why + detail)
