"""Place and route of the test block: one OpenROAD Tcl script, run as a subprocess in the block's
work folder (the toolchain record "ORFS / OpenROAD / Magic / netgen / OpenSTA recipes for sky130hd + custom
cells (probed)", section "3. Direct flow (yosys + one OpenROAD Tcl script), no ORFS Makefile"; the ORFS
Makefile adds ~30 s of overhead and
nothing the block needs).

Only the kit's own files are read (its tech LEF, cell LEF and Liberty); the routing tracks, layer
RC and power grid repeat ORFS's sky130hd platform values, written out here so the flow needs no
ORFS checkout.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, cores, tech
from ..magic import ToolError, require
from ..readerror import line_of, naming, read_with
from ..tech import SetupError

HD = "sky130_fd_sc_hd__"
TAP = HD + "tapvpwrvgnd_1"
# decaps first so the filler puts charge reservoirs wherever they fit, fill cells for the rest
FILLERS = [HD + c for c in ("decap_12", "decap_8", "decap_6", "decap_4", "decap_3",
                            "fill_8", "fill_4", "fill_2", "fill_1")]
OURS = f"{catalogue.LIBRARY}__*"
# never chosen by the resizer or CTS: the kit's unsafe cells, and ours (instantiated only by name)
# once they have a Liberty (without one OpenSTA knows no such cell to forbid)
KIT_DONT_USE = ["*lpflow*", HD + "probe_p_8", HD + "probec_p_8"]
LATCHUP_UM = 15.0          # LU.2/LU.3: every diffusion within 15 um of a tap


@dataclass(frozen=True)
class Views:
    tech_lef: Path
    hd_lef: Path
    hd_lib: Path
    our_lef: Path
    our_lib: Path | None      # Liberty of our cells, when characterised
    hd_gds: Path
    our_gds: tuple            # one GDS per cell
    hd_spice: Path
    our_spice: Path


# Signals and clocks route on met1-met3; met4 and met5 carry the power grid. With met1-met5 the
# detailed router left met3 jogs between a via3 and a via2 under met3.6's 0.24 um2 (two in the routed
# block at c6abe0c, flagged by Magic and the KLayout deck, none by the router's own DRC).
SIGNAL_LAYERS = "met1-met3"


@dataclass(frozen=True)
class Params:
    utilization: float = 35.0     # % of the core
    density: float = 0.55         # global placement target
    tap_distance: float = 0.0     # um, OpenROAD -distance (0: from the widest cell)
    threads: int = 2
    cts: bool = True
    route_iters: int = 64


def lef_sizes(lef_text: str) -> dict:
    """MACRO name -> (width, height) in um, each from the SIZE line between its MACRO and END lines.
    A macro without either line (a cut file), a SIZE that is not two numbers, or no macro at all
    raises ValueError naming the line."""
    sizes = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$", lef_text, re.M):
        name, where = m.group(1), line_of(lef_text, m.start())
        end = re.compile(rf"^END {re.escape(name)}\s*$", re.M).search(lef_text, m.end())
        if not end:
            raise ValueError(f"{where}: MACRO {name} has no END {name} line")
        size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", lef_text[m.end():end.start()], re.M)
        if not size:
            raise ValueError(f"{where}: MACRO {name} has no SIZE line")
        try:
            sizes[name] = (float(size.group(1)), float(size.group(2)))
        except ValueError:
            raise ValueError(f"{where}: MACRO {name}: SIZE {size.group(1)} BY {size.group(2)} is not two numbers") from None
    if not sizes:
        raise ValueError("no MACRO in it")
    return sizes


def macro_size(lef_text: str, name: str) -> tuple:
    """(width, height) of one macro of a LEF text; ValueError when it has none."""
    sizes = lef_sizes(lef_text)
    if name not in sizes:
        raise ValueError(f"no MACRO {name}")
    return sizes[name]


def tap_distance(widest_um: float, site_um: float, tap_um: float) -> float:
    """OpenROAD's tapcell puts a tap every 2*distance in a row, the next row offset by distance
    (checkerboard). The widest cell must fit between two taps of its row, and no point may be
    further than LU.2's 15 um from a tap: the worst point lies half-way between a tap of its own
    row and the offset tap of the next row, about distance/2 away, so the fit is what binds.
    Returns the smallest such distance on the site grid."""
    sites = math.ceil((widest_um + tap_um) / 2 / site_um - 1e-9)
    d = round(sites * site_um, 3)
    if d / 2 + 2.72 > LATCHUP_UM:
        raise ValueError(f"a tap distance of {d} um (cells up to {widest_um} um wide) breaks LU.2's {LATCHUP_UM} um")
    return d


def layer_rc_tcl() -> str:
    """ORFS sky130hd setRC.tcl values (correlated on its designs); cap pF/um, res kohm/um."""
    return """set_layer_rc -layer li1 -capacitance 1.499e-04 -resistance 7.176e-02
set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 8.929e-04
set_layer_rc -layer met2 -capacitance 1.36233E-04 -resistance 8.929e-04
set_layer_rc -layer met3 -capacitance 2.14962E-04 -resistance 1.567e-04
set_layer_rc -layer met4 -capacitance 1.48128E-04 -resistance 1.567e-04
set_layer_rc -layer met5 -capacitance 1.54087E-04 -resistance 1.781e-05
set_layer_rc -via mcon -resistance 9.249146E-3
set_layer_rc -via via -resistance 4.5E-3
set_layer_rc -via via2 -resistance 3.368786E-3
set_layer_rc -via via3 -resistance 0.376635E-3
set_layer_rc -via via4 -resistance 0.00580E-3
set_wire_rc -signal -layer met1
set_wire_rc -clock -layer met3"""


def tracks_tcl() -> str:
    """The hd routing tracks (ORFS sky130hd make_tracks.tcl)."""
    return """make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40"""


def power_tcl() -> str:
    """Every instance's VPWR/VPB on VDD and VGND/VNB on VSS (ours included: they carry the same
    pin names), met1 rails on the rows, met4/met5 straps (ORFS sky130hd pdn.tcl)."""
    return """add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen"""


def rcx_rules() -> Path:
    """OpenRCX's sky130hd extraction rules: the one platform file the kit does not ship."""
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "rcx_patterns.rules"
    if not path.exists():
        raise SetupError(f"OpenRCX rules {path} not found (set FLOW_HOME to the ORFS flow folder)")
    return path


def pnr_script(views: Views, netlist: Path, sdc: Path, top: str, params: Params, tap_um: float) -> str:
    libs = [views.hd_lib] + ([views.our_lib] if views.our_lib else [])
    dont_use = KIT_DONT_USE + ([OURS] if views.our_lib else [])
    cts = f"""
T cts {{
  clock_tree_synthesis -clk_nets clk -root_buf {HD}clkbuf_8 -buf_list {{{HD}clkbuf_4 {HD}clkbuf_8}}
  set_propagated_clock [all_clocks]
  detailed_placement
  check_placement
}}""" if params.cts else ""
    return f"""# Written by entwine.block.pnr; run in the block's work folder.
proc T {{name body}} {{
  set t0 [clock milliseconds]
  uplevel 1 $body
  puts [format "ENTWINE-STEP %s %.2f" $name [expr {{([clock milliseconds] - $t0) / 1000.0}}]]
}}
T read {{
  read_lef {views.tech_lef}
  read_lef {views.hd_lef}
  read_lef {views.our_lef}
{chr(10).join(f"  read_liberty {lib}" for lib in libs)}
  read_verilog {netlist}
  link_design {top}
  read_sdc {sdc}
{layer_rc_tcl()}
  set_dont_use {{{" ".join(dont_use)}}}
}}
T floorplan {{
  initialize_floorplan -utilization {params.utilization} -aspect_ratio 1 -core_space 2 -site unithd
{tracks_tcl()}
  tapcell -distance {tap_um} -tapcell_master {TAP}
{power_tcl()}
  # dont_touch only now: global_connect skips dont_touch instances (ODB-0383; the toolchain record
  # "ORFS / OpenROAD / Magic / netgen / OpenSTA recipes for sky130hd + custom cells (probed)", section
  # "Pitfalls", item 6)
  set ours [get_cells -quiet -filter "ref_name =~ {OURS}" *]
  set_dont_touch $ours
  # the nets our cells drive (dual rails, SABL clocks) keep no buffers: a static buffer in a
  # dual-rail pair would break the pair's symmetry
  foreach pin [get_pins -quiet -of_objects $ours -filter "direction == output"] {{
    set_dont_touch [get_nets -quiet -of_objects $pin]
  }}
  place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92
}}
T global_place {{ global_placement -density {params.density} -pad_left 0 -pad_right 0 }}
T repair_design {{ estimate_parasitics -placement ; repair_design }}
T detail_place {{ detailed_placement ; check_placement }}
{cts}
T global_route {{
  set_routing_layers -signal {SIGNAL_LAYERS} -clock {SIGNAL_LAYERS}
  global_route -guide_file route.guide -congestion_iterations 30
}}
T detail_route {{ detailed_route -output_drc drt.rpt -droute_end_iter {params.route_iters} -verbose 1 }}
T fill {{
  filler_placement {{{" ".join(FILLERS)}}}
  check_placement
  # cells added after pdngen (CTS and repair buffers, fillers) get their supplies too (pitfall 7)
  global_connect
}}
puts "ENTWINE-DRV [detailed_route_num_drvs]"
T report {{
  report_design_area
  set core [[ord::get_db_block] getCoreArea]
  puts "ENTWINE-CORE [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]"
  set die [[ord::get_db_block] getDieArea]
  puts "ENTWINE-DIE [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
}}
T extract {{
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file {rcx_rules()}
  write_spef {top}.spef
}}
T write {{
  write_db {top}.odb
  write_def {top}.def
  write_verilog {top}.routed.v
  write_verilog -include_pwr_gnd {top}.pwr.v
}}
puts ENTWINE-PNR-DONE
"""


def run_openroad(script: str, workdir: Path, name: str, threads: int, timeout: int = 1800) -> str:
    require("openroad")
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script)
    threads = min(threads, cores.jobs())    # never more threads than the cores this run may use
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(threads), tcl.name], cwd=workdir,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\[ERROR", log, re.M):
        raise ToolError(f"openroad {tcl} failed (rc {proc.returncode}): {first_error(log)}")
    return log


def first_error(log: str) -> str:
    for line in log.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            return line.strip()
    return log.strip().splitlines()[-1] if log.strip() else "no output"


@dataclass
class PnrResult:
    steps: dict           # step -> seconds
    drv: int              # detailed-routing violations left
    core_um: tuple        # (w, h)
    die_um: tuple
    design_area_um2: float
    utilization: float    # % of the core, after fill-free placement (report_design_area)
    wire_length_um: float
    tap_distance_um: float = 0.0


NUMBER = r"\d+(?:\.\d*)?"      # a figure the log prints; '1..2' or a word is no figure (the line is not read)


def parse_log(log: str) -> PnrResult:
    if "ENTWINE-PNR-DONE" not in log:
        raise ToolError(f"openroad stopped early: {first_error(log)}")
    steps = {m: float(s) for m, s in re.findall(rf"^ENTWINE-STEP (\S+) ({NUMBER})\s*$", log, re.M)}
    area = re.findall(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization", log)
    wl = re.findall(rf"Total wire length = ({NUMBER}) um", log)
    core = re.search(rf"^ENTWINE-CORE ({NUMBER}) ({NUMBER})\s*$", log, re.M)
    die = re.search(rf"^ENTWINE-DIE ({NUMBER}) ({NUMBER})\s*$", log, re.M)
    drv = re.search(r"^ENTWINE-DRV (\d+)", log, re.M)
    if not (area and wl and core and die and drv):
        raise ToolError("openroad log lacks area, wire length, core or DRV figures")
    return PnrResult(steps, int(drv.group(1)), (float(core.group(1)), float(core.group(2))),
                     (float(die.group(1)), float(die.group(2))), float(area[-1][0]), float(area[-1][1]),
                     float(wl[-1]))


def read_pnr_log(path: Path) -> PnrResult:
    """parse_log of the OpenROAD log file at `path` (run_openroad writes it); its ToolError names the file."""
    with naming(path, ToolError):
        return parse_log(path.read_text())


def place_and_route(views: Views, netlist: Path, sdc: Path, top: str, workdir: Path,
                    params: Params = Params()) -> PnrResult:
    sizes = read_with(views.our_lef, lef_sizes)
    site = tech.um(tech.template().site_w)
    tap_w = read_with(views.hd_lef, macro_size, TAP)[0]
    tap_um = params.tap_distance or tap_distance(max(w for w, _ in sizes.values()), site, tap_w)
    script = pnr_script(views, netlist.resolve(), sdc.resolve(), top, params, tap_um)
    run_openroad(script, workdir, "pnr", params.threads)
    result = read_pnr_log(workdir / "pnr.log")
    result.tap_distance_um = tap_um
    return result
