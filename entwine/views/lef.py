"""Library LEF (lib/entwine_sabl.lef) assembled from Magic's per-cell `lef write`, and its checks.

Magic writes each macro from the cell's .mag: CLASS/SITE/SYMMETRY from the LEFclass/LEFsite/
LEFsymmetry properties, SIZE from FIXED_BBOX, pins from the port labels with DIRECTION/USE/SHAPE
from the port flags, ANTENNAGATEAREA/ANTENNADIFFAREA from the devices, OBS from everything else.

Two choices, both explicit here:
- `lef write` *without* -hide. With -hide Magic merges all non-pin metal into blocks: in and2_1 one
  met1 block spans y 0.52..1.985 um over the whole width, covering every li1 pin, so a router could
  neither drop an mcon on a pin nor cross the cell on met1. Without it, OBS is the real internal
  li1/met1 and each pin is its whole net on li1/met1 (the labelled li1 shape and what it connects to).
- CLK must be USE CLOCK. The layout's labels give it port use `signal`; until entwine/layout/cell.py
  writes `clock`, the copy of the .mag Magic reads gets it (`clock_port_use`), so the LEF text
  itself is never patched for it. The one text transformation: Magic's per-cell header carries
  NOWIREEXTENSIONATPIN, obsolete since LEF 5.6 (OpenROAD warns LEFPARS-2008), and is not copied.
"""
from __future__ import annotations

import concurrent.futures
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, cores, magic, schematic, tech
from ..layout.geometry import Layout, Rect
from ..readerror import read_with

UNIT_UM = tech.UNIT_UM
SITE = "unithd"
SYMMETRY = "X Y"
# Magic layer types on each LEF layer (contacts sit on both layers they join)
LEF_LAYERS = {
    "li1": ("locali", "viali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont"),
    "met1": ("metal1", "viali"),
    "nwell": ("nwell",),
    "pwell": ("pwell",),
}
SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
RAILS = ("VPWR", "VGND")
OUTPUTS = tuple(sorted({o for c in catalogue.cells() for o in c.outputs}))   # Q, Q_b, X


def tech_lef() -> Path:
    return tech.hd("techlef", "sky130_fd_sc_hd__nom.tlef")


# --- writing --------------------------------------------------------------------------------

def clock_port_use(mag: str) -> str:
    """The CLK port flagged `clock` (Magic then writes USE CLOCK); unchanged if it already is."""
    return re.sub(r"^(flabel locali .* CLK\nport \d+ \w+ )signal\b", r"\1clock", mag, flags=re.M)


def magic_cell_lef(cell: str, mag_dir: Path, work_dir: Path) -> Path:
    """Magic's LEF of `cell`, written from a copy of its .mag (flat cells: the copy is complete)."""
    work_dir.mkdir(parents=True, exist_ok=True)
    (work_dir / f"{cell}.mag").write_text(clock_port_use((mag_dir / f"{cell}.mag").read_text()))
    lef = work_dir / f"{cell}.lef"
    lef.unlink(missing_ok=True)
    magic.run(magic.lef_script(cell, lef), work_dir, f"{cell}.lef")
    if not lef.exists():
        raise magic.ToolError(f"magic wrote no {lef}")
    return lef


def macro_text(lef: str, cell: str) -> str:
    m = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", lef, re.S | re.M)
    if not m:
        raise ValueError(f"no MACRO {cell} ... END {cell} block")
    return m.group(0)


def magic_version() -> str:
    out = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return out.stdout.strip() or "unknown"


def library_lef(macros: list[str], tool: str) -> str:
    head = [f"# {catalogue.LIBRARY}: SABL cells for sky130_fd_sc_hd rows (site {SITE}).",
            f"# Written by entwine.views.lef from Magic {tool} `lef write`.",
            "VERSION 5.7 ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    return "\n".join(head) + "\n" + "".join(macros) + "END LIBRARY\n"


def write_lef(build_dir: Path, out_path: Path) -> Path:
    """Library LEF of every catalogue cell from build_dir/mag/<cell>.mag; Magic's per-cell
    output goes to build_dir/views/lef."""
    build_dir, out_path = Path(build_dir), Path(out_path)
    work = build_dir / "views" / "lef"
    names = [c.name for c in catalogue.cells()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.jobs()) as pool:
        lefs = list(pool.map(lambda n: magic_cell_lef(n, build_dir / "mag", work), names))
    macros = [read_with(p, macro_text, n) for p, n in zip(lefs, names)]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(library_lef(macros, magic_version()))
    return out_path


def normalise(text: str) -> str:
    """What may differ between two writes of the same library: the '#' comment lines (they name
    the Magic version) and trailing blanks. Geometry, pins and properties must be identical."""
    lines = [ln.rstrip() for ln in text.splitlines() if not ln.lstrip().startswith("#")]
    return "\n".join(lines).strip() + "\n"


# --- reading --------------------------------------------------------------------------------

@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    antenna: dict = field(default_factory=dict)   # ANTENNAGATEAREA / ANTENNADIFFAREA -> um2
    layers: dict = field(default_factory=dict)    # LEF layer -> [Rect] in 5 nm units


@dataclass
class Macro:
    name: str
    props: dict = field(default_factory=dict)     # CLASS, SITE, SYMMETRY, FOREIGN, ORIGIN, SIZE
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)       # LEF layer -> [Rect]


def to_units(value: str) -> int:
    return int(round(float(value) / UNIT_UM))


def parse_rect(words: list[str]) -> Rect:
    if len(words) != 5:
        raise ValueError(f"RECT with {len(words) - 1} numbers, not 4")
    return Rect(*(to_units(w) for w in words[1:5]))


def parse_lef(text: str) -> dict[str, Macro]:
    """The macros of a cell LEF: the statements Magic writes, one per line. A line that cannot be
    read (a cut statement, a word where a number goes) raises ValueError naming its number."""
    macros: dict[str, Macro] = {}
    macro = pin = None
    layers: dict | None = None
    layer = ""
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        try:
            macro, pin, layers, layer = read_statement(words, macros, macro, pin, layers, layer)
        except (IndexError, KeyError, ValueError) as e:
            raise ValueError(f"line {number}: cannot read {raw.strip()[:80]!r} ({e})") from e
    return macros


def read_statement(words: list[str], macros: dict, macro, pin, layers, layer) -> tuple:
    """parse_lef's step over one statement: adds to `macros`, returns the (macro, pin, layers,
    layer) the next statement is inside."""
    key = words[0]
    if key == "MACRO":
        macro = macros[words[1]] = Macro(words[1])
    elif macro is None:
        pass
    elif key == "PIN":
        pin = macro.pins[words[1]] = Pin(words[1])
    elif key == "OBS":
        pin, layers = None, macro.obs
    elif key == "PORT" and pin:
        layers = pin.layers
    elif key == "LAYER" and layers is not None:
        layer = words[1]
        layers.setdefault(layer, [])
    elif key == "RECT" and layers is not None:
        layers[layer].append(parse_rect(words))
    elif key in ("DIRECTION", "USE", "SHAPE") and pin:
        setattr(pin, key.lower(), words[1])
    elif key.startswith("ANTENNA") and pin:
        pin.antenna[key] = float(words[1])
    elif key in ("CLASS", "SITE", "SYMMETRY", "FOREIGN", "ORIGIN", "SIZE") and not pin:
        macro.props[key] = " ".join(words[1:])
    elif key == "END" and len(words) == 1:
        layers = None   # END of PORT or OBS
    elif key == "END" and words[1] == macro.name:
        macro = pin = None
    return macro, pin, layers, layer


# --- geometry -------------------------------------------------------------------------------

def region(rects) -> tuple:
    """Canonical form of a union of rectangles: maximal horizontal bands, each with its merged
    x intervals. Two unions are the same area exactly when their regions are equal."""
    rects = list(rects)
    ys = sorted({y for r in rects for y in (r.y1, r.y2)})
    bands = []
    for y1, y2 in zip(ys, ys[1:]):
        spans = sorted((r.x1, r.x2) for r in rects if r.y1 <= y1 and r.y2 >= y2)
        merged: list[list[int]] = []
        for a, b in spans:
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        xs = tuple(tuple(m) for m in merged)
        if not xs:
            continue
        if bands and bands[-1][1] == y1 and bands[-1][2] == xs:
            bands[-1] = (bands[-1][0], y2, xs)
        else:
            bands.append((y1, y2, xs))
    return tuple(bands)


def layout_shapes(lay: Layout, lef_layer: str, nets) -> list[Rect]:
    """The layout's rectangles on one LEF layer whose net is in `nets`."""
    types = LEF_LAYERS[lef_layer]
    return [r for (t, r, n) in lay.shapes if t in types and n in nets]


def fmt_um(units: int) -> str:
    return f"{units * UNIT_UM:.3f}"


# --- checks ---------------------------------------------------------------------------------

def expected_pin(pin: str) -> tuple[str, str, str]:
    """(DIRECTION, USE, SHAPE) the library promises for a pin."""
    if pin in SUPPLY_USE:
        return "INOUT", SUPPLY_USE[pin], "ABUTMENT" if pin in RAILS else ""
    if pin in OUTPUTS:
        return "OUTPUT", "SIGNAL", ""
    return "INPUT", "CLOCK" if pin == "CLK" else "SIGNAL", ""


def check_header(m: Macro, lay: Layout) -> list[str]:
    p, out = m.props, []
    want = {"CLASS": "CORE", "SITE": SITE, "SYMMETRY": SYMMETRY, "FOREIGN": m.name, "ORIGIN": "0.000 0.000",
            "SIZE": f"{fmt_um(lay.width)} BY {fmt_um(lay.height)}"}
    for key, value in want.items():
        if p.get(key) != value:
            out.append(f"{m.name}: {key} {p.get(key)!r}, expected {value!r}")
    site_w, row_h = tech.template().site_w, tech.template().height
    if lay.width % site_w or lay.height != row_h:
        out.append(f"{m.name}: layout {lay.width}x{lay.height} is off the {site_w}x{row_h} site grid")
    return out


def check_pin_flags(name: str, pin: Pin) -> list[str]:
    out = []
    direction, use, shape = expected_pin(pin.name)
    got = (pin.direction, pin.use, pin.shape)
    if got != (direction, use, shape):
        out.append(f"{name} {pin.name}: DIRECTION/USE/SHAPE {got}, expected {(direction, use, shape)}")
    if direction == "INPUT" and not pin.antenna.get("ANTENNAGATEAREA", 0) > 0:
        out.append(f"{name} {pin.name}: no ANTENNAGATEAREA")
    if direction == "OUTPUT" and not pin.antenna.get("ANTENNADIFFAREA", 0) > 0:
        out.append(f"{name} {pin.name}: no ANTENNADIFFAREA")
    return out


def check_pin_shapes(name: str, pin: Pin, lay: Layout) -> list[str]:
    """The pin is its net's whole geometry on every LEF layer the net has, and holds the
    labelled li1 (or rail/well) shape entire."""
    out = []
    for lef_layer in LEF_LAYERS:
        want = region(layout_shapes(lay, lef_layer, {pin.name}))
        got = region(pin.layers.get(lef_layer, []))
        if got != want:
            out.append(f"{name} {pin.name}: {lef_layer} pin shapes differ from the layout's")
    for lb in lay.labels:
        if lb.port and lb.text == pin.name:
            lef_layer = next(k for k, types in LEF_LAYERS.items() if lb.layer in types)
            rects = pin.layers.get(lef_layer, [])
            if region(rects + [lb.rect]) != region(rects):
                out.append(f"{name} {pin.name}: the labelled {lb.layer} shape is not inside the pin")
    return out


def check_obs(m: Macro, lay: Layout, pins: list[str]) -> list[str]:
    """OBS is exactly the internal nets' li1 and met1."""
    internal = {n for (_, _, n) in lay.shapes if n is not None} - set(pins)
    out = []
    for lef_layer in ("li1", "met1"):
        if region(m.obs.get(lef_layer, [])) != region(layout_shapes(lay, lef_layer, internal)):
            out.append(f"{m.name}: OBS {lef_layer} differs from the layout's internal {lef_layer}")
    extra = set(m.obs) - {"li1", "met1"}
    if extra:
        out.append(f"{m.name}: OBS on {sorted(extra)}")
    return out


def check_macro(m: Macro, lay: Layout, pins: list[str]) -> list[str]:
    out = check_header(m, lay)
    if sorted(m.pins) != sorted(pins):
        out.append(f"{m.name}: pins {sorted(m.pins)}, expected {sorted(pins)}")
    for p in pins:
        if p in m.pins:
            out += check_pin_flags(m.name, m.pins[p]) + check_pin_shapes(m.name, m.pins[p], lay)
    return out + check_obs(m, lay, pins)


def check_lef(text: str, layouts: dict[str, Layout]) -> list[str]:
    """Every catalogue cell's macro against its layout; [] when the LEF is right."""
    macros = parse_lef(text)
    out = []
    for cell in catalogue.cells():
        if cell.name not in macros:
            out.append(f"{cell.name}: no MACRO")
        elif cell.name not in layouts:
            out.append(f"{cell.name}: no layout to compare with")
        else:
            out += check_macro(macros[cell.name], layouts[cell.name], cell.pins)
    out += [f"{n}: MACRO not in the catalogue" for n in sorted(set(macros) - {c.name for c in catalogue.cells()})]
    return out


def build_layout(name: str) -> Layout:
    """The layout a cell's .mag was written from: the placement the build recorded
    (entwine.flow.choose_layout)."""
    from .. import flow
    return flow.built_layout(catalogue.cell(name))


def build_layouts(names: list[str], jobs: int | None = None) -> dict[str, Layout]:
    """Layouts in parallel: the placer's search takes up to ~7 s for a drive-4 cell."""
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores.jobs(jobs)) as pool:
        return dict(zip(names, pool.map(build_layout, names)))


def openroad_messages(lef_files: list[Path], workdir: Path) -> tuple[int, list[str], str]:
    """Read the LEF files into OpenROAD in order; (rc, WARNING/ERROR lines, log)."""
    magic.require("openroad")
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "read_lef.tcl"
    tcl.write_text("".join(f"read_lef {Path(f).resolve()}\n" for f in lef_files))
    proc = subprocess.run(["openroad", "-exit", "-no_init", str(tcl.resolve())], cwd=workdir, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=300)
    log = proc.stdout + proc.stderr
    (workdir / "read_lef.log").write_text(log)
    bad = [ln for ln in log.splitlines() if re.search(r"warning|error", ln, re.I)]
    return proc.returncode, bad, log


def pin_access_script(lef_files: list[Path], cell: str, pins: list[str]) -> tuple[str, str]:
    """(verilog, tcl): one instance of `cell` in a small floorplan, every signal pin on a port,
    then OpenROAD's detailed-router pin access, which stops at the first pin it cannot reach
    from met1 (DRT-0073), as a placed-and-routed block would."""
    signals = [p for p in pins if p not in SUPPLY_USE]
    ports = ", ".join(f"p_{p}" for p in signals)
    verilog = (f"module top ({ports});\n  inout {ports};\n"
               f"  {cell} u0 ({', '.join(f'.{p}(p_{p})' for p in signals)});\nendmodule\n")
    tracks = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "make_tracks.tcl"
    tcl = "".join(f"read_lef {Path(f).resolve()}\n" for f in lef_files) + f"""read_verilog top.v
link_design top
initialize_floorplan -die_area {{0 0 80 20}} -core_area {{5 5 75 15}} -site {SITE}
source {tracks}
place_pins -hor_layers met3 -ver_layers met2
set inst [[ord::get_db_block] findInst u0]
$inst setOrigin 11040 10880
$inst setPlacementStatus PLACED
set_routing_layers -signal met1-met5
foreach p {{{" ".join(signals)}}} {{
    set it [$inst findITerm $p]
    if {{$it eq "NULL" || $it eq ""}} {{ puts "ENTWINE-PIN $p NULL" }} else {{ puts "ENTWINE-PIN $p [[$it getNet] getName]" }}
}}
pin_access
puts ENTWINE-PIN-ACCESS-DONE
"""
    return verilog, tcl


def pin_access_log_errors(log: str, rc: int, signals: list[str], where: str) -> list[str]:
    """What a pin_access run's log says is wrong ([] when every pin was there and reachable): OpenROAD's
    errors; each signal pin not on the instance, not on its port's net, or not reported once (a LEF
    macro without the pin links with only a warning, and pin access then never tries it); a non-zero
    exit; a run that stopped before its end."""
    errors = [ln for ln in log.splitlines() if "ERROR" in ln or ln.startswith("Error")]
    seen = dict(re.findall(r"^ENTWINE-PIN (\S+) (\S+)\s*$", log, re.M))
    reported = re.findall(r"^ENTWINE-PIN (\S+)", log, re.M)
    for p in signals:
        if reported.count(p) != 1:
            errors.append(f"pin {p}: reported {reported.count(p)} times by OpenROAD (want once)")
        elif seen.get(p) != f"p_{p}":
            errors.append(f"pin {p}: not on the placed instance's port (OpenROAD: {seen.get(p)})")
    errors += [f"pin {p}: not asked for" for p in set(reported) - set(signals)]
    if "ENTWINE-PIN-ACCESS-DONE" not in log:
        errors.append(f"openroad stopped early (rc {rc}, see {where})")
    elif rc:
        errors.append(f"openroad exited {rc} (see {where})")
    return errors


def pin_access_errors(lef_files: list[Path], cell: str, pins: list[str], workdir: Path) -> list[str]:
    """OpenROAD's pin-access errors for one placed instance of `cell` ([] when every pin is reachable)."""
    magic.require("openroad")
    workdir.mkdir(parents=True, exist_ok=True)
    verilog, tcl = pin_access_script(lef_files, cell, pins)
    (workdir / "top.v").write_text(verilog)
    (workdir / "pin_access.tcl").write_text(tcl)
    proc = subprocess.run(["openroad", "-exit", "-no_init", str((workdir / "pin_access.tcl").resolve())],
                          cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    log = proc.stdout + proc.stderr
    (workdir / "pin_access.log").write_text(log)
    return pin_access_log_errors(log, proc.returncode, [p for p in pins if p not in SUPPLY_USE],
                                 str(workdir / "pin_access.log"))
