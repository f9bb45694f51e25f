# ----------------------------------------------------------------------------
# pool.py : worker processes, each with its own ngspice
# ----------------------------------------------------------------------------
import hashlib
import itertools
import multiprocessing
import os
import queue
import time
from collections import deque
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from lucap.engine import schedule
from lucap.engine.timing import Timing, bench_seconds, spend
from lucap.engine.worker import interrupts_held, library_version, serve
from lucap.errors import InputError

CHUNK = 16
SHARED = 4
MAX_FAILED_STARTS = 3
STOP_WAIT = 10.0        # seconds a worker gets to finish its chunk when the pool closes normally
KILL_WAIT = 2.0         # seconds a terminated worker gets before it is killed
WORKER_LIMITS = (1, 256)


@dataclass
class Result:
    """What one bench gave: its figures, or the reason it failed and the deck that shows it."""

    label: str
    figures: dict = None
    error: str = ""
    deck: str = ""
    cached: bool = False
    checks: tuple = ()          # parameter-check lines recorded for the bench's circuit

    @property
    def ok(self):
        return self.figures is not None

    @property
    def failure(self):
        """Why a failed bench failed, with the deck that shows it."""
        return f"{self.label}: {self.error} (deck {self.deck or 'not written'})"


# ---- workers ---------------------------------------------------------------
def usable_cores():
    """The cores this process may run on: its CPU affinity where the system keeps one (taskset and
    container limits narrow it), else every core, and at least one."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def worker_count(option, environment=None):
    """--jobs, else LUCAP_JOBS, else one per core, as an int within WORKER_LIMITS."""
    environment = os.environ if environment is None else environment
    least, greatest = WORKER_LIMITS
    if option is not None:
        source, text = "--jobs", option
    elif (text := environment.get("LUCAP_JOBS", "")).strip():
        source = "LUCAP_JOBS"
    else:
        return min(usable_cores(), greatest)
    try:
        count = int(text)
    except ValueError:
        raise InputError(f"{source} '{text}' is not a whole number (allowed: {least} to {greatest})") from None
    if not least <= count <= greatest:
        raise InputError(f"{source} {count} is out of range (allowed: {least} to {greatest})")
    return count


def gather(pool, benches, then, urgent=False):
    """Submit the benches; then(results in their order) is called once the last of them has arrived."""
    results, left = [None] * len(benches), [len(benches)]

    def arrived(position, result):
        results[position] = result
        left[0] -= 1
        if not left[0]:
            then(results)

    for position, bench in enumerate(benches):
        pool.submit(bench, partial(arrived, position), urgent)
    if not benches:
        then(results)


# ---- pool ------------------------------------------------------------------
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
    refusal: str = ""           # why its benches fail, where its check lines differ from the first


def check_key(version, bench):
    """The cache key of the parameter-check lines of a bench's circuit, under this ngspice and model files."""
    return hashlib.sha256("\n".join([version, bench.stamp, *bench.circuit.lines]).encode()).hexdigest()


def difference(first, other):
    """How a set of parameter-check lines differs from the first recorded, naming one line."""
    if added := sorted(set(other) - set(first)):
        return f"it wrote '{added[0]}', which they lack"
    return f"it did not write '{sorted(set(first) - set(other))[0]}'"


class Pool:
    """Runs benches on worker processes, serves repeats from the cache and writes it.

    Benches are submitted with a callback and run by drain(). A callback may submit more benches, so one
    pool serves a whole run and no stage of it waits for another cell's last chunk.

    Each circuit's parameter-check lines are the first set recorded for it, from the cache or from the
    first worker that loaded it, and every result carries them. A result served from the cache is held
    until its circuit's lines are known, which may take a worker loading the circuit with no bench.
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
        self.checks = {}        # circuit key: parameter-check lines first recorded
        self.origins = {}       # circuit key: where they were recorded
        self.check_keys = {}    # circuit key: cache key of its lines
        self.held = {}          # circuit key: [(done, Result)] served from the cache, lines not yet known
        self.unstored_checks = []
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
        key, circuit = bench.key(self.ngspice_version()), bench.circuit.key
        if circuit not in self.check_keys:
            self._look_up(bench)
        self.circuits[circuit] = bench.circuit
        if (figures := self.cache.get(key, bench.figures)) is not None:
            self.timing.served(bench.circuit.name)
            result = Result(bench.label, figures, cached=True)
            if circuit in self.checks:
                result.checks = self.checks[circuit]
                self.ready.append((done, result))
            else:
                self.held.setdefault(circuit, []).append((done, result))
            return
        self.waiting.setdefault(circuit, deque()).append(Task(bench, key, done, urgent))

    def _look_up(self, bench):
        circuit = bench.circuit.key
        self.check_keys[circuit] = check_key(self.ngspice_version(), bench)
        if (lines := self.cache.get_checks(self.check_keys[circuit])) is not None:
            self.checks[circuit], self.origins[circuit] = lines, "stored in the cache by an earlier run"

    def run(self, benches):
        """Results in the order of the benches."""
        results = []
        gather(self, benches, results.extend)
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
            if not busy and not any(self.waiting.values()) and not self.held:
                self.store()
                return
            self._assign()
            self._collect()
            if self.failed_starts >= MAX_FAILED_STARTS:
                self._abandon()

    # ---- scheduling --------------------------------------------------------
    def _holders(self, key):
        return sum(1 for worker in self.workers.values() if worker.loaded == key)

    def _work(self, key):
        """(seconds of the benches waiting on a circuit, whether one of them is urgent)."""
        name, kinds, urgent = self.circuits[key].name, {}, False
        for task in self.waiting[key]:
            kinds[task.bench.kind] = kinds.get(task.bench.kind, 0) + 1
            urgent = urgent or task.urgent
        return sum(count * bench_seconds(self.spent, name, kind) for kind, count in kinds.items()), urgent

    def _wanted(self):
        """The circuit that most needs one more worker, or None."""
        demands = []
        for key, tasks in self.waiting.items():
            if tasks:
                work, urgent = self._work(key)
                demands.append(schedule.Demand(key, work, self._holders(key), urgent))
        # a circuit whose lines cached results wait for is loaded first, with no bench
        for key in self.held:
            if not self.waiting.get(key) and not self._holders(key):
                demands.append(schedule.Demand(key, 0.0, 0, True))
        return schedule.wanted(demands, self.timing.parse_estimate())

    def _assign(self):
        """Give chunks to idle workers on the circuits they hold, then start or replace workers for the
        circuits that need one. A worker never loads a second circuit, because each load in one ngspice
        instance parses slower than the last (inv_1 loaded five times took 5.2, 12.2, 23.8, 38.1 and 60.9 s)."""
        for worker in list(self.workers.values()):
            if worker.busy is None and (self.waiting.get(worker.loaded) or worker.loaded in self.held):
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
        process = self.context.Process(target=serve, daemon=True, name=f"lucap-w{slot}",
                                       args=(ident, self.run_root / f"w{slot}", tasks, self.results))
        with interrupts_held():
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
        tasks = self.waiting.setdefault(key, deque())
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
        name = self.circuits[worker.loaded].name
        if kind == "parsed":
            _, _, seconds, lines, refusal = message
            self.timing.parsed(name, seconds)
            self._recorded(worker, lines, refusal)
        elif kind == "reloaded":
            _, _, seconds, label = message
            self.timing.parsed(name, seconds)
            self.timing.reloaded.append((name, label))
        elif kind == "bench":
            _, _, index, figures, error, deck, seconds = message
            if worker.refusal:
                figures, error, deck = None, worker.refusal, ""
            task = worker.busy[index]
            self.timing.ran(name, seconds)
            spend(self.spent, task.bench.circuit.name, task.bench.kind, seconds)
            worker.reported = index + 1
            self._finish(task, figures, error, deck)
            self.failed_starts = 0
        elif kind == "chunk":
            worker.busy = None
            self.store()
            if message[2]:
                del self.workers[ident]
                self.retired.append(worker)
            elif worker.refusal:
                self._retire(worker)
        elif kind == "failed":
            self._fail_rest(worker, message[2])
            del self.workers[ident]
            self.failed_starts += 1

    def _recorded(self, worker, lines, refusal):
        """Keep the first parameter-check lines of the worker's circuit, and set a worker whose lines differ
        to fail its benches. Results held for the lines go out with them, or fail where the load failed."""
        key = worker.loaded
        if lines is None:
            self._release(key, None, refusal)
            return
        lines = tuple(lines)
        if key not in self.checks:
            self.checks[key], self.origins[key] = lines, f"worker {worker.slot}"
            self.unstored_checks.append((self.check_keys[key], self.circuits[key].name, lines))
            self._release(key, lines)
        elif lines != self.checks[key]:
            worker.refusal = (f"the parameter-check lines of {self.circuits[key].name} on worker {worker.slot} "
                              f"differ from those first recorded ({self.origins[key]}): "
                              f"{difference(self.checks[key], lines)}")

    def _release(self, key, lines, refusal=None):
        """Send out the results held for a circuit's lines: with the lines, or failed with the load's refusal."""
        for done, result in self.held.pop(key, []):
            if refusal:
                error, deck = refusal
                result = Result(result.label, None, error, deck)
            else:
                result.checks = lines
            self.ready.append((done, result))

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
        checks = self.checks.get(task.bench.circuit.key, ()) if figures is not None else ()
        self.ready.append((task.done, Result(task.bench.label, figures, error, deck, checks=checks)))
        if figures is not None:
            self.unstored.append((task.key, task.bench.label, figures))

    def store(self):
        """Commit the finished benches to the cache in one transaction, and the circuits' check lines in another."""
        if self.unstored_checks:
            self.cache.put_checks(self.unstored_checks)
            self.unstored_checks = []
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
        for key in list(self.held):
            self._release(key, None, (message, ""))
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
    with interrupts_held():
        pool = context.Pool(1)
    with pool:
        return pool.apply(library_version)
