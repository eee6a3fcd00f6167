"""The library: which cells exist, their function, pins and device sizes. Everything iterates over it.

Adding a cell is adding a line to FUNCTIONS (and its drives). Each SABL cell gives f on Q and !f on
Q_b, so the complement (nand, nor, xnor, ...) is the same cell with the output rails swapped.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import expr
from .tech import SetupError

LIBRARY = "entwine_sabl"


@dataclass(frozen=True)
class Sizes:
    """Transistor widths in um (all devices at L = 0.15 um) and the output fingers. nfets are
    0.65 um, hd's usual nfet (0.42 um nfets with the sense-node wiring did not resolve within 1 ns
    of evaluation at ss); the output pfet is hd inv_1's 1.0 um. Drives 2 and 4 repeat the output
    inverter finger, as hd's _2 and _4 do; the core stays the same (it drives only the inverters)."""
    dpdn_n: float = 0.65      # differential pull-down switches
    link_n: float = 0.42      # the always-on link: weak, so the conducting side wins the race
    link_l: float = 0.35      # (ao21_1 resolved the wrong way at tt with a 0.15 um link)
    cross_n: float = 0.65     # sense-amplifier nfets
    cross_p: float = 0.42     # sense-amplifier cross-coupled pfets
    pre_p: float = 0.64       # precharge pfets (one per sense node)
    node_pre_p: float = 0.42  # precharge pfets of the DPDN's internal nodes (issue 34)
    foot_n: float = 0.65      # clocked foot, split in two halves of this width, one per side
    out_n: float = 0.42       # static output inverter nfet, per finger: skewed high as domino
                              # outputs are (only Q rising is timed in evaluation; it falls in precharge);
                              # with 0.65 um, and3_4 and mux2_4 did not resolve within 1 ns at ss
    out_p: float = 1.0        # static output inverter pfet, per finger
    out_fingers: int = 1
    foot_fingers: int = 1     # per side; every drive doubles it (ao21_1 and 3-high stacks were slow at ss)
    static_n: float = 0.65    # static gates of the entry, exit and clock-buffer cells: hd inv_1's
    static_p: float = 1.0     # nfet and pfet (the clock buffer's last stage has out_fingers of them)
    clk_in_n: float = 0.55    # the clock buffer's first-stage nfet, skewed so rise and fall match:
                              # 0.65 um gave fall 12 % slower than rise at ss, 0.42 um rise 12 % slower
    in_fingers: int = 1       # the clock buffer's first stage: one finger per 4 of the last stage


DRIVE_SIZES = {1: Sizes(foot_fingers=2), 2: Sizes(out_fingers=2, foot_fingers=2), 4: Sizes(out_fingers=4, foot_fingers=2),
               8: Sizes(out_fingers=8, foot_fingers=2, in_fingers=2)}


@dataclass(frozen=True)
class Function:
    name: str            # hd-style function name: and2, xor2, mux2 ...
    expression: str      # Q as a function of the true rails
    inputs: tuple        # hd pin names in hd order (each gets an _b rail)
    description: str
    hd_peer: str         # nearest sky130_fd_sc_hd function at drive 1
    drives: tuple = (1, 2, 4)  # drives with a layout
    kind: str = "sabl"   # sabl | entry (static D in, dual rail out) | exit (dual rail in, held
                         # static Q out) | clkbuf (static buffer of the precharge clock)


FUNCTIONS = [
    Function("buf", "A", ("A",), "Buffer (Q = A), dual rail", "buf"),
    Function("and2", "A & B", ("A", "B"), "2-input AND (Q_b gives NAND)", "and2"),
    Function("and3", "A & B & C", ("A", "B", "C"), "3-input AND (Q_b gives NAND)", "and3"),
    Function("or2", "A | B", ("A", "B"), "2-input OR (Q_b gives NOR)", "or2"),
    Function("or3", "A | B | C", ("A", "B", "C"), "3-input OR (Q_b gives NOR)", "or3"),
    Function("xor2", "A ^ B", ("A", "B"), "2-input XOR (Q_b gives XNOR)", "xor2"),
    Function("xor3", "A ^ B ^ C", ("A", "B", "C"), "3-input XOR (Q_b gives XNOR)", "xor3"),
    Function("mux2", "S ? A1 : A0", ("A0", "A1", "S"), "2-to-1 multiplexer (Q_b gives its inverse)", "mux2"),
    Function("ao21", "(A1 & A2) | B1", ("A1", "A2", "B1"), "2-input AND into 2-input OR", "a21o"),
    Function("oa21", "(A1 | A2) & B1", ("A1", "A2", "B1"), "2-input OR into 2-input AND", "o21a"),
    Function("maj3", "(A & B) | (A & C) | (B & C)", ("A", "B", "C"), "3-input majority", "maj3"),
    Function("entry", "D", ("D",), "Entry: static D from hd logic (stable before CLK rises) to a "
             "dual-rail pair", "buf", (1,), "entry"),
    Function("exit", "A", ("A",), "Exit: dual-rail A/A_b to a static Q held through precharge", "dlxtp",
             (1,), "exit"),
    Function("clkbuf", "A", ("A",), "Precharge clock buffer, matched rise and fall", "clkbuf", (4, 8), "clkbuf"),
]


@dataclass(frozen=True)
class Cell:
    function: Function
    drive: int
    sizes: Sizes = field(default_factory=Sizes)

    @property
    def name(self) -> str:
        return f"{LIBRARY}__{self.function.name}_{self.drive}"

    @property
    def inputs(self) -> list[str]:
        return list(self.function.inputs)

    @property
    def kind(self) -> str:
        return self.function.kind

    @property
    def dual_rail_in(self) -> bool:
        return self.kind in ("sabl", "exit")

    @property
    def data_pins(self) -> list[str]:
        if not self.dual_rail_in:
            return list(self.inputs)
        return [p for i in self.inputs for p in (i, f"{i}_b")]

    @property
    def clocked(self) -> bool:
        return self.kind in ("sabl", "entry")

    @property
    def outputs(self) -> list[str]:
        return {"exit": ["Q"], "clkbuf": ["X"]}.get(self.kind, ["Q", "Q_b"])

    @property
    def pins(self) -> list[str]:
        """Subcircuit pin order: data rails, CLK, supplies (hd order), outputs."""
        return self.data_pins + (["CLK"] if self.clocked else []) + ["VGND", "VNB", "VPB", "VPWR"] + self.outputs

    def truth_table(self):
        return expr.truth_table(expr.parse(self.function.expression), self.inputs)

    @property
    def node_precharge(self) -> bool:
        """Whether the schematic precharges the DPDN's internal nodes (entwine.schematic)."""
        return self.kind in ("sabl", "entry") and f"{self.function.name}_{self.drive}" not in WITHOUT_NODE_PRECHARGE

    @property
    def hd_peer(self) -> str:
        return f"sky130_fd_sc_hd__{self.function.hd_peer}_{self.drive if self.kind == 'clkbuf' else 1}"


# Cells built without the DPDN internal-node precharge (issue 34), each with why: with it, the cell
# failed a check of `make` (measured on its own extraction at the commit that introduced the
# precharge; ../shared/notes/late-arrival.md, turn 5). They stay rows of the not-met list's
# late-arrival target with their latest safe arrival (reports/margins.md) until a core carries the fix.
SS_LOGIC = "the ss logic check (the right output short of 0.8 VDD 0.95 ns after CLK rises)"
SPREAD = "the charge-spread bound (reports/spread.md: 3.0 to 8.9 % against bounds of 2.2 to 6.8 %)"
MARGINS = ("the ss margins it met without it (minimum CLK-high 952 ps against 873 ps, past the 900 ps limit, "
           "and a wrong evaluation after a 20 us precharge)")
WITHOUT_NODE_PRECHARGE = {
    **dict.fromkeys(("maj3_1", "maj3_2", "maj3_4", "xor3_1", "xor3_2", "xor3_4", "or3_4", "ao21_4"), SS_LOGIC),
    **dict.fromkeys(("and2_1", "and2_2", "and2_4", "and3_1", "and3_2", "and3_4", "ao21_1", "ao21_2", "mux2_1",
                     "oa21_1", "oa21_2", "or2_1", "or2_2", "or2_4", "or3_1", "or3_2", "xor2_1"), SPREAD),
    "oa21_4": MARGINS,
}


def cells() -> list[Cell]:
    return [Cell(f, d, DRIVE_SIZES[d]) for f in FUNCTIONS for d in f.drives]


def function_cells(drive: int = 1) -> list[Cell]:
    """One SABL cell per function, laid out or not: for the schematic-level proofs and reports."""
    return [Cell(f, drive, DRIVE_SIZES[drive]) for f in FUNCTIONS if f.kind == "sabl"]


def cell(name: str) -> Cell:
    for c in cells():
        if c.name == name or c.name == f"{LIBRARY}__{name}":
            return c
    known = ", ".join(c.name for c in cells())
    raise SetupError(f"unknown cell {name!r} (known: {known})")
