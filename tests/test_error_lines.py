# ----------------------------------------------------------------------------
# test_error_lines.py : error-stream lines against notes
# ----------------------------------------------------------------------------
import pytest

from lucap.engine.deck import Bench, Circuit
from lucap.engine.ngspice import NgSpice
from lucap.engine.worker import run_bench, run_or_reload
from lucap.errors import BenchError


class Scripted:
    """Stands in for NgSpice: each command prints the given error-stream lines through the callback."""

    def __init__(self, printed):
        self.printed = printed
        self.lines, self.errors, self.notes, self.exits = [], [], [], []
        self.vectors = {"level": [0.9]}

    def command(self, text):
        for line in self.printed.get(text, []):
            NgSpice._print(self, f"stderr {line}".encode(), 0, None)

    def vector(self, name):
        return self.vectors.get(name)

    def forget(self):
        self.lines.clear()


def bench():
    circuit = Circuit("case", ("* case", "R1 a 0 1e3", ".end"))
    return Bench(circuit, ("op", "let level = v(a)"), ("level",), "case/level")


def test_note_lines_are_kept_apart_and_do_not_fail_a_bench():
    ngspice = Scripted({"op": ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]})
    assert run_bench(ngspice, bench()) == {"level": 0.9}
    assert ngspice.notes == ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert ngspice.errors == []


@pytest.mark.parametrize("line", ["Error: no such vector v(b)", "Warning: singular matrix", "doAnalyses: TRAN: Timestep too small",
                                  "Checking parameters for BSIM 4.5 model xdut.x0:nshort_model.40",
                                  "Warning: Eta0 = -0.0328129 is negative."])
def test_any_other_error_line_fails_the_bench(line):
    ngspice = Scripted({"op": ["Note: Starting dynamic gmin stepping", line]})
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(ngspice, bench())
    assert ngspice.errors == [line]


def test_a_missing_vector_fails_even_without_error_lines():
    ngspice = Scripted({})
    ngspice.vectors = {}
    with pytest.raises(BenchError, match="missing"):
        run_bench(ngspice, bench())


# ---- pauses and unfound points in staged benches ----------------------------
PAUSED = ["3 : condition met: stop  when v(tck) > 2.22821e-09", "doAnalyses: pause requested",
          "tran simulation interrupted"]
RESUMED = ["14: condition met: stop  when v(tck) > 4.22821e-09", "doAnalyses: pause requested",
           "simulation interrupted"]


class Staged(Scripted):
    """A stand-in whose vectors appear stage by stage: each 'let stageN' command sets them."""

    def __init__(self, printed, found):
        super().__init__(printed)
        self.found, self.vectors = found, {}

    def command(self, text):
        super().command(text)
        if text in self.found:
            self.vectors = dict(self.found[text])


def settled(figures):
    return figures["level"] > 1.0


def staged_bench():
    circuit = Circuit("case", ("* case", "R1 a 0 1e3", ".end"))
    return Bench(circuit, ("tran", "let stage0"), ("level",), "case/staged", "", (("resume", "let stage1"),
                 ("resume", "let stage2")), settled)


def test_pause_lines_beside_a_condition_line_do_not_fail_a_stage():
    ngspice = Staged({"tran": PAUSED, "resume": RESUMED},
                     {"let stage0": {"level": [0.5]}, "let stage1": {"level": [1.5]}, "let stage2": {"level": [9.0]}})
    assert run_bench(ngspice, staged_bench()) == {"level": 1.5}


CHECKS = ("Checking parameters for BSIM 4.5 model xdut.x0:nshort_model.40", "Warning: Eta0 = -0.0328129 is negative.")


def test_recorded_check_lines_beside_a_pause_do_not_fail_a_stage():
    ngspice = Staged({"tran": [*CHECKS, *PAUSED], "resume": [*CHECKS, *RESUMED]},
                     {"let stage0": {"level": [0.5]}, "let stage1": {"level": [1.5]}})
    assert run_bench(ngspice, staged_bench(), CHECKS) == {"level": 1.5}


def test_a_recorded_check_line_does_not_excuse_another_line_of_its_stage():
    ngspice = Staged({"tran": [*CHECKS, *PAUSED, "out of interval", "Warning: singular matrix"]}, {"let stage0": {}})
    with pytest.raises(BenchError, match="ngspice error: out of interval; Warning: singular matrix"):
        run_bench(ngspice, staged_bench(), CHECKS)


@pytest.mark.parametrize("line", ["tran simulation interrupted", "simulation interrupted", "doAnalyses: pause requested"])
def test_a_pause_line_without_a_condition_line_fails(line):
    ngspice = Staged({"tran": [line]}, {"let stage0": {"level": [0.5]}})
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(ngspice, staged_bench())


def test_an_unfound_point_goes_on_to_the_next_stage():
    ngspice = Staged({"tran": PAUSED + ["out of interval"], "resume": RESUMED},
                     {"let stage0": {}, "let stage1": {"level": [2.0]}})
    assert run_bench(ngspice, staged_bench()) == {"level": 2.0}


def test_an_unfound_point_in_the_last_stage_fails():
    ngspice = Staged({"tran": PAUSED + ["out of interval"], "resume": RESUMED + ["out of interval"]},
                     {"let stage0": {}, "let stage1": {}, "let stage2": {}})
    with pytest.raises(BenchError, match="out of interval") as caught:
        run_bench(ngspice, staged_bench())
    assert caught.value.stages == 2


def test_another_error_line_fails_a_stage_before_the_last():
    ngspice = Staged({"tran": PAUSED + ["out of interval", "Error: no such vector v(b)"]}, {"let stage0": {}})
    with pytest.raises(BenchError, match="no such vector") as caught:
        run_bench(ngspice, staged_bench())
    assert caught.value.stages == 0


def test_a_window_open_at_the_last_stage_gives_the_last_figures():
    ngspice = Staged({"tran": PAUSED, "resume": RESUMED},
                     {"let stage0": {"level": [0.1]}, "let stage1": {"level": [0.2]}, "let stage2": {"level": [0.3]}})
    assert run_bench(ngspice, staged_bench()) == {"level": 0.3}


# ---- figures that are not finite ---------------------------------------------
@pytest.mark.parametrize("value, shown", [(float("nan"), "nan"), (float("inf"), "inf"), (float("-inf"), "-inf")])
def test_a_figure_that_is_not_finite_fails_the_bench(value, shown):
    ngspice = Scripted({})
    ngspice.vectors = {"level": [value]}
    with pytest.raises(BenchError, match=f"the meas vector level is {shown}, not a finite number"):
        run_bench(ngspice, bench())


def test_the_largest_finite_figure_is_kept():
    ngspice = Scripted({})
    ngspice.vectors = {"level": [1.7976931348623157e308]}
    assert run_bench(ngspice, bench()) == {"level": 1.7976931348623157e308}


# ---- convergence failure and a fresh load ------------------------------------
NO_CONVERGENCE = "doAnalyses: Too many iterations without convergence"


class Reloading(Scripted):
    """A stand-in whose 'op' fails to converge on the loads listed in failing, counted from 1."""

    def __init__(self, failing, checks=((), ())):
        super().__init__({})
        self.failing, self.checks, self.loads = failing, checks, 1

    def circuit(self, lines):
        self.loads += 1

    def command(self, text):
        if text == "op" and self.loads in self.failing:
            NgSpice._print(self, f"stderr {NO_CONVERGENCE}".encode(), 0, None)
        for line in self.checks[min(self.loads, len(self.checks)) - 1] if text == "op" else ():
            NgSpice._print(self, f"stderr {line}".encode(), 0, None)


def test_a_bench_that_fails_to_converge_is_run_once_more_on_a_fresh_load():
    ngspice, spent = Reloading({1}), []
    assert run_or_reload(ngspice, bench().circuit, bench(), (), spent.append) == {"level": 0.9}
    assert ngspice.loads == 2 and len(spent) == 1


def test_a_bench_that_fails_to_converge_on_the_fresh_load_too_fails():
    ngspice, spent = Reloading({1, 2}), []
    with pytest.raises(BenchError, match="Too many iterations without convergence"):
        run_or_reload(ngspice, bench().circuit, bench(), (), spent.append)
    assert ngspice.loads == 2 and len(spent) == 1


@pytest.mark.parametrize("line", ["Error: no such vector v(b)", "Warning: singular matrix"])
def test_another_failure_is_not_run_again(line):
    ngspice, spent = Reloading(set()), []
    ngspice.printed = {"op": [line]}
    ngspice.command = lambda text, base=Scripted.command: base(ngspice, text)
    with pytest.raises(BenchError, match="ngspice error"):
        run_or_reload(ngspice, bench().circuit, bench(), (), spent.append)
    assert ngspice.loads == 1 and spent == []


HEADER = "Checking parameters for BSIM 4.5 model xdut.x0:nshort_model.40"
WARNING = "Warning: Eta0 = -0.0328129 is negative."


@pytest.mark.parametrize("first, second", [((HEADER, WARNING), (HEADER,)), ((HEADER,), (HEADER, WARNING))],
                         ids=["fewer at the fresh load", "more at the fresh load"])
def test_a_fresh_load_with_other_check_lines_fails(first, second):
    ngspice = Reloading({1}, (first, second))
    with pytest.raises(BenchError, match="other parameter-check lines"):
        run_or_reload(ngspice, bench().circuit, bench(), tuple(sorted(first)), lambda seconds: None)
