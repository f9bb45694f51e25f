# ----------------------------------------------------------------------------
# test_engine.py : pool failures, cache and altered circuits in ngspice
# ----------------------------------------------------------------------------
import math
from pathlib import Path

from lucap.engine.cache import Cache
from lucap.engine.deck import Bench, Circuit, check_deck
from simulation import CASES, figures, nor4b_runs, pool, swapped_cache


def case_circuit(name):
    lines = tuple((CASES / f"{name}.sp").read_text().rstrip("\n").split("\n"))
    return Circuit(name, lines)


def bench(commands, names, label):
    """A bench on the resistor and capacitor case, which loads without the kit's models."""
    return Bench(case_circuit("resistor_capacitor"), tuple(commands), tuple(names), f"engine/{label}")


def level_bench():
    return bench(["op", "let level = v(out)"], ["level"], "level")


def error_line_bench():
    return bench(["op", "let level = v(nowhere)"], ["level"], "error-line")


def failed_meas_bench():
    return bench(["tran 1e-12 1e-9", "meas tran t_cross when v(out)=3.6 cross=1"], ["t_cross"], "failed-meas")


def missing_vector_bench():
    return bench(["op", "let level = v(out)"], ["level", "q_none"], "missing-vector")


def assert_failed_with_deck(result, failed, expected):
    text = f"{result.label}: figures {result.figures}, error '{result.error}', deck {result.deck}"
    assert result.figures is None, text
    assert result.error and expected in result.error, text
    deck = Path(result.deck)
    assert deck.is_file(), text
    assert deck.read_text().splitlines() == list(failed.deck()), text


# ---- altered and fresh circuits --------------------------------------------
def test_altered_run_equals_a_freshly_loaded_run(pool):
    runs = nor4b_runs()
    fresh = figures(runs["fresh"])
    for name, value in fresh.items():
        for when in ("first", "again"):
            other = figures(runs[when])[name]
            assert math.isclose(other, value, rel_tol=1e-9, abs_tol=0.0), \
                (f"nor4b_1 A falling, {name}: {other:.10g} as the {when} run on the altered circuit "
                 f"({runs['between']} benches between the two) against {value:.10g} on a fresh circuit")


# ---- failed benches --------------------------------------------------------
# The worker writes a bench's deck only where run_bench raised a BenchError, so a failed result
# with a deck is a bench that failed with a BenchError.
def test_case_circuits_keep_the_deck_rules():
    for name in ("resistor_capacitor", "unknown_subcircuit", "voltage_loop"):
        check_deck(list(case_circuit(name).lines))


def test_error_line_fails_the_bench_and_writes_its_deck(pool):
    failing = error_line_bench()
    [result] = pool.run([failing])
    assert_failed_with_deck(result, failing, "ngspice error")


def test_failed_meas_fails_the_bench(pool):
    failing = failed_meas_bench()
    found = bench(["tran 1e-12 1e-9", "meas tran t_cross when v(out)=0.9 cross=1"], ["t_cross"], "found-meas")
    result, control = pool.run([failing, found])
    print(f"{result.label}: {result.error}")
    assert control.ok, f"the same transient with a meas that finds its crossing: {control.error}"
    assert_failed_with_deck(result, failing, "")


def test_missing_meas_vector_fails_the_bench(pool):
    failing = missing_vector_bench()
    [result] = pool.run([failing])
    assert_failed_with_deck(result, failing, "the meas vector q_none is missing")


def test_failed_benches_leave_no_figures_in_the_cache(pool, tmp_path):
    failing = [error_line_bench(), failed_meas_bench(), missing_vector_bench()]
    with swapped_cache(pool, Cache(tmp_path / "cache.sqlite")) as cached_pool:
        results = cached_pool.run(failing)
        version = cached_pool.ngspice_version()
        stored = [cached_pool.cache.get(item.key(version)) for item in failing]
    assert all(result.figures is None for result in results), results
    assert stored == [None, None, None], stored


def test_circuit_that_does_not_load_fails_its_chunk(pool):
    circuit = case_circuit("unknown_subcircuit")
    benches = [Bench(circuit, ("op", f"let level{index} = v(out)"), (f"level{index}",), f"unknown/{index}")
               for index in range(3)]
    results = pool.run([level_bench()] + benches)
    for result in results[1:]:
        text = f"{result.label}: figures {result.figures}, error '{result.error}', deck {result.deck}"
        assert result.figures is None, text
        assert "did not load" in result.error, text
        assert Path(result.deck).is_file(), text
        assert Path(result.deck).read_text().splitlines() == list(circuit.lines), text
    assert results[0].ok, f"a bench on another circuit in the same run: {results[0].error}"


def test_a_line_of_another_form_in_the_first_analysis_fails_the_load(pool):
    circuit = case_circuit("voltage_loop")
    benches = [Bench(circuit, ("op", f"let level{index} = v(a)"), (f"level{index}",), f"loop/{index}")
               for index in range(2)]
    results = pool.run(benches)
    for result in results:
        text = f"{result.label}: figures {result.figures}, error '{result.error}', deck {result.deck}"
        assert result.figures is None, text
        assert result.error == ("the circuit did not load: its first operating point wrote 'Warning: singular "
                                "matrix:  check node v1#branch', which is not a parameter-check line"), text
        assert Path(result.deck).read_text().splitlines() == list(circuit.lines), text


# ---- cache -----------------------------------------------------------------
def test_cache_serves_a_repeated_bench_without_simulating(pool, tmp_path):
    repeated = level_bench()
    with swapped_cache(pool, Cache(tmp_path / "cache.sqlite")) as cached_pool:
        timing = cached_pool.timing
        before = (timing.benches, timing.cached)
        [first] = cached_pool.run([repeated])
        middle = (timing.benches, timing.cached)
        [second] = cached_pool.run([repeated])
        after = (timing.benches, timing.cached)
    text = f"simulated and cached counts {before}, {middle}, {after}; figures {first.figures}, {second.figures}"
    assert first.ok and not first.cached, text
    assert middle == (before[0] + 1, before[1]), text
    assert second.cached and after == (middle[0], middle[1] + 1), text
    assert second.figures == first.figures, text
