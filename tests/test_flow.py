# ----------------------------------------------------------------------------
# test_flow.py : the characterisation data flow on a recording pool
# ----------------------------------------------------------------------------
from types import SimpleNamespace

from lucap import fit
from lucap.benches import EdgeKey
from lucap.characterise import CellResult, edges_done, logic_done, submit_edges
from lucap.engine.deck import number
from lucap.engine.pool import Result

CLOSED = {"window_tail": 2e-9, "i_peak": 1e-5, "i_end": 1e-9, "q_full": -2e-15, "q_back": -2e-15, "q_half": -1e-15}
OPEN = {**CLOSED, "window_tail": 32e-9, "i_end": 2e-8}
KEY = EdgeKey("A", (("TE_B", 0),), True)
OTHER = EdgeKey("A", (("TE_B", 1),), True)
GRID = tuple(point * 1e-9 for point in (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5))


class Recorder:
    """Keeps what is submitted; the test calls the callbacks itself."""

    def __init__(self):
        self.submitted = []

    def submit(self, bench, done, urgent=False):
        self.submitted.append((bench, done))


def test_a_failed_logic_bench_fails_the_cell_and_submits_no_edge(ebufn_setup):
    pool, result = Recorder(), CellResult(ebufn_setup)
    failed = Result("ebufn_8/tt_025C_1v80/logic/00/+0", None, "ngspice error: x", "deck.sp")
    logic_done(pool, result, [failed])
    assert not result.ok and "ngspice error: x" in result.error and "deck.sp" in result.error
    assert pool.submitted == []


def test_edges_are_submitted_once_the_logic_is_known(ebufn_setup, monkeypatch):
    pool, result = Recorder(), CellResult(ebufn_setup, transition=0.1e-9, loads={"Z": 8e-15})
    table = SimpleNamespace(states=lambda pin: [{"TE_B": 0}] if pin == "A" else [{"A": 0}],
                            floats=lambda output: [], sense=lambda pin, output, state: None)
    monkeypatch.setattr("lucap.logic.discover", lambda setup, outcomes: table)
    arcs_of = []
    monkeypatch.setattr("lucap.arcs.submit_arcs", lambda pool, result: arcs_of.append(result))
    logic_done(pool, result, [])
    labels = sorted(bench.label.split("/", 2)[2] for bench, _ in pool.submitted)
    assert len(labels) == 12 and labels[0] == "breakdown/A/fall/!TE_B" and labels[-1] == "loaded/TE_B/rise/!A"
    assert arcs_of == [result]


def test_an_arc_that_cannot_be_set_up_fails_the_cell(ebufn_setup, monkeypatch):
    pool = Recorder()
    result = CellResult(ebufn_setup, transition=0.1e-9, loads={"Z": 8e-15}, kit_grids={"Z": ((0.1,), (0.001, 0.01))})
    table = SimpleNamespace(states=lambda pin: [{"TE_B": 0}] if pin == "A" else [{"A": 0}],
                            floats=lambda output: [], sense=lambda pin, output, state: None,
                            timing_sense=lambda pin, output, state=None: "positive_unate")
    monkeypatch.setattr("lucap.logic.discover", lambda setup, outcomes: table)
    monkeypatch.setattr("lucap.arcs.pairs", lambda result: {("A", "Z"): [((("TE_B", 0),), True)]})
    logic_done(pool, result, [])
    assert not result.ok and "the Z transition index holds 1 point(s), fewer than two" in result.error


def test_an_edge_result_is_kept_only_when_its_window_closed(ebufn_setup):
    result = CellResult(ebufn_setup)
    assert edges_done(result, [(KEY, "loaded")], [Result("closed", dict(CLOSED))])
    assert result.ok and result.edges[(KEY, "loaded")] == CLOSED
    assert not edges_done(result, [(KEY, "held")], [Result("open", dict(OPEN))])
    assert "open: the full window did not close after 32 ns" in result.error
    assert (KEY, "held") not in result.edges


def test_the_first_failure_of_a_cell_is_the_one_reported(ebufn_setup):
    result = CellResult(ebufn_setup)
    edges_done(result, [(KEY, "loaded"), (KEY, "held")], [Result("first", None, "ngspice error: one", "one.sp"),
                                                          Result("second", None, "ngspice error: two", "two.sp")])
    edges_done(result, [(OTHER, "loaded")], [Result("third", None, "ngspice error: three", "three.sp")])
    assert result.error == "first: ngspice error: one (deck one.sp)"


def test_an_edge_result_missing_a_window_figure_fails_the_cell(ebufn_setup):
    result = CellResult(ebufn_setup)
    garbled = {name: value for name, value in CLOSED.items() if name != "q_back"}
    assert not edges_done(result, [(KEY, "loaded")], [Result("garbled", garbled)])
    assert "garbled: a full-window figure is missing" == result.error


def submitted_edges(ebufn_setup):
    """A pool holding the edge benches of ebufn_8 whose pin A has the side states of KEY and OTHER."""
    pool = Recorder()
    result = CellResult(ebufn_setup, transition=0.282311e-9, loads={"Z": 10.25e-15}, grid=GRID)
    result.logic = SimpleNamespace(states=lambda pin: [{"TE_B": 0}, {"TE_B": 1}] if pin == "A" else [{"A": 0}],
                                   floats=lambda output: [], sense=lambda pin, output, state: None)
    submit_edges(pool, result)
    return pool, result


def answer(pool, kind, state, outcome):
    [done] = [done for bench, done in pool.submitted if bench.label == f"ebufn_8/tt_025C_1v80/{kind}/A/rise/{state}"]
    done(outcome)


def test_the_fit_starts_once_every_state_of_the_pin_and_edge_has_its_loaded_run(ebufn_setup):
    pool, result = submitted_edges(ebufn_setup)
    edges = len(pool.submitted)
    answer(pool, "loaded", "!TE_B", Result("first", dict(CLOSED)))
    answer(pool, "held", "TE_B", Result("held", dict(CLOSED)))
    assert len(pool.submitted) == edges
    answer(pool, "loaded", "TE_B", Result("second", dict(CLOSED)))
    labels = [bench.label for bench, _ in pool.submitted[edges:]]
    seed = 1e-15 / 0.9
    ohms = sorted(number(value) for value in fit.fit_resistances(GRID, result.transition, seed, seed))
    assert len(labels) == 12 and all("/fit/A/rise/" in label for label in labels)
    for state in ("!TE_B", "TE_B"):
        assert sorted(label.rsplit("/", 1)[1] for label in labels if f"/{state}/" in label) == ohms


def test_no_fit_starts_once_the_cell_has_failed(ebufn_setup):
    pool, result = submitted_edges(ebufn_setup)
    edges = len(pool.submitted)
    answer(pool, "loaded", "!TE_B", Result("first", None, "ngspice error: one", "one.sp"))
    answer(pool, "loaded", "TE_B", Result("second", dict(CLOSED)))
    assert len(pool.submitted) == edges and result.error.startswith("first:")
