"""Verilog views of the library: one behavioural file with specify blocks, one blackbox stub file.

The model follows Cell.kind. SABL cells (as README.md states them):
- CLK low (precharge): Q = Q_b = 0, whatever the inputs.
- CLK high (evaluate): once every input has exactly one rail high, Q = f and Q_b = !f, and they
  stay (domino) until CLK falls. Until then both stay low.
- X on both outputs, latched until the next precharge, when SABL cannot take what the inputs do
  during evaluation: both rails of an input high, a rail that had risen falls (which includes an
  input switching from one rail to the other), a rail or CLK goes unknown, or power is missing.
  Both rails high in precharge leave the outputs low, as in the circuit (the foot is off).
- Known difference from the extracted circuit: the model waits for every input, but the fully
  connected DPDN can resolve on a controlling value alone (ngspice, and2_1 at tt: A_b high and B
  never resolved gives Q_b = 1.8 V). The two agree whenever every input resolves, which is what
  SABL timing guarantees and what the tests compare.
The entry cell is the SABL buffer with its complement rail made inside from the static D: D is
set in precharge; a D that changes or goes unknown during evaluation gives X until precharge.
The exit cell is a set-reset latch, no clock: Q takes the value once every input has one rail
high, holds while the rails are low (precharge), and is X when both rails of an input are high,
a rail is unknown or power is missing, until a legal value sets it again.
The clock buffer: X = A; X when A is unknown or power is missing.

Delays: the generator never invents numbers. `write_views` takes a dict
    {cell name: {arc: (rise_ns, fall_ns)}}   arcs: "<input>-><output>" for every input (CLK
    first when the cell is clocked) and every output, e.g. "CLK->Q_b", "A_b->Q", "A->X"
from a characterization step, and refuses (MissingDelays) when any cell or arc is missing. The
Liberty characterization will produce this dict; until then `measure_delays` measures it from
the extracted netlists with the logic-check bench, and `save_delays`/`load_delays` keep it as JSON.
"""
from __future__ import annotations

import concurrent.futures
import contextlib
import json
import os
import re
from pathlib import Path

from .. import catalogue, cores, expr, spice
from ..catalogue import Cell
from ..checks import logic
from ..readerror import read_with

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SUPPLY_KIND = {"VGND": "supply0", "VNB": "supply0", "VPB": "supply1", "VPWR": "supply1"}
LIBRARY_FILE = f"{catalogue.LIBRARY}.v"
BLACKBOX_FILE = f"{catalogue.LIBRARY}_blackbox.v"


class MissingDelays(ValueError):
    """Raised instead of writing a specify block with made-up numbers."""


# ---------------------------------------------------------------- delays

def input_pins(cell: Cell) -> list[str]:
    return [*(["CLK"] if cell.clocked else []), *cell.data_pins]


def arcs(cell: Cell) -> list[str]:
    """Every path the specify block states: each input (CLK first) to each output."""
    return [f"{src}->{out}" for src in input_pins(cell) for out in cell.outputs]


def check_delays(cells: list[Cell], delays: dict | None) -> None:
    if not delays:
        raise MissingDelays("no characterized delays given: pass the dict from characterization "
                            "(or entwine.views.verilog.measure_delays / load_delays); none are invented")
    missing = [f"{c.name}: {a}" for c in cells for a in arcs(c) if a not in delays.get(c.name, {})]
    if missing:
        raise MissingDelays(f"{len(missing)} arcs without a characterized delay, e.g. {missing[:4]}")


def save_delays(delays: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(delays, indent=1, sort_keys=True) + "\n")
    return path


def load_delays(path: Path) -> dict:
    """The delays save_delays wrote; a cut file or an entry that is not [rise_ns, fall_ns] raises
    ReadError naming the file and the cell."""
    return read_with(path, delays_of)


def delays_of(json_text: str) -> dict:
    """{cell: {arc: (rise_ns, fall_ns)}} of a delays JSON text; ValueError naming what is not so."""
    data = json.loads(json_text)     # a JSONDecodeError is a ValueError naming the line
    if not isinstance(data, dict):
        raise ValueError("not a {cell: {arc: [rise_ns, fall_ns]}} object")
    return {cell: arc_delays(cell, table) for cell, table in data.items()}


def arc_delays(cell: str, table) -> dict:
    if not isinstance(table, dict):
        raise ValueError(f"{cell}: not an {{arc: [rise_ns, fall_ns]}} object")
    for arc, v in table.items():
        if not (isinstance(v, list) and len(v) == 2 and all(isinstance(x, (int, float)) for x in v)):
            raise ValueError(f"{cell} / {arc}: {v!r} is not [rise_ns, fall_ns]")
    return {arc: tuple(v) for arc, v in table.items()}


def _delay_vectors(cell: Cell) -> list[dict]:
    # the first vector again at the end, so the last real vector's outputs also fall in the run
    rows = [env for env, _ in cell.truth_table()]
    return rows + [rows[0]]


def _delay_meas_lines(cell: Cell, vdd: float) -> list[str]:
    """Per vector k, on the output that rises (Q if f else Q_b; `tag` q/qb), 50 % to 50 %:
    clkr_<tag><k> CLK rise -> output rise, datr_<tag><k> data rail rise -> output rise,
    clkf_<tag><k> CLK fall -> output fall."""
    lines, half, mid = [], logic.PERIOD / 2, vdd / 2
    first = cell.inputs[0]
    for k, (env, f) in enumerate(cell.truth_table()):
        t_eval, t_pre = k * logic.PERIOD + half * 0.9, (k + 1) * logic.PERIOD - half * 0.1
        out, tag = ("Q", "q") if f else ("Q_b", "qb")
        rail = first if env[first] else f"{first}_b"   # logic.bench raises every rail at once
        steps = [("clkr", "CLK", "rise", t_eval), ("datr", rail, "rise", t_eval), ("clkf", "CLK", "fall", t_pre)]
        for name, trig, edge, td in steps if cell.dual_rail_in else steps[::2]:   # static D: no rail edge
            lines.append(f"meas tran {name}_{tag}{k} trig v({trig}) val={mid} {edge}=1 td={td:.4g} "
                         f"targ v({out}) val={mid} {edge}=1 td={td:.4g}")
    return lines


def _delays_from_meas(cell: Cell, meas: dict[str, float]) -> dict[str, tuple[float, float]]:
    """Worst case over vectors, in ns. Data rails fall with CLK in the bench (SABL rails fall in
    precharge), so a rail's fall arc takes the CLK fall delay: a rail cannot make Q fall alone.
    The entry cell's static D only acts when CLK rises, so its arcs are the CLK ones."""
    rows = cell.truth_table()

    def worst(name, tag):
        vals = [meas[key] for k in range(len(rows)) if (key := f"{name}_{tag}{k}") in meas]
        if not vals:
            raise MissingDelays(f"{cell.name}: no {name}_{tag} measurement")
        return round(max(vals) * 1e9, 4)

    table = {}
    for out, tag in (("Q", "q"), ("Q_b", "qb")):
        fall = worst("clkf", tag)
        table[f"CLK->{out}"] = (worst("clkr", tag), fall)
        for rail in cell.data_pins:
            table[f"{rail}->{out}"] = (worst("datr" if cell.dual_rail_in else "clkr", tag), fall)
    return table


def _sabl_delays(cell: Cell, netlist: Path, workdir: Path, c: spice.Corner) -> dict:
    """SABL and entry cells on logic.bench (data rails DATA_DELAY after CLK, LOAD_F on each
    output). CLK->out therefore includes the wait for the rails: an upper bound."""
    vectors = _delay_vectors(cell)
    lines = logic.bench(cell, netlist, c, vectors)
    lines += [f".tran 5p {len(vectors) * logic.PERIOD + logic.EDGE}", ".control", "run",
              *_delay_meas_lines(cell, c.vdd), ".endc", ".end", ""]
    meas = spice.run("\n".join(lines), workdir, f"{cell.name}.delay.{c.models}")
    return _delays_from_meas(cell, meas)


def _worst_ns(cell: Cell, meas: dict[str, float], name: str) -> float:
    vals = [v for k, v in meas.items() if re.fullmatch(rf"{name}\d*", k) and v is not None]
    if not vals:
        raise MissingDelays(f"{cell.name}: no {name} measurement")
    return round(max(vals) * 1e9, 4)


def _exit_delays(cell: Cell, netlist: Path, workdir: Path, c: spice.Corner) -> dict:
    """logic.bench on logic.hold_walk: Q rises after the true rail that sets it and falls after
    the complement rail that resets it (50 % to 50 %, the vectors where the value changes). Every
    arc gets both: Icarus takes the delay from the input that changed last, which is the one
    that set or reset Q."""
    vectors, half, mid = logic.hold_walk(cell), logic.PERIOD / 2, c.vdd / 2
    first, out = cell.inputs[0], cell.outputs[0]
    lines = logic.bench(cell, netlist, c, [env for env, _ in vectors])
    lines += [f".tran 5p {len(vectors) * logic.PERIOD + logic.EDGE}", ".control", "run"]
    for k in range(1, len(vectors)):
        (env, f), prev = vectors[k], vectors[k - 1][1]
        if f != prev:
            rail, name, edge = (first, "set", "rise") if env[first] else (f"{first}_b", "rst", "fall")
            td = k * logic.PERIOD + half * 0.9
            lines.append(f"meas tran {name}{k} trig v({rail}) val={mid} rise=1 td={td:.4g} "
                         f"targ v({out}) val={mid} {edge}=1 td={td:.4g}")
    meas = spice.run("\n".join([*lines, ".endc", ".end", ""]), workdir, f"{cell.name}.delay.{c.models}")
    rise_fall = (_worst_ns(cell, meas, "set"), _worst_ns(cell, meas, "rst"))
    return {a: rise_fall for a in arcs(cell)}


def _clkbuf_delays(cell: Cell, netlist: Path, workdir: Path, c: spice.Corner) -> dict:
    """logic.clkbuf_deck: A -> X rise and fall, 50 % to 50 %, on the clock-tree load."""
    meas = spice.run(logic.clkbuf_deck(cell, netlist, c), workdir, f"{cell.name}.delay.{c.models}")
    rise_fall = (_worst_ns(cell, meas, "rise"), _worst_ns(cell, meas, "fall"))
    return {a: rise_fall for a in arcs(cell)}


DELAY_BENCH = {"sabl": _sabl_delays, "entry": _sabl_delays, "exit": _exit_delays, "clkbuf": _clkbuf_delays}


def measure_cell_delays(cell: Cell, netlist: Path, workdir: Path, corner: str = "tt") -> dict:
    """One ngspice run of the extracted netlist on the logic check's bench for the cell's kind.
    Stand-in until the Liberty characterization supplies the dict."""
    return DELAY_BENCH[cell.kind](cell, netlist.resolve(), workdir, spice.CORNERS[corner])


@contextlib.contextmanager
def ngspice_one_thread():
    """ngspice evaluates devices with OpenMP, one thread per core by default; with one ngspice per
    core that oversubscribes the machine (16 cells on 8 jobs: 17 s against 6 s with one thread).
    Children inherit the environment when they start, so this holds for runs started inside."""
    old = os.environ.get("OMP_NUM_THREADS")
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        yield
    finally:
        if old is None:
            os.environ.pop("OMP_NUM_THREADS", None)
        else:
            os.environ["OMP_NUM_THREADS"] = old


def measure_delays(spice_dir: Path, workdir: Path, cells: list[Cell] | None = None,
                   corner: str = "tt", jobs: int | None = None) -> dict:
    """{cell: {arc: (rise_ns, fall_ns)}} for every cell, runs in parallel."""
    cells = cells or catalogue.cells()
    # threads suffice: each job waits on its own ngspice process
    with ngspice_one_thread(), concurrent.futures.ThreadPoolExecutor(cores.jobs(jobs)) as pool:
        tables = pool.map(lambda c: measure_cell_delays(c, spice_dir / f"{c.name}.pex.spice", workdir, corner), cells)
        return {c.name: t for c, t in zip(cells, tables)}


# ---------------------------------------------------------------- Verilog text

def verilog_expr(tree) -> str:
    """The catalogue expression as a Verilog expression over the true rails (fully parenthesised)."""
    op = tree[0]
    if op == "var":
        return tree[1]
    if op == "not":
        return f"~{verilog_expr(tree[1])}"
    if op == "mux":
        return f"({verilog_expr(tree[1])} ? {verilog_expr(tree[2])} : {verilog_expr(tree[3])})"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({verilog_expr(tree[1])} {sym} {verilog_expr(tree[2])})"


def port_list(cell: Cell) -> list[str]:
    """Ports in cell.pins order, leading commas so a run of supplies can sit inside
    `ifdef USE_POWER_PINS` anywhere in the list, as sky130_fd_sc_hd does."""
    lines, inside = [], False
    for i, p in enumerate(cell.pins):
        if (p in SUPPLIES) != inside:
            inside = not inside
            lines.append("`ifdef USE_POWER_PINS" if inside else "`endif")
        lines.append(f"    {'  ' if i == 0 else ', '}{p}")
    return lines + (["`endif"] if inside else [])


def port_declarations(cell: Cell) -> list[str]:
    lines = [f"    input  {p};" for p in input_pins(cell)]
    lines += [f"    output {p};" for p in cell.outputs]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    inout  {p};" for p in SUPPLIES]
    lines.append("`else")
    lines += [f"    {SUPPLY_KIND[p]} {p};" for p in SUPPLIES]
    lines.append("`endif")
    return lines


def module_header(cell: Cell, attribute: str = "") -> list[str]:
    return [*([attribute] if attribute else []), f"module {cell.name} (", *port_list(cell), ");",
            *port_declarations(cell)]


def specify_block(cell: Cell, table: dict) -> list[str]:
    lines = ["    // path delays are for event-driven simulators; a cycle-based linter ignores them",
             "    /* verilator lint_off SPECIFYIGN */", "    specify"]
    for arc in arcs(cell):
        src, out = arc.split("->")
        rise, fall = table[arc]
        lines.append(f"        ({src} => {out}) = ({rise:.3f}, {fall:.3f});")
    lines += ["    endspecify", "    /* verilator lint_on SPECIFYIGN */"]
    return lines


POWERED = "    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);"


def rail_wires(cell: Cell) -> list[str]:
    """t and c: the true and complement rail of each input. The entry cell makes its complement
    rail inside (an inverter from the static D), so an unknown D is unknown on both."""
    true_rails = ", ".join(cell.inputs)
    comp = (f"{{{', '.join(f'{i}_b' for i in cell.inputs)}}}" if cell.dual_rail_in
            else f"~{{{true_rails}}}")
    return [f"    localparam N = {len(cell.inputs)};",
            f"    wire [N-1:0] t = {{{true_rails}}};   // true rails",
            f"    wire [N-1:0] c = {comp};   // complement rails",
            POWERED]


def sabl_behaviour(cell: Cell, function: str) -> list[str]:
    return [f"    // Q = {cell.function.expression}", *rail_wires(cell)] + f"""
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {{q_r, qb_r}} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {{N{{1'b0}}}};
            c_seen = {{N{{1'b0}}}};
            {{q_r, qb_r}} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {{q_r, qb_r}} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = {function};
                qb_r = ~q_r;
            end
        end
    end
""".rstrip("\n").split("\n")[1:]


def exit_behaviour(cell: Cell, function: str) -> list[str]:
    return [f"    // Q = {cell.function.expression}, held while the rails are low", *rail_wires(cell)] + f"""
    reg q_r;
    assign {cell.outputs[0]} = q_r;

    // Q holds while the rails are low: a latch by design
    /* verilator lint_off LATCH */
    always @(t or c or powered) begin
        if (!powered || ^{{t, c}} === 1'bx || (t & c) != {{N{{1'b0}}}}) begin
            // no supply, a rail unknown or both rails of an input high: the latch state is lost
            // until a legal value sets it again
            q_r = 1'bx;
        end else if ((t | c) == {{N{{1'b1}}}}) begin
            // every input has one rail high: set or reset
            q_r = {function};
        end
        // otherwise (precharge: the rails are low) Q holds
    end
    /* verilator lint_on LATCH */
""".rstrip("\n").split("\n")[1:]


def clkbuf_behaviour(cell: Cell, function: str) -> list[str]:
    a, x = cell.inputs[0], cell.outputs[0]
    return [f"    // {x} = {cell.function.expression}, two inverters", POWERED,
            f"    assign {x} = (powered && ({a} === 1'b0 || {a} === 1'b1)) ? {function} : 1'bx;"]


BEHAVIOUR = {"sabl": sabl_behaviour, "entry": sabl_behaviour, "exit": exit_behaviour, "clkbuf": clkbuf_behaviour}


def cell_module(cell: Cell, table: dict) -> str:
    """Behavioural module of one cell."""
    function = verilog_expr(expr.parse(cell.function.expression))
    return "\n".join([*module_header(cell), *BEHAVIOUR[cell.kind](cell, function), "",
                      *specify_block(cell, table), "endmodule", ""])


def blackbox_module(cell: Cell) -> str:
    return "\n".join([*module_header(cell, "(* blackbox *)"), "endmodule", ""])


def _file_header(what: str) -> list[str]:
    return [f"// {catalogue.LIBRARY}: {what}", "// Written by entwine.views.verilog from the catalogue; do not edit.",
            "`timescale 1ns / 1ps", "`default_nettype none",
            "// one file holds the whole library, so no module name matches the file name",
            "/* verilator lint_off DECLFILENAME */", ""]


def library_text(delays: dict, cells: list[Cell] | None = None) -> str:
    cells = cells or catalogue.cells()
    check_delays(cells, delays)
    body = [cell_module(c, delays[c.name]) for c in cells]
    return "\n".join([*_file_header("behavioural models with specify blocks (precharge on CLK low, "
                                    "evaluation on CLK high)"), *body, "`default_nettype wire", ""])


def blackbox_text(cells: list[Cell] | None = None) -> str:
    cells = cells or catalogue.cells()
    lint = ["// stubs have no body: their outputs are undriven by design", "/* verilator lint_off UNDRIVEN */",
            "// and their inputs unread by design", "/* verilator lint_off UNUSEDSIGNAL */", ""]
    return "\n".join([*_file_header("blackbox stubs for synthesis (ports only)"), *lint,
                      *[blackbox_module(c) for c in cells], "`default_nettype wire", ""])


def write_views(out_dir: Path, delays: dict, cells: list[Cell] | None = None) -> list[Path]:
    """Write <lib>.v and <lib>_blackbox.v into out_dir; refuses without characterized delays."""
    out_dir = Path(out_dir)
    text = library_text(delays, cells)   # first: refuses before anything is written
    out_dir.mkdir(parents=True, exist_ok=True)
    lib, stub = out_dir / LIBRARY_FILE, out_dir / BLACKBOX_FILE
    lib.write_text(text)
    stub.write_text(blackbox_text(cells))
    return [lib, stub]
