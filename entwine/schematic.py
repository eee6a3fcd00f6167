"""Transistor-level SABL schematics built from the cell's Boolean expression (never from layout).

A SABL gate (Tiri, Akmal and Verbauwhede, "A Dynamic and Differential CMOS Logic with Signal Independent Power
Consumption to Withstand Differential Power Analysis on Smart Cards", 2002), with CLK low = precharge and CLK
high = evaluate:
  - precharge pfets pull both sense nodes SQ and SQB high while CLK is low;
  - the sense amplifier: cross-coupled inverters SQ/SQB whose nfet sources are MQ and MQB;
  - the always-on link (an nfet with its gate on VPWR) between MQ and MQB, so that both, and
    every DPDN node tied to them, are charged and discharged every cycle;
  - the DPDN between MQ/MQB and W (entwine.dpdn); the clocked foot from W to VGND, split in two
    halves so the layout can stay mirror-symmetric;
  - a CLK-gated precharge pfet on every node of the DPDN: its internal nodes (N1, N2, ...), W, MQ
    and MQB. Without it the internal nodes start each evaluation discharged, and when one rail
    arrives after the others (a domino chain) the early rails share that charge unequally with
    MQ/MQB and the sense amplifier tips before the last rail comes (the issue "Cells right whenever their
    inputs arrive"; the shared notes
    'Late (domino) arrival in the SABL gate: what goes wrong, and what was measured to fix it',
    section 'Mechanism'). With every node at VDD when evaluation starts, an early rail
    joins nodes at the same voltage, so nothing is shared and the amplifier waits for the path to
    W. The charge stays data-independent: every node starts each evaluation at VDD and ends it at
    0 V (the link and the fully connected network), whichever switches conduct during precharge.
    Precharging the internal nodes alone (catalogue.INTERNAL_NODES, the first fix, kept in three
    cells where the full one does not fit) draws data-dependent charge: the pfets charge W, MQ and
    MQB through switches whose rails are high, and the spread grew in most cells. Precharging MQ
    and MQB alone (catalogue.SENSE_SOURCES, in the three cells of catalogue.SENSE_SOURCES_ONLY,
    whose every-node layouts were too slow at ss) leaves the internal nodes floating and starts
    the sense amplifier's sources at VDD; those cells measured right up to 3 ns at tt, ss and ff.
    Only cells whose DPDN has internal nodes need a precharge; catalogue.WITHOUT_NODE_PRECHARGE
    lists those that carry none, with the check each failed;
  - static output inverters Q = !SQ and Q_b = !SQB, so both outputs are low in precharge and
    exactly one rises in evaluation (domino cascading).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import catalogue, dpdn
from .catalogue import Cell

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
L_UM = 0.15


@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str
    w: float       # um
    l: float = L_UM
    side: str = ""  # "q" / "qb": the half that drives Q or Q_b (mirror pairs); "" = shared

    @property
    def bulk(self) -> str:
        return "VNB" if self.kind == "n" else "VPB"

    @property
    def model(self) -> str:
        return NFET if self.kind == "n" else PFET


@dataclass(frozen=True)
class Circuit:
    name: str
    pins: list
    devices: list
    outputs: tuple = ()

    def nets(self) -> set[str]:
        return {n for dev in self.devices for n in (dev.d, dev.g, dev.s)}


def circuit(cell: Cell, style: str = "full") -> Circuit:
    """The cell's schematic, by kind: SABL gates (the entry cell is one, with D_b made inside),
    the exit latch and the clock buffer."""
    if cell.kind == "exit":
        return exit_circuit(cell)
    if cell.kind == "clkbuf":
        return clkbuf_circuit(cell)
    return sabl_circuit(cell, style)


def inverter(name: str, a: str, y: str, wn: float, wp: float) -> list[Device]:
    return [Device(f"{name}_n", "n", y, a, "VGND", wn), Device(f"{name}_p", "p", y, a, "VPWR", wp)]


def nor2(name: str, a: str, b: str, y: str, wn: float, wp: float) -> list[Device]:
    """y = !(a | b): parallel nfets, series pfets (a next to the rail)."""
    mid = f"{name}_m"
    return [Device(f"{name}_na", "n", y, a, "VGND", wn), Device(f"{name}_nb", "n", y, b, "VGND", wn),
            Device(f"{name}_pa", "p", mid, a, "VPWR", wp), Device(f"{name}_pb", "p", y, b, mid, wp)]


def exit_circuit(cell: Cell) -> Circuit:
    """Set-reset latch of two NOR gates: the true rail sets, the complement rail resets, both low
    (precharge) holds. Q is buffered from the latch so the load does not upset it.
    P = !(A_b | N), N = !(A | P), Q = !N."""
    z, a = cell.sizes, cell.inputs[0]
    devs = (nor2("setn", f"{a}_b", "N", "P", z.static_n, z.static_p)
            + nor2("rstn", a, "P", "N", z.static_n, z.static_p)
            + inverter("out", "N", "Q", z.static_n, z.static_p))
    return Circuit(cell.name, cell.pins, devs, tuple(cell.outputs))


def clkbuf_circuit(cell: Cell) -> Circuit:
    """Two inverters: `in_fingers`, then `out_fingers` in parallel."""
    z, a = cell.sizes, cell.inputs[0]
    devs = []
    for k in range(z.in_fingers):
        devs += inverter(f"in{k}", a, "AN", z.clk_in_n, z.static_p)
    for k in range(z.out_fingers):
        devs += inverter(f"out{k}", "AN", "X", z.static_n, z.static_p)
    return Circuit(cell.name, cell.pins, devs, tuple(cell.outputs))


def node_precharge(nodes: list[str], w: float, every: bool) -> list[Device]:
    """CLK-gated pfets from VPWR on the DPDN's internal nodes and, with `every`, on W (shared) and
    MQ/MQB (a mirror pair, one per half)."""
    devs = [Device(f"pren{k}", "p", node, "CLK", "VPWR", w) for k, node in enumerate(nodes)]
    if every:
        devs += [Device("prew", "p", dpdn.W, "CLK", "VPWR", w)]
        devs += sense_source_precharge(w)
    return devs


def sense_source_precharge(w: float) -> list[Device]:
    """CLK-gated pfets from VPWR on MQ and MQB alone (a mirror pair, one per half)."""
    return [Device(f"prem_{side}", "p", mid, "CLK", "VPWR", w, side=side)
            for side, mid in (("q", dpdn.MQ), ("qb", dpdn.MQB))]


def internal_nodes(switches) -> list[str]:
    """The DPDN's nodes other than W, MQ and MQB, in name order (N1, N2, ...)."""
    ends = {n for sw in switches for n in (sw.a, sw.b)} - {dpdn.W, dpdn.MQ, dpdn.MQB}
    return sorted(ends, key=lambda n: (len(n), n))


def sabl_circuit(cell: Cell, style: str = "full") -> Circuit:
    """Devices are named <role><finger>_<side>: the layout mirrors each `_q` device onto its
    `_qb` partner. The output inverters have `out_fingers` parallel fingers (the drive)."""
    z = cell.sizes
    switches = dpdn.build(cell.function.expression, cell.inputs, style)
    mode = cell.node_precharge if style == "full" else ""
    nodes = internal_nodes(switches) if mode in (catalogue.EVERY_NODE, catalogue.INTERNAL_NODES) else []
    devs = []
    for side, sense, other, mid, out in (("q", "SQ", "SQB", "MQ", "Q"), ("qb", "SQB", "SQ", "MQB", "Q_b")):
        devs += [
            Device(f"pre_{side}", "p", sense, "CLK", "VPWR", z.pre_p, side=side),
            Device(f"xp_{side}", "p", sense, other, "VPWR", z.cross_p, side=side),
            Device(f"xn_{side}", "n", sense, other, mid, z.cross_n, side=side),
        ]
        devs += [Device(f"foot{k}_{side}", "n", "W", "CLK", "VGND", z.foot_n, side=side)
                 for k in range(z.foot_fingers)]
        for k in range(z.out_fingers):
            devs += [Device(f"outp{k}_{side}", "p", out, sense, "VPWR", z.out_p, side=side),
                     Device(f"outn{k}_{side}", "n", out, sense, "VGND", z.out_n, side=side)]
    devs.append(Device("link", "n", "MQ", "VPWR", "MQB", z.link_n, l=z.link_l))
    for i, sw in enumerate(switches):
        devs.append(Device(f"dpdn{i}", "n", sw.a, sw.gate, sw.b, z.dpdn_n))
    if nodes:
        devs += node_precharge(nodes, z.node_pre_p, every=mode == catalogue.EVERY_NODE)
    if mode == catalogue.SENSE_SOURCES:
        devs += sense_source_precharge(z.node_pre_p)
    if cell.kind == "entry":  # single-rail D: its complement rail is made here, stable before CLK rises
        d = cell.inputs[0]
        devs += inverter("dinv", d, f"{d}_b", z.static_n, z.static_p)
    return Circuit(cell.name, cell.pins, devs, tuple(cell.outputs))


def spice(circuit: Circuit) -> str:
    """The subcircuit as netgen and ngspice read it: X instances of the kit's FET subcircuits."""
    lines = [f"* {circuit.name}: SABL schematic built from its expression",
             f".subckt {circuit.name} {' '.join(circuit.pins)}"]
    for dev in circuit.devices:
        lines.append(f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.bulk} {dev.model} "
                     f"w={dev.w:g} l={dev.l:g}")
    lines += [f".ends {circuit.name}", ""]
    return "\n".join(lines)
