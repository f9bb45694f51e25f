# ----------------------------------------------------------------------------
# test_pool.py : worker scheduling, replacement and abandonment
# ----------------------------------------------------------------------------
import os
import signal
import subprocess
import sys
import time
from collections import deque
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import REPOSITORY, processes
from lucap.benches import full_window, window_closed
from lucap.circuit import TIME_NODE
from lucap.engine.cache import NoCache
from lucap.engine.deck import Bench, Circuit, number
from lucap.engine.pool import MAX_FAILED_STARTS, Pool, Result, Task, Worker, gather


CASE = Path(__file__).parent / "cases" / "sim" / "resistor_capacitor.sp"


def circuit(resistance):
    lines = CASE.read_text().rstrip("\n").split("\n")
    lines = [line.replace("1e3", resistance) if line.startswith("R1") else line for line in lines]
    return Circuit(f"rc{resistance}", tuple(lines))


def level(circuit, label):
    return Bench(circuit, ("op", "let level = v(out)"), ("level",), label)


# ---- gathered results ------------------------------------------------------
class Recorder:
    """Keeps what is submitted; the test calls the callbacks itself."""

    def __init__(self):
        self.submitted = []

    def submit(self, bench, done, urgent=False):
        self.submitted.append((bench, done, urgent))


def test_gather_calls_back_once_with_the_results_in_bench_order():
    pool, calls = Recorder(), []
    gather(pool, ["first", "second", "third"], calls.append, urgent=True)
    assert all(urgent for _, _, urgent in pool.submitted)
    for position in (2, 0, 1):
        assert not calls
        pool.submitted[position][1](f"result {position}")
    assert calls == [["result 0", "result 1", "result 2"]]


def test_gather_of_no_bench_calls_back_at_once():
    calls = []
    gather(Recorder(), [], calls.append)
    assert calls == [[]]


def test_a_failure_names_the_bench_its_error_and_its_deck():
    assert Result("inv_1/tt/logic/0/+0", None, "ngspice error: x", "w0/deck.sp").failure == \
        "inv_1/tt/logic/0/+0: ngspice error: x (deck w0/deck.sp)"
    assert Result("inv_1/tt/logic/0/+0", None, "worker 0 died").failure == \
        "inv_1/tt/logic/0/+0: worker 0 died (deck not written)"


# ---- one circuit per worker process ----------------------------------------
def test_a_worker_that_changes_circuit_is_replaced(tmp_path):
    first, second = circuit("1e3"), circuit("2e3")
    with Pool(tmp_path / "run", NoCache(), jobs=1) as pool:
        one = pool.run([level(first, "first")])
        assert not pool.retired
        two = pool.run([level(second, "second")])
        assert len(pool.retired) == 1
        again = pool.run([level(second, "second again")])
        assert len(pool.retired) == 1
        assert pool.timing.parses == 2
    assert [result.ok for result in one + two + again] == [True, True, True]


# ---- workers that cannot start ---------------------------------------------
def test_a_run_whose_workers_cannot_start_ends_failed(tmp_path, monkeypatch):
    monkeypatch.setenv("LUCAP_NGSPICE", str(tmp_path / "missing" / "libngspice.so"))
    benches = [level(circuit("1e3"), f"bench{index}") for index in range(160)]
    with Pool(tmp_path / "run", NoCache(), jobs=2) as pool:
        pool.version = "ngspice-test"
        results = pool.run(benches)
    assert all(not result.ok for result in results)
    assert any("libngspice" in result.error for result in results)
    assert any(f"{MAX_FAILED_STARTS} workers in a row" in result.error for result in results)


# ---- relative run folder ---------------------------------------------------
def test_a_failed_bench_leaves_its_deck_under_a_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    failing = Bench(circuit("1e3"), ("op", "let level = v(nowhere)"), ("level",), "relative/failing")
    with Pool("run", NoCache(), jobs=1) as pool:
        [result] = pool.run([failing])
    assert not result.ok and "ngspice error" in result.error
    deck = Path(result.deck)
    assert deck.is_absolute() and deck.is_file()
    assert deck.is_relative_to(tmp_path / "run")
    assert "let level = v(nowhere)" in deck.read_text()


# ---- jobs --------------------------------------------------------------------
@pytest.mark.parametrize("jobs", [0, -1, True, "2", 2.0])
def test_a_pool_refuses_a_worker_count_that_is_not_a_whole_number_of_one_or_more(tmp_path, jobs):
    with pytest.raises(ValueError, match="whole number"):
        Pool(tmp_path / "run", NoCache(), jobs=jobs)


# ---- tails inside one transient ------------------------------------------------
# The case charges 1 pF through R from a 0.1 ns ramp, so the source current decays with tau = R C.
# It falls below 0.1% of its peak after ln(1000) tau: 6.9 ns at 1 kohm, 69 ns at 10 kohm.
TAILS = (2e-9, 4e-9, 8e-9, 16e-9, 32e-9)
STEP = 1e-11


def clocked(resistance):
    lines = circuit(resistance).lines
    return Circuit(f"rc{resistance}.clock", lines[:-1] + (f"VTCK {TIME_NODE} 0 PWL(0 0 1 1)", ".end"))


def window(tail):
    return [f"let window_tail = {number(tail)}",
            f"meas tran q_half integ i(vin) from=0 to=5e-11",
            f"meas tran q_full integ i(vin) from=0 to={number(tail)}",
            f"meas tran q_back integ i(vin) from=0 to={number(tail - 1e-9)}",
            "let i_abs = abs(i(vin))",
            f"meas tran i_peak max i_abs from=0 to={number(tail)}",
            f"meas tran i_end find i_abs at={number(tail)}"]


WINDOW = ("window_tail", "q_half", "q_full", "q_back", "i_peak", "i_end")


def staged(resistance, tails=TAILS, label="staged"):
    """A bench built as benches.edge_bench builds one: paused two steps past each tail but the last."""
    pause = [[f"stop when v({TIME_NODE}) > {number(tail + 2 * STEP)}"] for tail in tails[:-1]] + [[]]
    last = number(tails[-1] + 2 * STEP)
    commands = pause[0] + [f"tran {number(STEP)} {last} 0 {number(STEP)}"] + window(tails[0])
    stages = tuple(tuple(["delete all"] + pause[k] + ["resume"] + window(tail)) for k, tail in enumerate(tails) if k)
    return Bench(clocked(resistance), tuple(commands), WINDOW, f"{label}{resistance}", "", stages,
                 window_closed if stages else None)


def test_a_window_closes_at_the_first_tail_past_ln_1000_tau_and_equals_one_straight_run(tmp_path):
    with Pool(tmp_path / "run", NoCache(), jobs=1) as pool:
        resumed, straight = pool.run([staged("1e3"), staged("1e3", (8e-9,), "straight")])
    assert resumed.ok and straight.ok, (resumed.error, straight.error)
    assert resumed.figures["window_tail"] == 8e-9
    assert full_window(resumed.figures) is None
    assert resumed.figures == straight.figures


def test_a_window_still_open_at_the_last_tail_gives_its_last_figures(tmp_path):
    with Pool(tmp_path / "run", NoCache(), jobs=1) as pool:
        [result] = pool.run([staged("1e4")])
    assert result.ok, result.error
    assert result.figures["window_tail"] == TAILS[-1]
    assert "still" in full_window(result.figures)


def test_memory_of_a_worker_stays_flat_over_500_benches(tmp_path):
    benches = [replace(staged("1e3"), commands=(f"alter R1 = {number(1e3 + k)}",) + staged("1e3").commands,
                       label=f"memory{k}") for k in range(600)]
    with Pool(tmp_path / "run", NoCache(), jobs=1) as pool:
        pool.version = "ngspice-test"
        assert all(result.ok for result in pool.run(benches[:100]))
        [worker] = pool.workers.values()
        before = resident(worker.process.pid)
        assert all(result.ok for result in pool.run(benches[100:]))
        after = resident(worker.process.pid)
    # ngspice kept about 3 kB per bench of these (0.3 kB per command) until each bench freed it
    assert after - before < 1024, f"resident size grew from {before} kB to {after} kB over 500 benches"


def resident(pid):
    for line in Path(f"/proc/{pid}/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise AssertionError(f"no VmRSS line for process {pid}")


# ---- callbacks and scheduling ----------------------------------------------------
def test_benches_a_callback_submits_go_to_the_worker_that_holds_their_circuit(tmp_path):
    first, second = circuit("1e3"), circuit("2e3")
    seen = []
    with Pool(tmp_path / "run", NoCache(), jobs=1) as pool:
        def more(result):
            seen.append(result)
            if result.label == "first2":
                for index in range(5):
                    pool.submit(level(first, f"more{index}"), seen.append)

        for index in range(3):
            pool.submit(level(first, f"first{index}"), more)
        for index in range(3):
            pool.submit(level(second, f"second{index}"), seen.append)
        pool.drain()
        parses = pool.timing.parses
        usage = {name: (item.parses, item.benches) for name, item in pool.timing.by_circuit.items()}
    assert len(seen) == 11 and all(result.ok for result in seen)
    assert parses == 2, "the first circuit was parsed again for the benches its callback submitted"
    assert usage == {"rc1e3": (1, 8), "rc2e3": (1, 3)}


def test_a_callback_that_raises_stops_the_drain_and_leaves_no_worker(tmp_path):
    with pytest.raises(RuntimeError, match="callback failed"):
        with Pool(tmp_path / "run", NoCache(), jobs=2) as pool:
            def fail(result):
                raise RuntimeError("callback failed")

            pool.submit(level(circuit("1e3"), "one"), fail)
            pool.drain()
    processes = [worker.process for worker in pool.retired] + [worker.process for worker in pool.workers.values()]
    assert not any(process.is_alive() for process in processes)


def tasks(name, count):
    bench = Bench(Circuit(name, circuit("1e3").lines), ("op",), (), name)
    return deque(Task(bench, "", None) for _ in range(count))


class Planned(Pool):
    """A pool whose workers are records only, for the choice of the circuit that needs a worker."""

    def __init__(self, run_root, holders, waiting, bench=0.5, parse=8.0):
        super().__init__(run_root, NoCache(), jobs=8)
        lines = circuit("1e3").lines
        self.circuits = {"c": Circuit("c", lines)}
        self.waiting = {"c": tasks("c", waiting)}
        self.workers = {ident: Worker(ident, ident, None, None, loaded="c", busy=[]) for ident in range(holders)}
        self.timing.parses, self.timing.parse_seconds = 2, 2 * parse
        self.spent = {("c", ""): [10 * bench, 10]}


@pytest.mark.parametrize("holders, waiting, wanted", [
    (0, 1, True),
    (1, 32, False), (1, 33, True),          # 2 parses of 8 s against 0.5 s benches: 32 benches
    (2, 96, False), (2, 97, True),          # 6 parses: 96 benches
])
def test_another_worker_is_wanted_only_past_p_h_h_plus_1(tmp_path, holders, waiting, wanted):
    pool = Planned(tmp_path / "run", holders, waiting)
    assert (pool._wanted() == "c") is wanted


def test_the_circuit_with_more_work_per_worker_is_wanted_first_in_both_orders(tmp_path):
    for order in ((40, 80), (80, 40)):
        pool = Planned(tmp_path / "run", 0, 0)
        lines = circuit("1e3").lines
        pool.circuits = {"a": Circuit("a", lines), "b": Circuit("b", lines)}
        pool.waiting = {"a": tasks("a", order[0]), "b": tasks("b", order[1])}
        assert pool._wanted() == ("a" if order[0] > order[1] else "b")


# ---- dying workers and parents -----------------------------------------------------
LONG = ("tran 1e-13 1e-5", "let level = v(out)")


def long_bench(index):
    lines = circuit("1e3").lines
    return Bench(Circuit(f"long{index}", lines[:1] + (f"* copy {index}",) + lines[1:]), LONG, ("level",),
                 f"long{index}")


def test_a_worker_killed_during_its_chunk_fails_the_chunk_and_the_drain_ends(tmp_path):
    results = []
    with Pool(tmp_path / "run", NoCache(), jobs=1) as pool:
        pool.version = "ngspice-test"
        for index in range(3):
            pool.submit(replace(long_bench(0), label=f"long{index}"), results.append)
        pool._assign()
        [worker] = pool.workers.values()
        time.sleep(3.0)
        os.kill(worker.process.pid, signal.SIGKILL)
        pool.drain()
    assert len(results) == 3
    assert all(not result.ok and f"died with exit code {-signal.SIGKILL}" in result.error for result in results)


PARENT = """\
import sys
from pathlib import Path
from lucap.engine.cache import NoCache
from lucap.engine.deck import Bench, Circuit
from lucap.engine.pool import Pool

if __name__ == "__main__":
    lines = tuple(Path(sys.argv[1]).read_text().rstrip("\\n").split("\\n"))
    pool = Pool(sys.argv[2], NoCache(), jobs=2)
    pool.version = "ngspice-test"
    for index in range(2):
        circuit = Circuit(f"long{index}", lines[:1] + (f"* copy {index}",) + lines[1:])
        pool.submit(Bench(circuit, ("tran 1e-13 1e-5", "let level = v(out)"), ("level",), f"long{index}"), print)
    pool._assign()
    print("started", flush=True)
    pool.drain()
"""


def children(parent):
    return [pid for pid, _, ppid, _ in processes() if ppid == parent]


def running(pid):
    return any(found == pid and state != "Z" for found, state, _, _ in processes())


def test_workers_end_by_themselves_when_the_parent_is_killed(tmp_path):
    script = tmp_path / "parent.py"
    script.write_text(PARENT)
    parent = subprocess.Popen([sys.executable, str(script), str(CASE), str(tmp_path / "run")],
                              stdout=subprocess.PIPE, text=True, cwd=REPOSITORY)
    try:
        assert parent.stdout.readline().strip() == "started"
        time.sleep(2.0)
        left = children(parent.pid)
        assert len(left) >= 3, f"expected two workers and the resource tracker, found {left}"
    finally:
        parent.kill()
        parent.wait()
    deadline = time.monotonic() + 10.0
    while time.monotonic() < deadline and any(running(pid) for pid in left):
        time.sleep(0.2)
    assert not [pid for pid in left if running(pid)], "processes of the killed parent are still running"


def planned(tmp_path, queues, holders=None):
    """A Planned pool with several circuits: {name: [urgent flag per waiting bench]}, {name: holders}."""
    pool = Planned(tmp_path / "run", 0, 0)
    lines = circuit("1e3").lines
    pool.circuits = {name: Circuit(name, lines) for name in queues}
    pool.waiting = {}
    for name, flags in queues.items():
        pool.waiting[name] = tasks(name, len(flags))
        for task, urgent in zip(pool.waiting[name], flags):
            task.urgent = urgent
    pool.spent = {(None, ""): [0.5, 1]}
    pool.workers = {}
    for name, count in (holders or {}).items():
        for _ in range(count):
            ident = len(pool.workers)
            pool.workers[ident] = Worker(ident, ident, None, None, loaded=name, busy=[])
    return pool


def test_a_circuit_with_an_urgent_bench_is_wanted_before_a_larger_one_in_both_orders(tmp_path):
    for names in (("small", "large"), ("large", "small")):
        queues = {name: [True] * 2 if name == "small" else [False] * 400 for name in names}
        assert planned(tmp_path, queues)._wanted() == "small"


def test_a_held_circuit_with_long_work_goes_before_a_small_unheld_one_in_both_orders(tmp_path):
    # held: 400 benches of 0.5 s on one worker, 200 s; unheld: a parse of 8 s and 2 benches, 9 s
    for names in (("held", "unheld"), ("unheld", "held")):
        queues = {name: [False] * (400 if name == "held" else 2) for name in names}
        assert planned(tmp_path, queues, {"held": 1})._wanted() == "held"
