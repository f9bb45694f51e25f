# ----------------------------------------------------------------------------
# test_fit.py : fit of pin capacitance under a resistive drive
# ----------------------------------------------------------------------------
import math
from dataclasses import replace

import pytest

from lucap import capacitance, fit
from lucap.benches import EdgeKey
from lucap.circuit import EDGE_START
from lucap.errors import BenchError, InputError
from simulation import pool

FEMTO = 1e-15
T = 0.282311e-9
GRID = tuple(point * 1e-9 for point in (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5))


def linear(intercept, slope):
    """A state whose C_eff rises linearly with R."""
    return lambda ohms: intercept + slope * ohms


def measure(states, resistances):
    return {state: {ohms: law(ohms) for ohms in resistances} for state, law in states.items()}


# ---- drive span ------------------------------------------------------------
def test_drive_resistance_is_k_t_over_c_ln_4():
    assert fit.drive_resistance(1.0, T, 2e-15) == pytest.approx(T / (2e-15 * math.log(4)), rel=1e-12)
    assert fit.proof_resistances(T, 2e-15) == pytest.approx([50910.6, 101821.2, 203642.4], rel=1e-5)
    assert fit.span(T, 2e-15) == pytest.approx((50910.6, 203642.4), rel=1e-5)


@pytest.mark.parametrize("share, transition, capacitance", [(0.0, T, 2e-15), (1.0, -T, 2e-15), (1.0, T, None),
                                                            (1.0, T, float("nan")), (True, T, 2e-15)])
def test_a_bad_drive_figure_fails(share, transition, capacitance):
    with pytest.raises(BenchError):
        fit.drive_resistance(share, transition, capacitance)


def test_fit_transitions_bracket_the_span_with_thirds_and_leave_out_the_reference():
    found = fit.fit_transitions(GRID, 0.5 * T, 2 * T, T)
    first, second, third = 0.122474e-9, 0.282311e-9, 0.650743e-9
    expected = [first, first + (second - first) / 3, first + 2 * (second - first) / 3,
                second + (third - second) / 3, second + 2 * (third - second) / 3, third]
    assert found == pytest.approx(expected, rel=1e-12, abs=0)
    assert not any(abs(point - T) <= 1e-6 * T for point in found)


def test_a_span_end_on_a_grid_point_is_bracketed_by_that_point():
    found = fit.fit_transitions(GRID, 0.122474e-9, 0.650743e-9, T)
    assert found[0] == pytest.approx(0.122474e-9, rel=1e-6, abs=0)
    assert found[-1] == pytest.approx(0.650743e-9, rel=1e-6, abs=0)
    assert len(found) == 6


def test_a_span_that_leaves_the_grid_fails():
    with pytest.raises(BenchError, match="leaves the kit grid"):
        fit.fit_transitions(GRID, 0.5 * T, 1.6e-9, T)
    with pytest.raises(BenchError, match="leaves the kit grid"):
        fit.fit_transitions(GRID, 0.005e-9, T, T)


@pytest.mark.parametrize("grid", [(), (T,), (T, None), (T, -1e-9)])
def test_a_garbled_grid_fails(grid):
    with pytest.raises((BenchError, InputError)):
        fit.fit_transitions(grid, 0.5 * T, 2 * T, T)


# ---- separation from the proof's R values ----------------------------------
@pytest.mark.parametrize("ohms, left_out", [(51000.0, True), (50999.0, True), (49000.0, True), (51001.0, False),
                                            (48999.0, False)])
def test_a_fit_r_within_2_percent_of_a_proof_r_is_left_out(ohms, left_out):
    assert fit.near(ohms, [50000.0]) is left_out


def test_no_first_pass_r_lies_within_2_percent_of_a_proof_r():
    # 0.02 fF above the seed puts R_2 of the proof on the fit point two thirds of the way from T to the
    # next grid point, which must then be dropped
    seed = 2e-15
    found = fit.fit_resistances(GRID, T, seed, seed)
    proof = fit.proof_resistances(T, seed)
    assert len(found) == 6
    assert not any(fit.near(ohms, proof) for ohms in found)
    target = (T + 2 * (0.650743e-9 - T) / 3) / (seed * math.log(4))
    nominal = 2 * T / (target * math.log(4))
    shifted = fit.fit_resistances(GRID, T, seed, nominal)
    assert len(shifted) == 5
    assert not any(fit.near(ohms, fit.proof_resistances(T, nominal)) for ohms in shifted)


def test_solve_drops_a_point_that_the_solved_nominal_puts_within_2_percent_of_a_proof_r():
    # one flat state of 2.13 fF: the nominal is 2.13 fF, and its R_2 lies 0.4% from the fit point at
    # two thirds of the interval above T, set from a 2 fF seed
    seed = 2e-15
    resistances = fit.fit_resistances(GRID, T, seed, seed)
    found, further = fit.solve(T, seed, measure({"1": lambda ohms: 2.13e-15}, resistances), 1, GRID)
    assert further is None
    assert found.nominal == pytest.approx(2.13e-15, rel=1e-9, abs=0)
    target = (T + 2 * (0.650743e-9 - T) / 3) / (seed * math.log(4))
    assert found.left_out == pytest.approx([target], rel=1e-9)
    assert abs(found.proof[2] / target - 1) < fit.SEPARATION
    assert len(found.left_out) == 1
    assert fit.near(found.left_out[0], found.proof)
    assert found.left_out[0] not in found.used
    assert not any(fit.near(ohms, found.proof) for ohms in found.used)


# ---- curves and interpolation ----------------------------------------------
CURVE = [(10e3, 1.00e-15), (20e3, 1.10e-15), (40e3, 1.16e-15), (80e3, 1.19e-15)]


@pytest.mark.parametrize("ohms, expected", [
    (15e3, 1.05e-15),                   # off the points, first interval
    (30e3, 1.13e-15),                   # second interval
    (60e3, 1.175e-15),                  # last interval
    (10e3, 1.00e-15), (80e3, 1.19e-15),
    (100e3, 1.205e-15),                 # past the last point, along the last interval
    (5e3, 0.95e-15)])
def test_interpolation_in_r(ohms, expected):
    assert fit.interpolate(CURVE, ohms) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss: extent(bump, 15e3, 60e3) gives (1.1e-15, 1.3e-15) F "
                                        "against the expected (1.15e-15, 1.3e-15) F, as the 1.1 fF point at "
                                        "40 kohm lies inside the span")
def test_extent_takes_the_span_ends_and_the_points_inside():
    assert fit.extent(CURVE, 15e3, 60e3) == pytest.approx((1.05e-15, 1.175e-15), rel=1e-12, abs=0)
    bump = [(10e3, 1.0e-15), (20e3, 1.3e-15), (40e3, 1.1e-15), (80e3, 1.2e-15)]
    assert fit.extent(bump, 15e3, 60e3) == pytest.approx((1.15e-15, 1.3e-15), rel=1e-12, abs=0)


def test_extent_of_a_bump_holds_the_dip_inside_the_span():
    # by hand: 1.15 fF at both ends of the span, 1.3 fF at 20 kohm and 1.1 fF at 40 kohm inside it
    bump = [(10e3, 1.0e-15), (20e3, 1.3e-15), (40e3, 1.1e-15), (80e3, 1.2e-15)]
    assert fit.extent(bump, 15e3, 60e3) == pytest.approx((1.1e-15, 1.3e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("first, second", [(1.0e-15, 1.2e-15), (1.2e-15, 1.0e-15)])
def test_mid_range_and_predicted_error_take_either_order(first, second):
    least, greatest, value, predicted = fit.spread(first, second)
    assert (least, greatest) == (1.0e-15, 1.2e-15)
    assert value == pytest.approx(1.1e-15, rel=1e-12, abs=0)
    assert predicted == pytest.approx(0.2 / 2.2, rel=1e-12)


@pytest.mark.parametrize("points", [{10e3: 1e-15}, {10e3: 1e-15, 20e3: None}, {10e3: 1e-15, 20e3: "1e-15"},
                                    {10e3: 1e-15, 20e3: float("nan")}, {10e3: 1e-15, 20e3: -1e-15},
                                    {10e3: 1e-15, -20e3: 1e-15}, [(10e3, 1e-15), (10e3, 2e-15)]])
def test_a_missing_or_garbled_curve_fails(points):
    with pytest.raises(BenchError):
        fit.curve(points, "state 1")


# ---- turns over the span --------------------------------------------------
def test_a_curve_that_falls_and_rises_turns():
    points = [(10e3, 1.00e-15), (20e3, 1.05e-15), (40e3, 1.03e-15), (80e3, 1.08e-15)]
    assert fit.turns(points)
    assert fit.turning_points(points) == [(20e3, 1.05e-15), (40e3, 1.03e-15)]


@pytest.mark.parametrize("dip, turned", [(0.999e-3, False), (1.001e-3, True)])
def test_a_reversal_just_past_the_noise_share_turns(dip, turned):
    top = 1.05e-15
    points = [(10e3, 1.00e-15), (20e3, top), (40e3, top * (1 - dip)), (80e3, 1.08e-15)]
    assert fit.turns(points) is turned


def test_a_slow_turn_in_steps_each_below_the_noise_share_turns():
    # a2111oi_2 D1 falling in state A1&A2&!B1&!C1, measured: up 0.17%, then down 0.24% in steps of 0.1% or less
    points = [(27.23e3, 3.24279e-15), (39.08e3, 3.24685e-15), (50.93e3, 3.24831e-15), (90.08e3, 3.24664e-15),
              (117.4e3, 3.24369e-15), (144.7e3, 3.24039e-15)]
    assert fit.turns(points)
    assert fit.turning_points(points) == [(50.93e3, 3.24831e-15)]


def test_a_hump_within_the_noise_share_does_not_turn():
    # nor4b_1 B falling in state A&!C&D_N, measured: 0.05% up and 0.05% down
    points = [(53.78e3, 1.5140e-15), (77.18e3, 1.5146e-15), (100.6e3, 1.5147e-15), (177.9e3, 1.5146e-15),
              (231.8e3, 1.5143e-15), (285.8e3, 1.5139e-15)]
    assert not fit.turns(points)


@pytest.mark.parametrize("points", [CURVE, [(ohms, 2.4e-15 - value) for ohms, value in CURVE]])
def test_a_rising_or_a_falling_curve_does_not_turn(points):
    assert not fit.turns(points)
    assert fit.turning_points(points) == []


# a2111oi_2 D1 falling in state A1&A2&!B1&!C1 at its six first-pass R values, measured in run 6835ef8
A2111OI_STATE = "A1&A2&!B1&!C1"
A2111OI_SEED = 3.2445e-15
A2111OI = (3.24279e-15, 3.24685e-15, 3.24831e-15, 3.24664e-15, 3.24369e-15, 3.24039e-15)


def fixed_point_below_the_top(greatest, points):
    """Hand value of the nominal whose least lies on the interval from points[0] to points[1] at R_2:
    2 C = greatest + y(2 T / (C ln 4)) with y linear, so 2 C^2 - B C - s k = 0."""
    (x0, y0), (x1, y1) = points
    slope, k = (y1 - y0) / (x1 - x0), 2 * T / math.log(4)
    base = greatest + y0 - slope * x0
    return (base + math.sqrt(base ** 2 + 8 * slope * k)) / 4


def test_a_turning_curve_is_written_at_the_mid_range_of_its_least_and_greatest():
    resistances = fit.fit_resistances(GRID, T, A2111OI_SEED, A2111OI_SEED)
    assert resistances == pytest.approx([27.23e3, 39.08e3, 50.93e3, 90.08e3, 117.4e3, 144.7e3], rel=1e-3)
    found, further = fit.solve(T, A2111OI_SEED, {A2111OI_STATE: dict(zip(resistances, A2111OI))}, 1, GRID)
    assert further is None
    state = found.states[A2111OI_STATE]
    assert state.turns

    # greatest at the third point, least at R_2 on the fifth interval
    hand = fixed_point_below_the_top(A2111OI[2], list(zip(resistances, A2111OI))[4:6])
    assert found.nominal == pytest.approx(hand, rel=1e-9, abs=0)
    assert resistances[4] < found.high < resistances[5]
    assert state.greatest == A2111OI[2]
    assert state.value == pytest.approx((state.least + state.greatest) / 2, rel=1e-12, abs=0)

    # by hand: R_2 = 125.49 kohm, where C_eff is 3.24271 fF, and (3.24271 + 3.24831) / 2 = 3.24551 fF
    assert found.high == pytest.approx(125.49e3, abs=5)
    assert state.least * 1e15 == pytest.approx(3.24271, abs=5e-6)
    assert state.value * 1e15 == pytest.approx(3.24551, abs=5e-6)


def test_the_extra_r_values_lie_at_the_middle_of_the_intervals_around_the_turn():
    resistances = fit.fit_resistances(GRID, T, A2111OI_SEED, A2111OI_SEED)
    found, _ = fit.solve(T, A2111OI_SEED, {A2111OI_STATE: dict(zip(resistances, A2111OI))}, 1, GRID)
    extra = fit.turn_resistances(found)
    assert extra == pytest.approx([(resistances[1] + resistances[2]) / 2, (resistances[2] + resistances[3]) / 2],
                                  rel=1e-12)
    assert not any(fit.near(ohms, found.proof) for ohms in extra)
    assert not any(fit.near(ohms, resistances, fit.SAME_POINT) for ohms in extra)


SEED = 2e-15
FIRST = fit.fit_resistances(GRID, T, SEED, SEED)


def turned(values, extra=None):
    """The fit of one state with C_eff values at the first pass's R values, and at the extra ones if given.
    Each end interval is flat, so C_eff at the span's ends is the end value whatever the nominal."""
    measured = dict(zip(FIRST, values))
    measured.update(extra or {})
    return fit.solve(T, SEED, {"1": measured}, 1, GRID, sorted(extra or {}))


@pytest.mark.parametrize("values, least, greatest", [
    ((1.98, 1.98, 2.03, 2.01, 1.99, 1.99), 1.98, 2.03),       # top inside, left end the least
    ((1.99, 1.99, 2.03, 2.01, 1.98, 1.98), 1.98, 2.03),       # top inside, right end the least
    ((2.02, 2.02, 1.97, 1.99, 2.01, 2.01), 1.97, 2.02),       # bottom inside, left end the greatest
    ((2.01, 2.01, 1.97, 1.99, 2.02, 2.02), 1.97, 2.02)])      # bottom inside, right end the greatest
def test_a_turn_at_the_greatest_or_the_least_is_written_at_the_mid_range(values, least, greatest):
    found, further = turned([value * FEMTO for value in values])
    assert further is None
    assert FIRST[0] < found.low < FIRST[1] and FIRST[4] < found.high < FIRST[5]
    state = found.states["1"]
    assert state.turns
    assert (state.least, state.greatest) == pytest.approx((least * FEMTO, greatest * FEMTO), rel=1e-12, abs=0)
    assert state.value == pytest.approx((least + greatest) / 2 * FEMTO, rel=1e-12, abs=0)
    assert found.nominal == pytest.approx(state.value, rel=1e-9, abs=0)
    assert fit.turn_resistances(found) == pytest.approx([(FIRST[1] + FIRST[2]) / 2, (FIRST[2] + FIRST[3]) / 2],
                                                        rel=1e-12)


@pytest.mark.parametrize("middle, greatest", [(2.035, 2.035), (2.025, 2.03)])
def test_the_extra_points_set_the_greatest_where_they_pass_the_turn(middle, greatest):
    values = [value * FEMTO for value in (1.98, 1.98, 2.03, 2.01, 1.99, 1.99)]
    found, _ = turned(values)
    first, second = fit.turn_resistances(found)
    found, further = turned(values, {first: middle * FEMTO, second: 2.02 * FEMTO})
    assert further is None
    state = found.states["1"]
    assert state.turns and found.extra == [first, second]
    assert state.greatest == pytest.approx(greatest * FEMTO, rel=1e-12, abs=0)
    assert state.value == pytest.approx((1.98 + greatest) / 2 * FEMTO, rel=1e-12, abs=0)
    assert found.used == sorted(FIRST + [first, second])


def test_an_extra_r_within_2_percent_of_a_proof_r_is_left_out():
    # a nominal that puts R_1 of the proof on the middle of the interval above the top, which is dropped
    middle = (FIRST[2] + FIRST[3]) / 2
    nominal = T / (middle * math.log(4))
    values = [nominal - 0.02 * FEMTO] * 2 + [nominal + 0.02 * FEMTO] + [nominal] + [nominal - 0.02 * FEMTO] * 2
    found, _ = turned(values)
    assert found.nominal == pytest.approx(nominal, rel=1e-9, abs=0)
    assert fit.near(middle, found.proof)
    assert fit.turn_resistances(found) == pytest.approx([(FIRST[1] + FIRST[2]) / 2], rel=1e-12)


def test_every_turn_of_a_wobble_is_refined_once():
    wobble = [2e-15 * (1 + (0.02 if position % 2 else 0.0)) for position in range(len(FIRST))]
    found, further = turned(wobble)
    assert further is None and found.states["1"].turns
    middles = [(first + second) / 2 for first, second in zip(FIRST, FIRST[1:])]
    assert fit.turn_resistances(found) == pytest.approx(middles, rel=1e-12)


@pytest.mark.parametrize("garbled", [float("nan"), None, "2.03e-15"])
def test_a_garbled_value_at_an_extra_r_fails(garbled):
    values = [value * FEMTO for value in (1.98, 1.98, 2.03, 2.01, 1.99, 1.99)]
    found, _ = turned(values)
    first, second = fit.turn_resistances(found)
    with pytest.raises(BenchError, match="C_eff at an R"):
        turned(values, {first: garbled, second: 2.02 * FEMTO})


@pytest.mark.parametrize("states", [{"1": linear(1.8e-15, 1e-21)}, {"1": linear(2.2e-15, -1e-21)}])
def test_a_monotonic_curve_asks_for_no_extra_r(states):
    found, further = fit.solve(T, SEED, measure(states, FIRST), 1, GRID)
    assert further is None and found.extra == []
    assert not found.states["1"].turns
    assert fit.turn_resistances(found) == []


# ---- fixed point -----------------------------------------------------------
def test_the_nominal_of_a_linear_curve_equals_the_hand_value():
    # C(R) = a + b R has the mid-range a + b (R_0.5 + R_2) / 2 = a + 1.25 b T / (C ln 4) over the span
    # of C, so C solves C^2 - a C - 1.25 b T / ln 4 = 0
    intercept, slope = 1.8e-15, 1e-21
    hand = (intercept + math.sqrt(intercept ** 2 + 4 * 1.25 * slope * T / math.log(4))) / 2
    seed = 1.8e-15
    resistances = fit.fit_resistances(GRID, T, seed, seed)
    found, further = fit.solve(T, seed, measure({"1": linear(intercept, slope)}, resistances), 1, GRID)
    assert further is None
    assert found.nominal == pytest.approx(hand, rel=1e-9, abs=0)
    low, high = fit.span(T, found.nominal)
    state = found.states["1"]
    assert (state.least, state.greatest) == pytest.approx((intercept + slope * low, intercept + slope * high),
                                                          rel=1e-9, abs=0)
    assert state.predicted == pytest.approx(slope * (high - low) / (2 * intercept + slope * (low + high)), rel=1e-9)


def test_the_nominal_is_the_greatest_mid_range_over_the_states():
    seed = 1.9e-15
    resistances = fit.fit_resistances(GRID, T, seed, seed)
    states = {"high": linear(1.9e-15, 1e-21), "low": linear(1.5e-15, 2e-21)}
    for order in (states, dict(reversed(list(states.items())))):
        found, _ = fit.solve(T, seed, measure(order, resistances), 1, GRID)
        assert found.nominal == pytest.approx(found.states["high"].value, rel=1e-9, abs=0)
        assert found.states["low"].value < found.states["high"].value
        low, high = found.low, found.high
        assert found.states["low"].value == pytest.approx(1.5e-15 + 2e-21 * (low + high) / 2, rel=1e-9, abs=0)


def test_states_measured_at_different_r_values_fail():
    seed = 2e-15
    resistances = fit.fit_resistances(GRID, T, seed, seed)
    measured = measure({"a": linear(2e-15, 0), "b": linear(1.9e-15, 0)}, resistances)
    del measured["b"][resistances[2]]
    with pytest.raises(BenchError, match="R values of the other states"):
        fit.solve(T, seed, measured, 1, GRID)


# ---- second pass -----------------------------------------------------------
def test_a_span_outside_the_first_pass_asks_for_a_second():
    # the pin reads 1.4 times its stiff-ramp seed, so the span moves below the first pass's R values
    seed = 2e-15
    first = fit.fit_resistances(GRID, T, seed, seed)
    flat = lambda ohms: 2.8e-15
    found, further = fit.solve(T, seed, measure({"1": flat}, first), 1, GRID)
    assert found is None and further
    assert not any(fit.near(ohms, first, fit.SAME_POINT) for ohms in further)
    assert not any(fit.near(ohms, fit.proof_resistances(T, 2.8e-15)) for ohms in further)
    found, further = fit.solve(T, seed, measure({"1": flat}, first + further), 2, GRID)
    assert further is None
    assert found.nominal == pytest.approx(2.8e-15, rel=1e-9, abs=0)
    assert found.passes == 2
    assert min(found.used) <= found.low and max(found.used) >= found.high


def test_a_span_still_outside_after_the_second_pass_fails():
    seed = 2e-15
    first = fit.fit_resistances(GRID, T, seed, seed)
    with pytest.raises(BenchError, match="did not settle in the second pass"):
        fit.solve(T, seed, measure({"1": lambda ohms: 2.8e-15}, first), 2, GRID)


def test_no_state_fails():
    with pytest.raises(BenchError):
        fit.solve(T, 2e-15, {}, 1, GRID)


# ---- step bench ------------------------------------------------------------
def test_step_bench_drives_an_input_through_its_series_resistor(nor4b_setup):
    key = EdgeKey("A", (("B", 0), ("C", 1), ("D_N", 0)), False)
    bench = fit.step_bench(nor4b_setup, key, 46500.0, {"Y": 8.311e-15}, 1.6e-15)
    commands = list(bench.commands)
    assert bench.circuit == nor4b_setup.main and bench.figures == ("t50",) and bench.kind == "fit"
    assert "alter @VA[pwl] = [ 0 1.8 2e-11 1.8 2.1e-11 0 1 0 2 0 3 0 4 0 5 0 ]" in commands
    assert [command for command in commands if command.startswith("alter RSER_")] == [
        "alter RSER_A = 46500", "alter RSER_B = 0.001", "alter RSER_C = 0.001", "alter RSER_D_N = 0.001"]
    assert "alter CLOAD_Y = 8.311e-15" in commands
    assert commands[-2:] == ["tran 1.488e-12 4.674e-10 0 1.488e-12", "meas tran t50 when v(A)=0.9 fall=1"]


def test_step_bench_drives_a_three_state_output_by_its_pull_at_one_over_r(ebufn_setup):
    key = EdgeKey("Z", (("A", 0), ("TE_B", 1)), True)
    bench = fit.step_bench(ebufn_setup, key, 5000.0, {"Z": 10.25e-15}, 13e-15)
    commands = list(bench.commands)
    assert "alter @VDC_o_Z[pwl] = [ 0 0.0002 1 0.0002 2 0.0002 3 0.0002 4 0.0002 5 0.0002 6 0.0002 7 0.0002 ]" \
        in commands
    assert "alter @VDR_o_Z[pwl] = [ 0 0 2e-11 0 2.1e-11 1.8 1 1.8 2 1.8 3 1.8 4 1.8 5 1.8 ]" in commands
    assert "alter CLOAD_Z = 1e-21" in commands
    assert [command for command in commands if command.startswith("alter RSER_")] == [
        "alter RSER_A = 0.001", "alter RSER_TE_B = 0.001"]
    assert commands[-1] == "meas tran t50 when v(Z)=0.9 rise=1"


@pytest.mark.parametrize("ohms, capacitance, step", [(1000.0, 1e-15, "2e-14"), (1001.0, 1e-15, "2.002e-14"),
                                                      (999.0, 1e-15, "2e-14"), (100e3, 1e-15, "2e-12"),
                                                      (100e3, 0.99e-15, "1.98e-12"), (101e3, 1e-15, "2e-12")])
def test_the_step_lies_from_20_fs_to_2_ps(ohms, capacitance, step):
    tran = fit.step_commands("A", True, ohms, capacitance, 1.8)[0]
    assert tran.split()[1] == tran.split()[4] == step


@pytest.mark.parametrize("pin, ohms, error", [("X", 2000.0, InputError), ("A", 0.0, BenchError),
                                              ("A", float("nan"), BenchError)])
def test_step_bench_refuses_an_unknown_pin_or_a_bad_resistance(nor4b_setup, pin, ohms, error):
    with pytest.raises(error):
        fit.step_bench(nor4b_setup, EdgeKey(pin, (("B", 0),), True), ohms, {"Y": 8.3e-15}, 1.6e-15)


def test_effective_capacitance_is_t50_less_half_the_ramp_over_r_ln_2():
    t50 = EDGE_START + fit.RAMP / 2 + 2000 * 2e-15 * math.log(2)
    assert fit.effective_capacitance({"t50": t50}, 2000) == pytest.approx(2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("figures", [{}, {"t50": None}, {"t50": "3e-11"}, {"t50": float("nan")}, {"t50": True},
                                     {"t50": EDGE_START}, None])
def test_a_missing_or_garbled_t50_fails(figures):
    with pytest.raises(BenchError):
        fit.effective_capacitance(figures, 2000)


# ---- linear capacitor in ngspice -------------------------------------------
CAPACITOR = 2e-15


@pytest.fixture(scope="module")
def capacitor_runs(pool):
    """The fit bench on nor4b_1's main circuit with a 2 fF capacitor in place of the cell, and on ebufn_8's
    with 2 fF on Z, at every fit R of a 2 fF pin, both edges."""
    from simulation import bare_capacitor, setup
    plan = []
    for short, pin, state in (("nor4b_1", "A", (("B", 0), ("C", 0), ("D_N", 0))),
                              ("ebufn_8", "Z", (("A", 0), ("TE_B", 1)))):
        bare = bare_capacitor(setup(short), pin, CAPACITOR)
        # with the cell gone the inner nets have no DC path, so each is tied down
        ties = [f"RTIE_{node} {node} 0 1e9" for net, node in setup(short).nodes.items() if net in setup(short).inner]
        circuit = replace(bare, name=bare.name + ".tied", lines=bare.lines[:-1] + tuple(ties) + (".end",))
        for ohms in fit.fit_resistances(GRID, T, CAPACITOR, CAPACITOR):
            for rising in (True, False):
                bench = fit.step_bench(setup(short), EdgeKey(pin, state, rising), ohms, {}, CAPACITOR)
                plan.append(((pin, ohms, rising), replace(bench, circuit=circuit)))
    return dict(zip([entry for entry, _ in plan], pool.run([bench for _, bench in plan])))


def test_a_linear_capacitor_gives_r_c_ln_2_at_every_fit_r(capacitor_runs):
    from simulation import figures
    assert len(capacitor_runs) == 24
    for (pin, ohms, rising), outcome in capacitor_runs.items():
        value = fit.effective_capacitance(figures(outcome), ohms)
        text = (f"{pin} {'rise' if rising else 'fall'} through {ohms / 1e3:.4g} kohm: C_eff {value / FEMTO:.5f} fF "
                f"({(value / CAPACITOR - 1) * 100:+.4f}%) against {CAPACITOR / FEMTO:g} fF")
        print(text)
        assert abs(value / CAPACITOR - 1) <= 1e-3, text


# ---- fit of one pin and edge in the flow -----------------------------------
def driven(bench):
    return next(float(command.split()[-1]) for command in bench.commands if command.startswith("alter RSER_A ="))


def loaded(bench):
    return next(float(command.split()[-1]) for command in bench.commands if command.startswith("alter CLOAD_Y ="))


class FakePool:
    """Answers each fit bench at once with the 50% time of a pin whose C_eff follows law(R)."""

    def __init__(self, law, garble=None, by_load=None):
        self.law, self.garble, self.benches, self.by_load = law, garble, [], by_load

    def submit(self, bench, done, urgent=False):
        from lucap.engine.pool import Result
        self.benches.append(bench)
        ohms = driven(bench)
        farads = self.by_load(ohms, loaded(bench)) if self.by_load else self.law(ohms)
        t50 = EDGE_START + fit.RAMP / 2 + ohms * farads * math.log(2)
        garbled = self.garble is not None and abs(ohms / self.garble - 1) < 1e-9
        found = {"t50": float("nan")} if garbled else {"t50": t50}
        done(Result(bench.label, found))


def flow_result(nor4b_setup, other_loads=None):
    from types import SimpleNamespace
    keys = [EdgeKey("A", (("B", 0), ("C", 0), ("D_N", level)), True) for level in (0, 1)]
    # stiff-ramp delay capacitances of 2.0 fF and 1.9 fF, as charges to the 50% point
    edges = {(key, "loaded"): {"q_half": -value * 0.9, "q_full": -value * 1.8} for key, value in zip(keys, (2.0e-15, 1.9e-15))}
    result = SimpleNamespace(setup=nor4b_setup, edges=edges, grid=GRID, transition=T, loads={"Y": 8.311e-15},
                             other_loads=other_loads or {}, fits={}, error="")
    return result, keys


# ---- load interval -----------------------------------------------------------
LIGHT, HEAVY = 3.1e-15, 8.311e-15


def by_load(ohms, farads):
    """C_eff that rises with R, and by 6% more at the light load than at the heavy one."""
    return (2.0e-15 + 1e-21 * ohms) * (1.06 if farads < 5e-15 else 1.0)


def test_the_fit_runs_every_r_at_both_ends_of_the_load_interval(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup, {"Y": LIGHT})
    pool = FakePool(None, by_load=by_load)
    FitGroup(result, keys).start(pool)
    assert not result.error
    assert len(pool.benches) == 24
    assert sorted({loaded(bench) for bench in pool.benches}) == [LIGHT, HEAVY]
    assert len({bench.label for bench in pool.benches}) == 24


def test_the_written_value_is_the_mid_range_over_both_loads_and_the_span(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup, {"Y": LIGHT})
    pool = FakePool(None, by_load=by_load)
    FitGroup(result, keys).start(pool)
    found = result.fits[("A", True)]
    # C_eff rises with R, so the least lies at the heavy load and R_0.5, the greatest at the light load and R_2
    least, greatest = by_load(found.low, HEAVY), by_load(found.high, LIGHT)
    for state in found.states.values():
        assert state.least == pytest.approx(least, rel=1e-9, abs=0)
        assert state.greatest == pytest.approx(greatest, rel=1e-9, abs=0)
        assert state.value == pytest.approx((least + greatest) / 2, rel=1e-9, abs=0)
        assert len(state.loads) == 2
    assert found.nominal == pytest.approx((least + greatest) / 2, rel=1e-6, abs=0)


def test_the_greater_load_can_give_the_greater_c_eff_too(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup, {"Y": LIGHT})
    pool = FakePool(None, by_load=lambda ohms, farads: (2.0e-15 + 1e-21 * ohms) * (0.94 if farads < 5e-15 else 1.0))
    FitGroup(result, keys).start(pool)
    found = result.fits[("A", True)]
    state = found.states["!B&!C&!D_N"]
    assert state.least == pytest.approx((2.0e-15 + 1e-21 * found.low) * 0.94, rel=1e-9, abs=0)
    assert state.greatest == pytest.approx(2.0e-15 + 1e-21 * found.high, rel=1e-9, abs=0)


def test_a_state_measured_at_one_load_only_fails_the_fit():
    measured = {"1": {40e3: 2.0e-15, 90e3: 2.05e-15, 210e3: 2.1e-15}}
    with pytest.raises(BenchError, match="not measured"):
        fit.solve(T, 2e-15, measured, 1, GRID, groups={"1": ["1", "1 at Y 3.1 fF"]})


def test_a_curve_of_no_state_fails_the_fit():
    measured = {"1": {40e3: 2.0e-15, 90e3: 2.05e-15}, "stray": {40e3: 2.0e-15, 90e3: 2.05e-15}}
    with pytest.raises(BenchError, match="belongs to no state"):
        fit.solve(T, 2e-15, measured, 1, GRID, groups={"1": ["1"]})


@pytest.mark.parametrize("grid, target, expected", [
    ([0.5, 1.3, 3.6, 9.5, 25.4], 10.0, (9.5, 25.4)),      # target above a grid point
    ([0.5, 1.4, 3.9, 10.9, 30.4], 10.0, (3.9, 10.9)),     # below one
    ([0.5, 1.4, 3.9, 10.0, 30.4], 10.0, (10.0, 30.4)),    # on one: the interval above it
    ([12.0, 20.0, 40.0], 10.0, (12.0, 20.0)),             # grid starts above the target
    ([1.0, 2.0, 4.0], 10.0, (2.0, 4.0)),                  # grid ends below it
    ([30.4, 0.5, 10.9, 3.9, 1.4], 10.0, (3.9, 10.9)),     # unsorted
])
def test_the_load_interval_holds_the_target(grid, target, expected):
    assert capacitance.interval(grid, target) == expected


def test_a_load_grid_of_one_point_fails():
    with pytest.raises(InputError):
        capacitance.interval([10.0], 10.0)


def test_the_flow_writes_the_fit_of_a_pin_and_edge(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup)
    pool = FakePool(lambda ohms: 2.0e-15 + 1e-21 * ohms)
    FitGroup(result, keys).start(pool)
    assert not result.error
    found = result.fits[("A", True)]
    assert found.passes == 1 and len(pool.benches) == 12
    assert set(found.states) == {"!B&!C&!D_N", "!B&!C&D_N"}


def test_a_monotonic_fit_keeps_its_r_values_and_benches(nor4b_setup):
    from lucap.characterise import FitGroup
    from lucap.engine.deck import number
    result, keys = flow_result(nor4b_setup)
    pool = FakePool(lambda ohms: 2.0e-15 + 1e-21 * ohms)
    FitGroup(result, keys).start(pool)
    found = result.fits[("A", True)]
    first = fit.fit_resistances(GRID, T, 2.0e-15, 2.0e-15)
    assert [bench.label.rsplit("/", 1)[1] for bench in pool.benches] == [number(ohms) for ohms in first] * 2
    assert sorted(found.used + found.left_out) == first and found.extra == []
    assert not any(state.turns for state in found.states.values())


def hump(ohms):
    """C_eff that tops out near 85 kohm, inside the span of a 2 fF pin, by 1%."""
    return 2.0e-15 + 2e-17 * max(0.0, 1 - abs(ohms - 85e3) / 60e3)


def test_a_fit_that_turns_runs_one_pass_at_the_middles_and_writes_its_value(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup)
    pool = FakePool(hump)
    FitGroup(result, keys).start(pool)
    assert not result.error
    found = result.fits[("A", True)]
    first = fit.fit_resistances(GRID, T, 2.0e-15, 2.0e-15)
    middles = [(first[1] + first[2]) / 2, (first[2] + first[3]) / 2]
    assert found.extra == pytest.approx(middles, rel=1e-12)
    assert [driven(bench) for bench in pool.benches[12:]] == pytest.approx(middles * 2, rel=1e-9)
    assert len(pool.benches) == 16 and found.passes == 1
    assert not any(fit.near(ohms, found.proof) for ohms in found.used)

    # the curve still turns after the extra pass and is taken as it stands
    for state in found.states.values():
        assert state.turns
        assert state.greatest == pytest.approx(hump(first[2]), rel=1e-6, abs=0)
        assert state.value == pytest.approx((state.least + state.greatest) / 2, rel=1e-12, abs=0)


def test_a_garbled_t50_at_an_extra_r_fails_the_fit_and_writes_no_value(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup)
    first = fit.fit_resistances(GRID, T, 2.0e-15, 2.0e-15)
    pool = FakePool(hump, garble=(first[2] + first[3]) / 2)
    FitGroup(result, keys).start(pool)
    assert "t50 is missing or garbled" in result.error
    assert len(pool.benches) == 16
    assert result.fits == {}


def test_a_fit_that_does_not_settle_in_the_second_pass_writes_no_value(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup)
    # 2.8 fF against a 2 fF seed moves the span below the first pass, and below 40 kohm C_eff climbs so
    # steeply that the second pass's span moves below its own R values too
    pool = FakePool(lambda ohms: 2.8e-15 + max(0.0, 40e3 - ohms) * 3e-19)
    FitGroup(result, keys).start(pool)
    assert "did not settle in the second pass" in result.error
    assert len(pool.benches) == 24
    assert result.fits == {}


def test_a_garbled_t50_fails_the_fit_and_writes_no_value(nor4b_setup):
    from lucap.characterise import FitGroup
    result, keys = flow_result(nor4b_setup)
    ohms = fit.fit_resistances(GRID, T, 2.0e-15, 2.0e-15)[2]
    FitGroup(result, keys).start(FakePool(lambda value: 2.0e-15, garble=ohms))
    assert "t50 is missing or garbled" in result.error
    assert result.fits == {}


# ---- series resistors of the circuits --------------------------------------
def test_every_circuit_drives_its_inputs_through_series_resistors(nor4b_setup):
    from lucap.circuit import SIDE_RESISTANCE, series_inputs
    for circuit in (nor4b_setup.main, nor4b_setup.breakdown):
        start = circuit.lines.index("VA src_A 0 PWL(0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0)")
        assert circuit.lines[start:start + 8] == tuple(series_inputs(["A", "B", "C", "D_N"]))
    assert series_inputs(["TE_B"]) == ["VTE_B src_TE_B 0 PWL(0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0)",
                                       f"RSER_TE_B src_TE_B TE_B {SIDE_RESISTANCE:g}"]


def test_every_bench_sets_every_series_resistor_again(nor4b_setup):
    # a worker keeps its circuit between benches, so a fit bench's R must not reach the next bench
    levels = {"A": 0.0, "B": 0.0, "C": 1.8, "D_N": 0.0}
    commands = nor4b_setup.preamble(levels)
    assert [command for command in commands if command.startswith("alter RSER_")] == [
        "alter RSER_A = 0.001", "alter RSER_B = 0.001", "alter RSER_C = 0.001", "alter RSER_D_N = 0.001"]


@pytest.mark.parametrize("grid, reference, other", [
    ((0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232), 0.00952062, 0.0254232),     # nearer end below
    ((0.0005, 0.0013962800, 0.0038992100, 0.0108888, 0.0304076), 0.0108888, 0.0038992100),  # nearer end above
    ((0.0005, 0.0015110230, 0.0102496, 0.0112606, 0.0417036), 0.0102496, 0.0015110230),   # target just below
    ((0.0102496, 0.0112606, 0.0417036), 0.0102496, 0.0112606),                              # grid above it
])
def test_the_other_load_is_the_far_end_of_the_interval_in_farads(grid, reference, other):
    from types import SimpleNamespace
    from lucap.characterise import other_loads, reference_point
    setup = SimpleNamespace(header=SimpleNamespace(capacitance_unit=1e-12, time_unit=1e-9),
                            cell=SimpleNamespace(outputs=["Y"]))
    grids = {"Y": ((0.282311,), grid)}
    _, loads = reference_point(None, setup, grids)
    ends = other_loads(setup, grids)
    assert loads["Y"] == pytest.approx(reference * 1e-12, rel=1e-12, abs=0)
    assert ends["Y"] == pytest.approx(other * 1e-12, rel=1e-12, abs=0)
    assert ends["Y"] != pytest.approx(loads["Y"], rel=1e-6, abs=0)
