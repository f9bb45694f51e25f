# ----------------------------------------------------------------------------
# test_tables.py : interpolation, probes and refinement of NLDM tables
# ----------------------------------------------------------------------------
import itertools
import math

import pytest

from lucap import tables
from lucap.errors import BenchError, InputError

PICO = 1e-12

# ---- a 3x3 table that is not a plane ---------------------------------------
# The corners of each cell differ and carry a cross term, so bilinear interpolation differs from a plane fit.
TRANSITIONS = (0.0, 1.0, 3.0)
LOADS = (0.0, 2.0, 6.0)
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [4.0, 9.0, 20.0]]


# ---- interpolate -----------------------------------------------------------
@pytest.mark.parametrize("transition, load, value", [
    (0.25, 0.5, 1.8125),     # first cell, a quarter in on both axes
    (0.5,  3.0, 4.875),      # first transition interval, last load interval
    (2.5,  5.0, 15.3125),    # last interval of both axes
    (3.0,  1.0, 6.5),        # upper end of the transition axis
    (0.5,  6.0, 9.0),        # upper end of the load axis
])
def test_interpolate_off_the_grid(transition, load, value):
    assert tables.interpolate(TRANSITIONS, LOADS, VALUES, transition, load) == pytest.approx(value, rel=1e-12)


def test_interpolate_on_every_grid_point():
    for (i, transition), (j, load) in itertools.product(enumerate(TRANSITIONS), enumerate(LOADS)):
        assert tables.interpolate(TRANSITIONS, LOADS, VALUES, transition, load) == pytest.approx(VALUES[i][j])


@pytest.mark.parametrize("transition, load", [(-0.01, 1.0), (3.01, 1.0), (1.0, -0.01), (1.0, 6.01),
                                              (math.nan, 1.0), (1.0, math.nan)])
def test_interpolate_outside_the_grid_fails(transition, load):
    with pytest.raises(InputError):
        tables.interpolate(TRANSITIONS, LOADS, VALUES, transition, load)


# ---- check_axis ------------------------------------------------------------
def test_check_axis_keeps_a_rising_axis():
    assert tables.check_axis([0.01, 0.023, 1.5], "Y transition") == (0.01, 0.023, 1.5)


@pytest.mark.parametrize("axis", [[], [0.01], [0.01, math.nan], [0.01, math.inf], [0.01, "0.02"], [0.01, None],
                                  [0.02, 0.02], [0.02, 0.01], [0.01, 0.03, 0.02]])
def test_check_axis_garbled_fails(axis):
    with pytest.raises(InputError):
        tables.check_axis(axis, "Y load")


# ---- misses ----------------------------------------------------------------
@pytest.mark.parametrize("simulated, error, missed", [
    (100.0, 2.01, True),     # share bound 2 ps
    (100.0, -2.01, True),
    (100.0, 1.99, False),
    (100.0, -1.99, False),
    (10.0, 0.81, True),      # floor 0.8 ps above the share bound of 0.2 ps
    (10.0, -0.81, True),
    (10.0, 0.79, False),
    (10.0, -0.79, False),
])
def test_misses_just_past_each_bound(simulated, error, missed):
    found, bound = tables.misses((simulated + error) * PICO, simulated * PICO)
    assert found == pytest.approx(abs(error) * PICO, rel=1e-9, abs=0)
    assert bound == pytest.approx(max(0.02 * simulated, 0.8) * PICO, rel=1e-12, abs=0)
    assert (found > bound) is missed


@pytest.mark.parametrize("garbled", [None, math.nan, math.inf, -math.inf, "1e-11"])
def test_misses_garbled_value_fails(garbled):
    with pytest.raises(BenchError):
        tables.misses(garbled, 10 * PICO)
    with pytest.raises(BenchError):
        tables.misses(10 * PICO, garbled)


# ---- probe points ----------------------------------------------------------
def on(value, points):
    return any(math.isclose(value, point, rel_tol=1e-9, abs_tol=1e-30) for point in points)


def test_probes_sit_at_the_middle_of_one_axis_on_a_grid_line_of_the_other():
    transitions, loads = (10e-12, 40e-12, 160e-12), (1e-15, 3e-15, 9e-15, 27e-15)
    probes = tables.probe_points(transitions, loads)
    assert len(probes) == 2 * 4 + 3 * 3
    for axis, index, transition, load in probes:
        if axis == "transition":
            assert on(transition, [(transitions[index] + transitions[index + 1]) / 2])
            assert load in loads
        else:
            assert on(load, [(loads[index] + loads[index + 1]) / 2])
            assert transition in transitions


def test_no_probe_of_any_round_lies_at_a_cell_centre_of_the_final_grid():
    transitions, loads = (10e-12, 40e-12, 160e-12), (1e-15, 3e-15, 9e-15)
    probes = []
    for round_misses in ({"transition": {0: 9.5, 1: 2.0}, "load": {1: 5.0}},
                         {"transition": {1: 3.0}, "load": {0: 1.5, 2: 10.0}},
                         {"transition": {0: 20.0}, "load": {3: 2.5}}):
        probes += tables.probe_points(transitions, loads)
        transitions = tables.refined(transitions, round_misses["transition"])
        loads = tables.refined(loads, round_misses["load"])
    assert len(transitions) > 6 and len(loads) > 6

    middles_t = [(low + high) / 2 for low, high in zip(transitions, transitions[1:])]
    middles_l = [(low + high) / 2 for low, high in zip(loads, loads[1:])]
    centred = [(t, l) for _, _, t, l in probes if on(t, middles_t) and on(l, middles_l)]
    assert centred == []


# ---- prediction from the grid ----------------------------------------------
def test_curvature_is_exact_on_a_quadratic_with_unequal_spacing():
    assert tables.curvature((1.0, 2.0, 5.0), (3.0, 12.0, 75.0)) == pytest.approx(6.0, rel=1e-12)


def test_prediction_is_exact_on_a_quadratic_line():
    # f = 3 x^2 + x: linear interpolation is off by 3 h^2 / 4 at the middle of every interval
    axis = (1.0, 2.0, 4.0, 7.0)
    values = [(3 * x * x + x) * PICO for x in axis]
    found = tables.line_predictions(axis, values)
    for index in range(3):
        low, high = axis[index], axis[index + 1]
        middle = (low + high) / 2
        true = abs((values[index] + values[index + 1]) / 2 - (3 * middle ** 2 + middle) * PICO)
        assert true == pytest.approx(3 * (high - low) ** 2 / 4 * PICO, rel=1e-9, abs=0)
        level = max(0.02 * abs(values[index] + values[index + 1]) / 2, 0.8 * PICO)
        assert found[index] == pytest.approx(true / level, rel=1e-9)


def test_prediction_on_a_square_root_line_is_low_and_the_probe_still_cuts():
    # a knee: the one-sided second difference of the first interval sees the flatter points beyond it
    axis = (0.0, 1.0, 4.0, 9.0)
    law = lambda x: 40 * math.sqrt(x + 0.05) * PICO
    values = [law(x) for x in axis]
    predicted = tables.line_predictions(axis, values)[0]
    middle = 0.5
    error, bound = tables.misses((values[0] + values[1]) / 2, law(middle))
    assert predicted < error / bound
    assert error / bound > 1
    assert len(tables.refined(axis, {0: error / bound})) > len(axis)


@pytest.mark.parametrize("curvature, cut", [(1.0 - 1e-6, False), (1.0 + 1e-6, True)])
def test_prediction_just_under_and_past_the_floor(curvature, cut):
    # values near zero, so the 0.8 ps floor is the level; |f''| h^2 / 8 = 0.8 ps * curvature for h = 1
    bend = 8 * 0.8 * PICO * curvature
    axis = (0.0, 1.0, 2.0)
    values = [bend / 2 * x * x for x in axis]
    found = tables.line_predictions(axis, values)
    assert (found[0] > 1) is cut and (found[1] > 1) is cut


@pytest.mark.parametrize("share, cut", [(0.02 * (1 - 1e-6), False), (0.02 * (1 + 1e-6), True)])
def test_prediction_just_under_and_past_the_share(share, cut):
    # one interval of width 1 between values near 1 ns: the level is 2% of the middle value
    base = 1000 * PICO
    axis = (0.0, 1.0, 2.0)
    bend = 8 * share * base
    values = [base + bend / 2 * (x - 0.5) ** 2 - bend / 8 for x in axis]
    middle = (values[0] + values[1]) / 2
    found = tables.line_predictions(axis, values)
    assert found[0] == pytest.approx(bend / 8 / (0.02 * middle), rel=1e-9)
    assert (found[0] > 1) is cut


@pytest.mark.parametrize("values", [[0.0, 0.0, 0.0, 60 * PICO], [60 * PICO, 0.0, 0.0, 0.0]])
def test_prediction_of_an_interior_interval_takes_the_mean_curvature(values):
    # interval 1 has a flat triple on one side and a bent one (f'' = 60 ps) on the other, in both orders;
    # the end intervals see their one triple alone
    found = tables.line_predictions((0.0, 1.0, 2.0, 3.0), values)
    assert found[1] == pytest.approx(30 * PICO / 8 / (0.8 * PICO), rel=1e-9)
    bent = 2 if values[-1] else 0
    assert found[bent] == pytest.approx(60 * PICO / 8 / (0.8 * PICO), rel=1e-9)
    assert found[2 - bent] == 0.0


def test_predictions_take_the_worst_line_of_each_axis():
    transitions, loads = (0.0, 1.0, 2.0), (0.0, 1.0, 2.0)
    grid = [[0.0, 0.0, 0.0],
            [0.0, 0.0, 40 * PICO],
            [8 * PICO, 0.0, 0.0]]
    along_t, along_l = tables.predictions(transitions, loads, grid)
    # transition lines: load column 2 bends by 2 * (-40 - 40) ps over 2, column 0 by 8 ps
    assert along_t[0] == pytest.approx(abs(2 * ((-40 - 40) / 1) / 2) / 8 / 0.8, rel=1e-9)
    assert along_l[0] == pytest.approx(abs(2 * ((40 - 0) / 1 - 0) / 2) / 8 / 0.8, rel=1e-9)


@pytest.mark.parametrize("values", [[0.0, math.nan, 1e-12], [0.0, None, 1e-12], [0.0, "1e-12", 1e-12],
                                    [0.0, 1e-12]])
def test_prediction_of_a_garbled_line_fails(values):
    with pytest.raises(BenchError):
        tables.line_predictions((0.0, 1.0, 2.0), values)


# ---- parts, cut and refined ------------------------------------------------
@pytest.mark.parametrize("ratio, count", [(1.0001, 2), (4.0, 2), (4.0001, 3), (9.0, 3), (9.0001, 4)])
def test_parts(ratio, count):
    assert tables.parts(ratio) == count


@pytest.mark.parametrize("ratio", [1.0, 0.5, 0.0, -3.0, math.nan])
def test_parts_of_a_passing_ratio_fails(ratio):
    with pytest.raises(BenchError):
        tables.parts(ratio)


def test_cut_of_a_positive_interval_is_geometric():
    assert tables.cut(1e-12, 8e-12, 3) == pytest.approx([2e-12, 4e-12], rel=1e-12, abs=0)


def test_cut_of_an_interval_from_zero_is_arithmetic():
    assert tables.cut(0.0, 9e-15, 3) == pytest.approx([3e-15, 6e-15], rel=1e-12, abs=0)


def geometric(count):
    return tuple(1e-15 * 2 ** n for n in range(count))


def test_refined_axis_of_nineteen_gets_exactly_one_point():
    axis = geometric(19)
    found = tables.refined(axis, {3: 100.0})
    assert len(found) == tables.AXIS_POINTS == 20
    assert sorted(set(found) - set(axis)) == pytest.approx([math.sqrt(axis[3] * axis[4])], rel=1e-12, abs=0)


def test_refined_axis_of_twenty_is_full():
    assert tables.refined(geometric(20), {3: 100.0}) is None


@pytest.mark.parametrize("misses, cut_index", [({1: 5.0, 4: 3.0}, 1), ({4: 3.0, 1: 5.0}, 1),
                                               ({1: 3.0, 4: 5.0}, 4), ({4: 5.0, 1: 3.0}, 4)])
def test_refined_cuts_the_worst_interval_first_when_room_is_short(misses, cut_index):
    axis = geometric(18)
    added = sorted(set(tables.refined(axis, misses)) - set(axis))
    assert len(added) == 2
    assert all(axis[cut_index] < point < axis[cut_index + 1] for point in added)


# ---- slowest side state ----------------------------------------------------
@pytest.mark.parametrize("states", [
    {"!B": (20 * PICO, 50 * PICO), "B": (30 * PICO, 40 * PICO)},
    {"B": (30 * PICO, 40 * PICO), "!B": (20 * PICO, 50 * PICO)},
])
def test_slowest_takes_the_greatest_delay_and_the_greatest_slew(states):
    assert tables.slowest(states) == (30 * PICO, 50 * PICO)


@pytest.mark.parametrize("states", [
    {"!B": (30 * PICO, 50 * PICO), "B": (20 * PICO, 40 * PICO)},
    {"B": (20 * PICO, 40 * PICO), "!B": (30 * PICO, 50 * PICO)},
])
def test_slowest_of_one_state_ahead_on_both(states):
    assert tables.slowest(states) == (30 * PICO, 50 * PICO)


@pytest.mark.parametrize("states", [
    {},
    {"B": (None, 40 * PICO)},
    {"B": (30 * PICO, None)},
    {"B": (math.nan, 40 * PICO)},
    {"!B": (20 * PICO, 50 * PICO), "B": (30 * PICO, math.nan)},
])
def test_slowest_of_no_or_garbled_values_fails(states):
    with pytest.raises(BenchError):
        tables.slowest(states)
