# ----------------------------------------------------------------------------
# pool.py : worker processes, each with its own ngspice
# ----------------------------------------------------------------------------
import multiprocessing
import os
import queue
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from lucap.errors import BenchError

CHUNK = 16
SHARED = 4
MAX_FAILED_STARTS = 3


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
class Timing:
    parse_seconds: float = 0.0
    run_seconds: float = 0.0
    parses: int = 0
    benches: int = 0
    cached: int = 0
    by_circuit: dict = field(default_factory=lambda: defaultdict(float))

    @property
    def parse_share(self):
        total = self.parse_seconds + self.run_seconds
        return self.parse_seconds / total if total else 0.0


# ---- worker side -----------------------------------------------------------
def run_bench(ngspice, bench):
    """Run one bench on the loaded circuit and read its meas vectors."""
    ngspice.errors.clear()
    ngspice.notes.clear()
    for command in bench.commands:
        ngspice.command(command)
    if ngspice.errors:
        raise BenchError("ngspice error: " + "; ".join(ngspice.errors[:3]))
    figures = {}
    for name in bench.figures:
        values = ngspice.vector(name)
        if not values:
            raise BenchError(f"the meas vector {name} is missing")
        figures[name] = values[0]
    ngspice.command("destroy all")
    return figures


def _worker(index, folder, tasks, results):
    from lucap.engine.ngspice import NgSpice

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    try:
        ngspice = NgSpice()
    except Exception as error:  # reported to the parent, which fails the chunk
        results.put((index, None, [], 0.0, 0.0, f"worker {index}: {error}"))
        return
    loaded = None
    while (task := tasks.get()) is not None:
        chunk, circuit, benches = task
        parse = run = 0.0
        out = []
        if loaded is None:
            start = time.perf_counter()
            try:
                ngspice.circuit(list(circuit.lines))
                loaded = circuit.key
            except BenchError as error:
                deck = folder / f"{circuit.name}.sp"
                deck.write_text("\n".join(circuit.lines) + "\n")
                out = [(None, f"{error}", str(deck))] * len(benches)
            parse = time.perf_counter() - start
        elif loaded != circuit.key:
            out = [(None, f"worker {index} holds another circuit and takes no second one", "")] * len(benches)
        for bench in benches if not out else ():
            start = time.perf_counter()
            try:
                out.append((run_bench(ngspice, bench), "", ""))
            except BenchError as error:
                deck = folder / (bench.label.replace("/", "_") + ".sp")
                deck.write_text("\n".join(bench.deck()) + "\n")
                out.append((None, str(error), str(deck)))
                if not ngspice.exits:
                    ngspice.command("destroy all")
            run += time.perf_counter() - start
            if ngspice.exits:
                break
        out += [(None, "ngspice exited during an earlier bench of the chunk", "")] * (len(benches) - len(out))
        results.put((index, chunk, out, parse, run, ""))
        if ngspice.exits:
            return


# ---- parent side -----------------------------------------------------------
class Pool:
    """Runs benches on worker processes, serves repeats from the cache and writes it."""

    def __init__(self, run_root, cache, jobs=None):
        self.run_root = Path(run_root).resolve()
        self.cache = cache
        self.jobs = max(1, int(jobs or os.environ.get("LUCAP_JOBS") or os.cpu_count() or 1))
        self.context = multiprocessing.get_context("spawn")
        self.workers = {}
        self.retired = []
        self.results = self.context.Queue()
        self.timing = Timing()
        self.version = None

    def _start(self, index):
        tasks = self.context.Queue()
        process = self.context.Process(target=_worker, daemon=True,
                                       args=(index, self.run_root / f"w{index}", tasks, self.results))
        process.start()
        self.workers[index] = {"process": process, "tasks": tasks, "loaded": None, "busy": None}

    def ngspice_version(self):
        if self.version is None:
            self.version = _probe_version()
        return self.version

    def run(self, benches):
        """Results in the order of the benches."""
        version = self.ngspice_version()
        keys = [bench.key(version) for bench in benches]
        results = [None] * len(benches)
        pending = defaultdict(list)
        for position, (bench, key) in enumerate(zip(benches, keys)):
            if (figures := self.cache.get(key)) is not None:
                results[position] = Result(bench.label, figures, cached=True)
                self.timing.cached += 1
            else:
                pending[bench.circuit.key].append(position)
        chunks = {}
        for circuit_key, positions in pending.items():
            for start in range(0, len(positions), CHUNK):
                chunks[len(chunks)] = positions[start:start + CHUNK]
        waiting = list(chunks)
        self.failed_starts = 0
        while waiting or any(worker["busy"] is not None for worker in self.workers.values()):
            self._assign(waiting, chunks, benches)
            self._collect(chunks, benches, keys, results)
            if self.failed_starts >= MAX_FAILED_STARTS:
                self._abandon(waiting, chunks, benches, keys, results)
                break
        return results

    def _assign(self, waiting, chunks, benches):
        """Give waiting chunks to idle workers: first to one that holds the chunk's circuit, then to one
        that holds none, last to one whose circuit no chunk waits for. A worker never loads a second
        circuit: each load in one ngspice instance parses slower than the last (inv_1 loaded five times
        took 5.2, 12.2, 23.8, 38.1 and 60.9 s), so a worker that changes circuit is replaced."""
        circuit_of = {chunk: benches[chunks[chunk][0]].circuit for chunk in chunks}
        for stage in ("same", "empty", "other"):
            for index in range(self.jobs):
                if not waiting:
                    return
                worker = self.workers.get(index)
                alive = worker is not None and worker["process"].is_alive()
                if worker is not None and worker["busy"] is not None:
                    continue
                loaded = worker["loaded"] if alive else None
                if (loaded is None) != (stage == "empty"):
                    continue
                chunk = self._choose(waiting, circuit_of, loaded if stage == "same" else None)
                if chunk is None:
                    continue
                circuit = circuit_of[chunk]
                if not alive or loaded not in (None, circuit.key):
                    if alive:
                        worker["tasks"].put(None)
                        self.retired.append(worker["process"])
                    self._start(index)
                    worker = self.workers[index]
                waiting.remove(chunk)
                worker["tasks"].put((chunk, circuit, [benches[p] for p in chunks[chunk]]))
                worker["busy"], worker["loaded"] = chunk, circuit.key

    def _choose(self, waiting, circuit_of, loaded):
        """With a circuit loaded, a chunk on it. Otherwise a chunk on a circuit that no worker holds, else
        one on a circuit with at least SHARED chunks waiting, since a second parse costs about as much
        as several chunks. None leaves the worker idle."""
        if loaded is not None:
            return next((chunk for chunk in waiting if circuit_of[chunk].key == loaded), None)
        held = {worker["loaded"] for worker in self.workers.values() if worker["process"].is_alive()}
        circuits = [circuit_of[chunk].key for chunk in waiting]
        for chunk, key in zip(waiting, circuits):
            if key not in held:
                return chunk
        for chunk, key in zip(waiting, circuits):
            if circuits.count(key) >= SHARED:
                return chunk
        return None

    def _collect(self, chunks, benches, keys, results):
        try:
            index, chunk, out, parse, run, failure = self.results.get(timeout=1.0)
        except queue.Empty:
            for index, worker in self.workers.items():
                if worker["busy"] is not None and not worker["process"].is_alive():
                    self._finish(chunks[worker["busy"]], benches, keys, results,
                                 [(None, f"worker {index} died with exit code {worker['process'].exitcode}", "")]
                                 * len(chunks[worker["busy"]]))
                    worker["busy"], worker["loaded"] = None, None
                    self.failed_starts += 1
            return
        worker = self.workers[index]
        if failure:
            out = [(None, failure, "")] * len(chunks[worker["busy"]])
            chunk = worker["busy"]
            self.failed_starts += 1
        else:
            self.failed_starts = 0
        self.timing.parse_seconds += parse
        self.timing.run_seconds += run
        self.timing.parses += parse > 0
        self._finish(chunks[chunk], benches, keys, results, out)
        worker["busy"] = None
        if failure or not worker["process"].is_alive():
            worker["loaded"] = None

    def _abandon(self, waiting, chunks, benches, keys, results):
        """Fail every chunk left once workers keep dying, so that a run ends instead of restarting them."""
        message = f"{MAX_FAILED_STARTS} workers in a row died or failed to start; the run was abandoned"
        left = list(waiting) + [worker["busy"] for worker in self.workers.values() if worker["busy"] is not None]
        for chunk in left:
            self._finish(chunks[chunk], benches, keys, results, [(None, message, "")] * len(chunks[chunk]))
        waiting.clear()
        for worker in self.workers.values():
            worker["busy"] = None
            if worker["process"].is_alive():
                worker["process"].terminate()
        self.workers.clear()

    def _finish(self, positions, benches, keys, results, out):
        rows = []
        for position, (figures, error, deck) in zip(positions, out):
            bench = benches[position]
            results[position] = Result(bench.label, figures, error, deck)
            self.timing.benches += 1
            if figures is not None:
                rows.append((keys[position], bench.label, figures))
        self.cache.put_many(rows)

    def close(self):
        for worker in self.workers.values():
            if worker["process"].is_alive():
                worker["tasks"].put(None)
        for process in [worker["process"] for worker in self.workers.values()] + self.retired:
            process.join(timeout=10)
            if process.is_alive():
                process.terminate()
        self.workers.clear()
        self.retired.clear()
        self.cache.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _probe_version():
    """The ngspice version, asked of the library in a short-lived process."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as pool:
        return pool.apply(_version_of_library)


def _version_of_library():
    from lucap.engine.ngspice import NgSpice
    return NgSpice().version
