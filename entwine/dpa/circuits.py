"""The two versions of the DES fragment C = S1(R ^ K) ^ L as SPICE subcircuits with the same ports.

- hd: the fragment (key XOR, S1, L XOR) synthesised by Yosys and mapped by ABC onto the kit's
  sky130_fd_sc_hd tt liberty. Each hd cell type is extracted by Magic from the kit's own .mag
  (netlist with parasitic capacitances, as our cells are), so both versions are simulated on
  extracted cell netlists.
- sabl: the fragment as entwine.block.design builds it (entry cells for L, R and K, the key XOR,
  S1 from entwine.block.mapper, the L XOR, drives chosen by fanout), one exit cell per C bit, and
  the SABL clock buffers (clkbuf cells, as the block's clock tree groups them) fed by the ideal CLK
  port. Entry cells, exit cells and clock buffers each have their own supply port (VENT, VEXT,
  VCKB; the SABL gates are on VPWR) so the share of each can be reported and attacked alone; the
  attacked SABL current is their sum.

Ports (both): l<i>_in, r<i>_in, k<i>_in (static single-rail inputs), c<i>_out, then CLK (sabl
only), VPWR, VGND, then VENT, VEXT, VCKB (sabl only). n-wells (VPB) are tied to the cell's supply and VNB to VGND,
as the kit's tap cells tie them in a row, so the n-well charge is in the measured current.
No inter-cell routing parasitics are included: cells are wired by ideal nets.
"""
from __future__ import annotations

import concurrent.futures
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, cores, magic, spice, tech
from ..block import des, design, mapper
from ..block.netlist import Netlist, evaluate_gates, function_of

HD = "sky130_fd_sc_hd__"
HD_LIBERTY = ("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
TOP = "dpa_fragment"
SABL_SUPPLY = {"sabl": "VPWR", "entry": "VENT", "exit": "VEXT", "clkbuf": "VCKB"}   # cell kind -> supply


def port_names() -> tuple[list[str], list[str]]:
    """(inputs, outputs): L bits, R bits, K bits (LSB first), then C bits."""
    ins = ([f"l{i}_in" for i in range(des.OUT_BITS)] + [f"r{i}_in" for i in range(des.IN_BITS)]
           + [f"k{i}_in" for i in range(des.IN_BITS)])
    return ins, [f"c{i}_out" for i in range(des.OUT_BITS)]


@dataclass
class Version:
    """One implementation: its subcircuit text, ports and the netlists it needs."""
    name: str                       # "hd" or "sabl"
    subckt: str                     # .subckt ... .ends text
    ports: list[str]
    cells: Counter                  # cell name -> instances
    includes: list[Path] = field(default_factory=list)
    clocked: bool = False


def instance_line(name: str, cell: str, netlist: Path, nets: dict) -> str:
    pins = spice.subckt_pins(netlist, cell)
    missing = [p for p in pins if p not in nets]
    if missing:
        raise tech.SetupError(f"{name} ({cell}): pins {missing} are not connected")
    return f"X{name} {' '.join(nets[p] for p in pins)} {cell}"


def check_net_names(nets: set[str]) -> None:
    """SPICE net names are case-insensitive: two names equal but for case would silently merge."""
    lower = Counter(n.lower() for n in nets)
    clash = [n for n in nets if lower[n.lower()] > 1]
    if clash:
        raise ValueError(f"net names that differ only by case: {sorted(clash)[:6]}")


def subckt_text(ports: list[str], lines: list[str]) -> str:
    return "\n".join([f".subckt {TOP} {' '.join(ports)}", *lines, f".ends {TOP}", ""])


# ------------------------------------------------------------------ hd version

def fragment_verilog() -> str:
    """C = S1(R ^ K) ^ L with K as an input port (so the key XOR is built, as in the paper, and
    not folded into the S-box by constant propagation)."""
    return des.s1_verilog() + "\n".join([
        f"module {TOP} (input [{des.OUT_BITS - 1}:0] l, input [{des.IN_BITS - 1}:0] r, "
        f"input [{des.IN_BITS - 1}:0] k, output [{des.OUT_BITS - 1}:0] c);",
        f"  wire [{des.OUT_BITS - 1}:0] s;",
        "  des_s1 u_s1 (.x(r ^ k), .y(s));",
        "  assign c = s ^ l;",
        "endmodule", ""])


def yosys_hd_script(verilog: Path, liberty: Path, out_json: Path) -> str:
    return "; ".join([f"read_verilog {verilog}", f"read_liberty -lib {liberty}",
                      f"synth -flatten -top {TOP}", f"abc -liberty {liberty}", "opt_clean -purge",
                      f"write_json {out_json}"])


def synth_hd(workdir: Path) -> dict:
    """Yosys + ABC onto the kit's tt liberty; the mapped module's JSON."""
    if not shutil.which("yosys"):
        raise tech.SetupError("yosys is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    src, out = workdir / f"{TOP}.v", workdir / f"{TOP}.hd.json"
    src.write_text(fragment_verilog())
    out.unlink(missing_ok=True)
    script = yosys_hd_script(src.resolve(), tech.kit(*HD_LIBERTY), out.resolve())
    proc = subprocess.run(["yosys", "-q", "-p", script], cwd=workdir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    (workdir / f"{TOP}.hd.yosys.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.exists():
        raise magic.ToolError(f"yosys failed on {src}: {proc.stderr.strip()[-300:]}")
    return mapper.read_module(out, TOP)


def hd_bit_nets(module: dict) -> dict:
    """Yosys bit id -> net name: ports by our port names, every other bit n<id>."""
    ins, outs = port_names()
    names = {"l": ins[:des.OUT_BITS], "r": ins[des.OUT_BITS:des.OUT_BITS + des.IN_BITS],
             "k": ins[des.OUT_BITS + des.IN_BITS:], "c": outs}
    nets = {}
    for port, info in module["ports"].items():
        for bit, name in zip(info["bits"], names[port]):
            nets[bit] = name
    return nets


def hd_instances(module: dict) -> list[tuple[str, str, dict]]:
    """(instance name, cell, pin -> net) of every mapped cell; supplies not yet added."""
    nets = hd_bit_nets(module)
    out = []
    for k, (name, cell) in enumerate(sorted(module["cells"].items())):
        if not cell["type"].startswith(HD):
            raise magic.ToolError(f"ABC left {cell['type']} unmapped")
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or isinstance(bits[0], str):
                raise magic.ToolError(f"{cell['type']} pin {pin} is tied to a constant {bits}")
            pins[pin] = nets.setdefault(bits[0], f"n{bits[0]}")
        out.append((f"hd{k}", cell["type"], pins))
    return out


def extract_hd(cells: list[str], out_dir: Path, jobs: int | None = None) -> dict[str, Path]:
    """Magic extraction (with parasitic capacitances) of kit cells from the kit's .mag files;
    reuses a netlist already extracted."""
    out_dir = out_dir.resolve()

    def one(cell: str) -> Path:
        pex = out_dir / "spice" / f"{cell}.pex.spice"
        if not pex.exists():
            magic.extract(cell, out_dir / "work", out_dir / "ext", out_dir / "spice")
        return pex

    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs(jobs, len(cells))) as pool:
        return dict(zip(cells, pool.map(one, cells)))


def hd_version(workdir: Path, driver: str) -> Version:
    """The hd fragment; `driver` (the input buffer cell) is extracted beside its cells."""
    module = synth_hd(workdir / "synth")
    insts = hd_instances(module)
    used = sorted({c for _, c, _ in insts})
    pex = extract_hd(sorted(set(used) | {driver}), workdir / "hd_pex")
    supplies = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
    lines = [instance_line(n, c, pex[c], {**pins, **supplies}) for n, c, pins in insts]
    check_net_names({net for _, _, pins in insts for net in pins.values()})
    ins, outs = port_names()
    ports = ins + outs + ["VPWR", "VGND"]
    return Version("hd", subckt_text(ports, lines), ports, Counter(c for _, c, _ in insts),
                   [pex[c] for c in sorted(set(used) | {driver})])


# ------------------------------------------------------------------ SABL version

def sabl_pex(cell: str, spice_dir: Path) -> Path:
    path = spice_dir / f"{cell}.pex.spice"
    if not path.exists():
        raise tech.SetupError(f"{path} is missing: run `make` first (it extracts every cell)")
    return path


def sabl_block(workdir: Path, ins: list[str], outs: list[str]) -> design.Block:
    """Entry cells, the fragment's SABL gates with drives by fanout, exit cells to the C ports and
    clock buffers, as design.build wires them (CLK from the CLK port instead of an hd inverter)."""
    block = design.Block(Netlist(TOP, inputs=list(ins), outputs=list(outs)))
    nl_, nr = des.OUT_BITS, des.IN_BITS
    l = [design.entry(block, f"L{i}", ins[i]) for i in range(nl_)]
    r = [design.entry(block, f"R{i}", ins[nl_ + i]) for i in range(nr)]
    k = [design.entry(block, f"K{i}", ins[nl_ + nr + i]) for i in range(nr)]
    gates, c = design.des_fragment(block, l, r, k, workdir)
    loads = design.fanouts(gates, c)
    for n, g in enumerate(gates):
        drive = design.drive_for(loads[g.out.key], function_of(g.function).drives)
        block.gates.append(g)
        block.drives[g.out] = drive
        block.netlist.add(design.sabl_instance(g, drive, f"g{n}_{g.function}_{drive}"))
    exit_cell = design.the_cell("exit").name
    for i, (rail_, port) in enumerate(zip(c, outs)):
        block.exits[port] = rail_
        block.netlist.add(design.Inst(f"exit_c{i}", exit_cell, {"A": rail_.t, "A_b": rail_.f, "Q": port}))
    sinks = [i for i in block.netlist.insts if catalogue.cell(i.cell).clocked]
    for k_, (buf, group) in enumerate(design.clock_groups(sinks, design.sabl_cells("clkbuf"))):
        net = f"sclk_{k_}"
        block.netlist.add(design.Inst(f"clkbuf_{k_}", buf.name, {"A": "CLK", "X": net}))
        for inst in group:
            inst.pins["CLK"] = net
    return block


def complement(port: str) -> str:
    """The complementary input port of the dual-entry version (a register's Q_N)."""
    return f"{port}_b"


def dual_entries(block: design.Block) -> None:
    """Each entry cell replaced by a SABL buffer fed by both polarities of its register (Q and
    Q_N, as sky130_fd_sc_hd__dfxbp has them): no static inverter switches inside the cell."""
    buf = catalogue.cell(f"{catalogue.LIBRARY}__buf_1")
    entry = design.the_cell("entry").name
    for inst in block.netlist.insts:
        if inst.cell == entry:
            d = inst.pins.pop("D")
            inst.cell = buf.name
            inst.pins.update({buf.inputs[0]: d, f"{buf.inputs[0]}_b": complement(d)})


def sabl_version(workdir: Path, spice_dir: Path, dual_entry: bool = False) -> tuple[Version, design.Block]:
    """The SABL fragment; with `dual_entry` its entry cells take both register polarities
    (version "sabl_dual", with a complement port after each input port)."""
    ins, outs = port_names()
    block = sabl_block(workdir / "map", ins, outs)
    if dual_entry:
        dual_entries(block)
    lines, used = [], Counter()
    for inst in block.netlist.insts:
        net = SABL_SUPPLY[catalogue.cell(inst.cell).kind]
        supply = {"VPWR": net, "VPB": net, "VGND": "VGND", "VNB": "VGND"}
        lines.append(instance_line(inst.name, inst.cell, sabl_pex(inst.cell, spice_dir), {**inst.pins, **supply}))
        used[inst.cell] += 1
    check_net_names({n for i in block.netlist.insts for n in i.pins.values()})
    ins = [q for p in ins for q in ((p, complement(p)) if dual_entry else (p,))]
    ports = ins + outs + ["CLK", "VPWR", "VGND", "VENT", "VEXT", "VCKB"]
    includes = [sabl_pex(c, spice_dir) for c in sorted(used)]
    name = "sabl_dual" if dual_entry else "sabl"
    return Version(name, subckt_text(ports, lines), ports, used, includes, clocked=True), block


def sabl_logic_outputs(block: design.Block, l: int, r: int, k: int) -> list[int]:
    """C bits (LSB first) of the SABL gates' logic model: a check of the mapping before ngspice."""
    ins, _ = port_names()
    bits = [des.bit(l, i) for i in range(des.OUT_BITS)] + [des.bit(r, i) for i in range(des.IN_BITS)] \
        + [des.bit(k, i) for i in range(des.IN_BITS)]
    values = dict(zip(ins, bits))
    rails = {}
    for rl, src in block.entries.items():
        rails[rl.t], rails[rl.f] = values[src], 1 - values[src]
    evaluate_gates(block.gates, rails)
    return [rails[block.exits[p].t] for p in port_names()[1]]

