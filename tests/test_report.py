# ----------------------------------------------------------------------------
# test_report.py : the run report's time per cell
# ----------------------------------------------------------------------------
import json
from types import SimpleNamespace

import pytest

from lucap.capacitance import EdgeKey, EdgeRecord
from lucap.engine.pool import Timing, Usage
from lucap.kit import CORNERS
from lucap.report import cell_record, cell_text, run_lines, write_cell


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



# ---- cell report -----------------------------------------------------------
def cell_result(ebufn_result):
    found = ebufn_result()
    found.transition, found.loads = 0.1224745e-9, {"Z": 10.25e-15}
    found.records = [
        EdgeRecord(EdgeKey("A", (("TE_B", 0),), True), 3.84e-15, 4.11e-15, static_delay=3.86e-15,
                   static_edge=3.49e-15, static_start=2.71e-15),
        EdgeRecord(EdgeKey("A", (("TE_B", 0),), False), 3.27e-15, 4.12e-15, static_delay=3.29e-15,
                   static_edge=3.40e-15, static_start=1.93e-15),
        EdgeRecord(EdgeKey("Z", (("A", 0), ("TE_B", 1)), False), 4.46e-15, 11.0e-15)]
    return found


def test_each_held_edge_reports_its_start_beside_its_static_parts(ebufn_result):
    edges = cell_record(cell_result(ebufn_result), "r1")["edges"]
    fields = list(edges[0])
    assert fields.index("static_start_fF") + 1 == fields.index("static_delay_fF")
    assert [(edge["static_start_fF"], edge["static_delay_fF"], edge["static_edge_fF"]) for edge in edges] == \
        [(2.71, 3.86, 3.49), (1.93, 3.29, 3.4), (None, None, None)]


def test_the_text_report_gives_the_start_column(ebufn_result):
    lines = cell_text(cell_record(cell_result(ebufn_result), "r1")).splitlines()
    heading = next(line for line in lines if line.startswith("pin   edge  state"))
    assert heading.split() == ["pin", "edge", "state", "start", "delay", "static", "miller", "edge", "static",
                               "miller"]
    rows = [line.split() for line in lines if line.startswith(("A     rise  !TE_B", "A     fall  !TE_B",
                                                                 "Z     fall  !A&TE_B"))]
    assert rows == [["A", "rise", "!TE_B", "2.7100", "3.8400", "3.8600", "-0.0200", "4.1100", "3.4900", "0.6200"],
                    ["A", "fall", "!TE_B", "1.9300", "3.2700", "3.2900", "-0.0200", "4.1200", "3.4000", "0.7200"],
                    ["Z", "fall", "!A&TE_B", "4.4600", "11.0000"]]
    z_row = next(line for line in lines if line.startswith("Z     fall  !A&TE_B"))
    assert z_row.index("4.4600") + len("4.4600") == heading.index("delay") + len("delay")


def test_the_report_file_holds_the_start(tmp_path, ebufn_result):
    write_cell(tmp_path, cell_result(ebufn_result), "r1")
    record = json.loads((tmp_path / "sky130_fd_sc_hd__ebufn_8.json").read_text())
    assert [edge["static_start_fF"] for edge in record["edges"]] == [2.71, 1.93, None]
    assert "start" in (tmp_path / "sky130_fd_sc_hd__ebufn_8.txt").read_text()
