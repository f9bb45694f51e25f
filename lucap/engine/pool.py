# ----------------------------------------------------------------------------
# pool.py : worker processes, each with its own ngspice
# ----------------------------------------------------------------------------
import itertools
import multiprocessing
import multiprocessing.connection
import os
import queue
import re
import signal
import threading
import time
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from lucap.errors import BenchError

CHUNK = 16
SHARED = 4
MAX_FAILED_STARTS = 3
STOP_WAIT = 10.0        # seconds a worker gets to finish its chunk when the pool closes normally
KILL_WAIT = 2.0         # seconds a terminated worker gets before it is killed
BENCH_SECONDS = 0.1     # a bench and a model parse, until the run has measured its own
PARSE_SECONDS = 7.0

# A transient paused by a stop condition writes these lines to ngspice's error stream.
CONDITION = re.compile(r"^\d+ *: condition met: stop\b")
PAUSE = re.compile(r"^(\d+ *: condition met: stop\b|doAnalyses: pause requested$|(tran )?simulation interrupted$)")
# A meas whose point lies past the data so far writes this line and leaves no vector.
UNFOUND = "out of interval"


@dataclass
class Result:
    """What one bench gave: its figures, or the reason it failed and the deck that shows it."""

    label: str
    figures: dict = None
    error: str = ""
    deck: str = ""
    cached: bool = False

    @property
    def ok(self):
        return self.figures is not None


@dataclass
class Usage:
    """Worker time spent on one circuit, or on many."""

    parses: int = 0
    parse_seconds: float = 0.0
    run_seconds: float = 0.0
    benches: int = 0
    cached: int = 0

    @property
    def seconds(self):
        return self.parse_seconds + self.run_seconds

    @property
    def parse_share(self):
        return self.parse_seconds / self.seconds if self.seconds else 0.0

    def add(self, other):
        self.parses += other.parses
        self.parse_seconds += other.parse_seconds
        self.run_seconds += other.run_seconds
        self.benches += other.benches
        self.cached += other.cached
        return self


@dataclass
class Timing(Usage):
    by_circuit: dict = field(default_factory=dict)

    def circuit(self, name):
        return self.by_circuit.setdefault(name, Usage())

    def of(self, names):
        """The usage summed over the named circuits; a circuit that never ran adds nothing."""
        total = Usage()
        for name in names:
            total.add(self.by_circuit.get(name, Usage()))
        return total


def usable_cores():
    """The cores this process may run on: its CPU affinity where the system keeps one (taskset and
    container limits narrow it), else every core, and at least one."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


# ---- worker side -----------------------------------------------------------
def unpaused(errors):
    """The error lines less those of a pause at a stop condition, which count only beside a condition line."""
    if not any(CONDITION.match(line) for line in errors):
        return list(errors)
    return [line for line in errors if not PAUSE.match(line)]


def run_bench(ngspice, bench):
    """Run one bench on the loaded circuit, stage by stage, and read its meas vectors.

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
            errors = unpaused(ngspice.errors)
            if errors and (final or any(line != UNFOUND for line in errors)):
                raise BenchError("ngspice error: " + "; ".join(errors[:3]))
            figures = {name: values[0] for name in bench.figures if (values := ngspice.vector(name))}
            if missing := [name for name in bench.figures if name not in figures]:
                if final:
                    raise BenchError(f"the meas vector {missing[0]} is missing")
                continue
            if final or bench.until(figures):
                break
        ngspice.command("destroy all")
        return figures
    except BenchError as error:
        error.stages = max(0, count - 1)
        raise
    finally:
        ngspice.forget()


def watch_parent():
    """End this process as soon as its parent dies, however it died, so that no worker is orphaned."""
    parent = multiprocessing.parent_process()
    if parent is None:
        return

    def watch():
        multiprocessing.connection.wait([parent.sentinel])
        os._exit(3)

    threading.Thread(target=watch, name="parent-watch", daemon=True).start()


def _worker(ident, folder, tasks, results):
    """Load one circuit and run the benches sent for it, reporting each bench as soon as it ends."""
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
    loaded = None
    while (task := tasks.get()) is not None:
        circuit, benches = task
        refusal = ""
        if loaded is None:
            start = time.perf_counter()
            try:
                ngspice.circuit(list(circuit.lines))
                loaded = circuit.key
            except BenchError as error:
                deck = folder / f"{circuit.name}.sp"
                deck.write_text("\n".join(circuit.lines) + "\n")
                refusal = (str(error), str(deck))
            results.put(("parsed", ident, time.perf_counter() - start))
        elif loaded != circuit.key:
            refusal = (f"worker {ident} holds another circuit and takes no second one", "")
        for index, bench in enumerate(benches):
            if refusal or ngspice.exits:
                error, deck = refusal or ("ngspice exited during an earlier bench of the chunk", "")
                results.put(("bench", ident, index, None, error, deck, 0.0))
                continue
            start = time.perf_counter()
            try:
                figures, error, deck = run_bench(ngspice, bench), "", ""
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


# ---- parent side -----------------------------------------------------------
@dataclass
class Task:
    bench: object
    key: str
    done: object
    urgent: bool = False


@dataclass
class Worker:
    ident: int
    slot: int
    process: object
    tasks: object
    loaded: str = None          # key of the circuit it holds
    busy: list = None           # tasks of the chunk it runs
    reported: int = 0           # benches of that chunk reported so far


class Pool:
    """Runs benches on worker processes, serves repeats from the cache and writes it.

    Benches are submitted with a callback and run by drain(). A callback may submit more benches, so one
    pool serves a whole run and no stage of it waits for another cell's last chunk.
    """

    def __init__(self, run_root, cache, jobs=None):
        jobs = usable_cores() if jobs is None else jobs
        if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
            raise ValueError(f"a pool needs a whole number of workers, 1 or more, not {jobs!r}")
        self.run_root = Path(run_root).resolve()
        self.cache = cache
        self.jobs = jobs
        self.context = multiprocessing.get_context("spawn")
        self.results = self.context.Queue()
        self.timing = Timing()
        self.version = None
        self.workers = {}       # ident: Worker
        self.retired = []
        self.waiting = {}       # circuit key: deque of Task
        self.circuits = {}      # circuit key: Circuit
        self.ready = deque()    # (done, Result) not yet called back
        self.unstored = []      # cache rows not yet committed
        self.spent = {}         # (circuit name or None, bench kind): [seconds, benches]
        self.idents = itertools.count()
        self.failed_starts = 0
        self.stored = 0

    def ngspice_version(self):
        if self.version is None:
            self.version = probe_version()
        return self.version

    # ---- submitting --------------------------------------------------------
    def submit(self, bench, done, urgent=False):
        """Queue a bench; done(result) is called from drain(). Urgent benches gate others, so a circuit
        with one waiting is served before any circuit without."""
        key = bench.key(self.ngspice_version())
        if (figures := self.cache.get(key)) is not None:
            self.timing.cached += 1
            self.timing.circuit(bench.circuit.name).cached += 1
            self.ready.append((done, Result(bench.label, figures, cached=True)))
            return
        self.circuits[bench.circuit.key] = bench.circuit
        self.waiting.setdefault(bench.circuit.key, deque()).append(Task(bench, key, done, urgent))

    def run(self, benches):
        """Results in the order of the benches."""
        results = [None] * len(benches)
        for position, bench in enumerate(benches):
            self.submit(bench, lambda result, position=position: results.__setitem__(position, result))
        self.drain()
        return results

    def drain(self):
        """Run until nothing waits, calling back each result as it arrives and before any worker is given
        new work, so that benches a callback submits find the workers that hold their circuit."""
        self.failed_starts = 0
        while True:
            while self.ready:
                done, result = self.ready.popleft()
                done(result)
            busy = any(worker.busy is not None for worker in self.workers.values())
            if not busy and not any(self.waiting.values()):
                self.store()
                return
            self._assign()
            self._collect()
            if self.failed_starts >= MAX_FAILED_STARTS:
                self._abandon()

    # ---- scheduling --------------------------------------------------------
    def _holders(self, key):
        return sum(1 for worker in self.workers.values() if worker.loaded == key)

    def _bench_seconds(self, name, kind):
        """Seconds a bench of this kind takes on the circuit: measured there, else on any circuit, else on
        any bench, else BENCH_SECONDS. A logic point and an edge differ by a factor of ten or more."""
        for place in ((name, kind), (None, kind), (None, None)):
            seconds, count = self.spent.get(place, (0.0, 0))
            if count:
                return seconds / count
        return BENCH_SECONDS

    def _work(self, key):
        """(seconds of the benches waiting on a circuit, whether one of them is urgent)."""
        name, kinds, urgent = self.circuits[key].name, {}, False
        for task in self.waiting[key]:
            kinds[task.bench.kind] = kinds.get(task.bench.kind, 0) + 1
            urgent = urgent or task.urgent
        return sum(count * self._bench_seconds(name, kind) for kind, count in kinds.items()), urgent

    def _spend(self, task, seconds):
        for place in ((task.bench.circuit.name, task.bench.kind), (None, task.bench.kind), (None, None)):
            spent = self.spent.setdefault(place, [0.0, 0])
            spent[0] += seconds
            spent[1] += 1

    def _wanted(self):
        """The circuit that most needs one more worker, or None.

        A circuit that no worker holds needs one. A circuit that h workers hold gains from another only
        when its waiting work W exceeds P h (h + 1), P being a parse: W / h > P + W / (h + 1). Of these,
        the one that would take longest as it stands goes first (P + W unheld, W / h held), so that the
        largest circuit of a run is not left to one worker while small ones are started, but a circuit
        with an urgent bench waiting goes before every other.
        """
        parse = self.timing.parse_seconds / self.timing.parses if self.timing.parses else PARSE_SECONDS
        best, best_rank = None, None
        for key, tasks in self.waiting.items():
            if not tasks:
                continue
            holders = self._holders(key)
            work, urgent = self._work(key)
            if holders and work <= parse * holders * (holders + 1):
                continue
            rank = (urgent, work / holders if holders else parse + work)
            if best_rank is None or rank > best_rank:
                best, best_rank = key, rank
        return best

    def _assign(self):
        """Give chunks to idle workers on the circuits they hold, then start or replace workers for the
        circuits that need one. A worker never loads a second circuit, because each load in one ngspice
        instance parses slower than the last (inv_1 loaded five times took 5.2, 12.2, 23.8, 38.1 and 60.9 s)."""
        for worker in list(self.workers.values()):
            if worker.busy is None and self.waiting.get(worker.loaded):
                self._give(worker, worker.loaded)
        while (key := self._wanted()) is not None:
            slot = self._free_slot()
            if slot is None:
                idle = [worker for worker in self.workers.values() if worker.busy is None]
                if not idle:
                    return
                # a circuit that another worker also holds is given up first
                spare = max(idle, key=lambda worker: self._holders(worker.loaded))
                self._retire(spare)
                slot = spare.slot
            self._give(self._start(slot), key)

    def _free_slot(self):
        if len(self.workers) >= self.jobs:
            return None
        used = {worker.slot for worker in self.workers.values()}
        return next(slot for slot in itertools.count() if slot not in used)

    def _start(self, slot):
        ident = next(self.idents)
        tasks = self.context.Queue()
        process = self.context.Process(target=_worker, daemon=True, name=f"lucap-w{slot}",
                                       args=(ident, self.run_root / f"w{slot}", tasks, self.results))
        process.start()
        worker = Worker(ident, slot, process, tasks)
        self.workers[ident] = worker
        return worker

    def _retire(self, worker):
        worker.tasks.put(None)
        self.retired.append(worker)
        del self.workers[worker.ident]

    def _give(self, worker, key):
        """A chunk of the circuit's waiting benches, shared out evenly among the workers that hold it."""
        tasks = self.waiting[key]
        holders = self._holders(key) + (worker.loaded != key)
        size = min(CHUNK, max(1, -(-len(tasks) // holders)))
        chunk = [tasks.popleft() for _ in range(min(size, len(tasks)))]
        worker.tasks.put((self.circuits[key], [task.bench for task in chunk]))
        worker.busy, worker.loaded, worker.reported = chunk, key, 0

    # ---- results -----------------------------------------------------------
    def _collect(self):
        try:
            message = self.results.get(timeout=1.0)
        except queue.Empty:
            self._bury()
            return
        kind, ident = message[0], message[1]
        worker = self.workers.get(ident)
        if worker is None or worker.busy is None:
            return
        usage = self.timing.circuit(self.circuits[worker.loaded].name)
        if kind == "parsed":
            for total in (usage, self.timing):
                total.parses += 1
                total.parse_seconds += message[2]
        elif kind == "bench":
            _, _, index, figures, error, deck, seconds = message
            for total in (usage, self.timing):
                total.benches += 1
                total.run_seconds += seconds
            worker.reported = index + 1
            self._spend(worker.busy[index], seconds)
            self._finish(worker.busy[index], figures, error, deck)
            self.failed_starts = 0
        elif kind == "chunk":
            worker.busy = None
            self.store()
            if message[2]:
                del self.workers[ident]
                self.retired.append(worker)
        elif kind == "failed":
            self._fail_rest(worker, message[2])
            del self.workers[ident]
            self.failed_starts += 1

    def _bury(self):
        """Fail what a dead worker left unreported."""
        for worker in list(self.workers.values()):
            if worker.process.is_alive():
                continue
            del self.workers[worker.ident]
            if worker.busy is not None:
                self._fail_rest(worker, f"worker {worker.slot} died with exit code {worker.process.exitcode}")
                self.failed_starts += 1

    def _fail_rest(self, worker, message):
        for task in (worker.busy or [])[worker.reported:]:
            self._finish(task, None, message, "")
        worker.busy = None

    def _finish(self, task, figures, error, deck):
        self.ready.append((task.done, Result(task.bench.label, figures, error, deck)))
        if figures is not None:
            self.unstored.append((task.key, task.bench.label, figures))

    def store(self):
        """Commit the finished benches to the cache in one transaction."""
        if self.unstored:
            self.cache.put_many(self.unstored)
            self.stored += len(self.unstored)
            self.unstored = []

    def _abandon(self):
        """Fail every bench left once workers keep dying, so that a run ends instead of restarting them."""
        message = f"{MAX_FAILED_STARTS} workers in a row died or failed to start; the run was abandoned"
        for tasks in self.waiting.values():
            for task in tasks:
                self._finish(task, None, message, "")
            tasks.clear()
        for worker in self.workers.values():
            self._fail_rest(worker, message)
        self._stop(list(self.workers.values()), abort=True)
        self.workers.clear()
        self.failed_starts = 0

    # ---- closing -----------------------------------------------------------
    def _stop(self, workers, abort):
        """Ask the workers to end, or end them at once when aborting; none is left running."""
        for worker in workers:
            if abort:
                worker.tasks.cancel_join_thread()
                if worker.process.is_alive():
                    worker.process.terminate()
            elif worker.process.is_alive():
                worker.tasks.put(None)
        deadline = time.monotonic() + (KILL_WAIT if abort else STOP_WAIT)
        for worker in workers:
            worker.process.join(max(0.0, deadline - time.monotonic()))
            if worker.process.is_alive():
                worker.tasks.cancel_join_thread()
                worker.process.kill()
                worker.process.join(KILL_WAIT)

    def close(self, abort=False):
        """Stop every worker. A normal close lets each finish its chunk; an abort ends them at once, after
        the benches they finished are stored."""
        try:
            self.store()
        finally:
            try:
                self._stop(list(self.workers.values()) + self.retired, abort)
            finally:
                self.workers.clear()
                self.retired.clear()
                self.cache.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(abort=kind is not None)


def probe_version():
    """The ngspice version, asked of the library in a short-lived process."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as pool:
        return pool.apply(_version_of_library)


def _version_of_library():
    from lucap.engine.ngspice import NgSpice
    return NgSpice().version
