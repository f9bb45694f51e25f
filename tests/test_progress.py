# ----------------------------------------------------------------------------
# test_progress.py : one progress line per finished cell
# ----------------------------------------------------------------------------
import math
import re
from collections import deque

import pytest

from lucap import fit
from lucap.characterise import characterise
from lucap.circuit import EDGE_START
from lucap.engine.pool import Result
from lucap.kit import CORNERS, Kit

CORNER = CORNERS["tt_025C_1v80"]
VDD = CORNER.vdd
FEMTO = 1e-15
LINE = re.compile(r"lucap: (sky130_fd_sc_hd__\w+) at tt_025C_1v80 (done|failed), (\d+) of (\d+) benches, (\d+) s")
FUNCTIONS = {"inv_1": lambda A: not A, "nand2_1": lambda A, B: not (A and B)}


def steady(ohms):
    return 2.0e-15 + 1e-21 * ohms


def heavy(ohms):
    """C_eff half again the stiff-ramp 2 fF, whose span leaves the first pass's R values."""
    return 3.0e-15


class FakePool:
    """Answers every bench of a cell as the real pool does, after drain() is called: logic from the cell's
    function, edges of 2 fF whose windows close, and fit steps whose C_eff follows law(R)."""

    def __init__(self, law=steady, failing=(), unbalanced=()):
        self.law, self.failing, self.unbalanced = law, failing, unbalanced
        self.queue = deque()
        self.submitted, self.answered = [], []

    def submit(self, bench, done, urgent=False):
        self.submitted.append(bench.label)
        self.queue.append((bench, done))

    def drain(self):
        while self.queue:
            bench, done = self.queue.popleft()
            self.answered.append(bench.label)
            done(self.answer(bench))

    def answer(self, bench):
        short, _, kind, *rest = bench.label.split("/")
        if short in self.failing:
            return Result(bench.label, None, "ngspice error: planted", "planted.sp")
        if kind == "logic":
            inputs = [int(level) for level in rest[0]]
            return Result(bench.label, {name: VDD * FUNCTIONS[short](*inputs) for name in bench.figures})
        if kind == "fit":
            ohms = float(rest[-1])
            return Result(bench.label, {"t50": EDGE_START + fit.RAMP / 2 + ohms * self.law(ohms) * math.log(2)})
        swing = VDD if rest[1] == "rise" else -VDD
        figures = {"window_tail": 2e-9, "q_half": -FEMTO * swing, "q_full": -2 * FEMTO * swing,
                   "q_back": -2 * FEMTO * swing, "i_peak": 1e-5, "i_end": 1e-9,
                   "q_start": -2 * FEMTO * 0.05 * swing, "delay": 1e-10, "slew": 1e-10}
        parts = [name[1:-5] for name in bench.figures if re.fullmatch(r"p\d+_full", name)]
        share = 1.0 if short not in self.unbalanced else 0.5
        for index in parts:
            figures |= {f"p{index}_half": FEMTO * swing / len(parts), f"d{index}_charge": 1e-16,
                        f"p{index}_full": share * 2 * FEMTO * swing / len(parts), f"d{index}_peak": 1e-6}
        return Result(bench.label, {name: figures[name] for name in bench.figures})


@pytest.fixture(scope="module")
def kit():
    return Kit()


def run(kit, pool, shorts):
    """(results, progress lines, the pool's outstanding benches of each line's cell when it was printed)."""
    lines, outstanding = [], []

    def say(line):
        lines.append(line)
        short = LINE.fullmatch(line).group(1).removeprefix("sky130_fd_sc_hd__")
        mine = [label for label in pool.submitted if label.startswith(short + "/")]
        outstanding.append(len(mine) - sum(1 for label in pool.answered if label.startswith(short + "/")))

    results = characterise(kit, [kit.cell(short) for short in shorts], [CORNER], pool, say)
    return results, lines, outstanding


def parsed(lines):
    found = [LINE.fullmatch(line) for line in lines]
    assert all(found), lines
    return [(match.group(1), match.group(2), int(match.group(3)), int(match.group(4))) for match in found]


# ---- cells that finish -----------------------------------------------------
def test_each_cell_gets_one_line_once_its_last_bench_is_in(kit):
    pool = FakePool()
    results, lines, outstanding = run(kit, pool, ["inv_1", "nand2_1"])
    assert all(result.ok for result in results), [result.error for result in results]
    assert all(result.records for result in results)
    found = parsed(lines)
    assert sorted(name for name, *_ in found) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert [state for _, state, _, _ in found] == ["done", "done"]
    assert outstanding == [0, 0]
    assert found[-1][2:] == (len(pool.submitted), len(pool.submitted))
    assert found[0][2] < found[-1][2] and found[0][3] <= found[-1][3]


def test_a_cell_is_not_finished_before_the_second_pass_its_fit_submits(kit):
    pool = FakePool(law=heavy)
    [result], lines, outstanding = run(kit, pool, ["inv_1"])
    assert result.ok, result.error
    assert [group.passes for group in result.fits.values()] == [2, 2]
    assert outstanding == [0]
    [(_, state, done, submitted)] = parsed(lines)
    assert (state, done, submitted) == ("done", len(pool.submitted), len(pool.submitted))


# ---- cells that fail -------------------------------------------------------
def test_a_failed_cell_gets_its_line_too(kit):
    pool = FakePool(failing=("nand2_1",))
    results, lines, outstanding = run(kit, pool, ["inv_1", "nand2_1"])
    states = {name: state for name, state, _, _ in parsed(lines)}
    assert states == {"sky130_fd_sc_hd__inv_1": "done", "sky130_fd_sc_hd__nand2_1": "failed"}
    assert outstanding == [0, 0]
    assert [result.ok for result in results] == [True, False]


def test_a_cell_that_fails_in_its_reduction_is_reported_failed(kit):
    # the transistor charges of every breakdown add up to half the pin charge
    pool = FakePool(unbalanced=("inv_1",))
    results, lines, _ = run(kit, pool, ["inv_1"])
    [(name, state, _, _)] = parsed(lines)
    assert state == "failed"
    assert not results[0].ok and "transistor charges add up to" in results[0].error


# ---- where the lines go ----------------------------------------------------
def test_lines_go_to_stderr_without_carriage_returns(kit, capsys):
    characterise(kit, [kit.cell("inv_1")], [CORNER], FakePool())
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "\r" not in captured.err
    [line] = captured.err.splitlines()
    assert LINE.fullmatch(line), line
