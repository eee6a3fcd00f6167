"""Library netlist views of the expression-built schematics (never the layout):

- CDL in the kit's style (sky130_fd_sc_hd.cdl): `.SUBCKT`, a `*.PININFO` line, M cards on the
  kit's short model names (nfet_01v8, pfet_01v8_hvt) with W/L in microns, `+` continuation lines;
- SPICE as netgen and ngspice read it: X instances of the sky130_fd_pr FET subcircuits, the same
  text entwine.schematic.spice writes per cell (and LVS is run against).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, schematic
from ..readerror import read_with

CDL_MODELS = {"n": "nfet_01v8", "p": "pfet_01v8_hvt"}  # the kit CDL's names for the two FETs
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
OUTPUTS = tuple(sorted({o for c in catalogue.cells() for o in c.outputs}))   # Q, Q_b, X
LINE_WIDTH = 80  # the kit folds its CDL cards near 80 columns


def pin_direction(pin: str) -> str:
    """*.PININFO letter: supplies are bidirectional, as the LEF has them (DIRECTION INOUT)."""
    if pin in SUPPLIES:
        return "B"
    return "O" if pin in OUTPUTS else "I"


def pininfo_line(pins: list[str]) -> str:
    return "*.PININFO " + " ".join(f"{p}:{pin_direction(p)}" for p in pins)


def fold(card: str, width: int = LINE_WIDTH) -> list[str]:
    """Split a card into lines of at most `width` characters, continued with `+ `."""
    lines, current = [], ""
    for word in card.split():
        candidate = f"{current} {word}" if current else word
        if current and len(candidate) > width:
            lines.append(current)
            current = f"+ {word}"
        else:
            current = candidate
    lines.append(current)
    return lines


def cdl_device_card(dev: schematic.Device) -> str:
    """`M<name> d g s b model m=1 w= l= mult=1`, as the kit writes its cards. The kit's constant
    sa/sb/sd/area/perim placeholders are left out: they describe no real geometry."""
    return (f"M{dev.name} {dev.d} {dev.g} {dev.s} {dev.bulk} {CDL_MODELS[dev.kind]} "
            f"m=1 w={dev.w:g} l={dev.l:g} mult=1")


def cdl_subckt(circuit: schematic.Circuit) -> str:
    lines = fold(f".SUBCKT {circuit.name} {' '.join(circuit.pins)}")
    lines += fold(pininfo_line(circuit.pins))
    for dev in circuit.devices:
        lines += fold(cdl_device_card(dev))
    lines += [f".ENDS {circuit.name}", ""]
    return "\n".join(lines)


def header(kind: str) -> str:
    return (f"* {catalogue.LIBRARY} {kind}: SABL schematics built from each cell's Boolean expression\n"
            "* (entwine.schematic.circuit), one subcircuit per cell of the catalogue.\n\n")


def circuits() -> list[schematic.Circuit]:
    return [schematic.circuit(c) for c in catalogue.cells()]


def cdl_library(circs: list[schematic.Circuit]) -> str:
    return header("CDL") + "\n".join(cdl_subckt(c) for c in circs)


def spice_library(circs: list[schematic.Circuit]) -> str:
    return header("SPICE") + "\n".join(schematic.spice(c) for c in circs)


def write_cdl(out_path: Path) -> Path:
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(cdl_library(circuits()))
    return out_path


def write_spice(out_path: Path) -> Path:
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(spice_library(circuits()))
    return out_path


# --- reading back (for the checks) ------------------------------------------------------------

@dataclass(frozen=True)
class Subckt:
    name: str
    pins: list
    pininfo: dict      # pin -> I / O / B
    devices: list      # unfolded device cards


def unfold(text: str) -> list[str]:
    """Join `+` continuation lines onto their card."""
    cards: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip())
    return cards


def parse_subckts(text: str) -> dict[str, Subckt]:
    """Every .SUBCKT of a CDL or SPICE text (case-insensitive keywords); raises on an unclosed one."""
    out: dict[str, Subckt] = {}
    current = None
    for card in unfold(text):
        words = card.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current:
                raise ValueError(f"{current.name}: .SUBCKT inside .SUBCKT")
            current = Subckt(words[1], words[2:], {}, [])
        elif key == ".ends":
            if not current:
                raise ValueError(".ENDS without .SUBCKT")
            out[current.name] = current
            current = None
        elif current and key == "*.pininfo":
            for item in words[1:]:
                pin, _, d = item.rpartition(":")
                current.pininfo[pin] = d
        elif current and re.match(r"[mx]", key):
            current.devices.append(card)
    if current:
        raise ValueError(f"{current.name}: no .ENDS")
    return out


def subckt_pins(text: str, cell_names: list[str]) -> dict[str, list]:
    """Pins of each named .SUBCKT of a SPICE text; ValueError when one is missing or unclosed."""
    subs = parse_subckts(text)
    lost = [n for n in cell_names if n not in subs]
    if lost:
        raise ValueError(f"no .SUBCKT {', '.join(lost)}")
    return {n: subs[n].pins for n in cell_names}


def device_terms(card: str) -> tuple:
    """(name, d, g, s, b, model, w, l) of a CDL M card; a card cut short, or without a numeric w
    or l, raises ValueError quoting it."""
    words = card.split()
    params = {k.lower(): v for k, _, v in (w.partition("=") for w in words[6:] if "=" in w)}
    try:
        return (words[0][1:], *words[1:6], float(params["w"]), float(params["l"]))
    except (KeyError, ValueError):
        raise ValueError(f"device card {card[:80]!r}: not d g s b model w= l=") from None


def schematic_terms(circ: schematic.Circuit) -> list[tuple]:
    return [(d.name, d.d, d.g, d.s, d.bulk, CDL_MODELS[d.kind], d.w, d.l) for d in circ.devices]


def check_cdl(text: str) -> list[str]:
    """Every catalogue cell is present with its pin list in order, a PININFO entry per pin with
    the right direction, and exactly the schematic's devices (terminals, kit model name, W, L)."""
    problems = []
    subckts = parse_subckts(text)
    circs = circuits()
    for circ in circs:
        sub = subckts.get(circ.name)
        if not sub:
            problems.append(f"{circ.name}: missing")
            continue
        if sub.pins != circ.pins:
            problems.append(f"{circ.name}: pins {sub.pins} != {circ.pins}")
        want = {p: pin_direction(p) for p in circ.pins}
        if sub.pininfo != want:
            problems.append(f"{circ.name}: PININFO {sub.pininfo} != {want}")
        got, want_devs = sorted(device_terms(card) for card in sub.devices), sorted(schematic_terms(circ))
        if got != want_devs:
            diff = sorted(set(got) ^ set(want_devs))[:3]
            problems.append(f"{circ.name}: devices differ from the schematic, e.g. {diff}")
    extra = set(subckts) - {c.name for c in circs}
    problems += [f"{name}: not in the catalogue" for name in sorted(extra)]
    return problems


# --- ngspice reads the SPICE view -------------------------------------------------------------

def input_levels(pins: list[str], vdd: float) -> dict[str, float]:
    """Evaluate phase (CLK high) with every true rail high and every _b rail low: a legal
    dual-rail input vector for any cell."""
    data = [p for p in pins if p not in SUPPLIES + OUTPUTS]
    return {p: (0.0 if p.endswith("_b") else vdd) for p in data}


def op_deck(spice_lib: Path, cell_names: list[str], pins: dict[str, list[str]], corner) -> str:
    """One instance of each named cell, every cell on its own input nodes, and `.op`."""
    from .. import spice  # ngspice helpers: only the checks need them
    lines = [f"* ngspice reads {Path(spice_lib).name}", *spice.model_lines(corner),
             f".include {Path(spice_lib).resolve()}",
             f"Vpwr VPWR 0 {corner.vdd}", "Vgnd VGND 0 0"]
    for k, name in enumerate(cell_names):
        nodes = []
        for pin in pins[name]:
            if pin in SUPPLIES:
                nodes.append("VPWR" if pin in ("VPWR", "VPB") else "VGND")
            else:
                nodes.append(f"c{k}_{pin}")
        lines.append(f"Xc{k} {' '.join(nodes)} {name}")
        for pin, v in input_levels(pins[name], corner.vdd).items():
            lines.append(f"Vc{k}_{pin} c{k}_{pin} 0 {v}")
    lines += [".op", ".control", "run", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def check_spice_with_ngspice(spice_lib: Path, cell_names: list[str], workdir: Path) -> dict[str, float]:
    """Run `.op` on instances of `cell_names` from the SPICE view at tt; return every node
    voltage ngspice printed. entwine.spice.run raises on any ngspice error."""
    from .. import spice
    pins = read_with(spice_lib, subckt_pins, cell_names)
    deck = op_deck(spice_lib, cell_names, pins, spice.CORNERS["tt"])
    return spice.run(deck, Path(workdir), "spice_view_op")
