"""Sign-off of the merged block GDS (entwine.block.merge): Magic drc(full), the kit's KLayout deck
(feol, beol, offgrid), netgen LVS of the Magic extraction against the powered routed netlist, and
OpenSTA on the routed netlist with its extracted parasitics. Every tool runs in an explicit work
folder; every count is read from the tool's own output, since Magic and netgen exit 0 on failure."""
from __future__ import annotations

import math
import re
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, magic, tech
from ..checks import klayout_drc
from ..checks.lvs import LvsResult, judge as judge_lvs, run_netgen
from ..views import libcheck
from ..magic import ToolError, require
from ..readerror import naming, read_with
from .pnr import Views


@dataclass
class Drc:
    count: int
    rules: Counter = field(default_factory=Counter)   # rule text -> error tiles


def magic_drc(gds: Path, top: str, workdir: Path) -> Drc:
    magic.run(f"""
drc off
gds readonly true
gds read {gds.resolve()}
load {top}
select top cell
expand
drc euclidean on
{magic.DRC_PRELUDE}
drc on
drc check
drc catchup
puts "ENTWINE-DRC-COUNT [drc list count total]"
foreach {{msg boxes}} [drc listall why] {{ puts "ENTWINE-DRC-RULE [llength $boxes] $msg" }}
""", workdir, "drc")
    return read_drc_log(workdir / "drc.log", top)      # magic.run keeps its log there


def read_drc_log(path: Path, top: str) -> Drc:
    """read_magic_drc of the log file at `path`; its ToolError names the file."""
    with naming(path, ToolError):
        return read_magic_drc(path.read_text(errors="replace"), top)


def read_magic_drc(log: str, top: str) -> Drc:
    """The block's count and its rules (`<boxes> <rule text>` each), strict as magic.read_drc."""
    count, listed = magic.read_drc(log, f"Magic DRC of {top}", "RULE")
    rules = Counter()
    for line in listed:
        m = re.fullmatch(r"(\d+) (.+)", line)
        if not m:
            raise ToolError(f"Magic DRC of {top}: unreadable rule line {line[:120]!r}")
        rules[m.group(2)] += int(m.group(1))
    return Drc(count, rules)


def klayout_deck(gds: Path, top: str, workdir: Path) -> Counter:
    workdir.mkdir(parents=True, exist_ok=True)
    return klayout_drc.run_deck(gds.resolve(), top, workdir.resolve())


def extract(gds: Path, top: str, workdir: Path) -> Path:
    """LVS netlist of the merged layout (no parasitics; top-level ports from the pin labels)."""
    out = workdir / f"{top}.ext.spice"
    out.unlink(missing_ok=True)
    magic.run(f"""
drc off
gds readonly true
gds read {gds.resolve()}
load {top}
select top cell
extract no all
extract do local
extract unique notopports
extract all
ext2spice lvs
ext2spice -o {out.resolve()} {top}
""", workdir, "extract")
    if not out.exists():
        raise ToolError(f"magic wrote no {out}")
    return out


def lvs(layout: Path, powered_verilog: Path, spice_libs: list[Path], top: str, workdir: Path) -> LvsResult:
    """netgen: the extraction against the powered routed netlist over the cells' SPICE.
    Judged as every cell's LVS is (entwine.checks.lvs.judge): netgen's final result a unique match for
    the top cell, no property error."""
    require("netgen")
    report, js = workdir / "lvs.rpt", workdir / "lvs.json"
    for f in (report, js):
        f.unlink(missing_ok=True)
    reads = "\n".join(f"readnet spice {s.resolve()} $c2" for s in spice_libs)
    tcl = workdir / "lvs.tcl"
    tcl.write_text(f"""set c1 [readnet spice {layout.resolve()}]
set c2 [readnet verilog /dev/null]
{reads}
readnet verilog {powered_verilog.resolve()} $c2
lvs "$c1 {top}" "$c2 {top}" {tech.netgen_setup()} {report.resolve()} -json
""")
    proc = run_netgen(["source", tcl.name], workdir, workdir / "lvs.log", str(tcl), 1200)
    if not report.exists():
        raise ToolError(f"netgen wrote no report ({proc.stderr.strip()[-300:]})")
    return judge_lvs(report.read_text(), js.read_text() if js.exists() else "")


@dataclass
class Timing:
    worst_setup_ns: float | None
    worst_hold_ns: float | None
    unannotated: int          # drivers whose nets have no parasitics
    partly_annotated: int     # drivers whose nets have only part of theirs
    untimed_cells: list       # instances' cells with no Liberty (black boxes)
    report: Path
    worst_window_ns: float | None = None   # the worst setup_falling of a SABL rail to its own CLK fall
    window_pins: int = 0                   # SABL rails checked


def sabl_rail_pins(netlist_text: str) -> list[str]:
    """instance/pin of every data rail of every SABL gate in a gate-level Verilog netlist; an
    instance of a cell the catalogue does not hold raises ValueError."""
    known = {c.name: c for c in catalogue.cells()}
    pins = []
    for cell, inst in re.findall(r"^\s*(entwine_sabl__\w+)\s+(\S+)\s*\(", netlist_text, re.M):
        c = known.get(cell)
        if c is None:
            raise ValueError(f"instance {inst}: no cell {cell} in the catalogue")
        if c.kind == "sabl":
            pins += [f"{inst.lstrip(chr(92))}/{p}" for p in c.data_pins]
    return pins


def sta(views: Views, netlist: Path, spef: Path, sdc: Path, top: str, workdir: Path) -> Timing:
    """OpenSTA on the routed netlist with its OpenRCX parasitics. Without our Liberty our cells are
    black boxes, so only hd-to-hd paths are timed (reported as such)."""
    require("sta")
    workdir.mkdir(parents=True, exist_ok=True)
    libs = [views.hd_lib] + ([views.our_lib] if views.our_lib else [])
    rails = read_with(netlist, sabl_rail_pins) if views.our_lib else []
    rpt = workdir / "sta.rpt"
    tcl = workdir / "sta.tcl"
    tcl.write_text("\n".join([*(f"read_liberty {lib}" for lib in libs),
                              f"read_verilog {netlist.resolve()}", f"link_design {top}", f"read_sdc {sdc.resolve()}",
                              f"read_spef {spef.resolve()}", "set_propagated_clock [all_clocks]",
                              f"report_checks -path_delay max -fields {{slew cap}} -digits 3 > {rpt.name}",
                              f"report_checks -path_delay min -digits 3 >> {rpt.name}",
                              'puts "ENTWINE-WNS-MAX"', "report_worst_slack -max -digits 3",
                              'puts "ENTWINE-WNS-MIN"', "report_worst_slack -min -digits 3",
                              "report_parasitic_annotation", 'puts "ENTWINE-WINDOW"',
                              *libcheck.window_commands(rails), ""]))
    proc = subprocess.run(["sta", "-no_init", "-exit", tcl.name], cwd=workdir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    log = proc.stdout + proc.stderr
    (workdir / "sta.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^Error", log, re.M):
        raise ToolError(f"sta failed (rc {proc.returncode}): {log.strip()[-300:]}")
    return read_sta_log(workdir / "sta.log", rails, rpt)


def read_sta_log(path: Path, rails: list[str], rpt: Path) -> Timing:
    """read_timing of the log file at `path`; its ToolError names the file."""
    with naming(path, ToolError):
        return read_timing(path.read_text(), rails, rpt)


def read_timing(log: str, rails: list[str], rpt: Path) -> Timing:
    """Timing from sta()'s log. Fails closed (ToolError): a slack or annotation line missing or not a
    number; with rails to check, no window section, or a rail without its own report in it."""
    window = []
    if rails:
        if log.count("ENTWINE-WINDOW") != 1:
            raise ToolError(f"sta printed {log.count('ENTWINE-WINDOW') or 'no'} window sections (want one)")
        try:
            window = libcheck.falling_checks(log.split("ENTWINE-WINDOW", 1)[1], rails)
        except (RuntimeError, ValueError) as e:
            raise ToolError(f"sta's window checks: {e}") from None
    none, part = unannotated(log)
    return Timing(slack(log, "MAX"), slack(log, "MIN"), none, part,
                  sorted(set(re.findall(r"module (\S+) not found", log))), rpt,
                  min((c.slack for c in window), default=None), len(window))


def slack(log: str, which: str) -> float | None:
    """Worst slack in ns (the kit Liberty's time unit); None when no path is timed (OpenSTA prints
    an infinite slack then). A missing line, or a slack that is not a number, raises ToolError."""
    m = re.search(rf"^ENTWINE-WNS-{which}\s*\nworst slack (?:max |min )?(\S+)\s*$", log, re.M)
    if not m:
        raise ToolError(f"sta printed no {which} slack")
    try:
        v = float(m.group(1))
    except ValueError:
        raise ToolError(f"sta's {which} slack {m.group(1)!r} is not a number") from None
    if math.isnan(v):
        raise ToolError(f"sta's {which} slack is not a number")
    return None if abs(v) > 1e29 else v


def unannotated(log: str) -> tuple[int, int]:
    """(drivers whose nets got no parasitics from the SPEF, drivers whose nets got only part of
    theirs): report_parasitic_annotation's two summary lines, each wanted exactly once."""
    counts = []
    for kind in ("unannotated", "partially unannotated"):
        m = re.findall(rf"^Found (\d+) {kind} drivers\.?\s*$", log, re.M)
        if len(m) != 1:
            raise ToolError(f"sta printed {len(m) or 'no'} '{kind}' parasitic annotation summaries (want one)")
        counts.append(int(m[0]))
    return counts[0], counts[1]


@dataclass
class Signoff:
    magic_drc: Drc
    klayout: Counter
    lvs: LvsResult
    seconds: dict

    @property
    def clean(self) -> bool:
        return self.magic_drc.count == 0 and sum(self.klayout.values()) == 0 and self.lvs.matched


def sign_off(gds: Path, powered_verilog: Path, spice_libs: list[Path], top: str, workdir: Path) -> Signoff:
    """The three layout checks on one merged GDS (the block or a damaged copy of it)."""
    workdir.mkdir(parents=True, exist_ok=True)
    secs = {}
    t = time.time()
    drc = magic_drc(gds, top, workdir)
    secs["magic_drc"], t = round(time.time() - t, 1), time.time()
    kl = klayout_deck(gds, top, workdir)
    secs["klayout"], t = round(time.time() - t, 1), time.time()
    layout = extract(gds, top, workdir)
    secs["extract"], t = round(time.time() - t, 1), time.time()
    res = lvs(layout, powered_verilog, spice_libs, top, workdir)
    secs["lvs"] = round(time.time() - t, 1)
    return Signoff(drc, kl, res, secs)
