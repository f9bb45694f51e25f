# ----------------------------------------------------------------------------
# test_cache.py : tests of the bench cache and the bench key
# ----------------------------------------------------------------------------
import os
import sqlite3
import subprocess
import sys
from dataclasses import replace

import pytest

from conftest import REPOSITORY, write_text
from lucap import logic
from lucap.circuit import Setup
from lucap.engine.cache import Cache, NoCache
from lucap.engine.deck import Bench, Circuit
from lucap.engine.pool import check_key, probe_version
from lucap.errors import CacheError
from lucap.kit import Kit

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


def test_count_follows_the_rows(tmp_path):
    cache = Cache(tmp_path / "cache.sqlite")
    assert cache.count() == 0
    cache.put_many([("k1", "one", {"q": 1.0}), ("k2", "two", {"q": 2.0})])
    assert cache.count() == 2
    cache.put_many([("k1", "one", {"q": 3.0}), ("k3", "three", {"q": 4.0})])
    assert cache.count() == 3
    cache.close()


def test_no_cache_never_serves():
    cache = NoCache()
    cache.put_many([("k1", "one", {"q": 1.0})])
    assert cache.get("k1") is None


# ---- damaged cache ---------------------------------------------------------
def filled_cache(path, rows=2000):
    cache = Cache(path)
    cache.put_many([(f"key{number:06d}" * 8, "label", {"q": number * 1e-15}) for number in range(rows)])
    cache.close()
    return path


def truncated(path):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def overwritten(path):
    path.write_bytes(b"not a bench cache\n" * 4096)


def miscounted(path):
    """Frees pages, then raises the freelist count in the header (offset 36), which quick_check
    reports as a row rather than an exception."""
    db = sqlite3.connect(path)
    db.execute("delete from bench where rowid % 2 = 0")
    db.commit()
    db.close()
    data = bytearray(path.read_bytes())
    data[36:40] = (int.from_bytes(data[36:40], "big") + 5).to_bytes(4, "big")
    path.write_bytes(bytes(data))


DAMAGE = pytest.mark.parametrize("damage", [truncated, overwritten, miscounted],
                                 ids=["truncated to half", "other bytes", "freelist miscounted"])


@DAMAGE
def test_damaged_cache_is_refused_naming_the_file(tmp_path, damage):
    path = filled_cache(tmp_path / "cache.sqlite")
    damage(path)
    before = path.read_bytes()
    with pytest.raises(CacheError) as caught:
        Cache(path)
    assert caught.value.exit_code == 2
    assert str(path) in str(caught.value)
    assert "--fresh" in str(caught.value)
    assert path.read_bytes() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["cache.sqlite"]


@DAMAGE
def test_fresh_moves_a_damaged_cache_aside(tmp_path, damage):
    path = filled_cache(tmp_path / "cache.sqlite")
    damage(path)
    before = path.read_bytes()
    cache = Cache(path, fresh=True)
    assert cache.moved == tmp_path / "cache.sqlite.damaged-1"
    assert cache.moved.read_bytes() == before
    assert cache.count() == 0
    cache.put_many([("k1", "one", {"q": 1.0})])
    cache.close()
    assert Cache(path).get("k1") == {"q": 1.0}


def test_fresh_takes_the_first_free_number(tmp_path):
    path = tmp_path / "cache.sqlite"
    for number in (1, 2):
        (tmp_path / f"cache.sqlite.damaged-{number}").write_bytes(f"older {number}".encode())
    overwritten(path)
    cache = Cache(path, fresh=True)
    cache.close()
    assert cache.moved == tmp_path / "cache.sqlite.damaged-3"
    for number in (1, 2):
        assert (tmp_path / f"cache.sqlite.damaged-{number}").read_bytes() == f"older {number}".encode()


def test_fresh_keeps_a_healthy_cache(tmp_path):
    path = filled_cache(tmp_path / "cache.sqlite", rows=3)
    cache = Cache(path, fresh=True)
    assert cache.moved is None
    assert cache.count() == 3
    assert cache.get("key000001" * 8) is None
    cache.close()
    assert Cache(path).get("key000001" * 8) == {"q": 1e-15}
    assert sorted(item.name for item in tmp_path.iterdir()) == ["cache.sqlite"]


def test_cache_whose_folder_is_a_file(tmp_path):
    (tmp_path / "out").write_text("a file\n")
    with pytest.raises(CacheError, match=str(tmp_path / "out")) as caught:
        Cache(tmp_path / "out" / "cache.sqlite")
    assert caught.value.exit_code == 2


def test_cache_that_is_a_folder(tmp_path):
    (tmp_path / "cache.sqlite").mkdir()
    with pytest.raises(CacheError, match="cannot be opened") as caught:
        Cache(tmp_path / "cache.sqlite", fresh=True)
    assert caught.value.exit_code == 2
    assert (tmp_path / "cache.sqlite").is_dir()


@pytest.mark.parametrize("action", [lambda cache: cache.get("k1"),
                                    lambda cache: cache.put_many([("k2", "two", {"q": 2.0})]),
                                    Cache.count], ids=["get", "put_many", "count"])
def test_sqlite_error_while_running_is_a_cache_error(tmp_path, action):
    path = tmp_path / "cache.sqlite"
    cache = Cache(path)
    cache.put_many([("k1", "one", {"q": 1.0})])
    other = sqlite3.connect(path)
    other.execute("drop table bench")
    other.commit()
    other.close()
    with pytest.raises(CacheError, match=str(path)) as caught:
        action(cache)
    assert caught.value.exit_code == 2
    cache.close()


@pytest.mark.parametrize("action", [lambda cache: cache.get("k1"),
                                    lambda cache: cache.put_many([("k2", "two", {"q": 2.0})])],
                         ids=["get", "put_many"])
def test_cache_damaged_while_open(tmp_path, action):
    path = filled_cache(tmp_path / "cache.sqlite")
    cache = Cache(path)
    overwritten(path)
    with pytest.raises(CacheError, match="--fresh") as caught:
        action(cache)
    assert str(path) in str(caught.value)
    cache.close()


# ---- damaged row -----------------------------------------------------------
# Each text replaces the figures of one row; None stands for an SQL null.
DAMAGED_ROWS = pytest.mark.parametrize("figures, problem", [
    ('{"dc_y": 1.8', "holds figures that are not JSON"),
    ("not figures", "holds figures that are not JSON"),
    ("[1.8]", "holds a JSON list in place of an object of figures"),
    ("1.8", "holds a JSON number in place of an object of figures"),
    ("null", "holds a JSON null in place of an object of figures"),
    (None, "holds no figures"),
    ('{"dc_y": "1.8"}', 'holds "1.8" as its figure dc_y, not a number'),
    ('{"dc_y": null}', "holds null as its figure dc_y, not a number"),
    ('{"dc_y": true}', "holds true as its figure dc_y, not a number"),
    ('{"dc_y": [1.8]}', "holds [1.8] as its figure dc_y, not a number"),
    ('{"dc_y": NaN}', "holds NaN as its figure dc_y, not a finite number"),
    ('{"dc_y": 1e999}', "holds Infinity as its figure dc_y, not a finite number"),
    ('{"dc_y": -Infinity}', "holds -Infinity as its figure dc_y, not a finite number"),
    ('{"dc_z": 0.5, "dc_y": NaN}', "holds NaN as its figure dc_y, not a finite number"),
], ids=["cut short", "plain text", "list", "number", "json null", "sql null", "string value", "null value",
        "boolean value", "list value", "nan", "past the largest", "minus infinity", "nan after a number"])


def damage_row(path, key, figures):
    db = sqlite3.connect(path)
    with db:
        assert db.execute("update bench set figures = ? where key = ?", (figures, key)).rowcount == 1
    db.close()


@DAMAGED_ROWS
def test_a_row_whose_figures_are_not_an_object_of_numbers_is_a_damaged_cache(tmp_path, figures, problem):
    path = tmp_path / "cache.sqlite"
    cache = Cache(path)
    cache.put_many([("k1", "inv_1/logic", {"dc_y": 1.8}), ("k2", "inv_1/other", {"dc_y": 0.0})])
    damage_row(path, "k1", figures)
    with pytest.raises(CacheError) as caught:
        cache.get("k1")
    assert caught.value.exit_code == 2
    assert str(caught.value) == (f"the cache {path} is damaged (the row of inv_1/logic {problem}); "
                                 "run again with --fresh, which simulates every bench afresh and writes its row anew")
    assert cache.get("k2") == {"dc_y": 0.0}
    cache.close()


def test_a_blob_in_place_of_figures_is_a_damaged_cache(tmp_path):
    path = tmp_path / "cache.sqlite"
    cache = Cache(path)
    cache.put_many([("k1", "inv_1/logic", {"dc_y": 1.8})])
    damage_row(path, "k1", b'{"dc_y": 1.8}')
    with pytest.raises(CacheError, match="holds a blob in place of its figures"):
        cache.get("k1")
    cache.close()


@pytest.mark.parametrize("stored, names", [
    ({"dc_y": 1.8, "dc_z": 0.0}, ("dc_y",)),
    ({"dc_y": 1.8}, ("dc_y", "dc_z")),
    ({}, ("dc_y",)),
], ids=["one name more", "one name less", "none"])
def test_a_row_without_exactly_the_bench_figures_is_a_damaged_cache(tmp_path, stored, names):
    cache = Cache(tmp_path / "cache.sqlite")
    cache.put_many([("k1", "inv_1/logic", stored)])
    with pytest.raises(CacheError, match=r"is damaged \(the row of inv_1/logic holds the figures .*--fresh"):
        cache.get("k1", names)
    cache.close()


def test_a_row_of_finite_numbers_is_served_whatever_their_size(tmp_path):
    cache = Cache(tmp_path / "cache.sqlite")
    stored = {"q": -1.25e-15, "n": 3, "big": 1.7976931348623157e308, "tiny": 5e-324}
    cache.put_many([("k1", "edge", stored)])
    for names in (("q", "n", "big", "tiny"), None):
        assert cache.get("k1", names) == stored
    cache.close()


@pytest.mark.parametrize("value", [float("nan"), float("inf")], ids=["nan", "infinity"])
def test_a_figure_that_is_not_finite_is_never_stored(tmp_path, value):
    cache = Cache(tmp_path / "cache.sqlite")
    with pytest.raises(ValueError, match="not JSON compliant"):
        cache.put_many([("k1", "edge", {"q": 1.0}), ("k2", "edge", {"q": value})])
    assert cache.count() == 0
    cache.close()


INV_LIST = """\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["tt_025C_1v80"]
cells    = ["inv_1"]
"""


def first_logic_bench():
    kit = Kit()
    corner = kit.corner("tt_025C_1v80")
    return logic.benches(Setup(kit, kit.cell("inv_1"), corner, kit.header(corner)))[0]


@pytest.fixture(scope="module")
def logic_key():
    bench = first_logic_bench()
    return bench.key(probe_version()), bench.label, bench.figures


@pytest.mark.parametrize("figures, problem", [
    ('{"dc_y": 1.8', "holds figures that are not JSON"),
    ("[1.8]", "holds a JSON list in place of an object of figures"),
    ("1.8", "holds a JSON number in place of an object of figures"),
    ("null", "holds a JSON null in place of an object of figures"),
    ('{"dc_y": "1.8"}', 'holds "1.8" as its figure dc_y, not a number'),
    ('{"dc_y": NaN}', "holds NaN as its figure dc_y, not a finite number"),
    ('{"dc_y": 1e999}', "holds Infinity as its figure dc_y, not a finite number"),
], ids=["cut short", "list", "number", "null", "string value", "nan", "past the largest"])
def test_characterise_on_a_damaged_row_exits_2_with_the_fresh_advice(tmp_path, logic_key, figures, problem):
    key, label, names = logic_key
    assert names == ("dc_y",)
    out = tmp_path / "out"
    path = out / "cache.sqlite"
    cache = Cache(path)
    cache.put_many([(key, label, {"dc_y": 1.8})])
    cache.close()
    damage_row(path, key, figures)
    cells = write_text(tmp_path / "cells.toml", INV_LIST)
    done = subprocess.run([sys.executable, "-m", "lucap", "characterise", str(cells), "--out", str(out), "--jobs", "1"],
                          cwd=REPOSITORY, env={**os.environ, "LUCAP_JOBS": "1"}, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 2, done.stderr
    assert "Traceback" not in done.stderr, done.stderr
    assert (f"lucap: error: the cache {path} is damaged (the row of {label} {problem}); run again with --fresh, "
            "which simulates every bench afresh and writes its row anew") in done.stderr
    assert sorted(item.name for item in out.iterdir()) == ["cache.sqlite", "lock"]


# ---- parameter-check lines -------------------------------------------------
CHECKS = ("Checking parameters for BSIM 4.5 model xdut.x0:nshort_model.40", "Warning: Eta0 = -0.0328129 is negative.")


def test_check_lines_round_trip_and_miss(tmp_path):
    path = tmp_path / "cache.sqlite"
    cache = Cache(path)
    cache.put_checks([("c1", "inv_1.ff_n40C_1v95.main", CHECKS), ("c2", "inv_1.tt_025C_1v80.main", ())])
    cache.close()
    cache = Cache(path)
    assert cache.get_checks("c1") == CHECKS
    assert cache.get_checks("c2") == ()
    assert cache.get_checks("c3") is None
    assert cache.count() == 0
    cache.close()


def test_a_fresh_cache_serves_no_check_lines(tmp_path):
    path = tmp_path / "cache.sqlite"
    cache = Cache(path)
    cache.put_checks([("c1", "inv_1.ff_n40C_1v95.main", CHECKS)])
    cache.close()
    assert Cache(path, fresh=True).get_checks("c1") is None
    assert NoCache().get_checks("c1") is None


def damage_checks(path, key, lines):
    db = sqlite3.connect(path)
    with db:
        assert db.execute("update model_check set lines = ? where key = ?", (lines, key)).rowcount == 1
    db.close()


DAMAGED_CHECKS = pytest.mark.parametrize("lines, problem", [
    ('["Checking parameters', "are not JSON"),
    ('{"line": "Warning"}', "are a JSON object in place of a list of lines"),
    ("null", "are a JSON null in place of a list of lines"),
    (None, "are missing"),
    (b'["x"]', "are a blob"),
    ("[1.5]", "hold 1.5, which is not a line"),
    (f'["{CHECKS[1]}", "{CHECKS[0]}"]', "are not sorted and distinct"),
    (f'["{CHECKS[0]}", "{CHECKS[0]}"]', "are not sorted and distinct"),
    (f'["{CHECKS[1]}"]', f"hold '{CHECKS[1]}', which is not a parameter-check line under a header"),
    ('["Error: no such vector v(b)"]', "hold 'Error: no such vector v(b)', which is not a parameter-check line "
                                      "under a header"),
], ids=["cut short", "object", "json null", "sql null", "blob", "number", "unsorted", "repeated", "no header",
        "other form"])


@DAMAGED_CHECKS
def test_garbled_check_lines_are_a_damaged_cache(tmp_path, lines, problem):
    path = tmp_path / "cache.sqlite"
    cache = Cache(path)
    cache.put_checks([("c1", "inv_1.ff_n40C_1v95.main", CHECKS), ("c2", "inv_1.tt_025C_1v80.main", ())])
    damage_checks(path, "c1", lines)
    with pytest.raises(CacheError) as caught:
        cache.get_checks("c1")
    assert caught.value.exit_code == 2
    assert str(caught.value) == (f"the cache {path} is damaged (the parameter-check lines of inv_1.ff_n40C_1v95.main "
                                 f"{problem}); run again with --fresh, which simulates every bench afresh and "
                                 "writes its row anew")
    assert cache.get_checks("c2") == ()
    cache.close()


@pytest.mark.parametrize("lines, problem", [
    ('["Checking parameters', "are not JSON"),
    ("[1.5]", "hold 1.5, which is not a line"),
    (f'["{CHECKS[1]}"]', f"hold '{CHECKS[1]}', which is not a parameter-check line under a header"),
], ids=["cut short", "number", "no header"])
def test_characterise_on_garbled_check_lines_exits_2_with_the_fresh_advice(tmp_path, lines, problem):
    bench = first_logic_bench()
    key = check_key(probe_version(), bench)
    out = tmp_path / "out"
    path = out / "cache.sqlite"
    cache = Cache(path)
    cache.put_checks([(key, bench.circuit.name, CHECKS)])
    cache.close()
    damage_checks(path, key, lines)
    cells = write_text(tmp_path / "cells.toml", INV_LIST)
    done = subprocess.run([sys.executable, "-m", "lucap", "characterise", str(cells), "--out", str(out), "--jobs", "1"],
                          cwd=REPOSITORY, env={**os.environ, "LUCAP_JOBS": "1"}, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 2, done.stderr
    assert "Traceback" not in done.stderr, done.stderr
    assert (f"lucap: error: the cache {path} is damaged (the parameter-check lines of {bench.circuit.name} "
            f"{problem}); run again with --fresh, which simulates every bench afresh and writes its row anew") \
        in done.stderr
    assert sorted(item.name for item in out.iterdir()) == ["cache.sqlite", "lock"]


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
