# ----------------------------------------------------------------------------
# test_unseen.py : finished tables judged at unseen points
# ----------------------------------------------------------------------------
import dataclasses
import math
from types import SimpleNamespace

import pytest

from lucap import arcs, unseen
from lucap.engine.pool import Result
from lucap.errors import BenchError

PICO = 1e-12
FEMTO = 1e-15
TRANSITIONS = (10 * PICO, 40 * PICO, 160 * PICO)
LOADS = (1 * FEMTO, 3 * FEMTO, 12 * FEMTO)
STATE = (("B", 1),)
OTHER = (("B", 0),)

# ---- a 3x3 table whose corners all differ, with a cross term ---------------
VALUES = [[20.0, 26.0, 50.0],
          [23.0, 31.0, 58.0],
          [35.0, 47.0, 90.0]]


def on(value, axis):
    return any(math.isclose(value, point, rel_tol=1e-9) for point in axis)


# ---- points ----------------------------------------------------------------
def test_points_sit_at_quarters_off_every_grid_line_and_no_cell_centre():
    found = unseen.points(TRANSITIONS, LOADS)
    assert len(found) == 4 * 2 * 2
    centres_t = [(a + b) / 2 for a, b in zip(TRANSITIONS, TRANSITIONS[1:])]
    centres_l = [(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])]
    for t, l in found:
        assert not on(t, TRANSITIONS) and not on(l, LOADS)
        assert not (on(t, centres_t) and on(l, centres_l))
    for hand in ((17.5 * PICO, 1.5 * FEMTO), (32.5 * PICO, 2.5 * FEMTO), (130 * PICO, 9.75 * FEMTO)):
        assert any(math.isclose(t, hand[0]) and math.isclose(l, hand[1]) for t, l in found)


# ---- misses ----------------------------------------------------------------
@pytest.mark.parametrize("simulated, error, missed", [
    (100.0, 5.01, True),     # share bound 5 ps
    (100.0, -5.01, True),
    (100.0, 4.99, False),
    (100.0, -4.99, False),
    (20.0, 2.01, True),      # floor 2 ps above the share bound of 1 ps
    (20.0, -2.01, True),
    (20.0, 1.99, False),
    (20.0, -1.99, False),
])
def test_misses_just_past_each_bound(simulated, error, missed):
    found, bound = unseen.misses((simulated + error) * PICO, simulated * PICO)
    assert found == pytest.approx(abs(error) * PICO, rel=1e-9, abs=0)
    assert bound == pytest.approx(max(0.05 * simulated, 2.0) * PICO, rel=1e-12, abs=0)
    assert (found > bound) is missed


@pytest.mark.parametrize("garbled", [None, math.nan, math.inf, "2e-11"])
def test_misses_of_a_garbled_value_fail(garbled):
    with pytest.raises(BenchError):
        unseen.misses(garbled, 20 * PICO)
    with pytest.raises(BenchError):
        unseen.misses(20 * PICO, garbled)


@pytest.mark.parametrize("first, second", [((1.0, 2.0, "a"), (3.0, 2.0, "b")), ((3.0, 2.0, "b"), (1.0, 2.0, "a"))])
def test_worst_keeps_the_greater_ratio_in_both_orders(first, second):
    found = unseen.worst({}, "cell_rise", *first)
    unseen.worst(found, "cell_rise", *second)
    assert found == {"cell_rise": (3.0, 2.0, "b")}


# ---- judge on a fake sheet -------------------------------------------------
def bilinear(t, l):
    """The bilinear surface through VALUES, evaluated by hand from its corners."""
    i = 0 if t <= TRANSITIONS[1] else 1
    j = 0 if l <= LOADS[1] else 1
    u = (t - TRANSITIONS[i]) / (TRANSITIONS[i + 1] - TRANSITIONS[i])
    v = (l - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    value = ((1 - u) * (1 - v) * VALUES[i][j] + u * (1 - v) * VALUES[i + 1][j]
             + (1 - u) * v * VALUES[i][j + 1] + u * v * VALUES[i + 1][j + 1])
    return value * PICO


def fake_sheet(states=(STATE,)):
    sheet = SimpleNamespace(states=list(states), transitions=TRANSITIONS, loads=LOADS,
                            names=("cell_rise", "rise_transition"), error="", unseen={},
                            result=SimpleNamespace(error=""))
    sheet.table = lambda state, index: [[value * PICO * (1 + index) for value in row] for row in VALUES]
    return sheet


def simulated_from(response, sheet):
    return {(state, t, l): response(state, t, l)
            for state in sheet.states for t, l in unseen.points(TRANSITIONS, LOADS)}


def test_a_bilinear_response_passes_with_no_error():
    sheet = fake_sheet()
    found, missed = unseen.judge(sheet, simulated_from(lambda s, t, l: (bilinear(t, l), 2 * bilinear(t, l)), sheet))
    assert missed == ""
    assert found["cell_rise"][0] < 1e-6 * PICO and found["rise_transition"][0] < 1e-6 * PICO


def test_one_point_off_the_grid_in_both_axes_in_the_last_interval_against_a_hand_value():
    # at (130 ps, 9.75 fF), in the last interval of both axes: u = 0.75, v = 0.75
    hand = (0.0625 * 31.0 + 0.1875 * 47.0 + 0.1875 * 58.0 + 0.5625 * 90.0) * PICO
    assert bilinear(130 * PICO, 9.75 * FEMTO) == pytest.approx(hand, rel=1e-12, abs=0)
    sheet = fake_sheet()

    def response(state, t, l):
        off = 3 * PICO if math.isclose(t, 130 * PICO) and math.isclose(l, 9.75 * FEMTO) else 0.0
        return bilinear(t, l) + off, 2 * bilinear(t, l)
    found, missed = unseen.judge(sheet, simulated_from(response, sheet))
    assert found["cell_rise"][0] == pytest.approx(3 * PICO, rel=1e-6, abs=0)
    assert found["cell_rise"][1] == pytest.approx(0.05 * (hand + 3 * PICO), rel=1e-9, abs=0)
    assert "130 ps, 9.75 fF" in found["cell_rise"][2]
    assert missed == ""


@pytest.mark.parametrize("off, miss", [(2.01, True), (1.99, False)])
def test_a_point_just_past_and_under_the_floor(off, miss):
    # the first cell at (17.5 ps, 1.5 fF) holds values near 21 ps, whose 5% lies under the 2 ps floor
    sheet = fake_sheet()

    def response(state, t, l):
        shift = off * PICO if math.isclose(t, 17.5 * PICO) and math.isclose(l, 1.5 * FEMTO) else 0.0
        return bilinear(t, l) - shift, 2 * bilinear(t, l)
    _, missed = unseen.judge(sheet, simulated_from(response, sheet))
    assert bool(missed) is miss
    if miss:
        assert missed.startswith("unseen point cell_rise") and "17.5 ps, 1.5 fF" in missed


@pytest.mark.parametrize("order", [(STATE, OTHER), (OTHER, STATE)])
def test_the_slowest_table_is_judged_against_the_greater_state(order):
    # the written slowest table is the fake's own; the other state runs 3 ps slower at one point, so the
    # slowest value there is that state's and the miss names the slowest group
    sheet = fake_sheet(order)

    def response(state, t, l):
        slower = 3 * PICO if state == OTHER and math.isclose(t, 17.5 * PICO) and math.isclose(l, 1.5 * FEMTO) else 0
        return bilinear(t, l) + slower, 2 * bilinear(t, l)
    found, missed = unseen.judge(sheet, simulated_from(response, sheet))
    assert "cell_rise" in missed and "17.5 ps, 1.5 fF" in missed
    assert found["cell_rise"][0] == pytest.approx(3 * PICO, rel=1e-6, abs=0)


def test_a_missing_point_fails():
    sheet = fake_sheet()
    simulated = simulated_from(lambda s, t, l: (bilinear(t, l), 2 * bilinear(t, l)), sheet)
    simulated.pop(next(iter(simulated)))
    with pytest.raises(KeyError):
        unseen.judge(sheet, simulated)


# ---- the check in a run, on a fake pool ------------------------------------
class Pool:
    def __init__(self, response, fail_at=None):
        self.response, self.fail_at, self.benches = response, fail_at, []

    def submit(self, bench, done, urgent=False):
        self.benches.append(bench)
        ok = self.fail_at is None or len(self.benches) != self.fail_at
        delay, slew = self.response(bench.transition, bench.load)
        done(Result("nand2_1/tt/timing/A", {"delay": delay, "slew": slew} if ok else None,
                    "" if ok else "ngspice stopped", "" if ok else "run/w0/nand2_1_A.sp"))


@dataclasses.dataclass(frozen=True)
class FakeBench:
    transition: float
    load: float
    kind: str = "timing"


def run_sheet(pool):
    sheet = fake_sheet()
    sheet.bench = lambda state, t, l: FakeBench(t, l)
    sheet.read = lambda outcome: arcs.figures(outcome, 1.0)
    ended = []
    unseen.Unseen(pool, ended.append)(sheet)
    return sheet, ended


def test_a_finished_sheet_runs_every_unseen_point_once_and_moves_no_table():
    pool = Pool(lambda t, l: (bilinear(t, l), 2 * bilinear(t, l)))
    sheet, ended = run_sheet(pool)
    assert ended == [sheet] and sheet.error == ""
    assert len(pool.benches) == 16 and {bench.kind for bench in pool.benches} == {"unseen"}
    assert (sheet.transitions, sheet.loads) == (TRANSITIONS, LOADS)


def test_a_miss_leaves_the_sheet_with_its_error():
    pool = Pool(lambda t, l: (bilinear(t, l) * 1.2, 2 * bilinear(t, l)))
    sheet, ended = run_sheet(pool)
    assert ended == [sheet] and sheet.error.startswith("unseen point cell_rise")


def test_a_failed_bench_fails_the_cell_and_writes_no_verdict():
    pool = Pool(lambda t, l: (bilinear(t, l), 2 * bilinear(t, l)), fail_at=5)
    sheet, ended = run_sheet(pool)
    assert ended == [] and "ngspice stopped" in sheet.result.error and sheet.unseen == {}


def test_a_sheet_that_already_failed_runs_no_point():
    pool = Pool(lambda t, l: (0.0, 0.0))
    sheet = fake_sheet()
    sheet.error = "interpolation off by 1 ps against 0.8 ps with 20 points on the load axis"
    ended = []
    unseen.Unseen(pool, ended.append)(sheet)
    assert ended == [sheet] and pool.benches == []
