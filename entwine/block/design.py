"""The test block: hd registers and hd logic around a SABL region that holds every library cell at
every drive.

- hd side: input registers L, R, X (sky130_fd_sc_hd__dfxtp_1, each loaded through an hd mux2 when
  `load` is high), output registers C and one per chain, an hd xor2 parity tree over the chain
  registers, a tie cell per key bit and an hd clock inverter.
- SABL side: entry cells from the registers (and the key ties), the DES fragment
  C = S1(R ^ K) ^ L (entwine.block.des, S1 mapped by entwine.block.mapper), then one chain per
  drive of every (function, drive) the fragment did not use, each ending in an exit cell.
- Clock: the hd clock is inverted by an hd clkinv, then buffered by our clkbuf cells into the SABL
  CLK pins. The inversion makes SABL evaluate in the second half of the hd cycle: the registers
  launch on the rising edge, so entry D is stable when SABL CLK rises, and the exit cells hold Q
  through precharge, when the output registers capture on the next rising edge.

Iterates over catalogue.cells(): a new cell of a known kind lands in the block by itself; a new kind
is refused until the block knows how to wire it.
"""
from __future__ import annotations

import itertools
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue
from . import des, mapper
from .netlist import Gate, Inst, Netlist, Rail, evaluate_gates, function_of, gate_pins, rail, verilog

TOP = "entwine_block"
HD = "sky130_fd_sc_hd__"
REGISTER = HD + "dfxtp_1"
LOAD_MUX = HD + "mux2_1"
PARITY_XOR = HD + "xor2_1"
TIE = HD + "conb_1"
CLOCK_INVERTER = HD + "clkinv_4"
KNOWN_KINDS = {"sabl", "entry", "exit", "clkbuf"}
CHAIN_SIDE_INPUTS = 3        # entry signals that start every chain
CLK_SINKS_PER_DRIVE = 3      # SABL CLK pins per unit of clock-buffer drive (clkbuf_4: 12, clkbuf_8: 24)


@dataclass
class Block:
    netlist: Netlist
    gates: list = field(default_factory=list)      # SABL gates (Gate), for the logic model
    drives: dict = field(default_factory=dict)     # gate output rail -> drive
    entries: dict = field(default_factory=dict)    # entry rail -> static source net (register Q or tie)
    exits: dict = field(default_factory=dict)      # register D net -> exit input rail
    ties: dict = field(default_factory=dict)       # tie net -> constant value
    c_regs: list = field(default_factory=list)     # register D nets of C, LSB first
    key: int = des.KEY


def sabl_cells(kind: str) -> list[catalogue.Cell]:
    return [c for c in catalogue.cells() if c.kind == kind]


def check_kinds() -> None:
    unknown = {c.kind for c in catalogue.cells()} - KNOWN_KINDS
    if unknown:
        raise ValueError(f"the block does not know how to wire cell kinds {sorted(unknown)}")


def the_cell(kind: str) -> catalogue.Cell:
    """The one cell of a kind with a single drive (entry, exit)."""
    cells = sabl_cells(kind)
    if len(cells) != 1:
        raise ValueError(f"expected one {kind} cell in the catalogue, found {[c.name for c in cells]}")
    return cells[0]


def drive_for(fanout: int, drives: tuple) -> int:
    """Smallest drive with at most two loads per unit of drive, else the largest."""
    for d in sorted(drives):
        if fanout <= 2 * d:
            return d
    return max(drives)


def fanouts(gates: list[Gate], extra_loads: list[Rail]) -> Counter:
    """Loads on each dual-rail pair (both polarities count as the same pair)."""
    count = Counter(r.key for g in gates for r in g.inputs)
    count.update(r.key for r in extra_loads)
    return count


# ------------------------------------------------------------------ hd side

def input_register(nl: Netlist, name: str) -> str:
    """Port `name`_in loaded through an hd mux into an hd register; returns the register Q net."""
    port, q, d = f"{name}_in", f"{name}_q", f"{name}_d"
    nl.inputs.append(port)
    nl.add(Inst(f"u_mux_{name}", LOAD_MUX, {"A0": q, "A1": port, "S": "load", "X": d}))
    nl.add(Inst(f"u_reg_{name}", REGISTER, {"CLK": "clk", "D": d, "Q": q}))
    return q


def output_register(nl: Netlist, name: str, d: str, port: bool) -> str:
    q = f"{name}_q"
    nl.add(Inst(f"u_reg_{name}", REGISTER, {"CLK": "clk", "D": d, "Q": q}))
    if port:
        nl.outputs.append(q)
    return q


def parity_tree(nl: Netlist, nets: list[str], out: str) -> None:
    """hd xor2 chain over `nets` into output port `out` (hd logic after the output registers)."""
    acc = nets[0]
    for k, n in enumerate(nets[1:]):
        y = out if k == len(nets) - 2 else f"par_{k}"
        nl.add(Inst(f"u_par_{k}", PARITY_XOR, {"A": acc, "B": n, "X": y}))
        acc = y
    nl.outputs.append(out)


# ------------------------------------------------------------------ SABL side

def entry(block: Block, name: str, src: str) -> Rail:
    r = rail(name)
    block.entries[r] = src
    block.netlist.add(Inst(f"s_entry_{name}", the_cell("entry").name, {"D": src, "Q": r.t, "Q_b": r.f}))
    return r


def exit_to_register(block: Block, name: str, r: Rail) -> str:
    d = f"{name}_d"
    block.exits[d] = r
    block.netlist.add(Inst(f"s_exit_{name}", the_cell("exit").name, {"A": r.t, "A_b": r.f, "Q": d}))
    return d


def key_rails(block: Block, key: int) -> list[Rail]:
    """Each key bit from an hd tie cell through an entry cell, so the key XOR switches as in the
    paper's fragment rather than being folded into rail swaps."""
    rails = []
    for i in range(des.IN_BITS):
        tie = f"k{i}_tie"
        pin = "HI" if des.bit(key, i) else "LO"
        block.ties[tie] = des.bit(key, i)
        block.netlist.add(Inst(f"u_tie_k{i}", TIE, {pin: tie}))
        rails.append(entry(block, f"K{i}", tie))
    return rails


def des_fragment(block: Block, l: list[Rail], r: list[Rail], k: list[Rail], workdir: Path) -> tuple[list[Gate], list[Rail]]:
    """C = S1(R ^ K) ^ L as SABL gates (LSB first)."""
    x = [Rail(f"x{i}", f"x{i}_b") for i in range(des.IN_BITS)]
    gates = [Gate("xor2", (r[i], k[i]), x[i]) for i in range(des.IN_BITS)]
    s1_gates, outs = mapper.map_verilog(des.s1_verilog(), "des_s1", {"x": x}, "s1_", workdir)
    gates += s1_gates
    c = [Rail(f"c{i}", f"c{i}_b") for i in range(des.OUT_BITS)]
    gates += [Gate("xor2", (outs["y"][i], l[i]), c[i]) for i in range(des.OUT_BITS)]
    return gates, c


def chain_gates(todo: list[catalogue.Cell], start: list[Rail], name: str) -> tuple[list[tuple[Gate, int]], Rail]:
    """A chain through `todo`: each cell takes the previous cell's output and, for its other
    inputs, the least-used earlier signals (so every start signal is used and loads stay even)."""
    sigs = list(start)
    uses = Counter()
    out = []
    for k, cell in enumerate(todo):
        earlier = sorted(range(len(sigs) - 1), key=lambda i: (uses[i], i))[:len(cell.inputs) - 1]
        picks = [len(sigs) - 1, *earlier]
        uses.update(picks)
        o = Rail(f"{name}_{k}", f"{name}_{k}_b")
        out.append((Gate(cell.function.name, tuple(sigs[i] for i in picks), o), cell.drive))
        sigs.append(o)
    return out, sigs[-1]


def sabl_instance(gate: Gate, drive: int, name: str) -> Inst:
    return Inst(name, f"{catalogue.LIBRARY}__{gate.function}_{drive}", gate_pins(gate))


def clock_groups(sinks: list[Inst], bufs: list[catalogue.Cell]) -> list[tuple[catalogue.Cell, list[Inst]]]:
    """Split the clocked SABL instances over clock buffers taken round-robin from `bufs`, each
    with CLK_SINKS_PER_DRIVE sinks per unit of drive. Every buffer cell is used at least once."""
    groups, pos = [], 0
    for buf in itertools.cycle(bufs):
        if pos >= len(sinks) and len(groups) >= len(bufs):
            break
        n = CLK_SINKS_PER_DRIVE * buf.drive
        groups.append((buf, sinks[pos:pos + n]))
        pos += n
    return groups


def clock_tree(block: Block) -> None:
    nl = block.netlist
    nl.add(Inst("u_clkinv", CLOCK_INVERTER, {"A": "clk", "Y": "clk_n"}))
    sinks = [i for i in nl.insts if i.cell.startswith(catalogue.LIBRARY) and catalogue.cell(i.cell).clocked]
    for k, (buf, group) in enumerate(clock_groups(sinks, sabl_cells("clkbuf"))):
        net = f"sclk_{k}"
        nl.add(Inst(f"s_clkbuf_{k}", buf.name, {"A": "clk_n", "X": net}))
        for inst in group:
            inst.pins["CLK"] = net


def build(workdir: Path, key: int = des.KEY) -> Block:
    """The whole block (SABL CLK pins wired last)."""
    check_kinds()
    nl = Netlist(TOP, inputs=["clk", "load"])
    block = Block(nl, key=key)
    l = [entry(block, f"L{i}", input_register(nl, f"l{i}")) for i in range(des.OUT_BITS)]
    r = [entry(block, f"R{i}", input_register(nl, f"r{i}")) for i in range(des.IN_BITS)]
    x = [input_register(nl, f"x{i}") for i in range(CHAIN_SIDE_INPUTS)]
    k = key_rails(block, key)
    frag, c = des_fragment(block, l, r, k, workdir)
    loads = fanouts(frag, c)
    placed = [(g, drive_for(loads[g.out.key], function_of(g.function).drives)) for g in frag]
    used = {(g.function, d) for g, d in placed}
    todo = [cl for cl in sabl_cells("sabl") if (cl.function.name, cl.drive) not in used]
    chain_outs = []
    for drive in sorted({cl.drive for cl in todo}):
        name = f"ch{drive}"
        start = [entry(block, f"{name}_x{i}", x[i]) for i in range(CHAIN_SIDE_INPUTS)]
        gates, last = chain_gates([cl for cl in todo if cl.drive == drive], start, name)
        placed += gates
        chain_outs.append((name, last))
    for n, (g, d) in enumerate(placed):
        block.gates.append(g)
        block.drives[g.out] = d
        nl.add(sabl_instance(g, d, f"s_g{n}_{g.function}_{d}"))
    block.c_regs = [exit_to_register(block, f"c{i}", c[i]) for i in range(des.OUT_BITS)]
    for i, d in enumerate(block.c_regs):
        output_register(nl, f"c{i}", d, port=True)
    chain_q = [output_register(nl, name, exit_to_register(block, name, last), port=False) for name, last in chain_outs]
    if len(chain_q) > 1:
        parity_tree(nl, chain_q, "chain_parity")
    else:
        nl.outputs.append(chain_q[0])
    clock_tree(block)
    return block


def write(block: Block, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{block.netlist.top}.v"
    path.write_text('// Written by entwine.block.design (the issue "A real block"); regenerated on every run.\n' + verilog(block.netlist))
    return path


# ------------------------------------------------------------------ logic model (for the tests)

def sabl_outputs(block: Block, sources: dict) -> dict:
    """Register D nets fed by exit cells, evaluated from the static source nets (register Q nets
    and ties) in one SABL evaluation."""
    values = dict(sources)
    values.update(block.ties)
    rails = {}
    for r, src in block.entries.items():
        rails[r.t], rails[r.f] = values[src], 1 - values[src]
    evaluate_gates(block.gates, rails)
    return {d: rails[r.t] for d, r in block.exits.items()}


def cell_counts(nl: Netlist) -> tuple[Counter, Counter]:
    """(our cells, hd cells) by cell name."""
    ours = Counter(c for c in nl.cells() if c.startswith(catalogue.LIBRARY + "__"))
    hd = Counter(c for c in nl.cells() if c.startswith(HD))
    return ours, hd
