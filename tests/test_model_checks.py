# ----------------------------------------------------------------------------
# test_model_checks.py : parameter-check lines recorded per circuit
# ----------------------------------------------------------------------------
import sqlite3

import pytest

from lucap import logic
from lucap.circuit import Setup
from lucap.engine.cache import Cache, NoCache
from lucap.engine.deck import Bench, Circuit
from lucap.engine.ngspice import NgSpice
from lucap.engine.pool import Pool, Worker, check_key
from lucap.engine.worker import CHECK_HEADER, CHECK_WARNING, load, run_bench
from lucap.errors import BenchError
from lucap.kit import Kit

# lines that ngspice wrote for inv_1 at ff_n40C_1v95 and fa_1 at ss_125C_1v60
HEADER = "Checking parameters for BSIM 4.5 model xdut.x0:nshort_model.40"
ETA0 = "Warning: Eta0 = -0.0328129 is negative."
OTHER_HEADER = "Checking parameters for BSIM 4.5 model xdut.x27:nshort_model.48"
OTHER_ETA0 = "Warning: Eta0 = -0.0286127 is negative."
NEW = "Warning: Pdiblb = -0.0512 is negative."
VERSION = "ngspice-test"
TRAN = "tran 1e-12 1e-10"


class Scripted:
    """Stands in for NgSpice: each command prints the given error-stream lines through the callback."""

    def __init__(self, printed):
        self.printed = printed
        self.lines, self.errors, self.notes, self.exits = [], [], [], []
        self.vectors = {"level": [0.9]}

    def circuit(self, lines):
        self.errors.clear()

    def command(self, text):
        for line in self.printed.get(text, []):
            NgSpice._print(self, f"stderr {line}".encode(), 0, None)

    def vector(self, name):
        return self.vectors.get(name)

    def forget(self):
        self.lines.clear()


def case(name):
    return Circuit(name, (f"* {name}", "R1 a 0 1e3", ".end"))


def tran(circuit, label="tran"):
    return Bench(circuit, (TRAN, "let level = v(a)"), ("level",), f"{circuit.name}/{label}")


def level(circuit, label):
    return Bench(circuit, ("op", "let level = v(a)"), ("level",), label)


# ---- first analysis --------------------------------------------------------
def test_the_first_analysis_gives_its_check_lines_once_each_and_sorted():
    ngspice = Scripted({"op": [OTHER_HEADER, OTHER_ETA0, HEADER, ETA0, "Note: Starting dynamic gmin stepping",
                               OTHER_HEADER, OTHER_ETA0]})
    assert load(ngspice, case("a")) == (HEADER, OTHER_HEADER, OTHER_ETA0, ETA0)


def test_a_first_analysis_without_lines_gives_none():
    assert load(Scripted({}), case("a")) == ()


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node v1#branch",
    "Fatal: Toxe = 0 is not positive.",
    "Warning: Ngcon must be equal to one or two; reset to 1.0.",
    "Checking parameters for BSIM 4.7 model xdut.x0:nshort_model.40",
    "Checking parameters for BSIM 4.5 model",
    "Checking parameters for BSIM 4.5 model xdut x0",
    "Warning: Eta0 = nan is negative.",
    "Warning: Eta0 = -0.0328129 is",
    "Warning: Eta0 -0.0328129 is negative.",
    "Error: no such vector v(b)",
], ids=["singular matrix", "fatal", "reset", "other version", "no model", "two words", "nan", "no reason",
        "no equals sign", "error"])
def test_a_line_of_another_form_in_the_first_analysis_fails_the_load(line):
    ngspice = Scripted({"op": [HEADER, ETA0, line]})
    with pytest.raises(BenchError, match="did not load") as caught:
        load(ngspice, case("a"))
    assert f"'{line}'" in str(caught.value)


def test_a_warning_before_any_header_fails_the_load():
    with pytest.raises(BenchError, match="did not load") as caught:
        load(Scripted({"op": [ETA0, HEADER]}), case("a"))
    assert f"'{ETA0}'" in str(caught.value)


# ---- benches ---------------------------------------------------------------
def test_a_recorded_line_is_accepted_on_its_own_circuit():
    ngspice = Scripted({"op": [HEADER, ETA0], TRAN: [HEADER, ETA0]})
    accepted = load(ngspice, case("a"))
    assert run_bench(ngspice, tran(case("a")), accepted) == {"level": 0.9}


@pytest.mark.parametrize("line", [NEW, OTHER_HEADER, "Warning: singular matrix:  check node v1#branch"])
def test_a_new_line_fails_the_bench(line):
    ngspice = Scripted({"op": [HEADER, ETA0], TRAN: [HEADER, ETA0, line]})
    accepted = load(ngspice, case("a"))
    with pytest.raises(BenchError, match="ngspice error") as caught:
        run_bench(ngspice, tran(case("a")), accepted)
    assert str(caught.value) == f"ngspice error: {line}"


def test_a_recorded_line_of_another_circuit_fails():
    first = Scripted({"op": [HEADER, ETA0], TRAN: [HEADER, ETA0]})
    second = Scripted({TRAN: [HEADER, ETA0]})
    assert load(first, case("a")) == (HEADER, ETA0)
    accepted = load(second, case("b"))
    assert accepted == ()
    with pytest.raises(BenchError, match=f"ngspice error: {HEADER}"):
        run_bench(second, tran(case("b")), accepted)


# ---- pool ------------------------------------------------------------------
class Stub:
    """A worker process that stays alive until the pool closes."""

    exitcode = None

    def is_alive(self):
        return True

    def join(self, timeout=None):
        pass

    def terminate(self):
        pass

    def kill(self):
        pass


class Tasks(list):
    def put(self, item):
        self.append(item)

    def cancel_join_thread(self):
        pass


class Stubbed(Pool):
    """A pool whose workers are records; the test sends their messages."""

    def __init__(self, tmp_path, cache=None):
        super().__init__(tmp_path / "run", NoCache() if cache is None else cache, jobs=2)
        self.version = VERSION
        self.answers = {}

    def _start(self, slot):
        worker = Worker(next(self.idents), slot, Stub(), Tasks())
        self.workers[worker.ident] = worker
        return worker

    def send(self, *message):
        self.results.put(message)
        self._collect()
        self.flush()

    def flush(self):
        while self.ready:
            done, result = self.ready.popleft()
            done(result)

    def ask(self, bench):
        self.submit(bench, lambda result: self.answers.setdefault(result.label, result))

    def chunk(self, worker, lines, benches=1):
        """The messages of a chunk whose load gave the lines and whose benches all gave figures."""
        self.send("parsed", worker.ident, 1.0, lines, "" if lines is not None else ("the circuit did not load: x",
                                                                                   "deck.sp"))
        for index in range(benches):
            self.send("bench", worker.ident, index, {"level": 0.9}, "", "", 0.01)
        self.send("chunk", worker.ident, False)


def two_workers(pool, circuit):
    """Two workers on the circuit, each given one bench."""
    one, two = pool._start(0), pool._start(1)
    pool.ask(level(circuit, "first"))
    pool._give(one, circuit.key)
    pool.ask(level(circuit, "second"))
    pool._give(two, circuit.key)
    assert [len(worker.busy) for worker in (one, two)] == [1, 1]
    return one, two


@pytest.mark.parametrize("first, second, named", [
    ((HEADER,), (HEADER, ETA0), f"it wrote '{ETA0}', which they lack"),
    ((HEADER, ETA0), (HEADER,), f"it did not write '{ETA0}'"),
    ((HEADER, ETA0), (HEADER, OTHER_ETA0), f"it wrote '{OTHER_ETA0}', which they lack"),
    ((HEADER, OTHER_ETA0), (HEADER, ETA0), f"it wrote '{ETA0}', which they lack"),
], ids=["more", "fewer", "other", "other swapped"])
def test_lines_that_differ_between_two_workers_fail_the_later_one(tmp_path, first, second, named):
    pool = Stubbed(tmp_path)
    circuit = case("a")
    one, two = two_workers(pool, circuit)
    pool.chunk(one, first)
    pool.chunk(two, second)
    assert list(pool.workers.values()) == [one] and pool.retired == [two]
    pool.close()
    answers = pool.answers
    assert answers["first"].ok and answers["first"].checks == first
    assert not answers["second"].ok
    assert answers["second"].error == (f"the parameter-check lines of a on worker 1 differ from those first recorded "
                                       f"(worker 0): {named}")


def test_equal_lines_on_two_workers_pass_on_both(tmp_path):
    pool = Stubbed(tmp_path)
    one, two = two_workers(pool, case("a"))
    pool.chunk(one, (HEADER, ETA0))
    pool.chunk(two, (HEADER, ETA0))
    assert not pool.retired
    pool.close()
    assert [(result.ok, result.checks) for result in pool.answers.values()] == [(True, (HEADER, ETA0))] * 2


def test_each_result_carries_the_lines_of_its_own_circuit(tmp_path):
    pool = Stubbed(tmp_path)
    first, second = case("a"), case("b")
    pool.ask(level(first, "on a"))
    pool.ask(level(second, "on b"))
    one, two = pool._start(0), pool._start(1)
    pool._give(one, first.key)
    pool._give(two, second.key)
    pool.chunk(one, (HEADER, ETA0))
    pool.chunk(two, ())
    pool.close()
    assert pool.answers["on a"].checks == (HEADER, ETA0)
    assert pool.answers["on b"].checks == ()


# ---- cache -----------------------------------------------------------------
def cached(tmp_path, bench, lines=None, figures=True):
    cache = Cache(tmp_path / "cache.sqlite")
    if figures:
        cache.put_many([(bench.key(VERSION), bench.label, {"level": 0.9})])
    if lines is not None:
        cache.put_checks([(check_key(VERSION, bench), bench.circuit.name, lines)])
    return cache


def test_the_cache_serves_the_lines_with_a_cached_bench_and_no_worker_starts(tmp_path):
    bench = level(case("a"), "cached")
    pool = Stubbed(tmp_path, cached(tmp_path, bench, (HEADER, ETA0)))
    pool.ask(bench)
    pool.flush()
    pool._assign()
    assert not pool.workers
    pool.close()
    assert pool.answers["cached"].cached and pool.answers["cached"].checks == (HEADER, ETA0)


def test_a_cached_bench_whose_lines_are_not_stored_waits_for_a_load_with_no_bench(tmp_path):
    bench = level(case("a"), "cached")
    cache = cached(tmp_path, bench)
    pool = Stubbed(tmp_path, cache)
    pool.ask(bench)
    pool._assign()
    [worker] = pool.workers.values()
    assert worker.tasks == [(bench.circuit, [])]
    assert not pool.answers
    pool.chunk(worker, (HEADER, ETA0), benches=0)
    assert pool.answers["cached"].cached and pool.answers["cached"].checks == (HEADER, ETA0)
    pool.store()
    assert cache.get_checks(check_key(VERSION, bench)) == (HEADER, ETA0)
    pool.close()


def test_a_cached_bench_fails_where_the_load_for_its_lines_fails(tmp_path):
    bench = level(case("a"), "cached")
    pool = Stubbed(tmp_path, cached(tmp_path, bench))
    pool.ask(bench)
    pool._assign()
    [worker] = pool.workers.values()
    pool.chunk(worker, None, benches=0)
    pool.close()
    answer = pool.answers["cached"]
    assert not answer.ok and answer.error == "the circuit did not load: x" and answer.deck == "deck.sp"


def test_lines_stored_by_an_earlier_run_are_the_first_record(tmp_path):
    circuit = case("a")
    pool = Stubbed(tmp_path, cached(tmp_path, level(circuit, "earlier"), (HEADER,), figures=False))
    one, two = two_workers(pool, circuit)
    pool.chunk(one, (HEADER,))
    pool.chunk(two, (HEADER, ETA0))
    pool.close()
    assert pool.answers["first"].ok
    assert pool.answers["second"].error == ("the parameter-check lines of a on worker 1 differ from those first "
                                            "recorded (stored in the cache by an earlier run): "
                                            f"it wrote '{ETA0}', which they lack")


# ---- ngspice at ff_n40C_1v95 -----------------------------------------------
def ff_benches(count=3):
    kit = Kit()
    corner = kit.corner("ff_n40C_1v95")
    return logic.benches(Setup(kit, kit.cell("inv_1"), corner, kit.header(corner)))[:count]


def run(folder, path, benches):
    with Pool(folder, Cache(path), jobs=1) as pool:
        results = pool.run(benches)
        return results, pool.timing.parses


def test_inv_1_at_ff_passes_with_its_lines_and_a_cached_run_gives_the_same_lines(tmp_path):
    benches, path = ff_benches(), tmp_path / "cache.sqlite"
    fresh, parses = run(tmp_path / "fresh", path, benches)
    assert all(result.ok for result in fresh), [result.failure for result in fresh if not result.ok]
    assert parses == 1
    lines = fresh[0].checks
    print("\n".join(lines))
    assert all(result.checks == lines for result in fresh)
    assert CHECK_HEADER.fullmatch(lines[0]) and CHECK_WARNING.fullmatch(lines[-1])

    # served with the stored lines, then with lines that a load with no bench takes again
    served, parses = run(tmp_path / "served", path, benches)
    assert parses == 0
    assert [(result.cached, result.checks) for result in served] == [(True, lines)] * len(benches)
    db = sqlite3.connect(path)
    with db:
        db.execute("delete from model_check")
    db.close()
    taken, parses = run(tmp_path / "taken", path, benches)
    assert parses == 1
    assert [(result.cached, result.checks) for result in taken] == [(True, lines)] * len(benches)
    assert [result.figures for result in taken] == [result.figures for result in fresh]
