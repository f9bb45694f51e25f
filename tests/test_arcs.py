# ----------------------------------------------------------------------------
# test_arcs.py : timing figures, sheet refinement and arc pairs
# ----------------------------------------------------------------------------
import itertools
import math
from types import SimpleNamespace

import pytest

from conftest import EBUFN_TABLE
from lucap import arcs, tables
from lucap.circuit import Setup
from lucap.engine.pool import Result
from lucap.errors import BenchError
from lucap.logic import Logic

PICO = 1e-12
FEMTO = 1e-15
TRANSITIONS = (10 * PICO, 40 * PICO, 160 * PICO)
LOADS = (1 * FEMTO, 4 * FEMTO, 16 * FEMTO)
LOW = (("A1", 0), ("S", 0))     # the two side states that sensitise A0 of mux2_4
HIGH = (("A1", 1), ("S", 0))


def outcome(figures, ok=True):
    return Result("mux2_4/tt/timing/A0", figures if ok else None, "" if ok else "ngspice stopped", "/tmp/bench.cir")


# ---- figures ---------------------------------------------------------------
def test_figures_of_a_good_bench():
    delay, slew = arcs.figures(outcome({"delay": 30 * PICO, "slew": 48 * PICO}), 0.6)
    assert delay == 30 * PICO
    assert slew == pytest.approx(80 * PICO, rel=1e-12, abs=0)


@pytest.mark.parametrize("figures", [
    {"slew": 48 * PICO},
    {"delay": "3e-11", "slew": 48 * PICO},
    {"delay": math.nan, "slew": 48 * PICO},
    {"delay": math.inf, "slew": 48 * PICO},
    {"delay": True, "slew": 48 * PICO},
    {"delay": 30 * PICO},
    {"delay": 30 * PICO, "slew": None},
    {"delay": 30 * PICO, "slew": 0.0},
    {"delay": 30 * PICO, "slew": -1 * PICO},
])
def test_figures_missing_or_garbled_fail(figures):
    with pytest.raises(BenchError):
        arcs.figures(outcome(figures), 0.6)


def test_figures_of_a_failed_bench_fail():
    with pytest.raises(BenchError, match="ngspice stopped"):
        arcs.figures(outcome({"delay": 30 * PICO, "slew": 48 * PICO}, ok=False), 0.6)


# ---- refinement with a fake pool -------------------------------------------
class Pool:
    """Answers every bench at once from an analytic (delay, slew) of each state."""

    def __init__(self, responses):
        self.responses, self.submitted = responses, 0
        self.points = []

    def submit(self, bench, done, urgent=False):
        self.submitted += 1
        self.points.append((bench.transition, bench.load))
        delay, slew = self.responses[bench.state](bench.transition, bench.load)
        done(outcome({"delay": delay, "slew": slew}))


@pytest.fixture(scope="module")
def mux2_setup(kit, tt, tt_header):
    return Setup(kit, kit.cell("mux2_4"), tt, tt_header)


@pytest.fixture
def sheet(mux2_setup):
    def fake_bench(state, transition, load):
        return SimpleNamespace(state=state, transition=transition, load=load)

    def build(responses, states=((LOW, True),)):
        result = SimpleNamespace(setup=mux2_setup, loads={"X": 1e-14}, error="")
        ended = []
        made = tables.Sheet(result, "A0", "X", True, [state for state, _ in states], (TRANSITIONS, LOADS),
                          ended.append, fake_bench, lambda outcome: arcs.figures(outcome, 1.0),
                          ("cell_rise", "rise_transition"))
        pool = Pool(responses)
        made.run(pool)
        assert result.error == ""
        return made, ended, pool
    return build


def bilinear(a, b, c, d):
    return lambda t, l: a * PICO + b * t + c * l / FEMTO * PICO + d * (t / PICO) * (l / FEMTO) * PICO


def test_bilinear_response_passes_with_no_point_added(sheet):
    delay, slew = bilinear(12, 0.3, 4.0, 0.05), bilinear(20, 0.6, 9.0, 0.02)
    made, ended, pool = sheet({LOW: lambda t, l: (delay(t, l), slew(t, l))})
    assert ended == [made] and made.error == ""
    assert (made.transitions, made.loads) == (TRANSITIONS, LOADS)
    assert pool.submitted == 9 + len(tables.probe_points(TRANSITIONS, LOADS))
    assert made.worst[0] < 1e-6 * PICO


def test_curvature_in_load_adds_load_points_only(sheet):
    def response(t, l):
        curve = (l / FEMTO) ** 2 * PICO
        return 12 * PICO + 0.3 * t + curve, 20 * PICO + 0.6 * t + 2 * curve
    made, ended, _ = sheet({LOW: response})
    assert ended == [made] and made.error == ""
    assert made.transitions == TRANSITIONS
    assert len(made.loads) > len(LOADS) and set(LOADS) <= set(made.loads)


def test_response_that_never_passes_ends_at_twenty_points(sheet):
    def response(t, l):
        ripple = 5 * PICO * math.sin(2 * math.pi * l / (0.37 * FEMTO))
        return 30 * PICO + ripple, 50 * PICO + ripple
    made, ended, _ = sheet({LOW: response})
    assert ended == [made]
    assert len(made.loads) == tables.AXIS_POINTS
    assert "with 20 points on the load axis" in made.error


def test_prediction_cuts_before_any_probe_runs(sheet):
    # a strong load curvature, which the grid's own points predict over the miss level
    def response(t, l):
        curve = 3 * (l / FEMTO) ** 2 * PICO
        return 12 * PICO + 0.3 * t + curve, 20 * PICO + 0.6 * t + curve
    made, ended, pool = sheet({LOW: response})
    assert ended == [made] and made.error == "" and made.predicted >= 1
    first_probe = next(index for index, (t, l) in enumerate(pool.points)
                       if t not in made.transitions or l not in made.loads)
    assert len(set(pool.points[:first_probe])) > 9
    assert all(t in TRANSITIONS for t, _ in pool.points[:first_probe])


def test_a_knee_that_the_prediction_misses_is_cut_by_its_probe(sheet):
    # a square-root knee in the first load interval; the one-sided curvature sees the flat part beyond it
    loads = (0.0, 1 * FEMTO, 4 * FEMTO, 9 * FEMTO)
    law = lambda l: 20 * math.sqrt(l / FEMTO + 0.1) * PICO
    assert tables.line_predictions(loads, [law(l) for l in loads])[0] < 1
    result = SimpleNamespace(setup=None, loads={}, error="")
    ended = []
    made = tables.Sheet(result, "A0", "X", True, [LOW], (TRANSITIONS, loads), ended.append,
                      lambda state, t, l: SimpleNamespace(state=state, transition=t, load=l),
                      lambda outcome: arcs.figures(outcome, 1.0), ("cell_rise", "rise_transition"))
    pool = Pool({LOW: lambda t, l: (law(l), law(l) + 10 * PICO)})
    made.run(pool)
    assert ended == [made] and made.error == ""
    added = [l for l in made.loads if 0.0 < l < 1 * FEMTO]
    assert added
    probe = pool.points.index((TRANSITIONS[0], 0.5 * FEMTO))
    assert all(probe <= pool.points.index((TRANSITIONS[0], l)) for l in added)


@pytest.mark.parametrize("amplitudes", [(0.4, 0.2), (0.2, 0.4)])
def test_worst_passing_probe_is_the_greater_error_in_both_orders(sheet, amplitudes):
    # a bump in the first and in the last load interval, each below the 0.8 ps floor at its probe
    first, last = amplitudes

    def bump(l, low, high, height):
        if not low < l < high:
            return 0.0
        share = (l - low) / (high - low)
        return 4 * height * share * (1 - share) * PICO

    def response(t, l):
        extra = bump(l, LOADS[0], LOADS[1], first) + bump(l, LOADS[1], LOADS[2], last)
        return 30 * PICO + extra, 50 * PICO + extra
    made, ended, _ = sheet({LOW: response})
    assert ended == [made] and made.error == ""
    assert made.worst[0] == pytest.approx(max(amplitudes) * PICO, rel=1e-6, abs=0)
    middle = (LOADS[0] + LOADS[1]) / 2 if first > last else (LOADS[1] + LOADS[2]) / 2
    assert f"{middle * 1e15:.4g} fF" in made.worst[2]


@pytest.mark.parametrize("count, left_out", [(19, False), (20, True)])
def test_a_miss_on_nineteen_points_still_cuts_and_on_twenty_leaves_the_arc_out(count, left_out):
    # one miss in the first interval of a geometric load axis of count points; the rest is a plane
    loads = tuple(FEMTO * 1.3 ** n for n in range(count))
    low, high = loads[0], loads[1]

    def response(t, l):
        extra = 4 * 1.5 * PICO * (l - low) * (high - l) / (high - low) ** 2 if low < l < high else 0.0
        return 30 * PICO + extra, 50 * PICO + extra
    result = SimpleNamespace(setup=None, loads={}, error="")
    ended = []
    made = tables.Sheet(result, "A0", "X", True, [LOW], (TRANSITIONS, loads), ended.append,
                      lambda state, t, l: SimpleNamespace(state=state, transition=t, load=l),
                      lambda outcome: arcs.figures(outcome, 1.0), ("cell_rise", "rise_transition"))
    made.run(Pool({LOW: response}))
    assert ended == [made]
    if left_out:
        assert "with 20 points on the load axis" in made.error and len(made.loads) == 20
    else:
        assert made.error == "" and len(made.loads) == 20


def crossing():
    """LOW is slower below 60 ps of input transition and HIGH above it, and LOW's slew is 1 ps shorter."""
    def low(t, l):
        return 30 * PICO + 0.1 * t + 2 * l / FEMTO * PICO, 60 * PICO + 0.2 * t + 3 * l / FEMTO * PICO

    def high(t, l):
        return 24 * PICO + 0.2 * t + 2 * l / FEMTO * PICO, 61 * PICO + 0.2 * t + 3 * l / FEMTO * PICO
    return {LOW: low, HIGH: high}


@pytest.mark.parametrize("states", [((LOW, True), (HIGH, True)), ((HIGH, True), (LOW, True))])
def test_slowest_group_takes_the_greatest_delay_and_slew(sheet, states):
    responses = crossing()
    made, ended, _ = sheet(responses, states)
    assert ended == [made] and made.error == ""
    groups = made.groups()
    assert set(groups) == {LOW, HIGH, None}
    winners = set()
    for i, t in enumerate(made.transitions):
        for j, l in enumerate(made.loads):
            state = max((LOW, HIGH), key=lambda name: responses[name](t, l)[0])
            winners.add(state)
            delay = responses[state](t, l)[0]
            slew = max(responses[name](t, l)[1] for name in (LOW, HIGH))
            assert groups[None]["cell_rise"].values[i][j] == delay
            assert groups[None]["rise_transition"].values[i][j] == slew
            for name in (LOW, HIGH):
                assert groups[name]["cell_rise"].values[i][j] == responses[name](t, l)[0]
    assert winners == {LOW, HIGH}


# ---- pairs -----------------------------------------------------------------
def test_pairs_of_ebufn(ebufn_setup):
    result = SimpleNamespace(setup=ebufn_setup, logic=Logic(["A", "TE_B"], ["Z"], dict(EBUFN_TABLE)))
    assert arcs.pairs(result) == {("A", "Z"): [((("TE_B", 0),), True)]}


# ---- three-state arcs ------------------------------------------------------
def test_three_state_pairs_of_ebufn(ebufn_setup):
    result = SimpleNamespace(setup=ebufn_setup, logic=Logic(["A", "TE_B"], ["Z"], dict(EBUFN_TABLE)))
    # TE_B low drives Z, so its falling edge enables, and Z takes A's level
    assert arcs.three_state_pairs(result) == {("TE_B", "Z"): [((("A", 0),), False, 0), ((("A", 1),), False, 1)]}


@pytest.mark.parametrize("rail, level, passes", [
    (0.0, 0.0018 * 0.999, True), (0.0, 0.0018 * 1.001, False),
    (1.8, 1.8 - 0.0018 * 0.999, True), (1.8, 1.8 - 0.0018 * 1.001, False),
    (1.8, 1.8 + 0.0018 * 1.001, False), (0.0, -0.0018 * 1.001, False),
])
def test_start_level_just_inside_and_past_a_thousandth_of_the_swing(rail, level, passes):
    if passes:
        arcs.check_start(level, rail, 1.8, "ebufn_8/enable")
    else:
        with pytest.raises(BenchError, match="beyond 0.1%"):
            arcs.check_start(level, rail, 1.8, "ebufn_8/enable")


@pytest.mark.parametrize("figures", [
    {"delay": 30 * PICO, "slew": 48 * PICO},
    {"start": None, "delay": 30 * PICO, "slew": 48 * PICO},
    {"start": math.nan, "delay": 30 * PICO, "slew": 48 * PICO},
    {"start": "0", "delay": 30 * PICO, "slew": 48 * PICO},
    {"start": 0.0, "slew": 48 * PICO},
    {"start": 0.0, "delay": 30 * PICO},
])
def test_enable_figures_missing_or_garbled_fail(figures):
    with pytest.raises(BenchError):
        arcs.three_state_figures(outcome(figures), 1.0, 0.0, 1.8, True)


@pytest.mark.parametrize("figures", [{"start": 1.8}, {"start": 1.8, "delay": math.nan}, {"delay": 30 * PICO}])
def test_disable_figures_missing_or_garbled_fail(figures):
    with pytest.raises(BenchError):
        arcs.three_state_figures(outcome(figures), 1.0, 1.8, 1.8, False)


def test_three_state_figures_of_good_benches():
    assert arcs.three_state_figures(outcome({"start": 0.0, "delay": 30 * PICO, "slew": 48 * PICO}), 1.0, 0.0,
                                    1.8, True) == (30 * PICO, 48 * PICO)
    assert arcs.three_state_figures(outcome({"start": 1.8, "delay": -5 * PICO}), 1.0, 1.8, 1.8,
                                    False) == (-5 * PICO,)


def test_enable_bench_holds_the_output_at_the_other_rail_until_the_edge(ebufn_setup):
    bench = arcs.three_state_bench(ebufn_setup, "TE_B", "Z", (("A", 1),), False, 1, True, 50 * PICO, 20 * FEMTO,
                                   {"Z": 20 * FEMTO})
    text = "\n".join(bench.commands)
    assert "alter @VDR_" in text and "[ 0 0 " in text.split("alter @VDR_")[1].split("\n")[0]
    control = [line for line in bench.commands if line.startswith("alter @VDC_")][0]
    assert control.split("=", 1)[1].split()[1:7] == ["0", "1", "2e-11", "1", "2.1e-11", "0"]
    assert bench.figures == ("start", "delay", "slew")
    assert any("meas tran start find v(Z) at=2e-11" == line for line in bench.commands)


# ---- every arc of a cell ---------------------------------------------------
def mux_table():
    return {(a0, a1, s): {"X": a1 if s else a0} for a0, a1, s in itertools.product((0, 1), repeat=3)}


def test_each_sheet_runs_the_benches_of_its_own_pin_and_state(monkeypatch, mux2_setup):
    asked = []

    def fake_bench(setup, key, output, positive, transition, load, loads):
        asked.append((key.pin, key.state, key.rising, positive))
        return SimpleNamespace(state=key.state, transition=transition, load=load)
    monkeypatch.setattr(arcs, "timing_bench", fake_bench)
    result = SimpleNamespace(setup=mux2_setup, logic=Logic(["A0", "A1", "S"], ["X"], mux_table()),
                             loads={"X": 1e-14}, error="", arcs=[], arc_misses=[], unseen=False,
                             kit_grids={"X": ((0.01, 0.04, 0.16), (0.001, 0.004, 0.016))})
    plane = bilinear(12, 0.3, 4.0, 0.05)
    arcs.submit_arcs(Pool(FakeResponses(plane)), result)
    assert result.error == "" and result.arc_misses == []
    assert sorted((arc.pin, arc.sense) for arc in result.arcs) == [
        ("A0", "positive_unate"), ("A1", "positive_unate"), ("S", "non_unate")]
    pins = {pin for pin, _, _, _ in asked}
    assert pins == {"A0", "A1", "S"}
    for pin, state, rising, positive in asked:
        names = {name for name, _ in state}
        assert pin not in names and len(names) == 2
        if pin == "S":
            levels = dict(state)
            # S rising moves X from A0 to A1, so the edge is positive where A1 is high
            assert positive == (levels["A1"] == 1)
        else:
            assert positive


class FakeResponses(dict):
    """The same (delay, slew) for every state."""

    def __init__(self, plane):
        super().__init__()
        self.plane = plane

    def __missing__(self, state):
        return lambda t, l: (self.plane(t, l), 2 * self.plane(t, l))


class ThreeStatePool:
    """Answers each three-state bench at once: the output starts at its rail, and the delay is a line in
    transition plus extra(bench)."""

    def __init__(self, extra):
        self.extra = extra

    def submit(self, bench, done, urgent=False):
        start = (1 - bench.driven) * 1.8 if bench.enable else bench.driven * 1.8
        delay = 20 * PICO + 0.5 * bench.transition + self.extra(bench)
        figures = {"start": start, "delay": delay}
        if bench.enable:
            figures["slew"] = 2 * delay
        done(outcome(figures))


def test_three_state_arcs_of_ebufn_with_a_fake_pool(monkeypatch, ebufn_setup):
    asked = []

    def fake_point(setup, pin, output, enabling, driven, enable, loads, state, transition, load):
        asked.append((pin, output, enabling, driven, enable, state))
        return SimpleNamespace(state=state, transition=transition, load=load, enable=enable, driven=driven)

    monkeypatch.setattr(arcs, "three_state_point", fake_point)
    result = SimpleNamespace(setup=ebufn_setup, logic=Logic(["A", "TE_B"], ["Z"], dict(EBUFN_TABLE)),
                             loads={"Z": 1e-14}, error="", arcs=[], arc_misses=[], unseen=False)
    arcs.submit_three_state(ThreeStatePool(lambda bench: 3 * PICO * bench.load / FEMTO), result, 1.0)
    assert result.error == "" and result.arc_misses == []
    found = {arc.timing_type: arc for arc in result.arcs}
    assert set(found) == {"three_state_enable", "three_state_disable"}
    assert found["three_state_enable"].sense == "negative_unate"
    assert found["three_state_disable"].sense == "positive_unate"
    enable, = found["three_state_enable"].groups
    disable, = found["three_state_disable"].groups
    assert enable.state is None and enable.timing_type == "three_state_enable"
    assert set(enable.tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert set(disable.tables) == {"cell_rise", "cell_fall"}
    assert {(pin, output, enabling) for pin, output, enabling, *_ in asked} == {("TE_B", "Z", False)}
    # the enable arc's rise comes from A high, the disable arc's rise (0 to Z) from A low
    assert {(driven, enable, state) for _, _, _, driven, enable, state in asked} == {
        (1, True, (("A", 1),)), (0, True, (("A", 0),)), (0, False, (("A", 0),)), (1, False, (("A", 1),))}


def test_a_three_state_arc_left_out_names_its_timing_type(monkeypatch, ebufn_setup):
    def fake_point(setup, pin, output, enabling, driven, enable, loads, state, transition, load):
        return SimpleNamespace(transition=transition, load=load, enable=enable, driven=driven)

    def ripple(bench):
        """The disable delay ripples in transition, so that no grid of 20 points passes."""
        return 0.0 if bench.enable else 5 * PICO * math.sin(2 * math.pi * bench.transition / (7 * PICO))
    monkeypatch.setattr(arcs, "three_state_point", fake_point)
    result = SimpleNamespace(setup=ebufn_setup, logic=Logic(["A", "TE_B"], ["Z"], dict(EBUFN_TABLE)),
                             loads={"Z": 1e-14}, error="", arcs=[], arc_misses=[], unseen=False)
    arcs.submit_three_state(ThreeStatePool(ripple), result, 1.0)
    assert [arc.timing_type for arc in result.arcs] == ["three_state_enable"]
    miss, = result.arc_misses
    assert (miss.pin, miss.output) == ("TE_B", "Z")
    assert miss.text.startswith("three_state_disable: cell_") and "20 points on the transition axis" in miss.text
