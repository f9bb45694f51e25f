# ----------------------------------------------------------------------------
# test_three_state.py : ebufn_8 three-state arc benches in ngspice
# ----------------------------------------------------------------------------
import pytest

from lucap import arcs
from simulation import FEMTO, PICO, kit, pool, run, setup


CASES = [(enable, driven) for enable in (True, False) for driven in (0, 1)]


# The four benches of a corner go to the pool together, so that they share the loads of its circuits.
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"])
def test_three_state_bench_starts_at_its_rail(pool, corner):
    cell = setup("ebufn_8", kit().corner(corner))
    benches = [arcs.three_state_bench(cell, "TE_B", "Z", (("A", driven),), False, driven, enable, 282.311 * PICO,
                                      51.4532 * FEMTO, {"Z": 51.4532 * FEMTO}) for enable, driven in CASES]
    vdd = cell.corner.vdd
    for (enable, driven), outcome in zip(CASES, run(benches)):
        rail = (1 - driven) * vdd if enable else driven * vdd
        found = arcs.three_state_figures(outcome, 1.0, rail, vdd, enable)
        assert abs(outcome.figures["start"] - rail) <= arcs.START_LIMIT * vdd, (enable, driven)
        if enable:
            delay, slew = found
            assert 0 < delay < 1e-9 and 0 < slew < 1e-9, (enable, driven)
        else:
            assert -282.311 * PICO < found[0] < 1e-9, (enable, driven)
