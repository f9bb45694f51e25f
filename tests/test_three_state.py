# ----------------------------------------------------------------------------
# test_three_state.py : ebufn_8 three-state arc benches in ngspice
# ----------------------------------------------------------------------------
import pytest

from lucap import arcs
from simulation import FEMTO, PICO, kit, pool, run, setup


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"])
@pytest.mark.parametrize("enable", [True, False])
@pytest.mark.parametrize("driven", [0, 1])
def test_three_state_bench_starts_at_its_rail(pool, corner, enable, driven):
    cell = setup("ebufn_8", kit().corner(corner))
    bench = arcs.three_state_bench(cell, "TE_B", "Z", (("A", driven),), False, driven, enable, 282.311 * PICO,
                                   51.4532 * FEMTO, {"Z": 51.4532 * FEMTO})
    outcome, = run([bench])
    vdd = cell.corner.vdd
    rail = (1 - driven) * vdd if enable else driven * vdd
    found = arcs.three_state_figures(outcome, 1.0, rail, vdd, enable)
    assert abs(outcome.figures["start"] - rail) <= arcs.START_LIMIT * vdd
    if enable:
        delay, slew = found
        assert 0 < delay < 1e-9 and 0 < slew < 1e-9
    else:
        assert -282.311 * PICO < found[0] < 1e-9
