# ----------------------------------------------------------------------------
# test_proof_rules.py : bounds, picks and inputs of the capacitance proof
# ----------------------------------------------------------------------------
import hashlib
import json
import math
import shutil
from pathlib import Path

import pytest

from proof import cli, deck, judge, kit, liberty, logic
from proof.errors import ProofError
from proof.run import figures

CASES = Path(__file__).resolve().parent / "cases" / "proof"
LINEAR = CASES / "linear_capacitor.lib"
FEMTO = 1e-15
VDD = 1.8
MIDDLE = deck.EDGE_START + deck.EDGE_RAMP / 2


# ---- synthetic runs ----------------------------------------------------------
def plan_of(states, rise=(2.0, 1.9, 2.0, 2.1), fall=(1.6, 1.5, 1.6, 2.1)):
    """A plan of one pin; rise and fall give (nominal, minimum, maximum, edge charge) in fF."""
    plan = deck.Plan("cell", "tt_025C_1v80", "A", VDD, list(states))
    for edge, written in (("rise", rise), ("fall", fall)):
        values = dict(zip(("nominal", "minimum", "maximum", "edge"), (value * FEMTO for value in written)))
        plan.edges[edge] = {"written": values, "resistances": [10e3, 20e3, 40e3]}
    plan.transients = [(index, edge, drive) for index in range(len(states)) for edge in ("rise", "fall")
                       for drive in range(3)]
    return plan


def values_of(plan, measured, charges=None):
    """Figures of an ideal run: each state's pin behaves as a linear capacitor of measured[edge][state] fF."""
    values = {}
    for index, edge, drive in plan.transients:
        tag = deck.figure_name("s", index, edge, drive)
        resistance = plan.edges[edge]["resistances"][drive]
        swing = VDD if edge == "rise" else -VDD
        capacitance = measured[edge][index] * FEMTO
        charge = charges[edge][index] * FEMTO if charges else plan.edges[edge]["written"]["edge"]
        values[f"t_{tag}_pin"] = MIDDLE + resistance * capacitance * math.log(2)
        values[f"q_{tag}_pin"] = values[f"b_{tag}_pin"] = -charge * swing
        for name in deck.REFERENCES:
            written = plan.edges[edge]["written"][name]
            values[f"t_{tag}_{name}"] = MIDDLE + resistance * written * math.log(2)
            values[f"q_{tag}_{name}"] = -written * swing
    return values


def misses(plan, values):
    return [(item.edge, item.check, item.state) for item in judge.transient_comparisons(plan, values)
            if not item.passed]


STATES = ["!B", "B"]
CLEAN = {"rise": [2.0, 1.9], "fall": [1.6, 1.5]}


def test_a_clean_pin_passes():
    plan = plan_of(STATES)
    assert misses(plan, values_of(plan, CLEAN)) == []


# ---- bounds ------------------------------------------------------------------
@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_delay_bound_is_five_percent(share, passed):
    plan = plan_of(STATES)
    measured = {"rise": [2.0 * (1 + share), 1.9], "fall": [1.6, 1.5]}
    found = misses(plan, values_of(plan, measured))
    assert (("rise", "nominal", "!B") not in found) == passed


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_delay_bound_is_five_percent_below_the_minimum(share, passed):
    plan = plan_of(STATES)
    measured = {"rise": [2.0, 1.9 * (1 - share)], "fall": [1.6, 1.5]}
    found = misses(plan, values_of(plan, measured))
    assert (("rise", "minimum", "B") not in found) == passed


@pytest.mark.parametrize("extra, passed", [(0.0499, True), (0.0501, False)])
def test_delay_bound_is_five_hundredths_of_a_femtofarad_on_a_small_pin(extra, passed):
    # 0.05 fF on 0.5 fF is 10%, above the 5% share
    plan = plan_of(["!B"], rise=(0.5, 0.5, 0.5, 0.5), fall=(0.5, 0.5, 0.5, 0.5))
    found = misses(plan, values_of(plan, {"rise": [0.5 + extra], "fall": [0.5]}))
    assert (("rise", "nominal", "!B") not in found) == passed


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)])
def test_charge_bound_is_one_percent(share, passed):
    plan = plan_of(STATES)
    charges = {"rise": [2.1 * (1 + share), 2.0], "fall": [2.1, 2.0]}
    found = misses(plan, values_of(plan, CLEAN, charges))
    assert (("rise", "charge", "!B") not in found) == passed


def test_a_charge_that_has_not_settled_misses():
    plan = plan_of(STATES)
    values = values_of(plan, CLEAN)
    tag = deck.figure_name("s", 0, "rise", 0)
    values[f"b_{tag}_pin"] = values[f"q_{tag}_pin"] * (1 - 2 * judge.SETTLE_SHARE)
    assert ("rise", "settle", "!B") in misses(plan, values)


@pytest.mark.parametrize("share, passed", [(0.0199, True), (0.0201, False)])
def test_static_bound_is_two_percent(share, passed):
    plan = plan_of(["1"])
    plan.admittance = True
    values = admittance_values(plan, quiet=5.0, sweep=5.0 * (1 + share))
    found = [(item.check, item.passed) for item in judge.admittance_comparisons(plan, values, report(plan))]
    assert (("ac_static", True) in found) == passed


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_start_bound_is_five_percent(share, passed):
    plan = plan_of(["1"])
    plan.admittance = True
    values = admittance_values(plan, quiet=5.0 * (1 + share), sweep=5.0)
    found = [(item.check, item.passed) for item in judge.admittance_comparisons(plan, values, report(plan))]
    assert (("ac_start", True) in found) == passed


def admittance_values(plan, quiet, sweep):
    values = {}
    for edge in plan.edges:
        tag = deck.figure_name("s", 0, edge)
        values[f"a_{tag}_quiet"] = quiet * FEMTO
        values[f"a_{tag}_reference"] = plan.edges[edge]["written"]["nominal"]
        for point in range(deck.BIAS_POINTS):
            values[f"a_{tag}_bias{point}"] = sweep * FEMTO
    return values


def report(plan):
    # 5 fF, so that the 0.05 fF floor (1%) lies inside both shares
    return {("A", edge, frozenset()): (5.0 * FEMTO, 5.0 * FEMTO) for edge in plan.edges}


# ---- picks of the greatest and least state -----------------------------------
@pytest.mark.parametrize("order", [[2.0, 1.9], [1.9, 2.0]])
def test_greatest_and_least_states_are_found_in_either_order(order):
    plan = plan_of(STATES)
    comparisons = judge.transient_comparisons(plan, values_of(plan, {"rise": order, "fall": [1.6, 1.5]}))
    nominal = [item for item in comparisons if item.edge == "rise" and item.check == "nominal"]
    least = [item for item in comparisons if item.edge == "rise" and item.check == "minimum"]
    assert {item.state for item in nominal} == {STATES[order.index(2.0)]}
    assert {item.state for item in least} == {STATES[order.index(1.9)]}
    assert all(item.passed for item in comparisons)


@pytest.mark.parametrize("order", [[2.0, 1.6], [1.6, 2.0]])
def test_a_state_below_the_range_minimum_misses_in_either_order(order):
    plan = plan_of(STATES)
    found = misses(plan, values_of(plan, {"rise": order, "fall": [1.6, 1.5]}))
    assert ("rise", "minimum", STATES[order.index(1.6)]) in found


def test_a_swapped_range_misses():
    plan = plan_of(STATES, rise=(2.0, 2.0, 1.9, 2.1))
    assert {"minimum", "maximum"} <= {check for edge, check, state in misses(plan, values_of(plan, CLEAN))}


def test_a_state_above_the_range_misses_as_inside():
    plan = plan_of(["!B", "B", "C"])
    measured = {"rise": [2.0, 1.9, 2.0], "fall": [1.6, 1.5, 1.6]}
    plan.edges["rise"]["written"]["maximum"] = 1.8 * FEMTO
    assert ("rise", "inside", "!B") in misses(plan, values_of(plan, measured))


def test_a_proof_that_reads_rise_as_fall_is_caught():
    plan = plan_of(STATES)
    values = values_of(plan, {"rise": [1.6, 1.5], "fall": [2.0, 1.9]})
    assert {edge for edge, check, state in misses(plan, values)} == {"rise", "fall"}


def test_ties_go_to_the_first_state():
    assert judge.extreme([1.0, 2.0, 2.0], True) == 1
    assert judge.extreme([2.0, 1.0, 1.0], False) == 1
    with pytest.raises(ProofError):
        judge.extreme([], True)


# ---- calibration -------------------------------------------------------------
@pytest.mark.parametrize("share, passed", [(0.00099, True), (0.00101, False)])
def test_a_reference_capacitor_off_its_hand_value_stops_the_judge(share, passed):
    plan = plan_of(STATES)
    values = values_of(plan, CLEAN)
    tag = deck.figure_name("s", 0, "rise", 1)
    resistance = plan.edges["rise"]["resistances"][1]
    values[f"t_{tag}_nominal"] = MIDDLE + resistance * 2.0 * FEMTO * math.log(2) * (1 + share)
    if passed:
        judge.transient_comparisons(plan, values)
    else:
        with pytest.raises(ProofError, match="nominal capacitor 50% time"):
            judge.transient_comparisons(plan, values)


def test_simpson_rule_is_exact_on_a_cubic():
    points = [x ** 3 for x in [k / 36 for k in range(37)]]
    assert judge.simpson(points, 1 / 36) == pytest.approx(0.25, rel=1e-12)
    with pytest.raises(ProofError):
        judge.simpson(points[:-1], 1 / 36)


# ---- figures of a log --------------------------------------------------------
def test_a_figure_missing_from_the_log_fails():
    log = "t_s_0_rise_0_pin = 5.0e-11\nq_s_0_rise_0_pin = -3.6e-15\n"
    assert figures(log, ["t_s_0_rise_0_pin"])["t_s_0_rise_0_pin"] == 5.0e-11
    with pytest.raises(ProofError, match="b_s_0_rise_0_pin"):
        figures(log, ["t_s_0_rise_0_pin", "b_s_0_rise_0_pin"])


def test_an_error_line_in_the_log_fails():
    log = "Error: measure  t_s_0_rise_0_pin  when(WHEN) : out of interval\nt_s_0_rise_0_pin = 5.0e-11\n"
    with pytest.raises(ProofError, match="ngspice reported"):
        figures(log, ["t_s_0_rise_0_pin"])


def test_a_garbled_figure_is_not_read():
    with pytest.raises(ProofError):
        figures("t_s_0_rise_0_pin = 5.0e-1x1\n", ["t_s_0_rise_0_pin"])


# ---- Liberty inputs ----------------------------------------------------------
def edited(tmp_path, old, new):
    text = LINEAR.read_text()
    assert old in text
    path = tmp_path / "linear_capacitor.lib"
    path.write_text(text.replace(old, new))
    return path


def test_the_test_case_reads():
    cell = liberty.read(LINEAR)
    assert (cell.name, cell.corner, cell.process, cell.vdd, cell.temp) == ("linear_capacitor", "tt_025C_1v80",
                                                                           "tt", 1.8, 25.0)
    assert cell.pins["A"].written("rise") == pytest.approx((2e-15, 2e-15, 2e-15, 2e-15), rel=1e-9, abs=0)
    assert cell.proved == ["A"]


def test_the_liberty_file_is_read_once_and_its_bytes_hashed(monkeypatch):
    reads = []
    original = Path.read_bytes

    def read_bytes(path):
        reads.append(path)
        return original(path)

    def read_text(path, *args, **keywords):
        raise AssertionError(f"{path} read as text, apart from its hashed bytes")

    monkeypatch.setattr(Path, "read_bytes", read_bytes)
    monkeypatch.setattr(Path, "read_text", read_text)
    cell = liberty.read(LINEAR)
    assert reads == [LINEAR]
    assert cell.sha256 == hashlib.sha256(LINEAR.read_bytes()).hexdigest()


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(ProofError, match="does not exist"):
        liberty.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, message", [
    ("            lucap_fall_edge_capacitance : 0.002;\n", "", "lucap_fall_edge_capacitance"),
    ("            rise_capacitance_range (0.002, 0.002);\n", "", "rise_capacitance_range"),
    ("rise_capacitance : 0.002;", "rise_capacitance : 0.00x2;", "rise_capacitance"),
    ("rise_capacitance : 0.002;", "rise_capacitance : \"0.002\";", "rise_capacitance"),
    ("rise_capacitance : 0.002;", "rise_capacitance : -0.002;", "rise_capacitance"),
    ("rise_capacitance : 0.002;", "rise_capacitance : nan;", "rise_capacitance"),
    ("fall_capacitance_range (0.002, 0.002);", "fall_capacitance_range (0.002);", "pair"),
    ("        voltage : 1.8;\n", "        voltage : 1.6;\n", "does not match"),
    ("pin (\"A\") {", "pin (\"A\") {{", "does not parse"),
], ids=["missing attribute", "missing range", "garbled number", "quoted number", "negative number", "nan",
        "range of one number", "corner against conditions", "stray brace"])
def test_an_edited_liberty_file_fails(tmp_path, old, new, message):
    with pytest.raises(ProofError, match=message):
        liberty.read(edited(tmp_path, old, new))


# ---- kit netlist -------------------------------------------------------------
NETLIST = """* two cells
.subckt first A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
.subckt second A Y VGND VNB VPB VPWR
R0 A Y 1k
.ends
"""


def test_a_subcircuit_is_read_with_its_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    circuit = kit.subcircuit(path, "first")
    assert circuit.ports == ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
    assert dict(circuit.devices[1].params) == pytest.approx({"w": 1.0, "l": 0.15})
    assert kit.channel_nets(circuit, "A", {"VGND", "VPWR", "VNB", "VPB"}) == ["Y"]


def test_a_subcircuit_with_a_line_the_proof_does_not_read_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(ProofError, match="does not read"):
        kit.subcircuit(path, "second")
    with pytest.raises(ProofError, match="no subcircuit"):
        kit.subcircuit(path, "third")


@pytest.mark.parametrize("token, value", [("5f", 5e-15), ("2m", 2e-3), ("3meg", 3e6), ("1Mohm", 1e-3),
                                          ("150000u", 0.15), ("1e+06u", 1.0), ("7", 7.0)])
def test_scale_suffixes_follow_the_manual(token, value):
    assert kit.spice_number(token) == pytest.approx(value, rel=1e-9, abs=0)


def test_a_garbled_spice_number_fails():
    with pytest.raises(ProofError):
        kit.spice_number("1.2.3u")


@pytest.mark.parametrize("grid, load", [([4, 8, 16, 32], math.sqrt(8 * 16)), ([12, 14, 20], math.sqrt(12 * 14)),
                                        ([1, 2, 5], math.sqrt(2 * 5)), ([32, 16, 8, 4], math.sqrt(8 * 16))])
def test_the_output_load_lies_between_two_grid_points(grid, load):
    assert kit.between([point * FEMTO for point in grid]) == pytest.approx(load * FEMTO, rel=1e-9, abs=0)


def test_a_load_grid_of_one_point_fails():
    with pytest.raises(ProofError):
        kit.between([8 * FEMTO])


def test_a_relative_kit_root_is_made_absolute(tmp_path, monkeypatch):
    (tmp_path / "pdk" / kit.KIT).mkdir(parents=True)
    monkeypatch.chdir(tmp_path)
    found = kit.kit_root("pdk")
    assert found.is_absolute() and found == tmp_path.resolve() / "pdk" / kit.KIT


def test_a_missing_kit_root_fails(tmp_path):
    with pytest.raises(ProofError):
        kit.kit_root(str(tmp_path))


# ---- states ------------------------------------------------------------------
def test_states_of_an_input_and_of_a_three_state_output():
    cell = liberty.read(LINEAR)
    cell.pins["B"] = liberty.Pin("B", "input")
    cell.pins["Y"].three_state = "(B)"
    assert logic.states(cell, "A") == [(("B", 0),), (("B", 1),)]
    assert logic.states(cell, "Y") == [(("A", 0), ("B", 1)), (("A", 1), ("B", 1))]
    cell.pins["Y"].three_state = "(C)"
    with pytest.raises(ProofError, match="not inputs"):
        logic.states(cell, "Y")


@pytest.mark.parametrize("text", ["!!B", "B&", "B|C"])
def test_a_garbled_state_fails(text):
    with pytest.raises(ProofError):
        logic.parse_state(text)


def test_states_round_trip():
    state = (("B", 0), ("C", 0), ("D_N", 1))
    assert logic.parse_state(logic.state_text(state)) == state
    assert logic.parse_state("1") == ()


# ---- deck rules --------------------------------------------------------------
def test_deck_rules_refuse_a_card_on_the_title_line_no_output_and_a_suffix():
    with pytest.raises(ProofError, match="title"):
        deck.check_deck(["V1 a 0 1", "print v(a)"])
    with pytest.raises(ProofError, match="without output"):
        deck.check_deck(["* title", "V1 a 0 1"])
    with pytest.raises(ProofError, match="suffixed"):
        deck.check_deck(["* title", "C1 a 0 5f", "print v(a)"])
    deck.check_deck(["* title", "C1 a 0 5e-15", "print v(a)"])


def test_resistances_give_the_drive_times():
    values = deck.resistances(0.1224745e-9, 2e-15)
    for share, resistance in zip(deck.DRIVES, values):
        assert resistance * 2e-15 * math.log(4) == pytest.approx(share * 0.1224745e-9, rel=1e-9, abs=0)
    with pytest.raises(ProofError):
        deck.resistances(0.1e-9, 0.0)


# ---- Lucap report ------------------------------------------------------------
def write_report(tmp_path, **changes):
    record = {"cell": "linear_capacitor", "corner": "tt_025C_1v80", "reference_transition_ns": 0.1224745,
              "edges": [{"pin": "A", "edge": edge, "state": "1", "static_start_fF": 2.0, "static_edge_fF": 2.0}
                        for edge in ("rise", "fall")]}
    record.update(changes)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(record))
    return path


def test_the_report_is_read(tmp_path):
    report = write_report(tmp_path, kit_liberty="sky130_fd_sc_hd__ss_100C_1v60.lib")
    transition, edges, digest, kit_liberty = cli.read_report(report, liberty.read(LINEAR))
    assert transition == pytest.approx(0.1224745e-9, rel=1e-9, abs=0)
    assert edges[("A", "rise", frozenset())] == pytest.approx((2e-15, 2e-15), rel=1e-9, abs=0)
    assert kit_liberty == "sky130_fd_sc_hd__ss_100C_1v60.lib"


def test_the_report_is_hashed_as_read(tmp_path):
    path = write_report(tmp_path)
    transition, edges, digest, kit_liberty = cli.read_report(path, liberty.read(LINEAR))
    assert digest == hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("changes", [{"cell": "other"}, {"reference_transition_ns": "fast"},
                                     {"edges": [{"pin": "A", "edge": "rise", "state": "1", "static_edge_fF": 2.0}]}])
def test_a_report_of_another_cell_or_with_a_missing_figure_fails(tmp_path, changes):
    with pytest.raises(ProofError):
        cli.read_report(write_report(tmp_path, **changes), liberty.read(LINEAR))


def test_a_garbled_or_missing_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{ not json")
    with pytest.raises(ProofError):
        cli.read_report(path, liberty.read(LINEAR))
    with pytest.raises(ProofError, match="does not exist"):
        cli.read_report(tmp_path / "absent.json", liberty.read(LINEAR))


def test_the_command_fails_with_exit_2_on_a_missing_liberty_file(tmp_path, capsys):
    assert cli.main([str(tmp_path / "cells" / "tt_025C_1v80" / "absent.lib"), "--out", str(tmp_path)]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_a_pin_a_thousand_times_smaller_than_written_misses():
    plan = plan_of(STATES, rise=(2000.0, 1900.0, 2000.0, 2100.0))
    values = values_of(plan, {"rise": [2.0, 1.9], "fall": [1.6, 1.5]}, {"rise": [2.1, 2.0], "fall": [2.1, 2.0]})
    for index, edge, drive in plan.transients:
        if edge == "rise":
            values[f"t_{deck.figure_name('s', index, edge, drive)}_pin"] = MIDDLE - 1e-15
    found = misses(plan, values)
    assert ("rise", "nominal", "!B") in found and ("rise", "charge", "!B") in found


def test_a_pin_that_the_cell_does_not_prove_fails_with_exit_2(tmp_path, capsys):
    cells = tmp_path / "cells" / "tt_025C_1v80"
    cells.mkdir(parents=True)
    shutil.copy(LINEAR, cells / "linear_capacitor.lib")
    assert cli.main([str(cells / "linear_capacitor.lib"), "--pin", "Y", "--out", str(tmp_path / "proof")]) == 2
    assert "Y is not a proved pin" in capsys.readouterr().err


def test_a_crash_exits_2_and_never_1(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "prove", lambda args, jobs, out, runner: {}["no such figure"])
    assert cli.main([str(LINEAR), "--out", str(tmp_path)]) == 2
    assert "the proof crashed" in capsys.readouterr().err


def test_a_verdict_of_an_earlier_run_is_removed_before_the_proof(tmp_path):
    cells = tmp_path / "cells" / "tt_025C_1v80"
    cells.mkdir(parents=True)
    shutil.copy(LINEAR, cells / "linear_capacitor.lib")
    old = tmp_path / "proof" / "tt_025C_1v80" / "linear_capacitor.json"
    old.parent.mkdir(parents=True)
    old.write_text('{"verdict": "pass"}')
    assert cli.main([str(cells / "linear_capacitor.lib"), "--out", str(tmp_path / "proof")]) == 2
    assert not old.exists()


def test_a_report_whose_edges_are_not_records_fails(tmp_path):
    with pytest.raises(ProofError, match="not a list of records"):
        cli.read_report(write_report(tmp_path, edges=["A rise"]), liberty.read(LINEAR))


def circuit_with_ports(*ports):
    return kit.Subcircuit("linear_capacitor", ports, (kit.Device("C1", ("A", "VGND"), "2e-15", ()),))


@pytest.mark.parametrize("ports, message", [(("A", "B", "VGND", "VPWR", "Y"), "not pins of the Liberty file"),
                                            (("A", "VGND", "VPWR"), "not ports of the kit netlist")])
def test_a_pin_missing_from_the_liberty_file_or_the_netlist_fails(tmp_path, ports, message):
    cell = liberty.read(LINEAR)
    with pytest.raises(ProofError, match=message):
        deck.pin_deck(cell, circuit_with_ports(*ports), "A", [()], 0.28e-9, {"Y": 11e-15}, tmp_path / "m.lib", True)


def test_a_missing_input_pin_fails(tmp_path):
    text = LINEAR.read_text()
    start = text.index('        pin ("A") {')
    end = text.index('        pin ("Y") {')
    path = tmp_path / "linear_capacitor.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(ProofError, match="no input pin"):
        liberty.read(path)
