# ----------------------------------------------------------------------------
# test_progress.py : progress lines per finished cell and bench count
# ----------------------------------------------------------------------------
import math
import re
from collections import deque
from types import SimpleNamespace

import pytest

from lucap import fit
from lucap.characterise import CellPool, Progress, characterise
from lucap.circuit import EDGE_START
from lucap.engine.pool import Result
from lucap.kit import Kit

CORNER = Kit().corner("tt_025C_1v80")
VDD = CORNER.vdd
FEMTO = 1e-15
COUNTS = r"(\d+) benches finished, (\d+) queued, (\d+) of (\d+) cells finished, \d+ s"
CELL_LINE = re.compile(r"lucap: (sky130_fd_sc_hd__\w+) at tt_025C_1v80 (done|failed), " + COUNTS)
COUNT_LINE = re.compile(r"lucap: " + COUNTS)
FUNCTIONS = {"inv_1": lambda A: not A, "nand2_1": lambda A, B: not (A and B), "buf_1": lambda A: bool(A)}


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
            ohms = float(rest[3])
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
    """(results, progress lines, the outstanding benches of each cell line's cell, the pool's outstanding
    benches at each count line), each count taken as its line was printed."""
    lines, outstanding, queued = [], [], []

    def say(line):
        lines.append(line)
        if COUNT_LINE.fullmatch(line):
            queued.append(len(pool.submitted) - len(pool.answered))
            return
        short = CELL_LINE.fullmatch(line).group(1).removeprefix("sky130_fd_sc_hd__")
        mine = [label for label in pool.submitted if label.startswith(short + "/")]
        outstanding.append(len(mine) - sum(1 for label in pool.answered if label.startswith(short + "/")))

    results = characterise(kit, [kit.cell(short) for short in shorts], [CORNER], pool, say)
    return results, lines, outstanding, queued


def parsed(lines):
    """(name, state, finished, queued, cells finished, cells) of each cell line."""
    found = [CELL_LINE.fullmatch(line) for line in lines if not COUNT_LINE.fullmatch(line)]
    assert all(found), lines
    return [(match.group(1), match.group(2), *map(int, match.groups()[2:])) for match in found]


def counted(lines):
    """(finished, queued, cells finished, cells) of each count line."""
    return [tuple(map(int, match.groups())) for line in lines if (match := COUNT_LINE.fullmatch(line))]


# ---- cells that finish -----------------------------------------------------
def test_each_cell_gets_one_line_once_its_last_bench_is_in(kit):
    pool = FakePool()
    results, lines, outstanding, _ = run(kit, pool, ["inv_1", "nand2_1"])
    assert all(result.ok for result in results), [result.error for result in results]
    assert all(result.records for result in results)
    found = parsed(lines)
    assert sorted(name for name, *_ in found) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert [state for _, state, *_ in found] == ["done", "done"]
    assert outstanding == [0, 0]
    assert found[-1][2:] == (len(pool.submitted), 0, 2, 2)
    assert found[0][2] < found[-1][2] and found[0][3] > 0 and found[0][4:] == (1, 2)


def test_a_cell_is_not_finished_before_the_second_pass_its_fit_submits(kit):
    pool = FakePool(law=heavy)
    [result], lines, outstanding, _ = run(kit, pool, ["inv_1"])
    assert result.ok, result.error
    assert [group.passes for group in result.fits.values()] == [2, 2]
    assert outstanding == [0]
    [(_, state, *numbers)] = parsed(lines)
    assert (state, *numbers) == ("done", len(pool.submitted), 0, 1, 1)


# ---- cells that fail -------------------------------------------------------
def test_a_failed_cell_gets_its_line_too(kit):
    pool = FakePool(failing=("nand2_1",))
    results, lines, outstanding, _ = run(kit, pool, ["inv_1", "nand2_1"])
    states = {name: state for name, state, *_ in parsed(lines)}
    assert states == {"sky130_fd_sc_hd__inv_1": "done", "sky130_fd_sc_hd__nand2_1": "failed"}
    assert outstanding == [0, 0]
    assert [result.ok for result in results] == [True, False]


def test_a_cell_that_fails_in_its_reduction_is_reported_failed(kit):
    # the transistor charges of every breakdown add up to half the pin charge
    pool = FakePool(unbalanced=("inv_1",))
    results, lines, _, _ = run(kit, pool, ["inv_1"])
    [(name, state, *_)] = parsed(lines)
    assert state == "failed"
    assert not results[0].ok and "transistor charges add up to" in results[0].error


# ---- count lines -----------------------------------------------------------
class Queue:
    """A pool that answers every bench in the order submitted once drain() is called."""

    def __init__(self):
        self.waiting = deque()

    def submit(self, bench, done, urgent=False):
        self.waiting.append(done)

    def drain(self):
        while self.waiting:
            self.waiting.popleft()(None)


def cell_result(short):
    setup = SimpleNamespace(cell=SimpleNamespace(name=f"sky130_fd_sc_hd__{short}"), corner=CORNER)
    return SimpleNamespace(setup=setup, ok=True)


def bench_run(counts):
    """The progress lines of cells whose benches, counts[k] for cell k, are all submitted before the drain."""
    lines, queue = [], Queue()
    progress = Progress(lines.append)
    for number, count in enumerate(counts):
        cell_pool = CellPool(queue, progress, cell_result(f"cell{number}"), progress.report)
        for _ in range(count):
            cell_pool.submit(None, lambda outcome: None)
    queue.drain()
    return lines


def test_a_run_of_1001_benches_gives_two_count_lines_and_one_cell_line():
    lines = bench_run([1001])
    assert len(lines) == 3
    assert counted(lines) == [(500, 501, 0, 1), (1000, 1, 0, 1)]
    assert parsed(lines) == [("sky130_fd_sc_hd__cell0", "done", 1001, 0, 1, 1)]
    assert CELL_LINE.fullmatch(lines[-1])


def test_499_benches_give_no_count_line():
    lines = bench_run([499])
    assert counted(lines) == []
    assert parsed(lines) == [("sky130_fd_sc_hd__cell0", "done", 499, 0, 1, 1)]


def test_500_benches_give_one_count_line_after_the_cell_line():
    lines = bench_run([500])
    assert len(lines) == 2
    assert parsed(lines[:1]) == [("sky130_fd_sc_hd__cell0", "done", 500, 0, 1, 1)]
    assert counted(lines[1:]) == [(500, 0, 1, 1)]


def test_benches_are_counted_over_every_cell_of_the_run():
    lines = bench_run([300, 300, 450])
    assert counted(lines) == [(500, 550, 1, 3), (1000, 50, 2, 3)]
    assert [found[2:] for found in parsed(lines)] == [(300, 750, 1, 3), (600, 450, 2, 3), (1050, 0, 3, 3)]


def test_queued_benches_include_those_a_callback_submits():
    lines, queue = [], Queue()
    progress = Progress(lines.append)
    cell_pool = CellPool(queue, progress, cell_result("chain"), progress.report)

    def next_bench(outcome):
        if progress.submitted < 700:
            cell_pool.submit(None, next_bench)

    cell_pool.submit(None, next_bench)
    queue.drain()
    assert counted(lines) == [(500, 1, 0, 1)]
    assert parsed(lines) == [("sky130_fd_sc_hd__chain", "done", 700, 0, 1, 1)]


def test_count_lines_of_a_characterised_run_give_the_pool_as_it_stood(kit):
    pool = FakePool()
    results, lines, _, queued = run(kit, pool, ["inv_1", "nand2_1", "buf_1"])
    assert all(result.ok for result in results), [result.error for result in results]
    found = counted(lines)
    assert len(found) == len(pool.submitted) // 500 >= 2
    assert [finished for finished, *_ in found] == [500 * (index + 1) for index in range(len(found))]
    assert [waiting for _, waiting, _, _ in found] == queued
    assert all(waiting > 0 for waiting in queued[:2])
    assert all(cells == 3 for *_, cells in found)


# ---- where the lines go ----------------------------------------------------
def test_lines_go_to_stderr_without_carriage_returns(kit, capsys):
    characterise(kit, [kit.cell("inv_1")], [CORNER], FakePool())
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "\r" not in captured.err
    [line] = captured.err.splitlines()
    assert CELL_LINE.fullmatch(line), line


def test_count_lines_go_to_stderr_too(kit, capsys):
    pool = FakePool()
    characterise(kit, [kit.cell(name) for name in ("inv_1", "nand2_1", "buf_1")], [CORNER], pool)
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(counted(lines)) == len(pool.submitted) // 500 >= 2 and len(parsed(lines)) == 3
