# ----------------------------------------------------------------------------
# test_interrupt.py : Ctrl-C from start-up to the run
# ----------------------------------------------------------------------------
import os
import re
import signal
import subprocess
import sys
import time

import pytest

from conftest import REPOSITORY, processes, write_text

CELLS = """\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["tt_025C_1v80"]
cells    = ["nor4b_1"]
"""
EARLY = "lucap: interrupted"
SAFE = re.compile(r"lucap: interrupted; (\d+) benches of this run are safe in (.*) \((\d+) in all\), "
                  r"and a rerun resumes from them")
STEP = 0.1
ATTEMPTS = 60

# Loaded as sitecustomize through PYTHONPATH, in the tested process only: the variables are taken out of
# the environment, so worker processes never see them. It marks the first import of lucap.cli and holds
# the first import of one module for a minute, in an exec of a string where asked, as dataclasses and
# sympy run much of their code.
HOOK = """\
import os
import sys
import time

MARKS = os.environ.pop("LUCAP_TEST_MARKS", None)
HELD = os.environ.pop("LUCAP_TEST_HELD", None)
EXEC = os.environ.pop("LUCAP_TEST_EXEC", None)
DROPPED = os.environ.pop("LUCAP_TEST_DROPPED", None)
SWALLOWED = os.environ.pop("LUCAP_TEST_SWALLOWED", None)


def mark(text):
    with open(MARKS, "a") as stream:
        stream.write(text + "\\n")


class Watch:
    seen = set()

    def find_spec(self, name, path=None, target=None):
        if name in self.seen:
            return None
        self.seen.add(name)
        if name == "lucap.cli":
            mark("cli")
        if name == DROPPED:
            # a KeyboardInterrupt raised in a weakref callback, where Python prints it and drops it
            mark("dropped")
            import weakref

            class Thing:
                pass

            def callback(reference):
                raise KeyboardInterrupt

            thing = Thing()
            reference = weakref.ref(thing, callback)
            del thing
        if name == SWALLOWED:
            # a library that catches every exception around a step of its own import
            mark("swallowed")
            import signal
            try:
                signal.raise_signal(signal.SIGINT)
            except BaseException:
                pass
        if name == HELD:
            mark("held")
            if EXEC:
                exec("time.sleep(60)", {"time": time})
            time.sleep(60)
        return None


if MARKS:
    sys.meta_path.insert(0, Watch())
"""


def group_members(group):
    return [pid for pid, state, _, member in processes() if member == group and state != "Z"]


def start(tmp_path, name, held=None, in_exec=False, dropped=None, swallowed=None):
    """characterise in a session of its own, so that SIGINT reaches the whole group as a terminal's
    Ctrl-C does; (process, file of marks)."""
    hook = write_text(tmp_path / "hook" / "sitecustomize.py", HOOK).parent
    cells = write_text(tmp_path / "cells.toml", CELLS)
    marks = tmp_path / f"{name}.marks"
    environment = {**os.environ, "LUCAP_JOBS": "2", "LUCAP_TEST_MARKS": str(marks),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(hook), os.environ.get("PYTHONPATH")]))}
    if held:
        environment["LUCAP_TEST_HELD"] = held
    if in_exec:
        environment["LUCAP_TEST_EXEC"] = "1"
    if dropped:
        environment["LUCAP_TEST_DROPPED"] = dropped
    if swallowed:
        environment["LUCAP_TEST_SWALLOWED"] = swallowed
    process = subprocess.Popen([sys.executable, "-m", "lucap", "characterise", str(cells), "--out",
                                str(tmp_path / name), "--jobs", "2"], cwd=REPOSITORY, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    return process, marks


def wait_for(marks, text, process, seconds=60):
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline and process.poll() is None:
        if marks.exists() and text in marks.read_text().split():
            return
        time.sleep(0.005)
    raise AssertionError(f"no '{text}' mark within {seconds} s (exit {process.poll()})")


def interrupt(process):
    """SIGINT to the group; (exit code, stderr lines). No process of the group may outlive the run."""
    try:
        os.killpg(process.pid, signal.SIGINT)
        _, stderr = process.communicate(timeout=30)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    deadline = time.monotonic() + 5.0
    while time.monotonic() < deadline and group_members(process.pid):
        time.sleep(0.1)
    assert group_members(process.pid) == [], "processes of the interrupted run are still running"
    return process.returncode, stderr.splitlines()


def run_to_end(process, seconds=60):
    """stderr of a run left to end by itself; a run still going after seconds is killed with its group."""
    try:
        return process.communicate(timeout=seconds)[1]
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()


# ---- during imports --------------------------------------------------------
@pytest.mark.parametrize("held, in_exec", [("signal", False), ("lucap.cli", False), ("sympy", False),
                                           ("sympy", True)], ids=["signal", "lucap.cli", "sympy", "sympy in exec"])
def test_ctrl_c_while_a_module_is_imported_gives_one_line_and_exit_130(tmp_path, held, in_exec):
    process, marks = start(tmp_path, "out", held, in_exec)
    wait_for(marks, "held", process)
    code, lines = interrupt(process)
    assert (code, lines) == (130, [EARLY])


@pytest.mark.parametrize("dropped", ["lucap.cli", "sympy"])
def test_ctrl_c_that_python_drops_in_a_callback_still_stops_the_run(tmp_path, dropped):
    """SIGINT that lands in a weakref callback, such as the module lock's of an import, is printed and
    dropped by Python; the run must still stop with one line and exit 130."""
    process, marks = start(tmp_path, "out", dropped=dropped)
    stderr = run_to_end(process)
    assert "dropped" in marks.read_text().split()
    assert (process.returncode, stderr.splitlines()) == (130, [EARLY])


@pytest.mark.parametrize("swallowed", ["lucap.cli", "sympy"])
def test_ctrl_c_that_a_library_swallows_in_the_imports_still_stops_the_run(tmp_path, swallowed):
    """A KeyboardInterrupt caught by a library leaves SIGINT ignored; the run must still end once the
    imports are done, with one line and exit 130, rather than go on."""
    process, marks = start(tmp_path, "out", swallowed=swallowed)
    stderr = run_to_end(process)
    assert "swallowed" in marks.read_text().split()
    assert (process.returncode, stderr.splitlines()) == (130, [EARLY])


def test_ctrl_c_that_python_drops_while_the_proof_imports_still_stops_it(tmp_path):
    hook = write_text(tmp_path / "hook" / "sitecustomize.py", HOOK).parent
    marks = tmp_path / "marks"
    environment = {**os.environ, "LUCAP_TEST_MARKS": str(marks), "LUCAP_TEST_DROPPED": "proof.cli",
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(hook), os.environ.get("PYTHONPATH")]))}
    done = subprocess.run([sys.executable, "-m", "proof", str(tmp_path / "none.lib"), "--out", str(tmp_path / "proof")],
                          cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=60)
    assert "dropped" in marks.read_text().split()
    assert (done.returncode, done.stderr.splitlines()) == (130, ["proof: interrupted; no verdict was changed"])


# ---- from the imports to the run -------------------------------------------
def test_ctrl_c_at_every_step_from_the_imports_to_the_run_gives_one_line_and_exit_130(tmp_path):
    """SIGINT at 0.1 s steps after lucap.cli starts to load, until one lands in the run. Python's own
    start-up and runpy come before any line of lucap and are left out."""
    seen = []
    for attempt in range(ATTEMPTS):
        process, marks = start(tmp_path, f"out{attempt}")
        wait_for(marks, "cli", process)
        time.sleep(attempt * STEP)
        code, lines = interrupt(process)
        assert code == 130 and len(lines) == 1, (attempt * STEP, code, lines)
        if SAFE.fullmatch(lines[0]):
            break
        assert lines[0] == EARLY, (attempt * STEP, lines)
        seen.append(attempt * STEP)
    else:
        raise AssertionError(f"no SIGINT within {ATTEMPTS * STEP:.1f} s of the start landed in the run")
    assert seen, "the first SIGINT already landed in the run"


# ---- during the run ----------------------------------------------------------
def test_ctrl_c_as_the_workers_start_gives_the_safe_line_and_exit_130(tmp_path):
    process, marks = start(tmp_path, "out")
    wait_for(marks, "cli", process)
    deadline = time.monotonic() + 60
    # the parent, the resource tracker and then the process that asks ngspice its version or a worker
    while len(group_members(process.pid)) < 3 and time.monotonic() < deadline and process.poll() is None:
        time.sleep(0.005)
    assert len(group_members(process.pid)) >= 3, "the run started no child process"
    code, lines = interrupt(process)
    assert code == 130 and len(lines) == 1, lines
    found = SAFE.fullmatch(lines[0])
    assert found, lines[0]
    assert found.group(2) == str(tmp_path / "out" / "cache.sqlite")
