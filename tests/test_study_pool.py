# ----------------------------------------------------------------------------
# test_study_pool.py : the pool study's report
# ----------------------------------------------------------------------------
from types import SimpleNamespace

from lucap.engine.timing import Timing, Usage
from lucap.studies.pool import PoolRun, pool_lines


def cell(name):
    return SimpleNamespace(setup=SimpleNamespace(cell=SimpleNamespace(name=name),
                                                 circuits=(f"{name}.main", f"{name}.breakdown")))


def run(jobs, wall, usages):
    timing = Timing()
    timing.by_circuit = dict(usages)
    for usage in usages.values():
        timing.add(usage)
    return PoolRun(jobs, wall, timing, [cell("big"), cell("small")])


def runs():
    eight = run(8, 40.0, {"big.main": Usage(3, 30.0, 60.0, 300), "big.breakdown": Usage(1, 10.0, 20.0, 100),
                          "small.main": Usage(1, 10.0, 1.0, 10), "small.breakdown": Usage(1, 10.0, 0.5, 2)})
    two = run(2, 130.0, {"big.main": Usage(1, 8.0, 55.0, 300), "big.breakdown": Usage(1, 8.0, 18.0, 100),
                         "small.main": Usage(1, 8.0, 1.0, 10), "small.breakdown": Usage(1, 8.0, 0.5, 2)})
    return [eight, two]


def test_each_run_gives_its_parses_and_share():
    lines = pool_lines(runs(), ["Run: test"])
    [eight] = [line for line in lines if line.split()[:1] == ["8"]]
    # 6 parses of 60 s against 81.5 s of benches: 60 / 141.5 = 42.4%
    assert eight.split() == ["8", "40.0", "412", "4", "6", "3", "60.0", "81.5", "42.4%"]
    [two] = [line for line in lines if line.split()[:1] == ["2"]]
    assert two.split() == ["2", "130.0", "412", "4", "4", "1", "32.0", "74.5", "30.0%"]


def test_the_speed_up_is_the_fewest_jobs_wall_over_the_most_in_either_order():
    for order in (runs(), runs()[::-1]):
        lines = pool_lines(order, ["Run: test"])
        assert "speed-up from 2 to 8 jobs: 3.25 (wall 130.0 s over 40.0 s)" in lines


def test_parses_per_circuit_and_share_per_cell_are_listed():
    lines = pool_lines(runs(), ["Run: test"])
    assert [line.split() for line in lines if line.startswith("big.main")] == [["big.main", "3", "1"]]
    small, big = [line.split() for line in lines if line.split()[:1] in (["small"], ["big"])]
    # small: 20 s of parses against 1.5 s of benches at 8 jobs, 16 s against 1.5 s at 2 jobs
    assert small == ["small", "12", "93.0%", "91.4%"]
    assert big == ["big", "400", "33.3%", "18.0%"]


def test_one_run_gives_no_speed_up():
    lines = pool_lines(runs()[:1], ["Run: test"])
    assert not [line for line in lines if line.startswith("speed-up")]
