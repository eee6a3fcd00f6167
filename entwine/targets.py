"""The library's promised figures (the issue "CI that shows what is not yet met") and the brief's parts (the
issue "The not-met list tells the whole truth"): one list of targets,
each with its limit and where it is measured, and the not-met list: one row per part of the brief not
built (entwine/brief.py), then one per figure, cell and corner that misses its target.

Every figure is measured by this run (the layout generator, the extracted netlists under build/,
the committed Liberty, which tests/test_liberty.py proves equal to the regenerated one) or read from
a committed report whose recorded inputs digest is recomputed here; a report whose digest differs
from today's inputs (or records none) is itself a row, and so is a figure that could not be measured.
Readers fail closed: a missing report, table, column (named once, by the report's writer), cell or
unreadable figure is a row, never 'met'.

`python -m entwine.targets` prints the list (`make check` does, after the tests, which alone decide
its exit code); `make release` refuses while it holds a row (entwine/release.py). Times are never
a target: they are printed with their core count.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import arrays, brief, catalogue, digest, schematic, spice, tech
from .catalogue import Cell
from .checks import balance, late_arrival, margins, router_access, spread
from .flow import BUILD, ROOT, built_layout
from .readerror import ReadError, reading, section
from .views import charbench, libcheck, liberty, window_sweep
from .views.datasheet import groups, md_tables, table_at, tables_with

REPORTS = ROOT / "reports"
LIB = ROOT / "lib"

OP_SLEW_NS = 0.1      # operating point of the delay and energy targets: 0.1 ns input slew,
OP_LOAD_PF = 0.005    # 5 fF load


@dataclass(frozen=True)
class Target:
    key: str
    figure: str
    limit: float
    sense: str        # "max": met while measured <= limit; "min": met while measured >= limit
    unit: str
    source: str       # where it is measured

    def met(self, value: float) -> bool:
        return value <= self.limit if self.sense == "max" else value >= self.limit

    def limit_text(self) -> str:
        return f"{'<=' if self.sense == 'max' else '>='} {fmt(self.limit, self.unit)}"


FORMATS = {"%": "{:.2%}", "x": "{:.2f}x", "cycles": "{:g} cycles", "failures": "{:g} failures", "ratio": "{:.3f}",
           "periods": "{:g} periods", "devices": "{:g} devices", "um": "{:.2f} um"}


def fmt(value: float, unit: str) -> str:
    if unit == "us":
        return f"{value * 1e6:g} us"
    if unit == "ns":
        return f"{value * 1e9:g} ns"
    return FORMATS.get(unit, "{:.3f}").format(value)


TARGETS = {t.key: t for t in [
    Target("area", "area of the X1 cell over its hd peer's (same row height: width ratio)", 2.5, "max", "x",
           "layout generator; kit .mag"),
    Target("width", "width of an X1 cell: a kit tap on each side keeps every device within the latch-up reach "
           '(LU.2/LU.3: 15 um) with no tap inside the cell (the issue "Dense cells with room to route")', 15.0, "max",
           "um", "layout generator"),
    Target("clk_q", "CLK->Q at tt, 0.1 ns / 5 fF (slower of Q, Q_b rising) over the hd peer's slower "
           "A->X (rise or fall)", 1.2, "max", "x",
           "lib/entwine_sabl__tt_025C_1v80.lib; kit tt Liberty"),
    Target("energy", "energy per cycle at tt, 0.1 ns / 5 fF (Liberty internal energy, CLK rise + fall "
           "on the output that rises, larger of Q, Q_b) over the hd peer's one X rise plus one fall "
           "(A->X internal energy)", 2.0, "max", "x",
           "lib/entwine_sabl__tt_025C_1v80.lib; kit tt Liberty"),
    Target("spread", "charge spread per cycle, (max-min)/mean, worse arrival style", 0.010, "max", "%",
           "reports/spread.md"),
    Target("nsd", "normalised standard deviation of the charge per cycle, worse arrival style", 0.003, "max",
           "%", "reports/spread.md"),
    Target("balance", "extracted capacitance balance SQ/SQB and Q/Q_b (wiring, junction area and "
           "perimeter; larger over smaller)", 1.02, "max", "ratio",
           "build/spice/*.pex.spice"),
    Target("late", "late-data hold at ss (CLK high, rails low, then the data: right and in time)", 1e-6, "min",
           "us", "reports/margins.md"),
    Target("arrival", "latest arrival of a late rail (every other rail 0.1 ns after CLK rises) at which every "
           "input vector, after every previous one, resolves right, at full swing and within 1.5x the early delay",
           late_arrival.ARRIVALS[-1], "min", "ns", "reports/margins.md"),
    Target("slew", "an input pin's max_transition in our Liberty over the largest input transition of the "
           "cell's characterization grid (hd's index_1 of the peer of the same drive): a lower limit is a cell "
           "that resolves wrong at slower rails", 1.0, "min", "x", "lib/entwine_sabl__*.lib"),
    Target("limits", "transistors of a clocked cell past the kit's 1.8 V model-validity voltages (|V_DS|, "
           "|V_GS|, |V_GD| <= 1.95 V; junction forward bias <= 0.3 V nfet, 0.1 V pfet) over the late-arrival runs",
           0, "max", "devices", "reports/margins.md"),
    Target("margins", "every margin limit of entwine.checks.margins (pair walk at 1 ns, 10 % pulse slack, "
           "noise margin, precharge and evaluation holds)", 0, "max", "failures", "reports/margins.md"),
    Target("timing", "periods of the clock sweeps of tests/cases/window_chain*.v (reports/timing.md) at which "
           "OpenSTA's verdict with our Liberty differs from the simulation's (a false sign-off is also a test "
           "failure)", 0, "max", "periods", "reports/timing.md"),
    Target("access", "failures of the router-access check of each cell's LEF macro (entwine/checks/router_access.py, "
           'the issue "Room in the cell"): a shape above met1, met1 between the rails over hd\'s largest share of '
           "cell area, a signal pin with no access point from above", 0, "max", "failures", "lib/entwine_sabl.lef"),
    Target("dpa", "cycles of the DPA run over which the SABL version's key is not disclosed (p2p and rms)", 1000,
           "min", "cycles", "reports/dpa.md"),
]}


@dataclass(frozen=True)
class Row:
    """One line of the not-met list."""
    figure: str
    limit: str
    measured: str
    where: str        # cell and corner
    report: str


def miss(target: Target, value: float, where: str, shown: str | None = None) -> list[Row]:
    """[] when the value meets the target, else its row."""
    if target.met(value):
        return []
    return [Row(target.key, target.limit_text(), shown or fmt(value, target.unit), where, target.source)]


def not_measured(target: Target, where: str, why: str) -> Row:
    return Row(target.key, target.limit_text(), f"not measured: {why}", where, target.source)


def short(name: str) -> str:
    return name.split("__", 1)[1]


# --- area -----------------------------------------------------------------------------------------

def area_ratio(cell: Cell) -> float:
    """Our width over the hd peer's (both 2.72 um high)."""
    width = built_layout(cell).width
    return width / arrays.kit_width(cell.hd_peer)


def area_rows(cells: list[Cell]) -> list[Row]:
    t = TARGETS["area"]
    return [r for c in cells if c.drive == 1
            for r in miss(t, area_ratio(c), f"{short(c.name)} (peer {short(c.hd_peer)})")]


def width_rows(cells: list[Cell]) -> list[Row]:
    t = TARGETS["width"]
    return [r for c in cells if c.drive == 1
            for r in miss(t, built_layout(c).width * tech.UNIT_UM, short(c.name))]


# --- delay and energy against the hd peer -----------------------------------------------------------

def kit_liberty(corner: str = "tt") -> Path:
    return tech.hd("lib", f"sky130_fd_sc_hd__{spice.CORNERS[corner].name}.lib")


def peer_name(cell: Cell, kit_text: str) -> str:
    """The hd cell of the same function and drive where the kit has one, else the catalogue's peer."""
    same = f"sky130_fd_sc_hd__{cell.function.hd_peer}_{cell.drive}"
    return same if libcheck.find_group(kit_text, "cell", same) else cell.hd_peer


def peer_pins(cell_body: str) -> tuple[str, str]:
    """(input, output) of the peer's A->X: the input named A, else its first input (mux2: A0, a21o: A1)."""
    pins = re.findall(r'\bpin\s*\(\s*"(\w+)"\s*\)\s*\{\s*[^{}]*?direction\s*:\s*"?(\w+)', cell_body)
    ins = [p for p, d in pins if d == "input"]
    outs = [p for p, d in pins if d == "output"]
    if not ins or not outs:
        raise ValueError(f"no {'input' if not ins else 'output'} pin")
    return ("A" if "A" in ins else ins[0]), outs[0]


def op_value(group: str, name: str) -> float:
    """Table `name` of a timing or power group at the operating point; a table that is missing, not
    whole or does not reach the point raises ValueError naming it."""
    value = table_at(group, name, OP_SLEW_NS, OP_LOAD_PF)
    if value is None:
        raise ValueError(f"no {name} table")
    return value


def arc_figures(pin: str, related: str, delays: tuple[str, ...], **timing: str) -> tuple[float, float]:
    """(slowest of the `delays` tables of the timing group related to `related` (with `timing`'s
    attributes), rise + fall internal energy related to it) of an output pin's group, at the
    operating point; ValueError naming the group that is missing or cannot be read."""
    arc = libcheck.matching_group(libcheck.timing_groups(pin), "timing", related_pin=related, **timing)
    with section(f"timing {related} {' '.join(timing.values())}".rstrip()):
        delay = max(op_value(arc, e) for e in delays)
    power = libcheck.matching_group(groups(pin, "internal_power"), "internal_power", related_pin=related)
    with section(f"internal_power {related}"):
        return delay, op_value(power, "rise_power") + op_value(power, "fall_power")


def peer_figures(kit_text: str, peer: str) -> tuple[float, float, str]:
    """(slower of A->X cell_rise / cell_fall in ns, A->X rise + fall internal energy in pJ, arc) at the
    operating point, from the kit's Liberty."""
    body = libcheck.required_group(kit_text, "cell", peer)
    with section(f'cell "{peer}"'):
        a, x = peer_pins(body)
        pin = libcheck.required_group(body, "pin", x)
        with section(f'pin "{x}"'):
            delay, energy = arc_figures(pin, a, ("cell_rise", "cell_fall"))
    return delay, energy, f"{a}->{x}"


def our_figures(lib_text: str, cell: Cell) -> tuple[float, float]:
    """(slower CLK->Q / Q_b rise in evaluation, ns; larger per-cycle internal energy of an output that
    rises: its CLK rise_power + fall_power, pJ) at the operating point, from our Liberty. A group or
    table missing or unreadable raises ValueError naming it (cell / pin / group / table)."""
    delays, energies = [], []
    for out in cell.outputs:
        pin = libcheck.pin_group(lib_text, cell.name, out)
        with section(f'cell "{cell.name}" / pin "{out}"'):
            delay, energy = arc_figures(pin, "CLK", ("cell_rise",), timing_type="rising_edge")
        delays.append(delay)
        energies.append(energy)
    return max(delays), max(energies)


def grid_slew(cell: Cell, corner: str) -> float:
    """The largest input transition (ns) of the cell's characterization grid at `corner`."""
    return charbench.grid_for(cell, spice.CORNERS[corner])[0][-1]


def max_transition(lib_text: str, cell: str, pin: str) -> float:
    """An input pin's max_transition (ns); a cell, pin or figure missing or not a number raises
    ValueError naming it."""
    group = libcheck.pin_group(lib_text, cell, pin)
    with section(f'cell "{cell}" / pin "{pin}"'):
        value = libcheck.attribute(group, "max_transition")
        if value is None:
            raise ValueError("no max_transition")
        return libcheck.number(value, "max_transition")


def slew_rows(cells: list[Cell], lib_text: str, corner: str, grid=grid_slew, path: Path | None = None) -> list[Row]:
    """Per input pin whose max_transition is below its cell's grid (the issue "Cells right whenever their
    inputs arrive", part "The Liberty stops apologising"), a row; a cell or
    pin missing from the Liberty (`path`, by default the committed file), or a pin without
    max_transition, is a row naming the file."""
    t = TARGETS["slew"]
    path = path or LIB / liberty.lib_file(corner)
    rows = []
    for c in cells:
        for pin in [*c.data_pins, *(["CLK"] if c.clocked else [])]:
            where = f"{short(c.name)} {pin} {corner}"
            try:
                with reading(path):
                    value = max_transition(lib_text, c.name, pin)
            except ReadError as e:
                rows.append(not_measured(t, where, str(e)))
                continue
            # the grid as the Liberty prints its numbers, so an unlowered limit reads exactly 1
            ratio = value / float(liberty.NUM.format(grid(c, corner)))
            rows += miss(t, ratio, where, f"{value:g} ns of {grid(c, corner):g} ns ({ratio:.2f}x)")
    return rows


def peer_rows(cells: list[Cell], lib_text: str, kit_text: str, lib_path: Path = LIB / liberty.lib_file("tt"),
              kit_path: Path | str = "the kit's tt Liberty") -> list[Row]:
    """CLK->Q and energy of each clocked cell against its hd peer's; a figure that cannot be read
    is a row naming its file (lib_path, kit_path: where the two texts were read)."""
    rows = []
    for c in cells:
        if not c.clocked:
            continue
        where = f"{short(c.name)} tt"
        try:
            with reading(kit_path):
                peer = peer_name(c, kit_text)
            where = f"{short(c.name)} tt (peer {short(peer)})"
            with reading(lib_path):
                d, e = our_figures(lib_text, c)
            with reading(kit_path):
                pd, pe, arc = peer_figures(kit_text, peer)
        except ReadError as err:
            rows += [not_measured(TARGETS[k], where, str(err)) for k in ("clk_q", "energy")]
            continue
        rows += miss(TARGETS["clk_q"], d / pd, where, f"{d:.3f} / {pd:.3f} ns ({arc}) = {d / pd:.2f}x")
        rows += miss(TARGETS["energy"], e / pe, where, f"{e * 1e3:.1f} / {pe * 1e3:.1f} fJ = {e / pe:.2f}x")
    return rows


# --- balance from this run's extraction --------------------------------------------------------------

def balance_rows(cells: list[Cell], spice_dir: Path) -> list[Row]:
    t = TARGETS["balance"]
    rows = []
    for c in cells:
        if not c.clocked:
            continue
        net = spice_dir / f"{c.name}.pex.spice"
        if not net.exists():
            rows.append(not_measured(t, short(c.name), f"no {net.name} in build/spice (run `make`)"))
            continue
        worst, fails = balance.check(net)
        if not worst or any("not found" in f for f in fails):
            rows.append(not_measured(t, short(c.name), "; ".join(fails) or "no node"))
            continue
        pair, value = max(worst.items(), key=lambda kv: kv[1])
        rows += miss(t, value, short(c.name), f"{value:.3f} ({pair})")
    return rows


# --- router access of the committed LEF ---------------------------------------------------------------

def access_rows(cells: list[Cell], lef: Path) -> list[Row]:
    """Per cell whose macro in `lef` fails the router-access check, a row naming its failures; a LEF
    that cannot be read is one row, and a macro that cannot be judged (missing, no SIZE, no signal
    pin) a row of its cell: never 'met'."""
    t = TARGETS["access"]
    try:
        verdicts = router_access.check_all(lef, [c.name for c in cells])
    except ReadError as e:
        return [not_measured(t, "-", str(e))]
    rows = []
    for c in cells:
        v = verdicts[c.name]
        if isinstance(v, ReadError):
            rows.append(not_measured(t, short(c.name), str(v)))
            continue
        fails = v.failures()
        rows += miss(t, len(fails), short(c.name), "; ".join(fails))
    return rows


# --- committed reports and their digests ------------------------------------------------------------

def stale_row(report: str, recorded: str | None, current: str | None) -> list[Row]:
    """A row when the report was not measured from today's inputs (or cannot be shown to be)."""
    if recorded is not None and recorded == current:
        return []
    if recorded is None:
        measured = "no inputs digest recorded"
    elif current is None:
        measured = f"recorded {recorded}; today's cannot be computed (run `make`)"
    else:
        measured = f"recorded {recorded}, today's inputs {current}"
    return [Row("fresh report", "recorded inputs digest = today's", measured, "-", report)]


def current_digest(fn, *args) -> str | None:
    """Today's inputs digest, or None when the inputs (the build) are missing."""
    try:
        return fn(*args)
    except (OSError, ValueError, tech.SetupError):   # FileNotFoundError: the build is missing
        return None


def pct(text: str) -> float | None:
    """'3.311%' -> 0.03311; None for anything that is not a percentage."""
    try:
        return float(text.strip().removesuffix("%")) / 100 if text.strip().endswith("%") else None
    except ValueError:
        return None


def missing_columns(text: str, columns: tuple[str, ...], report: str, targets: tuple[str, ...]) -> list[Row]:
    """One row per target when no table of the report holds all the columns the reader needs
    (a renamed or dropped column is never read as 'met')."""
    if tables_with(text, columns):
        return []
    have = {h for t in md_tables(text) for h in (t[0] if t else {})}
    gone = [c for c in columns if c not in have] or list(columns)
    why = f"no table with the column(s) {', '.join(repr(c) for c in gone)} in {report}"
    return [not_measured(TARGETS[k], "-", why) for k in targets]


# every column its writer puts in the table (not only those read): a renamed one means the report is not
# the writer's, so nothing in it is taken as met
SPREAD_COLUMNS = spread.COLUMNS


def spread_rows(text: str) -> list[Row]:
    """Spread and NSD per SABL cell, the worse of its two arrival styles; a missing column, cell or
    unreadable figure is a row."""
    lost = missing_columns(text, SPREAD_COLUMNS, "reports/spread.md", ("spread", "nsd"))
    if lost:
        return lost
    worst: dict = {}
    for table in tables_with(text, SPREAD_COLUMNS):
        for r in table:
            w = worst.setdefault(r[spread.CELL_COLUMN], {"spread": 0.0, "nsd": 0.0})
            for key, col in (("spread", spread.SPREAD_COLUMN), ("nsd", spread.NSD_COLUMN)):
                value = pct(r[col])
                w[key] = max(w[key], value) if value is not None and w[key] is not None else None
    rows = []
    for c in spread.sabl_cells():
        if c.name not in worst:
            rows += [not_measured(TARGETS[k], short(c.name), "no row in reports/spread.md") for k in ("spread", "nsd")]
            continue
        for key in ("spread", "nsd"):
            value = worst[c.name][key]
            rows += (miss(TARGETS[key], value, f"{short(c.name)} tt") if value is not None else
                     [not_measured(TARGETS[key], short(c.name), "a figure in reports/spread.md is not a percentage")])
    return rows


def corner_tables(text: str) -> dict[str, list[dict]]:
    """Markdown tables of a report keyed by the '### <corner name>' heading above each."""
    out, heading, block = {}, None, []
    for line in text.splitlines() + [""]:
        if line.startswith("### "):
            heading = line[4:].split()[0]
        if line.startswith("|"):
            block.append(line)
        elif block:
            tables = md_tables("\n".join(block))
            if heading and tables:
                out.setdefault(heading, []).extend(tables[0])
            block = []
    return out


def late_held(text: str) -> float | None:
    """The longest late-data wait a cell held, in seconds, from the margins report's column
    ('held 3 us; 10 us slow' -> 3e-6; '0.1 us slow; ...' -> 0); None where it does not apply."""
    if not text or text.strip() in ("n/a", "-"):
        return None
    m = re.search(r"held ([\d.]+) us", text)
    return float(m.group(1)) * 1e-6 if m else 0.0


KEY_OF = {c.name: k for k, c in spice.CORNERS.items()}   # tt_025C_1v80 -> tt
MARGIN_COLUMNS = margins.COLUMNS


def margin_rows(text: str) -> list[Row]:
    """Every cell-corner the margins report fails, and the late-data hold at ss; a missing column,
    cell, verdict or SABL late-data figure is a row."""
    lost = missing_columns(text, MARGIN_COLUMNS, "reports/margins.md", ("margins", "late"))
    if lost:
        return lost
    rows = []
    by_corner = {k: [r for r in t if all(c in r for c in MARGIN_COLUMNS)] for k, t in corner_tables(text).items()}
    ss = spice.CORNERS["ss"].name
    sabl = {short(c.name) for c in margins.subjects() if c.kind == "sabl"}
    for corner, table in by_corner.items():
        for r in table:
            name, verdict = r[margins.CELL_COLUMN], r[margins.VERDICT_COLUMN]
            where = f"{name} {KEY_OF.get(corner, corner)}"
            if verdict != "pass":
                why = catalogue.SS_MARGIN_MISSES.get(name) if corner == ss else None
                measured = verdict.removeprefix("FAIL: ") or "not measured: no verdict"
                rows.append(Row("margins", TARGETS["margins"].limit_text(),
                                f"{measured}; tried: {why}" if why else measured,
                                where, TARGETS["margins"].source))
            if corner != ss:
                continue
            late = r[margins.LATE_COLUMN]
            held = late_held(late)
            if held is not None:
                rows += miss(TARGETS["late"], held, f"{name} ss", f"{fmt(held, 'us')} ({late})")
            elif name in sabl:
                rows.append(not_measured(TARGETS["late"], f"{name} ss", f"late data reads {late or 'nothing'!r}"))
    subjects = {short(c.name) for c in margins.subjects()}
    for corner in (spice.CORNERS[k].name for k in margins.CORNER_NAMES):
        missing = subjects - {r[margins.CELL_COLUMN] for r in by_corner.get(corner, [])}
        rows += [not_measured(TARGETS["margins"], f"{n} {KEY_OF[corner]}", "no row in reports/margins.md")
                 for n in sorted(missing)]
    return rows


def corner_cell_rows(text: str, key: str, columns: tuple, corner_columns: dict, read, shown_as,
                     cells=late_arrival.subjects) -> list[Row]:
    """Per cell of cells() and corner of a reports/margins.md table with `columns`: the figure
    read(text of the cell's corner column) judged against TARGETS[key]; a missing column, cell or
    unreadable figure is a row. shown_as(value, text, row, corner) is the measured text of a miss."""
    t = TARGETS[key]
    lost = missing_columns(text, columns, "reports/margins.md", (key,))
    if lost:
        return lost
    rows_of = {r[columns[0]]: r for table in tables_with(text, columns) for r in table}
    rows = []
    for cell in cells():
        name = short(cell.name)
        row = rows_of.get(name, {})
        for corner, column in corner_columns.items():
            shown = row.get(column)
            value = read(shown) if shown is not None else None
            if value is None:
                why = "no row in reports/margins.md" if shown is None else f"it reads {shown!r}"
                rows.append(not_measured(t, f"{name} {corner}", why))
            else:
                rows += miss(t, value, f"{name} {corner}", shown_as(value, shown, row, corner))
    return rows


def arrival_rows(text: str) -> list[Row]:
    """Per clocked dual-rail cell and corner, the latest late-rail arrival it is right for."""
    def shown_as(value, shown, row, corner):
        gap = catalogue.precharge_gap(row[late_arrival.CELL_COLUMN])
        return f"{shown}; {gap}" if gap else shown
    return corner_cell_rows(text, "arrival", late_arrival.COLUMNS, late_arrival.CORNER_COLUMNS,
                            late_arrival.safe_arrival, shown_as)


def limits_rows(text: str) -> list[Row]:
    """Per clocked cell (the SABL gates and the entry cell) and corner, the transistors past the device
    limits (the issue "Cells right whenever their inputs arrive"), each corner's row quoting that corner's own
    worst device."""
    return corner_cell_rows(text, "limits", late_arrival.LIMITS_COLUMNS, late_arrival.LIMIT_COLUMNS,
                            late_arrival.excess_count,
                            lambda value, shown, row, corner:
                            f"{value} ({row.get(late_arrival.WORST_COLUMNS[corner], '')})" if value else None,
                            late_arrival.limit_subjects)


def timing_rows(text: str) -> list[Row]:
    """Per chain and corner of the sweep, the periods whose verdicts differ; a missing section or table,
    and a period whose cycle count is not the chain's planned one or contradicts its verdict, is a row."""
    t = TARGETS["timing"]
    lost = missing_columns(text, window_sweep.COLUMNS, "reports/timing.md", ("timing",))
    if lost:
        return lost
    found = window_sweep.sections(text)
    rows = []
    for chain in window_sweep.CHAINS:
        for key in chain.periods:
            title, where = window_sweep.section_title(chain.top, key), f"{chain.top} {key}"
            table = [r for tb in tables_with(found.get(title, ""), window_sweep.COLUMNS) for r in tb]
            if not table:
                rows.append(not_measured(t, where, f"no sweep table for {title} in reports/timing.md"))
                continue
            off = [r for r in table if r["agree"] != "yes"]
            shown = f"{len(off)} periods" + (f" ({', '.join(r['period (ns)'] + ' ns: ' + r['agree'] for r in off)})"
                                              if off else "")
            rows += miss(t, len(off), where, shown)
            rows += unbracketed(t, table, where)
            rows += cycle_count_rows(t, table, where, window_sweep.planned_cycles(chain))
    return rows


def cycle_count_rows(t: Target, table: list[dict], where: str, planned: int) -> list[Row]:
    """A period whose 'cycles right' is not r/n with n the chain's planned cycles (a run cut short, or
    judged on nothing), or whose 'simulation' is not 'pass' exactly when r == n, is a row: its verdict
    is not read as either."""
    rows = []
    for r in table:
        got = re.fullmatch(r"(\d+)/(\d+)", r["cycles right"].strip())
        right, judged = (int(got.group(1)), int(got.group(2))) if got else (None, None)
        if judged != planned or right > judged:
            why = f"{r['period (ns)']} ns: cycles right reads {r['cycles right']!r}, not r/{planned}"
        elif r["simulation"] != ("pass" if right == planned else "FAIL"):
            why = f"{r['period (ns)']} ns: simulation reads {r['simulation']!r} at {right}/{judged} cycles right"
        else:
            continue
        rows.append(not_measured(t, where, why))
    return rows


def unbracketed(t: Target, table: list[dict], where: str) -> list[Row]:
    """A sweep whose simulation passes at no period (the chain is wrong however slow the clock) or
    fails at none (its limit is not found) is a row: the sweep shows no boundary for OpenSTA to meet."""
    passed = [r["simulation"] == "pass" for r in table]
    if all(passed) or not any(passed):
        what = "passes" if all(passed) else "fails"
        return [Row(t.key, t.limit_text(), f"the simulation {what} at every period of the sweep "
                    f"({table[0]['period (ns)']} to {table[-1]['period (ns)']} ns): no boundary", where, t.source)]
    return []


def dpa_rows(text: str) -> list[Row]:
    """The SABL version's key: disclosed when it stays first from some count within the run. A missing
    run length, table row or column, or a count that is neither a number nor 'not within the run',
    is a row."""
    from .dpa import report as dpa_report
    t = TARGETS["dpa"]
    run = re.search(re.escape(dpa_report.RUN_LENGTH).replace(r"\{\}", r"(\d+)"), text)
    stays = {}
    for table in md_tables(text):
        for r in table:
            for stat in ("p2p", "rms"):
                if r.get("", "").replace("*", "") == dpa_report.STAYS_FIRST.format(stat) and dpa_report.SABL_COLUMN in r:
                    stays[stat] = r[dpa_report.SABL_COLUMN].replace("*", "").strip()
    if not run or set(stays) != {"p2p", "rms"}:
        return [not_measured(t, "SABL version", "reports/dpa.md states no run length or disclosure counts")]
    odd = [v for v in stays.values() if not v.isdigit() and v != dpa_report.NOT_DISCLOSED]
    if odd:
        return [not_measured(t, "SABL version", f"reports/dpa.md gives the count {odd[0]!r}")]
    cycles = int(run.group(1))
    first = [int(v) for v in stays.values() if v.isdigit()]
    held = min(first) - 1 if first else cycles     # the last count at which the key was not yet disclosed
    shown = (f"disclosed from {min(first)} of {cycles} cycles (p2p {stays['p2p']}, rms {stays['rms']})"
             if first else f"not disclosed in {cycles} cycles")
    return miss(t, held, "SABL version (entry_1 cells)", shown)


# --- the brief's parts not built (entwine/brief.py) ----------------------------------------------------

BRIEF = "brief"
ORDER = (BRIEF, "fresh report", *TARGETS)


def brief_rows(parts=brief.PARTS, root: Path = ROOT, names: list[str] | None = None,
               reports: Path | None = None) -> list[Row]:
    """A row per part of the brief whose evidence is missing: not built."""
    asked = {p.name: p.asked for p in parts}
    return [Row(BRIEF, "built, with its proof", "not built: " + "; ".join(lacking), name, asked[name])
            for name, lacking in brief.missing_evidence(parts, root, names, reports).items()]


# --- the list ------------------------------------------------------------------------------------------

def report_rows(path: Path, digest_fn, digest_args: tuple, rows_fn) -> list[Row]:
    rel = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
    if not path.exists():
        return [Row("fresh report", "report committed", "missing", "-", rel)]
    text = path.read_text()
    try:
        recorded = digest.recorded(text)
    except ValueError as e:
        return [Row("fresh report", "one inputs digest recorded", str(e), "-", rel)] + rows_fn(text)
    return stale_row(rel, recorded, current_digest(digest_fn, *digest_args)) + rows_fn(text)


def not_met(build: Path = BUILD, reports: Path = REPORTS, lib: Path = LIB) -> list[Row]:
    """Every row of the not-met list, measured now or read from the committed reports."""
    from .dpa import inputs_digest as dpa_digest
    cells = catalogue.cells()
    rows = area_rows(cells) + width_rows(cells)
    lib_path = lib / liberty.lib_file("tt")
    kit_path = kit_liberty("tt")
    kit_text = kit_path.read_text()
    if lib_path.exists():
        rows += peer_rows(cells, lib_path.read_text(), kit_text, lib_path, kit_path)
    else:
        rows += [not_measured(TARGETS[k], "-", f"{lib_path} missing") for k in ("clk_q", "energy")]
    for corner in spice.CORNERS:
        path = lib / liberty.lib_file(corner)
        rows += (slew_rows(cells, path.read_text(), corner, path=path) if path.exists()
                 else [not_measured(TARGETS["slew"], corner, f"{path} missing")])
    rows += balance_rows(cells, build / "spice")
    rows += access_rows(cells, lib / "entwine_sabl.lef")
    rows += report_rows(reports / "spread.md", spread.inputs_digest, (build,), spread_rows)
    rows += report_rows(reports / "margins.md", margins.inputs_digest, (build,),
                        lambda text: margin_rows(text) + arrival_rows(text) + limits_rows(text))
    rows += report_rows(reports / "timing.md", window_sweep.inputs_digest, (build / "spice",), timing_rows)
    rows += report_rows(reports / "dpa.md", dpa_digest, (build,), dpa_rows)
    rows += brief_rows(reports=reports)
    order = {k: n for n, k in enumerate(ORDER)}   # unbuilt parts, stale reports, then by target
    return sorted(rows, key=lambda r: order[r.figure])   # stable: catalogue order within


def table(rows: list[Row]) -> str:
    if not rows:
        return "Not met: none. Every target of entwine/targets.py is met.\n"
    lines = [f"Not met: {len(rows)} row(s) (targets: entwine/targets.py; a release is refused while any is here)", "",
             "| figure | limit | measured | cell and corner | report |", "|---|---|---|---|---|"]
    lines += [f"| {r.figure} | {r.limit} | {r.measured} | {r.where} | {r.report} |" for r in rows]
    return "\n".join(lines) + "\n"


def targets_text() -> str:
    """The list of targets itself (README and `--list`)."""
    lines = ["| target | figure | limit | measured in |", "|---|---|---|---|"]
    lines += [f"| {t.key} | {t.figure} | {t.limit_text()} | {t.source} |" for t in TARGETS.values()]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    """Print the not-met list; 0 (it informs, the tests decide), 2 with one line on a setup error."""
    from . import cli
    ap = cli.Parser(prog="entwine", description=__doc__.splitlines()[0])
    ap.add_argument("--list", action="store_true", help="print the targets, not the not-met list")
    args = ap.parse_args(argv)
    if args.list:
        print(targets_text(), end="")
        return 0

    def run() -> int:
        tech.pdk_root()
        print(table(not_met()), end="")
        return 0
    return cli.guarded(run)


if __name__ == "__main__":
    sys.exit(main())
