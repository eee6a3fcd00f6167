import itertools

import pytest

from entwine.expr import ExprError, evaluate, parse, truth_table, variables


def table(text, inputs):
    return [out for _, out in truth_table(parse(text), inputs)]


def test_and_binds_tighter_than_or():
    tree = parse("A | B & C")
    assert tree == ("or", ("var", "A"), ("and", ("var", "B"), ("var", "C")))
    assert table("A | B & C", ["A", "B", "C"]) == [a | (b & c) for a, b, c in itertools.product((0, 1), repeat=3)]


def test_xor():
    assert table("A ^ B", ["A", "B"]) == [0, 1, 1, 0]
    assert table("A ^ B ^ C", ["A", "B", "C"]) == [a ^ b ^ c for a, b, c in itertools.product((0, 1), repeat=3)]


def test_not():
    assert table("!A", ["A"]) == [1, 0]
    assert table("~A", ["A"]) == [1, 0]
    assert table("!A ^ B", ["A", "B"]) == [1, 0, 0, 1]
    assert table("!(A & B)", ["A", "B"]) == [1, 1, 1, 0]


def test_mux():
    inputs = ["A0", "A1", "S"]
    rows = truth_table(parse("S ? A1 : A0"), inputs)
    assert len(rows) == 8
    for env, out in rows:
        assert out == (env["A1"] if env["S"] else env["A0"])


def test_truth_table_first_input_most_significant():
    rows = truth_table(parse("A & !B"), ["A", "B"])
    assert [tuple(env.values()) for env, _ in rows] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert [o for _, o in rows] == [0, 0, 1, 0]


def test_variables_order_of_first_appearance():
    assert variables(parse("S ? A1 : A0")) == ["S", "A1", "A0"]
    assert variables(parse("(A1 & A2) | B1 | A1")) == ["A1", "A2", "B1"]
    assert variables(parse("B & A")) == ["B", "A"]


def test_evaluate():
    assert evaluate(parse("(A1 | A2) & B1"), {"A1": 0, "A2": 1, "B1": 1}) == 1
    assert evaluate(parse("(A1 | A2) & B1"), {"A1": 0, "A2": 0, "B1": 1}) == 0


@pytest.mark.parametrize("text, words", [
    ("A &", "expected"),
    ("A $ B", "unexpected character '$'"),
    ("(A", "expected )"),
    ("", "empty expression"),
    ("   ", "empty expression"),
    ("A &&", "expected"),
    ("A B", "unparsed text"),
])
def test_parse_errors(text, words):
    with pytest.raises(ExprError) as e:
        parse(text)
    assert words in str(e.value)
    assert repr(text.rstrip()) in str(e.value) or repr(text) in str(e.value)
