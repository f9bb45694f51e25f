# ----------------------------------------------------------------------------
# run.py : ngspice batch runs, one process per deck
# ----------------------------------------------------------------------------
import contextlib
import ctypes
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from proof import files
from proof.errors import ProofError

VERSION = re.compile(r"\bngspice-\S+")
VERSION_SECONDS = 10
LOOK_SECONDS = 0.1                   # longest sleep of the waiting thread between looks at a Ctrl-C
FIGURE = re.compile(r"^([a-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)
PARENT_DEATH = 1                     # PR_SET_PDEATHSIG of linux/prctl.h
LIBRARY_C = ctypes.CDLL(None, use_errno=True)


class Stopped(Exception):
    """A deck ended, or never started, because the run was stopped."""


def simulator():
    found = shutil.which("ngspice")
    if not found:
        raise ProofError("ngspice is not on PATH")
    return found


def version():
    """The version word that ngspice -v prints, for example ngspice-45.

    It runs in its own session, so that a Ctrl-C typed at the terminal reaches the proof alone. A SIGINT
    sent to the whole group can still reach it before it leaves the group, and its death by SIGINT is
    then taken as the interruption of the proof (Stopped), not as a fault of ngspice.
    """
    try:
        done = subprocess.run([simulator(), "-v"], capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL, timeout=VERSION_SECONDS, start_new_session=True)
    except subprocess.TimeoutExpired:
        raise ProofError(f"ngspice -v did not end within {VERSION_SECONDS} s") from None
    except OSError as error:
        raise ProofError(f"ngspice -v did not start: {error}") from None
    if done.returncode == -signal.SIGINT:
        raise Stopped
    found = VERSION.search(done.stdout)
    if done.returncode != 0 or not found:
        raise ProofError(f"ngspice -v exited with {done.returncode} and printed no version")
    return found[0]


def figures(log, names):
    """{name: value} of the printed figures; every name must be there, and no error line."""
    values = {}
    for line in log.splitlines():
        if ERROR.match(line):
            raise ProofError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            values[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in values]:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise ProofError(f"the log lacks the figures {shown}")
    return values


# ---- child processes -----------------------------------------------------------
def dying_with(parent):
    """A preexec function that kills the child when the thread that started it ends.

    Linux sends the signal when the starting thread ends, not the process, so every child is started
    and waited for by one pool thread that lives on until the child is gone. The parent may already
    have died before prctl took hold, which getppid shows.
    """
    prctl = LIBRARY_C.prctl

    def arm():
        if prctl(PARENT_DEATH, signal.SIGKILL, 0, 0, 0) != 0 or os.getppid() != parent:
            os._exit(127)

    return arm


class Runner:
    """The ngspice processes of one proof, every one of them ended at once by stop()."""

    def __init__(self):
        self.lock = threading.RLock()       # reentrant, because a second Ctrl-C can land inside stop()
        self.stopped = threading.Event()
        self.interrupted = threading.Event()
        self.children = set()

    def start(self, command, **options):
        with self.lock:
            if self.stopped.is_set():
                raise Stopped
            child = subprocess.Popen(command, start_new_session=True, preexec_fn=dying_with(os.getpid()),
                                     **options)
            self.children.add(child)
        return child

    def communicate(self, child):
        """(exit status, standard output, standard error) of a child started with two pipes."""
        try:
            output, errors = child.communicate()
        finally:
            with self.lock:
                self.children.discard(child)
        return child.returncode, output, errors

    def interrupt(self):
        self.interrupted.set()
        self.stop()

    def stop(self):
        self.stopped.set()
        with self.lock:
            for child in self.children:
                try:
                    os.killpg(child.pid, signal.SIGKILL)
                except OSError:
                    pass


# ---- one deck ------------------------------------------------------------------
def run_deck(lines, folder, names, runner=None):
    """Run one deck in its own folder with one thread; (figures, seconds).

    The proof itself writes what ngspice prints to deck.log and deck.err, because ngspice drops a failed
    write of its own output without a word. Standard output and error come through two pipes, as
    ngspice writes its notes to the error stream unbuffered, and in one stream they cut printed figures
    in two. A deck whose files cannot all be written is removed whole.
    """
    runner = runner or Runner()
    if runner.stopped.is_set():
        raise Stopped
    folder = Path(folder)
    deck, log, errors = folder / "deck.sp", folder / "deck.log", folder / "deck.err"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        files.make_folder(folder)
        files.write_bytes(deck, ("\n".join(lines) + "\n").encode())
        start = time.monotonic()
        child = runner.start([simulator(), "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, env=environment)
        status, output, error_output = runner.communicate(child)
        seconds = time.monotonic() - start
        files.write_bytes(log, output)
        files.write_bytes(errors, error_output)
    except ProofError:
        for path in (deck, log, errors):
            with contextlib.suppress(OSError):
                path.unlink(missing_ok=True)
        if runner.stopped.is_set():
            raise Stopped from None
        raise

    if runner.stopped.is_set():
        raise Stopped
    if status == -signal.SIGINT:
        # an ngspice that died by SIGINT stops the run as a Ctrl-C of the proof would
        runner.interrupt()
        raise Stopped
    if status != 0:
        raise ProofError(f"{deck}: ngspice exited with {status}")
    try:
        figures(error_output.decode(errors="replace"), [])
        return figures(output.decode(errors="replace"), names), seconds
    except ProofError as error:
        raise ProofError(f"{log}: {error}") from None


# ---- many decks ------------------------------------------------------------------
def run_all(runner, jobs, count, work, finish):
    """work(position) for each of count decks, jobs at a time, and finish(position, result) in this
    thread as each one ends, in the order they end.

    A stop, an error of a deck or an error of finish ends every running deck at once, and no queued
    deck starts after it. The wait wakes every LOOK_SECONDS, because Python runs the SIGINT handler in
    this thread alone and the kernel may give the signal to a pool thread, which leaves this one asleep.
    """
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        futures = {pool.submit(work, position): position for position in range(count)}
        pending = set(futures)
        while pending and not runner.stopped.is_set():
            done, pending = wait(pending, timeout=LOOK_SECONDS, return_when=FIRST_COMPLETED)
            for future in sorted(done, key=futures.get):
                if runner.stopped.is_set():
                    return
                try:
                    result = future.result()
                except Stopped:
                    return
                finish(futures[future], result)
    except BaseException:
        runner.stop()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
