# ----------------------------------------------------------------------------
# test_capacitance_rules.py : tests of the capacitance checks and reduction
# ----------------------------------------------------------------------------
import copy
import dataclasses
import math
from types import SimpleNamespace

import pytest

from lucap import circuit, libparse, liberty
from lucap.benches import LEAD, START_SHARE, EdgeKey, edge_bench, full_window
from lucap.capacitance import (EdgeRecord, Extreme, PinSummary, breakdown, capacitances, check_sum, extremes, nearest,
                               start_capacitance, summarise)
from lucap.characterise import CellResult, edge_keys, reduce
from lucap.circuit import EDGE_START, PWL_POINTS, Probe, driver_times, edge, interpolate_row, pwl, pwl_card
from lucap.errors import BenchError, InputError
from lucap.kit import read_header
from conftest import group_fit, state_fit

FEMTO = 1e-15
VDD = 1.8


# ---- full window -----------------------------------------------------------
def window(i_end=1e-8, q_full=-1.8e-15, q_back=None, i_peak=1e-4):
    return {"i_peak": i_peak, "i_end": i_end, "q_full": q_full,
            "q_back": q_full * (1 - 1e-4) if q_back is None else q_back, "q_half": q_full / 2}


def test_window_closes_inside_both_limits():
    assert full_window(window()) is None


def test_current_just_past_the_floor_keeps_the_window_open():
    reason = full_window(window(i_end=1.001e-3 * 1e-4))
    assert reason is not None and "0.1%" in reason


def test_current_just_inside_the_floor_closes():
    assert full_window(window(i_end=0.999e-3 * 1e-4)) is None


def test_negative_current_at_the_close_is_judged_by_its_size():
    assert full_window(window(i_end=-1.001e-3 * 1e-4)) is not None
    assert full_window(window(i_end=-0.999e-3 * 1e-4)) is None


@pytest.mark.parametrize("q_full", [-1.8e-15, 1.8e-15], ids=["rise", "fall"])
@pytest.mark.parametrize("direction", [1, -1], ids=["grew", "shrank"])
def test_charge_just_past_the_agreement_keeps_the_window_open(q_full, direction):
    reason = full_window(window(q_full=q_full, q_back=q_full * (1 - direction * 1.001e-3)))
    assert reason is not None and "last nanosecond" in reason


@pytest.mark.parametrize("q_full", [-1.8e-15, 1.8e-15], ids=["rise", "fall"])
@pytest.mark.parametrize("direction", [1, -1], ids=["grew", "shrank"])
def test_charge_just_inside_the_agreement_closes(q_full, direction):
    assert full_window(window(q_full=q_full, q_back=q_full * (1 - direction * 0.999e-3))) is None


@pytest.mark.parametrize("peak", [0.0, float("nan")])
def test_zero_or_nan_peak_fails(peak):
    with pytest.raises(BenchError, match="no peak"):
        full_window(window(i_peak=peak))


@pytest.mark.parametrize("name", ["i_end", "q_full", "q_back"])
def test_nan_figure_never_closes_the_window(name):
    figures = window()
    figures[name] = float("nan")
    try:
        reason = full_window(figures)
    except BenchError:
        return
    assert reason is not None, f"a NaN {name} closed the window"


@pytest.mark.parametrize("name", ["i_peak", "i_end", "q_full", "q_back"])
def test_missing_figure_fails(name):
    figures = window()
    del figures[name]
    with pytest.raises((BenchError, KeyError)):
        full_window(figures)


# ---- transistor sum --------------------------------------------------------
@pytest.mark.parametrize("whole", [2e-15, -2e-15], ids=["positive", "negative"])
@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_sum_just_past_the_limit_fails(whole, direction):
    with pytest.raises(BenchError, match="A rise !B"):
        check_sum(whole * (1 + direction * 1.001e-3), whole, "A rise !B")


@pytest.mark.parametrize("whole", [2e-15, -2e-15], ids=["positive", "negative"])
@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_sum_just_inside_the_limit_passes(whole, direction):
    assert check_sum(whole * (1 + direction * 0.999e-3), whole, "A rise !B") is None


def test_sum_of_the_wrong_sign_fails():
    with pytest.raises(BenchError):
        check_sum(-2e-15, 2e-15, "A")


@pytest.mark.parametrize("parts, whole", [(float("nan"), 2e-15), (2e-15, float("nan")), (1e-15, 0.0)])
def test_sum_with_nan_or_zero_pin_charge_fails(parts, whole):
    with pytest.raises(BenchError):
        check_sum(parts, whole, "A")


def breakdown_setup():
    probes = [Probe("A", "X0", "g", "nfet", "Vprb_X0_g"), Probe("A", "X1", "g", "pfet", "Vprb_X1_g"),
              Probe("B", "X2", "g", "nfet", "Vprb_X2_g")]
    return SimpleNamespace(probes=probes)


def breakdown_figures(sign, second=0.6e-15):
    # probe charges flow into the transistors; the pin source's integral has the opposite sign
    return {"p0_half": sign * 0.5e-15, "p0_full": sign * 1.2e-15, "p1_half": sign * 0.3e-15,
            "p1_full": sign * second, "p2_half": 9.0, "p2_full": 9.0,
            "d0_charge": 1e-14, "d0_peak": 2e-5, "d1_charge": -1e-14, "d1_peak": 3e-5, "d2_charge": 9.0,
            "d2_peak": 9.0, "q_full": -sign * 1.8e-15}


@pytest.mark.parametrize("rising", [True, False])
def test_breakdown_against_a_hand_calculation(rising):
    sign = 1 if rising else -1
    key = EdgeKey("A", (("B", 0),), rising)
    transistors = breakdown(breakdown_setup(), key, breakdown_figures(sign), sign * VDD)
    assert [item.device for item in transistors] == ["X0", "X1"]
    assert transistors[0].edge_capacitance == pytest.approx(1.2e-15 / 1.8, rel=1e-12, abs=0)
    assert transistors[1].edge_capacitance == pytest.approx(0.6e-15 / 1.8, rel=1e-12, abs=0)
    assert transistors[0].delay_capacitance == pytest.approx(0.5e-15 / 0.9, rel=1e-12, abs=0)
    assert transistors[1].delay_capacitance == pytest.approx(0.3e-15 / 0.9, rel=1e-12, abs=0)
    assert transistors[1].drain_peak == 3e-5


def test_breakdown_that_misses_the_pin_charge_fails():
    key = EdgeKey("A", (("B", 0),), True)
    with pytest.raises(BenchError, match="1.8018"):
        breakdown(breakdown_setup(), key, breakdown_figures(1, second=0.6018e-15), VDD)


# ---- capacitances ----------------------------------------------------------
def test_capacitances_of_a_rising_edge():
    delay, edge_cap = capacitances({"q_half": -0.81e-15, "q_full": -1.8e-15}, VDD)
    assert edge_cap == pytest.approx(1.0e-15, rel=1e-12, abs=0)
    assert delay == pytest.approx(0.9e-15, rel=1e-12, abs=0)


def test_capacitances_of_a_falling_edge():
    delay, edge_cap = capacitances({"q_half": 0.72e-15, "q_full": 1.8e-15}, -VDD)
    assert edge_cap == pytest.approx(1.0e-15, rel=1e-12, abs=0)
    assert delay == pytest.approx(0.8e-15, rel=1e-12, abs=0)


def test_static_and_miller_parts():
    record = EdgeRecord(EdgeKey("A", (), True), 1.0e-15, 1.3e-15, static_delay=0.7e-15, static_edge=1.1e-15)
    assert record.miller_delay == pytest.approx(0.3e-15, rel=1e-9, abs=0)
    assert record.miller_edge == pytest.approx(0.2e-15, rel=1e-9, abs=0)
    bare = EdgeRecord(EdgeKey("A", (), True), 1.0e-15, 1.3e-15)
    assert bare.miller_delay is None and bare.miller_edge is None


# ---- start of the held run -------------------------------------------------
def test_start_capacitance_of_a_rising_edge():
    # 0.018 fC over 5% of 1.8 V
    assert start_capacitance({"q_start": -0.018e-15}, VDD) == pytest.approx(0.2e-15, rel=1e-12, abs=0)


def test_start_capacitance_of_a_falling_edge():
    assert start_capacitance({"q_start": 0.027e-15}, -VDD) == pytest.approx(0.3e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "-1.8e-17"],
                         ids=["missing", "nan", "infinite", "text"])
def test_a_missing_or_garbled_start_charge_fails(value):
    figures = {"q_half": -0.81e-15, "q_full": -1.8e-15}
    if value is not None:
        figures["q_start"] = value
    with pytest.raises(BenchError, match="q_start"):
        start_capacitance(figures, VDD)


# ebufn_8 with one side state per input pin; each held run draws 0.2 fF rising and 0.3 fF falling
# over its start window.
REDUCED_STATES = {"A": {"TE_B": 0}, "TE_B": {"A": 1}}


def bench_figures(setup, key):
    sign = 1 if key.rising else -1
    loaded = {"window_tail": 2e-9, "q_half": -sign * 0.9e-15, "q_full": -sign * 1.8e-15}
    held = {**loaded, "q_start": -0.018e-15 if key.rising else 0.027e-15}
    split = dict(loaded)
    probes = [index for index, probe in enumerate(setup.probes) if probe.pin == key.pin]
    for index in probes:
        split.update({f"p{index}_half": sign * 0.9e-15 / len(probes), f"p{index}_full": sign * 1.8e-15 / len(probes),
                      f"d{index}_charge": 0.0, f"d{index}_peak": 0.0})
    return {"loaded": loaded, "held": held, "breakdown": split}


def reducible(setup):
    result = CellResult(setup, transition=0.1e-9, loads={"Z": 8e-15})
    result.logic = SimpleNamespace(states=lambda pin: [REDUCED_STATES[pin]], floats=lambda output: [])
    for key in edge_keys(result):
        for kind, figures in bench_figures(setup, key).items():
            result.edges[(key, kind)] = figures
        result.fits[(key.pin, key.rising)] = group_fit({key.state_text(): 1.9e-15})
    return result


def test_reduction_writes_the_fitted_value_and_keeps_the_stiff_ramp_figure(ebufn_setup):
    result = reducible(ebufn_setup)
    reduce(result)
    for item in result.records:
        assert item.written == 1.9e-15
        assert item.delay_capacitance == pytest.approx(1.0e-15, rel=1e-12, abs=0)
    assert result.summaries["A"].rise_capacitance == 1.9e-15


def test_reduction_of_an_edge_without_its_fit_fails(ebufn_setup):
    result = reducible(ebufn_setup)
    del result.fits[("TE_B", False)]
    with pytest.raises(BenchError, match="TE_B fall has no fit"):
        reduce(result)


def test_reduction_keeps_the_start_of_every_held_run(ebufn_setup):
    result = reducible(ebufn_setup)
    reduce(result)
    starts = {(record.key.pin, record.key.name): record.static_start for record in result.records}
    assert starts == {(pin, name): pytest.approx(0.2e-15 if name == "rise" else 0.3e-15, rel=1e-12, abs=0)
                      for pin in ("A", "TE_B") for name in ("rise", "fall")}


@pytest.mark.parametrize("value", [None, float("nan"), "garbled"], ids=["missing", "nan", "text"])
def test_a_held_run_without_its_start_charge_fails_the_reduction(ebufn_setup, value):
    result = reducible(ebufn_setup)
    held = result.edges[(EdgeKey("TE_B", (("A", 1),), False), "held")]
    if value is None:
        del held["q_start"]
    else:
        held["q_start"] = value
    with pytest.raises(BenchError, match="q_start"):
        reduce(result)


# two driver waveforms of three and of five normalised voltages, over three transitions
DRIVER_WAVEFORMS = pytest.mark.parametrize("voltages, rows", [
    ([0.0, 0.5, 1.0], [[0.0, 0.011, 0.023], [0.0, 0.052, 0.107], [0.0, 0.391, 0.797]]),
    ([0.0, 0.25, 0.5, 0.75, 1.0], [[0.0, 0.004, 0.011, 0.017, 0.023], [0.0, 0.019, 0.052, 0.081, 0.107],
                                   [0.0, 0.147, 0.391, 0.602, 0.797]]),
], ids=["three voltages", "five voltages"])


def start_window(commands):
    line = next(command for command in commands if command.startswith("meas tran q_start "))
    return float(line.split("from=")[1].split()[0]), float(line.split("to=")[1])


@pytest.mark.parametrize("rising", [True, False])
@DRIVER_WAVEFORMS
def test_start_window_closes_when_the_pin_has_covered_5_percent(nor4b_setup, voltages, rows, rising):
    setup = copy.copy(nor4b_setup)
    setup.header = SimpleNamespace(time_unit=1e-9, driver=([0.02, 0.1, 0.7], voltages, rows),
                                   threshold=lambda name: 0.5)
    key = EdgeKey("A", (("B", 0), ("C", 0), ("D_N", 1)), rising)
    bench = edge_bench(setup, key, "held", 0.3e-9, {"Y": 8e-15}, (2e-9,))
    times, volts = edge(setup.header, VDD, 0.3e-9, rising)

    def covered(share):
        return crossing(times, volts, (share if rising else 1.0 - share) * VDD)

    opens, closes = start_window(bench.commands)
    assert START_SHARE == 0.05
    assert opens == EDGE_START
    assert closes == pytest.approx(covered(0.05), rel=1e-6, abs=0)
    assert covered(0.049) < closes < covered(0.051)


def test_only_the_held_bench_measures_its_start(nor4b_setup):
    key = EdgeKey("A", (("B", 0), ("C", 0), ("D_N", 1)), True)
    for kind in ("loaded", "held", "breakdown"):
        bench = edge_bench(nor4b_setup, key, kind, 0.1224745e-9, {"Y": 8.311e-15}, sense=("Y", False))
        stages = (bench.commands, *bench.stages)
        measured = [any(command.startswith("meas tran q_start ") for command in stage) for stage in stages]
        assert len(stages) == 5
        assert measured == [kind == "held"] * len(stages), kind
        assert ("q_start" in bench.figures) == (kind == "held"), kind


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_the_held_pin_rests_at_one_more_point_before_the_edge(nor4b_setup, rising):
    key = EdgeKey("A", (("B", 0), ("C", 0), ("D_N", 1)), rising)
    waves = {}
    for kind in ("loaded", "held", "breakdown"):
        bench = edge_bench(nor4b_setup, key, kind, 0.1224745e-9, {"Y": 8.311e-15}, sense=("Y", False))
        alter = next(command for command in bench.commands if command.startswith("alter @VA[pwl] = "))
        waves[kind] = pwl_points(alter.split(" = ")[1])
        step = float(next(command for command in bench.commands if command.startswith("tran ")).split()[1])
    times, volts = waves["held"]
    assert waves["loaded"] == waves["breakdown"]
    assert times[1] == pytest.approx(EDGE_START - LEAD * step, rel=1e-9, abs=0) and times[2] == EDGE_START
    assert volts[:3] == [0.0 if rising else VDD] * 3
    assert (times[:1] + times[2:6], volts[:1] + volts[2:6]) == tuple(part[:5] for part in waves["loaded"])


# ---- extremes and summaries ------------------------------------------------
def record(pin, state, rising, written_fF, edge_fF):
    """An edge whose written (fitted) value is written_fF. Its stiff-ramp figure runs the other way, so that
    a choice made on it would give the other state."""
    key = EdgeKey(pin, state, rising)
    return EdgeRecord(key, (3.0 - written_fF) * FEMTO, edge_fF * FEMTO, fit=state_fit(key.state_text(),
                                                                                       written_fF * FEMTO))


LOW = (("B", 0), ("C", 0))
HIGH = (("B", 1), ("C", 0))


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "greatest first"])
def test_extremes_follow_the_value(order):
    records = [record("A", LOW, True, 1.2, 2.5), record("A", HIGH, True, 1.7, 2.1)][::order]
    least, greatest = extremes(records)
    assert (least.value, least.state) == (pytest.approx(1.2e-15, rel=1e-6, abs=0), "!B&!C")
    assert (greatest.value, greatest.state) == (pytest.approx(1.7e-15, rel=1e-6, abs=0), "B&!C")
    least, greatest = extremes(records, "edge_capacitance")
    assert (least.state, greatest.state) == ("B&!C", "!B&!C")


def test_extremes_tie_goes_to_the_first_state():
    records = [record("A", HIGH, True, 1.5, 1.5), record("A", LOW, True, 1.5, 1.5)]
    least, greatest = extremes(records)
    assert least.state == greatest.state == "B&!C"


@pytest.mark.parametrize("missing", [None, float("nan"), float("inf")])
def test_extremes_with_a_missing_value_fail(missing):
    records = [record("A", LOW, True, 1.2, 2.5), record("A", HIGH, True, 1.7, 2.1)]
    records[1].fit.value = missing
    with pytest.raises(BenchError, match="B&!C"):
        extremes(records)


def test_extremes_of_an_edge_without_its_fit_fail():
    records = [record("A", LOW, True, 1.2, 2.5), record("A", HIGH, True, 1.7, 2.1)]
    records[0].fit = None
    with pytest.raises(BenchError, match="!B&!C"):
        extremes(records)


def test_extremes_of_no_records_fail():
    with pytest.raises(BenchError):
        extremes([])


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_summarise(order):
    records = [record("A", LOW, True, 1.2, 2.6), record("A", HIGH, True, 1.7, 2.2),
               record("A", LOW, False, 1.9, 2.3), record("A", HIGH, False, 1.4, 2.8),
               record("B", (("A", 0), ("C", 0)), True, 9.0, 9.0)][::order]
    summary = summarise("A", records)
    assert [(item.value / FEMTO, item.state) for item in summary.rise] == [(pytest.approx(1.2), "!B&!C"),
                                                                          (pytest.approx(1.7), "B&!C")]
    assert [(item.value / FEMTO, item.state) for item in summary.fall] == [(pytest.approx(1.4), "B&!C"),
                                                                          (pytest.approx(1.9), "!B&!C")]
    assert (summary.rise_edge.value / FEMTO, summary.rise_edge.state) == (pytest.approx(2.6), "!B&!C")
    assert (summary.fall_edge.value / FEMTO, summary.fall_edge.state) == (pytest.approx(2.8), "B&!C")
    assert summary.rise_capacitance == pytest.approx(1.7e-15, rel=1e-6, abs=0)
    assert summary.fall_capacitance == pytest.approx(1.9e-15, rel=1e-6, abs=0)
    assert summary.capacitance == pytest.approx(1.9e-15, rel=1e-6, abs=0)


def test_summarise_without_falling_edges_fails():
    with pytest.raises(BenchError):
        summarise("A", [record("A", LOW, True, 1.2, 2.6)])


# ---- capacitance range in the written Liberty ------------------------------
def written_ranges(path, pin):
    group = libparse.parse(path.read_text()).find("cell").find("pin", pin)
    return ({name: [float(value) for value in group.complex[name][0]]
             for name in ("rise_capacitance_range", "fall_capacitance_range")},
            {name: float(group.attributes[name]) for name in ("rise_capacitance", "fall_capacitance")})


def check_range(path, pin, rise, fall):
    """The written ranges must be (least, greatest) of the given delay capacitances, in pF."""
    ranges, nominal = written_ranges(path, pin)
    for name, values in (("rise", rise), ("fall", fall)):
        least, greatest = ranges[f"{name}_capacitance_range"]
        assert least < greatest
        assert (least, greatest) == pytest.approx((min(values) * 1e-3, max(values) * 1e-3), rel=1e-9)
        assert nominal[f"{name}_capacitance"] == pytest.approx(greatest, rel=1e-9)


# Each pin with where the writer finds its summary and two side states. The low state gives the
# least fall and the high state the least rise.
RANGE_PINS = {"A": ("summaries", (("TE_B", 0),), (("TE_B", 1),)),
              "Z": ("outputs", (("A", 0), ("TE_B", 1)), (("A", 1), ("TE_B", 1)))}


def range_states(pin):
    _, low, high = RANGE_PINS[pin]
    return low, high, EdgeKey(pin, low, True).state_text(), EdgeKey(pin, high, True).state_text()


def with_summary(result, pin, summary):
    group = RANGE_PINS[pin][0]
    setattr(result, group, {**getattr(result, group), pin: summary})
    return result


@pytest.mark.parametrize("pin", RANGE_PINS, ids=["input", "three-state output"])
@pytest.mark.parametrize("order", [1, -1], ids=["least first", "greatest first"])
def test_capacitance_range_is_least_then_greatest(tmp_path, ebufn_result, order, pin):
    low, high, low_text, high_text = range_states(pin)
    records = [record(pin, low, True, 1.31, 1.8), record(pin, high, True, 1.07, 1.6),
               record(pin, low, False, 1.18, 1.7), record(pin, high, False, 1.46, 1.9)][::order]
    result = with_summary(ebufn_result(), pin, summarise(pin, records))
    path = liberty.write_cell(tmp_path / "cell.lib", result, [])
    check_range(path, pin, rise=(1.31, 1.07), fall=(1.18, 1.46))
    group = libparse.parse(path.read_text()).find("cell").find("pin", pin)
    assert float(group.attributes["lucap_rise_edge_capacitance"]) == pytest.approx(1.8e-3, rel=1e-9)
    assert float(group.attributes["lucap_fall_edge_capacitance"]) == pytest.approx(1.9e-3, rel=1e-9)
    text = path.read_text()
    assert f"rise range from {low_text} to {high_text}" not in text
    assert f"rise range from {high_text} to {low_text}; fall range from {low_text} to {high_text}" in text


@pytest.mark.parametrize("pin", RANGE_PINS, ids=["input", "three-state output"])
def test_range_check_fails_when_min_and_max_swap(tmp_path, ebufn_result, pin):
    _, _, low_text, high_text = range_states(pin)
    swapped = PinSummary(pin, (Extreme(1.31e-15, low_text), Extreme(1.07e-15, high_text)),
                         (Extreme(1.46e-15, high_text), Extreme(1.18e-15, low_text)),
                         Extreme(1.8e-15, low_text), Extreme(1.9e-15, high_text))
    result = with_summary(ebufn_result(), pin, swapped)
    path = liberty.write_cell(tmp_path / "cell.lib", result, [])
    with pytest.raises(AssertionError):
        check_range(path, pin, rise=(1.31, 1.07), fall=(1.18, 1.46))


# ---- grid points -----------------------------------------------------------
@pytest.mark.parametrize("grid, target, expected", [
    ([1.0, 3.0], 2.0, 1.0), ([3.0, 1.0], 2.0, 1.0), ([0.5, 1.0, 2.0], 1.4, 1.0), ([0.5, 1.0, 2.0], 1.6, 2.0),
    ([0.5, 1.0, 2.0], 9.0, 2.0), ([0.5, 1.0, 2.0], -1.0, 0.5), ([0.5, 1.0, 2.0], 1.0, 1.0),
])
def test_nearest(grid, target, expected):
    assert nearest(grid, target) == expected


# ---- interpolation ---------------------------------------------------------
AXIS = [0.1, 0.2, 0.5, 1.0]
VALUES = [1.0, 3.0, 4.0, 10.0]


@pytest.mark.parametrize("x, expected", [
    (0.15, 2.0), (0.35, 3.5), (0.75, 7.0), (1.5, 16.0), (0.05, 0.0), (0.2, 3.0), (0.5, 4.0), (1.0, 10.0),
], ids=["first interval", "middle interval", "last interval", "past the end", "before the start",
        "inner point", "last inner point", "end point"])
def test_interpolate_row(x, expected):
    assert interpolate_row(AXIS, VALUES, x) == pytest.approx(expected, rel=1e-12)


def test_interpolate_row_needs_two_points():
    with pytest.raises(ValueError):
        interpolate_row([0.1], [1.0], 0.1)


def driver_header():
    # every corner of the table differs, and each column bends at the middle transition
    return SimpleNamespace(time_unit=1e-9, driver=([0.02, 0.1, 0.7], [0.0, 0.5, 1.0],
                                                   [[0.001, 0.013, 0.029], [0.003, 0.061, 0.127],
                                                    [0.007, 0.433, 0.881]]))


@pytest.mark.parametrize("transition_ns, expected_ps", [
    (0.06, (2.0, 37.0, 78.0)),
    (0.4, (5.0, 247.0, 504.0)),
    (1.0, (9.0, 619.0, 1258.0)),
], ids=["first interval", "last interval", "past the end"])
def test_driver_times_off_the_grid(transition_ns, expected_ps):
    voltages, times = driver_times(driver_header(), transition_ns * 1e-9)
    assert voltages == [0.0, 0.5, 1.0]
    assert [time * 1e12 for time in times] == pytest.approx(expected_ps, rel=1e-9)


def test_edge_rise_and_fall():
    times, volts = edge(driver_header(), VDD, 0.06e-9, True, start=2e-11)
    assert [time * 1e12 for time in times] == pytest.approx([0.0, 22.0, 57.0, 98.0], rel=1e-9)
    assert volts == pytest.approx([0.0, 0.0, 0.9, 1.8])
    times_fall, volts = edge(driver_header(), VDD, 0.06e-9, False, start=2e-11)
    assert times_fall == times
    assert volts == pytest.approx([1.8, 1.8, 0.9, 0.0])


# ---- PWL sources -----------------------------------------------------------
def pwl_points(text):
    words = text.strip("[] ").split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_pwl_pads_a_level():
    times, volts = pwl_points(pwl(1.8))
    assert len(times) == PWL_POINTS
    assert times == [float(k) for k in range(PWL_POINTS)]
    assert volts == [1.8] * PWL_POINTS


def test_pwl_pads_a_wave_with_its_last_level():
    times, volts = pwl_points(pwl(([0.0, 2e-11, 5e-11], [0.0, 0.9, 1.8])))
    assert len(times) == PWL_POINTS
    assert times[:3] == [0.0, 2e-11, 5e-11]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert volts == [0.0, 0.9] + [1.8] * (PWL_POINTS - 2)


def test_pwl_keeps_a_full_wave():
    wave = ([k * 1e-11 for k in range(PWL_POINTS)], [0.1 * k for k in range(PWL_POINTS)])
    times, volts = pwl_points(pwl(wave))
    assert times == pytest.approx(wave[0], rel=1e-6, abs=0) and volts == pytest.approx(wave[1])


def test_pwl_refuses_too_many_points():
    with pytest.raises(ValueError):
        pwl(([k * 1e-11 for k in range(PWL_POINTS + 1)], [0.0] * (PWL_POINTS + 1)))


def test_pwl_refuses_unequal_lists():
    with pytest.raises(ValueError):
        pwl(([0.0, 1e-11], [0.0]))


def test_pwl_card_matches_the_alter_vector():
    card = pwl_card(0.0)
    assert card.startswith("PWL(") and card.endswith(")")
    assert len(card[4:-1].split()) == 2 * PWL_POINTS
    assert math.isclose(float(card[4:-1].split()[-2]), PWL_POINTS - 1)
    assert circuit.pwl_card(0.0)[4:-1] == pwl(0.0)[2:-2]


# ---- delay window ----------------------------------------------------------
def half_time(commands):
    line = next(command for command in commands if command.startswith("meas tran q_half"))
    return float(line.split("to=")[1])


def crossing(times, volts, level):
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise AssertionError("the edge never crosses the level")


@pytest.mark.parametrize("rising", [True, False])
@DRIVER_WAVEFORMS
def test_delay_window_ends_at_the_pin_50_percent_crossing(nor4b_setup, voltages, rows, rising):
    setup = copy.copy(nor4b_setup)
    setup.header = SimpleNamespace(time_unit=1e-9, driver=([0.02, 0.1, 0.7], voltages, rows),
                                   threshold=lambda name: 0.5)
    key = EdgeKey("A", (("B", 0), ("C", 0), ("D_N", 1)), rising)
    bench = edge_bench(setup, key, "loaded", 0.3e-9, {"Y": 8e-15}, (2e-9,))
    times, volts = edge(setup.header, VDD, 0.3e-9, rising)
    assert half_time(bench.commands) == pytest.approx(crossing(times, volts, VDD / 2), rel=1e-6, abs=0)


# ---- thresholds ------------------------------------------------------------
# The case header sets every threshold apart from the others and from 20, 50 and 80 percent, so a
# threshold taken from the wrong edge or the wrong kind shows in the meas values below.
NOR4B_STATE = (("B", 0), ("C", 0), ("D_N", 1))
EBUFN_STATE = (("TE_B", 0),)
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


@pytest.fixture(scope="module")
def threshold_header(unit_cases):
    return read_header((unit_cases / "thresholds.lib").read_text())


def threshold_bench(setup, header, state, rising, sense, **changes):
    setup = copy.copy(setup)
    setup.header = dataclasses.replace(header, attributes={**header.attributes, **changes})
    output = setup.cell.outputs[0]
    key = EdgeKey("A", state, rising)
    return setup, key, edge_bench(setup, key, "loaded", 0.1e-9, {output: 8e-15}, (2e-9,), (output, sense))


def meas(bench, name):
    return next(command for command in bench.commands if command.startswith(f"meas tran {name} "))


@pytest.mark.parametrize("cell, state, rising, sense, delay, slew", [
    ("nor4b", NOR4B_STATE, True, False,
     "trig v(A) val=0.72 rise=1 targ v(Y) val=1.17 fall=1", "trig v(Y) val=1.53 fall=1 targ v(Y) val=0.27 fall=1"),
    ("nor4b", NOR4B_STATE, False, False,
     "trig v(A) val=0.99 fall=1 targ v(Y) val=0.81 rise=1", "trig v(Y) val=0.18 rise=1 targ v(Y) val=1.62 rise=1"),
    ("ebufn", EBUFN_STATE, True, True,
     "trig v(A) val=0.72 rise=1 targ v(Z) val=0.81 rise=1", "trig v(Z) val=0.18 rise=1 targ v(Z) val=1.62 rise=1"),
    ("ebufn", EBUFN_STATE, False, True,
     "trig v(A) val=0.99 fall=1 targ v(Z) val=1.17 fall=1", "trig v(Z) val=1.53 fall=1 targ v(Z) val=0.27 fall=1"),
], ids=["nor4b_1 output falls", "nor4b_1 output rises", "ebufn_8 output rises", "ebufn_8 output falls"])
def test_delay_and_slew_thresholds_come_from_the_header(request, threshold_header, cell, state, rising, sense,
                                                        delay, slew):
    # input 40 / 55, output 45 / 65, slew 10 to 90 rising and 85 to 15 falling, all in % of 1.8 V
    setup = request.getfixturevalue(f"{cell}_setup")
    _, _, bench = threshold_bench(setup, threshold_header, state, rising, sense)
    assert meas(bench, "delay") == f"meas tran delay {delay}"
    assert meas(bench, "slew") == f"meas tran slew {slew}"


@pytest.mark.parametrize("rising, level", [(True, 0.40), (False, 0.55)])
def test_delay_window_ends_at_the_input_threshold_crossing(nor4b_setup, threshold_header, rising, level):
    setup, _, bench = threshold_bench(nor4b_setup, threshold_header, NOR4B_STATE, rising, False)
    times, volts = edge(setup.header, VDD, 0.1e-9, rising)
    assert half_time(bench.commands) == pytest.approx(crossing(times, volts, level * VDD), rel=1e-9, abs=0)
    assert half_time(bench.commands) != pytest.approx(crossing(times, volts, VDD / 2), rel=1e-3)


def test_kit_thresholds_give_the_kit_levels(nor4b_setup):
    key = EdgeKey("A", NOR4B_STATE, True)
    bench = edge_bench(nor4b_setup, key, "loaded", 0.1224745e-9, {"Y": 8.311e-15}, (2e-9,), ("Y", False))
    assert meas(bench, "delay") == "meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1"
    assert meas(bench, "slew") == "meas tran slew trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1"


@pytest.mark.parametrize("name", THRESHOLDS)
def test_a_header_lacking_a_threshold_fails(nor4b_setup, threshold_header, unit_cases, name):
    # nor4b_1 A inverts, so an output threshold of one edge is read on the input's other edge
    rising = name.endswith("rise") == name.startswith("input")
    setup = copy.copy(nor4b_setup)
    setup.header = dataclasses.replace(threshold_header, attributes={key: value for key, value in
                                                                     threshold_header.attributes.items() if key != name})
    with pytest.raises(InputError, match=name):
        edge_bench(setup, EdgeKey("A", NOR4B_STATE, rising), "loaded", 0.1e-9, {"Y": 8e-15}, (2e-9,), ("Y", False))

    text = (unit_cases / "thresholds.lib").read_text()
    line = next(line for line in text.split("\n") if line.strip().startswith(name + " "))
    with pytest.raises(InputError, match=name):
        read_header(text.replace(line + "\n", ""))


@pytest.mark.parametrize("value", ["fifty", "nan", "0", "0.0", "-0.5", "100", "100.5"])
@pytest.mark.parametrize("name, rising", [("input_threshold_pct_rise", True), ("input_threshold_pct_fall", False),
                                          ("output_threshold_pct_fall", True), ("output_threshold_pct_rise", False)])
def test_a_garbled_or_out_of_range_threshold_fails(nor4b_setup, threshold_header, name, rising, value):
    with pytest.raises(InputError, match=name):
        threshold_bench(nor4b_setup, threshold_header, NOR4B_STATE, rising, False, **{name: value})


@pytest.mark.parametrize("value, level", [("0.5", "0.009"), ("99.5", "1.791")])
@pytest.mark.parametrize("name, rising", [("output_threshold_pct_fall", True), ("output_threshold_pct_rise", False)])
def test_a_threshold_just_inside_the_range_passes(nor4b_setup, threshold_header, name, rising, value, level):
    _, _, bench = threshold_bench(nor4b_setup, threshold_header, NOR4B_STATE, rising, False, **{name: value})
    assert f"targ v(Y) val={level} " in meas(bench, "delay")


@pytest.mark.parametrize("edge_name, rising", [("rise", False), ("fall", True)])
@pytest.mark.parametrize("lower, upper", [("50", "50"), ("60", "40"), ("40.01", "40")],
                         ids=["equal", "swapped", "just above"])
def test_a_lower_slew_threshold_not_below_the_upper_fails(nor4b_setup, threshold_header, edge_name, rising,
                                                          lower, upper):
    changes = {f"slew_lower_threshold_pct_{edge_name}": lower, f"slew_upper_threshold_pct_{edge_name}": upper}
    with pytest.raises(InputError, match=f"slew_lower_threshold_pct_{edge_name}"):
        threshold_bench(nor4b_setup, threshold_header, NOR4B_STATE, rising, False, **changes)


@pytest.mark.parametrize("edge_name, rising, slew", [
    ("rise", False, "trig v(Y) val=0.71982 rise=1 targ v(Y) val=0.72 rise=1"),
    ("fall", True, "trig v(Y) val=0.72 fall=1 targ v(Y) val=0.71982 fall=1"),
])
def test_a_lower_slew_threshold_just_below_the_upper_passes(nor4b_setup, threshold_header, edge_name, rising, slew):
    changes = {f"slew_lower_threshold_pct_{edge_name}": "39.99", f"slew_upper_threshold_pct_{edge_name}": "40"}
    _, _, bench = threshold_bench(nor4b_setup, threshold_header, NOR4B_STATE, rising, False, **changes)
    assert meas(bench, "slew") == f"meas tran slew {slew}"

