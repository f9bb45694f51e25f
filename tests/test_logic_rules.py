# ----------------------------------------------------------------------------
# test_logic_rules.py : tests of output classification and truth tables
# ----------------------------------------------------------------------------
import itertools

import pytest
import sympy

from lucap.errors import BenchError
from lucap.logic import Logic, classify, liberty_expression

VDD = 1.8


# ---- classify --------------------------------------------------------------
@pytest.mark.parametrize("pushed, pulled", [(0.9 + 0.1005, 0.9), (0.9, 0.9 - 0.1005)], ids=["push", "pull"])
def test_move_just_past_100_mV_floats(pushed, pulled):
    assert classify(0.9, pushed, pulled, VDD) == "z"


@pytest.mark.parametrize("pushed, pulled", [(0.0995, 0.0), (0.0, -0.0995)], ids=["push", "pull"])
def test_move_just_inside_100_mV_is_undecided(pushed, pulled):
    with pytest.raises(BenchError, match="between the driven and floating"):
        classify(0.0, pushed, pulled, VDD)


@pytest.mark.parametrize("pushed, pulled", [(0.0105, 0.0), (0.0, -0.0105)], ids=["push", "pull"])
def test_move_just_past_10_mV_is_undecided(pushed, pulled):
    with pytest.raises(BenchError, match="10.5 mV"):
        classify(0.0, pushed, pulled, VDD)


@pytest.mark.parametrize("pushed, pulled", [(0.0095, 0.0), (0.0, -0.0095)], ids=["push", "pull"])
def test_move_just_inside_10_mV_is_driven(pushed, pulled):
    assert classify(0.0, pushed, pulled, VDD) == 0


@pytest.mark.parametrize("resting, expected", [(0.1795, 0), (1.6205, 1), (0.0, 0), (1.8, 1)])
def test_driven_output_just_inside_10_percent_of_a_rail(resting, expected):
    assert classify(resting, resting + 0.001, resting - 0.001, VDD) == expected


@pytest.mark.parametrize("resting", [0.1805, 1.6195, 0.9])
def test_driven_output_just_past_10_percent_of_a_rail_fails(resting):
    with pytest.raises(BenchError, match="not within 10% of a rail"):
        classify(resting, resting + 0.001, resting - 0.001, VDD)


@pytest.mark.parametrize("levels", [(None, 0.0, 0.0), (0.0, None, 0.0), (0.0, 0.0, None),
                                    (float("nan"), 0.0, 0.0), (0.0, float("nan"), 0.0), (0.0, 0.0, float("nan")),
                                    (float("inf"), 0.0, 0.0), (0.0, 0.0, float("-inf"))])
def test_missing_or_nan_level_fails(levels):
    with pytest.raises(BenchError, match="missing"):
        classify(*levels, VDD)


# ---- truth tables ----------------------------------------------------------
NOR4B_INPUTS = ["A", "B", "C", "D_N"]


def nor4b_logic():
    table = {vector: {"Y": int(not (vector[0] or vector[1] or vector[2] or not vector[3]))}
             for vector in itertools.product((0, 1), repeat=4)}
    return Logic(list(NOR4B_INPUTS), ["Y"], table)


def ebufn_logic():
    return Logic(["A", "TE_B"], ["Z"], {(0, 0): {"Z": 0}, (1, 0): {"Z": 1}, (0, 1): {"Z": "z"}, (1, 1): {"Z": "z"}})


def test_states_in_counting_order():
    states = nor4b_logic().states("D_N")
    assert len(states) == 8
    assert states[0] == {"A": 0, "B": 0, "C": 0}
    assert states[1] == {"A": 0, "B": 0, "C": 1}
    assert states[-1] == {"A": 1, "B": 1, "C": 1}
    assert nor4b_logic().states("B")[2] == {"A": 0, "C": 1, "D_N": 0}


def test_nor4b_sense_with_an_inverted_input():
    logic = nor4b_logic()
    assert logic.sense("A", "Y", {"B": 0, "C": 0, "D_N": 1}) == "negative"
    assert logic.sense("D_N", "Y", {"A": 0, "B": 0, "C": 0}) == "positive"
    assert logic.sense("A", "Y", {"B": 0, "C": 0, "D_N": 0}) is None
    assert logic.sense("A", "Y", {"B": 1, "C": 0, "D_N": 1}) is None
    sensitising = [state for state in logic.states("C") if logic.sense("C", "Y", state)]
    assert sensitising == [{"A": 0, "B": 0, "D_N": 1}]


def test_nor4b_function():
    logic = nor4b_logic()
    assert logic.function("Y") == "(!A&!B&!C&D_N)"
    assert logic.three_state("Y") is None
    assert logic.floats("Y") == []


def test_three_state_buffer():
    logic = ebufn_logic()
    assert logic.function("Z") == "(A)"
    assert logic.three_state("Z") == "(TE_B)"
    assert logic.floats("Z") == [(0, 1), (1, 1)]
    assert logic.sense("A", "Z", {"TE_B": 0}) == "positive"
    assert logic.sense("A", "Z", {"TE_B": 1}) is None
    assert logic.sense("TE_B", "Z", {"A": 1}) is None


def test_non_unate_senses():
    logic = Logic(["A", "B"], ["X"], {vector: {"X": vector[0] ^ vector[1]}
                                      for vector in itertools.product((0, 1), repeat=2)})
    assert logic.sense("A", "X", {"B": 0}) == "positive"
    assert logic.sense("A", "X", {"B": 1}) == "negative"
    assert logic.function("X") == "(A&!B) | (!A&B)"


def test_value_of_a_vector_missing_from_the_table_fails():
    logic = Logic(["A"], ["Y"], {(0,): {"Y": 1}})
    with pytest.raises(KeyError):
        logic.sense("A", "Y", {})


# ---- Liberty expressions ---------------------------------------------------
def test_expression_follows_the_pin_order():
    a, b, c = sympy.symbols("A B C")
    expression = sympy.Or(sympy.And(a, sympy.Not(b)), c)
    assert liberty_expression(expression, ["A", "B", "C"]) == "(A&!B) | (C)"
    assert liberty_expression(expression, ["C", "B", "A"]) == "(C) | (!B&A)"


def test_expression_constants_and_single_literals():
    a = sympy.symbols("A")
    assert liberty_expression(sympy.true, ["A"]) == "1"
    assert liberty_expression(sympy.false, ["A"]) == "0"
    assert liberty_expression(sympy.Not(a), ["A"]) == "(!A)"
    assert liberty_expression(a, ["A"]) == "(A)"


def test_constant_outputs():
    logic = Logic(["A"], ["HI", "LO"], {(0,): {"HI": 1, "LO": 0}, (1,): {"HI": 1, "LO": 0}})
    assert logic.function("HI") == "1"
    assert logic.function("LO") == "0"


# ---- switched outputs ------------------------------------------------------
# X = A xor B is always driven, Z = !A is driven while E_B is low and floats while it is high.
def two_output_table():
    return {(a, b, enable): {"X": a ^ b, "Z": "z" if enable else 1 - a}
            for a, b, enable in itertools.product((0, 1), repeat=3)}


def two_output_logic(table=None):
    return Logic(["A", "B", "E_B"], ["X", "Z"], two_output_table() if table is None else table)


def test_both_outputs_switch_and_the_falling_edge_reverses_them():
    logic = two_output_logic()
    assert logic.switched("A", {"B": 0, "E_B": 0}, True) == {"X": "rise", "Z": "fall"}
    assert logic.switched("A", {"B": 0, "E_B": 0}, False) == {"X": "fall", "Z": "rise"}


def test_a_non_unate_output_changes_direction_with_the_state():
    logic = two_output_logic()
    assert logic.switched("A", {"B": 1, "E_B": 0}, True) == {"X": "fall", "Z": "fall"}
    assert logic.switched("B", {"A": 0, "E_B": 0}, True) == {"X": "rise"}
    assert logic.switched("B", {"A": 1, "E_B": 0}, True) == {"X": "fall"}


def test_a_floating_output_is_not_switched():
    logic = two_output_logic()
    assert logic.switched("A", {"B": 0, "E_B": 1}, True) == {"X": "rise"}
    assert logic.switched("E_B", {"A": 0, "B": 0}, True) == {}
    assert logic.switched("E_B", {"A": 1, "B": 1}, False) == {}


def test_a_three_state_output_with_its_driver_off_switches_none():
    logic = two_output_logic()
    for rising in (True, False):
        assert logic.switched("Z", {"A": 0, "B": 1, "E_B": 1}, rising) == {}


def test_a_three_state_output_edge_with_its_driver_on_fails():
    with pytest.raises(BenchError, match="Z is driven"):
        two_output_logic().switched("Z", {"A": 0, "B": 1, "E_B": 0}, True)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_a_vector_missing_from_the_table_fails_the_switched_outputs(rising):
    table = two_output_table()
    del table[(1, 0, 0)]
    logic = two_output_logic(table)
    with pytest.raises(BenchError, match="no level of X"):
        logic.switched("A", {"B": 0, "E_B": 0}, rising)
    assert logic.switched("A", {"B": 1, "E_B": 0}, rising)


def test_an_output_missing_from_a_vector_fails_the_switched_outputs():
    table = two_output_table()
    del table[(0, 1, 0)]["Z"]
    with pytest.raises(BenchError, match="no level of Z"):
        two_output_logic(table).switched("A", {"B": 1, "E_B": 0}, True)


@pytest.mark.parametrize("level", [None, 2, 0.5, "x", True])
def test_a_garbled_level_fails_the_switched_outputs(level):
    table = two_output_table()
    table[(0, 0, 0)]["X"] = level
    with pytest.raises(BenchError, match="gives X the level"):
        two_output_logic(table).switched("B", {"A": 0, "E_B": 0}, False)


@pytest.mark.parametrize("pin, state, match", [
    ("A", {"B": 0}, "no level for E_B"),
    ("A", {"B": 0, "E_B": 0, "C": 1}, "names C"),
    ("A", {"A": 0, "B": 0, "E_B": 0}, "holds A itself"),
    ("C", {"A": 0, "B": 0, "E_B": 0}, "neither an input nor an output")])
def test_a_garbled_state_or_pin_fails_the_switched_outputs(pin, state, match):
    with pytest.raises(BenchError, match=match):
        two_output_logic().switched(pin, state, True)
