"""netgen LVS of the Magic extraction against the expression-built schematic (kit setup file), by name
and by position.

netgen matches a top cell's pins by name, so two ports swapped in a `.subckt` line pass a comparison of
the cells themselves; every positional use of the cell (a user's block LVS over our CDL and SPICE views,
every ngspice bench) connects by order. So each cell is compared twice: the cells themselves (by name),
and each netlist inside a harness that instantiates the cell by position (HARNESS), where a swap fails
pin matching (the toolchain record "netgen LVS with the kit's setup: what it catches and what it does
not", its probe of netgen 1.5.321).

A comparison passes only on netgen's "Final result: Circuits match uniquely." with no "Property errors
were found." (W or L past the setup's 1 % tolerance shows only there); a report without a final result
line (missing, empty or cut) fails.

netgen 1.5.321 exits 0 on a match, on a mismatch and on a netlist it cannot read alike (the wrapper
execs netgenexec, so a signal reaches us as such); any other exit is a run that ended abnormally (a
netgenexec SIGSEGV, tclnetgen.so+0x2cd51, was seen once in a 2-core CI run), raised as ToolError
rather than read as "not matched", where a test that wants a planted fault caught would take it for
its pass.
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import spice, tech
from ..magic import ToolError, ended_by, require

HARNESS = "entwine_lvs_harness"      # the subcircuit that places the cell by position
UNIQUE = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found"


@dataclass
class LvsResult:
    matched: bool        # by name and by position: netgen's final result a unique match, no property error
    summary: str


def judge(report: str, json_text: str = "") -> LvsResult:
    """One netgen report: its last "Final result:" line must be a unique match and no property error
    may be reported; the JSON's bad nets, elements and pins are quoted when it fails."""
    final = re.findall(r"^Final result: (.*)$", report, re.M)
    unique = bool(final) and final[-1].strip() == UNIQUE
    prop = PROPERTY_ERRORS in report
    if unique and not prop:
        return LvsResult(True, "match")
    detail = ""
    if json_text:
        try:
            data = json.loads(json_text)
        except json.JSONDecodeError:
            data = None
        last = data[-1] if isinstance(data, list) and data and isinstance(data[-1], dict) else {}
        bad = {k: last.get(k) for k in ("properties", "badnets", "badelements", "pins") if last.get(k)}
        detail = " " + json.dumps(bad)[:300] if bad else ""
    why = "property errors" if unique else (final[-1].strip() if final else "netgen's report has no final result")
    return LvsResult(False, why + detail)


def harnessed(text: str, cell: str, ports: int) -> str:
    """The netlist with a harness subcircuit that instantiates `cell` (`ports` ports) by position on nets n1..nk."""
    nets = " ".join(f"n{i + 1}" for i in range(ports))
    return f"{text.rstrip()}\n\n.subckt {HARNESS} {nets}\nXcell {nets} {cell}\n.ends\n"


def run_netgen(args: list[str], workdir: Path, log: Path, what: str, timeout: int) -> subprocess.CompletedProcess:
    """`netgen -batch <args>` in workdir, its output written to `log`; an exit other than 0 (a signal,
    another status: netgen exits 0 on a match and a mismatch alike) raises ToolError naming `what`."""
    proc = subprocess.run(["netgen", "-batch", *args], cwd=workdir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        last = (proc.stdout + proc.stderr).strip().splitlines()[-1:] or ["(no output)"]
        raise ToolError(f"netgen {what} ended by {ended_by(proc.returncode)} (log {log}; last line: {last[0][:200]})")
    return proc


def _netgen(first: Path, second: Path, top: str, workdir: Path, stem: str) -> LvsResult:
    report, js = workdir / f"{stem}.txt", workdir / f"{stem}.json"
    for f in (report, js):
        f.unlink(missing_ok=True)
    proc = run_netgen(["lvs", f"{first.resolve()} {top}", f"{second.resolve()} {top}", str(tech.netgen_setup()),
                       str(report.resolve()), "-json"], workdir, workdir / f"{stem}.log",
                      f"comparing {first.name} with {second.name}", 300)
    if not report.exists():
        return LvsResult(False, f"netgen wrote no report {report} ({proc.stderr.strip()[-200:]})")
    return verdict(report, js)


def verdict(report: Path, js: Path) -> LvsResult:
    """judge of the report (and JSON, where written) netgen wrote; a failure names the report file."""
    r = judge(report.read_text(), js.read_text() if js.exists() else "")
    return r if r.matched else LvsResult(False, f"{report}: {r.summary}")


def by_position(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path) -> LvsResult:
    """Both netlists inside the position harness: a port order that differs fails pin matching."""
    texts = {}
    for side, path in (("layout", layout_spice), ("schematic", schematic_spice)):
        try:
            texts[side] = harnessed(path.read_text(), cell, len(spice.subckt_pins(path, cell)))
        except (OSError, ToolError) as e:
            return LvsResult(False, f"{side} netlist {path.name}: {e}")
    files = []
    for side, text in texts.items():
        f = workdir / f"{cell}.{side}.harness.spice"
        f.write_text(text)
        files.append(f)
    r = _netgen(files[0], files[1], HARNESS, workdir, f"{cell}.lvs.position")
    return r if r.matched else LvsResult(False, f"by position: {r.summary}")


def run_lvs(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path) -> LvsResult:
    """The cell by name, then by position; both must match."""
    require("netgen")
    named = _netgen(layout_spice, schematic_spice, cell, workdir, f"{cell}.lvs")
    if not named.matched:
        return named
    return by_position(layout_spice, schematic_spice, cell, workdir)
