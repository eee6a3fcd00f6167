"""A flat gate-level netlist: dual-rail signals, instances of our cells and the kit's, and the
Verilog text of the block. Small value types shared by the mapper, the block generator and the
checks on the routed netlist."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .. import catalogue, expr


@dataclass(frozen=True)
class Rail:
    """A dual-rail signal: the net that rises when the value is 1, and the one that rises when it
    is 0. Inversion is free: swap the two."""
    t: str
    f: str

    def swap(self) -> "Rail":
        return Rail(self.f, self.t)

    @property
    def key(self) -> frozenset:
        """The pair regardless of polarity (for fanout counts)."""
        return frozenset((self.t, self.f))


def rail(name: str) -> Rail:
    return Rail(name, f"{name}_b")


@dataclass(frozen=True)
class Gate:
    """One SABL gate before a drive is chosen: `function` from the catalogue, one rail per input
    in the function's input order, and the output rail (Q on out.t, Q_b on out.f)."""
    function: str
    inputs: tuple
    out: Rail


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)   # pin -> net


@dataclass
class Netlist:
    top: str
    inputs: list = field(default_factory=list)    # port names (scalar)
    outputs: list = field(default_factory=list)
    insts: list = field(default_factory=list)

    def add(self, inst: Inst) -> Inst:
        self.insts.append(inst)
        return inst

    def cells(self) -> list[str]:
        return [i.cell for i in self.insts]


def function_of(name: str) -> catalogue.Function:
    for f in catalogue.FUNCTIONS:
        if f.name == name:
            return f
    raise KeyError(f"no catalogue function {name!r}")


def gate_pins(gate: Gate) -> dict:
    """Pin -> net of a SABL gate's data rails and outputs (CLK and supplies are added later)."""
    f = function_of(gate.function)
    if len(gate.inputs) != len(f.inputs):
        raise ValueError(f"{gate.function} takes {len(f.inputs)} inputs, got {len(gate.inputs)}")
    pins = {}
    for pin, r in zip(f.inputs, gate.inputs):
        pins[pin], pins[f"{pin}_b"] = r.t, r.f
    pins["Q"], pins["Q_b"] = gate.out.t, gate.out.f
    return pins


def evaluate_gates(gates: list[Gate], values: dict) -> dict:
    """Evaluate SABL gates in one evaluation phase: every input rail pair must hold exactly one
    high rail (else ValueError: SABL would not resolve). `values` maps net -> 0/1 and is extended."""
    pending = list(gates)
    while pending:
        ready = [g for g in pending if all(r.t in values and r.f in values for r in g.inputs)]
        if not ready:
            raise ValueError(f"gates with unresolved inputs, e.g. {pending[0]}")
        for g in ready:
            f = function_of(g.function)
            env = {}
            for pin, r in zip(f.inputs, g.inputs):
                if values[r.t] + values[r.f] != 1:
                    raise ValueError(f"rails {r.t}/{r.f} into {g.function} are not one-hot")
                env[pin] = values[r.t]
            q = expr.evaluate(expr.parse(f.expression), env)
            values[g.out.t], values[g.out.f] = q, 1 - q
        pending = [g for g in pending if g not in ready]
    return values


# ------------------------------------------------------------------ Verilog

_ID = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def vname(net: str) -> str:
    """A Verilog identifier for a net (escaped when it holds brackets or other characters)."""
    return net if _ID.match(net) else f"\\{net} "


def verilog(nl: Netlist) -> str:
    """Structural Verilog of a flat netlist: ports, wires, one instance per line."""
    ports = nl.inputs + nl.outputs
    nets = sorted({n for i in nl.insts for n in i.pins.values()} - set(ports))
    lines = [f"module {nl.top} ({', '.join(vname(p) for p in ports)});"]
    lines += [f"  input {vname(p)};" for p in nl.inputs]
    lines += [f"  output {vname(p)};" for p in nl.outputs]
    lines += [f"  wire {vname(n)};" for n in nets]
    for i in nl.insts:
        conns = ", ".join(f".{p}({vname(n)})" for p, n in i.pins.items())
        lines.append(f"  {i.cell} {vname(i.name)} ({conns});")
    lines += ["endmodule", ""]
    return "\n".join(lines)
