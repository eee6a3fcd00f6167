"""The Verilog model against the expression and against ngspice on the extracted netlist.

One generated Icarus testbench drives every cell in parallel, with the timing of logic's benches,
by Cell.kind: per cycle the first half is precharge (CLK low, every rail low) and the second
evaluation (CLK high, and the rail of each input's value rises DATA_DELAY later). The entry
cell's static D is set at the start of precharge; the exit cell has no clock, only the rails; the
clock buffer's A is low in the first half and high in the second (logic.clkbuf_deck's pulse).
The outputs are sampled where logic samples them (labels pre<k> and eval<k> for vector k of
`vectors`), so the two simulators compare vector by vector. After the vectors come the misuses
the cell cannot take (expected X), each followed by a legal cycle that must be right again.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import spice
from ..catalogue import Cell
from . import logic

NS = 1e9
HALF = logic.PERIOD / 2 * NS
DATA_AT = logic.DATA_DELAY * NS
MISUSE_AT = HALF + 0.5        # a rail misbehaves this long into the cycle (after evaluation)
SAMPLE_PRE = HALF * 0.95      # as logic.deck
SAMPLE_EVAL = logic.PERIOD * NS * 0.975

_RESULT = re.compile(r"^R (\S+) (\S+) ((?:\S ?)+)$", re.M)
_EDGE = re.compile(r"^T (\S+) (\S+) (\d+)$", re.M)


CLKBUF_CYCLES = 3            # logic.clkbuf_deck runs three periods of its pulse
assert logic.CLK_PERIOD == logic.PERIOD, "one testbench cycle for every kind"


def inputs(cell: Cell) -> list[str]:
    return [*(["CLK"] if cell.clocked else []), *cell.data_pins]


def vectors(cell: Cell) -> list[tuple[dict, int]]:
    """The vectors logic drives the cell with: the exit cell walks every (previous, next) pair so
    that it shows hold; the clock buffer pulses A high in every cycle."""
    if cell.kind == "exit":
        return logic.hold_walk(cell)
    if cell.kind == "clkbuf":
        return [row for row in cell.truth_table() if row[1]] * CLKBUF_CYCLES
    return cell.truth_table()


def _value_pin(cell: Cell, var: str, value: int) -> str:
    """The pin that carries the value: the rail that rises, or the single-rail input itself."""
    return (var if value else f"{var}_b") if cell.dual_rail_in else var


def legal_events(cell: Cell, env: dict) -> list[tuple[float, str, object]]:
    """(ns into the cycle, pin, value) of one cycle driven as logic's benches drive it."""
    events = [(0.0, "CLK", 0), (HALF, "CLK", 1)] if cell.clocked else []
    if cell.kind == "clkbuf":   # A is the clock it buffers
        return [(0.0, v, 0) for v in env] + [(HALF, v, b) for v, b in env.items()]
    if not cell.dual_rail_in:   # static D, set at the start of precharge and held
        return events + [(0.0, v, b) for v, b in env.items()]
    return (events + [(0.0, p, 0) for p in cell.data_pins]
            + [(HALF + DATA_AT, _value_pin(cell, v, b), 1) for v, b in env.items()])


def settled(cell: Cell, f: int, held: str) -> dict[str, tuple]:
    """Outputs at the end of precharge and of evaluation of a legal cycle whose value is f;
    `held` is the exit cell's value from before ('x' when none was set)."""
    if cell.kind == "exit":
        return {"pre": (held,), "eval": (str(f),)}
    if cell.kind == "clkbuf":   # A low, then A high: the function of A = 0, then f
        return {"pre": (str(1 - f),), "eval": (str(f),)}
    return {"pre": ("0", "0"), "eval": (str(f), str(1 - f))}


def misuses(cell: Cell, env: dict) -> list[tuple[str, list]]:
    """(name, extra events) of each misuse the cell's kind cannot take; every output goes X."""
    var = cell.inputs[0]
    on, off = _value_pin(cell, var, env[var]), _value_pin(cell, var, 1 - env[var])
    out = []
    if cell.dual_rail_in:
        # both rails of an input high: both sides of the DPDN conduct, or the latch is set and reset
        out.append(("both_hi", [(HALF + DATA_AT, off, 1)]))
    if cell.clocked and cell.dual_rail_in:
        # a rail falls after evaluation: X, latched until precharge
        out.append(("fell", [(MISUSE_AT, on, 0)]))
    if cell.clocked:
        # the input changes after the cell evaluated it
        out.append(("switch", [(MISUSE_AT, on, 0), (MISUSE_AT, off, 1)] if cell.dual_rail_in
                    else [(MISUSE_AT, var, 1 - env[var])]))
    # an input goes unknown: the cell may have evaluated either way
    out.append(("unknown", [(MISUSE_AT, on, "x")]))
    return out


def cell_cycles(cell: Cell) -> list[tuple[list, dict]]:
    """(events [(ns into the cycle, pin, value)], expected {sample: outputs}) per cycle; a sample
    named pre* is taken at the end of precharge, eval* at the end of evaluation. The cycles of
    `vectors` come first (pre<k>, eval<k>, as logic.deck names them)."""
    cycles, held = [], "x"

    def cycle(env, f, pre, ev, extra=(), broken=False):
        nonlocal held
        want = settled(cell, f, held)
        labels = {pre: want["pre"], ev: tuple("x" for _ in cell.outputs) if broken else want["eval"]}
        cycles.append((legal_events(cell, env) + list(extra), {k: v for k, v in labels.items() if k}))
        held = labels[ev][0]

    for k, (env, f) in enumerate(vectors(cell)):
        cycle(env, f, f"pre{k}", f"eval{k}")
    env, f = vectors(cell)[0]
    for name, extra in misuses(cell, env):
        cycle(env, f, "", f"eval_{name}", extra, broken=True)
        cycle(env, f, f"pre_after_{name}", f"eval_after_{name}")
    if cell.clocked and cell.dual_rail_in and len(cell.inputs) > 1:
        # one input never resolves: the SABL cell waits, both outputs stay low
        waiting = {v: b for v, b in env.items() if v != cell.inputs[-1]}
        cycles.append((legal_events(cell, waiting), {"eval_wait": ("0", "0")}))
        cycle(env, f, "pre_after_wait", "eval_after_wait")
    return cycles


def expected(cell: Cell) -> dict[str, tuple]:
    return {name: val for _, want in cell_cycles(cell) for name, val in want.items()}


def first_rise(cell: Cell) -> tuple[str, str, float]:
    """(output, input, ns): the first legal cycle in which an output rises from a known 0, the
    input whose rise makes it rise, and when. The arc input -> output gives its delay."""
    cycles = cell_cycles(cell)
    for n, (events, want) in enumerate(cycles):
        pre = next((v for k, v in want.items() if k.startswith("pre")), None)
        ev = next((v for k, v in want.items() if k.startswith("eval")), None)
        for i, out in enumerate(cell.outputs):
            if pre and ev and (pre[i], ev[i]) == ("0", "1"):
                # the last input to rise before the output does (ties: the first input's rail)
                at, pin, _ = max((e for e in events if e[2] == 1), key=lambda e: e[0])
                return out, pin, n * logic.PERIOD * NS + at
    raise ValueError(f"{cell.name}: no output rises from 0")


def _cell_events(cell: Cell, idx: int) -> list[tuple[float, str]]:
    """(absolute ns, statement) for one cell; all events of a cycle are relative to its start."""
    def sig(pin):   # testbench net of this instance's pin
        return f"c{idx}_{pin}"
    shown = ", ".join(sig(o) for o in cell.outputs)
    fmt = " ".join("%b" for _ in cell.outputs)
    events = []
    for n, (cycle_events, want) in enumerate(cell_cycles(cell)):
        t0 = n * logic.PERIOD * NS
        events += [(t0 + at, f"{sig(p)} = 1'b{val};") for at, p, val in cycle_events]
        for name in want:
            at = SAMPLE_PRE if name.startswith("pre") else SAMPLE_EVAL
            events.append((t0 + at, f'$display("R {cell.name} {name} {fmt}", {shown});'))
    return events


def _initial_block(events: list[tuple[float, str]]) -> list[str]:
    lines, now = ["    initial begin"], 0
    for t, stmt in sorted(events, key=lambda e: round(e[0] * 1000)):   # stable: same-time order kept
        ps = round(t * 1000)
        if ps > now:
            lines.append(f"        #{ps - now};")
            now = ps
        lines.append(f"        {stmt}")
    return lines + ["    end"]


def _instance(cell: Cell, idx: int) -> list[str]:
    regs = [f"    reg c{idx}_{p};" for p in inputs(cell)]
    wires = [f"    wire {', '.join(f'c{idx}_{o}' for o in cell.outputs)};"]
    # every rising output edge with its time, for the path-delay check
    edges = [f'    always @(posedge c{idx}_{o}) $display("T {cell.name} {o} %0d", $time);' for o in cell.outputs]
    conns = [f".{p}(c{idx}_{p})" for p in [*inputs(cell), *cell.outputs]]
    power = ["`ifdef USE_POWER_PINS", "        , .VGND(tb_vgnd), .VNB(tb_vgnd), .VPB(tb_vpwr), .VPWR(tb_vpwr)", "`endif"]
    return [*regs, *wires, *edges, f"    {cell.name} u{idx} (", "        " + ", ".join(conns), *power, "    );",
            *_initial_block(_cell_events(cell, idx))]


def testbench(cells: list[Cell]) -> str:
    cycles = max(len(cell_cycles(c)) for c in cells)
    end_ps = round((cycles * logic.PERIOD * NS + 1.0) * 1000)
    # picoseconds, so $time prints edge times exactly
    lines = ["`timescale 1ps / 1ps", "module tb;", "    wire tb_vpwr = 1'b1;", "    wire tb_vgnd = 1'b0;"]
    for idx, c in enumerate(cells):
        lines += _instance(c, idx)
    lines += [f"    initial begin #{end_ps}; $finish; end", "endmodule", ""]
    return "\n".join(lines)


def run_icarus(library: Path, cells: list[Cell], workdir: Path, power_pins: bool = False,
               specify: bool = True, tb_text: str | None = None) -> tuple[dict, dict]:
    """({cell: {label: (outputs...)}} as Icarus prints them ('0', '1', 'x', 'z'),
    {cell: [(output, rise time ps)]})."""
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb.v"
    tb.write_text(tb_text or testbench(cells))
    flags = ["-g2012", *(["-gspecify"] if specify else []), *(["-DUSE_POWER_PINS"] if power_pins else [])]
    vvp = workdir / "tb.vvp"
    subprocess.run(["iverilog", *flags, "-s", "tb", "-o", str(vvp), str(library), str(tb)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    results: dict[str, dict] = {c.name: {} for c in cells}
    for name, label, values in _RESULT.findall(out):
        results[name][label] = tuple(values.lower().split())
    rises: dict[str, list] = {c.name: [] for c in cells}
    for name, out_pin, ps in _EDGE.findall(out):
        rises[name].append((out_pin, int(ps)))
    return results, rises


def digital(volts: float, vdd: float) -> str:
    if volts <= logic.LOW * vdd:
        return "0"
    return "1" if volts >= logic.HIGH * vdd else "x"


def _tag(output: str) -> str:   # logic.deck's measurement names: Q -> q, Q_b -> qb
    return output.lower().replace("_", "")


def spice_deck(cell: Cell, netlist: Path, corner: spice.Corner) -> str:
    """logic's deck for the cell's kind; the clock buffer's gets a sample of X at the end of each
    half period, named as logic.deck names its samples (p<tag><k>, e<tag><k>)."""
    if cell.kind != "clkbuf":
        return logic.deck(cell, netlist, corner, vectors(cell))
    text = logic.clkbuf_deck(cell, netlist, corner)
    x, tag = cell.outputs[0], _tag(cell.outputs[0])
    samples = [f"meas tran {p}{tag}{k} find v({x}) at={(k * logic.PERIOD * NS + at) / NS:.4g}"
               for k in range(CLKBUF_CYCLES) for p, at in (("p", SAMPLE_PRE), ("e", SAMPLE_EVAL))]
    return text.replace(".endc\n", "\n".join([*samples, ".endc", ""]), 1)


def spice_values(cell: Cell, netlist: Path, corner: spice.Corner, workdir: Path) -> dict[str, tuple]:
    """{pre<k>/eval<k>: outputs} as digital values, from logic's deck on the extracted netlist.
    The exit cell's first precharge is left out: nothing was set yet (as logic.held_fails)."""
    meas = spice.run(spice_deck(cell, netlist.resolve(), corner), workdir, f"{cell.name}.vmodel.{corner.models}")
    out = {}
    for k in range(len(vectors(cell))):
        for phase, p in (("pre", "p"), ("eval", "e")):
            if cell.kind == "exit" and (phase, k) == ("pre", 0):
                continue
            volts = [meas.get(f"{p}{_tag(o)}{k}") for o in cell.outputs]
            out[f"{phase}{k}"] = tuple("?" if v is None else digital(v, corner.vdd) for v in volts)
    return out


def mismatches(model: dict, reference: dict) -> set[str]:
    """The labels of `reference` whose outputs the model does not reproduce."""
    return {label for label, want in reference.items() if model.get(label) != want}


def compare(cell: str, model: dict, reference: dict, what: str) -> list[str]:
    """Every label of `reference` whose outputs the model does not reproduce, readable."""
    return [f"{cell} {label}: Verilog outputs={model.get(label)} but {what} {reference[label]}"
            for label in sorted(mismatches(model, reference))]
