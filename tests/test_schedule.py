# ----------------------------------------------------------------------------
# test_schedule.py : the rule that gives a circuit one more worker
# ----------------------------------------------------------------------------
import pytest

from lucap.engine.schedule import Demand, gains, wanted

PARSE = 8.0


# ---- bound W > P h (h + 1) ---------------------------------------------------
@pytest.mark.parametrize("holders, work, gained", [
    (1, 16.0, False), (1, 16.001, True),        # P h (h + 1) = 16 s
    (2, 48.0, False), (2, 48.001, True),        # 48 s
    (3, 96.0, False), (3, 96.001, True),        # 96 s
])
def test_a_held_circuit_gains_only_past_p_h_h_plus_1(holders, work, gained):
    assert gains(work, holders, PARSE) is gained
    assert (wanted([Demand("c", work, holders)], PARSE) == "c") is gained


@pytest.mark.parametrize("work", [0.0, 0.001, 1e6])
def test_a_circuit_with_no_holder_is_wanted_whatever_its_work(work):
    assert gains(work, 0, PARSE)
    assert wanted([Demand("c", work, 0)], PARSE) == "c"


def test_nothing_is_wanted_from_no_demand_or_none_that_gains():
    assert wanted([], PARSE) is None
    assert wanted([Demand("a", 16.0, 1), Demand("b", 48.0, 2)], PARSE) is None


# ---- longest first ---------------------------------------------------------
def test_the_unheld_circuit_with_more_work_is_wanted_in_both_orders():
    small, large = Demand("small", 20.0, 0), Demand("large", 21.0, 0)
    for demands in ([small, large], [large, small]):
        assert wanted(demands, PARSE) == "large"


def test_the_held_circuit_with_more_work_per_worker_is_wanted_in_both_orders():
    # 200 s on two workers is 100 s each, against 90 s on one
    shared, single = Demand("shared", 200.0, 2), Demand("single", 90.0, 1)
    for demands in ([shared, single], [single, shared]):
        assert wanted(demands, PARSE) == "shared"


def test_a_held_circuit_with_long_work_goes_before_a_small_unheld_one_in_both_orders():
    # held: 200 s on one worker; unheld: a parse of 8 s and 1 s of benches
    held, unheld = Demand("held", 200.0, 1), Demand("unheld", 1.0, 0)
    for demands in ([held, unheld], [unheld, held]):
        assert wanted(demands, PARSE) == "held"


def test_an_unheld_circuit_counts_its_parse():
    # 20 s unheld takes P + W = 28 s, against 27 s on the one worker that holds the other
    unheld, held = Demand("unheld", 20.0, 0), Demand("held", 27.0, 1)
    for demands in ([unheld, held], [held, unheld]):
        assert wanted(demands, PARSE) == "unheld"


def test_a_tie_goes_to_the_first_demand():
    first, second = Demand("first", 30.0, 0), Demand("second", 30.0, 0)
    assert wanted([first, second], PARSE) == "first"
    assert wanted([second, first], PARSE) == "second"


# ---- urgent benches --------------------------------------------------------
def test_an_urgent_circuit_goes_before_a_larger_one_in_both_orders():
    urgent, large = Demand("urgent", 1.0, 0, urgent=True), Demand("large", 400.0, 0)
    for demands in ([urgent, large], [large, urgent]):
        assert wanted(demands, PARSE) == "urgent"


def test_of_two_urgent_circuits_the_longer_goes_first_in_both_orders():
    short, long = Demand("short", 1.0, 0, urgent=True), Demand("long", 5.0, 0, urgent=True)
    for demands in ([short, long], [long, short]):
        assert wanted(demands, PARSE) == "long"


def test_an_urgent_circuit_still_needs_to_gain():
    urgent, other = Demand("urgent", 16.0, 1, urgent=True), Demand("other", 1.0, 0)
    for demands in ([urgent, other], [other, urgent]):
        assert wanted(demands, PARSE) == "other"


# ---- garbled figures -------------------------------------------------------
@pytest.mark.parametrize("demand, parse", [
    (Demand("c", float("nan"), 0), PARSE), (Demand("c", -1.0, 1), PARSE), (Demand("c", None, 0), PARSE),
    (Demand("c", 10.0, -1), PARSE), (Demand("c", 10.0, 1.5), PARSE), (Demand("c", 10.0, True), PARSE),
    (Demand("c", 10.0, 1), float("nan")), (Demand("c", 10.0, 1), -8.0), (Demand("c", 10.0, 1), None),
], ids=["NaN work", "negative work", "no work", "negative holders", "half a holder", "holders true",
        "NaN parse", "negative parse", "no parse"])
def test_a_garbled_figure_fails(demand, parse):
    with pytest.raises(ValueError):
        wanted([demand], parse)
