# ----------------------------------------------------------------------------
# test_study.py : convergence study bounds, worst case and option sets
# ----------------------------------------------------------------------------
import pytest

from lucap import study
from lucap.errors import BenchError, InputError

BASE = {"q_half": -2.0e-15, "q_full": -4.0e-15, "delay": 100e-12}


def moved(half=0.0, full=0.0, delay=0.0):
    return {"q_half": BASE["q_half"] * (1 + half), "q_full": BASE["q_full"] * (1 + full),
            "delay": BASE["delay"] + delay}


# ---- bounds ----------------------------------------------------------------
def test_delay_just_inside_and_just_past_the_bound():
    assert study.movement(BASE, moved(delay=0.099e-12)).within()
    assert not study.movement(BASE, moved(delay=0.101e-12)).within()
    assert not study.movement(BASE, moved(delay=-0.101e-12)).within()


def test_delay_window_charge_just_inside_and_just_past_the_bound():
    assert study.movement(BASE, moved(half=0.00099)).within()
    assert not study.movement(BASE, moved(half=0.00101)).within()
    assert not study.movement(BASE, moved(half=-0.00101)).within()


def test_full_window_charge_just_inside_and_just_past_the_bound():
    assert study.movement(BASE, moved(full=-0.00099)).within()
    assert not study.movement(BASE, moved(full=0.00101)).within()
    assert not study.movement(BASE, moved(full=-0.00101)).within()


def test_an_edge_without_delay_is_judged_on_charge():
    base = {"q_half": 1e-15, "q_full": 2e-15}
    assert study.movement(base, {"q_half": 1.0005e-15, "q_full": 2e-15}).within()
    assert study.movement(base, {"q_half": 1.0005e-15, "q_full": 2e-15}).delay is None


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
        study.movement(BASE, other)


def test_a_zero_base_charge_fails():
    with pytest.raises(BenchError):
        study.movement({**BASE, "q_full": 0.0}, BASE)


def test_a_delay_missing_from_the_base_fails():
    with pytest.raises(BenchError):
        study.movement({"q_half": BASE["q_half"], "q_full": BASE["q_full"]}, BASE)


# ---- worst case ------------------------------------------------------------
def test_worst_picks_the_greatest_in_both_orders():
    small = study.Movement(0.0001, 0.0002, 0.01e-12)
    large = study.Movement(0.0003, 0.0001, 0.05e-12)
    assert study.worst([small, large]) == (0.0003, 0.05e-12)
    assert study.worst([large, small]) == (0.0003, 0.05e-12)


def test_worst_takes_the_full_window_when_it_moved_more():
    first = study.Movement(0.0001, 0.0009, None)
    second = study.Movement(0.0005, 0.0002, None)
    assert study.worst([first, second]) == (0.0009, None)
    assert study.worst([second, first]) == (0.0009, None)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        study.worst([])


# ---- option sets -----------------------------------------------------------
def test_each_set_tightens_one_tolerance_by_ten():
    sets = study.option_sets("method=gear reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7 gmin=1e-15",
                             5e-12, 100)
    assert [item.name for item in sets] == ["base", *study.TOLERANCES, "step", "all", "further"]
    options = {item.name: study.parse_options(item.options) for item in sets}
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
        study.option_sets(line, 5e-12, 100)


# ---- verdicts --------------------------------------------------------------
def test_a_set_is_within_only_when_every_edge_is():
    inside, outside = study.Movement(0.0009, 0.0009, 0.09e-12), study.Movement(0.0009, 0.0011, 0.09e-12)
    assert study.verdict([inside, inside], 0) == "within"
    assert study.verdict([inside, outside], 0) == "outside"
    assert study.verdict([outside, inside], 0) == "outside"


def test_a_set_that_failed_to_run_or_compared_nothing_fails():
    inside = study.Movement(0.0, 0.0, 0.0)
    assert study.verdict([inside], 1) == "failed to run"
    assert study.verdict([], 0) == "failed to run"
    assert study.verdict([inside], 3, judged=False) == "failed to run, not judged"


def record(*verdicts, base="reference", same_logic=True, further="failed to run, not judged"):
    sets = [{"name": "base", "verdict": base, "judged": True}]
    sets += [{"name": f"set{k}", "verdict": text, "judged": True} for k, text in enumerate(verdicts)]
    sets.append({"name": "further", "verdict": further, "judged": False})
    return {"sets": sets, "gmin": {"same_logic": same_logic}}


def test_the_base_passes_only_when_every_judged_set_is_within():
    assert study.passed(record("within", "within"))
    assert not study.passed(record("within", "outside"))
    assert not study.passed(record("outside", "within"))
    assert not study.passed(record("within", "failed to run"))
    assert not study.passed(record("within", base="failed to run"))
    assert not study.passed(record("within", same_logic=False))
    assert not study.passed(record())


def test_a_garbled_record_fails():
    with pytest.raises((KeyError, TypeError)):
        study.passed({"sets": [{"name": "base"}]})
    assert not study.passed(record("within", same_logic=None))
