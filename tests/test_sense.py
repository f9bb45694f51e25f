# ----------------------------------------------------------------------------
# test_sense.py : timing sense and conditions of Liberty functions
# ----------------------------------------------------------------------------
import itertools

import pytest

from lucap import sense
from lucap.errors import InputError

MUX = ["A0", "A1", "S"]


# ---- timing sense ----------------------------------------------------------
@pytest.mark.parametrize("function, pin, inputs, expected", [
    ("!(A&B)",              "A",  ["A", "B"],      "negative_unate"),
    ("(A&B) | C",           "A",  ["A", "B", "C"], "positive_unate"),
    ("(A&B) | C",           "C",  ["A", "B", "C"], "positive_unate"),
    ("A ^ B",               "A",  ["A", "B"],      "non_unate"),
    ("(A0&!S) | (A1&S)",    "S",  MUX,             "non_unate"),
    ("(A0&!S) | (A1&S)",    "A0", MUX,             "positive_unate"),
])
def test_timing_sense(function, pin, inputs, expected):
    assert sense.timing_sense(function, pin, inputs) == expected


@pytest.mark.parametrize("state, expected", [({"A0": 1, "A1": 0}, "negative_unate"),
                                             ({"A0": 0, "A1": 1}, "positive_unate")])
def test_side_state_restricts_the_sense(state, expected):
    assert sense.timing_sense("(A0&!S) | (A1&S)", "S", MUX, state) == expected


# ---- Liberty syntaxes ------------------------------------------------------
def sense_or_none(function, pin, inputs):
    try:
        return sense.timing_sense(function, pin, inputs)
    except InputError:
        return None


@pytest.mark.parametrize("plain, other", [
    ("!(A&B)",        "(A*B)'"),
    ("!(A&B)",        "(A B)'"),
    ("(A&B) | C",     "A*B + C"),
    ("(A&B) | C",     "A B + C"),
    ("!A&B | C",      "A' B + C"),
    ("!A&B | C",      "A'*B+C"),
    ("A & !(B|C)",    "A (B+C)'"),
])
def test_other_syntaxes_read_as_the_plain_one(plain, other):
    inputs = ["A", "B", "C"]
    for levels in itertools.product((False, True), repeat=3):
        assignment = dict(zip(inputs, levels))
        assert sense.evaluate(sense.parse(other, inputs), assignment) == \
            sense.evaluate(sense.parse(plain, inputs), assignment), levels
    for pin in inputs:
        assert sense_or_none(other, pin, inputs) == sense_or_none(plain, pin, inputs), pin


def test_constants_are_read():
    assert sense.timing_sense("A & 1", "A", ["A", "B"]) == "positive_unate"
    assert sense.timing_sense("(A | 0) ^ B", "A", ["A", "B"]) == "non_unate"


# ---- garbled functions and pins --------------------------------------------
@pytest.mark.parametrize("function", ["(A&B", "A&B)", "A&(B|C", "A&X", "A $ B", "", "   ", "A&", "A|", "A^",
                                      "!", "A&&B", "()"])
def test_garbled_function_fails(function):
    with pytest.raises(InputError):
        sense.timing_sense(function, "A", ["A", "B", "C"])


def test_pin_the_function_does_not_depend_on_fails():
    with pytest.raises(InputError, match="does not depend on C"):
        sense.timing_sense("A&B", "C", ["A", "B", "C"])


def test_pin_that_is_no_input_fails():
    with pytest.raises(InputError, match="not an input"):
        sense.timing_sense("A&B", "Y", ["A", "B"])


@pytest.mark.parametrize("state", [{"X": 1}, {"A": 1}])
def test_side_state_of_no_other_input_fails(state):
    with pytest.raises(InputError):
        sense.timing_sense("A&B", "A", ["A", "B"], state)


# ---- conditions ------------------------------------------------------------
def test_when_and_sdf_cond_of_a_state():
    state = (("B", 0), ("C", 1))
    assert sense.when(state) == "!B&C"
    assert sense.sdf_cond(state) == "B == 1'b0 && C == 1'b1"


def test_when_and_sdf_cond_of_no_state():
    assert sense.when(()) == "1"
    assert sense.sdf_cond(()) == "1'b1"
