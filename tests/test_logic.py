import pytest

from drive_couple.cells.logic import LogicError, Parser, arc_states, evaluate, pin_sense


def truth(function, inputs):
    tree = Parser(function).parse()
    rows = []
    for number in range(2 ** len(inputs)):
        values = {name: (number >> index) & 1 for index, name in enumerate(inputs)}
        rows.append(int(evaluate(tree, values)))
    return rows


def test_syntax_forms_agree():
    inputs = ["A1", "A2", "B1"]
    reference = truth("!((A1&A2)|B1)", inputs)
    assert truth("(!A1&!B1) | (!A2&!B1)", inputs) == reference
    assert truth("((A1 A2) + B1)'", inputs) == reference
    assert truth("!(A1*A2+B1)", inputs) == reference


def test_xor_and_constants():
    assert truth("A^B", ["A", "B"]) == [0, 1, 1, 0]
    assert truth("A&1", ["A"]) == [0, 1]
    assert truth("A|0", ["A"]) == [0, 1]


@pytest.mark.parametrize("function", ["A&", "(A|B", "A$B", "A B )"])
def test_garbled_function_fails(function):
    with pytest.raises(LogicError):
        Parser(function).parse()


def test_unknown_pin_fails():
    with pytest.raises(LogicError, match="C"):
        arc_states("A&C", ["A", "B"])


def test_a21oi_side_states():
    states = arc_states("!((A1&A2)|B1)", ["A1", "A2", "B1"])
    by_pin = {}
    for state in states:
        by_pin.setdefault(state.pin, []).append(state)
    assert [s.sides for s in by_pin["A1"]] == [(("A2", 1), ("B1", 0))]
    assert [s.sides for s in by_pin["A2"]] == [(("A1", 1), ("B1", 0))]
    assert [s.sides for s in by_pin["B1"]] == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert all(state.sense == "negative_unate" for state in states)
    b1 = by_pin["B1"][1]
    assert b1.when == "!A1&A2"
    assert b1.sdf_cond == "A1 == 1'b0 && A2 == 1'b1"
    assert b1.label == "B1_A10A21"


def test_senses():
    buffer = arc_states("A", ["A"])
    assert buffer[0].sense == "positive_unate" and buffer[0].when == ""
    xor = arc_states("A^B", ["A", "B"])
    assert {state.sense for state in xor if state.pin == "A"} == {"positive_unate", "negative_unate"}
    assert pin_sense(xor, "A") == "non_unate"
    assert pin_sense(arc_states("!(A&B)", ["A", "B"]), "B") == "negative_unate"


def test_pin_that_never_moves_the_output_fails():
    states = arc_states("A", ["A", "B"])
    with pytest.raises(LogicError, match="B"):
        pin_sense(states, "B")
