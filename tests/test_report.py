# ----------------------------------------------------------------------------
# test_report.py : the run report's time per cell
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from lucap.engine.pool import Timing, Usage
from lucap.kit import CORNERS
from lucap.report import run_lines


def result(name):
    circuits = (f"{name}.tt_025C_1v80.main", f"{name}.tt_025C_1v80.breakdown")
    return SimpleNamespace(setup=SimpleNamespace(cell=SimpleNamespace(name=f"sky130_fd_sc_hd__{name}"),
                                                 circuits=circuits))


def timing():
    found = Timing()
    found.by_circuit = {"nor4b_1.tt_025C_1v80.main": Usage(2, 13.0, 30.0, 200, 4),
                        "nor4b_1.tt_025C_1v80.breakdown": Usage(1, 6.5, 10.5, 60, 0),
                        "ebufn_8.tt_025C_1v80.main": Usage(1, 7.0, 3.0, 40, 0)}
    return found


def row(lines, name):
    [line] = [line for line in lines if line.startswith(f"sky130_fd_sc_hd__{name} ")]
    return line.split()[1:]


def test_a_cell_sums_its_circuits_and_its_share_is_parse_over_parse_and_benches():
    lines = run_lines(CORNERS["tt_025C_1v80"], "r1", timing(), {}, [result("nor4b_1"), result("ebufn_8")])
    # nor4b_1: 3 parses of 19.5 s and 40.5 s of benches, 19.5 / 60 = 32.5%
    assert row(lines, "nor4b_1") == ["260", "4", "3", "19.5", "40.5", "60.0", "32.5%"]
    assert row(lines, "ebufn_8") == ["40", "0", "1", "7.0", "3.0", "10.0", "70.0%"]
    # the corner: 26.5 s of parses against 70.0 s in all
    assert "benches simulated 300, served from the cache 4" in lines
    assert "model parses 4, 26.5 s; benches 43.5 s; parse share 37.9%" in lines
    assert lines[-1] == "failed: none"


def test_a_cell_that_never_ran_reports_zeros_not_a_share():
    lines = run_lines(CORNERS["tt_025C_1v80"], "r1", Timing(), {"sky130_fd_sc_hd__inv_1": "its logic failed"},
                      [result("inv_1")])
    assert row(lines, "inv_1") == ["0", "0", "0", "0.0", "0.0", "0.0", "0.0%"]
    assert lines[-1] == "failed: sky130_fd_sc_hd__inv_1: its logic failed"


def test_usage_adds_up_field_by_field():
    total = Usage(1, 2.0, 3.0, 4, 5).add(Usage(10, 20.0, 30.0, 40, 50))
    assert (total.parses, total.parse_seconds, total.run_seconds, total.benches, total.cached) == (11, 22.0, 33.0, 44, 55)
    assert total.parse_share == pytest.approx(22.0 / 55.0)
