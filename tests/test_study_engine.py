# ----------------------------------------------------------------------------
# test_study_engine.py : batch log reading and engine agreement
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from lucap.errors import BenchError
from lucap.studies import engine

LOG = """q_half              =  -1.71741e-15 from=  2.00000e-11 to=  1.22062e-10
delay               =  8.842209e-11 targ=  2.104837e-10 trig=  1.220617e-10
q_half = -1.717412e-15
delay = 8.842209e-11
"""


def test_each_figure_is_read_from_its_print_line():
    assert engine.read_log(LOG, ("q_half", "delay")) == {"q_half": -1.717412e-15, "delay": 8.842209e-11}


def test_a_figure_missing_from_the_log_fails():
    with pytest.raises(BenchError):
        engine.read_log(LOG, ("q_half", "slew"))
    with pytest.raises(BenchError):
        engine.read_log(LOG.replace("q_half = -1.717412e-15\n", ""), ("q_half",))


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError):
        engine.read_log("q_half = -1.71x41e-15\n", ("q_half",))


def test_agreement_just_inside_and_just_past_the_bound():
    inside = 1 + 0.99 * engine.AGREEMENT
    outside = 1 + 1.01 * engine.AGREEMENT
    assert not engine.disagreements([(engine.difference(1.0, inside), "b", "q")])
    assert engine.disagreements([(engine.difference(1.0, outside), "b", "q")])
    assert engine.disagreements([(engine.difference(outside, 1.0), "b", "q")])
    assert engine.disagreements([(float("nan"), "b", "q")])


def test_currents_below_the_floor_agree_and_just_above_it_do_not():
    below = 0.99 * engine.CURRENT_FLOOR
    above = 1.01 * engine.CURRENT_FLOOR
    assert engine.difference(below, 0.5 * below, "i_end") == 0.0
    assert engine.difference(0.5 * below, below, "i_end") == 0.0
    assert engine.disagreements([(engine.difference(above, 0.5 * above, "i_end"), "b", "i_end")])
    assert engine.disagreements([(engine.difference(below, 0.5 * below, "q_full"), "b", "q_full")])


def test_compare_puts_the_greatest_difference_first_in_both_orders():
    benches = [SimpleNamespace(label="one", figures=("q",)), SimpleNamespace(label="two", figures=("q",))]
    small, large = ({"q": 1.0}, {"q": 1.000001}), ({"q": 1.0}, {"q": 1.001})
    for first, second, worst in ((small, large, "two"), (large, small, "one")):
        found = engine.compare(benches, [first[0], second[0]], [first[1], second[1]])
        assert found[0][1] == worst and found[0][0] == pytest.approx(0.001 / 1.001)


@pytest.mark.parametrize("theirs", [{}, {"q": None}, {"q": "1.0"}, {"q": float("nan")}, None])
def test_compare_fails_on_a_missing_or_garbled_figure(theirs):
    with pytest.raises(BenchError):
        engine.compare([SimpleNamespace(label="one", figures=("q",))], [{"q": 1.0}], [theirs])


def test_compare_fails_on_unequal_counts():
    with pytest.raises(ValueError):
        engine.compare([SimpleNamespace(label="one", figures=("q",))], [{"q": 1.0}], [])
