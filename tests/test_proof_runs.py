# ----------------------------------------------------------------------------
# test_proof_runs.py : interrupted, killed and resumed proof runs
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
import _thread
from pathlib import Path
from types import SimpleNamespace

import pytest

from proof import verdict
from proof.cli import interrupts
from proof.errors import ProofError
from proof.run import Runner, Stopped, run_all, run_deck, version

REPOSITORY = Path(__file__).resolve().parents[1]
LINEAR = REPOSITORY / "tests" / "cases" / "proof" / "linear_capacitor.lib"
CORNER = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"
FIRST, SECOND, THIRD = "inv_1", "nand2_1", "inv_2"
POLL = 0.05
WELLS = """        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
"""


# ---- cases -------------------------------------------------------------------
def write_cell(base, short, inputs):
    """A per-cell file and report of a kit cell, from the linear capacitor case, 2 fF on every input.

    The kit cell is not 2 fF, so its verdict can miss. These tests look at when verdicts are written, not
    at what they say.
    """
    name = f"{LIBRARY}__{short}"
    text = LINEAR.read_text()
    start, end = text.index('        pin ("A") {'), text.index('        pin ("Y") {')
    pins = "".join(text[start:end].replace('pin ("A")', f'pin ("{pin}")') for pin in inputs)
    text = text[:start] + pins + text[end:]
    text = text.replace('cell ("linear_capacitor")', f'cell ("{name}")')
    text = text.replace('        pg_pin ("VPWR")', WELLS + '        pg_pin ("VPWR")')
    library = base / "cells" / CORNER / f"{name}.lib"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(text)

    edges = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        states = [f"!{others[0]}", others[0]] if others else ["1"]
        edges += [{"pin": pin, "edge": edge, "state": state, "static_start_fF": 2.0, "static_edge_fF": 2.0}
                  for edge in ("rise", "fall") for state in states]
    report = base / "reports" / CORNER / f"{name}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"cell": name, "corner": CORNER, "reference_transition_ns": 0.282311,
                                  "kit_liberty": f"{LIBRARY}__{CORNER}.lib", "edges": edges}))
    return library


def verdict_path(base, short):
    return base / "proof" / CORNER / f"{LIBRARY}__{short}.json"


def start(base, libraries, jobs, tag):
    command = [sys.executable, "-m", "proof", *map(str, libraries), "--out", str(base / "proof"),
               "--jobs", str(jobs), "--pin", "A"]
    with open(base / f"{tag}.out", "w") as output, open(base / f"{tag}.err", "w") as errors:
        return subprocess.Popen(command, cwd=REPOSITORY, stdout=output, stderr=errors, stdin=subprocess.DEVNULL)


def poll(condition, seconds, what):
    for attempt in range(int(seconds / POLL)):
        if condition():
            return
        time.sleep(POLL)
    pytest.fail(f"{what} after {seconds} s")


def simulators(base):
    """{pid: parent pid} of every live ngspice whose working folder lies under base."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            if not os.readlink(entry / "cwd").startswith(str(base)):
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if fields[0] != "Z":
            found[int(entry.name)] = int(fields[1])
    return found


def end(process, base):
    """Kill what a failed test left running: the proof, then its ngspice processes by their ids."""
    if process.poll() is None:
        process.kill()
        process.wait()
    for pid in simulators(base):
        try:
            os.kill(pid, signal.SIGKILL)
        except OSError:
            pass


# ---- runner --------------------------------------------------------------------
def long_decks(runner, started, failing):
    """Stand-ins for run_deck: deck 0 ends at once, failing if asked, and the others run until the stop."""

    def work(position):
        if runner.stopped.is_set():
            raise Stopped
        started.append(position)
        if position == 0 and failing:
            raise ProofError("deck 0 failed")
        if position:
            runner.stopped.wait(10)

    return work


def test_a_failed_deck_ends_the_run_at_once():
    runner, started = Runner(), []
    began = time.monotonic()
    with pytest.raises(ProofError, match="deck 0 failed"):
        run_all(runner, 1, 3, long_decks(runner, started, True), lambda position, result: None)
    assert time.monotonic() - began < 2
    assert started in ([0], [0, 1])


def test_a_failed_verdict_ends_the_run_at_once():
    runner, started = Runner(), []

    def finish(position, result):
        raise ProofError("figure missing")

    began = time.monotonic()
    with pytest.raises(ProofError, match="figure missing"):
        run_all(runner, 1, 3, long_decks(runner, started, False), finish)
    assert time.monotonic() - began < 2
    assert started in ([0], [0, 1])


def test_a_stop_ends_a_running_child_at_once():
    runner = Runner()
    child = runner.start([sys.executable, "-c", "import time; time.sleep(30)"], stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE)
    began = time.monotonic()
    runner.stop()
    status, _, _ = runner.communicate(child)
    assert time.monotonic() - began < 2
    assert status == -signal.SIGKILL
    assert runner.children == set()


def test_no_deck_is_written_or_started_after_a_stop(tmp_path):
    runner = Runner()
    runner.stop()
    with pytest.raises(Stopped):
        run_deck(["* title", "print 1"], tmp_path / "deck", [], runner)
    assert not (tmp_path / "deck").exists()
    with pytest.raises(Stopped):
        runner.start([sys.executable, "-c", "pass"])


def test_a_ctrl_c_that_does_not_wake_the_waiting_thread_still_ends_the_run_at_once():
    # interrupt_main schedules the SIGINT handler without a signal, so no blocked wait returns early: the
    # case of a SIGINT that the kernel gives to a pool thread, seen once in CI as a 6.4 s stop
    runner, started = Runner(), []

    def work(position):
        started.append(position)
        child = runner.start([sys.executable, "-c", "import time; time.sleep(30)"], stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE)
        runner.communicate(child)
        raise Stopped

    timer = threading.Timer(0.5, _thread.interrupt_main, (signal.SIGINT,))
    began = time.monotonic()
    with interrupts(runner):
        timer.start()
        run_all(runner, 1, 2, work, lambda position, result: None)
    timer.join()
    assert time.monotonic() - began < 2
    assert runner.interrupted.is_set()
    assert started == [0]


# ---- Ctrl-C after the first cell ----------------------------------------------
@pytest.fixture(scope="module")
def interrupted(tmp_path_factory):
    """Three cells at one deck at a time, with SIGINT as soon as the first cell's verdict appears."""
    base = tmp_path_factory.mktemp("interrupted").resolve()
    libraries = [write_cell(base, FIRST, ["A"]), write_cell(base, SECOND, ["A", "B"]),
                 write_cell(base, THIRD, ["A"])]
    process = start(base, libraries, 1, "first")
    try:
        poll(lambda: verdict_path(base, FIRST).exists() or process.poll() is not None, 90, "no first verdict")
        sent = time.monotonic()
        process.send_signal(signal.SIGINT)
        status = process.wait(timeout=60)
        seconds = time.monotonic() - sent
        left = simulators(base)
    finally:
        end(process, base)
    return SimpleNamespace(base=base, libraries=libraries, status=status, seconds=seconds, left=left,
                           errors=(base / "first.err").read_text(),
                           verdicts=sorted(path.name for path in (base / "proof" / CORNER).glob("*.json")),
                           first=verdict_path(base, FIRST).read_bytes())


def test_ctrl_c_ends_the_decks_at_once_with_one_line_and_exit_130(interrupted):
    assert interrupted.status == 130
    assert interrupted.seconds < 3
    assert interrupted.left == {}
    assert "Traceback" not in interrupted.errors
    lines = [line for line in interrupted.errors.splitlines() if line.startswith("proof: interrupted; ")]
    assert lines == [f"proof: interrupted; the verdict of {LIBRARY}__{FIRST}/{CORNER} is kept, "
                     f"2 of 3 cells are left unproved"]


def test_no_queued_deck_starts_after_ctrl_c(interrupted):
    run = interrupted.base / "proof" / "run" / CORNER
    assert (run / f"{LIBRARY}__{SECOND}" / "A" / "deck.log").exists()
    assert not (run / f"{LIBRARY}__{THIRD}").exists()


def test_a_cell_whose_decks_finished_keeps_its_verdict_after_ctrl_c(interrupted):
    assert interrupted.verdicts == [f"{LIBRARY}__{FIRST}.json"]


@pytest.fixture(scope="module")
def resumed(interrupted):
    """The same command again, two decks at a time."""
    base = interrupted.base
    process = start(base, interrupted.libraries, 2, "again")
    try:
        status = process.wait(timeout=120)
    finally:
        end(process, base)
    return SimpleNamespace(status=status, output=(base / "again.out").read_text(),
                           errors=(base / "again.err").read_text())


def test_a_rerun_proves_only_the_cells_left(interrupted, resumed):
    # 2 fF lies well away from the fall capacitance of inv_1 and of inv_2, so both verdicts are misses
    assert resumed.status == 1
    assert (f"proof: miss {LIBRARY}__{FIRST}/{CORNER}: the verdict of an earlier run on the same Liberty file "
            f"and report is kept") in resumed.output.splitlines()
    done = [line.split(",")[0] for line in resumed.errors.splitlines() if " done, " in line]
    assert sorted(done) == sorted(f"proof: {LIBRARY}__{short}/{CORNER} done" for short in (SECOND, THIRD))
    assert any(" done, 2 of 2 decks, " in line for line in resumed.errors.splitlines())
    assert "\r" not in resumed.errors
    assert verdict_path(interrupted.base, FIRST).read_bytes() == interrupted.first


def test_each_verdict_holds_the_hashes_of_the_files_it_judged(interrupted, resumed):
    for library in interrupted.libraries:
        record = json.loads((interrupted.base / "proof" / CORNER / f"{library.stem}.json").read_text())
        report = interrupted.base / "reports" / CORNER / f"{library.stem}.json"
        assert record["liberty_sha256"] == hashlib.sha256(library.read_bytes()).hexdigest()
        assert record["report_sha256"] == hashlib.sha256(report.read_bytes()).hexdigest()


def test_each_verdict_holds_the_proof_kit_and_ngspice_it_was_made_with(interrupted, resumed):
    netlist = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    for short in (FIRST, SECOND, THIRD):
        record = json.loads(verdict_path(interrupted.base, short).read_text())
        deck = interrupted.base / "proof" / "run" / CORNER / f"{LIBRARY}__{short}" / "A" / "deck.sp"
        models = re.search(r"^\.lib (\S+) tt$", deck.read_text(), re.M)[1]
        parts = [netlist.read_bytes(), models.encode(), Path(models).read_bytes()]
        expected = hashlib.sha256(b"".join(len(part).to_bytes(8, "big") + part for part in parts)).hexdigest()
        assert record["kit_sha256"] == expected
        assert record["proof_sha256"] == verdict.proof_sha256()
        assert record["ngspice_version"] == version()


def test_each_verdict_names_the_pins_it_proved(interrupted, resumed):
    # nand2_1 has A and B, and --pin A proves A alone
    for short in (FIRST, SECOND, THIRD):
        assert json.loads(verdict_path(interrupted.base, short).read_text())["pins"] == ["A"]


# ---- SIGKILL -----------------------------------------------------------------
def test_ngspice_dies_with_a_killed_proof(tmp_path):
    base = tmp_path.resolve()
    libraries = [write_cell(base, FIRST, ["A"]), write_cell(base, THIRD, ["A"])]
    process = start(base, libraries, 2, "killed")
    try:
        poll(lambda: len(simulators(base)) == 2 or process.poll() is not None, 60, "not two ngspice processes")
        assert set(simulators(base).values()) == {process.pid}
        process.kill()
        process.wait()
        poll(lambda: not simulators(base), 2, "ngspice still running")
    finally:
        end(process, base)
