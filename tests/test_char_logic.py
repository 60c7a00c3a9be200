"""Cell functions and arcs."""

import pytest

from corvane.char import logic


def test_function_values():
    print("a21oi truth table")
    function = logic.Function("!((A1&A2)|B1)")
    assert function.inputs == ["A1", "A2", "B1"]
    table = {(a1, a2, b1): function({"A1": a1, "A2": a2, "B1": b1})
             for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1)}
    assert [levels for levels, value in table.items() if value] == [(0, 0, 0), (0, 1, 0), (1, 0, 0)]


def test_not_binds_before_and():
    print("!A&B is (!A)&B")
    function = logic.Function("!A&B")
    assert function({"A": 0, "B": 1}) == 1
    assert function({"A": 1, "B": 0}) == 0
    assert function({"A": 0, "B": 0}) == 0


@pytest.mark.parametrize("text", ["", "A&", "(A", "A)", "A$B", "A B"])
def test_garbled_function_fails(text):
    print(f"function '{text}'")
    with pytest.raises(logic.LogicError):
        logic.Function(text)


def test_inverter_arcs():
    print("inverter arcs")
    arcs = logic.arcs({"Y": logic.Function("!A")}, ["A"])
    assert [(arc.related, arc.output_rises, arc.sense) for arc in arcs] == [
        ("A", True, "negative_unate"), ("A", False, "negative_unate")]
    rise = arcs[0]
    assert rise.cases == (((), False),)


def test_side_states_of_a21oi():
    print("a21oi side states")
    arcs = logic.arcs({"Y": logic.Function("!((A1&A2)|B1)")}, ["A1", "A2", "B1"])
    by_pin = {(arc.related, arc.output_rises): arc for arc in arcs}
    assert [side for side, _ in by_pin["A1", True].cases] == [(("A2", 1), ("B1", 0))]
    assert len(by_pin["B1", False].cases) == 3
    assert all(arc.sense == "negative_unate" for arc in arcs)


def test_exclusive_or_is_non_unate():
    print("xor")
    arcs = logic.arcs({"X": logic.Function("A^B")}, ["A", "B"])
    assert {arc.sense for arc in arcs} == {"non_unate"}
    rise = [arc for arc in arcs if arc.related == "A" and arc.output_rises][0]
    assert sorted(rise.cases) == [((("B", 0),), True), ((("B", 1),), False)]


def test_function_of_a_missing_input_fails():
    print("function names a pin that is no input")
    with pytest.raises(logic.LogicError):
        logic.arcs({"Y": logic.Function("!B")}, ["A"])
