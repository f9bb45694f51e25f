# ----------------------------------------------------------------------------
# test_table_bench.py : early-stopped table points against full transients
# ----------------------------------------------------------------------------
from dataclasses import replace

import pytest

from lucap.benches import EdgeKey, edge_bench, timing_bench
from lucap.circuit import EDGE_START, TIME_NODE
from lucap.engine.deck import number
from simulation import FEMTO, PICO, figures, pool, run, setup

# Fast and slow input edges at the least and a large load of nand2_1's grid
POINTS = [(10 * PICO, 0.5 * FEMTO), (1500 * PICO, 0.5 * FEMTO), (650.743 * PICO, 24 * FEMTO)]


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("transition, load", POINTS)
def test_a_table_point_stopped_early_gives_the_figures_of_the_whole_transient(pool, rising, transition, load):
    cell = setup("nand2_1")
    key = EdgeKey("A", (("B", 1),), rising)
    loads = {"Y": 10.25 * FEMTO}
    table = timing_bench(cell, key, "Y", False, transition, load, loads, cap=5 * PICO)
    whole = edge_bench(cell, key, "loaded", transition, {"Y": load}, sense=("Y", False), max_step=5 * PICO,
                       steps_per_edge=1)
    early, full = (figures(outcome) for outcome in run([table, whole]))
    for name in ("delay", "slew"):
        assert early[name] == pytest.approx(full[name], abs=1e-3 * PICO), name
    assert 0 < early["slew"] < 2e-9


def test_a_first_stop_before_the_input_crossing_goes_on_to_the_next_stage(pool):
    # The first stop is moved to 100 ps into a 1500 ps ramp, before either crossing, as a stand-in for an
    # output that passes its stop level before the input's own threshold; the later stages must measure.
    cell = setup("nand2_1")
    key = EdgeKey("A", (("B", 1),), True)
    bench = timing_bench(cell, key, "Y", False, 1500 * PICO, 0.5 * FEMTO, {"Y": 10.25 * FEMTO}, cap=5 * PICO)
    early = f"stop when v({TIME_NODE}) > {number(EDGE_START + 100 * PICO)}"
    moved = replace(bench, commands=tuple(early if line.startswith("stop when") else line for line in bench.commands),
                    label=bench.label + "/early stop")
    plain, staged = (figures(outcome) for outcome in run([bench, moved]))
    assert staged == plain
