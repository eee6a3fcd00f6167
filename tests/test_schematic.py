import pytest

from entwine import catalogue, dpdn, schematic

CELLS = catalogue.cells()
IDS = [c.name for c in CELLS]
SABL = [c for c in CELLS if c.kind == "sabl"]
SABL_IDS = [c.name for c in SABL]


def test_catalogue_not_empty():
    assert CELLS
    assert all(c.name.startswith("entwine_sabl__") for c in CELLS)
    assert len(set(IDS)) == len(IDS)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_models(cell):
    circ = schematic.circuit(cell)
    assert {d.model for d in circ.devices} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    names = [d.name for d in circ.devices]
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("cell", SABL, ids=SABL_IDS)
def test_pfets_are_precharge_cross_and_output(cell):
    circ = schematic.circuit(cell)
    pfets = sorted(d.name for d in circ.devices if d.kind == "p")
    outs = [f"outp{k}_{side}" for k in range(cell.sizes.out_fingers) for side in ("q", "qb")]
    nodes = [f"pren{k}" for k in range(len([d for d in circ.devices if d.name.startswith("pren")]))]
    if nodes and cell.node_precharge == catalogue.EVERY_NODE:
        nodes += ["prew", "prem_q", "prem_qb"]
    if cell.node_precharge == catalogue.SENSE_SOURCES:
        nodes += ["prem_q", "prem_qb"]
    assert pfets == sorted(["pre_q", "pre_qb", "xp_q", "xp_qb", *outs, *nodes])
    for d in circ.devices:
        assert d.bulk == ("VPB" if d.kind == "p" else "VNB")


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_every_pin_is_used(cell):
    circ = schematic.circuit(cell)
    nets = circ.nets() | {d.bulk for d in circ.devices}
    assert set(cell.pins) <= nets, set(cell.pins) - nets


@pytest.mark.parametrize("cell", SABL, ids=SABL_IDS)
def test_device_count(cell):
    circ = schematic.circuit(cell)
    switches = dpdn.fully_connected(cell.function.expression, cell.inputs)
    n = len(switches)
    z = cell.sizes
    mode = cell.node_precharge
    internal = len(schematic.internal_nodes(switches)) if mode in (catalogue.EVERY_NODE, catalogue.INTERNAL_NODES) else 0
    every = internal and mode == catalogue.EVERY_NODE
    # internal nodes, and W, MQ, MQB (every node) or MQ, MQB alone (sense sources)
    precharge = internal + (3 if every else 0) + (2 if mode == catalogue.SENSE_SOURCES else 0)
    assert len(circ.devices) == n + 1 + 2 * (3 + z.foot_fingers + 2 * z.out_fingers) + precharge


@pytest.mark.parametrize("cell", SABL, ids=SABL_IDS)
def test_every_dpdn_node_is_precharged_on_clk(cell):
    """The issue "Cells right whenever their inputs arrive": a CLK-gated pfet_01v8_hvt from VPWR on each DPDN
    internal node (N1, N2, ...) and, in
    the cells with catalogue.EVERY_NODE, on W and on MQ and MQB (a mirror pair, one per half), when
    the network has internal nodes; the cells with catalogue.SENSE_SOURCES on MQ and MQB alone; the
    cells listed in catalogue.WITHOUT_NODE_PRECHARGE and the networks without internal nodes have none."""
    circ = schematic.circuit(cell)
    pre = [d for d in circ.devices if d.name.startswith("pre") and d.name not in ("pre_q", "pre_qb")]
    for d in pre:
        assert (d.kind, d.g, d.s, d.model) == ("p", "CLK", "VPWR", schematic.PFET)
    switches = dpdn.fully_connected(cell.function.expression, cell.inputs)
    mode = cell.node_precharge
    internal = set(schematic.internal_nodes(switches)) if mode in (catalogue.EVERY_NODE, catalogue.INTERNAL_NODES) else set()
    every = mode == catalogue.EVERY_NODE
    assert {d.d for d in pre if d.name.startswith("pren")} == internal
    want = {("W", ""), ("MQ", "q"), ("MQB", "qb")} if internal and every else set()
    if mode == catalogue.SENSE_SOURCES:
        want = {("MQ", "q"), ("MQB", "qb")}
    assert {(d.d, d.side) for d in pre if not d.name.startswith("pren")} == want
    assert len(pre) == len(internal) + len(want)


def test_a_cell_without_the_node_precharge_is_listed():
    opted = [c for c in catalogue.cells() if c.kind == "sabl" and not c.node_precharge]
    assert sorted(f"{c.function.name}_{c.drive}" for c in opted) == sorted(catalogue.WITHOUT_NODE_PRECHARGE)
    sources = [c for c in catalogue.cells() if c.node_precharge == catalogue.SENSE_SOURCES]
    assert sorted(f"{c.function.name}_{c.drive}" for c in sources) == sorted(catalogue.SENSE_SOURCES_ONLY)


def test_entry_is_a_sabl_buffer_with_its_own_complement_rail():
    entry = schematic.circuit(catalogue.cell("entry_1"))
    extra = sorted(d.name for d in entry.devices if d.name.startswith("dinv"))
    assert extra == ["dinv_n", "dinv_p"]
    assert {d.d for d in entry.devices if d.name.startswith("dinv")} == {"D_b"}
    assert "D_b" not in entry.pins and "CLK" in entry.pins
    assert len(entry.devices) == len(schematic.circuit(catalogue.cell("buf_1")).devices) + 2


def test_exit_is_a_buffered_nor_latch():
    circ = schematic.circuit(catalogue.cell("exit_1"))
    assert len(circ.devices) == 10 and "CLK" not in circ.pins
    gates = {d.g for d in circ.devices}
    assert {"A", "A_b", "P", "N"} <= gates


@pytest.mark.parametrize("name, fingers", [("clkbuf_4", 1 + 4), ("clkbuf_8", 2 + 8)])
def test_clkbuf_stages(name, fingers):
    circ = schematic.circuit(catalogue.cell(name))
    assert len(circ.devices) == 2 * fingers
    assert {d.d for d in circ.devices} == {"AN", "X"}


def test_and2_count():
    """19 devices and a precharge pfet on each of N1, W, MQ and MQB; and3_1, without a precharge, 21."""
    assert len(schematic.circuit(catalogue.cell("and2_1")).devices) == 23
    assert len(schematic.circuit(catalogue.cell("and3_1")).devices) == 21


def test_xor2_2_count():
    """xor2_2 carries the internal-node precharge (the issue "Cells right whenever their inputs arrive"): 25
    devices and one pfet on each of N1
    and N2; xor2_1 carries every node's: 21 devices and a pfet on each of N1, N2, W, MQ and MQB."""
    assert len(schematic.circuit(catalogue.cell("xor2_2")).devices) == 27
    assert len(schematic.circuit(catalogue.cell("xor2_1")).devices) == 26


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_spice_text(cell):
    circ = schematic.circuit(cell)
    text = schematic.spice(circ)
    lines = text.splitlines()
    header = [l for l in lines if l.startswith(".subckt ")]
    assert header == [f".subckt {cell.name} " + " ".join(cell.pins)]
    assert f".subckt {cell.name} " in text
    assert any(l.startswith(".ends") for l in lines)
    assert sum(l.startswith("X") for l in lines) == len(circ.devices)
