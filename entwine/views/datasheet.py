"""One-page datasheets, docs/datasheets/<cell>.md per catalogue cell and a README.md index.

Nothing here measures or invents a figure: every number is read from where the flow committed it.
- function, pins, truth table: the catalogue (through expr, verilog and liberty, as the views do);
- pin direction / use and the cell's SIZE: lib/entwine_sabl.lef;
- sites, area, hd peer ratio, balance and the checks: reports/cells.md (read by header name);
- spread: reports/spread.md (read by header name);
- delays, setup, energy, leakage, pin capacitance: lib/entwine_sabl__<corner>.lib, each table
  interpolated bilinearly (as STA does) at one stated operating point, OP_SLEW_NS / OP_LOAD_PF;
- the picture: build/gds/<cell>.gds rendered by KLayout with the kit's layer properties.

`page_text` is pure (Sources in, text out) so the tests can plant faults in a source and see the
page change; `main` reads the committed files, writes the pages and pictures, one line per cell.
"""
from __future__ import annotations

import functools
import io
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, expr, spice, tech
from ..catalogue import Cell
from ..readerror import reading, section
from . import charbench as cb
from . import lef, liberty, libcheck, verilog

ROOT = cb.ROOT
LIB_DIR = ROOT / "lib"
REPORTS = ROOT / "reports"
GDS_DIR = cb.BUILD / "gds"
OUT_DIR = ROOT / "docs" / "datasheets"
FALLBACK_DIR = cb.BUILD / "datasheets"       # pictures too large to commit
CORNERS = ("tt", "ss", "ff")                 # keys of spice.CORNERS, one Liberty file each

# The operating point every table is read at: hd's typical input slew and a few-gate load, inside
# every table of every corner (ss tables stop at 0.63 ns slew, tt at 77 fF load). A choice, not a
# measurement; `at_point` refuses a table that does not reach it rather than extrapolate.
OP_SLEW_NS = 0.1
OP_LOAD_PF = 0.005

MAX_PNG_BYTES = 60_000                       # larger pictures stay out of git (build/datasheets)
PX_PER_UM = 60                               # one scale for every cell, so pictures compare
MARGIN_UM = 0.3
LEGEND_PX = 18
# kit layer-property names (before " - ") shown in the picture: what a reader needs to see the
# devices and wiring; implants, npc and the boundary only clutter a 2.72 um row.
SHOWN_LAYERS = ("nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing",
                "li1.drawing", "mcon.drawing", "met1.drawing")


# --- sources --------------------------------------------------------------------------------------

def md_tables(text: str) -> list[list[dict]]:
    """Every pipe table of a markdown text as rows keyed by header (so columns may move)."""
    tables, lines = [], text.splitlines()
    k = 0
    while k < len(lines) - 1:
        if lines[k].startswith("|") and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[k + 1].strip()):
            head = [h.strip() for h in lines[k].strip().strip("|").split("|")]
            rows, k = [], k + 2
            while k < len(lines) and lines[k].startswith("|"):
                cells = [c.strip() for c in lines[k].strip().strip("|").split("|")]
                rows.append(dict(zip(head, cells)))
                k += 1
            tables.append(rows)
        else:
            k += 1
    return tables


def tables_with(text: str, columns) -> list[list[dict]]:
    """The tables of a markdown text that hold every one of `columns` (by header)."""
    return [t for t in md_tables(text) if t and all(c in t[0] for c in columns)]


def rows_for(text: str, cell_name: str) -> list[dict]:
    """The rows of every table of a report whose `cell` column names this cell."""
    return [r for t in md_tables(text) for r in t if r.get("cell") == cell_name]


@dataclass
class Sources:
    libs: dict                    # corner key -> Liberty text
    cells_md: str                 # reports/cells.md
    spread_md: str                # reports/spread.md
    macros: dict                  # cell name -> lef.Macro
    gds_dir: Path = GDS_DIR
    missing: list = field(default_factory=list)   # sources not found, named on every page
    lib_paths: dict = field(default_factory=dict)  # corner key -> the Liberty file read (default: lib/)

    def lib_path(self, key: str) -> Path:
        """Where the corner's Liberty text was read: what an error reading it names."""
        return self.lib_paths.get(key, LIB_DIR / liberty.lib_file(key))


def read_sources(lib_dir: Path = LIB_DIR, reports: Path = REPORTS, gds_dir: Path = GDS_DIR) -> Sources:
    missing = []

    def text(path: Path) -> str:
        if not path.exists():
            missing.append(str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path))
            return ""
        return path.read_text()

    paths = {k: Path(lib_dir) / liberty.lib_file(k) for k in CORNERS}
    libs = {k: text(p) for k, p in paths.items()}
    lef_path = Path(lib_dir) / f"{catalogue.LIBRARY}.lef"
    with reading(lef_path):
        macros = lef.parse_lef(text(lef_path))
    return Sources(libs, text(Path(reports) / "cells.md"), text(Path(reports) / "spread.md"), macros,
                   Path(gds_dir), missing, paths)


# --- Liberty at the operating point ---------------------------------------------------------------

def at_point(tab, x: float = OP_SLEW_NS, y: float = OP_LOAD_PF) -> float:
    """A table's value at (x, y), bilinear. Tables that stop short (ss limits) have fewer rows
    than index_1 lists; a point outside what was measured is refused, not extrapolated."""
    idx1, idx2, rows = tab
    idx1 = idx1[:len(rows)]
    if not (idx1[0] <= x <= idx1[-1] and idx2[0] <= y <= idx2[-1]):
        raise ValueError(f"operating point ({x}, {y}) outside the table ({idx1[0]}..{idx1[-1]}, "
                         f"{idx2[0]}..{idx2[-1]})")
    return cb.bilinear(idx1, idx2, rows, x, y)


def table_at(group: str, name: str, x: float = OP_SLEW_NS, y: float = OP_LOAD_PF) -> float | None:
    """Table `name` of a group at (x, y); None when the group has no such table, ValueError naming
    the table when it cannot be read or does not reach the point."""
    tab = libcheck.read_table(group, name)
    with section(f"table {name}"):
        return at_point(tab, x, y) if tab else None


@functools.lru_cache(maxsize=256)
def cell_body(lib_text: str, name: str) -> str:
    """One cell's group of a Liberty text ('' if absent). Cached: brace matching through a 1.2 MB
    file is the slow part, and every section of a page asks for the same cell."""
    return libcheck.find_group(lib_text, "cell", name) or ""


def groups(body: str, kind: str) -> list[str]:
    """Bodies of every unnamed group `kind () { ... }` (timing, internal_power, leakage_power)."""
    return [libcheck.group_body(body, m.start()) for m in re.finditer(rf"\b{kind}\s*\(\s*\)\s*\{{", body)]


@dataclass(frozen=True)
class Arc:
    out: str
    related: str
    timing_type: str
    edge: str        # rise | fall (of the output)
    delay: float     # ns at the operating point


def arcs(lib_text: str, cell: Cell) -> list[Arc]:
    """Every delay arc of the cell in the Liberty, read as it is (no assumption about which exist)."""
    body = cell_body(lib_text, cell.name)
    out = []
    for pin in cell.outputs:
        pin_body = libcheck.find_group(body, "pin", pin) or ""
        for t in libcheck.timing_groups(pin_body):
            related, kind = libcheck.attribute(t, "related_pin"), libcheck.attribute(t, "timing_type")
            with section(f'pin "{pin}" / timing {related} {kind}'):
                delays = {edge: table_at(t, f"cell_{edge}") for edge in ("rise", "fall")}
            out += [Arc(pin, related, kind, edge, d) for edge, d in delays.items() if d is not None]
    return out


def setups(lib_text: str, cell: Cell, kind: str = "setup_rising") -> dict:
    """{(pin, edge): ns} setup_rising (or setup_falling, the evaluation window) of each data pin to
    CLK, CLK and data both at OP_SLEW_NS."""
    body = cell_body(lib_text, cell.name)
    out = {}
    for pin in cell.data_pins:
        for t in libcheck.timing_groups(libcheck.find_group(body, "pin", pin) or ""):
            if libcheck.attribute(t, "timing_type") != kind:
                continue
            for edge in ("rise", "fall"):
                with section(f'pin "{pin}" / timing {libcheck.attribute(t, "related_pin")} {kind}'):
                    tab = libcheck.read_table(t, f"{edge}_constraint")
                    if tab and kind == "setup_falling" and tab[1][-1] < OP_SLEW_NS:
                        out[(pin, edge)] = None     # the window stops below the operating slew (a limit note)
                    elif tab:
                        with section(f"table {edge}_constraint"):
                            out[(pin, edge)] = at_point(tab, OP_SLEW_NS, OP_SLEW_NS)
    return out


def energies(lib_text: str, cell: Cell) -> dict:
    """{(output, related, edge): pJ} internal energy (the load's C V^2 excluded, as the Liberty states)."""
    body = cell_body(lib_text, cell.name)
    out = {}
    for pin in cell.outputs:
        for g in groups(libcheck.find_group(body, "pin", pin) or "", "internal_power"):
            related = libcheck.attribute(g, "related_pin")
            with section(f'pin "{pin}" / internal_power {related}'):
                energy = {edge: table_at(g, f"{edge}_power") for edge in ("rise", "fall")}
            out |= {(pin, related, edge): e for edge, e in energy.items() if e is not None}
    return out


def leakage(lib_text: str, cell: Cell) -> tuple[float | None, list[tuple[str, float]]]:
    """(cell_leakage_power, [(when, value)]) in nW."""
    body = cell_body(lib_text, cell.name)
    states = []
    for g in groups(body, "leakage_power"):
        when = libcheck.attribute(g, "when")
        with section(f"leakage_power when {when}"):
            value = libcheck.attribute_number(g, "value")
            if value is None:
                raise ValueError("no value")
        states.append((when, value))
    mean = libcheck.attribute_number(body, "cell_leakage_power")
    if states and mean is None:
        raise ValueError(f"{len(states)} leakage_power states but no cell_leakage_power")
    return mean, states


def pin_cap(lib_text: str, cell: Cell, pin: str) -> float | None:
    """Input capacitance (pF): Liberty `capacitance`, the larger of rise and fall."""
    body = cell_body(lib_text, cell.name)
    with section(f'pin "{pin}"'):
        return libcheck.attribute_number(libcheck.find_group(body, "pin", pin) or "", "capacitance")


def main_arc(lib_text: str, cell: Cell) -> tuple[str, float] | None:
    """The arc the library check re-simulates (CLK -> Q rise, or the static cells' input rise):
    the one figure of the index table."""
    out, related, kind = libcheck.checked_arc(cell)
    tab = libcheck.arc_table(lib_text, cell.name, out, related, kind, "cell_rise")
    return (f"{related}->{out}", at_point(tab)) if tab else None


# --- text helpers ---------------------------------------------------------------------------------

def ns(v: float) -> str:
    return f"{v:.4f}"


def fj(pj: float) -> str:
    return f"{pj * 1e3:.2f}"          # Liberty energy is pJ; fJ reads better at these sizes


def md_table(head: list[str], rows: list[list]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head),
            *["| " + " | ".join(str(c) for c in r) + " |" for r in rows], ""]


# --- sections -------------------------------------------------------------------------------------

def equation_lines(cell: Cell) -> list[str]:
    """The catalogue expression, its complement rail and the Liberty function the tools see."""
    f = cell.function.expression
    lines = {"sabl": [f"Q = {f}", f"Q_b = !({f})"], "entry": [f"Q = {f}", f"Q_b = !({f})"],
             "exit": [f"Q = {f} (set when A rises, reset when A_b rises, held while both are low)"],
             "clkbuf": [f"X = {f}"]}[cell.kind]
    lib = [f"{p} = {liberty.output_function(cell, p)}" for p in cell.outputs]
    return ["```", *lines, "```", "", f"Liberty function: `{'`, `'.join(lib)}`", ""]


def catalogue_function(cell: Cell):
    """env -> value of the catalogue expression (the same parse the Verilog model is written from)."""
    tree = expr.parse(cell.function.expression)
    return lambda env: expr.evaluate(tree, env)


def truth_rows(cell: Cell) -> tuple[list[str], list[list]]:
    """(header, rows) of the truth table that fits the cell's kind, from the catalogue's function."""
    f = catalogue_function(cell)
    envs = [env for env, _ in cell.truth_table()]
    ins = cell.inputs
    if cell.kind in ("sabl", "entry"):
        head = ["CLK", *ins, "Q", "Q_b"]
        rows = [["0", *["x"] * len(ins), "0", "0"]]                      # precharge
        rows += [["1", *[env[i] for i in ins], f(env), 1 - f(env)] for env in envs]
        return head, rows
    if cell.kind == "exit":
        head = [p for i in ins for p in (i, f"{i}_b")] + cell.outputs
        rows = [[*[v for i in ins for v in (env[i], 1 - env[i])], f(env)] for env in envs]
        rows.append([*["0"] * 2 * len(ins), "Q (held)"])
        rows.append([*["1"] * 2 * len(ins), "X (illegal)"])
        return head, rows
    return [*ins, *cell.outputs], [[*[env[i] for i in ins], f(env)] for env in envs]


def truth_lines(cell: Cell) -> list[str]:
    head, rows = truth_rows(cell)
    note = {"sabl": "CLK low (precharge): Q = Q_b = 0 whatever the inputs. CLK high (evaluation): "
                    "the inputs below are logic values, each carried as a rail pair (X high for 1, "
                    "X_b high for 0); once every input has one rail high, exactly one of Q / Q_b rises "
                    "and holds until CLK falls.",
            "entry": "D is static (from hd logic) and must be stable before CLK rises (setup below). "
                     "CLK low: Q = Q_b = 0; CLK high: Q = D, Q_b = !D.",
            "exit": "No clock: the rails set (A high) or reset (A_b high) Q; while both are low "
                    "(the SABL precharge) Q holds; both high is illegal.",
            "clkbuf": "Static, non-inverting buffer of the precharge clock."}[cell.kind]
    return [note, "", *md_table(head, rows)]


def truth_mismatches(cell: Cell, head: list[str], rows: list[list]) -> list[str]:
    """Rows of a (printed) truth table that disagree with the catalogue function: each row's input
    values are evaluated back through the catalogue expression. Rows without a logic value (held,
    illegal) are skipped; the precharge row must give 0 on both outputs."""
    f, bad = catalogue_function(cell), []
    for r in rows:
        row = dict(zip(head, (str(v) for v in r)))
        try:
            if cell.kind in ("sabl", "entry"):
                if row["CLK"] == "0":
                    want = {"Q": 0, "Q_b": 0}
                else:
                    v = f({i: int(row[i]) for i in cell.inputs})
                    want = {"Q": v, "Q_b": 1 - v}
            elif cell.kind == "exit":
                if any(row[i] == row[f"{i}_b"] for i in cell.inputs):
                    continue
                want = {cell.outputs[0]: f({i: int(row[i]) for i in cell.inputs})}
            else:
                want = {cell.outputs[0]: f({i: int(row[i]) for i in cell.inputs})}
            got = {k: int(row[k]) for k in want}
        except (KeyError, ValueError) as e:
            bad.append(f"unreadable row {r}: {e}")
            continue
        if got != want:
            bad.append(f"row {r}: expected {want}")
    return bad


def pin_role(cell: Cell, pin: str) -> str:
    if pin in lef.SUPPLY_USE:
        return {"VPWR": "power", "VGND": "ground", "VPB": "n-well bias (power)", "VNB": "p-well bias (ground)"}[pin]
    if pin == "CLK":
        return "clock (high: evaluate, low: precharge)"
    if cell.kind == "clkbuf":
        return "clock (precharge clock in)" if pin in cell.inputs else "clock (buffered)"
    if pin in cell.outputs:
        return {"exit": "static data (held)"}.get(cell.kind, "data rail, true" if pin == "Q" else "data rail, complement")
    if cell.dual_rail_in:
        return f"data rail, {'complement' if pin.endswith('_b') else 'true'} of {pin.removesuffix('_b')}"
    return "static data"


def pin_lines(cell: Cell, src: Sources) -> list[str]:
    macro = src.macros.get(cell.name)
    rows = []
    for pin in [*verilog.input_pins(cell), *cell.outputs, *verilog.SUPPLIES]:
        lp = macro.pins.get(pin) if macro else None
        with reading(src.lib_path("tt")), section(f'cell "{cell.name}"'):
            cap = pin_cap(src.libs.get("tt", ""), cell, pin) if pin in verilog.input_pins(cell) else None
        rows.append([f"`{pin}`", lp.direction.lower() if lp else "(not in LEF)", lp.use.lower() if lp else "-",
                     pin_role(cell, pin), f"{cap * 1e3:.2f}" if cap is not None else "-"])
    return ["Direction and LEF use from lib/entwine_sabl.lef; input capacitance (the larger of rise "
            "and fall) from the tt Liberty.", "",
            *md_table(["pin", "direction", "LEF use", "role", "input cap tt (fF)"], rows)]


def size_lines(cell: Cell, src: Sources) -> list[str]:
    from .. import arrays, flow    # flow's own peer-ratio code, so the page and cells.md cannot disagree
    rows = rows_for(src.cells_md, cell.name)
    if not rows:
        return [f"No row for {cell.name} in reports/cells.md.", ""]
    r = rows[0]
    tpl = tech.template()
    macro = src.macros.get(cell.name)
    size = macro.props.get("SIZE", "-").replace(" BY ", " x ") if macro else "-"
    sites = int(r["sites"])
    try:
        peer = flow.peer_ratio(flow.CellResult(cell.name, sites=sites))
        peer_sites = arrays.kit_width(cell.hd_peer) // tpl.site_w
    except tech.SetupError as e:           # no kit: the committed column still says it
        peer, peer_sites = r["x hd peer"], f"- ({e})"
    lines = md_table(["sites", "width x height (um, LEF SIZE)", "area (um2)", "hd peer", "peer sites", "width / peer's"],
                     [[sites, size, r["area um2"], f"`{cell.hd_peer}`", peer_sites, peer.split(" ")[0]]])
    if peer != r["x hd peer"]:
        lines.append(f"Note: reports/cells.md gives {r['x hd peer']} against the hd peer; the kit now gives {peer}.")
        lines.append("")
    return [f"Site `unithd` {tech.um(tpl.site_w)} um wide, row {tech.um(tpl.height)} um; sites and area "
            "from reports/cells.md, the peer's width from the kit's .mag.", "", *lines]


def min_clk_high(lib_text: str, cell: Cell) -> float | None:
    """The CLK pin's min_pulse_width_high (ns), where the cell has one."""
    body = cell_body(lib_text, cell.name)
    clk = libcheck.find_group(body, "pin", "CLK") if body and cell.clocked else None
    with section('pin "CLK"'):
        return libcheck.attribute_number(clk, "min_pulse_width_high") if clk else None


def timing_lines(cell: Cell, src: Sources) -> list[str]:
    """Per corner: every output's arcs, the energy per event and the leakage, then setup."""
    out = [f"Read from lib/entwine_sabl__<corner>.lib at input slew {OP_SLEW_NS} ns and load "
           f"{OP_LOAD_PF * 1e3:g} fF (bilinear, as STA reads NLDM tables; the point is inside every "
           "table). Delays 50 % to 50 %; energy is the Liberty internal energy (the load's C V^2 is "
           "not in it).", ""]
    setup_rows: dict = {}
    window_rows: dict = {}
    for key in CORNERS:
        name = spice.CORNERS[key].name
        text = src.libs.get(key, "")
        out.append(f"### {name}")
        out.append("")
        with reading(src.lib_path(key)), section(f'cell "{cell.name}"'):
            if not cell_body(text, cell.name):
                out += [f"No {cell.name} in {liberty.lib_file(key)}.", ""]
                continue
            a, e = arcs(text, cell), energies(text, cell)
            mean, states = leakage(text, cell)
            high = min_clk_high(text, cell)
            rising, falling = setups(text, cell), setups(text, cell, "setup_falling")
        out += arc_lines(cell, a, e)
        vals = [v for _, v in states]
        if vals:
            out += [f"Leakage: mean {mean * 1e3:.3g} pW (cell_leakage_power), range {min(vals) * 1e3:.3g} to "
                    f"{max(vals) * 1e3:.3g} pW over {len(vals)} states (Liberty unit nW).", ""]
        if high is not None:
            out += [f"Shortest evaluation phase (CLK high, Liberty min_pulse_width_high, every ordered vector pair "
                    f"right, 5 fF loads): {ns(high)} ns.", ""]
        for (pin, edge), v in rising.items():
            setup_rows.setdefault((pin, edge), {})[key] = v
        for (pin, edge), v in falling.items():
            window_rows.setdefault(pin, {})[key] = v
    if window_rows:
        out += ["### Evaluation window: data before CLK falls", "",
                f"Latest rail arrival before CLK's 50 % fall at which the right output still reaches full swing "
                f"(setup_falling, CLK and rail slew {OP_SLEW_NS} ns), ns: in a domino chain each rail must arrive "
                "this long before the CLK of the cell that receives it falls. 'faster rail only' where the "
                f"rail's max_transition is below {OP_SLEW_NS} ns (the Liberty's limit notes say why).", ""]
        out += md_table(["pin", *[spice.CORNERS[k].name for k in CORNERS]],
                        [[f"`{p}`", *[("-" if k not in v else "faster rail only" if v[k] is None else ns(v[k]))
                                      for k in CORNERS]] for p, v in window_rows.items()])
        out.append("")
    if setup_rows:
        out += ["### Setup to CLK rise", "",
                f"Latest data-pin arrival before CLK rises (setup_rising, CLK and data slew {OP_SLEW_NS} ns), ns; "
                "a negative figure means the rail may arrive after CLK.", ""]
        out += md_table(["pin", "edge", *[spice.CORNERS[k].name for k in CORNERS]],
                        [[f"`{p}`", edge, *[ns(v[k]) if k in v else "-" for k in CORNERS]]
                         for (p, edge), v in setup_rows.items()])
    return out


def arc_lines(cell: Cell, a: list[Arc], e: dict) -> list[str]:
    if cell.clocked:
        rows = []
        for o in cell.outputs:
            ev = next((x.delay for x in a if x.out == o and x.timing_type == "rising_edge"), None)
            pre = next((x.delay for x in a if x.out == o and x.timing_type == "falling_edge"), None)
            data = [x for x in a if x.out == o and x.related != "CLK"]
            slow = max(data, key=lambda x: x.delay) if data else None
            er, ef = e.get((o, "CLK", "rise")), e.get((o, "CLK", "fall"))
            rows.append([f"`{o}`", ns(ev) if ev is not None else "-", ns(pre) if pre is not None else "-",
                         f"{ns(slow.delay)} (`{slow.related}`)" if slow else "- (static input: CLK launches)",
                         fj(er) if er is not None else "-", fj(ef) if ef is not None else "-",
                         fj(er + ef) if er is not None and ef is not None else "-"])
        return md_table(["output", "CLK->out rise, evaluation (ns)", "CLK->out fall, precharge (ns)",
                         "slowest data rail->out rise (ns)", "eval energy (fJ)", "precharge energy (fJ)",
                         "cycle energy when it rises (fJ)"], rows)
    rows = [[f"`{x.related}`->`{x.out}`", x.timing_type, x.edge, ns(x.delay),
             fj(e[(x.out, x.related, x.edge)]) if (x.out, x.related, x.edge) in e else "-"] for x in a]
    return md_table(["arc", "timing type", "output edge", "delay (ns)", "energy (fJ)"], rows)


SPREAD_COLUMNS = ("style", "spread", "bound", "NSD", "NED", "hd peer", "hd spread", "verdict")


def spread_lines(cell: Cell, src: Sources) -> list[str]:
    rows = rows_for(src.spread_md, cell.name)
    out = ["From reports/spread.md (charge per cycle on the extracted netlist at tt; spread = "
           "(max-min)/mean, its bound from entwine/checks/spread_bounds.py).", ""]
    if rows:
        out += md_table(list(SPREAD_COLUMNS), [[r.get(c, "-") for c in SPREAD_COLUMNS] for r in rows])
    else:
        out += [f"No row for {cell.name} in reports/spread.md (it measures the SABL gates only).", ""]
    cells = rows_for(src.cells_md, cell.name)
    bal = next((v for k, v in cells[0].items() if k.startswith("balance")), None) if cells else None
    if bal and bal != "-":
        out += [f"Balance (reports/cells.md, extracted wiring capacitance and junction geometry, worst "
                f"ratio of the two sides, SQ/SQB then Q/Q_b): {bal}.", ""]
    else:
        out += [f"Balance: no figure in reports/cells.md ({bal or 'no row'}): it is checked on dual-rail "
                "outputs only.", ""]
    return out


CHECK_COLUMNS = ("Magic DRC", "KLayout DRC", "LVS", "logic tt", "logic ss", "devices")


def check_lines(cell: Cell, src: Sources) -> list[str]:
    rows = rows_for(src.cells_md, cell.name)
    if not rows:
        return [f"No row for {cell.name} in reports/cells.md.", ""]
    return ["From reports/cells.md: Magic drc(full) errors and KLayout deck items (the cell between "
            "taps and in its abutment arrays), netgen LVS against the schematic, the logic check on the "
            "extracted netlist at tt and ss.", "",
            *md_table(list(CHECK_COLUMNS), [[rows[0].get(c, "-") for c in CHECK_COLUMNS]])]


def picture_lines(cell: Cell, picture: str | None, note: str) -> list[str]:
    if picture is None:
        return [note, ""]
    return [f"![{cell.name} layout]({picture})", "", note, ""]


def page_text(cell: Cell, src: Sources, picture: str | None = None, picture_note: str = "") -> str:
    """The whole page. Pure: the same sources give the same text."""
    lines = [f"# {cell.name}", "", f"{cell.function.description}. Kind `{cell.kind}`, drive {cell.drive}, "
             f"hd peer `{cell.hd_peer}`.", ""]
    if src.missing:
        lines += [f"Sources missing when this page was written: {', '.join(src.missing)}.", ""]
    lines += ["## Function", "", *equation_lines(cell), "## Truth table", "", *truth_lines(cell),
              "## Pins", "", *pin_lines(cell, src), "## Size", "", *size_lines(cell, src),
              "## Layout", "", *picture_lines(cell, picture, picture_note),
              "## Timing, energy and leakage", "", *timing_lines(cell, src),
              "## Spread and balance", "", *spread_lines(cell, src),
              "## Checks", "", *check_lines(cell, src)]
    return "\n".join(lines).rstrip("\n") + "\n"


def index_text(cells: list[Cell], src: Sources) -> str:
    rows = []
    for c in cells:
        r = rows_for(src.cells_md, c.name)
        with reading(src.lib_path("tt")):
            arc = main_arc(src.libs.get("tt", ""), c) if cell_body(src.libs.get("tt", ""), c.name) else None
        delay = "-" if arc is None else (ns(arc[1]) if arc[0] == "CLK->Q" else f"{ns(arc[1])} ({arc[0]}, no clock)")
        rows.append([f"[{c.name}]({c.name}.md)", f"{c.function.description}: `{c.function.expression}`",
                     r[0]["area um2"] if r else "-", delay])
    return "\n".join([f"# {catalogue.LIBRARY} datasheets", "",
                      f"One page per cell, written by `entwine.views.datasheet` from the catalogue, "
                      f"lib/ and reports/. Delay: CLK->Q rise (evaluation) at {spice.CORNERS['tt'].name}, "
                      f"input slew {OP_SLEW_NS} ns, load {OP_LOAD_PF * 1e3:g} fF; the exit cell and the "
                      "clock buffers have no clock, their input's rising arc is given instead.", "",
                      *md_table(["cell", "function", "area (um2)", "CLK->Q delay tt (ns)"], rows)]).rstrip("\n") + "\n"


# --- the picture ----------------------------------------------------------------------------------

def layer_props() -> Path:
    return tech.kit("libs.tech", "klayout", "tech", "sky130A.lyp")


def pin_labels(gds: Path, cell: Cell) -> list[tuple[str, float, float]]:
    """(text, x um, y um) of the labels that name a pin of the cell (the rest are internal nets);
    pins labelled at one spot (a rail and its well) share one label."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell.name) or ly.top_cell()
    at: dict = {}
    for li in ly.layer_indexes():
        for it in top.begin_shapes_rec(li).each():
            s = it.shape()
            if s.is_text() and s.text_string in cell.pins:
                p = it.trans() * s.text_pos
                at.setdefault((p.x, p.y), []).append(s.text_string)
    return [("/".join(sorted(set(names))), x * ly.dbu, y * ly.dbu) for (x, y), names in sorted(at.items())]


def render_png(gds: Path, cell: Cell) -> bytes:
    """The cell's layout as a palette PNG: the kit's colours for SHOWN_LAYERS, the pin names drawn
    over it and a legend strip. Deterministic: no time or path goes into the bytes."""
    import klayout.db as kdb
    import klayout.lay as klay
    from PIL import Image, ImageDraw, ImageFont

    view = klay.LayoutView()
    for key, value in (("background-color", "#000000"), ("grid-visible", "false"),
                       ("grid-show-ruler", "false"), ("text-visible", "false"), ("bitmap-oversampling", "1")):
        view.set_config(key, value)
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_props()))
    legend = []
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = lp.name.split(" - ")[0] in SHOWN_LAYERS
        if lp.visible:
            legend.append((lp.name.split(" - ")[0].removesuffix(".drawing"), lp.fill_color & 0xFFFFFF))
        it.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    w, h = round(box.width() * PX_PER_UM), round(box.height() * PX_PER_UM)
    view.resize(w, h)
    view.zoom_box(box)
    to_px = view.viewport_trans()
    img = Image.open(io.BytesIO(view.get_pixels(w, h).to_png_data())).convert("RGB")

    font = ImageFont.load_default(size=13)
    canvas = Image.new("RGB", (w, h + LEGEND_PX), "white")
    canvas.paste(img, (0, 0))
    draw = ImageDraw.Draw(canvas)
    for text, x, y in pin_labels(gds, cell):
        p = to_px * kdb.DPoint(x, y)
        px, py = p.x, h - p.y          # KLayout's pixel y runs up, the image's down
        l, t, r, b = draw.textbbox((px, py), text, font=font, anchor="mm")
        draw.rectangle((l - 2, t - 1, r + 2, b + 1), fill="white", outline="black")
        draw.text((px, py), text, fill="black", font=font, anchor="mm")
    x = 4
    for name, rgb in legend:
        draw.rectangle((x, h + 4, x + 10, h + 14), fill=f"#{rgb:06x}", outline="black")
        draw.text((x + 14, h + 9), name, fill="black", font=font, anchor="lm")
        x += 24 + round(draw.textlength(name, font=font))
    buf = io.BytesIO()
    canvas.quantize(colors=32, dither=Image.Dither.NONE).save(buf, "PNG", optimize=True)
    return buf.getvalue()


def write_picture(cell: Cell, gds_dir: Path, out_dir: Path, fallback_dir: Path) -> tuple[str | None, str, Path | None]:
    """(link relative to the page, note, written file). Under MAX_PNG_BYTES the picture sits beside
    the page (committed); larger ones go to fallback_dir (build/, not committed) with a note."""
    gds = Path(gds_dir) / f"{cell.name}.gds"
    if not gds.exists():
        return None, f"No picture: {gds} is missing (it is written by `make`).", None
    data = render_png(gds, cell)
    shown = ", ".join(n.removesuffix(".drawing") for n in SHOWN_LAYERS)
    note = f"Rendered by KLayout from build/gds/{cell.name}.gds with the kit's sky130A.lyp colours " \
           f"({shown}; pin labels drawn over), {PX_PER_UM} px/um."
    if len(data) <= MAX_PNG_BYTES:
        path = Path(out_dir) / f"{cell.name}.png"
    else:
        path = Path(fallback_dir) / f"{cell.name}.png"
        note += f" It is {len(data)} bytes, over the {MAX_PNG_BYTES} committed in docs/, so it lives under build/."
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return os.path.relpath(path, out_dir), note, path


# --- entry point ----------------------------------------------------------------------------------

def shown(path: Path) -> str:
    """A path as the log prints it: relative to the project when inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(out_dir: Path = OUT_DIR, fallback_dir: Path = FALLBACK_DIR, src: Sources | None = None,
         pictures: bool = True) -> int:
    """Write <out_dir>/<cell>.md (and .png) for every catalogue cell and README.md; one line per
    cell. Returns 1 when a source file was missing (the pages say which), else 0."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    src = src or read_sources()
    cells = catalogue.cells()
    for c in cells:
        link, note, png = (write_picture(c, src.gds_dir, out_dir, fallback_dir) if pictures
                           else (None, "No picture (not rendered in this run).", None))
        page = out_dir / f"{c.name}.md"
        page.write_text(page_text(c, src, link, note))
        pic = f"{shown(png)} ({png.stat().st_size} bytes)" if png else "no picture"
        print(f"[datasheet] {c.name}: {shown(page)} ({page.stat().st_size} bytes), {pic}", flush=True)
    (out_dir / "README.md").write_text(index_text(cells, src))
    if src.missing:
        print(f"[datasheet] missing sources: {', '.join(src.missing)}", flush=True)
    return 1 if src.missing else 0
