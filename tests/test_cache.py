# ----------------------------------------------------------------------------
# test_cache.py : tests of the bench cache and the bench key
# ----------------------------------------------------------------------------
import sqlite3
from dataclasses import replace

import pytest

from lucap.engine.cache import Cache, NoCache
from lucap.engine.deck import Bench, Circuit

VERSION = "ngspice-45"
CIRCUIT = Circuit("c", ("* title", "R1 a 0 1e3", "V1 a 0 1.8", ".end"))
BENCH = Bench(CIRCUIT, ("op", "let q = v(a)"), ("q",), "label", "stamp-1")


# ---- store -----------------------------------------------------------------
def test_round_trip_and_miss(tmp_path):
    cache = Cache(tmp_path / "deep" / "cache.sqlite")
    cache.put_many([("k1", "one", {"q": 1.25e-15, "r": -3.5}), ("k2", "two", {"q": 0.0})])
    assert cache.get("k1") == {"q": 1.25e-15, "r": -3.5}
    assert cache.get("k2") == {"q": 0.0}
    assert cache.get("k3") is None
    cache.close()


def test_put_replaces_a_row(tmp_path):
    cache = Cache(tmp_path / "cache.sqlite")
    cache.put_many([("k1", "one", {"q": 1.0})])
    cache.put_many([("k1", "one", {"q": 2.0})])
    assert cache.get("k1") == {"q": 2.0}
    cache.close()


def test_rows_are_written_in_one_transaction(tmp_path):
    cache = Cache(tmp_path / "cache.sqlite")
    # the second row's key cannot be bound, so the first row must be rolled back with it
    with pytest.raises(sqlite3.Error):
        cache.put_many([("k1", "one", {"q": 1.0}), (["bad"], "two", {"q": 2.0})])
    assert cache.get("k1") is None
    cache.close()
    reopened = Cache(tmp_path / "cache.sqlite")
    assert reopened.get("k1") is None
    reopened.close()


def test_reopened_cache_keeps_rows(tmp_path):
    path = tmp_path / "cache.sqlite"
    cache = Cache(path)
    cache.put_many([("k1", "one", {"q": 4.5e-15})])
    cache.close()
    reopened = Cache(path)
    assert reopened.get("k1") == {"q": 4.5e-15}
    count = reopened.db.execute("select count(*) from bench").fetchone()[0]
    assert count == 1
    reopened.close()


def test_no_cache_never_serves():
    cache = NoCache()
    cache.put_many([("k1", "one", {"q": 1.0})])
    assert cache.get("k1") is None


# ---- bench key -------------------------------------------------------------
def test_key_is_stable():
    assert BENCH.key(VERSION) == Bench(CIRCUIT, BENCH.commands, BENCH.figures, "other label", "stamp-1").key(VERSION)
    assert len(BENCH.key(VERSION)) == 64


@pytest.mark.parametrize("change", [
    lambda bench: replace(bench, circuit=Circuit("c", bench.circuit.lines[:1] + ("R1 a 0 2e3",)
                                                 + bench.circuit.lines[2:])),
    lambda bench: replace(bench, circuit=Circuit("c", bench.circuit.lines[:-1] + ("C1 a 0 1e-15", ".end"))),
    lambda bench: replace(bench, commands=("op", "let q = v(a) * 2")),
    lambda bench: replace(bench, commands=bench.commands + ("let r = 1",)),
    lambda bench: replace(bench, figures=("r",)),
    lambda bench: replace(bench, figures=("q", "r")),
    lambda bench: replace(bench, stamp="stamp-2"),
], ids=["changed line", "added line", "changed command", "added command", "changed figure", "added figure",
        "model stamp"])
def test_key_changes_with_the_bench(change):
    assert change(BENCH).key(VERSION) != BENCH.key(VERSION)


def test_key_changes_with_the_ngspice_version():
    assert BENCH.key("ngspice-46") != BENCH.key(VERSION)


def test_key_tells_a_command_from_a_circuit_line():
    moved = Bench(Circuit("c", CIRCUIT.lines + ("op",)), BENCH.commands[1:], BENCH.figures, "label", "stamp-1")
    assert moved.key(VERSION) != BENCH.key(VERSION)
