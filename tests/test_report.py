# ----------------------------------------------------------------------------
# test_report.py : run and cell reports
# ----------------------------------------------------------------------------
import itertools
import json
from types import SimpleNamespace

import pytest

from lucap.arcs import Arc, Group, Miss
from lucap.benches import EdgeKey
from lucap.capacitance import EdgeRecord
from lucap.tables import Table
from lucap.engine.timing import Timing, Usage
from lucap.errors import BenchError
from lucap.kit import Kit
from lucap.logic import Logic
from lucap.report import cell_record, cell_text, run_lines, write_cell
from conftest import group_fit, state_fit

TT = Kit().corner("tt_025C_1v80")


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
    lines = run_lines(TT, "r1", timing(), {}, [result("nor4b_1"), result("ebufn_8")])
    # nor4b_1: 3 parses of 19.5 s and 40.5 s of benches, 19.5 / 60 = 32.5%
    assert row(lines, "nor4b_1") == ["260", "4", "3", "19.5", "40.5", "60.0", "32.5%"]
    assert row(lines, "ebufn_8") == ["40", "0", "1", "7.0", "3.0", "10.0", "70.0%"]
    # the corner: 26.5 s of parses against 70.0 s in all
    assert "benches simulated 300, served from the cache 4" in lines
    assert "model parses 4, 26.5 s; benches 43.5 s; parse share 37.9%" in lines
    assert lines[-1] == "failed: none"


def test_the_unseen_benches_of_each_judged_cell_are_given_apart():
    judged, plain = result("nor4b_1"), result("ebufn_8")
    judged.unseen, plain.unseen = True, False
    spent = {("nor4b_1.tt_025C_1v80.main", "unseen"): [12.5, 80], ("nor4b_1.tt_025C_1v80.main", "timing"): [20.0, 100],
             ("ebufn_8.tt_025C_1v80.main", "unseen"): [9.0, 9]}
    lines = run_lines(TT, "r1", timing(), {}, [judged, plain], spent)
    start = lines.index(next(line for line in lines if line.startswith("Benches of the unseen points")))
    assert lines[start + 3].split() == ["sky130_fd_sc_hd__nor4b_1", "80", "12.5"]
    assert lines[start + 4] == ""
    assert not any(line.startswith("Benches of the unseen") for line in run_lines(
        TT, "r1", timing(), {}, [plain], spent))


def test_a_cell_that_never_ran_reports_zeros_not_a_share():
    lines = run_lines(TT, "r1", Timing(), {"sky130_fd_sc_hd__inv_1": "its logic failed"},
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
    found.other_loads = {"Z": 3.6e-15}
    found.records = [
        EdgeRecord(EdgeKey("A", (("TE_B", 0),), True), 3.84e-15, 4.11e-15, static_delay=3.86e-15,
                   static_edge=3.49e-15, static_start=2.71e-15, fit=state_fit("!TE_B", 3.95e-15)),
        EdgeRecord(EdgeKey("A", (("TE_B", 0),), False), 3.27e-15, 4.12e-15, static_delay=3.29e-15,
                   static_edge=3.40e-15, static_start=1.93e-15, fit=state_fit("!TE_B", 3.31e-15)),
        EdgeRecord(EdgeKey("Z", (("A", 0), ("TE_B", 1)), False), 4.46e-15, 11.0e-15,
                   fit=state_fit("!A&TE_B", 4.52e-15))]
    found.fits = {("A", True): group_fit({"!TE_B": 3.95e-15}), ("A", False): group_fit({"!TE_B": 3.31e-15}),
                  ("Z", False): group_fit({"!A&TE_B": 4.52e-15})}
    return found


def test_each_pin_and_edge_reports_its_fit(ebufn_result):
    fits = cell_record(cell_result(ebufn_result), "r1")["fits"]
    assert [(item["pin"], item["edge"], item["passes"]) for item in fits] == [("A", "rise", 1), ("A", "fall", 1),
                                                                            ("Z", "fall", 1)]
    assert fits[0] == {"pin": "A", "edge": "rise", "passes": 1, "seed_fF": 3.871, "nominal_fF": 3.95,
                       "span_kohm": [50.0, 200.0], "proof_kohm": [50.0, 100.0, 200.0],
                       "fit_kohm": [40.0, 90.0, 210.0], "left_out_kohm": [], "predicted_pct": 1.0}


def test_each_edge_reports_its_written_value_beside_the_stiff_ramp_figure(ebufn_result):
    edges = cell_record(cell_result(ebufn_result), "r1")["edges"]
    assert [(edge["written_fF"], edge["delay_capacitance_fF"]) for edge in edges] == [(3.95, 3.84), (3.31, 3.27),
                                                                                      (4.52, 4.46)]
    assert (edges[0]["fit_least_fF"], edges[0]["fit_greatest_fF"], edges[0]["predicted_pct"]) == \
        (3.9105, 3.9895, 1.0)
    assert edges[0]["fit_points"] == [{"kohm": 40.0, "c_eff_fF": 3.89075}, {"kohm": 90.0, "c_eff_fF": 3.95},
                                      {"kohm": 210.0, "c_eff_fF": 4.00925}]


def test_the_text_report_gives_the_fit_of_each_pin_and_state(ebufn_result):
    lines = cell_text(cell_record(cell_result(ebufn_result), "r1")).splitlines()
    start = lines.index(next(line for line in lines if line.startswith("Fit under a resistive drive per pin")))
    assert lines[start + 3].split() == ["A", "rise", "1", "3.8710", "3.9500", "50", "200", "50", "100", "200",
                                        "1.00", "40", "90", "210"]
    start = lines.index(next(line for line in lines if line.startswith("Fit per side state")))
    assert lines[start + 2].split() == ["pin", "edge", "state", "written", "least", "most", "pred", "%", "C_eff"]
    assert lines[start + 3].split() == ["A", "rise", "!TE_B", "3.9500", "3.9105", "3.9895", "1.00", "3.8908",
                                        "3.9500", "4.0092"]
    assert lines[start + 5].split()[:4] == ["Z", "fall", "!A&TE_B", "4.5200"]


def test_each_held_edge_reports_its_start_beside_its_static_parts(ebufn_result):
    edges = cell_record(cell_result(ebufn_result), "r1")["edges"]
    fields = list(edges[0])
    assert fields.index("static_start_fF") + 1 == fields.index("static_delay_fF")
    assert [(edge["static_start_fF"], edge["static_delay_fF"], edge["static_edge_fF"]) for edge in edges] == \
        [(2.71, 3.86, 3.49), (1.93, 3.29, 3.4), (None, None, None)]


def test_the_text_report_gives_the_start_column(ebufn_result):
    lines = cell_text(cell_record(cell_result(ebufn_result), "r1")).splitlines()
    lines = lines[lines.index(next(line for line in lines if line.startswith("Stiff-ramp figures"))):]
    heading = next(line for line in lines if line.startswith("pin   edge  state"))
    assert heading.split() == ["pin", "edge", "state", "start", "delay", "static", "miller", "edge", "static",
                               "miller", "outputs"]
    rows = [line.split() for line in lines if line.startswith(("A     rise  !TE_B", "A     fall  !TE_B",
                                                                 "Z     fall  !A&TE_B"))]
    assert rows == [["A", "rise", "!TE_B", "2.7100", "3.8400", "3.8600", "-0.0200", "4.1100", "3.4900", "0.6200",
                     "Z", "rise"],
                    ["A", "fall", "!TE_B", "1.9300", "3.2700", "3.2900", "-0.0200", "4.1200", "3.4000", "0.7200",
                     "Z", "fall"],
                    ["Z", "fall", "!A&TE_B", "4.4600", "11.0000", "none"]]
    z_row = next(line for line in lines if line.startswith("Z     fall  !A&TE_B"))
    assert z_row.index("4.4600") + len("4.4600") == heading.index("delay") + len("delay")
    assert z_row.index("none") == heading.index("outputs")
    a_row = next(line for line in lines if line.startswith("A     rise  !TE_B"))
    assert a_row.index("Z rise") == heading.index("outputs")


def test_the_report_file_holds_the_start(tmp_path, ebufn_result):
    write_cell(tmp_path, cell_result(ebufn_result), "r1")
    record = json.loads((tmp_path / "sky130_fd_sc_hd__ebufn_8.json").read_text())
    assert [edge["static_start_fF"] for edge in record["edges"]] == [2.71, 1.93, None]
    assert "start" in (tmp_path / "sky130_fd_sc_hd__ebufn_8.txt").read_text()


def test_a_report_written_with_its_origin_names_it_first(tmp_path, ebufn_result):
    origin = "Generated by Lucap 0.1.0 with ngspice-45; run r1; command: python -m lucap characterise cells.toml"
    write_cell(tmp_path, cell_result(ebufn_result), "r1", origin)
    record = json.loads((tmp_path / "sky130_fd_sc_hd__ebufn_8.json").read_text())
    assert record["generated"] == origin
    assert (tmp_path / "sky130_fd_sc_hd__ebufn_8.txt").read_text().splitlines()[0] == origin
    write_cell(tmp_path, cell_result(ebufn_result), "r1")
    assert "generated" not in json.loads((tmp_path / "sky130_fd_sc_hd__ebufn_8.json").read_text())


# ---- switched outputs per edge ---------------------------------------------
# X = A xor B is always driven, Z = !A is driven while E_B is low and floats while it is high.
def two_output_result(table=None):
    if table is None:
        table = {(a, b, enable): {"X": a ^ b, "Z": "z" if enable else 1 - a}
                 for a, b, enable in itertools.product((0, 1), repeat=3)}
    cell = SimpleNamespace(name="two_output", inputs=["A", "B", "E_B"], outputs=["X", "Z"])
    keys = [EdgeKey("A", (("B", 0), ("E_B", 0)), True), EdgeKey("A", (("B", 0), ("E_B", 0)), False),
            EdgeKey("A", (("B", 1), ("E_B", 1)), True), EdgeKey("E_B", (("A", 1), ("B", 0)), True),
            EdgeKey("Z", (("A", 1), ("B", 0), ("E_B", 1)), False)]
    records = [EdgeRecord(key, 1.5e-15, 2.5e-15) for key in keys]
    return SimpleNamespace(setup=SimpleNamespace(cell=cell, corner=TT),
                           logic=Logic(cell.inputs, cell.outputs, table), transition=0.282311e-9,
                           loads={"X": 10e-15, "Z": 10e-15}, other_loads={"X": 3.6e-15, "Z": 3.6e-15}, summaries={}, outputs={}, records=records, fits={},
                           arcs=[], arc_misses=[])


def test_each_edge_names_every_output_it_switches_with_its_direction():
    edges = cell_record(two_output_result(), "r1")["edges"]
    assert [(edge["pin"], edge["edge"], edge["state"], edge["outputs"]) for edge in edges] == [
        ("A", "rise", "!B&!E_B", {"X": "rise", "Z": "fall"}),
        ("A", "fall", "!B&!E_B", {"X": "fall", "Z": "rise"}),
        ("A", "rise", "B&E_B", {"X": "fall"}),
        ("E_B", "rise", "A&!B", {}),
        ("Z", "fall", "A&!B&E_B", {})]


def test_the_outputs_come_last_and_the_earlier_fields_keep_their_order():
    fields = list(cell_record(two_output_result(), "r1")["edges"][0])
    assert fields == ["pin", "edge", "state", "delay_capacitance_fF", "edge_capacitance_fF", "static_start_fF",
                      "static_delay_fF", "miller_delay_fF", "static_edge_fF", "miller_edge_fF", "tail_ns",
                      "delay_ps", "slew_ps", "transistors", "written_fF", "fit_least_fF", "fit_greatest_fF",
                      "predicted_pct", "fit_points", "fit_points_other_load", "outputs"]


def test_the_text_report_gives_the_outputs_of_each_edge():
    lines = cell_text(cell_record(two_output_result(), "r1")).splitlines()
    lines = lines[lines.index(next(line for line in lines if line.startswith("Stiff-ramp figures"))):]
    heading = next(line for line in lines if line.startswith("pin   edge  state"))
    found = {tuple(line[:30].split()): line[heading.index("outputs"):] for line in lines
             if line.startswith(("A ", "E_B ", "Z "))}
    assert found == {("A", "rise", "!B&!E_B"): "X rise, Z fall", ("A", "fall", "!B&!E_B"): "X fall, Z rise",
                     ("A", "rise", "B&E_B"): "X fall", ("E_B", "rise", "A&!B"): "none",
                     ("Z", "fall", "A&!B&E_B"): "none"}


def test_the_json_report_holds_an_empty_object_where_no_output_switches(tmp_path):
    result = two_output_result()
    result.setup.cell.name = "sky130_fd_sc_hd__two_output"
    write_cell(tmp_path, result, "r1")
    record = json.loads((tmp_path / "sky130_fd_sc_hd__two_output.json").read_text())
    assert [edge["outputs"] for edge in record["edges"]] == [{"X": "rise", "Z": "fall"}, {"X": "fall", "Z": "rise"},
                                                             {"X": "fall"}, {}, {}]


def test_a_truth_table_without_a_vector_of_an_edge_fails_the_report():
    result = two_output_result()
    del result.logic.table[(0, 1, 1)]
    with pytest.raises(BenchError, match="no level of X"):
        cell_record(result, "r1")


def test_a_garbled_level_fails_the_report():
    result = two_output_result()
    result.logic.table[(1, 0, 0)]["Z"] = None
    with pytest.raises(BenchError, match="gives Z the level None"):
        cell_record(result, "r1")


# ---- timing arcs -----------------------------------------------------------
def arc_result():
    made = two_output_result()
    grid = ((1e-11, 5e-11, 2e-10), (1e-15, 4e-15))
    tables = {name: Table(*grid, [[1e-11, 2e-11], [3e-11, 4e-11], [5e-11, 6e-11]])
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    arc = Arc("A", "X", "non_unate", [Group(None, "non_unate", tables), Group((("B", 0), ("E_B", 0)),
                                                                              "positive_unate", tables)],
              added=3, probes=120, worst=(0.7e-12, 0.8e-12, "cell_fall slowest at 30 ps, 2 fF"),
              unseen={"cell_rise": (1.5e-12, 2e-12, "cell_rise slowest at 17.5 ps, 1.5 fF"),
                      "cell_fall": (0.25e-12, 2.5e-12, "cell_fall !B&!E_B at 130 ps, 9.75 fF")})
    made.arcs = [arc]
    made.arc_misses = [Miss("B", "X", "cell_rise !A at 1500 ps: off by 1.2 ps against 0.8 ps")]
    return made


def test_the_json_report_gives_each_arc_and_each_arc_left_out():
    record = cell_record(arc_result(), "r1")
    assert record["arcs"] == [{"pin": "A", "output": "X", "timing_sense": "non_unate", "states": ["!B&!E_B"],
                               "grid_points": {name: [3, 2] for name in ("cell_rise", "rise_transition",
                                                                         "cell_fall", "fall_transition")},
                               "points_added": 3, "probes": 120, "worst_probe_ps": 0.7,
                               "worst_probe_bound_ps": 0.8, "worst_probe": "cell_fall slowest at 30 ps, 2 fF",
                               "unseen": {"cell_fall": {"error_ps": 0.25, "bound_ps": 2.5,
                                                        "where": "cell_fall !B&!E_B at 130 ps, 9.75 fF"},
                                          "cell_rise": {"error_ps": 1.5, "bound_ps": 2.0,
                                                        "where": "cell_rise slowest at 17.5 ps, 1.5 fF"}}}]
    assert record["arcs_left_out"] == [{"pin": "B", "output": "X",
                                        "reason": "cell_rise !A at 1500 ps: off by 1.2 ps against 0.8 ps"}]


def test_the_text_report_gives_each_arc_and_each_arc_left_out():
    lines = cell_text(cell_record(arc_result(), "r1")).splitlines()
    start = lines.index(next(line for line in lines if line.startswith("Timing arcs")))
    arc_line = next(line for line in lines[start:] if line.startswith("A "))
    assert arc_line.split()[:9] == ["A", "X", "non_unate", "1", "3x2", "3x2", "3", "120", "0.700"]
    assert any(line.startswith("B     X       left out: cell_rise !A at 1500 ps") for line in lines[start:])
    unseen = lines.index(next(line for line in lines if line.startswith("Unseen points")))
    assert lines[unseen + 3].split()[:5] == ["A", "X", "cell_fall", "0.250", "2.500"]
    assert lines[unseen + 4].split()[:5] == ["A", "X", "cell_rise", "1.500", "2.000"]


def test_benches_run_again_on_a_fresh_load_are_listed_for_their_own_corner_only():
    found = timing()
    found.reloaded = [("nor4b_1.tt_025C_1v80.main", "nor4b_1/tt_025C_1v80/loaded/A/rise/!B&!C&D_N"),
                      ("nor4b_1.ff_n40C_1v95.main", "nor4b_1/ff_n40C_1v95/loaded/A/rise/!B&!C&D_N")]
    lines = run_lines(TT, "r1", found, {}, [result("nor4b_1"), result("ebufn_8")])
    start = lines.index("benches run again on the circuit loaded afresh after a convergence failure: 1")
    assert lines[start + 1] == "  nor4b_1/tt_025C_1v80/loaded/A/rise/!B&!C&D_N"
    assert lines[start + 2] == ""
    plain = run_lines(TT, "r1", timing(), {}, [result("nor4b_1")])
    assert "benches run again on the circuit loaded afresh after a convergence failure: 0" in plain
