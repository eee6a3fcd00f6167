"""Magic in batch: DRC, extraction, ext2spice (LVS and parasitic), GDS and LEF, each run in an
explicit work folder. Magic exits 0 on Tcl errors, so every run is judged from its own log; a run
that Magic does not end itself (a signal, a non-zero exit) is a failure naming the signal, the last
line Magic wrote and the core file it left (README, "Tools as installed")."""
from __future__ import annotations

import os
import re
import resource
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .readerror import naming, read_with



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
# Tcl's stdout is fully buffered when it is not a terminal: line buffering puts each of our marker
# lines in the log as it is printed, so a run that dies shows how far it came.
PRELUDE = "locking disable\nfconfigure stdout -buffering line\n"
DONE = "ENTWINE-DONE"


def script_text(script: str) -> str:
    """The whole Tcl file a run hands Magic: the prelude, `script`, the end marker, quit."""
    return PRELUDE + script + f"\nputs \"{DONE}\"\nquit -noprompt\n"


def _allow_core() -> None:
    """In the child before exec: a crash writes its core file (the soft limit raised to the hard one)."""
    _, hard = resource.getrlimit(resource.RLIMIT_CORE)
    resource.setrlimit(resource.RLIMIT_CORE, (hard, hard))


def launch(tcl: Path, workdir: Path, log: Path, timeout: int = 600, env: dict | None = None) -> tuple[int, int]:
    """Magic on the Tcl file `tcl` in `workdir`, stdout and stderr into `log` as Magic writes them
    (a file outlives a crash; one stream keeps them in order). Returns (exit status, pid); a negative
    status is the signal that ended Magic. Past `timeout` seconds Magic is killed and ToolError raised."""
    with open("/dev/null") as devnull, open(log, "w") as out:
        proc = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), tcl.name],
                                cwd=workdir, stdin=devnull, stdout=out, stderr=subprocess.STDOUT,
                                preexec_fn=_allow_core, env=env)
        try:
            return proc.wait(timeout=timeout), proc.pid
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.wait()
            raise ToolError(f"magic script {tcl} ran past {timeout} s (killed; log {log})") from None


def ended_by(status: int) -> str:
    """'SIGSEGV' for a run a signal ended, 'exit status N' otherwise."""
    if status < 0:
        try:
            return signal.Signals(-status).name
        except ValueError:
            return f"signal {-status}"
    return f"exit status {status}"


def core_pattern() -> str:
    try:
        return Path("/proc/sys/kernel/core_pattern").read_text().strip()
    except OSError:
        return "unknown"


def keep_core(workdir: Path, name: str, pid: int) -> str:
    """After a crash: the kernel's core file in `workdir` (core_pattern 'core': 'core', or
    'core.<pid>' with core_uses_pid) renamed <name>.core and, where gdb is on PATH, its backtrace
    written to <name>.backtrace. Returns what was kept, or why nothing was, for the error message."""
    found = [c for c in (workdir / f"core.{pid}", workdir / "core") if c.is_file()]
    if not found:
        return f"no core file in {workdir} (kernel core_pattern {core_pattern()!r})"
    core = found[0].rename(workdir / f"{name}.core")
    if not shutil.which("gdb"):
        return f"core {core}; gdb is not on PATH, so no backtrace"
    trace = subprocess.run(["gdb", "-batch", "-c", str(core), "-ex", "bt"], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, timeout=300).stdout
    (workdir / f"{name}.backtrace").write_text(trace)
    frames = dict(re.findall(r"^#(\d+)\s+(?:0x[0-9a-f]+ in )?(\S+) \(", trace, re.M))   # gdb prints frame 0 twice
    frames = [frames[k] for k in sorted(frames, key=int)][:4]
    return f"core {core}, backtrace {workdir / name}.backtrace: {' <- '.join(frames) or 'no frame read'}"


def last_line(log: str) -> str:
    lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
    return lines[-1] if lines else "no output"


def run(script: str, workdir: Path, name: str, timeout: int = 600) -> str:
    """Run a Tcl script in `workdir`; return the log, or raise naming what went wrong (with
    Magic's exit status and log file, so a crash is told from a script error)."""
    require("magic")
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script_text(script))
    log_path = workdir / f"{name}.log"
    rc, pid = launch(tcl, workdir, log_path, timeout)
    log = log_path.read_text(errors="replace")
    status = f"{ended_by(rc)}, log {log_path}"
    if rc != 0:   # Magic ends a script it finished with `quit`, status 0: anything else is a crash
        core = keep_core(workdir, name, pid) if rc < 0 else "no signal, so no core"
        raise ToolError(f"magic script {tcl} died ({status}; {core}); the last line it wrote: {last_line(log)!r}")
    if "Error parsing" in log or re.search(r"^Error", log, re.M) and DONE not in log:
        raise ToolError(f"magic script {tcl} failed ({status}): {_first_error(log)}")
    if DONE not in log:
        raise ToolError(f"magic script {tcl} stopped early ({status}): {_first_error(log)}")
    # `load` of a cell with no file makes a new, empty one, which is clean, extracts to nothing and
    # writes an empty GDS: a missing input must never be checked as an empty cell
    lost = re.findall(r"^Cell (\S+) couldn't be read", log, re.M)
    if lost or re.search(r"^Creating new cell", log, re.M):
        raise ToolError(f"magic script {tcl} could not read cell {', '.join(lost) or '(a new empty one was made)'}: "
                        f"its .mag is missing or unreadable ({status})")
    if not re.search(r"Loading \"?sky130A\"? Device Generator|Technology: sky130A|tech sky130A|sky130A", log):
        raise ToolError(f"magic did not load the sky130A technology (see {log_path})")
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


def drc_script(top: str) -> str:
    """drc(full) of `top`: the count, then every rule with its boxes (read by read_drc)."""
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


def read_drc_log(log: Path, what: str) -> DrcResult:
    """The DRC result in a DRC script's log file; a log read_drc cannot read raises ToolError naming it."""
    with naming(log, ToolError):
        return _parse_drc(log.read_text(errors="replace"), what)


def drc(cell: str, workdir: Path) -> DrcResult:
    """drc(full) of `cell` (.mag in workdir)."""
    run(drc_script(cell), workdir, f"{cell}.drc")
    return read_drc_log(workdir / f"{cell}.drc.log", cell)


def extract_script(cell: str, ext_dir: Path, lvs: Path, pex: Path) -> str:
    """Extraction of `cell` into ext_dir; the LVS netlist to `lvs`, every parasitic capacitance
    (cthresh 0) to `pex`."""
    return f"""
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
"""


def extract(cell: str, workdir: Path, ext_dir: Path, spice_dir: Path) -> tuple[Path, Path]:
    """Extract `cell` (.mag in workdir); write the LVS netlist and the netlist with every
    parasitic capacitance (cthresh 0) into spice_dir."""
    ext_dir.mkdir(parents=True, exist_ok=True)
    spice_dir.mkdir(parents=True, exist_ok=True)
    lvs, pex = spice_dir / f"{cell}.lvs.spice", spice_dir / f"{cell}.pex.spice"
    run(extract_script(cell, ext_dir, lvs, pex), workdir, f"{cell}.extract")
    for f in (lvs, pex):
        if not f.exists():
            raise ToolError(f"magic wrote no {f.name}")
    pex.write_text(read_with(pex, canonical_netlist))
    return lvs, pex


def canonical_netlist(text: str) -> str:
    """The same circuit in one order: Magic lists the parasitic capacitors (and may list devices)
    in an order that changes from run to run, and ngspice's results move in the fourth digit with
    the element order, so views measured from the netlist would not be reproducible. Devices and
    capacitors are sorted by their connections and values and renumbered; terminals of a
    capacitor are put in name order. A netlist without its .ends line raises ValueError."""
    lines = text.splitlines()
    head = [l for l in lines if not l[:1] in ("X", "C")]
    devices = sorted(l.split(None, 1)[1] for l in lines if l.startswith("X"))
    caps = []
    for l in lines:
        if l.startswith("C"):
            _, a, b, *rest = l.split()
            caps.append(" ".join([*sorted((a, b)), *rest]))
    caps.sort()
    end = next((k for k, l in enumerate(head) if l.lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("no .ends line: the netlist is cut")
    body = [f"X{k} {d}" for k, d in enumerate(devices)] + [f"C{k} {c}" for k, c in enumerate(caps)]
    return "\n".join(head[:end] + body + head[end:]) + "\n"


def gds_script(cell: str, gds: Path) -> str:
    return f"""
load {cell}
select top cell
gds write {gds}
"""


def write_gds(cell: str, workdir: Path, gds_dir: Path) -> Path:
    """GDS of `cell` (kit neighbours keep the kit's own GDS, as in a real merged layout)."""
    gds_dir.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{cell}.gds"
    run(gds_script(cell, gds), workdir, f"{cell}.gds")
    if not gds.exists():
        raise ToolError(f"magic wrote no {gds.name}")
    return gds


def lef_script(cell: str, lef: Path) -> str:
    """Magic's `lef write` of `cell`, without -hide. With -hide (setback >= 0), Magic 8.3.629's
    lefWriteMacro paints each routing layer's obstruction from a rectangle whose bottom and top it
    never sets when the layer has no paint in the cell (lefWrite.c line 1873 sets x only): it paints
    from whatever the stack held. When that top lies below the tile plane, DBPaint's merge walks off
    the plane's bottom edge and Magic dies with SIGSEGV (segfault at 0x2b, DBMergeNMTiles0 <- DBPaint
    <- lefWriteMacro). What the stack holds there moves with the environment's size and the address
    space's random layout, so the crash came and went between machines and runs. Counts, backtrace
    and the runs that measured them: README, "Tools as installed"."""
    return f"""
load {cell}
select top cell
lef write {lef}
"""


def write_lef(cell: str, workdir: Path, lef_dir: Path) -> Path:
    """Abstract view of `cell` (size, class, site, pins from its port labels, OBS its other shapes):
    what the area reader and the LEF test read. The library LEF is written apart (entwine.views.lef)."""
    lef_dir.mkdir(parents=True, exist_ok=True)
    lef = lef_dir / f"{cell}.lef"
    lef.unlink(missing_ok=True)
    run(lef_script(cell, lef), workdir, f"{cell}.lef")
    if not lef.exists():
        raise ToolError(f"magic wrote no {lef.name}")
    return lef
