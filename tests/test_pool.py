# ----------------------------------------------------------------------------
# test_pool.py : worker scheduling, replacement and abandonment
# ----------------------------------------------------------------------------
from pathlib import Path

from lucap.engine.cache import NoCache
from lucap.engine.deck import Bench, Circuit
from lucap.engine.pool import MAX_FAILED_STARTS, Pool

CASE = Path(__file__).parent / "cases" / "sim" / "resistor_capacitor.sp"


def circuit(resistance):
    lines = CASE.read_text().rstrip("\n").split("\n")
    lines = [line.replace("1e3", resistance) if line.startswith("R1") else line for line in lines]
    return Circuit(f"rc{resistance}", tuple(lines))


def level(circuit, label):
    return Bench(circuit, ("op", "let level = v(out)"), ("level",), label)


# ---- one circuit per worker process ----------------------------------------
def test_a_worker_that_changes_circuit_is_replaced(tmp_path):
    first, second = circuit("1e3"), circuit("2e3")
    with Pool(tmp_path / "run", NoCache(), jobs=1) as pool:
        one = pool.run([level(first, "first")])
        assert not pool.retired
        two = pool.run([level(second, "second")])
        assert len(pool.retired) == 1
        again = pool.run([level(second, "second again")])
        assert len(pool.retired) == 1
        assert pool.timing.parses == 2
    assert [result.ok for result in one + two + again] == [True, True, True]


# ---- workers that cannot start ---------------------------------------------
def test_a_run_whose_workers_cannot_start_ends_failed(tmp_path, monkeypatch):
    monkeypatch.setenv("LUCAP_NGSPICE", str(tmp_path / "missing" / "libngspice.so"))
    benches = [level(circuit("1e3"), f"bench{index}") for index in range(160)]
    with Pool(tmp_path / "run", NoCache(), jobs=2) as pool:
        pool.version = "ngspice-test"
        results = pool.run(benches)
    assert all(not result.ok for result in results)
    assert any("libngspice" in result.error for result in results)
    assert any(f"{MAX_FAILED_STARTS} workers in a row" in result.error for result in results)


# ---- relative run folder ---------------------------------------------------
def test_a_failed_bench_leaves_its_deck_under_a_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    failing = Bench(circuit("1e3"), ("op", "let level = v(nowhere)"), ("level",), "relative/failing")
    with Pool("run", NoCache(), jobs=1) as pool:
        [result] = pool.run([failing])
    assert not result.ok and "ngspice error" in result.error
    deck = Path(result.deck)
    assert deck.is_absolute() and deck.is_file()
    assert deck.is_relative_to(tmp_path / "run")
    assert "let level = v(nowhere)" in deck.read_text()
