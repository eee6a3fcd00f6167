"""Checks of a written Liberty file: OpenSTA and yosys read it clean, and one arc per cell
(CLK -> Q rise) re-simulated off the table grid agrees with the table's bilinear interpolation.

The Liberty reading here is the little the checks need (groups by brace matching, one table), not
a general parser.
"""
from __future__ import annotations

import concurrent.futures
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, cores, spice
from ..catalogue import Cell
from ..magic import require
from ..readerror import reading, section
from . import char_static, characterize
from . import charbench as cb

TOLERANCE = 0.10


# --- reading tables back -----------------------------------------------------------------------------

def group_body(text: str, start: int) -> str:
    """The text between the brace that opens after `start` and its matching close; a group that
    does not close (a cut file) raises ValueError naming its head."""
    open_at = text.find("{", start)
    head = " ".join(text[start:open_at if open_at >= 0 else start + 60].split())
    if open_at < 0:
        raise ValueError(f"{head}: no group opens")
    depth = 0
    for k in range(open_at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[open_at + 1:k]
    raise ValueError(f"{head}: the group does not close (unbalanced braces)")


def find_group(text: str, kind: str, name: str) -> str | None:
    m = re.search(rf'\b{kind}\s*\(\s*"{re.escape(name)}"\s*\)\s*\{{', text)
    return group_body(text, m.start()) if m else None


def required_group(text: str, kind: str, name: str) -> str:
    """find_group's body; a group that is not there raises ValueError naming it."""
    body = find_group(text, kind, name)
    if body is None:
        raise ValueError(f'no {kind} ("{name}") group')
    return body


def pin_group(text: str, cell: str, pin: str) -> str:
    """The body of a cell's pin group; a cell or pin missing raises ValueError naming it."""
    body = required_group(text, "cell", cell)
    with section(f'cell "{cell}"'):
        return required_group(body, "pin", pin)


def matching_group(groups: list[str], kind: str, **attributes: str) -> str:
    """The first of `groups` (bodies of `kind` groups) whose attributes are `attributes`; none
    raises ValueError naming what was looked for."""
    for g in groups:
        if all(attribute(g, k) == v for k, v in attributes.items()):
            return g
    raise ValueError(f"no {kind} group with " + ", ".join(f"{k} {v}" for k, v in attributes.items()))


def timing_groups(pin_body: str) -> list[str]:
    return [group_body(pin_body, m.start()) for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_body)]


def attribute(body: str, name: str) -> str | None:
    m = re.search(rf'\b{name}\s*:\s*"?([^";]*)"?\s*;', body)
    return m.group(1) if m else None


def numbers(s: str, what: str = "a Liberty list") -> list[float]:
    """The comma-separated numbers of a Liberty string; a word or a cut number raises ValueError."""
    try:
        return [float(v) for v in re.split(r"[,\s\\\"]+", s) if v]
    except ValueError:
        raise ValueError(f"{what}: not a list of numbers: {s[:80]!r}") from None


def number(s: str, what: str) -> float:
    """One Liberty number (an attribute's value); anything else raises ValueError naming `what`."""
    values = numbers(s, what)
    if len(values) != 1:
        raise ValueError(f"{what}: not one number: {s[:80]!r}")
    return values[0]


def attribute_number(body: str, name: str) -> float | None:
    """An attribute's number; None when the group has no such attribute (or it is empty), a value
    that is not one number raises ValueError naming it."""
    value = attribute(body, name)
    return number(value, name) if value else None


def read_table(body: str, name: str) -> tuple[list, list, list] | None:
    """(index_1, index_2, values rows) of the table `name` in a group, or None when the group has no
    such table. A table that is there but not whole (no index_1, index_2 or values, a value that is
    not a number, rows that do not fill the index grid) raises ValueError naming it."""
    m = re.search(rf"\b{name}\s*\([^)]*\)\s*\{{", body)
    if not m:
        return None
    t = group_body(body, m.start())
    parts = {k: re.search(rf'\b{k}\s*\((.*?)\)\s*;', t, re.S) for k in ("index_1", "index_2", "values")}
    missing = [k for k, v in parts.items() if not v]
    if missing:
        raise ValueError(f"table {name}: no {', '.join(missing)}")
    idx1, idx2 = (numbers(parts[k].group(1), f"table {name} {k}") for k in ("index_1", "index_2"))
    rows = [numbers(r, f"table {name} values") for r in re.findall(r'"([^"]*)"', parts["values"].group(1))]
    if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows) or len(idx1) < 2 or len(idx2) < 2:
        raise ValueError(f"table {name}: {len(rows)} rows of {sorted({len(r) for r in rows})} values "
                         f"for a {len(idx1)} x {len(idx2)} index grid")
    return idx1, idx2, rows


def arc_table(text: str, cell: str, pin: str, related: str, timing_type: str, name: str):
    """(index_1, index_2, values) of one table of one arc, or None. A ValueError names the arc
    (cell / pin / timing) it was raised in."""
    with section(f'cell "{cell}" / pin "{pin}" / timing {related} {timing_type}'):
        cell_body = find_group(text, "cell", cell)
        pin_body = cell_body and find_group(cell_body, "pin", pin)
        if not pin_body:
            return None
        for t in timing_groups(pin_body):
            if attribute(t, "related_pin") == related and attribute(t, "timing_type") == timing_type:
                return read_table(t, name)
    return None


# --- re-simulation off the grid ----------------------------------------------------------------------

@dataclass(frozen=True)
class Resim:
    cell: str
    slew: float     # ns
    load: float     # pF
    delay: float    # ns: the checked arc's rise delay (slowest vector)


def checked_arc(cell: Cell) -> tuple[str, str, str]:
    """(output, related pin, timing_type) of the arc re-simulated: CLK -> Q rise for a clocked
    cell, the input's rising arc for the exit cell and the clock buffer."""
    if cell.clocked:
        return "Q", "CLK", "rising_edge"
    return cell.outputs[0], cell.inputs[0], "combinational" if cell.kind == "clkbuf" else "combinational_rise"


def off_grid(index: list, k: int) -> float:
    """Geometric midpoint of index[k] and index[k + 1]: between grid points on hd's log-spaced axes."""
    return (index[k] * index[k + 1]) ** 0.5


def resim_deck(cell: Cell, netlist: Path, corner: spice.Corner, slew: float, load: float, max_load: float,
               nominal: float) -> tuple[str, list[str]]:
    """One transient at (slew, load) (s, F), fresh from the characterization's benches: a clocked
    cell's every Q = 1 vector launched by CLK (early inputs at the grid's nominal slew); a static
    cell's event sequence. Returns the deck and the names of the rise delays it measures."""
    settle = cb.SETTLE_BASE + cb.PROBE_SETTLE * load / max_load
    if cell.clocked:
        cycles = [characterize.Cycle(cb.env_key(env), slew) for env, f in cell.truth_table() if f]
        sources, marks, tstop = characterize.timeline(cell, cycles, corner.vdd, settle, nominal)
        meas = [ln for k, m in enumerate(marks) for ln in characterize.clk_cycle_meas(f"r{k}", "Q", m, corner.vdd)[:1]]
        names = [f"r{k}rd" for k in range(len(marks))]
    else:
        events = char_static.events_for(cell, slew, nominal)
        sources, meas, tstop = char_static.point_lines(cell, events, load, settle, corner.vdd, "r", False)
        out, related, _ = checked_arc(cell)
        names = [f"re{k}d" for k, ev in enumerate(events) if ev.out == out and ev.pin == related and ev.out_edge == "rise"]
    head = cb.deck_head(cell, netlist, corner, sources, load)
    return cb.deck_text(head, cb.run_point(cell, sources, load, tstop, meas)), names


def resimulate_cell(name: str, corner_key: str, spice_dir: Path = cb.SPICE_DIR, work: Path = cb.CHAR_DIR) -> Resim:
    cell, corner = catalogue.cell(name), spice.CORNERS[corner_key]
    slews, loads = cb.grid_for(cell, corner)
    slew, load = off_grid(slews, 3), off_grid(loads, 2)
    netlist = spice_dir / f"{cell.name}.pex.spice"
    deck, names = resim_deck(cell, netlist, corner, slew * 1e-9, load * 1e-12, loads[-1] * 1e-12,
                             slews[cb.NOMINAL_SLEW_INDEX] * 1e-9)
    meas = cb.run_deck(deck, work / corner_key, f"{cell.name}.resim.{corner.models}")
    missing = [n for n in names if n not in meas]
    if missing or not names:
        raise cb.CharError(f"{name}: re-simulation did not measure {missing or 'any arc'}")
    return Resim(name, slew, load, max(meas[n] for n in names) * 1e9)


def _resim_job(args) -> Resim:
    return resimulate_cell(*args)


def resimulate_library(corner_key: str, jobs: int | None = None, names: list[str] | None = None) -> list[Resim]:
    names = names or [c.name for c in catalogue.cells()]
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores.jobs(jobs)) as pool:
        return list(pool.map(_resim_job, [(n, corner_key) for n in names]))


def resim_failures(lib_text: str, resims: list[Resim], tolerance: float = TOLERANCE) -> list[str]:
    """Cells whose checked arc's cell_rise table, interpolated at the re-simulated point, is off
    by more than `tolerance` of the re-simulated delay (or missing)."""
    done = {r.cell for r in resims}
    fails = [f"{n}: not re-simulated" for n in re.findall(r'\bcell\s*\(\s*"([^"]+)"\s*\)', lib_text) if n not in done]
    for r in resims:
        out, related, kind = checked_arc(catalogue.cell(r.cell))
        try:
            tab = arc_table(lib_text, r.cell, out, related, kind, "cell_rise")
        except ValueError as e:
            fails.append(f"{r.cell}: {e}")     # e names the arc's cell, pin and timing group
            continue
        if tab is None:
            fails.append(f"{r.cell}: no {related} -> {out} {kind} cell_rise table")
            continue
        if not r.delay > 0:
            fails.append(f"{r.cell}: re-simulated delay {r.delay} ns is no delay")
            continue
        predicted = cb.bilinear(tab[0], tab[1], tab[2], r.slew, r.load)
        err = abs(predicted - r.delay) / r.delay
        if err > tolerance:
            fails.append(f"{r.cell}: {related} -> {out} rise at {r.slew:.4f} ns, {r.load:.5f} pF: table "
                         f"{predicted:.4f} ns, ngspice {r.delay:.4f} ns ({err * 100:.1f} % off)")
    return fails


# --- the tools read it -------------------------------------------------------------------------------

def check_netlist(lib_text: str, module: str = "entwine_liberty_check") -> str:
    """Verilog instantiating every cell of the file once, every pin on a port, CLK shared."""
    names = re.findall(r'\bcell\s*\(\s*"([^"]+)"\s*\)', lib_text)
    unknown = sorted(set(names) - {c.name for c in catalogue.cells()})
    if unknown:
        raise ValueError(f'cell "{unknown[0]}": not a cell of the catalogue')
    ports, body = ["CLK"], []
    decl = ["  input CLK;"]
    for k, name in enumerate(names):
        cell = catalogue.cell(name)
        conns = [".CLK(CLK)"] if cell.clocked else []
        for p in cell.data_pins:
            ports.append(f"u{k}_{p}")
            decl.append(f"  input u{k}_{p};")
            conns.append(f".{p}(u{k}_{p})")
        for p in cell.outputs:
            ports.append(f"u{k}_{p}")
            decl.append(f"  output u{k}_{p};")
            conns.append(f".{p}(u{k}_{p})")
        body.append(f"  {name} u{k} ({', '.join(conns)});")
    return "\n".join([f"module {module} ({', '.join(ports)});", *decl, *body, "endmodule", ""])


def run_sta(commands: list[str], files: dict | None = None) -> tuple[int, str]:
    """OpenSTA on a script of `commands` in a scratch folder; `files` (name -> text) are written
    there first, and "{dir}" in a command stands for that folder. Returns (exit code, output)."""
    require("sta")
    with tempfile.TemporaryDirectory() as tmp:
        for name, text in (files or {}).items():
            (Path(tmp) / name).write_text(text)
        tcl = Path(tmp) / "run.tcl"
        tcl.write_text("\n".join(c.replace("{dir}", tmp) for c in commands) + "\n")
        proc = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=600)
    return proc.returncode, proc.stdout + proc.stderr


def library_name(text: str) -> str:
    """The name of a Liberty text's `library ("...")` group."""
    m = re.search(r'\blibrary\s*\(\s*"([^"]+)"', text)
    if not m:
        raise ValueError('no library ("...") group')
    return m.group(1)


def opensta_read(lib: Path) -> tuple[int, str]:
    """OpenSTA reads the file, reports every cell, links one instance of each and times it. A file
    without its library name or with a cell the catalogue lacks raises ReadError naming it."""
    text = lib.read_text()
    with reading(lib):
        lib_name, netlist = library_name(text), check_netlist(text)
    return run_sta([
        f"if {{[catch {{read_liberty {lib}}} e]}} {{ puts \"Error: $e\"; exit 1 }}",
        f"foreach c [get_lib_cells {lib_name}/*] {{ report_lib_cell [get_full_name $c] }}",
        "read_verilog {dir}/check.v", "link_design entwine_liberty_check",
        "create_clock -name clk -period 10 [get_ports CLK]",
        "set_input_delay 1 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]",
        "set_output_delay 1 -clock clk [all_outputs]",
        "set_load 0.005 [all_outputs]",
        "report_checks -path_delay min_max", "report_power"], {"check.v": netlist})


def yosys_read(lib: Path) -> tuple[int, str]:
    """yosys's full Liberty parse (not -lib: that skips the functions), then lists the modules."""
    require("yosys")
    proc = subprocess.run(["yosys", "-p", f"read_liberty {lib}; ls"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    return proc.returncode, proc.stdout + proc.stderr


# --- a timed chain: entry -> and2 -> xor2 -> exit between hd registers ----------------------------------

CHAIN_CASE = Path(__file__).resolve().parents[2] / "tests" / "cases"
CHAIN_STAGES = ("ina", "g_and", "g_xor", "out")      # instance names in tests/cases/sta_chain.v, in order


@dataclass(frozen=True)
class ChainPath:
    report: str                 # OpenSTA's report_checks text of the path through the chain
    points: list                # (instance/pin, arrival ns) along the path
    slack: float                # ns

    def arrival(self, pin: str) -> float:
        return next(t for p, t in self.points if p == pin)

    def stages(self) -> list:
        """Instance names along the path, in order, each once."""
        out: list = []
        for p, _ in self.points:
            inst = p.split("/")[0]
            if not out or out[-1] != inst:
                out.append(inst)
        return out


def parse_path(report: str) -> ChainPath:
    """Points (pin, arrival) and slack of the first path in a report_checks text."""
    found = (re.search(r"(-?\d+\.\d+)\s+[v^]\s+(\S+/\S+)", ln) for ln in report.splitlines())
    points = [(m.group(2), float(m.group(1))) for m in found if m]
    m = re.search(r"^\s*(-?\d+\.\d+)\s+slack", report, re.M)
    if not m or not points:
        raise ValueError(f"no timed path in the report: {report[-500:]}")
    return ChainPath(report, points, float(m.group(1)))


def design_commands(hd_lib: Path, lib: Path, verilog, top: str, sdc) -> list[str]:
    """OpenSTA's set-up of a design timed with the kit's hd Liberty and ours: read, link, constrain,
    propagated clocks."""
    return [f"read_liberty {hd_lib}", f"read_liberty {lib}", f"read_verilog {verilog}", f"link_design {top}",
            f"read_sdc {sdc}", "set_propagated_clock [all_clocks]"]


def opensta_chain(lib: Path, hd_lib: Path) -> ChainPath:
    """OpenSTA times tests/cases/sta_chain.v (hd flops, our entry, and2, xor2, exit) under one clock
    and reports the path through the three SABL stages into the capturing hd flop."""
    through = " ".join(f"-through [get_pins {i}/Q]" for i in CHAIN_STAGES[1:])
    rc, out = run_sta([
        *design_commands(hd_lib, lib, CHAIN_CASE / "sta_chain.v", "sta_chain", CHAIN_CASE / "sta_chain.sdc"),
        'puts "ENTWINE-PATH"', f"report_checks -path_delay max {through} -fields {{slew cap input_pins}} -digits 3"])
    problems = read_problems(rc, out)
    if problems:
        raise RuntimeError(f"OpenSTA on the chain: {problems[:5]}")
    return parse_path(out.split("ENTWINE-PATH", 1)[1])


@dataclass(frozen=True)
class Check:
    endpoint: str          # instance/pin
    required: float        # ns
    arrival: float
    slack: float


def read_check(report: str, endpoint: str) -> Check:
    """The first (worst) path of a report_checks text: its required and arrival times and slack."""
    req = re.search(r"^\s*(-?\d+\.\d+)\s+data required time", report, re.M)
    arr = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", report, re.M)
    slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack", report, re.M)
    if not (req and arr and slack):
        raise ValueError(f"no timed path to {endpoint}: {report[-300:]}")
    return Check(endpoint, float(req.group(1)), float(arr.group(1)), float(slack.group(1)))


def window_commands(pins: list[str]) -> list[str]:
    """OpenSTA commands that report every setup check at each instance/pin (read by falling_checks)."""
    out = []
    for p in pins:
        out += [f'puts "ENTWINE-PIN {p}"',
                f"report_checks -path_delay max -to [get_pins {{{p}}}] -group_path_count 50 -endpoint_path_count 50 -digits 3"]
    return out


def falling_checks(output: str, pins: list[str] | None = None) -> list[Check]:
    """Per pin of window_commands' output, the worst setup check captured by a falling clock edge: on a
    SABL rail, its setup_falling to the cell's own CLK fall (the issue "OpenSTA must fail what fails"). A pin
    with paths but none of
    them so captured is an error (its rail would be checked against the next CLK rise only); a pin with
    no path at all (a rail held low by a constant) has no check and is left out. With `pins` (what
    window_commands was given), each must have its section, once, and no other: a pin whose report is
    missing was not checked, which is an error, not a pass."""
    checks = []
    parts = output.split("ENTWINE-PIN ")[1:]
    if pins is not None:
        got = [part.split()[0] if part.split() else "" for part in parts]
        if sorted(got) != sorted(pins):
            lost = sorted(set(pins) - set(got)) or sorted(set(got) - set(pins)) or "a pin twice"
            raise RuntimeError(f"OpenSTA's window report does not hold one section per pin: {lost}")
    for part in parts:
        pin = part.split()[0]
        if "Startpoint:" not in part and "No paths found" in part:
            continue
        falls = [read_check(path, pin) for path in part.split("Startpoint:")[1:]
                 if re.search(r"data arrival time.*?\(fall edge\)", path, re.S)]
        if not falls:
            raise RuntimeError(f"OpenSTA checks {pin} against no falling clock edge")
        checks.append(min(falls, key=lambda c: c.slack))
    return checks


def opensta_window_checks(lib: Path, hd_lib: Path, verilog: Path, top: str, sdc: Path, pins: list[str]) -> list[Check]:
    """falling_checks of a design's pins, with our Liberty and the kit's hd one."""
    rc, out = run_sta([*design_commands(hd_lib, lib, verilog, top, sdc), *window_commands(pins)])
    problems = read_problems(rc, out)
    if problems:
        raise RuntimeError(f"OpenSTA on {top}: {problems[:3]}")
    return falling_checks(out, pins)


def opensta_pulse_slack(lib: Path, cell: Cell, high: float, period: float) -> float:
    """OpenSTA's min-pulse-width slack (ns) at the CLK pin of one instance of `cell`, clocked with
    `high` ns of evaluation in a `period` ns cycle."""
    pins = [*cell.data_pins, "CLK", *cell.outputs]
    ports = ["clk" if p == "CLK" else p.lower() for p in pins]
    ins = len(pins) - len(cell.outputs)
    verilog = "\n".join([f"module pw ({', '.join(ports)});", f"  input {', '.join(ports[:ins])};",
                         f"  output {', '.join(ports[ins:])};",
                         f"  {cell.name} u ({', '.join(f'.{p}({q})' for p, q in zip(pins, ports))});", "endmodule", ""])
    rc, out = run_sta([f"read_liberty {lib}", "read_verilog {dir}/pw.v", "link_design pw",
                       f"create_clock -name clk -period {period} -waveform {{0 {high}}} [get_ports clk]",
                       "report_check_types -min_pulse_width -verbose"], {"pw.v": verilog})
    m = re.search(r"required pulse width \(high\).*?(-?\d+\.\d+)\s+slack", out, re.S)
    if read_problems(rc, out) or not m:
        raise RuntimeError(f"OpenSTA printed no CLK pulse-width check for {cell.name}: {out[-500:]}")
    return float(m.group(1))


def read_problems(rc: int, output: str) -> list[str]:
    """Warnings and errors in a tool's output (and a non-zero exit)."""
    bad = [ln.strip() for ln in output.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    return bad + ([f"exit code {rc}"] if rc else [])
