# ----------------------------------------------------------------------------
# test_timing.py : worker time per circuit and seconds per bench kind
# ----------------------------------------------------------------------------
import pytest

from lucap.engine.timing import BENCH_SECONDS, PARSE_SECONDS, Timing, bench_seconds, spend


# ---- usage per circuit -----------------------------------------------------
def test_parses_benches_and_cache_hits_add_to_the_circuit_and_the_total():
    timing = Timing()
    timing.parsed("inv", 6.0)
    timing.ran("inv", 0.5)
    timing.ran("inv", 0.25)
    timing.served("nand")
    assert (timing.parses, timing.parse_seconds, timing.benches, timing.run_seconds, timing.cached) == (
        1, 6.0, 2, 0.75, 1)
    inv, nand = timing.circuit("inv"), timing.circuit("nand")
    assert (inv.parses, inv.benches, inv.run_seconds, inv.cached) == (1, 2, 0.75, 0)
    assert (nand.parses, nand.benches, nand.cached) == (0, 0, 1)
    assert timing.of(["inv", "nand", "never"]).seconds == 6.75


def test_the_parse_estimate_is_the_mean_of_the_run_else_the_default():
    timing = Timing()
    assert timing.parse_estimate() == PARSE_SECONDS
    timing.parsed("inv", 5.0)
    timing.parsed("nand", 9.0)
    assert timing.parse_estimate() == 7.0


# ---- seconds per bench -----------------------------------------------------
@pytest.mark.parametrize("name, kind, seconds", [
    ("inv", "edge", 2.0),           # measured on the circuit
    ("nand", "edge", 2.0),          # the kind on any circuit
    ("nand", "logic", 0.04),
    ("nand", "fit", 4.04 / 3),      # any bench
])
def test_bench_seconds_fall_back_from_the_circuit_to_the_kind_to_any_bench(name, kind, seconds):
    spent = {}
    spend(spent, "inv", "edge", 1.0)
    spend(spent, "inv", "edge", 3.0)
    spend(spent, "inv", "logic", 0.04)
    assert bench_seconds(spent, name, kind) == pytest.approx(seconds)


def test_bench_seconds_with_nothing_measured_are_the_default():
    assert bench_seconds({}, "inv", "edge") == BENCH_SECONDS
