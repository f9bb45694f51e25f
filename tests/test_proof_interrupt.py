# ----------------------------------------------------------------------------
# test_proof_interrupt.py : Ctrl-C of the proof, from its imports to its decks
# ----------------------------------------------------------------------------
import os
import signal
import subprocess
import sys
import time

import pytest

from conftest import processes, write_text
from test_proof_runs import CORNER, LIBRARY, REPOSITORY, simulators, write_cell

NAME = f"{LIBRARY}__inv_1"
EARLY = "proof: interrupted; no verdict was changed"
NONE_KEPT = "proof: interrupted; no verdict is kept, 1 of 1 cells are left unproved"
DELAYS = [step / 10 for step in range(17)]       # 0.0 s to 1.6 s after proof.cli starts to load
FURTHER = 25                                     # steps of 0.1 s past them, at most, until one lands in a deck

# Loaded as sitecustomize through PYTHONPATH, in the tested process only. It marks the start of the
# import of proof.cli, and where asked, once proof.cli is loaded, wraps one of its functions to send
# SIGINT to the process as the function is entered or left, or to raise KeyboardInterrupt in a weakref
# callback as it is entered, where Python prints the exception and drops it.
HOOK = """\
import importlib.machinery
import os
import signal
import sys
import time

MARKS = os.environ.pop("PROOF_TEST_MARKS", None)
TARGET = os.environ.pop("PROOF_TEST_TARGET", None)


def mark(text):
    with open(MARKS, "a") as stream:
        stream.write(text + "\\n")


def drop():
    import weakref

    class Thing:
        pass

    def callback(reference):
        raise KeyboardInterrupt

    thing = Thing()
    reference = weakref.ref(thing, callback)
    del thing


def wrapped(function, event):
    def call(*args, **options):
        if event == "enter":
            mark("sent")
            os.kill(os.getpid(), signal.SIGINT)
        if event == "drop":
            mark("dropped")
            drop()
            time.sleep(0.5)
        try:
            return function(*args, **options)
        finally:
            if event == "leave":
                mark("sent")
                os.kill(os.getpid(), signal.SIGINT)
    return call


class Loader:
    def __init__(self, loader):
        self.loader = loader

    def create_module(self, spec):
        return self.loader.create_module(spec)

    def exec_module(self, module):
        self.loader.exec_module(module)
        if TARGET:
            name, event = TARGET.split(":")
            setattr(module, name, wrapped(getattr(module, name), event))


class Watch:
    def find_spec(self, name, path=None, target=None):
        if name != "proof.cli":
            return None
        mark("cli")
        spec = importlib.machinery.PathFinder.find_spec(name, path)
        spec.loader = Loader(spec.loader)
        return spec


if MARKS:
    sys.meta_path.insert(0, Watch())
"""

# Stands in for ngspice: it passes every call to the real one but dies by the signal asked for on -v or -b
STAND_IN = """\
#!/bin/sh
if [ "$1" = "{option}" ]; then
    kill -{signal} $$
fi
exec {real} "$@"
"""


def environment(tmp_path, target=None, simulator=None):
    hook = write_text(tmp_path / "hook" / "sitecustomize.py", HOOK).parent
    marks = tmp_path / "marks"
    marks.unlink(missing_ok=True)
    variables = {**os.environ, "PROOF_TEST_MARKS": str(marks),
                 "PYTHONPATH": os.pathsep.join(filter(None, [str(hook), os.environ.get("PYTHONPATH")]))}
    if target:
        variables["PROOF_TEST_TARGET"] = target
    if simulator:
        variables["PATH"] = f"{simulator}{os.pathsep}{os.environ['PATH']}"
    return variables, marks


def stand_in(tmp_path, option, number):
    real = subprocess.run(["sh", "-c", "command -v ngspice"], capture_output=True, text=True).stdout.strip()
    assert real, "ngspice is not on PATH"
    script = write_text(tmp_path / "bin" / "ngspice", STAND_IN.format(option=option, signal=number, real=real))
    script.chmod(0o755)
    return script.parent


def prove(library, out, variables):
    return subprocess.run([sys.executable, "-m", "proof", str(library), "--out", str(out), "--jobs", "1",
                           "--pin", "A"], cwd=REPOSITORY, env=variables, capture_output=True, text=True,
                          timeout=120)


def outcome(done):
    assert "Traceback" not in done.stderr, done.stderr
    return done.returncode, done.stderr.splitlines()


# ---- ngspice killed by SIGINT ------------------------------------------------
def test_ngspice_version_killed_by_sigint_is_an_interruption(tmp_path):
    library = write_cell(tmp_path, "inv_1", ["A"])
    variables, _ = environment(tmp_path, simulator=stand_in(tmp_path, "-v", "INT"))
    done = prove(library, tmp_path / "proof", variables)
    assert outcome(done) == (130, [NONE_KEPT])
    assert not (tmp_path / "proof" / "run").exists()


def test_ngspice_version_killed_by_sigterm_is_still_an_error(tmp_path):
    library = write_cell(tmp_path, "inv_1", ["A"])
    variables, _ = environment(tmp_path, simulator=stand_in(tmp_path, "-v", "TERM"))
    done = prove(library, tmp_path / "proof", variables)
    assert outcome(done) == (2, ["proof: error: ngspice -v exited with -15 and printed no version"])


def test_a_deck_whose_ngspice_is_killed_by_sigint_is_an_interruption(tmp_path):
    library = write_cell(tmp_path, "inv_1", ["A"])
    variables, _ = environment(tmp_path, simulator=stand_in(tmp_path, "-b", "INT"))
    done = prove(library, tmp_path / "proof", variables)
    assert outcome(done) == (130, [NONE_KEPT])
    assert not (tmp_path / "proof" / CORNER / f"{NAME}.json").exists()


def test_a_deck_whose_ngspice_is_killed_by_sigterm_is_still_an_error(tmp_path):
    library = write_cell(tmp_path, "inv_1", ["A"])
    variables, _ = environment(tmp_path, simulator=stand_in(tmp_path, "-b", "TERM"))
    done = prove(library, tmp_path / "proof", variables)
    deck = tmp_path / "proof" / "run" / CORNER / NAME / "A" / "deck.sp"
    assert outcome(done) == (2, [f"proof: error: {deck}: ngspice exited with -15"])


# ---- Ctrl-C around main ----------------------------------------------------------
@pytest.mark.parametrize("target, expected", [
    ("take_interrupts:enter", (130, [EARLY])),
    ("main:enter", (130, [NONE_KEPT])),
    ("main:drop", (130, [NONE_KEPT])),
    ("prove:leave", (130, [NONE_KEPT])),
], ids=["before SIGINT is taken", "first line of main", "dropped at main", "as the work ends"])
def test_ctrl_c_around_main_gives_one_line_and_exit_130(tmp_path, target, expected):
    """A missing Liberty file ends the proof at once with exit 2 where no SIGINT lands."""
    variables, marks = environment(tmp_path, target)
    done = prove(tmp_path / "cells" / CORNER / f"{NAME}.lib", tmp_path / "proof", variables)
    assert {"sent", "dropped"} & set(marks.read_text().split())
    assert outcome(done) == expected


def test_ctrl_c_after_the_outcome_is_decided_changes_nothing(tmp_path):
    variables, marks = environment(tmp_path, "main:leave")
    library = tmp_path / "cells" / CORNER / f"{NAME}.lib"
    done = prove(library, tmp_path / "proof", variables)
    assert "sent" in marks.read_text().split()
    assert outcome(done) == (2, [f"proof: error: {library}: the Liberty file does not exist"])


def test_a_missing_liberty_file_alone_is_an_error(tmp_path):
    variables, marks = environment(tmp_path)
    library = tmp_path / "cells" / CORNER / f"{NAME}.lib"
    done = prove(library, tmp_path / "proof", variables)
    assert marks.read_text().split() == ["cli"]
    assert outcome(done) == (2, [f"proof: error: {library}: the Liberty file does not exist"])


# ---- Ctrl-C at fixed delays ----------------------------------------------------------
def wait_for(marks, text, process, seconds=60):
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline and process.poll() is None:
        if marks.exists() and text in marks.read_text().split():
            return
        time.sleep(0.002)
    raise AssertionError(f"no '{text}' mark within {seconds} s (exit {process.poll()})")


def interrupted_at(base, library, delay):
    """SIGINT to the process group of a proof, delay seconds after proof.cli starts to load, as a terminal's
    Ctrl-C does; (exit code, stderr lines, whether a deck had started). Python's own start-up and runpy come
    before any line of the proof and are left out."""
    out = base / f"proof{delay:.1f}"
    variables, marks = environment(base)
    process = subprocess.Popen([sys.executable, "-m", "proof", str(library), "--out", str(out), "--jobs", "1",
                                "--pin", "A"], cwd=REPOSITORY, env=variables, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        wait_for(marks, "cli", process)
        time.sleep(delay)
        os.killpg(process.pid, signal.SIGINT)
        _, stderr = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    deadline = time.monotonic() + 5
    while time.monotonic() < deadline and (simulators(out) or members(process.pid)):
        time.sleep(0.05)
    assert simulators(out) == {} and members(process.pid) == [], f"processes outlived the proof at {delay:.1f} s"
    return process.returncode, stderr.splitlines(), (out / "run").exists()


def members(group):
    return [pid for pid, state, _, member in processes() if member == group and state != "Z"]


def test_ctrl_c_at_fixed_delays_from_the_start_gives_one_line_and_exit_130(tmp_path):
    base = tmp_path.resolve()
    library = write_cell(base, "inv_1", ["A"])
    seen = {}
    delays = DELAYS + [DELAYS[-1] + step / 10 for step in range(1, FURTHER + 1)]
    for delay in delays:
        code, lines, decked = interrupted_at(base, library, delay)
        assert code == 130 and len(lines) == 1 and lines[0] in (EARLY, NONE_KEPT), (delay, code, lines)
        seen[delay] = (lines[0], decked)
        if delay >= DELAYS[-1] and decked:
            break
    else:
        raise AssertionError(f"no SIGINT up to {delays[-1]:.1f} s landed after a deck was written")
    assert seen[0.0][0] == EARLY, "the first SIGINT did not land in the imports"
