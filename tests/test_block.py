"""The issue "A real block": a block that holds every library cell beside hd cells, placed and routed by OpenROAD
and signed off (Magic drc(full), the kit's KLayout deck, netgen LVS), and damaged copies of its
merged GDS (deliberate test bugs, tests/planted_block.py) that sign-off must reject. The fast tests
check the pieces (S1 data, the gate mapper, the generated netlist's logic) without place and route."""
from __future__ import annotations

import itertools
import re

import pytest

import planted_block
from entwine import catalogue, flow, tech
from entwine.block import des, design, mapper, pnr, run, signoff
from entwine.block.netlist import evaluate_gates, rail

# ------------------------------------------------------------------ fast: data, mapper, generator


def test_s1_rows_are_permutations_and_known_values():
    assert all(sorted(row) == list(range(16)) for row in des.S1)
    # FIPS 46-3: S1(000000) = 14, S1(111111) = 13 (row 3, column 15), S1(011011) = 5 (row 1, column 13)
    assert des.s1(0b000000) == 14 and des.s1(0b111111) == 13 and des.s1(0b011011) == 5


# Yosys simcells semantics, written independently of mapper.GATE_MAP
YOSYS = {
    "$_AND_": lambda a, b: a & b, "$_NAND_": lambda a, b: 1 - (a & b), "$_ANDNOT_": lambda a, b: a & (1 - b),
    "$_OR_": lambda a, b: a | b, "$_NOR_": lambda a, b: 1 - (a | b), "$_ORNOT_": lambda a, b: a | (1 - b),
    "$_XOR_": lambda a, b: a ^ b, "$_XNOR_": lambda a, b: 1 - (a ^ b),
    "$_MUX_": lambda a, b, s: b if s else a, "$_NMUX_": lambda a, b, s: 1 - (b if s else a),
    "$_AOI3_": lambda a, b, c: 1 - ((a & b) | c), "$_OAI3_": lambda a, b, c: 1 - ((a | b) & c),
    "$_NOT_": lambda a: 1 - a, "$_BUF_": lambda a: a,
}
PINS = {1: ["A"], 2: ["A", "B"], 3: ["A", "B", "C"]}


@pytest.mark.parametrize("kind", sorted(YOSYS))
def test_every_generic_gate_maps_to_its_function(kind):
    """One Yosys gate through map_module, evaluated as SABL for every input: same truth table."""
    fn = YOSYS[kind]
    n = fn.__code__.co_argcount
    pins = ["A", "B", "S"] if "MUX" in kind else PINS[n]
    module = {"ports": {"i": {"direction": "input", "bits": list(range(2, 2 + n))},
                        "o": {"direction": "output", "bits": [9]}},
              "cells": {"g": {"type": kind, "connections": {**{p: [2 + k] for k, p in enumerate(pins)}, "Y": [9]}}}}
    ins = [rail(f"i{k}") for k in range(n)]
    gates, outs = mapper.map_module(module, {"i": ins}, "t_")
    assert len(gates) == (0 if kind in mapper.ALIASES else 1)
    for bits in itertools.product((0, 1), repeat=n):
        values = {}
        for r, b in zip(ins, bits):
            values[r.t], values[r.f] = b, 1 - b
        evaluate_gates(gates, values)
        y = outs["o"][0]
        assert values[y.t] == fn(*bits) and values[y.f] == 1 - fn(*bits), (kind, bits)


def test_s1_maps_onto_sabl_gates(tmp_path):
    """Yosys/ABC + mapper: the SABL gates compute S1 for all 64 inputs, with no inverter cells."""
    x = [rail(f"x{i}") for i in range(6)]
    gates, outs = mapper.map_verilog(des.s1_verilog(), "des_s1", {"x": x}, "s1_", tmp_path)
    assert gates and {g.function for g in gates} <= {"and2", "or2", "xor2", "mux2", "ao21", "oa21"}
    for v in range(64):
        values = {}
        for i, r in enumerate(x):
            values[r.t], values[r.f] = des.bit(v, i), 1 - des.bit(v, i)
        evaluate_gates(gates, values)
        assert sum(values[outs["y"][i].t] << i for i in range(4)) == des.s1(v), v


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return design.build(tmp_path_factory.mktemp("map"))


def test_generated_block_holds_every_cell(block):
    ours, hd = design.cell_counts(block.netlist)
    assert [c.name for c in catalogue.cells() if c.name not in ours] == []
    assert hd[design.REGISTER] >= 4 + 6 + 4   # L, R in; C out


def test_sabl_region_computes_the_des_fragment(block):
    """Every (L, R): the exit cells feeding the C registers hold S1(R ^ K) ^ L; the chains resolve."""
    for l, r in itertools.product(range(16), range(64)):
        src = {f"l{i}_q": des.bit(l, i) for i in range(4)}
        src.update({f"r{i}_q": des.bit(r, i) for i in range(6)})
        src.update({f"x{i}_q": (l + i) & 1 for i in range(design.CHAIN_SIDE_INPUTS)})
        out = design.sabl_outputs(block, src)
        assert sum(out[d] << i for i, d in enumerate(block.c_regs)) == des.fragment(l, r), (l, r)


def test_sabl_clock_pins_come_from_our_clock_buffers(block):
    drivers = {i.pins["X"]: i.cell for i in block.netlist.insts if "__clkbuf_" in i.cell and i.cell.startswith("entwine")}
    for inst in block.netlist.insts:
        if inst.cell.startswith(catalogue.LIBRARY) and catalogue.cell(inst.cell).clocked:
            assert inst.pins["CLK"] in drivers, inst.name
    assert set(drivers.values()) == {c.name for c in catalogue.cells() if c.kind == "clkbuf"}


def test_tap_distance_fits_the_widest_cell_and_latchup():
    d = pnr.tap_distance(28.06, 0.46, 0.46)
    assert 2 * d - 0.46 >= 28.06 and d / 2 + 2.72 <= pnr.LATCHUP_UM
    with pytest.raises(ValueError):
        pnr.tap_distance(60.0, 0.46, 0.46)


def test_lvs_judge_needs_a_unique_final_match():
    assert run.signoff.judge_lvs("Final result: Circuits match uniquely.\n", "").matched
    assert not run.signoff.judge_lvs("Final result: Netlists do not match.\n", "").matched
    assert not run.signoff.judge_lvs("Final result: Circuits match uniquely.\nProperty errors were found.\n", "").matched


# ------------------------------------------------------------------ real: place, route, sign off


REPORT = flow.BUILD / "block" / "block.md"    # not reports/block.md: a test run leaves the clone clean


@pytest.fixture(scope="module")
def figures(library):
    """The whole block flow once, on the cells the session's library build wrote into build/; its
    report goes under build/ (times are printed and logged to build/logs/block.log, never asserted)."""
    return run.run_block(flow.ROOT, report_path=REPORT)


def test_routed_block_uses_every_cell(figures):
    routed = (flow.ROOT / "build" / "block" / f"{design.TOP}.routed.v").read_text()
    cells = run.instance_cells(routed)
    assert run.missing_cells(cells) == []
    assert figures["ours_distinct"] == len(catalogue.cells())
    assert cells["sky130_fd_sc_hd__dfxtp_1"] >= 14 and figures["hd"]["taps"] > 0 and figures["hd"]["fill"] > 0


def test_routing_has_no_drc_violations(figures):
    assert figures["routing_drc"] == 0 and figures["routing_drc_report"] == 0


def test_signoff_passes(figures):
    assert figures["magic_drc"] == 0, figures["magic_drc_rules"]
    assert figures["klayout_items"] == 0, figures["klayout_rules"]
    assert figures["lvs"] == "match"


def test_timing_is_reported_with_parasitics(figures):
    assert figures["worst_setup_ns"] is not None and figures["worst_hold_ns"] is not None
    # the issue "OpenSTA must fail what fails": every rail of every SABL gate is checked against its own CLK
    # fall, and the block's
    # 20 ns clock leaves each gate's evaluation window met
    gates = [c for c in catalogue.cells() if c.kind == "sabl"]
    assert figures["window_pins"] >= sum(len(c.data_pins) for c in gates)
    assert figures["worst_window_ns"] is not None and figures["worst_window_ns"] > 0
    # a few drivers carry no wire (tie outputs, a CTS dummy load, the supplies); none has only part
    # of its net's parasitics (0 in `python -m entwine.block` at f642095)
    assert figures["unannotated_drivers"] < 20
    assert figures["partly_annotated_drivers"] == 0


WORK = flow.BUILD / "block"    # run_block's work folder


def damaged_signoff(plant, name: str) -> tuple[str, signoff.Signoff]:
    """Sign-off of a copy of the built block's merged GDS damaged by `plant` (a deliberate test bug
    of tests/planted_block.py), against what run_block signed the block off with: its powered routed
    netlist, hd's SPICE and our cells' schematics as snapshot_views copied them. (where, result)."""
    gds = WORK / "merged" / f"{design.TOP}.gds"
    powered = WORK / f"{design.TOP}.pwr.v"
    spice_libs = [tech.hd("spice", "sky130_fd_sc_hd.spice"),
                  WORK / "views" / f"{catalogue.LIBRARY}.schematic.spice"]
    for p in (gds, powered, *spice_libs):
        assert p.is_file(), p
    d = WORK / "damaged" / name
    d.mkdir(parents=True, exist_ok=True)
    where = plant(gds, d / gds.name)
    return where, signoff.sign_off(d / gds.name, powered, spice_libs, design.TOP, d / "signoff")


def test_damaged_copies_fail_signoff(figures):
    """A routed met2 wire cut: LVS no longer matches. One of our cells moved half its width onto its
    neighbour: Magic DRC and the KLayout deck both find errors. Either copy fails sign-off."""
    where, cut = damaged_signoff(planted_block.cut_wire, "wire_cut")
    assert not cut.clean and cut.lvs.summary != "match", (where, cut.lvs.summary)
    where, moved = damaged_signoff(planted_block.move_cell, "cell_moved")
    assert not moved.clean and moved.magic_drc.count > 0 and sum(moved.klayout.values()) > 0, (
        where, moved.magic_drc.count, dict(moved.klayout))


def test_report_written(figures):
    assert figures["report"] == str(REPORT)
    text = REPORT.read_text()
    assert re.search(r"\| sign-off \| pass \|", text)
    assert f"| our instances (distinct cells / library) | {figures['ours_instances']} " in text
    assert "## Time" not in text and " s |" not in text
