"""Liberty text, one file per corner, from the measured data of entwine.views.characterize.

Units as hd's: time ns, capacitance pF, voltage V, leakage nW, internal energy pJ (pF x V^2).

Modelling choices (each stated in the file's header comment too):
- Q's `function` is CLK & (the prime implicants of f written in the true/complement rails), Q_b's
  the same for !f. A SABL output is high exactly when CLK is high and one side of the DPDN
  conducts, and that is a monotone function of CLK and the rails. It is right in every state the
  domino discipline allows: precharge (CLK low: both 0), evaluation before the data (all rails low:
  both 0) and after it (one 1). The naive `f(true rails)` / `!f` would give Q_b = 1 in precharge.
  Being monotone it agrees with the positive-unate arcs, and OpenSTA and yosys both read it.
- CLK -> Q and CLK -> Q_b are `rising_edge` (evaluation: cell_rise) and `falling_edge` (precharge:
  cell_fall) arcs, so OpenSTA launches paths at the cell's clock as it does for a register. As
  combinational arcs the clock would propagate through every cell and Q would become a clock net.
- A data rail that arrives after CLK (domino) launches the output: `combinational_rise`,
  positive_unate (rails only rise in evaluation; their fall in precharge launches nothing).
- Setup of each rail to CLK rise (`setup_rising`, rise_constraint): the latest arrival that keeps
  CLK -> output within DEGRADE of its early-data value with the other output below 0.2 VDD.
- The evaluation window (the issue "OpenSTA must fail what fails"): each rail of a SABL gate also has
  `setup_falling` (rise_constraint)
  to its own CLK: how long before CLK falls the rail must arrive for the right output to reach full
  swing while CLK is still high (entwine.views.char_window). OpenSTA then checks every rail of a domino
  chain, whose arrivals ripple through the combinational_rise arcs, against the falling CLK of the cell
  that receives it, in the same cycle: a chain that does not finish evaluating is a violation. Chosen
  over a latch model: the cell is not transparent (its output rises once per cycle and holds until
  precharge), and OpenSTA and yosys read setup_falling with no warning (the toolchain record "OpenSTA 3.1.0 and
  dynamic (precharge/evaluate) cells: what was probed here", section "setup_falling checks a data pin against
  the falling CLK edge").
- internal_power on Q / Q_b (related CLK): rise_power = supply energy of an evaluation in which the
  pin rises, less the load's C V^2 (the tool's switching energy); fall_power = the following
  precharge. Exactly one output rises per cycle, so each cycle's energy is counted once.
- Leakage: one `when` per state (precharge; each evaluated vector), cell_leakage_power their mean.
- The entry cell (static D): Q = CLK & D, Q_b = CLK & !D, the same CLK arcs, and setup_rising
  rise and fall constraints on D (it settles either way during precharge).
- The exit cell: a latch group, transparent while A or A_b is high, data A, holding while both are
  low: exactly its set / clear / hold. A -> Q combinational_rise (positive_unate) and A_b -> Q
  combinational_fall (negative_unate); leakage `when`s name the held Q.
- The clock buffer: function A, a combinational positive_unate A -> X arc with both edges.
- dont_use on every cell: the clocked functions hold only under domino rules, so synthesis must not
  pick one for static logic; designs instantiate them by name (and CTS lists the clock buffers).
"""
from __future__ import annotations

import hashlib
import itertools
import re
import subprocess
from pathlib import Path

from .. import catalogue, cores, runlog, spice
from ..catalogue import Cell
from . import char_pulse, char_window, characterize
from . import charbench as cb
from .charbench import CellChar

NUM = "{:.7f}"
INDEX = "{:.10f}"   # hd's index values exactly as the simulations used them
SUPPLIES = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
            ("VPWR", "primary_power", "VPB"))
GENERATED = re.compile(r"/\* generated(?: by|:) .*? \*/")   # also the older dated form, "generated: <date> <tool>"


def lib_name(corner: spice.Corner) -> str:
    return f"{catalogue.LIBRARY}__{corner.name}"


def lib_file(corner_key: str) -> str:
    return f"{lib_name(spice.CORNERS[corner_key])}.lib"


# --- the logic function ------------------------------------------------------------------------------

def literal(cell: Cell, var: str, value: int) -> str:
    """An input at a value: its rail (X / X_b) for a dual-rail cell, X / !X for a static input."""
    if value:
        return var
    return f"{var}_b" if cell.dual_rail_in else f"!{var}"


def forcing_terms(cell: Cell, value: int) -> list[tuple[str, ...]]:
    """Minimal partial input assignments that force f == value, each as its literals: the prime
    implicants (in dual rail, the rails that are high), in a stable order."""
    f = cb.function_of(cell)
    terms = []
    for mask in itertools.product((None, 0, 1), repeat=len(cell.inputs)):
        fixed = {v: b for v, b in zip(cell.inputs, mask) if b is not None}
        free = [v for v in cell.inputs if v not in fixed]
        if all(f[cb.env_key({**fixed, **dict(zip(free, bits))})] == value
               for bits in itertools.product((0, 1), repeat=len(free))):
            terms.append(frozenset(literal(cell, v, b) for v, b in fixed.items()))
    minimal = [t for t in terms if t and not any(o < t for o in terms)]
    order = {literal(cell, v, b): 2 * k + (1 - b) for k, v in enumerate(cell.inputs) for b in (1, 0)}
    return sorted({tuple(sorted(t, key=order.get)) for t in minimal}, key=lambda t: (len(t), [order[p] for p in t]))


def sum_of_terms(terms: list[tuple[str, ...]]) -> str:
    return "|".join("(" + "&".join(t) + ")" for t in terms)


def output_function(cell: Cell, pin: str) -> str:
    """Liberty function of an output (see the module doc): a clocked cell's outputs are CLK and
    the rails (or static inputs) that force its value; the exit cell's Q is its latch state; the
    clock buffer's X is its input."""
    if cell.kind == "exit":
        return "IQ"
    if not cell.clocked:
        return f"({sum_of_terms(forcing_terms(cell, 1))})"
    return f"(CLK&({sum_of_terms(forcing_terms(cell, 1 if pin == 'Q' else 0))}))"


def latch_group(cell: Cell) -> list[str]:
    """The exit cell as a latch: transparent while either rail is high (evaluation), data A,
    holding while both are low (precharge). Exactly its set / clear / hold behaviour."""
    a = cell.inputs[0]
    return [f"        latch (\"IQ\",\"IQ_N\") {{", f"            data_in : \"{a}\";",
            f"            enable : \"({a}|{a}_b)\";", "        }"]


# --- text pieces -------------------------------------------------------------------------------------

def nums(values, fmt: str = NUM) -> str:
    return ", ".join(fmt.format(v) for v in values)


def table(name: str, template: str, index_1: list, index_2: list | None, values: list, indent: str) -> list[str]:
    rows = values if index_2 is not None else [values]
    out = [f"{indent}{name} (\"{template}\") {{", f"{indent}    index_1(\"{nums(index_1, INDEX)}\");"]
    if index_2 is not None:
        out.append(f"{indent}    index_2(\"{nums(index_2, INDEX)}\");")
    body = [f"\"{nums(r)}\"" for r in rows]
    out.append(f"{indent}    values(" + f", \\\n{indent}           ".join(body) + ");")
    out.append(f"{indent}}}")
    return out


def delay_template(values: list) -> str:
    """Named by its size, as hd's del_1_7_7: a table that stops short has its own template."""
    return f"del_1_{len(values)}_{len(values[0])}"


def power_template(values: list) -> str:
    return f"power_outputs_{len(values)}_{len(values[0])}"


def setup_template(s) -> str:
    return f"setup_{len(s.clk_slews)}_{len(s.data_slews)}"


def templates(chars: list[CellChar], windows: dict | None = None) -> list[str]:
    out = []
    seq = lambda n: ", ".join(str(k + 1) for k in range(n))   # noqa: E731
    sizes = {(len(a.delay), len(a.delay[0])) for c in chars for a in c.arcs}
    sizes |= {(len(t), len(t[0])) for c in chars for p in c.power for t in (p.rise, p.fall) if t}
    for n1, n2 in sorted(sizes):
        out += [f"    lu_table_template (\"del_1_{n1}_{n2}\") {{", "        variable_1 : \"input_net_transition\";",
                "        variable_2 : \"total_output_net_capacitance\";", f"        index_1(\"{seq(n1)}\");",
                f"        index_2(\"{seq(n2)}\");", "    }",
                f"    power_lut_template (\"power_outputs_{n1}_{n2}\") {{", "        variable_1 : \"input_transition_time\";",
                "        variable_2 : \"total_output_net_capacitance\";", f"        index_1(\"{seq(n1)}\");",
                f"        index_2(\"{seq(n2)}\");", "    }"]
    constraints = [s for c in chars for s in c.setup] + [s for w in (windows or {}).values() for s in w.setups]
    for n1, n2 in sorted({(len(s.clk_slews), len(s.data_slews)) for s in constraints}):
        out += [f"    lu_table_template (\"setup_{n1}_{n2}\") {{", "        variable_1 : \"related_pin_transition\";",
                "        variable_2 : \"constrained_pin_transition\";", f"        index_1(\"{seq(n1)}\");",
                f"        index_2(\"{seq(n2)}\");", "    }"]
    return out


def header(corner: spice.Corner, meta: dict, chars: list[CellChar]) -> list[str]:
    c = corner
    return [
        "/* entwine_sabl: SABL (sense-amplifier based logic) standard cells for sky130, hd rows.",
        f"   Corner {c.name}: {c.models} models, {c.vdd} V, {c.temp} C. Every figure below is measured with",
        "   ngspice on the Magic-extracted netlist (with parasitic capacitance) by entwine.views.characterize.",
        "   Q = CLK & (f in the true/complement rails), Q_b = CLK & (!f): right in precharge (both 0), in",
        "   evaluation before the data (both 0) and after it; see entwine/views/liberty.py for why, and for",
        "   the arcs: CLK rising_edge (evaluate) / falling_edge (precharge), data rails combinational_rise",
        f"   (domino), setup_rising within {round(characterize.DEGRADE * 100)} % delay degradation. Delays at 50 %, transitions 20-80 %.",
        "   The exit cell is a latch (enable A|A_b, data A); the clock buffer a plain buffer. dont_use: instantiate by name.",
        "   CLK min_pulse_width_high: the shortest evaluation phase for which every ordered pair of input vectors",
        "   evaluates right (entwine.pulse_bench: 40 ps edges, 5 fF on Q and Q_b), so STA flags a short one.",
        "   Evaluation window: setup_falling (rise_constraint) of each SABL rail to its CLK fall: the right output",
        "   at full swing as CLK starts falling, one rail late after the others (entwine.views.char_window), so",
        "   STA checks that a domino chain evaluates before CLK falls at every cell it passes through.",
        "   Grid: hd's index_1 (input transition) and index_2 (load) of the hd peer at the same drive. */",
        f"/* inputs: {meta.get('inputs', '-')} (digest of the extracted netlists, corner and characterization and margin code) */",
        f"/* generated by {meta.get('tool', '-')} */",
        f"library (\"{lib_name(c)}\") {{",
        "    technology (\"cmos\");",
        "    delay_model : \"table_lookup\";",
        "    time_unit : \"1ns\";",
        "    voltage_unit : \"1V\";",
        "    current_unit : \"1mA\";",
        "    leakage_power_unit : \"1nW\";",
        "    pulling_resistance_unit : \"1kohm\";",
        "    capacitive_load_unit (1.0000000000, \"pf\");",
        "    revision : 1.0000000000;",
        "    default_cell_leakage_power : 0.0000000000;",
        "    default_fanout_load : 1.0000000000;",
        "    default_inout_pin_cap : 0.0000000000;",
        "    default_input_pin_cap : 0.0000000000;",
        "    default_output_pin_cap : 0.0000000000;",
        f"    default_max_transition : {NUM.format(max(ch.slews[-1] for ch in chars))};",
        "    default_leakage_power_density : 0.0000000000;",
        f"    default_operating_conditions : \"{c.name}\";",
        f"    operating_conditions (\"{c.name}\") {{",
        "        process : 1.0000000000;",
        f"        temperature : {NUM.format(c.temp)};",
        f"        voltage : {NUM.format(c.vdd)};",
        "        tree_type : \"balanced_tree\";",
        "    }",
        "    nom_process : 1.0000000000;",
        f"    nom_temperature : {NUM.format(c.temp)};",
        f"    nom_voltage : {NUM.format(c.vdd)};",
        "    in_place_swap_mode : \"match_footprint\";",
        f"    input_threshold_pct_fall : {NUM.format(cb.DELAY_AT * 100)};",
        f"    input_threshold_pct_rise : {NUM.format(cb.DELAY_AT * 100)};",
        f"    output_threshold_pct_fall : {NUM.format(cb.DELAY_AT * 100)};",
        f"    output_threshold_pct_rise : {NUM.format(cb.DELAY_AT * 100)};",
        f"    slew_lower_threshold_pct_fall : {NUM.format(cb.SLEW_LOW * 100)};",
        f"    slew_lower_threshold_pct_rise : {NUM.format(cb.SLEW_LOW * 100)};",
        f"    slew_upper_threshold_pct_fall : {NUM.format(cb.SLEW_HIGH * 100)};",
        f"    slew_upper_threshold_pct_rise : {NUM.format(cb.SLEW_HIGH * 100)};",
        "    slew_derate_from_library : 1.0000000000;",
        "    voltage_map (\"VGND\", 0.0000000000);",
        "    voltage_map (\"VNB\", 0.0000000000);",
        f"    voltage_map (\"VPB\", {NUM.format(c.vdd)});",
        f"    voltage_map (\"VPWR\", {NUM.format(c.vdd)});",
    ]


def pg_pins() -> list[str]:
    out = []
    for name, kind, bias in SUPPLIES:
        out += [f"        pg_pin (\"{name}\") {{", f"            pg_type : \"{kind}\";"]
        out.append(f"            related_bias_pin : \"{bias}\";" if bias else "            physical_connection : \"device_layer\";")
        out += [f"            voltage_name : \"{name}\";", "        }"]
    return out


def capacitance_lines(caps: dict, indent: str) -> list[str]:
    out = [f"{indent}capacitance : {NUM.format(max(caps.values()))};"]
    if "fall" in caps:
        out.append(f"{indent}fall_capacitance : {NUM.format(caps['fall'])};")
    if "rise" in caps:
        out.append(f"{indent}rise_capacitance : {NUM.format(caps['rise'])};")
    return out


def max_transition(c: CellChar, pin: str) -> float:
    """The slowest input transition every arc from `pin` was characterized (and works) at."""
    rows = [len(a.delay) for a in c.arcs if a.related == pin] or [len(c.slews)]
    return c.slews[min(rows) - 1]


def constraint_group(setups: list, timing_type: str, indent: str) -> list[str]:
    """One timing group of constraint tables to CLK (a rise_constraint and/or fall_constraint)."""
    out = [f"{indent}timing () {{", f"{indent}    related_pin : \"CLK\";"]
    for s in sorted(setups, key=lambda s: s.edge):
        out += table(f"{s.edge}_constraint", setup_template(s), s.clk_slews, s.data_slews, s.values, indent + "    ")
    return out + [f"{indent}    timing_type : \"{timing_type}\";", f"{indent}}}"]


def input_pin(c: CellChar, pin: str, min_high: float | None = None, falling: list = ()) -> list[str]:
    """An input pin; on CLK, `min_high` (ns) is the shortest evaluation phase (char_pulse); on a rail,
    `falling` its setup_falling tables (char_window)."""
    i = " " * 12
    out = [f"        pin (\"{pin}\") {{", *capacitance_lines(c.pin_caps[pin], i),
           f"{i}clock : \"{'true' if pin == 'CLK' else 'false'}\";", f"{i}direction : \"input\";",
           f"{i}max_transition : {NUM.format(min([max_transition(c, pin), *(s.data_slews[-1] for s in falling)]))};"]
    if min_high is not None:
        out.append(f"{i}min_pulse_width_high : {NUM.format(min_high)};")
    out += [f"{i}related_ground_pin : \"VGND\";", f"{i}related_power_pin : \"VPWR\";"]
    mine = [s for s in c.setup if s.pin == pin]
    if mine:
        out += constraint_group(mine, "setup_rising", i)
    if falling:
        out += constraint_group(list(falling), "setup_falling", i)
    out.append("        }")
    return out


def output_pin(cell: Cell, c: CellChar, pin: str) -> list[str]:
    i, t = " " * 12, " " * 16
    out = [f"        pin (\"{pin}\") {{", f"{i}direction : \"output\";", f"{i}function : \"{output_function(cell, pin)}\";"]
    for p in c.power:
        if p.pin != pin:
            continue
        out += [f"{i}internal_power () {{"]
        if p.fall is not None:
            out += table("fall_power", power_template(p.fall), c.slews[:len(p.fall)], c.loads, p.fall, t)
        out.append(f"{t}related_pin : \"{p.related}\";")
        if p.rise is not None:
            out += table("rise_power", power_template(p.rise), c.slews[:len(p.rise)], c.loads, p.rise, t)
        out.append(f"{i}}}")
    out += [f"{i}max_capacitance : {NUM.format(c.loads[-1])};",
            f"{i}power_down_function : \"(!VPWR + VGND)\";", f"{i}related_ground_pin : \"VGND\";",
            f"{i}related_power_pin : \"VPWR\";"]
    groups: dict = {}
    for a in c.arcs:
        if a.pin == pin:
            groups.setdefault((a.related, a.kind), []).append(a)
    for (related, kind), arcs in groups.items():
        out.append(f"{i}timing () {{")
        for a in sorted(arcs, key=lambda a: a.edge):
            out += table(f"cell_{a.edge}", delay_template(a.delay), c.slews[:len(a.delay)], c.loads, a.delay, t)
        out.append(f"{t}related_pin : \"{related}\";")
        for a in sorted(arcs, key=lambda a: a.edge):
            out += table(f"{a.edge}_transition", delay_template(a.delay), c.slews[:len(a.delay)], c.loads, a.transition, t)
        if arcs[0].sense:
            out.append(f"{t}timing_sense : \"{arcs[0].sense}\";")
        out += [f"{t}timing_type : \"{kind}\";", f"{i}}}"]
    out.append("        }")
    return out


def cell_text(c: CellChar, min_high: float | None = None, window=None) -> list[str]:
    """One cell; `window` its char_window.Window (SABL gates): setup_falling per rail, limit notes."""
    cell = catalogue.cell(c.name)
    i = " " * 8
    out = [f"    cell (\"{c.name}\") {{"]
    out += [f"{i}/* limit: {note} */" for note in c.limits + (window.limits if window else [])]
    for when, value in c.leakage:
        out += [f"{i}leakage_power () {{", f"{i}    value : {NUM.format(value)};", f"{i}    when : \"{when}\";", f"{i}}}"]
    mean_leak = sum(v for _, v in c.leakage) / len(c.leakage)
    out += [f"{i}area : {NUM.format(c.area)};", f"{i}cell_footprint : \"{catalogue.LIBRARY}__{cell.function.name}\";",
            f"{i}cell_leakage_power : {NUM.format(mean_leak)};", f"{i}dont_use : true;"]
    if cell.kind == "exit":
        out += latch_group(cell)
    out += pg_pins()
    for pin in [*cell.data_pins, *(["CLK"] if cell.clocked else [])]:
        falling = [s for s in window.setups if s.pin == pin] if window else []
        out += input_pin(c, pin, min_high if pin == "CLK" else None, falling)
    for pin in cell.outputs:
        out += output_pin(cell, c, pin)
    out.append("    }")
    return out


def library_text(corner_key: str, chars: list[CellChar], meta: dict, pulses: dict | None = None,
                 windows: dict | None = None) -> str:
    """The whole file. Pure: the same data, meta, pulses (cell -> min CLK high, ns) and windows
    (cell -> char_window.Window) give the same text."""
    corner = spice.CORNERS[corner_key]
    lines = header(corner, meta, chars) + templates(chars, windows)
    for c in chars:
        lines += cell_text(c, (pulses or {}).get(c.name), (windows or {}).get(c.name))
    lines.append("}")
    return "\n".join(lines) + "\n"


INPUTS = re.compile(r"/\* inputs: (\w+) ")


def inputs_of(text: str) -> str:
    """The inputs digest a Liberty file was measured from: its one `/* inputs: <digest> ... */` line.
    None, or more than one, raises ValueError (a cut or pasted-together file says nothing)."""
    found = INPUTS.findall(text)
    if len(found) != 1:
        raise ValueError(f"the Liberty text has {len(found) or 'no'} inputs lines (want one)")
    return found[0]


def committed_mismatch(committed: str, regenerated: str | None, key: str) -> str | None:
    """Why a committed Liberty text is not today's (None: it is): compared line by line with the
    regenerated text after normalise(), or, when the corner was not regenerated (None), by its inputs
    digest against `key` (inputs_key). An empty or unreadable text on either side is a mismatch."""
    if not committed.strip():
        return "the committed file is empty"
    if regenerated is None:
        try:
            got = inputs_of(committed)
        except ValueError as e:
            return f"the committed file: {e}"
        return None if got == key else f"measured from other netlists or code (inputs {got}, today's {key})"
    if not regenerated.strip():
        return "the regenerated file is empty"
    old, new = normalise(committed).splitlines(), normalise(regenerated).splitlines()
    if old == new:
        return None
    diff = next((k for k, (a, b) in enumerate(zip(old, new)) if a != b), min(len(old), len(new)))
    return f"differs from the regenerated file at line {diff + 1}: {old[diff:diff + 1]} != {new[diff:diff + 1]}"


def normalise(text: str) -> str:
    """The text with the one line that may differ between identical regenerations on machines with
    another ngspice build (the tool version in the `generated by` comment; older files also carried
    a date there) replaced by a fixed marker. The file holds no date or run time (the issue "CI that shows what
    is not yet met"), so on one
    machine a regeneration is byte-for-byte the committed file without it."""
    return GENERATED.sub("/* generated by - */", text)


# --- entry point -------------------------------------------------------------------------------------

def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=30).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "ngspice-unknown"
    m = re.search(r"ngspice-[\w.+-]+", out)
    return m.group(0) if m else "ngspice-unknown"


def inputs_key(corner_key: str, names: list[str] | None = None) -> str:
    """The digest a corner's file records: the tables', the CLK pulses' and the windows' inputs."""
    both = (characterize.inputs_key(corner_key, names) + char_pulse.inputs_key(corner_key, names)
            + char_window.inputs_key(corner_key, names))
    return hashlib.sha256(both.encode()).hexdigest()[:24]


def write_liberty(corner_key: str, out_dir: Path, jobs: int | None = None, names: list[str] | None = None,
                  use_cache: bool = True) -> Path:
    """Characterize the catalogue at one corner (`jobs` cells at a time) and write
    out_dir/entwine_sabl__<corner>.lib. Prints any measurement problems, and the wall time (also
    appended to build/logs/liberty.log: the file itself holds no date or time)."""
    chars, seconds = characterize.characterize_library(corner_key, jobs, names, use_cache=use_cache)
    pulses = char_pulse.library_pulses(corner_key, jobs, names)
    windows = char_window.library_windows(corner_key, jobs, names)
    meta = {"tool": ngspice_version(), "inputs": inputs_key(corner_key, names)}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / lib_file(corner_key)
    path.write_text(library_text(corner_key, chars, meta, pulses, windows))
    runlog.note("liberty", f"{path.name}: {len(chars)} cells characterized in {seconds:.0f} s wall "
                f"({cores.described(cores.jobs(jobs))})")
    for c in chars:
        for note in c.limits:
            print(f"[liberty] {c.name} {corner_key}: limit: {note}", flush=True)
        for p in c.problems:
            print(f"[liberty] {c.name} {corner_key}: PROBLEM: {p}", flush=True)
    for w in windows.values():
        for note in w.limits:
            print(f"[liberty] {w.name} {corner_key}: window limit: {note}", flush=True)
        for p in w.problems:
            print(f"[liberty] {w.name} {corner_key}: window PROBLEM: {p}", flush=True)
    return path
