# ----------------------------------------------------------------------------
# test_bench_keys.py : cache keys of a fixed set of benches
# ----------------------------------------------------------------------------
import json
from dataclasses import replace

from conftest import UNIT_CASES
from lucap import fit, logic
from lucap.benches import EdgeKey, edge_bench, three_state_bench, timing_bench
from lucap.circuit import Setup
from lucap.engine.deck import Circuit

PICO = 1e-12
FEMTO = 1e-15
VERSION = "ngspice-keys"
EXPECTED = UNIT_CASES / "bench_keys.json"


def fixed_set(kit, corner, header):
    """Edge, table-point, three-state, fit and logic benches of nand2_1 and ebufn_8."""
    nand2 = Setup(kit, kit.cell("nand2_1"), corner, header)
    ebufn = Setup(kit, kit.cell("ebufn_8"), corner, header)
    rise, fall = EdgeKey("A", (("B", 1),), True), EdgeKey("A", (("B", 1),), False)
    driven = EdgeKey("Z", (("A", 0), ("TE_B", 1)), True)
    found = [edge_bench(nand2, key, kind, 282.311 * PICO, {"Y": 10.25 * FEMTO}, sense=("Y", False))
             for key in (rise, fall) for kind in ("loaded", "held", "breakdown")]
    found += [edge_bench(ebufn, EdgeKey("A", (("TE_B", 0),), True), "loaded", 282.311 * PICO, {"Z": 10.25 * FEMTO},
                         sense=("Z", True)),
              edge_bench(ebufn, driven, "loaded", 282.311 * PICO, {"Z": 10.25 * FEMTO})]
    found += [timing_bench(nand2, key, "Y", False, transition, load, {"Y": 1 * FEMTO})
              for key in (rise, fall) for transition, load in ((10 * PICO, 0.5 * FEMTO), (650.743 * PICO, 24 * FEMTO))]
    found.append(timing_bench(ebufn, EdgeKey("A", (("TE_B", 0),), False), "Z", True, 122.474 * PICO, 8 * FEMTO,
                              {"Z": 8 * FEMTO}))
    found += [three_state_bench(ebufn, "TE_B", "Z", (("A", level),), False, level, enable, 50 * PICO, 20 * FEMTO,
                                {"Z": 20 * FEMTO}) for level in (0, 1) for enable in (True, False)]
    found += [fit.step_bench(nand2, rise, 61e3, {"Y": 10.25 * FEMTO}, 2.1 * FEMTO),
              fit.step_bench(ebufn, driven, 43e3, {"Z": 10.25 * FEMTO}, 4.4 * FEMTO)]
    found += logic.benches(nand2)[:3]
    return found


def keys(benches):
    """{label: key} with the circuit and the kit stamp left out, because both name files of this machine."""
    return {bench.label: replace(bench, circuit=Circuit("fixed", ()), stamp="").key(VERSION) for bench in benches}


def test_the_cache_keys_of_a_fixed_set_of_benches_stay(kit, tt, tt_header):
    # A change here drops every cached bench of its kind: write the expected keys again only with a change
    # of bench text that is meant (python tests/test_bench_keys.py).
    assert keys(fixed_set(kit, tt, tt_header)) == json.loads(EXPECTED.read_text())["keys"]


def main():
    from lucap.kit import Kit
    kit = Kit()
    corner = kit.corner("tt_025C_1v80")
    found = keys(fixed_set(kit, corner, kit.header(corner)))
    EXPECTED.write_text(json.dumps({"generated": "by python tests/test_bench_keys.py", "keys": found}, indent=1,
                                   sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
