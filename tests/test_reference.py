# ----------------------------------------------------------------------------
# test_reference.py : reference transition rule, step bench and C_eff
# ----------------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from lucap import reference
from lucap.capacitance import EdgeKey
from lucap.circuit import EDGE_START, OPTIONS, SIDE_RESISTANCE, pwl, series_inputs
from lucap.engine.deck import Bench, Circuit
from lucap.errors import BenchError, InputError
from lucap.reference import Comparison, choose, comparisons, judge, worst, written
from simulation import figures, pool

FEMTO = 1e-15
VDD = 1.8
NOR4B_LOADS = [0.0005, 0.00100958, 0.00203851, 0.0041161, 0.00831108, 0.0167814, 0.0338845]
EBUFN_LOADS = [0.0102496, 0.0112606, 0.014316, 0.0235494, 0.0514532, 0.13578, 0.390619]


def fF(values):
    return {state: value * FEMTO for state, value in values.items()}


# ---- proof load ------------------------------------------------------------
def test_proof_load_lies_between_the_grid_points_around_10_fF():
    assert reference.load_points(NOR4B_LOADS, 0.01) == (0.00831108, 0.0167814)
    assert reference.proof_load(NOR4B_LOADS, 0.01) == pytest.approx(0.0118098077, rel=1e-9)
    assert reference.proof_load(NOR4B_LOADS[::-1], 0.01) == pytest.approx(0.0118098077, rel=1e-9)


def test_a_target_on_a_grid_point_is_the_lower_point():
    assert reference.load_points([0.005, 0.01, 0.02], 0.01) == (0.01, 0.02)
    assert reference.load_points([0.005, 0.01, 0.02], 0.00999) == (0.005, 0.01)


def test_a_target_below_the_grid_takes_the_lowest_interval():
    assert reference.load_points(EBUFN_LOADS, 0.01) == (0.0102496, 0.0112606)
    assert reference.proof_load(EBUFN_LOADS, 0.01) == pytest.approx(0.01074321394, rel=1e-9)
    assert reference.load_points(EBUFN_LOADS, 1.0) == (0.13578, 0.390619)


@pytest.mark.parametrize("grid", [[], [0.01], [0.005, float("nan")], [0.005, -0.01], [0.005, "0.02"]])
def test_a_short_or_garbled_load_grid_fails(grid):
    with pytest.raises(InputError):
        reference.proof_load(grid, 0.01)


def test_study_loads_and_edges(kit):
    cells, subjects, transitions = reference.prepare(kit)
    assert [round(point * 1e9, 7) for point in transitions] == [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311,
                                                                 0.650743, 1.5]
    assert cells["nor4b_1"].proof_loads["Y"] == pytest.approx(11.8098077e-15, rel=1e-8)
    assert cells["mux2_4"].proof_loads["X"] == pytest.approx(9.15636853e-15, rel=1e-8)
    assert cells["ebufn_8"].proof_loads["Z"] == pytest.approx(10.7432139e-15, rel=1e-8)
    assert cells["nor4b_1"].reference_loads["Y"] == pytest.approx(8.31108e-15, rel=1e-9)
    assert [(subject.short, subject.pin, len(subject.keys)) for subject in subjects] == [
        ("nor4b_1", "A", 16), ("mux2_4", "S", 8), ("ebufn_8", "A", 4), ("ebufn_8", "TE_B", 4)]
    assert subjects[0].keys[0] == EdgeKey("A", (("B", 0), ("C", 0), ("D_N", 0)), True)
    assert [key.rising for key in subjects[2].keys] == [True, True, False, False]


# ---- R and C_eff -----------------------------------------------------------
def test_resistance_by_hand():
    # 0.1224745 ns / (2 fF * 1.3862944) = 44173.34 ohm
    assert reference.resistance(1.0, 0.1224745e-9, 2e-15) == pytest.approx(44173.34, rel=1e-6)
    assert reference.resistance(0.5, 0.1224745e-9, 2e-15) == pytest.approx(22086.67, rel=1e-6)
    assert reference.resistance(2.0, 0.1224745e-9, 2e-15) == pytest.approx(88346.68, rel=1e-6)


@pytest.mark.parametrize("share, transition, nominal", [(1.0, 0.1e-9, None), (1.0, 0.1e-9, 0.0),
                                                        (1.0, float("nan"), 2e-15), (-1.0, 0.1e-9, 2e-15),
                                                        (1.0, 0.1e-9, "2e-15")])
def test_resistance_of_a_missing_or_garbled_figure_fails(share, transition, nominal):
    with pytest.raises(BenchError):
        reference.resistance(share, transition, nominal)


def test_effective_capacitance_by_hand():
    # 2 kohm * ln 2 * 2 fF = 2.772589 ps, after the edge start and half the 0.1 ps ramp
    assert reference.effective_capacitance({"t50": 22.822589e-12}, 2000) == pytest.approx(2e-15, rel=1e-6)


@pytest.mark.parametrize("found", [{}, {"t50": None}, {"t50": float("nan")}, {"t50": "2.3e-11"},
                                   {"t50": EDGE_START + 0.04e-12}])
def test_effective_capacitance_of_a_missing_or_early_crossing_fails(found):
    with pytest.raises(BenchError):
        reference.effective_capacitance(found, 2000)


# ---- comparisons -----------------------------------------------------------
def test_written_values_in_both_orders():
    values = {"!B": 1.7e-15, "B": 1.9e-15}
    for ordered in (values, dict(reversed(list(values.items())))):
        assert written(ordered) == (("!B", 1.7e-15), ("B", 1.9e-15))


@pytest.mark.parametrize("values", [{}, {"!B": 1.7e-15, "B": None}, {"!B": float("nan"), "B": 1.9e-15}])
def test_written_values_of_a_missing_figure_fail(values):
    with pytest.raises(BenchError):
        written(values)


def test_comparisons_against_a_hand_calculation():
    measured = fF({"s0": 1.80, "s1": 2.10, "s2": 1.50, "s3": 1.95, "s4": 1.55})
    found = comparisons(1.6e-15, 2.0e-15, measured)
    assert [(item.kind, item.state) for item in found] == [("greatest", "s1"), ("least", "s2"), ("range", "s0"),
                                                           ("range", "s3"), ("range", "s4")]
    assert [item.error for item in found] == pytest.approx([0.05, -0.0625, 0.0, 0.0, -0.03125], rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "greatest first"])
def test_comparisons_follow_the_value_in_both_orders(order):
    measured = dict(list(fF({"low": 1.5, "middle": 2.3, "high": 2.2}).items())[::order])
    found = {item.kind: item for item in comparisons(1.6e-15, 2.0e-15, measured)}
    assert (found["greatest"].state, found["least"].state, found["range"].state) == ("middle", "low", "high")
    assert found["range"].error == pytest.approx(0.1, rel=1e-9)
    assert found["range"].written == 2.0e-15


def test_a_state_above_the_range_is_judged_against_the_maximum():
    found = comparisons(1.6e-15, 2.0e-15, fF({"a": 1.7, "b": 2.1, "c": 2.2}))
    assert [(item.kind, item.state) for item in found] == [("greatest", "c"), ("least", "a"), ("range", "b")]


def test_a_tie_in_the_measured_values_goes_to_the_first_state():
    found = comparisons(1.6e-15, 2.0e-15, fF({"a": 1.8, "b": 1.8}))
    assert [(item.kind, item.state) for item in found] == [("greatest", "a"), ("least", "a"), ("range", "b")]


@pytest.mark.parametrize("least, greatest, measured", [
    (1.6e-15, 2.0e-15, {"a": 1.8e-15, "b": None}),
    (1.6e-15, 2.0e-15, {}),
    (None, 2.0e-15, {"a": 1.8e-15}),
    (2.1e-15, 2.0e-15, {"a": 1.8e-15}),
])
def test_comparisons_of_a_missing_or_garbled_figure_fail(least, greatest, measured):
    with pytest.raises(BenchError):
        comparisons(least, greatest, measured)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_a_point_just_past_5_percent_fails_the_proof(sign):
    assert not Comparison("greatest", "a", 2.1002e-15, 2e-15, sign * 0.0501).passes
    assert Comparison("greatest", "a", 2.0998e-15, 2e-15, sign * 0.0499).passes


def test_a_small_value_passes_within_the_floor():
    # 0.05 fF of 0.5 fF is 10%
    assert Comparison("least", "a", 0.5495e-15, 0.5e-15, 0.099).passes
    assert not Comparison("least", "a", 0.5505e-15, 0.5e-15, 0.101).passes


# ---- worst error and choice ------------------------------------------------
def item(error, state="a"):
    return ("pin", Comparison("range", state, 1e-15, 1e-15, error))


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_worst_takes_the_largest_absolute_error_in_both_orders(order):
    found = [item(0.02, "a"), item(-0.04, "b"), item(0.03, "c")][::order]
    assert worst(found)[1].state == "b"


def test_worst_on_a_tie_takes_the_first():
    assert worst([item(0.04, "a"), item(-0.04, "b")])[1].state == "a"
    assert worst([item(-0.04, "b"), item(0.04, "a")])[1].state == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        worst([])


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_choice_takes_the_smallest_worst_error_in_both_orders(order):
    errors = dict(list({0.05e-9: 0.031, 0.12e-9: 0.024, 0.28e-9: 0.047}.items())[::order])
    assert choose(errors) == 0.12e-9


def test_choice_on_an_exact_tie_takes_the_smaller_transition():
    assert choose({0.12e-9: 0.024, 0.05e-9: 0.024}) == 0.05e-9
    assert choose({0.05e-9: 0.024, 0.12e-9: 0.024}) == 0.05e-9


def test_choice_takes_a_point_just_past_5_percent_when_it_is_the_smallest():
    assert choose({0.05e-9: 0.0502, 0.12e-9: 0.0501}) == 0.12e-9


@pytest.mark.parametrize("missing", [None, float("nan"), "0.02", -0.01])
def test_choice_with_a_missing_figure_fails(missing):
    with pytest.raises(BenchError, match="0.12 ns"):
        choose({0.05e-9: 0.031, 0.12e-9: missing})


def test_choice_of_nothing_fails():
    with pytest.raises(BenchError):
        choose({})


def test_judge_needs_every_share_in_every_state():
    delays = fF({"a": 1.7, "b": 1.9})
    full = {share: fF({"a": 1.75, "b": 1.95}) for share in reference.SHARES}
    found = judge({"nor4b_1 A rise": (delays, full)})
    assert len(found) == 3 * 2
    assert {where for where, _ in found} == {("nor4b_1 A rise", share) for share in reference.SHARES}
    without_state = {**full, 1.0: fF({"a": 1.75})}
    without_share = {share: values for share, values in full.items() if share != 2.0}
    for measured in (without_state, without_share):
        with pytest.raises(BenchError, match="nor4b_1 A rise"):
            judge({"nor4b_1 A rise": (delays, measured)})
    with pytest.raises(BenchError):
        judge({"nor4b_1 A rise": ({"a": 1.7e-15, "b": None}, full)})


# ---- record ----------------------------------------------------------------
def fake_study(missing=False):
    """Two grid points of one pin with two states; at 0.1 ns state b's C_eff is 4% high, at 0.2 ns 2% low."""
    cell = SimpleNamespace(setup=SimpleNamespace(cell=SimpleNamespace(outputs=["Y"])), reference_loads={"Y": 8e-15},
                           proof_loads={"Y": 12e-15}, load_points={"Y": (8e-15, 17e-15)})
    subject = reference.Subject("nor4b_1", "A", None)
    subject.keys = [EdgeKey("A", (("B", level),), rising) for rising in (True, False) for level in (0, 1)]
    transitions = (0.1e-9, 0.2e-9)
    delays, steps, written_values = {}, {}, {}
    for point, factor in zip(transitions, (1.04, 0.98)):
        for rising in (True, False):
            group = subject.group(rising)
            ohms = [reference.resistance(share, point, 2e-15) for share in reference.SHARES]
            written_values[point, group] = {"least": 1.8e-15, "greatest": 2e-15, "resistances": ohms}
            for key in subject.keys:
                if key.rising != rising:
                    continue
                value = 2e-15 if dict(key.state)["B"] else 1.8e-15
                delays[subject, key, point] = value
                for share, resistance in zip(reference.SHARES, ohms):
                    measured = value * (factor if dict(key.state)["B"] else 1.0)
                    steps[subject, key, point, share, resistance] = (measured, {})
    for key in subject.keys:
        for ohms in reference.SWEEP:
            steps[subject, key, ohms] = (1.9e-15, {})
    if missing:
        first = next(entry for entry in steps if len(entry) == 5 and entry[2] == 0.2e-9)
        steps[first] = None
    return reference.record_of({"nor4b_1": cell}, [subject], transitions, delays, steps, written_values, [])


def test_record_chooses_the_point_of_the_smallest_worst_error():
    record = fake_study()
    assert record["choice"] == 0.2e-9
    assert [abs(entry["worst"]["error"]) for entry in record["points"]] == pytest.approx([0.04, 0.02], rel=1e-9)
    assert record["points"][0]["worst"]["state"] == "B" and record["points"][0]["worst"]["kind"] == "greatest"
    assert "Choice: 0.2 ns" in reference.tables(record)


def test_record_with_a_failed_step_bench_makes_no_choice():
    record = fake_study(missing=True)
    assert record["choice"] is None
    assert record["points"][1]["worst"] is None and "not measured in every state" in record["points"][1]["reason"]
    lines = reference.tables(record)
    assert any(line.startswith("No choice: ") for line in lines)
    assert not any(line.startswith("Choice: ") for line in lines)


# ---- step bench ------------------------------------------------------------
def test_step_bench_drives_the_pin_through_its_resistor(nor4b_setup):
    key = EdgeKey("A", (("B", 0), ("C", 1), ("D_N", 0)), False)
    bench = reference.step_bench(nor4b_setup, key, 46500.0, {"Y": 11.8e-15})
    commands = list(bench.commands)
    assert bench.circuit == nor4b_setup.resistor and bench.circuit != nor4b_setup.main
    assert "alter @VA[pwl] = [ 0 1.8 2e-11 1.8 2.01e-11 0 1 0 2 0 3 0 4 0 5 0 ]" in commands
    assert "alter @VC[pwl] = [ 0 1.8 1 1.8 2 1.8 3 1.8 4 1.8 5 1.8 6 1.8 7 1.8 ]" in commands
    assert [command for command in commands if command.startswith("alter RSER_")] == [
        "alter RSER_A = 46500", "alter RSER_B = 0.001", "alter RSER_C = 0.001", "alter RSER_D_N = 0.001"]
    assert "alter CLOAD_Y = 1.18e-14" in commands
    assert "tran 9.3e-13 4.6701e-09 0 9.3e-13" in commands
    assert commands[-3:] == ["meas tran t50 when v(A)=0.9 fall=1", "meas tran t20 when v(A)=0.36 fall=1",
                             "meas tran t80 when v(A)=1.44 fall=1"]


@pytest.mark.parametrize("ohms, step", [(999.0, "2e-14"), (1000.0, "2e-14"), (1001.0, "2.002e-14"),
                                         (100e3, "2e-12"), (101e3, "2e-12"), (99e3, "1.98e-12")])
def test_the_step_lies_from_20_fs_to_2_ps(ohms, step):
    tran = next(command for command in reference.step_commands("A", True, ohms, ["A"], VDD)
                if command.startswith("tran "))
    assert tran.split()[1] == tran.split()[4] == step


@pytest.mark.parametrize("pin, ohms, error", [("Y", 2000.0, InputError), ("A", 0.0, BenchError),
                                              ("A", float("nan"), BenchError)])
def test_step_bench_refuses_an_output_or_a_bad_resistance(nor4b_setup, pin, ohms, error):
    with pytest.raises(error):
        reference.step_bench(nor4b_setup, EdgeKey(pin, (("B", 0),), True), ohms, {"Y": 11.8e-15})


def test_resistor_circuit_changes_only_the_title_and_the_input_sources(nor4b_setup):
    main, resistor = nor4b_setup.main.lines, nor4b_setup.resistor.lines
    assert not any(line.startswith("RSER_") for line in main + nor4b_setup.breakdown.lines)
    assert resistor[0] == main[0].replace(" main ", " resistor ")
    start = main.index("VA A 0 PWL(0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0)")
    assert resistor[:start][1:] == main[:start][1:]
    assert resistor[start:start + 8] == tuple(series_inputs(["A", "B", "C", "D_N"]))
    assert resistor[start + 8:] == main[start + 4:]
    assert nor4b_setup.circuits == (nor4b_setup.main.name, nor4b_setup.breakdown.name)


def test_series_inputs_rest_at_the_side_resistance():
    assert series_inputs(["TE_B"]) == ["VTE_B src_TE_B 0 PWL(0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0)",
                                       f"RSER_TE_B src_TE_B TE_B {SIDE_RESISTANCE:g}"]


# ---- command line ----------------------------------------------------------
@pytest.mark.parametrize("jobs", ["0", "4"])
def test_more_jobs_than_three_or_none_is_refused(tmp_path, jobs):
    with pytest.raises(SystemExit) as stopped:
        reference.main(["--out", str(tmp_path / "out"), "--jobs", jobs])
    assert stopped.value.code == 2
    assert not (tmp_path / "out").exists()


# ---- linear capacitor in ngspice -------------------------------------------
CAPACITOR = 2e-15
CAPACITOR_CIRCUIT = Circuit("step-capacitor", (
    "* linear capacitor driven from a step through a series resistor", f".options {OPTIONS}",
    *series_inputs(["A"]), f"CPIN A 0 {CAPACITOR:g}", ".end"))
CASES = [(share, reference.resistance(share, 0.1224745e-9, CAPACITOR)) for share in (0.5, 2.0)]
CASES += [(None, reference.SWEEP[0]), (None, reference.SWEEP[-1])]


def capacitor_bench(ohms, rising):
    commands = [f"alter @VA[pwl] = {pwl(reference.step_wave(VDD, rising))}"]
    commands += reference.step_commands("A", rising, ohms, ["A"], VDD)
    return Bench(CAPACITOR_CIRCUIT, tuple(commands), ("t50", "t20", "t80"),
                 f"step-capacitor/{'rise' if rising else 'fall'}/{ohms:.6g}")


@pytest.fixture(scope="module")
def capacitor_runs(pool):
    plan = [(share, ohms, rising) for share, ohms in CASES for rising in (True, False)]
    return dict(zip(plan, pool.run([capacitor_bench(ohms, rising) for _, ohms, rising in plan])))


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("share, ohms", CASES, ids=["k=0.5", "k=2", "2 kohm", "200 kohm"])
def test_a_linear_capacitor_gives_its_own_value(capacitor_runs, share, ohms, rising):
    found = figures(capacitor_runs[share, ohms, rising])
    value = reference.effective_capacitance(found, ohms)
    slew = abs(found["t80"] - found["t20"])
    text = (f"{CAPACITOR / FEMTO:g} fF through {ohms / 1e3:.4g} kohm, {'rise' if rising else 'fall'}: "
            f"C_eff {value / FEMTO:.5f} fF ({(value / CAPACITOR - 1) * 100:+.4f}%), 20-80% time "
            f"{slew * 1e12:.4f} ps against R C ln 4 = {ohms * CAPACITOR * math.log(4) * 1e12:.4f} ps")
    print(text)
    assert abs(value / CAPACITOR - 1) <= 1e-3, text
    assert abs(slew / (ohms * CAPACITOR * math.log(4)) - 1) <= 1e-3, text
    if share is not None:
        assert slew == pytest.approx(share * 0.1224745e-9, rel=1e-3), text
