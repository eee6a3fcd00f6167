import pytest

from entwine import dpdn

FUNCTIONS = [
    ("A", ["A"]),
    ("A & B", ["A", "B"]),
    ("A & B & C", ["A", "B", "C"]),
    ("A | B", ["A", "B"]),
    ("A | B | C", ["A", "B", "C"]),
    ("A ^ B", ["A", "B"]),
    ("A ^ B ^ C", ["A", "B", "C"]),
    ("S ? A1 : A0", ["A0", "A1", "S"]),
    ("(A1 & A2) | B1", ["A1", "A2", "B1"]),
    ("(A1 | A2) & B1", ["A1", "A2", "B1"]),
    ("(A & B) | (A & C) | (B & C)", ["A", "B", "C"]),
]

PLANTED = {
    "and2": ("A & B", ["A", "B"]),
    "and3": ("A & B & C", ["A", "B", "C"]),
    "or2": ("A | B", ["A", "B"]),
    "or3": ("A | B | C", ["A", "B", "C"]),
    "ao21": ("(A1 & A2) | B1", ["A1", "A2", "B1"]),
    "oa21": ("(A1 | A2) & B1", ["A1", "A2", "B1"]),
    "mux2": ("S ? A1 : A0", ["A0", "A1", "S"]),
    "maj3": ("(A & B) | (A & C) | (B & C)", ["A", "B", "C"]),
}


@pytest.mark.parametrize("function, inputs", FUNCTIONS)
def test_fully_connected_is_proven(function, inputs):
    sw = dpdn.fully_connected(function, inputs)
    assert sw
    assert dpdn.prove(sw, function, inputs) == []
    gates = {s.gate for s in sw}
    assert gates <= {g for i in inputs for g in (i, f"{i}_b")}
    nets = {n for s in sw for n in (s.a, s.b)}
    assert {dpdn.W, dpdn.MQ, dpdn.MQB} <= nets


@pytest.mark.parametrize("function, inputs, count", [
    ("A", ["A"], 2),
    ("A & B", ["A", "B"], 4),
    ("A ^ B", ["A", "B"], 6),
])
def test_transistor_counts(function, inputs, count):
    assert len(dpdn.fully_connected(function, inputs)) == count


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_plain_network_is_caught(name):
    function, inputs = PLANTED[name]
    problems = dpdn.prove(dpdn.plain(function, inputs), function, inputs)
    assert problems, f"plain {name} should have a floating node"
    floats = [p for p in problems if "floats" in p]
    assert floats
    for p in floats:
        assert "=" in p           # names the input vector
        assert "node N" in p      # names the internal node


def test_plain_is_logically_correct_apart_from_floating():
    function, inputs = PLANTED["ao21"]
    problems = dpdn.prove(dpdn.plain(function, inputs), function, inputs)
    assert all("floats" in p for p in problems)


@pytest.mark.parametrize("drop", range(4))
def test_missing_switch_is_caught(drop):
    sw = dpdn.fully_connected("A & B", ["A", "B"])
    broken = sw[:drop] + sw[drop + 1:]
    assert dpdn.prove(broken, "A & B", ["A", "B"]) != []


def test_short_between_sense_nodes_is_caught():
    sw = dpdn.fully_connected("A & B", ["A", "B"]) + [dpdn.Switch("A", dpdn.MQ, dpdn.MQB)]
    problems = dpdn.prove(sw, "A & B", ["A", "B"])
    assert any("joined" in p for p in problems)


def test_build_styles():
    assert dpdn.build("A & B", ["A", "B"], "full") == dpdn.fully_connected("A & B", ["A", "B"])
    assert dpdn.build("A & B", ["A", "B"], "plain") == dpdn.plain("A & B", ["A", "B"])
    with pytest.raises(ValueError):
        dpdn.build("A & B", ["A", "B"], "other")


@pytest.mark.parametrize("function, inputs, words", [
    ("A & B_b", ["A", "B"], "unexpected character '_'"),
    ("A & B", ["A", "B_b"], "complement rail"),
    ("A & C", ["A", "B"], "not among the inputs"),
    ("A & B", ["A", "A"], "repeat"),
    ("A & B & C & D & E", ["A", "B", "C", "D", "E"], "at most 4"),
    ("A & !C", ["A"], "not among the inputs"),
])
def test_unsupported_expressions_are_refused(function, inputs, words):
    with pytest.raises(dpdn.expr.ExprError) as e:
        dpdn.build(function, inputs)
    assert words in str(e.value)
