"""The library: which cells exist, their function, pins and device sizes. Everything iterates over it.

Adding a cell is adding a line to FUNCTIONS (and its drives). Each SABL cell gives f on Q and !f on
Q_b, so the complement (nand, nor, xnor, ...) is the same cell with the output rails swapped.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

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
    pre_p: float = 0.64       # precharge pfets (one per sense node; 1.0 in WIDER_PRECHARGE)
    node_pre_p: float = 0.42  # precharge pfets of the DPDN's internal nodes (the issue "Cells right whenever
                              # their inputs arrive")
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

# Cells whose sizes differ from their drive's (the issue "Cells right whenever their inputs arrive", part "The
# circuit, from the expression": the ss logic check keeps 10 % of its
# 1 ns evaluation). and3_4, maj3_4 and xor3_2 carry two or four output fingers on each sense node; at
# ss their minimum CLK-high was 949, 900 and 916 ps, and maj3_4 failed the cycle after the evaluation
# hold (reports/margins.md at e87da5e). With 1.0 um precharge pfets (the output pfet's width, the
# tallest pfet the template draws) their own extractions measured 835, 845 and 894 ps on the margins
# pulse bench, within their spread bounds (builds of this catalogue at e87da5e, entwine.flow.build_cell
# then entwine.checks.margins.measure and entwine.checks.spread.run_all). In xor3_4's extraction at ss,
# SQ began an evaluation 42 mV short of VDD after a cycle that had pulled it low (0.64 um pfet).
WIDE_PRE_P = 1.0
WIDER_PRECHARGE = {"and3_4", "maj3_4", "xor3_2"}
# Cells still past the ss logic check's limit, with what was measured on them (same builds; the figures
# of a netlist edit are of the extraction with device widths changed, no new wiring).
SS_MARGIN_MISSES = {
    "xor3_1": "1.0 um precharge pfets: 913 ps; with a second finger on each sense-amplifier nfet no placement "
              "passed the balance check (Q/Q_b 1.13-1.14) and the best failed 4 pairs at 1 ns; a third foot "
              "finger a side: 964 ps; a second finger on the DPDN switches at W: no routable placement "
              "(18 nets on 6 met1 tracks)",
    "xor3_4": "1.0 um precharge pfets: 952 ps (netlist edit); with a second finger on each sense-amplifier nfet "
              "too: 911 ps at 67 sites, wider than the taps' latch-up reach (LU.2/LU.3: 6 Magic DRC errors "
              "between taps); a third foot finger a side: 1187 ps",
}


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


# Cells drawn by the dense placer and router (layout/dense_*.py); every other by the slot placer.
# None today: the dense and2_1 passed every cell check, but the test block did not route with it
# (OpenROAD's detailed router stuck at 22 violations from its 5th iteration on, past the flow's
# 1800 s; the cell's LEF blocks met2 and most met1 tracks); xor2_1 and mux2_1 have no dense layout
# that passes every check (reports/dense.md measures the ones that route).
DENSE: tuple[str, ...] = ()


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
    def placer(self) -> str:
        """Which layout generator draws the cell: "dense" (layout/dense_*.py) or "slot" (layout/place.py,
        route.py, cell.py); cells move to the dense one a few at a time."""
        return "dense" if self.name.split("__", 1)[1] in DENSE else "slot"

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
    def node_precharge(self) -> str:
        """Which DPDN nodes the schematic precharges on CLK (entwine.schematic): EVERY_NODE (internal
        nodes, W, MQ, MQB), INTERNAL_NODES (N1, N2, ... only), SENSE_SOURCES (MQ and MQB only) or ''
        (none)."""
        return node_precharge_of(self.function, self.drive)

    @property
    def hd_peer(self) -> str:
        return f"sky130_fd_sc_hd__{self.function.hd_peer}_{self.drive if self.kind == 'clkbuf' else 1}"


# How the clocked cells precharge their DPDN nodes (the issue "Cells right whenever their inputs arrive";
# entwine.schematic says why). Every cell
# whose network has internal nodes carries EVERY_NODE unless listed here with why. The reasons are
# measurements of the variant on the cell's own extraction: the every-node and internal-node variants
# at 6f27618 (netlist experiments and builds, the project's logic, pulse, late-arrival and spread
# checks), the MQ-and-MQB variant at 5c6bc04 (builds of it with entwine.flow.build_cell, then the
# margins pulse bench at ss, entwine.checks.spread.run_all and entwine.checks.late_arrival.run_all;
# the variant is the 'same on MQ and MQB only' row of the shared notes 'Late (domino) arrival in the
# SABL gate: what goes wrong, and what was measured to fix it', section 'Circuit changes tried'). A cell left out stays a row of the not-met list's
# late-arrival target with its latest safe arrival (reports/margins.md) until a core carries the fix.
EVERY_NODE = "every node"          # internal nodes, W, MQ and MQB
INTERNAL_NODES = "internal nodes"  # N1, N2, ... only (the first fix; its charge follows the data more)
SENSE_SOURCES = "MQ and MQB"       # the sense amplifier's sources only (a mirror pair)
# With MQ and MQB alone precharged (what each group below measured):
MQ_ONLY_3IN = ("with MQ and MQB alone precharged: and3_1 938, or3_1 919, oa21_1 907 and xor3_1 943 ps of "
               "CLK-high at ss, ao21_1 895 ps but its spread 7.36 % against its bound of 5.92 %; and3_2 broke "
               "its spread bound (5.80 % against 3.72 %), xor3_2 too (4.05 % against 3.76 %) and was right only "
               "up to 1 ns at tt; every X4 failed 3 to 32 of the 64 vector pairs at 1 ns at ss")
SLOW_AT_SS = ("the ss margins: with every DPDN node precharged a three-input network needs 985 to 1218 ps "
              "of CLK-high at ss (and3_1 1139, ao21_1 985, oa21_1 985, or3_1 989, xor3_1 1102, oa21_4 1218 ps; "
              "a foot of three fingers a side: 968 to 1176 ps; every DPDN switch doubled: or3_1 890 ps at 61 "
              "sites, and3_1, ao21_1 and oa21_1 did not route) against the 900 ps limit, and the ss logic "
              "check failed; with the internal nodes alone maj3, xor3, or3_4 and ao21_4 failed the ss logic "
              "check and the rest the spread bound (X2 and X4 share the X1 core: measured on X1 and oa21_4); "
              + MQ_ONLY_3IN)
NO_ROUTE = ("the layout: with every DPDN node precharged no placement of maj3_1 routes (17 nets on 6 met1 "
            "tracks, 64 placements tried); with the internal nodes alone it failed the ss logic check; with "
            "MQ and MQB alone precharged maj3_1 failed 13 and maj3_4 16 of the 64 vector pairs at 1 ns at ss, "
            "and maj3_2 needed 926 ps of CLK-high (limit 900 ps)")
NO_ROUTE_X2 = ("the layout: with every DPDN node precharged no placement routes (xor2_2: 14 nets on 6 met1 tracks, "
               "64 placements tried); it keeps the internal-node precharge, right up to 3 ns at tt, ss and ff")
SLOW_X4 = ("the ss margins: with every DPDN node precharged mux2_4 needs 979 ps of CLK-high at ss and failed "
           "the ss logic check, 902 ps with a third foot finger a side (limit 900 ps); it keeps the "
           "internal-node precharge, right up to 3 ns at tt, ss and ff")
X4_SPREAD = ("the spread bound and the balance check: with every DPDN node precharged and2_4 and or2_4 "
             "broke their spread bounds (eval 3.97 % against 2.85 %, setup 4.28 % against 3.85 %) and their "
             "extracted SQ/SQB capacitance ratio was 1.12; with a third foot finger a side they met the bounds "
             "(1.4-1.7 %) but Q/Q_b was 1.12 (balance limit 1.10); with the internal nodes alone they broke "
             "the spread bounds; with MQ and MQB alone precharged their spread was 13.7 % (bounds 4.01 % and "
             "3.85 %)")
INTERNAL_NODES_ONLY = {"xor2_2": NO_ROUTE_X2, "xor2_4": NO_ROUTE_X2, "mux2_4": SLOW_X4}
# Cells whose every-node precharge fails as SLOW_AT_SS says, and which carry MQ's and MQB's alone: with
# it or3_2, ao21_2 and oa21_2 were right up to 3 ns at tt, ss and ff (without: or3_2 none at ss, ao21_2
# 0.5 ns, oa21_2 1 ns), needed 843, 804 and 817 ps of CLK-high at ss, and stayed within their spread
# bounds (eval 5.26, 4.33 and 4.04 %). Their X1 and X4 siblings did not (MQ_ONLY_3IN): the X2 layout is
# its own placement.
SENSE_SOURCES_ONLY = {"or3_2": SLOW_AT_SS, "ao21_2": SLOW_AT_SS, "oa21_2": SLOW_AT_SS}
WITHOUT_NODE_PRECHARGE = {
    **{f"{f}_{d}": SLOW_AT_SS for f in ("and3", "or3", "ao21", "oa21", "xor3") for d in (1, 2, 4)
       if f"{f}_{d}" not in SENSE_SOURCES_ONLY},
    **{f"maj3_{d}": NO_ROUTE for d in (1, 2, 4)},
    "and2_4": X4_SPREAD, "or2_4": X4_SPREAD,
}


# One line per reason, for the not-met list's late-arrival rows (entwine.targets.arrival_rows).
REASON_SUMMARY = {
    SLOW_AT_SS: "no node precharge: with every DPDN node precharged a three-input network needed 985-1218 ps "
                "of CLK-high at ss against 900 ps; with the internal nodes alone the ss logic check or the "
                "spread bound failed (catalogue.SLOW_AT_SS)",
    NO_ROUTE: "no node precharge: with every DPDN node precharged no placement of maj3_1 routed; with the "
              "internal nodes alone the ss logic check failed (catalogue.NO_ROUTE)",
    X4_SPREAD: "no node precharge: with every DPDN node precharged the spread bound or the balance check "
               "failed; with the internal nodes alone the spread bound (catalogue.X4_SPREAD)",
    NO_ROUTE_X2: "internal-node precharge only: with every DPDN node precharged no placement routed "
                 "(catalogue.NO_ROUTE_X2)",
    SLOW_X4: "internal-node precharge only: with every DPDN node precharged 902-979 ps of CLK-high at ss "
             "(catalogue.SLOW_X4)",
}
SUMMARY_OF_KIND = {SENSE_SOURCES: "MQ and MQB precharged only: with every DPDN node precharged a three-input "
                                  "network needed 985-1218 ps of CLK-high at ss (catalogue.SENSE_SOURCES_ONLY)"}


def precharge_gap(short: str) -> str:
    """Why the cell (function_drive) lacks the every-node precharge, in one line; '' when it has it."""
    if short in SENSE_SOURCES_ONLY:
        return SUMMARY_OF_KIND[SENSE_SOURCES]
    why = WITHOUT_NODE_PRECHARGE.get(short) or INTERNAL_NODES_ONLY.get(short)
    return REASON_SUMMARY[why] if why else ""


def node_precharge_of(function: Function, drive: int) -> str:
    if function.kind not in ("sabl", "entry"):
        return ""
    short = f"{function.name}_{drive}"
    if short in WITHOUT_NODE_PRECHARGE:
        return ""
    if short in SENSE_SOURCES_ONLY:
        return SENSE_SOURCES
    return INTERNAL_NODES if short in INTERNAL_NODES_ONLY else EVERY_NODE


def sizes_of(function: Function, drive: int) -> Sizes:
    sizes = DRIVE_SIZES[drive]
    return replace(sizes, pre_p=WIDE_PRE_P) if f"{function.name}_{drive}" in WIDER_PRECHARGE else sizes


def cells() -> list[Cell]:
    return [Cell(f, d, sizes_of(f, d)) for f in FUNCTIONS for d in f.drives]


def function_cells(drive: int = 1) -> list[Cell]:
    """One SABL cell per function, laid out or not: for the schematic-level proofs and reports."""
    return [Cell(f, drive, DRIVE_SIZES[drive]) for f in FUNCTIONS if f.kind == "sabl"]


def cell(name: str) -> Cell:
    for c in cells():
        if c.name == name or c.name == f"{LIBRARY}__{name}":
            return c
    known = ", ".join(c.name for c in cells())
    raise SetupError(f"unknown cell {name!r} (known: {known})")
