# ----------------------------------------------------------------------------
# test_study_convergence.py : convergence study bounds, worst case and option sets
# ----------------------------------------------------------------------------
import copy
import itertools
from types import SimpleNamespace

import pytest

from lucap import benches, circuit
from lucap.benches import EdgeKey
from lucap.circuit import EDGE_START, Setup, edge
from lucap.engine.deck import number
from lucap.errors import BenchError, InputError
from lucap.logic import Logic
from lucap.studies import convergence

BASE = {"q_half": -2.0e-15, "q_full": -4.0e-15, "delay": 100e-12}


def moved(half=0.0, full=0.0, delay=0.0):
    return {"q_half": BASE["q_half"] * (1 + half), "q_full": BASE["q_full"] * (1 + full),
            "delay": BASE["delay"] + delay}


# ---- bounds ----------------------------------------------------------------
def test_delay_just_inside_and_just_past_the_bound():
    assert convergence.movement(BASE, moved(delay=0.099e-12)).within()
    assert not convergence.movement(BASE, moved(delay=0.101e-12)).within()
    assert not convergence.movement(BASE, moved(delay=-0.101e-12)).within()


def test_delay_window_charge_just_inside_and_just_past_the_bound():
    assert convergence.movement(BASE, moved(half=0.00099)).within()
    assert not convergence.movement(BASE, moved(half=0.00101)).within()
    assert not convergence.movement(BASE, moved(half=-0.00101)).within()


def test_full_window_charge_just_inside_and_just_past_the_bound():
    assert convergence.movement(BASE, moved(full=-0.00099)).within()
    assert not convergence.movement(BASE, moved(full=0.00101)).within()
    assert not convergence.movement(BASE, moved(full=-0.00101)).within()


def test_an_edge_without_delay_is_judged_on_charge():
    base = {"q_half": 1e-15, "q_full": 2e-15}
    assert convergence.movement(base, {"q_half": 1.0005e-15, "q_full": 2e-15}).within()
    assert convergence.movement(base, {"q_half": 1.0005e-15, "q_full": 2e-15}).delay is None


# ---- garbled input ---------------------------------------------------------
@pytest.mark.parametrize("other", [
    {"q_half": BASE["q_half"], "delay": BASE["delay"]},
    {**BASE, "q_full": None},
    {**BASE, "q_full": float("nan")},
    {**BASE, "q_half": "-2e-15"},
    {"q_half": BASE["q_half"], "q_full": BASE["q_full"]},
    None,
])
def test_a_missing_or_garbled_figure_fails(other):
    with pytest.raises(BenchError):
        convergence.movement(BASE, other)


def test_a_zero_base_charge_fails():
    with pytest.raises(BenchError):
        convergence.movement({**BASE, "q_full": 0.0}, BASE)


def test_a_delay_missing_from_the_base_fails():
    with pytest.raises(BenchError):
        convergence.movement({"q_half": BASE["q_half"], "q_full": BASE["q_full"]}, BASE)


# ---- worst case ------------------------------------------------------------
def test_worst_picks_the_greatest_in_both_orders():
    small = convergence.Movement(0.0001, 0.0002, 0.01e-12)
    large = convergence.Movement(0.0003, 0.0001, 0.05e-12)
    assert convergence.worst([small, large]) == (0.0003, 0.05e-12)
    assert convergence.worst([large, small]) == (0.0003, 0.05e-12)


def test_worst_takes_the_full_window_when_it_moved_more():
    first = convergence.Movement(0.0001, 0.0009, None)
    second = convergence.Movement(0.0005, 0.0002, None)
    assert convergence.worst([first, second]) == (0.0009, None)
    assert convergence.worst([second, first]) == (0.0009, None)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        convergence.worst([])


# ---- option sets -----------------------------------------------------------
def test_each_set_tightens_one_tolerance_by_ten():
    sets = convergence.option_sets("method=gear reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7 "
                                   "gmin=1e-15", 5e-12, 100)
    assert [item.name for item in sets] == ["base", *convergence.TOLERANCES, "step", "all", "further"]
    options = {item.name: convergence.parse_options(item.options) for item in sets}
    assert options["reltol"]["reltol"] == "1e-5" and options["reltol"]["abstol"] == "1e-14"
    assert options["trtol"]["trtol"] == "0.7"
    assert options["all"] == {"method": "gear", "reltol": "1e-5", "abstol": "1e-15", "vntol": "1e-7",
                              "chgtol": "1e-18", "trtol": "0.7", "gmin": "1e-15"}
    assert (sets[-3].max_step, sets[-3].steps_per_edge) == (5e-13, 1000)
    assert options["step"] == options["base"]
    assert options["further"] == {**options["all"], "reltol": "1e-6", "trtol": "7"}
    assert [item.judged for item in sets] == [True] * 8 + [False]


@pytest.mark.parametrize("line", ["", "method=gear reltol", "reltol=1e-4 =3",
                                  "method=gear abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7",
                                  "reltol=tight abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7",
                                  "reltol=0 abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7"])
def test_a_garbled_options_line_fails(line):
    with pytest.raises(InputError):
        convergence.option_sets(line, 5e-12, 100)


# ---- verdicts --------------------------------------------------------------
def test_a_set_is_within_only_when_every_edge_is():
    inside = convergence.Movement(0.0009, 0.0009, 0.09e-12)
    outside = convergence.Movement(0.0009, 0.0011, 0.09e-12)
    assert convergence.verdict([inside, inside], 0) == "within"
    assert convergence.verdict([inside, outside], 0) == "outside"
    assert convergence.verdict([outside, inside], 0) == "outside"


def test_a_set_that_failed_to_run_or_compared_nothing_fails():
    inside = convergence.Movement(0.0, 0.0, 0.0)
    assert convergence.verdict([inside], 1) == "failed to run"
    assert convergence.verdict([], 0) == "failed to run"
    assert convergence.verdict([inside], 3, judged=False) == "failed to run, not judged"


def record(*verdicts, base="reference", same_logic=True, further="failed to run, not judged"):
    sets = [{"name": "base", "verdict": base, "judged": True}]
    sets += [{"name": f"set{k}", "verdict": text, "judged": True} for k, text in enumerate(verdicts)]
    sets.append({"name": "further", "verdict": further, "judged": False})
    return {"sets": sets, "gmin": {"same_logic": same_logic}}


def test_the_base_passes_only_when_every_judged_set_is_within():
    assert convergence.passed(record("within", "within"))
    assert not convergence.passed(record("within", "outside"))
    assert not convergence.passed(record("outside", "within"))
    assert not convergence.passed(record("within", "failed to run"))
    assert not convergence.passed(record("within", base="failed to run"))
    assert not convergence.passed(record("within", same_logic=False))
    assert not convergence.passed(record())


def test_a_garbled_record_fails():
    with pytest.raises((KeyError, TypeError)):
        convergence.passed({"sets": [{"name": "base"}]})
    assert not convergence.passed(record("within", same_logic=None))


# ---- options and step as arguments -----------------------------------------
DEFAULT_OPTIONS = "method=gear reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7 gmin=1e-15"
OTHER_OPTIONS = "method=trap reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=1 gmin=1e-16"


def module_settings():
    return circuit.OPTIONS, benches.MAX_STEP, benches.STEPS_PER_EDGE


def options_lines(setup):
    return [line for circuit_lines in (setup.main.lines, setup.breakdown.lines) for line in circuit_lines
            if line.startswith(".options")]


def test_a_setup_carries_the_options_it_was_built_with(kit, nor4b, tt, tt_header, nor4b_setup):
    before = module_settings()
    other = Setup(kit, nor4b, tt, tt_header, options=OTHER_OPTIONS)
    assert options_lines(other) == [f".options {OTHER_OPTIONS}", f".options {OTHER_OPTIONS} savecurrents"]
    assert options_lines(nor4b_setup) == [f".options {DEFAULT_OPTIONS}", f".options {DEFAULT_OPTIONS} savecurrents"]
    for ours, theirs in ((other.main, nor4b_setup.main), (other.breakdown, nor4b_setup.breakdown)):
        changed = [index for index, (line, default) in enumerate(zip(ours.lines, theirs.lines)) if line != default]
        assert len(ours.lines) == len(theirs.lines)
        assert [ours.lines[index] for index in changed] == [line for line in ours.lines if line.startswith(".options")]
    assert Setup(kit, nor4b, tt, tt_header).main == nor4b_setup.main
    assert module_settings() == before


def tran_line(bench):
    return next(command for command in bench.commands if command.startswith("tran "))


def test_edge_bench_takes_its_step_settings_as_arguments(nor4b_setup):
    # the ramp of this driver at 0.1 ns ends 127 ps after the edge start, and the tail is 2 ns
    setup = copy.copy(nor4b_setup)
    setup.header = SimpleNamespace(time_unit=1e-9, threshold=lambda name: 0.5,
                                   driver=([0.02, 0.1, 0.7], [0.0, 0.5, 1.0],
                                           [[0.001, 0.013, 0.029], [0.003, 0.061, 0.127], [0.007, 0.433, 0.881]]))
    key = EdgeKey("A", (("B", 0), ("C", 0), ("D_N", 1)), True)
    before = module_settings()
    bounded = benches.edge_bench(setup, key, "loaded", 0.1e-9, {"Y": 8e-15}, (2e-9,), max_step=1e-12,
                                     steps_per_edge=100)
    divided = benches.edge_bench(setup, key, "loaded", 0.1e-9, {"Y": 8e-15}, (2e-9,), max_step=5e-12,
                                     steps_per_edge=1000)
    default = benches.edge_bench(setup, key, "loaded", 0.1e-9, {"Y": 8e-15}, (2e-9,))
    assert tran_line(bounded) == "tran 1e-12 2.149e-09 0 1e-12"
    assert tran_line(divided) == "tran 1.27e-13 2.147254e-09 0 1.27e-13"
    assert tran_line(default) == "tran 1.27e-12 2.14954e-09 0 1.27e-12"
    assert module_settings() == before


def test_the_study_builds_each_set_with_its_own_values(kit, nor4b_setup):
    table = {vector: {"Y": int(not (vector[0] or vector[1] or vector[2] or not vector[3]))}
             for vector in itertools.product((0, 1), repeat=4)}
    transition = 0.1224745e-9
    result = SimpleNamespace(setup=nor4b_setup, transition=transition, loads={"Y": 8.311e-15},
                             logic=Logic(["A", "B", "C", "D_N"], ["Y"], table))
    base = convergence.OptionSet("base", DEFAULT_OPTIONS, 5e-12, 100)
    other = convergence.OptionSet("other", OTHER_OPTIONS, 5e-13, 1000)
    subject = convergence.Subject(result, "A", setups={base.options: nor4b_setup})
    key = EdgeKey("A", (("B", 0), ("C", 0), ("D_N", 1)), False)
    before = module_settings()

    assert subject.setup(kit, base) is nor4b_setup
    assert options_lines(subject.setup(kit, other))[0] == f".options {OTHER_OPTIONS}"
    ramp = edge(nor4b_setup.header, 1.8, transition, False)[0][-1] - EDGE_START
    for option_set in (other, base, other):
        step = min(option_set.max_step, ramp / option_set.steps_per_edge)
        bench = subject.bench(kit, option_set, key, (2e-9,))
        assert bench.circuit == subject.setup(kit, option_set).main
        assert tran_line(bench).split()[1] == number(step)
    assert number(min(5e-13, ramp / 1000)) != number(min(5e-12, ramp / 100))
    assert module_settings() == before
