# ----------------------------------------------------------------------------
# test_written_sense.py : written timing senses against written functions
# ----------------------------------------------------------------------------
import itertools
from types import SimpleNamespace

import pytest

from conftest import REPOSITORY, pin_summary
from lucap import arcs, libparse, liberty, sense
from lucap.circuit import Setup
from lucap.engine.pool import Result
from lucap.errors import BenchError
from lucap.logic import Logic

PICO = 1e-12
FEMTO = 1e-15
WRITTEN = sorted(REPOSITORY.joinpath("tests").rglob("*.lib")) + sorted(REPOSITORY.joinpath("doc", "samples").glob("*.lib"))

# ---- truth tables of the cell list -----------------------------------------
TABLES = {
    "inv_1": lambda v: {"Y": 1 - v["A"]},
    "buf_1": lambda v: {"X": v["A"]},
    "nand2_1": lambda v: {"Y": 1 - (v["A"] & v["B"])},
    "nor4b_1": lambda v: {"Y": 1 - (v["A"] | v["B"] | v["C"] | (1 - v["D_N"]))},
    "ebufn_8": lambda v: {"Z": "z" if v["TE_B"] else v["A"]},
    "mux2_4": lambda v: {"X": v["A1"] if v["S"] else v["A0"]},
    "a2111oi_2": lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | v["B1"] | v["C1"] | v["D1"])},
    "fa_1": lambda v: {"COUT": int(v["A"] + v["B"] + v["CIN"] >= 2), "SUM": v["A"] ^ v["B"] ^ v["CIN"]},
    "xnor3_1": lambda v: {"X": 1 - (v["A"] ^ v["B"] ^ v["C"])},
}


def logic_of(cell, law):
    vectors = itertools.product((0, 1), repeat=len(cell.inputs))
    return Logic(list(cell.inputs), list(cell.outputs),
                 {vector: law(dict(zip(cell.inputs, vector))) for vector in vectors})


# ---- the check -------------------------------------------------------------
def when_state(text, inputs):
    """{name: level} of a when that is a conjunction of input literals, or 1 for a cell of one input; None
    for no when."""
    if text is None:
        return None
    if text.strip() == "1":
        return {}
    state = {}
    for literal in text.split("&"):
        name = literal.strip().removeprefix("!")
        if name not in inputs or name in state:
            raise ValueError(f"the when {text!r} is not a conjunction of distinct inputs")
        state[name] = 0 if literal.strip().startswith("!") else 1
    return state


def checked(library):
    """(groups checked, misses) of every combinational timing group that carries a timing_sense, each
    against the sense of its pin's function in its when state, or over every state where it has none."""
    count, missed = 0, []
    for cell in library.all("cell"):
        pins = cell.all("pin")
        inputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "input"]
        for pin in pins:
            function = pin.attributes.get("function")
            for timing in pin.all("timing"):
                written = timing.attributes.get("timing_sense")
                if function is None or written is None:
                    continue
                if timing.attributes.get("timing_type", "combinational") != "combinational":
                    continue
                related, when = timing.attributes["related_pin"], timing.attributes.get("when")
                found = sense.timing_sense(function, related, inputs, when_state(when, inputs))
                count += 1
                if found != written:
                    missed.append((cell.args[0], pin.args[0], related, when, written, found))
    return count, missed


# ---- Liberty files of the repository ---------------------------------------
@pytest.mark.parametrize("path", WRITTEN, ids=lambda path: str(path.relative_to(REPOSITORY)))
def test_each_written_sense_is_the_sense_of_the_written_function(path):
    _, missed = checked(libparse.parse(path.read_text()))
    assert missed == []


def test_the_samples_hold_timing_groups_with_and_without_when():
    samples = [path for path in WRITTEN if path.parent.name == "samples"]
    libraries = [libparse.parse(path.read_text()) for path in samples]
    whens = [timing.attributes.get("when") is None for library in libraries for cell in library.all("cell")
             for pin in cell.all("pin") for timing in pin.all("timing")]
    assert sum(checked(library)[0] for library in libraries) >= 10 and True in whens and False in whens


def test_a_sense_against_its_function_is_found():
    text = (REPOSITORY / "doc" / "samples" / "sky130_fd_sc_hd__nor4b_1.lib").read_text()
    library = libparse.parse(text)
    count, missed = checked(library)
    assert count > 0 and missed == []
    timing = next(timing for timing in library.all("cell")[0].find("pin", "Y").all("timing")
                  if timing.attributes["related_pin"] == "D_N" and "when" not in timing.attributes)
    timing.attributes["timing_sense"] = "negative_unate"
    assert checked(library)[1] == [("sky130_fd_sc_hd__nor4b_1", "Y", "D_N", None, "negative_unate", "positive_unate")]


@pytest.mark.parametrize("text", ["A&", "A&A", "A|B", "X", "!"])
def test_a_garbled_when_fails(text):
    with pytest.raises(ValueError):
        when_state(text, ["A", "B"])


# ---- timing sense from the truth table -------------------------------------
@pytest.mark.parametrize("short", list(TABLES))
def test_the_truth_table_gives_the_sense_of_its_function(kit, short):
    cell = kit.cell(short)
    logic = logic_of(cell, TABLES[short])
    result = SimpleNamespace(setup=SimpleNamespace(cell=cell), logic=logic)
    pairs = arcs.pairs(result)
    assert pairs
    for (pin, output), states in pairs.items():
        function = logic.function(output)
        assert logic.timing_sense(pin, output) == sense.timing_sense(function, pin, cell.inputs)
        for state, _ in states:
            assert logic.timing_sense(pin, output, dict(state)) == sense.timing_sense(function, pin, cell.inputs,
                                                                                      dict(state))


def test_truth_table_senses_of_a_mux():
    logic = logic_of(SimpleNamespace(inputs=["A0", "A1", "S"], outputs=["X"]), TABLES["mux2_4"])
    assert logic.timing_sense("A0", "X") == "positive_unate"
    assert logic.timing_sense("S", "X") == "non_unate"
    assert logic.timing_sense("S", "X", {"A0": 0, "A1": 1}) == "positive_unate"
    assert logic.timing_sense("S", "X", {"A0": 1, "A1": 0}) == "negative_unate"
    assert logic.timing_sense("S", "X", {"A0": 0}) == "positive_unate"


def test_a_floating_state_adds_no_sense():
    logic = logic_of(SimpleNamespace(inputs=["A", "TE_B"], outputs=["Z"]), TABLES["ebufn_8"])
    assert logic.timing_sense("A", "Z") == "positive_unate"


@pytest.mark.parametrize("pin, output, state", [
    ("A0", "X", {"A1": 0, "S": 1}), ("TE_B", "X", None), ("A0", "Y", None), ("A0", "X", {"B": 0}),
    ("A0", "X", {"A0": 1}),
])
def test_a_pin_with_no_sense_or_a_garbled_state_fails(pin, output, state):
    logic = logic_of(SimpleNamespace(inputs=["A0", "A1", "S"], outputs=["X"]), TABLES["mux2_4"])
    with pytest.raises(BenchError):
        logic.timing_sense(pin, output, state)


# ---- Liberty that the run path writes --------------------------------------
class Pool:
    """Answers every bench at once: a delay and slew linear in transition and load, and a three-state
    output that starts at its rail."""

    def __init__(self, vdd):
        self.vdd = vdd

    def submit(self, bench, done, urgent=False):
        parts = bench.label.split("/")
        transition, load = float(parts[-2].removesuffix("ps")) * PICO, float(parts[-1].removesuffix("fF")) * FEMTO
        delay = 20 * PICO + 0.4 * transition + 3 * PICO * load / FEMTO
        figures = {"delay": delay, "slew": 2 * delay, "start": 0.0 if parts[5] == "rise" else self.vdd}
        done(Result(bench.label, {name: figures[name] for name in bench.figures}))


@pytest.mark.parametrize("short", ["nor4b_1", "mux2_4", "ebufn_8", "fa_1"])
def test_the_written_sense_of_a_characterised_cell_is_the_sense_of_its_written_function(tmp_path, kit, tt,
                                                                                          tt_header, short):
    cell = kit.cell(short)
    setup = Setup(kit, cell, tt, tt_header)
    span = ((0.1, "1"), (0.2, "1"))
    result = SimpleNamespace(setup=setup, logic=logic_of(cell, TABLES[short]), error="", arcs=[], arc_misses=[], unseen=False,
                             loads={output: 5 * FEMTO for output in cell.outputs}, kit_grids=kit.grids(tt, cell),
                             summaries={pin: pin_summary(pin, span, span, span[0], span[0]) for pin in cell.inputs},
                             outputs={output: pin_summary(output, span, span, span[0], span[0])
                                      for output in cell.outputs})
    arcs.submit_arcs(Pool(tt.vdd), result)
    assert result.error == "" and result.arc_misses == [] and result.arcs
    path = liberty.write_cell(tmp_path / f"{short}.lib", result, [])
    count, missed = checked(libparse.parse(path.read_text()))
    assert count == sum(len(arc.groups) for arc in result.arcs if arc.timing_type == "combinational")
    assert missed == []
