# ----------------------------------------------------------------------------
# test_three_state.py : ebufn_8 three-state arc benches in ngspice
# ----------------------------------------------------------------------------
import pytest

from lucap import arcs
from simulation import CORNER, FEMTO, PICO, pool, run, setup


@pytest.mark.parametrize("enable", [True, False])
@pytest.mark.parametrize("driven", [0, 1])
def test_three_state_bench_starts_at_its_rail(pool, enable, driven):
    # Only the typical corner is built, so the start level is run there alone.
    cell = setup("ebufn_8")
    bench = arcs.three_state_bench(cell, "TE_B", "Z", (("A", driven),), False, driven, enable, 282.311 * PICO,
                                   51.4532 * FEMTO, {"Z": 51.4532 * FEMTO})
    outcome, = run([bench])
    vdd = CORNER.vdd
    rail = (1 - driven) * vdd if enable else driven * vdd
    found = arcs.three_state_figures(outcome, 1.0, rail, vdd, enable)
    assert abs(outcome.figures["start"] - rail) <= arcs.START_LIMIT * vdd
    if enable:
        delay, slew = found
        assert 0 < delay < 1e-9 and 0 < slew < 1e-9
    else:
        assert -282.311 * PICO < found[0] < 1e-9
