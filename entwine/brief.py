"""The brief as data (the issue "The not-met list tells the whole truth"): every part the customer asked
for ("The customer's requirements") and every standing requirement of the developers' guide that an open
issue tracks, each with the evidence that shows it built. The not-met list (entwine/targets.py) holds a
row for every part whose evidence is missing, so no release ships without it.

Evidence is read, not run:
- tests: "tests/<file>.py::<test function>" that must be defined in the repository. CI runs every test
  and fails when one fails, so a named test that exists is a proof that runs on every landing;
- cells: catalogue name patterns (fnmatch) that must each match a catalogue cell, every matched cell
  passing every check in reports/cells.md (which tests/test_brief.py holds equal to this run's build)
  and, where `spread` is set, holding a row in reports/spread.md.
A part is built when all of its evidence is there; a part listed with no evidence is a defect that
tests/test_brief.py catches."""
from __future__ import annotations

import ast
import fnmatch
from dataclasses import dataclass
from pathlib import Path

from . import catalogue, flow
from .checks import spread
from .views.datasheet import tables_with

ROOT = flow.ROOT


@dataclass(frozen=True)
class Part:
    name: str                   # what is asked for, in short
    asked: str                  # where: the section of "The customer's requirements", or the guide and the
                                #   issue that tracks it (by title)
    tests: tuple[str, ...] = ()
    cells: tuple[str, ...] = ()
    spread: bool = False        # every matched cell also holds a row in reports/spread.md


SPEC = "The customer's requirements"      # the customer's document, by its title; its sections, as it words them:
BUILD = f'{SPEC}, "What I need, in build order"'
NEXT = f'{SPEC}, "The next release"'
PHASE2 = f'{SPEC}, "Phase 2"'
PROOF = f'{SPEC}, "Proof that is special to this project"'
CI_SECTION = '"CI must run this check on every landing"'
CI = f"{SPEC}, {CI_SECTION}"
PLANTED = f'{PROOF}: "Planted faults"'


def guide(*issues: str) -> str:
    """Where a standing requirement of the developers' guide is asked: the issues that track it, by title."""
    quoted = [f'"{i}"' for i in issues]
    return f"guide (the issue {quoted[0]})" if len(quoted) == 1 else \
        f"guide (the issues {', '.join(quoted[:-1])} and {quoted[-1]})"

CELLS_CHECK = "tests/test_cells.py::test_cell_passes_every_check"   # parametrised over the catalogue
SPREAD_CHECK = "tests/test_spread.py::test_spread_below_bound_and_hd_peer"

# the 11 SABL functions of step 4 of "What I need, in build order" (The customer's requirements), each at the
# drives of step 3
FUNCTIONS = ("buf", "and2", "and3", "or2", "or3", "xor2", "xor3", "mux2", "ao21", "oa21", "maj3")
DRIVES = (1, 2, 4)


def function_part(fn: str) -> Part:
    return Part(f"SABL {fn} at X1, X2 and X4 (complement on Q_b)", f"{BUILD}, steps 3 and 4",
                (CELLS_CHECK, SPREAD_CHECK),
                tuple(f"{catalogue.LIBRARY}__{fn}_{d}" for d in DRIVES), spread=True)


PARTS = (
    # --- The customer's requirements, "What I need, in build order"
    Part("geometry writer and Magic batch driver (DRC, extraction, ext2spice)", f"{BUILD}, step 1",
         (CELLS_CHECK, "tests/test_cli_errors.py::test_magic_script_error_is_caught")),
    Part("schematic built from the Boolean expression, independent of the layout", f"{BUILD}, step 1",
         ("tests/test_schematic.py::test_spice_text", "tests/test_expr.py::test_truth_table_first_input_most_significant",
          "tests/test_cells.py::test_lvs_catches_removed_contact")),
    Part("fully connected DPDN, no internal node floating for any input (networkx proof)", f"{BUILD}, step 2",
         ("tests/test_dpdn.py::test_fully_connected_is_proven", "tests/test_dpdn.py::test_plain_network_is_caught")),
    Part("sense-amplifier core, clocked foot and static output inverters under domino rules", f"{BUILD}, step 3",
         ("tests/test_schematic.py::test_pfets_are_precharge_cross_and_output",
          "tests/test_liberty.py::test_output_function_holds_in_every_domino_state")),
    *(function_part(fn) for fn in FUNCTIONS),
    Part("single-to-dual-rail entry cell", f"{BUILD}, step 4",
         (CELLS_CHECK, "tests/test_schematic.py::test_entry_is_a_sabl_buffer_with_its_own_complement_rail"),
         (f"{catalogue.LIBRARY}__entry_*",)),
    Part("dual-to-single-rail exit cell", f"{BUILD}, step 4",
         (CELLS_CHECK, "tests/test_schematic.py::test_exit_is_a_buffered_nor_latch"), (f"{catalogue.LIBRARY}__exit_*",)),
    Part("precharge clock buffer (no logic: matched rise and fall as its transient test)",
         f"{BUILD}, step 4, and {CI_SECTION}",
         (CELLS_CHECK, "tests/test_schematic.py::test_clkbuf_stages"), (f"{catalogue.LIBRARY}__clkbuf_*",)),
    Part("CDL view", f"{BUILD}, step 5",
         ("tests/test_views_lef.py::test_cdl_has_every_cell_pins_and_devices",
          "tests/test_views_lef.py::test_committed_netlists_equal_regenerated")),
    Part("LEF view", f"{BUILD}, step 5",
         ("tests/test_views_lef.py::test_openroad_reads_tech_and_library_lef_without_warnings",
          "tests/test_views_pin_access.py::test_every_pin_reachable")),
    Part("Verilog with specify blocks (precharge on CLK low, evaluation on CLK high)", f"{BUILD}, step 5",
         ("tests/test_verilog.py::test_specify_delays_are_the_measured_ones",
          "tests/test_verilog.py::test_icarus_matches_expression_and_sabl_rules")),
    Part("Liberty from our ngspice runs: CLK-to-Q arcs and setup of the data rails", f"{BUILD}, step 5",
         ("tests/test_liberty.py::test_characterization_without_problems", "tests/test_liberty.py::test_chain_uses_our_tables")),
    Part("one-page datasheet per cell", f"{BUILD}, step 5",
         ("tests/test_datasheet.py::test_committed_page_equals_regenerated",
          "tests/test_datasheet.py::test_main_writes_every_page_and_the_index")),
    Part("margin test: minimum evaluate pulse width", f"{BUILD}, step 6",
         ("tests/test_margins.py::test_planted_short_evaluation_phase_fails",
          "tests/test_margins.py::test_representative_cell_meets_every_limit")),
    Part("margin test: input noise during evaluation", f"{BUILD}, step 6",
         ("tests/test_margins.py::test_planted_glitch_above_the_margin_flips",)),
    Part("margin test: longest clock-low time before leakage upsets the slow corner", f"{BUILD}, step 6",
         ("tests/test_margins.py::test_planted_pulsed_precharge_fails_the_precharge_hold",)),
    # --- The customer's requirements, "The next release" and "Phase 2" (none built yet: each is a row)
    Part("SABL register", NEXT, (CELLS_CHECK, SPREAD_CHECK), (f"{catalogue.LIBRARY}__dff_*",),
         spread=True),
    Part("shielded or paired routing of the differential nets (the block's pair-balance check)",
         NEXT, ("tests/test_block.py::test_differential_pairs_routed_paired_and_balanced",)),
    Part("fluctuating-power (FPL) flip-flop", PHASE2, (CELLS_CHECK,), (f"{catalogue.LIBRARY}__fpldff_*",)),
    Part("cascade-voltage (CVL) header: n parallel nfets under random control", PHASE2,
         ("tests/test_fpl.py::test_cvl_header_drop_steps_with_the_random_count",), (f"{catalogue.LIBRARY}__cvlhdr_*",)),
    Part("CVL n-input OR gate and pfet bypass (no drop with every control low)", PHASE2,
         ("tests/test_fpl.py::test_or_gate_and_pfet_bypass_leave_no_drop",)),
    Part("compensatory unit (draws on invariant data transitions only)", PHASE2,
         ("tests/test_fpl.py::test_compensatory_unit_draws_on_invariant_transitions_only",),
         (f"{catalogue.LIBRARY}__fplcu_*",)),
    Part("lowered supply entering on met2 or above, never on the shared rails", PHASE2,
         ("tests/test_fpl.py::test_lowered_supply_on_met2_or_above_and_off_the_rails",)),
    Part("reduced-swing cells reach their stated swing", CI,
         ("tests/test_fpl.py::test_reduced_swing_cells_reach_their_stated_swing",)),
    # --- The customer's requirements, "Proof that is special to this project"
    Part("charge-spread check on the extracted cells and their hd peers", f'{PROOF}: "Charge-spread check"',
         (SPREAD_CHECK, "tests/test_spread.py::test_hd_peers_evaluate_right")),
    Part("output balance of the extracted Q and Q_b", f'{PROOF}: "Output balance"', (CELLS_CHECK,)),
    Part("planted fault: DPDN link removed fails the spread check", PLANTED,
         ("tests/test_spread.py::test_plain_dpdn_fails_the_spread_check",)),
    # the same fault on xor2_1, a case of that test until xor2_1 precharged every DPDN node (the issue "Cells
    # right whenever their inputs arrive"): then its plain network measured 2.54 % (setup) and 2.41 % (eval)
    # against bounds of 3.08 % and 2.45 %, NSD 0.68 %, sigma_max/I_max 2.7-2.9 % against the cell's 3.4 %: no
    # figure of the spread check tells it from the cell (51c7508). A listed miss until a check does.
    Part("planted fault: DPDN link removed fails the spread check on xor2_1 (every DPDN node precharged)",
         PLANTED, ("tests/test_spread.py::test_plain_dpdn_fails_the_spread_check_on_xor2_1",)),
    Part("planted fault: metal on one output fails the balance check", PLANTED,
         ("tests/test_cells.py::test_balance_catches_metal_on_one_output",)),
    Part("planted fault: A and A_b swapped on mux2 fails the logic check", PLANTED,
         ("tests/test_cells.py::test_logic_catches_a_and_a_b_swapped_on_mux2",)),
    Part("DPA reproduction of the DES fragment, hd against SABL (make dpa)", f'{PROOF}: "DPA reproduction"',
         ("tests/test_dpa.py::test_smoke_run_simulates_the_fragment_in_both_versions",
          "tests/test_dpa.py::test_attack_ranks_the_key_first_on_a_synthetic_leak")),
    # --- The customer's requirements, "CI must run this check on every landing"
    Part("Magic DRC (full) and the KLayout deck 0 between taps and in an abutment array", CI, (CELLS_CHECK,)),
    Part("netgen LVS against a schematic not derived from the layout", CI, (CELLS_CHECK,)),
    Part("extracted netlist in ngspice matches the Verilog model at tt and ss", CI,
         ("tests/test_verilog.py::test_icarus_matches_ngspice",)),
    Part("OpenSTA reads the Liberty", CI, ("tests/test_liberty.py::test_opensta_reads_clean",)),
    Part("OpenROAD places and routes a block of every cell; merged GDS passes DRC and LVS", CI,
         ("tests/test_block.py::test_routed_block_uses_every_cell", "tests/test_block.py::test_signoff_passes")),
    Part("committed LEF and Liberty equal the regenerated ones", CI,
         ("tests/test_views_lef.py::test_committed_lef_equals_regenerated",
          "tests/test_liberty.py::test_committed_equals_regenerated")),
    Part("one arc per cell re-simulated within 10 % of its table", CI,
         ("tests/test_liberty.py::test_resimulated_arc_within_10_percent",)),
    Part("KLayout XOR finds no cell equal to a kit cell", CI,
         ("tests/test_kit_xor.py::test_no_built_cell_equals_a_kit_cell", "tests/test_kit_xor.py::test_renamed_kit_cell_is_caught")),
    Part("damaged copy: a spacing cut below the rule", CI,
         ("tests/test_cells.py::test_magic_drc_catches_spacing_cut", "tests/test_cells.py::test_klayout_deck_catches_spacing_cut")),
    Part("damaged copy: the only contact of a node removed", CI, ("tests/test_cells.py::test_lvs_catches_removed_contact",)),
    Part("damaged copy for LVS: one device's W and L just past netgen's tolerance on each side, two ports "
         "swapped in the .subckt line, on every cell", guide("Sign-off that cannot be fooled"),
         ("tests/test_lvs.py::test_lvs_fails_a_device_just_past_tolerance_and_passes_just_inside",
          "tests/test_lvs.py::test_lvs_fails_two_ports_swapped_in_the_subckt_line")),
    Part("no function, flag, parameter or variable of entwine/ plants a fault: planted faults are tests' edits "
         "of copies", guide("Sign-off that cannot be fooled"),
         ("tests/test_no_planting.py::test_no_product_code_plants_a_fault",
          "tests/test_block.py::test_damaged_copies_fail_signoff")),
    Part("every pass/fail gate fails on a missing or garbled input, naming what is missing",
         guide("Sign-off that cannot be fooled"),
         ("tests/test_fail_closed.py::test_measure_reader_fails_closed", "tests/test_fail_closed.py::test_magic_drc_reader_fails_closed",
          "tests/test_fail_closed.py::test_klayout_report_fails_closed", "tests/test_fail_closed.py::test_logic_fails_closed",
          "tests/test_fail_closed.py::test_balance_fails_closed", "tests/test_fail_closed.py::test_spread_wave_fails_closed",
          "tests/test_fail_closed.py::test_margins_verdict_of_a_cell_with_no_measurement_fails",
          "tests/test_fail_closed.py::test_late_arrival_verdict_needs_every_input_and_arrival",
          "tests/test_fail_closed.py::test_resim_garbled_table_fails", "tests/test_fail_closed.py::test_window_check_fails_closed",
          "tests/test_fail_closed.py::test_sta_reader_fails_closed", "tests/test_fail_closed.py::test_committed_liberty_fails_closed",
          "tests/test_fail_closed.py::test_kit_xor_fails_closed", "tests/test_fail_closed.py::test_pin_access_log_fails_closed",
          "tests/test_lvs.py::test_lvs_fails_on_a_missing_or_garbled_netlist",
          "tests/test_lvs.py::test_the_judge_needs_the_final_result_line")),
    Part("damaged copy: two inputs of an asymmetric cell swapped, an inner node cut", CI,
         ("tests/test_cells.py::test_logic_catches_two_inputs_swapped_on_mux2",
          "tests/test_cells.py::test_lvs_catches_an_inner_node_cut")),
    Part("damaged copy: a LEF pin moved off its shape", CI,
         ("tests/test_views_lef.py::test_pin_moved_off_its_shape_is_caught",)),
    Part("damaged copy: a Liberty delay halved", CI, ("tests/test_liberty.py::test_halved_delay_table_is_caught",)),
    Part("damaged copy of the block: a wire cut and a moved cell fail sign-off", CI,
         ("tests/test_block.py::test_damaged_copies_fail_signoff",)),
    Part("every Magic run of the build ends with status 0, a crash named with its signal, log, core and "
         "backtrace; the LEF step never enters Magic 8.3.629's unset-rectangle branch (README, 'Tools as installed')",
         guide("CI that passes on every run"),
         ("tests/test_magic_runs.py::test_a_crashed_run_is_named",
          "tests/test_magic_runs.py::test_the_build_lef_never_takes_the_hide_branch",
          "tests/test_magic_runs.py::test_the_bench_counts_a_run_that_died")),
    Part("readers of a tool's output, a kit file or a committed Liberty/LEF name the file and the line or "
         "section they could not read", guide("CI that passes on every run"),
         ("tests/test_readers.py::test_opensta_read_without_the_library_line_names_the_file",
          "tests/test_readers.py::test_peer_rows_name_the_file_and_the_group",
          "tests/test_readers.py::test_datasheet_names_the_liberty_file_and_section",
          "tests/test_readers.py::test_kit_lef_readers_name_the_file",
          "tests/test_readers.py::test_a_cut_extracted_netlist_names_its_file",
          "tests/test_readers.py::test_chain_case_readers_name_the_verilog",
          "tests/test_readers.py::test_layout_area_names_the_lef")),
    # --- the developers' guide, tracked by open issues (none built yet: each is a row)
    Part("every cell right for any input arrival order and time in the evaluation window, every corner",
         guide("Cells that evaluate right whenever their inputs arrive", "Cells right whenever their inputs arrive"),
         ("tests/test_arrival.py::test_every_cell_right_for_any_arrival_order_and_time",)),
    Part("a clock-period sweep of a chain through maj3, xor3 and an ao21/oa21: OpenSTA (every check, max-slew "
         "included) never signs off a period ngspice fails", guide("Cells right whenever their inputs arrive"),
         ("tests/test_timing.py::test_three_input_chain_never_signed_off_where_ngspice_fails",)),
    Part("OpenSTA fails what fails: the evaluation window in the Liberty, a clock-period sweep against ngspice",
         guide("OpenSTA must fail what fails"),
         ("tests/test_timing.py::test_opensta_flags_every_failing_period",
          "tests/test_timing.py::test_planted_liberty_signs_off_a_failing_period",
          "tests/test_window.py::test_every_sabl_rail_has_setup_falling_to_its_clk")),
    Part("timing views without the known lies (entry hold, precharge width, CLK slew, pin capacitance)",
         guide("The other timing lies"),
         ("tests/test_liberty.py::test_entry_hold_precharge_width_slew_and_pin_capacitance",)),
    Part("every gate has planted cases just past its limit on each side and kind; one run folder per worker",
         guide("Every gate tested just past its limit"),
         ("tests/test_gates.py::test_every_gate_has_planted_cases_on_each_side",)),
    Part("every Liberty entry type checked by an independent simulation",
         guide("An independent check of every timing entry of the Liberty"),
         ("tests/test_independent.py::test_every_liberty_entry_type_against_its_own_bench",)),
    Part("every reported figure (README, datasheets) checked by an independent simulation",
         guide("An independent check of capacitance, energy, leakage, function and timing sense"),
         ("tests/test_independent.py::test_every_reported_figure_against_its_own_bench",)),
    Part("one sign-off spec (corners with RC corners, derates, clock, limits) held by a test",
         guide("One sign-off spec"),
         ("tests/test_signoff_spec.py::test_flow_uses_the_signoff_spec",)),
    Part("an OpenROAD-flow-scripts design that keeps our clock and signs off with no hand edits",
         guide("The library used the way users use it"),
         ("tests/test_orfs.py::test_orfs_design_signs_off",)),
    Part("dense cells: and2_1 drawn by the contacted-pitch placer and the li1/met1 router "
         "(entwine/layout/dense_*.py), every check of the library passed, its views regenerated",
         guide("Dense cells with room to route"),
         ("tests/test_dense.py::test_proof_cells_come_from_the_dense_generator_and_pass_every_check",)),
    Part("dense cells: xor2_1 and mux2_1 drawn by the contacted-pitch placer and the li1/met1 router, every check "
         "of the library passed (none of their dense layouts measured passes all: reports/dense.md)",
         guide("Dense cells with room to route"),
         ("tests/test_dense.py::test_dense_xor2_1_and_mux2_1_pass_every_check",)),
    Part("room in the cell: and2_1 drawn by the solver generator (entwine/layout/sat_*.py) in 24 sites or fewer, "
         "met1 between the rails at most 14.1 % of its area, no met2, li1 pins, Q/Q_b and SQ/SQB within 1.05 by "
         "construction, every check of the library passed, its views regenerated and the test block routed with it "
         "(reports/solver.md: no placement of and2_1 the solver tried routes)",
         guide("Room in the cell"),
         ("tests/test_solver.py::test_and2_1_comes_from_the_solver_generator_and_passes_every_check",)),
    Part("room in the cell: routing proofs of xor2_1 and mux2_1 by the solver generator at each width tried",
         guide("Room in the cell"),
         ("tests/test_solver.py::test_xor2_1_and_mux2_1_route_in_the_solver_generator",)),
    Part("the doubled maj3_1 (every DPDN node precharged, every DPDN switch and foot finger doubled) drawn by the "
         "dense generator: both DRCs clean alone and in an array, LVS-matched, balanced; its ss logic and late "
         "arrival measured", guide("Dense cells with room to route"),
         ("tests/test_dense.py::test_doubled_maj3_builds_clean_lvs_matched_and_balanced",)),
)


# --- evidence ---------------------------------------------------------------------------------------

def defined_tests(path: Path) -> set[str]:
    """The test functions a test file defines at module level (none when it does not parse)."""
    try:
        tree = ast.parse(path.read_text())
    except (OSError, SyntaxError, ValueError):
        return set()
    return {n.name for n in tree.body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))
            and n.name.startswith("test")}


def missing_tests(tests, root: Path = ROOT) -> list[str]:
    """The named tests ("tests/x.py::test_y") that the repository does not define."""
    out, seen = [], {}
    for node in tests:
        file, _, func = node.partition("::")
        if file not in seen:
            seen[file] = defined_tests(root / file)
        if not func or func not in seen[file]:
            out.append(node)
    return out


def rows_by_cell(text: str | None, report: str, columns: tuple[str, ...]) -> tuple[dict[str, dict], str | None]:
    """{cell: row} of every table of a report holding all `columns`, keyed by its first; or ({}, why)
    when the report is missing or no table holds those columns."""
    if text is None:
        return {}, f"{report} missing"
    tables = tables_with(text, columns)
    if not tables:
        return {}, f"no table with the columns {', '.join(repr(c) for c in columns)} in {report}"
    return {r[columns[0]]: r for t in tables for r in t}, None


def missing_cells(part: Part, names: list[str], cells: tuple[dict, str | None],
                  spreads: tuple[dict, str | None]) -> list[str]:
    """What the cell evidence lacks: a pattern with no catalogue cell, a cell not passing every check in
    reports/cells.md, a cell without a row in reports/spread.md (`cells` and `spreads` are those
    reports' rows_by_cell)."""
    if not part.cells:
        return []
    out, matched = [], []
    for pattern in part.cells:
        hits = fnmatch.filter(names, pattern)
        if not hits:
            out.append(f"no {pattern} in the catalogue")
        matched += hits
    if not matched:
        return out
    passed, why = cells
    for name in matched:
        if why:
            out.append(f"{name}: {why}")
        elif name not in passed:
            out.append(f"{name}: no row in reports/cells.md")
        elif fails := flow.row_fails(passed[name]):
            out.append(f"{name} fails {', '.join(fails)} in reports/cells.md")
    if part.spread:
        spread_rows, why = spreads
        out += [f"{name}: {why or 'no row in reports/spread.md'}" for name in matched if why or name not in spread_rows]
    return out


def read(path: Path) -> str | None:
    return path.read_text() if path.exists() else None


def missing_evidence(parts=PARTS, root: Path = ROOT, names: list[str] | None = None,
                     reports: Path | None = None) -> dict[str, list[str]]:
    """Part name -> what its evidence lacks, for every part not built."""
    names = names if names is not None else [c.name for c in catalogue.cells()]
    reports = reports or root / "reports"
    # each report read and parsed once for every part
    cells = rows_by_cell(read(reports / "cells.md"), "reports/cells.md", flow.COLUMNS)
    spreads = rows_by_cell(read(reports / "spread.md"), "reports/spread.md", spread.COLUMNS)
    out = {}
    for p in parts:
        lacking = [f"no test {t}" for t in missing_tests(p.tests, root)]
        lacking += missing_cells(p, names, cells, spreads)
        if not p.tests and not p.cells:
            lacking.append("no evidence named")
        if lacking:
            out[p.name] = lacking
    return out
