# ----------------------------------------------------------------------------
# worker.py : worker process loop and ngspice error-stream rules
# ----------------------------------------------------------------------------
import math
import multiprocessing
import multiprocessing.connection
import os
import re
import signal
import threading
import time
from contextlib import contextmanager
from multiprocessing import resource_tracker
from pathlib import Path

from lucap.errors import BenchError

# A transient paused by a stop condition writes these lines to ngspice's error stream.
CONDITION = re.compile(r"^\d+ *: condition met: stop\b")
PAUSE = re.compile(r"^(\d+ *: condition met: stop\b|doAnalyses: pause requested$|(tran )?simulation interrupted$)")
# A meas whose point lies past the data so far writes this line and leaves no vector.
UNFOUND = "out of interval"
# At ss and ff every analysis repeats BSIM4 parameter-check lines: a header per model, then one
# warning per parameter under it. No other form is accepted.
CHECK_HEADER = re.compile(r"Checking parameters for BSIM 4\.5 model \S+")
CHECK_WARNING = re.compile(r"Warning: [A-Za-z]\w* = [-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)? is \S.*")
# A failed operating point or time step, which can depend on what the circuit ran before.
CONVERGENCE = re.compile(r"Too many iterations without convergence|[Tt]imestep too small|gmin stepping failed|"
                         r"source stepping failed")


# ---- error stream ----------------------------------------------------------
def unpaused(errors):
    """The error lines less those of a pause at a stop condition, which count only beside a condition line."""
    if not any(CONDITION.match(line) for line in errors):
        return list(errors)
    return [line for line in errors if not PAUSE.match(line)]


def unchecked(lines):
    """The first line that is not of the parameter-check form, or that is a warning with no header before
    it, else None."""
    header = False
    for line in lines:
        if CHECK_HEADER.fullmatch(line):
            header = True
        elif not (header and CHECK_WARNING.fullmatch(line)):
            return line
    return None


def load(ngspice, circuit):
    """Load the circuit and run an operating point on it, and return the distinct parameter-check lines
    that the operating point wrote, sorted. Any other error-stream line fails the load."""
    ngspice.circuit(list(circuit.lines))
    try:
        ngspice.errors.clear()
        ngspice.notes.clear()
        ngspice.command("op")
        if (line := unchecked(ngspice.errors)) is not None:
            raise BenchError(f"the circuit did not load: its first operating point wrote '{line}', "
                             "which is not a parameter-check line")
        ngspice.command("destroy all")
        return tuple(sorted(set(ngspice.errors)))
    finally:
        ngspice.forget()


def run_bench(ngspice, bench, accepted=()):
    """Run one bench on the loaded circuit, stage by stage, and read its meas vectors. The accepted lines
    are the parameter-check lines recorded when the circuit was loaded.

    A stage before the last may leave a meas unfound, because the output can still be moving when the
    pin's window is judged; the bench then goes on to its next stage. The last stage must find them all.
    """
    stages = (bench.commands, *bench.stages)
    count = 0
    try:
        # a stop condition left by the bench before would pause this one
        ngspice.command("delete all")
        for count, commands in enumerate(stages, 1):
            ngspice.errors.clear()
            ngspice.notes.clear()
            for command in commands:
                ngspice.command(command)
            final = count == len(stages)
            errors = [line for line in unpaused(ngspice.errors) if line not in accepted]
            if errors and (final or any(line != UNFOUND for line in errors)):
                raise BenchError("ngspice error: " + "; ".join(errors[:3]))
            figures = {name: values[0] for name in bench.figures if (values := ngspice.vector(name))}
            if missing := [name for name in bench.figures if name not in figures]:
                if final:
                    raise BenchError(f"the meas vector {missing[0]} is missing")
                continue
            if final or bench.until(figures):
                break
        if broken := [name for name, value in figures.items() if not math.isfinite(value)]:
            raise BenchError(f"the meas vector {broken[0]} is {figures[broken[0]]}, not a finite number")
        ngspice.command("destroy all")
        return figures
    except BenchError as error:
        error.stages = max(0, count - 1)
        raise
    finally:
        ngspice.forget()


def reload(ngspice, circuit):
    """load() after removing the circuit held. A transient paused at a stop condition leaves the circuit in
    progress, and a circuit loaded over it makes the next analysis write "losing old state"."""
    ngspice.command("remcirc")
    return load(ngspice, circuit)


def run_or_reload(ngspice, circuit, bench, accepted, reloaded):
    """run_bench, and once more on the circuit loaded afresh where it failed to converge.

    A bench of nor4b_1 at ff_n40C_1v95 failed to converge after other benches of its worker, while its
    batch deck, which loads the circuit afresh, passed (run c95a9cb). reloaded(seconds) is called after
    the fresh load, whose parameter-check lines must be those recorded at the first.
    """
    try:
        return run_bench(ngspice, bench, accepted)
    except BenchError as failure:
        if ngspice.exits or not CONVERGENCE.search(str(failure)):
            raise
    start = time.perf_counter()
    try:
        again = reload(ngspice, circuit)
    finally:
        reloaded(time.perf_counter() - start)
    if again != tuple(accepted):
        raise BenchError("the circuit loaded afresh after a convergence failure wrote other parameter-check "
                         "lines than at its first load")
    return run_bench(ngspice, bench, accepted)


# ---- process life ----------------------------------------------------------
def watch_parent():
    """End this process as soon as its parent dies, however it died, so that no worker is orphaned."""
    parent = multiprocessing.parent_process()
    if parent is None:
        return

    def watch():
        multiprocessing.connection.wait([parent.sentinel])
        os._exit(3)

    threading.Thread(target=watch, name="parent-watch", daemon=True).start()


@contextmanager
def interrupts_held():
    """Start child processes inside this block so that they never see Ctrl-C.

    A signal mask survives fork and exec, so a child started with SIGINT blocked keeps it blocked while
    Python starts and imports, before it could ignore the signal; the parent decides and ends it. The
    resource tracker is started first because its own start unblocks SIGINT. A SIGINT that reaches the
    parent meanwhile is delivered when the block ends.
    """
    resource_tracker.ensure_running()
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


def library_version():
    from lucap.engine.ngspice import NgSpice
    return NgSpice().version


# ---- worker loop -----------------------------------------------------------
def serve(ident, folder, tasks, results):
    """Load one circuit and run the benches sent for it, reporting each bench as soon as it ends. The
    parameter-check lines taken at the load go to the parent with its time, or None where it failed."""
    # Ctrl-C reaches the whole process group; the parent alone decides, and stops the workers.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    watch_parent()
    from lucap.engine.ngspice import NgSpice

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    try:
        ngspice = NgSpice()
    except Exception as error:  # reported to the parent, which fails the chunk
        results.put(("failed", ident, f"worker {ident}: {error}"))
        return
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    loaded, accepted = None, ()
    while (task := tasks.get()) is not None:
        circuit, benches = task
        refusal = ""
        if loaded is None:
            start = time.perf_counter()
            try:
                accepted = load(ngspice, circuit)
                loaded = circuit.key
            except BenchError as error:
                deck = folder / f"{circuit.name}.sp"
                deck.write_text("\n".join(circuit.lines) + "\n")
                refusal = (str(error), str(deck))
            results.put(("parsed", ident, time.perf_counter() - start, accepted if loaded else None, refusal))
        elif loaded != circuit.key:
            refusal = (f"worker {ident} holds another circuit and takes no second one", "")
        for index, bench in enumerate(benches):
            if refusal or ngspice.exits:
                error, deck = refusal or ("ngspice exited during an earlier bench of the chunk", "")
                results.put(("bench", ident, index, None, error, deck, 0.0))
                continue
            start = time.perf_counter()
            try:
                reloaded = (lambda seconds, label=bench.label:
                            results.put(("reloaded", ident, seconds, label)))
                figures, error, deck = run_or_reload(ngspice, circuit, bench, accepted, reloaded), "", ""
            except BenchError as failure:
                deck = folder / (bench.label.replace("/", "_") + ".sp")
                deck.write_text("\n".join(bench.deck(getattr(failure, "stages", None))) + "\n")
                figures, error, deck = None, str(failure), str(deck)
                if not ngspice.exits:
                    ngspice.command("destroy all")
            results.put(("bench", ident, index, figures, error, deck, time.perf_counter() - start))
        results.put(("chunk", ident, bool(ngspice.exits)))
        if ngspice.exits:
            return
