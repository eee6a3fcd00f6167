"""Logic to SABL gates: Yosys/ABC maps a combinational module onto generic gates
(AND, OR, XOR, MUX, AOI3, OAI3 and their inverted forms), then each generic gate becomes one SABL
cell with every inversion absorbed as a rail swap (no inverter cells: inversion is free in dual
rail)."""
from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

from ..magic import ToolError
from ..readerror import read_with
from ..tech import SetupError
from .netlist import Gate, Rail

# ABC's generic gate set: every one of these maps onto a single SABL cell
ABC_GATES = "AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX,NMUX,AOI3,OAI3"

# Yosys internal gate -> (SABL function, (yosys pin, inverted?) per function input, output inverted?)
# Semantics (Yosys simcells): ANDNOT = A & ~B, ORNOT = A | ~B, MUX = S ? B : A,
# AOI3 = ~((A & B) | C), OAI3 = ~((A | B) & C).
GATE_MAP = {
    "$_AND_": ("and2", (("A", False), ("B", False)), False),
    "$_NAND_": ("and2", (("A", False), ("B", False)), True),
    "$_ANDNOT_": ("and2", (("A", False), ("B", True)), False),
    "$_OR_": ("or2", (("A", False), ("B", False)), False),
    "$_NOR_": ("or2", (("A", False), ("B", False)), True),
    "$_ORNOT_": ("or2", (("A", False), ("B", True)), False),
    "$_XOR_": ("xor2", (("A", False), ("B", False)), False),
    "$_XNOR_": ("xor2", (("A", False), ("B", False)), True),
    "$_MUX_": ("mux2", (("A", False), ("B", False), ("S", False)), False),    # A0, A1, S
    "$_NMUX_": ("mux2", (("A", False), ("B", False), ("S", False)), True),
    "$_AOI3_": ("ao21", (("A", False), ("B", False), ("C", False)), True),    # A1, A2, B1
    "$_OAI3_": ("oa21", (("A", False), ("B", False), ("C", False)), True),
}
ALIASES = {"$_NOT_": True, "$_BUF_": False}   # no cell: the output is the input rail, swapped or not


def yosys_script(verilog: Path, top: str, out_json: Path) -> str:
    return "; ".join([f"read_verilog {verilog}", f"synth -flatten -top {top} -noabc",
                      f"abc -g {ABC_GATES}", "opt_clean -purge", f"write_json {out_json}"])


def generic_gates(verilog_text: str, top: str, workdir: Path) -> dict:
    """Run Yosys on `verilog_text`; return the module's JSON (ports and generic gate cells)."""
    if not shutil.which("yosys"):
        raise SetupError("yosys is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    src, out = workdir / f"{top}.v", workdir / f"{top}.generic.json"
    src.write_text(verilog_text)
    out.unlink(missing_ok=True)
    proc = subprocess.run(["yosys", "-q", "-p", yosys_script(src.resolve(), top, out.resolve())], cwd=workdir,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    (workdir / f"{top}.yosys.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.exists():
        raise ToolError(f"yosys failed on {src}: {proc.stderr.strip()[-300:]}")
    return read_module(out, top)


def read_module(path: Path, top: str) -> dict:
    """Module `top` of the Yosys JSON file at `path`; ReadError naming the file when it cannot."""
    return read_with(path, yosys_module, top)


def yosys_module(json_text: str, top: str) -> dict:
    """Module `top` of a Yosys JSON text, with its ports and cells; a cut text or a missing module
    or key raises ValueError saying which."""
    data = json.loads(json_text)     # a JSONDecodeError is a ValueError naming the line
    module = data.get("modules", {}).get(top) if isinstance(data, dict) else None
    if not isinstance(module, dict):
        raise ValueError(f"modules / {top}: missing")
    lost = [k for k in ("ports", "cells") if not isinstance(module.get(k), dict)]
    if lost:
        raise ValueError(f"modules / {top}: no {', '.join(lost)}")
    return module


def _bit_rail(bit, nets: dict) -> Rail:
    if isinstance(bit, str):   # "0"/"1"/"x": a constant has no dual-rail source in the block
        raise ToolError(f"mapped logic has a constant bit {bit!r}; no dual-rail constant source exists")
    return nets[bit]


def map_module(module: dict, inputs: dict, prefix: str) -> tuple[list[Gate], dict]:
    """SABL gates of a Yosys JSON module. `inputs` maps each input port name to its rails, LSB
    first. Returns the gates (in dependency order) and output port name -> rails, LSB first.
    New nets are named <prefix>n<bit>."""
    nets: dict = {}
    for port, info in module["ports"].items():
        if info["direction"] == "input":
            rails = inputs[port]
            if len(rails) != len(info["bits"]):
                raise ValueError(f"port {port}: {len(info['bits'])} bits, {len(rails)} rails given")
            nets.update(zip(info["bits"], rails))
    pending = list(module["cells"].values())
    gates: list[Gate] = []
    while pending:
        progress = False
        for cell in list(pending):
            conn = cell["connections"]
            ins = [b for p, bits in conn.items() if p != "Y" for b in bits]
            if not all(isinstance(b, str) or b in nets for b in ins):
                continue
            y = conn["Y"][0]
            kind = cell["type"]
            if kind in ALIASES:
                r = _bit_rail(conn["A"][0], nets)
                nets[y] = r.swap() if ALIASES[kind] else r
            elif kind in GATE_MAP:
                func, pins, inv = GATE_MAP[kind]
                rails = tuple(_bit_rail(conn[p][0], nets).swap() if neg else _bit_rail(conn[p][0], nets)
                              for p, neg in pins)
                out = Rail(f"{prefix}n{y}", f"{prefix}n{y}_b")
                gates.append(Gate(func, rails, out))
                nets[y] = out.swap() if inv else out
            else:
                raise ToolError(f"Yosys produced gate {kind}, which has no SABL mapping")
            pending.remove(cell)
            progress = True
        if not progress:
            raise ToolError("combinational loop or unknown driver in the mapped module")
    outputs = {port: [_bit_rail(b, nets) for b in info["bits"]]
               for port, info in module["ports"].items() if info["direction"] == "output"}
    return gates, outputs


def map_verilog(verilog_text: str, top: str, inputs: dict, prefix: str, workdir: Path) -> tuple[list[Gate], dict]:
    """Combinational Verilog -> SABL gates (see map_module)."""
    return map_module(generic_gates(verilog_text, top, workdir), inputs, prefix)
