# ----------------------------------------------------------------------------
# simulation.py : shared ngspice pool and benches for simulation tests
# ----------------------------------------------------------------------------
import itertools
import tempfile
from contextlib import contextmanager
from dataclasses import replace
from functools import cache
from pathlib import Path
from unittest.mock import patch

import pytest

from lucap import benches, capacitance, logic
from lucap.benches import TAILS, EdgeKey
from lucap.capacitance import EdgeRecord
from lucap.characterise import CellResult, characterise, edge_keys, reference_point
from lucap.circuit import EDGE_START, Setup, edge
from lucap.engine.cache import NoCache
from lucap.engine.deck import Bench, Circuit, number
from lucap.engine.pool import CHUNK, SHARED, Pool
from lucap.kit import Kit

# Simulation tests run at the typical corner unless they name another.
CORNER = Kit().corner("tt_025C_1v80")
JOBS = 2
SLICE = CHUNK * SHARED
FEMTO = 1e-15
PICO = 1e-12
CASES = Path(__file__).resolve().parent / "cases" / "sim"

# ---- AC admittance ---------------------------------------------------------
AC_FREQUENCY = 1e7
AC_POINTS = 73
EXTRA_CAPACITANCE = 2e-15

# ---- two edges in one transient --------------------------------------------
SECOND_EDGE = 2e-9      # the second edge starts this long after the first


# ---- pool ------------------------------------------------------------------
_shared = {}


def shared_pool(folder=None):
    """One pool of JOBS workers per test process, since each worker holds its own ngspice."""
    if "pool" not in _shared:
        folder = Path(folder or tempfile.mkdtemp(prefix="lucap-sim-"))
        _shared["pool"] = Pool(folder / "run", NoCache(), JOBS)
    return _shared["pool"]


def recycle():
    """Stops the workers; the next run starts new ones.

    Each circuit that one ngspice instance loads makes its next load slower (an inv_1 circuit loaded
    three times in turn took 5.2 s, 12.2 s and 23.8 s), so every group of benches starts on new workers.
    """
    if "pool" in _shared:
        _shared["pool"].close()


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    """The shared pool, whose workers stop at the end of each test module."""
    yield shared_pool(tmp_path_factory.getbasetemp() / "ngspice")
    recycle()


@contextmanager
def swapped_cache(pool, cache):
    """The pool with another cache for the length of the block."""
    before, pool.cache = pool.cache, cache
    try:
        yield pool
    finally:
        pool.cache = before
        cache.close()


def run(benches):
    """Results of the benches on the shared pool, in their order.

    The benches go to the pool in slices of at most SHARED chunks, because the pool has a second worker
    load a circuit that the first one holds once that many chunks wait, and a load costs more than
    the benches of a slice.
    """
    results = []
    for start in range(0, len(benches), SLICE):
        results += shared_pool().run(benches[start:start + SLICE])
    return results


def figures(result):
    """The figures of a result; a failed bench fails the test with its label, error and deck."""
    assert result.ok, result.failure
    return result.figures


def closed(result, label):
    """The figures of an edge whose full window closed at the longest tail at most."""
    values = figures(result)
    reason = benches.full_window(values)
    assert reason is None, f"{label}: the full window did not close within {TAILS[-1] * 1e9:g} ns: {reason}"
    return values


# ---- kit objects -----------------------------------------------------------
@cache
def kit():
    return Kit()


@cache
def setup(short, corner=CORNER):
    return Setup(kit(), kit().cell(short), corner, kit().header(corner))


@cache
def reference(short):
    """(transition, loads) of the cell's reference point."""
    return reference_point(kit(), setup(short))


def fresh(circuit):
    """The same circuit under another title, so that a worker loads it afresh."""
    lines = (circuit.lines[0] + ", fresh copy",) + circuit.lines[1:]
    return Circuit(circuit.name + ".fresh", lines)


def with_capacitor(circuit, net, farads):
    """The circuit with a linear capacitor from net to ground."""
    body = [line for line in circuit.lines if line.strip().lower() != ".end"]
    return Circuit(circuit.name + ".capacitor", tuple(body + [f"CEXTRA {net} 0 {number(farads)}", ".end"]))


def bare_capacitor(cell_setup, net, farads):
    """The main circuit with a linear capacitor from net to ground in place of the cell and its models.

    Each output gets 1 Gohm to ground, because without the cell nothing else sets its DC level.
    """
    lines = list(cell_setup.main.lines)
    first = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    last = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    del lines[first:last + 1]
    body = [line for line in lines[1:]
            if not line.lower().startswith((".lib", "xdut")) and line.strip().lower() != ".end"]
    body.append(f"CEXTRA {net} 0 {number(farads)}")
    body += [f"RBARE_{output} {output} 0 1e9" for output in cell_setup.cell.outputs]
    title = lines[0] + ", cell replaced by a capacitor"
    return Circuit(cell_setup.main.name + ".bare", tuple([title] + body + [".end"]))


def key(pin, state, rising):
    return EdgeKey(pin, tuple(state.items()), rising)


def side_states(cell_setup, pin):
    others = [name for name in cell_setup.cell.inputs if name != pin]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


# ---- benches ---------------------------------------------------------------
def edge_bench(short, edge_key, kind, sense=None, tails=TAILS):
    """An edge bench as the product builds it, whose full window closes at the first tail that closes it."""
    transition, loads = reference(short)
    return benches.edge_bench(setup(short), edge_key, kind, transition, loads, tails, sense)


def held_on(short, edge_key, nets, label):
    """A held bench whose pulls hold only the given nets."""
    cell_setup = setup(short)
    transition, loads = reference(short)
    bench = edge_bench(short, edge_key, "held")
    levels = {name: level * CORNER.vdd for name, level in edge_key.state}
    levels[edge_key.pin] = edge(cell_setup.header, CORNER.vdd, transition, edge_key.rising)
    preamble = cell_setup.preamble(levels, loads=loads, held=nets)
    return replace(bench, commands=tuple(preamble) + bench.commands[len(preamble):], label=label)


def on_circuit(bench, circuit, label):
    return replace(bench, circuit=circuit, label=label)


def two_edge_bench(short, pin, state, output):
    """The pin rises and then falls in one transient; the delay is that of the falling edge."""
    cell_setup, vdd = setup(short), CORNER.vdd
    transition, loads = reference(short)
    rise = edge(cell_setup.header, vdd, transition, True)
    fall = edge(cell_setup.header, vdd, transition, False, start=EDGE_START + SECOND_EDGE)
    levels = {name: level * vdd for name, level in state.items()}
    levels[pin] = (rise[0] + fall[0][1:], rise[1] + fall[1][1:])
    step = min(benches.MAX_STEP, (rise[0][-1] - EDGE_START) / benches.STEPS_PER_EDGE)
    stop = fall[0][-1] + TAILS[0]
    middle = number(0.5 * vdd)
    commands = cell_setup.preamble(levels, loads=loads) + [
        f"tran {number(step)} {number(stop)} 0 {number(step)}",
        f"meas tran delay trig v({pin}) val={middle} fall=1 targ v({output}) val={middle} rise=1"]
    return Bench(cell_setup.main, tuple(commands), ("delay",), f"{short}/{CORNER.name}/two-edge/{pin}",
                 cell_setup.stamp)


def ac_bench(short, pin, level, index):
    """The small-signal capacitance of the pin at one DC bias, the other inputs low and every output free."""
    cell_setup = setup(short)
    levels = {name: 0.0 for name in cell_setup.cell.inputs}
    levels[pin] = level
    source = f"v{pin.lower()}"
    commands = cell_setup.preamble(levels) + [
        f"alter @{source}[acmag] = 1",
        f"ac lin 1 {number(AC_FREQUENCY)} {number(AC_FREQUENCY)}",
        f"let c_small = -imag(i({source})) / (2 * pi * {number(AC_FREQUENCY)})",
        f"alter @{source}[acmag] = 0"]
    return Bench(cell_setup.main, tuple(commands), ("c_small",), f"{short}/{CORNER.name}/ac/{pin}/{index}",
                 cell_setup.stamp)


def trapezoid(values, step):
    return sum((values[k] + values[k + 1]) / 2 * step for k in range(len(values) - 1))


def record(edge_key, values):
    swing = CORNER.vdd if edge_key.rising else -CORNER.vdd
    delay_capacitance, edge_capacitance = capacitance.capacitances(values, swing)
    return EdgeRecord(edge_key, delay_capacitance, edge_capacitance, delay=values.get("delay"))


def with_fits(short, records, figures):
    """The records with their fits under a resistive drive, run on the shared pool as the product runs them.

    figures: {EdgeKey: loaded-run figures}, every state of each pin and edge of the records.
    """
    from lucap.characterise import FitGroup, transition_grid
    transition, loads = reference(short)
    result = CellResult(setup(short), transition=transition, loads=loads, grid=transition_grid(kit(), setup(short)))
    groups = {}
    for edge_key, values in figures.items():
        result.edges[(edge_key, "loaded")] = values
        groups.setdefault((edge_key.pin, edge_key.rising), []).append(edge_key)
    for keys in groups.values():
        FitGroup(result, keys).start(shared_pool())
    shared_pool().drain()
    assert result.ok, result.error
    return [replace(item, fit=result.fits[(item.key.pin, item.key.rising)].states[item.key.state_text()])
            for item in records]


def fF(value):
    return f"{value / FEMTO:.4f} fF"


def ps(value):
    return f"{value / PICO:.3f} ps"


# ---- nor4b_1 ---------------------------------------------------------------
NOR4B_STATE = {"B": 0, "C": 0, "D_N": 1}


@cache
def nor4b_runs():
    """Every nor4b_1 bench of the tests.

    The first chunk holds the reference falling edge of A, other benches and the same edge again, so
    that the repeat runs on a circuit altered by everything before it. The same edge then runs once
    more on new workers, on a copy of the circuit that a new ngspice instance loads.
    """
    recycle()
    short, cell_setup = "nor4b_1", setup("nor4b_1")
    fall, rise = key("A", NOR4B_STATE, False), key("A", NOR4B_STATE, True)
    logic_benches = logic.benches(cell_setup)
    others = [key("A", state, rising) for state in side_states(cell_setup, "A") if state != NOR4B_STATE
              for rising in (True, False)]
    reference_fall = edge_bench(short, fall, "loaded", ("Y", False))
    first = [reference_fall, edge_bench(short, rise, "loaded", ("Y", False)),
             edge_bench(short, rise, "held"), edge_bench(short, fall, "held"), logic_benches[1], logic_benches[-1]]
    first += [edge_bench(short, other, "loaded") for other in others[:8]] + [reference_fall]
    rest = [edge_bench(short, other, "loaded") for other in others[8:]]
    rest.append(two_edge_bench(short, "A", NOR4B_STATE, "Y"))
    split = [edge_bench(short, rise, "breakdown"), edge_bench(short, fall, "breakdown")]
    last = run(first + rest + split + logic_benches)

    recycle()
    [fresh_fall] = run([on_circuit(reference_fall, fresh(cell_setup.main), reference_fall.label + "/fresh")])

    at = len(first) + len(rest)
    edges = {fall: last[0], rise: last[1]}
    edges.update(zip(others, last[6:14] + last[len(first):at - 1]))
    return {"first": last[0], "again": last[len(first) - 1], "fresh": fresh_fall, "two_edge": last[at - 1],
            "between": len(first) - 2, "edges": edges, "breakdown": {rise: last[at], fall: last[at + 1]},
            "logic": last[at + 2:], "rise": rise, "fall": fall}


# ---- inv_1 -----------------------------------------------------------------
@cache
def inv_runs():
    """inv_1 A: loaded and held edges, held edges with a linear capacitor on A, held edges of that capacitor
    alone, and the AC sweep."""
    recycle()
    short, cell_setup, vdd = "inv_1", setup("inv_1"), CORNER.vdd
    rise, fall = key("A", {}, True), key("A", {}, False)
    extra = with_capacitor(cell_setup.main, "A", EXTRA_CAPACITANCE)
    benches = [edge_bench(short, rise, "loaded"), edge_bench(short, fall, "loaded"),
               edge_bench(short, rise, "held"), edge_bench(short, fall, "held")]
    benches += [on_circuit(edge_bench(short, edge_key, "held"), extra,
                           f"{short}/{CORNER.name}/held-capacitor/A/{edge_key.name}") for edge_key in (rise, fall)]
    bare = bare_capacitor(cell_setup, "A", EXTRA_CAPACITANCE)
    benches += [on_circuit(edge_bench(short, edge_key, "held"), bare,
                           f"{short}/{CORNER.name}/held-bare/A/{edge_key.name}") for edge_key in (rise, fall)]
    benches += logic.benches(cell_setup)
    last = run(benches)
    levels = [vdd * k / (AC_POINTS - 1) for k in range(AC_POINTS)]
    sweep = run([ac_bench(short, "A", level, k) for k, level in enumerate(levels)])
    return {"loaded": {rise: last[0], fall: last[1]}, "held": {rise: last[2], fall: last[3]},
            "capacitor": {rise: last[4], fall: last[5]}, "bare": {rise: last[6], fall: last[7]}, "logic": last[8:],
            "ac": sweep, "levels": levels,
            "rise": rise, "fall": fall}


# ---- mux2_4 ----------------------------------------------------------------
MUX_STATE = {"A0": 0, "A1": 1}


@cache
def mux_runs():
    """mux2_4 S in state A0=0 A1=1: loaded, held on every channel-connected net, and held on X alone."""
    recycle()
    short = "mux2_4"
    benches = []
    for rising in (True, False):
        edge_key = key("S", MUX_STATE, rising)
        label = f"{short}/{CORNER.name}/held-output/S/{edge_key.name}"
        benches += [edge_bench(short, edge_key, "loaded"), edge_bench(short, edge_key, "held"),
                    held_on(short, edge_key, ("X",), label)]
    benches += logic.benches(setup(short))
    last = run(benches)
    out = {rising: dict(zip(("loaded", "held", "output"), last[3 * index:3 * index + 3]))
           for index, rising in enumerate((True, False))}
    out["logic"] = last[6:]
    return out


# ---- ebufn_8 ---------------------------------------------------------------
def pin_capacitance_of(short):
    """A cell characterised the way the product does it, without its timing arcs. These tests judge the pin
    capacitance, and the table points of mux2_4's arcs alone are about 4000 benches. The arcs are judged by
    tests/test_arcs.py, tests/test_three_state.py and signoff's arcs check of the CI sample."""
    recycle()
    with patch("lucap.arcs.submit_arcs", lambda pool, result: None):
        [result] = characterise(kit(), [kit().cell(short)], [CORNER], shared_pool())
    return result


@cache
def ebufn_characterised():
    return pin_capacitance_of("ebufn_8")


@cache
def mux_characterised():
    return pin_capacitance_of("mux2_4")


# ---- logic -----------------------------------------------------------------
@cache
def logic_runs(short):
    """The DC benches of a cell alone, in the order of logic.benches."""
    recycle()
    return run(logic.benches(setup(short)))


GROUPS = {"nor4b_1": lambda: nor4b_runs()["logic"], "inv_1": lambda: inv_runs()["logic"],
          "mux2_4": lambda: mux_runs()["logic"], "fa_1": lambda: logic_runs("fa_1"),
          "xnor3_1": lambda: logic_runs("xnor3_1")}


def discovered(short):
    """(Logic, DC results in the order of logic.benches) of a cell, from the runs of its group."""
    if short == "ebufn_8":
        result = ebufn_characterised()
        assert result.logic is not None, f"ebufn_8: {result.error}"
        return result.logic, None
    results = GROUPS[short]()
    return logic.discover(setup(short), results), results


def logic_result(short):
    """A CellResult with the discovered logic and one record per edge key, for reports of the keys and logic.

    No edge is simulated, so every capacitance in the records is zero.
    """
    result = CellResult(setup(short), discovered(short)[0])
    result.transition, result.loads = reference(short)
    result.records = [EdgeRecord(edge_key, 0.0, 0.0) for edge_key in edge_keys(result)]
    return result
