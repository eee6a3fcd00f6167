import pytest

from entwine import catalogue, dpdn, schematic

CELLS = catalogue.cells()
IDS = [c.name for c in CELLS]


def test_catalogue_not_empty():
    assert CELLS
    assert all(c.name.startswith("entwine_sabl__") for c in CELLS)
    assert len(set(IDS)) == len(IDS)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_models(cell):
    circ = schematic.sabl_circuit(cell)
    assert {d.model for d in circ.devices} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    names = [d.name for d in circ.devices]
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_pfets_are_precharge_cross_and_output(cell):
    circ = schematic.sabl_circuit(cell)
    pfets = sorted(d.name for d in circ.devices if d.kind == "p")
    outs = [f"outp{k}_{side}" for k in range(cell.sizes.out_fingers) for side in ("q", "qb")]
    assert pfets == sorted(["pre_q", "pre_qb", "xp_q", "xp_qb", *outs])
    for d in circ.devices:
        assert d.bulk == ("VPB" if d.kind == "p" else "VNB")


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_every_pin_is_used(cell):
    circ = schematic.sabl_circuit(cell)
    nets = circ.nets() | {d.bulk for d in circ.devices}
    assert set(cell.pins) <= nets, set(cell.pins) - nets


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_device_count(cell):
    circ = schematic.sabl_circuit(cell)
    n = len(dpdn.fully_connected(cell.function.expression, cell.inputs))
    z = cell.sizes
    assert len(circ.devices) == n + 1 + 2 * (3 + z.foot_fingers + 2 * z.out_fingers)


def test_and2_count():
    circ = schematic.sabl_circuit(catalogue.cell("and2_1"))
    assert len(circ.devices) == 19


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_spice_text(cell):
    circ = schematic.sabl_circuit(cell)
    text = schematic.spice(circ)
    lines = text.splitlines()
    header = [l for l in lines if l.startswith(".subckt ")]
    assert header == [f".subckt {cell.name} " + " ".join(cell.pins)]
    assert f".subckt {cell.name} " in text
    assert any(l.startswith(".ends") for l in lines)
    assert sum(l.startswith("X") for l in lines) == len(circ.devices)
