"""Magic in batch: DRC, extraction, ext2spice (LVS and parasitic), GDS and LEF, each run in an
explicit work folder. Magic exits 0 on Tcl errors, so every run is judged from its own log."""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tech



class ToolError(RuntimeError):
    pass


def require(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise tech.SetupError(f"{tool} is not on PATH")
    return path


# Magic locks each .mag it reads (fcntl) and opens a file another process holds read-only. Our
# runs never save a cell, and parallel runs all read the kit's neighbour cells (taps, inv_1), so
# locks would only couple the runs to each other and to the file system's lock support: off.
PRELUDE = "locking disable\n"


def run(script: str, workdir: Path, name: str, timeout: int = 600) -> str:
    """Run a Tcl script in `workdir`; return the log, or raise naming what went wrong (with
    Magic's exit status and log file, so a crash is told from a script error)."""
    require("magic")
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(PRELUDE + script + "\nputs \"ENTWINE-DONE\"\nquit -noprompt\n")
    with open("/dev/null") as devnull:
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), tcl.name],
                              cwd=workdir, stdin=devnull, capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    status = f"exit status {proc.returncode}, log {workdir / name}.log"
    if "Error parsing" in log or re.search(r"^Error", log, re.M) and "ENTWINE-DONE" not in log:
        raise ToolError(f"magic script {tcl} failed ({status}): {_first_error(log)}")
    if "ENTWINE-DONE" not in log:
        raise ToolError(f"magic script {tcl} stopped early ({status}): {_first_error(log)}")
    # `load` of a cell with no file makes a new, empty one, which is clean, extracts to nothing and
    # writes an empty GDS: a missing input must never be checked as an empty cell
    lost = re.findall(r"^Cell (\S+) couldn't be read", log, re.M)
    if lost or re.search(r"^Creating new cell", log, re.M):
        raise ToolError(f"magic script {tcl} could not read cell {', '.join(lost) or '(a new empty one was made)'}: "
                        f"its .mag is missing or unreadable ({status})")
    if not re.search(r"Loading \"?sky130A\"? Device Generator|Technology: sky130A|tech sky130A|sky130A", log):
        raise ToolError(f"magic did not load the sky130A technology (see {workdir / name}.log)")
    return log


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if "rror" in line:
            return line.strip()
    return log.strip().splitlines()[-1] if log.strip() else "no output"


DRC_PRELUDE = """
drc style drc(full)
if {[drc list style] ne "drc(full)"} {
    puts "ENTWINE-DRCSTYLE [drc list style]"
    error "drc style is not drc(full)"
}
"""


@dataclass
class DrcResult:
    count: int
    errors: list  # [(rule text, [boxes])]


def _drc_block(top: str) -> str:
    return f"""
load {top}
select top cell
{DRC_PRELUDE}
drc check
drc catchup
set n [drc list count total]
puts "ENTWINE-DRC-COUNT $n"
foreach e [drc listall why] {{ puts "ENTWINE-DRC-WHY $e" }}
"""


DRC_MARK = "ENTWINE-DRC-"


def read_drc(log: str, what: str, kind: str) -> tuple[int, list[str]]:
    """(error count, the text of every `ENTWINE-DRC-<kind> ...` line) from a DRC script's log. Fails
    closed: exactly one `ENTWINE-DRC-COUNT <n>` line; every other line of ours must be a `kind` line
    (a cut or unknown one is an error, never skipped); a count of 0 with errors listed, or errors
    counted but none listed, is an error, since then the log is not what the script printed."""
    counts, listed = [], []
    for line in log.splitlines():
        if not line.startswith(DRC_MARK):
            continue
        word, _, rest = line[len(DRC_MARK):].partition(" ")
        if word == "COUNT" and re.fullmatch(r"\d+", rest.strip()):
            counts.append(int(rest))
        elif word == kind and rest.strip():
            listed.append(rest)
        else:
            raise ToolError(f"{what}: unreadable DRC line in magic's log: {line[:120]!r}")
    if len(counts) != 1:
        raise ToolError(f"{what}: magic printed {len(counts) or 'no'} DRC count lines (want one)")
    if (counts[0] == 0) != (not listed):
        raise ToolError(f"{what}: magic counted {counts[0]} DRC errors but listed {len(listed)} {kind} lines")
    return counts[0], listed


def _parse_drc(log: str, what: str = "cell") -> DrcResult:
    return DrcResult(*read_drc(log, what, "WHY"))


def drc(cell: str, workdir: Path) -> DrcResult:
    return _parse_drc(run(_drc_block(cell), workdir, f"{cell}.drc"), cell)


def extract(cell: str, workdir: Path, ext_dir: Path, spice_dir: Path) -> tuple[Path, Path]:
    """Extract `cell` (.mag in workdir); write the LVS netlist and the netlist with every
    parasitic capacitance (cthresh 0) into spice_dir."""
    ext_dir.mkdir(parents=True, exist_ok=True)
    spice_dir.mkdir(parents=True, exist_ok=True)
    lvs, pex = spice_dir / f"{cell}.lvs.spice", spice_dir / f"{cell}.pex.spice"
    run(f"""
load {cell}
select top cell
extract path {ext_dir}
extract all
ext2spice lvs
ext2spice -p {ext_dir} -o {lvs}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice -p {ext_dir} -o {pex}
""", workdir, f"{cell}.extract")
    for f in (lvs, pex):
        if not f.exists():
            raise ToolError(f"magic wrote no {f.name}")
    pex.write_text(canonical_netlist(pex.read_text()))
    return lvs, pex


def canonical_netlist(text: str) -> str:
    """The same circuit in one order: Magic lists the parasitic capacitors (and may list devices)
    in an order that changes from run to run, and ngspice's results move in the fourth digit with
    the element order, so views measured from the netlist would not be reproducible. Devices and
    capacitors are sorted by their connections and values and renumbered; terminals of a
    capacitor are put in name order."""
    lines = text.splitlines()
    head = [l for l in lines if not l[:1] in ("X", "C")]
    devices = sorted(l.split(None, 1)[1] for l in lines if l.startswith("X"))
    caps = []
    for l in lines:
        if l.startswith("C"):
            _, a, b, *rest = l.split()
            caps.append(" ".join([*sorted((a, b)), *rest]))
    caps.sort()
    end = next(k for k, l in enumerate(head) if l.lower().startswith(".ends"))
    body = [f"X{k} {d}" for k, d in enumerate(devices)] + [f"C{k} {c}" for k, c in enumerate(caps)]
    return "\n".join(head[:end] + body + head[end:]) + "\n"


def write_gds(cell: str, workdir: Path, gds_dir: Path) -> Path:
    """GDS of `cell` (kit neighbours keep the kit's own GDS, as in a real merged layout)."""
    gds_dir.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{cell}.gds"
    run(f"""
load {cell}
select top cell
gds write {gds}
""", workdir, f"{cell}.gds")
    if not gds.exists():
        raise ToolError(f"magic wrote no {gds.name}")
    return gds


def write_lef(cell: str, workdir: Path, lef_dir: Path) -> Path:
    """Abstract view of `cell`: pins from its port labels, internal shapes hidden as OBS."""
    lef_dir.mkdir(parents=True, exist_ok=True)
    lef = lef_dir / f"{cell}.lef"
    lef.unlink(missing_ok=True)
    run(f"""
load {cell}
select top cell
lef write {lef} -hide
""", workdir, f"{cell}.lef")
    if not lef.exists():
        raise ToolError(f"magic wrote no {lef.name}")
    return lef
