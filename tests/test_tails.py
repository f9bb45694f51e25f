# ----------------------------------------------------------------------------
# test_tails.py : lengthening the full window tail by count
# ----------------------------------------------------------------------------
from lucap.capacitance import TAILS
from lucap.characterise import with_tails
from lucap.engine.pool import Result

CLOSED = {"i_peak": 1e-5, "i_end": 1e-9, "q_full": -2e-15, "q_back": -2e-15, "q_half": -1e-15}
OPEN = {**CLOSED, "i_end": 2e-8}


class Scripted:
    """A pool whose bench labels name the figures each tail gives."""

    def __init__(self):
        self.calls = []

    def run(self, benches):
        self.calls.append([bench for bench in benches])
        return [Result(label, figures) if figures is not None else Result(label, None, "ngspice error: x", "deck.sp")
                for label, figures in benches]


def maker(name, closes_at=None, fails=False):
    def make(tail):
        if fails:
            return (name, None)
        return (name, CLOSED if closes_at is not None and tail >= closes_at else OPEN)
    return make


def test_each_edge_gets_the_first_tail_that_closes_it():
    pool = Scripted()
    first, later = with_tails(pool, [maker("a", TAILS[0]), maker("b", TAILS[2])])
    assert (first[1], first[2]) == (TAILS[0], "")
    assert (later[1], later[2]) == (TAILS[2], "")
    assert [len(call) for call in pool.calls] == [2, 1, 1]


def test_an_edge_open_at_the_last_tail_fails_by_count():
    pool = Scripted()
    [(outcome, tail, error)] = with_tails(pool, [maker("a")])
    assert tail == TAILS[-1] and len(pool.calls) == len(TAILS)
    assert "did not close after" in error and f"{TAILS[-1] * 1e9:g} ns" in error


def test_an_edge_closing_just_at_the_last_tail_passes():
    [(_, tail, error)] = with_tails(Scripted(), [maker("a", TAILS[-1])])
    assert (tail, error) == (TAILS[-1], "")


def test_a_failed_bench_is_not_run_again_and_carries_its_deck():
    pool = Scripted()
    [(outcome, tail, error)] = with_tails(pool, [maker("a", fails=True)])
    assert not outcome.ok and tail == TAILS[0] and len(pool.calls) == 1
    assert "ngspice error" in error and "deck.sp" in error


def test_a_missing_figure_fails_instead_of_closing():
    def garbled(tail):
        return ("a", {key: value for key, value in CLOSED.items() if key != "q_back"})
    [(_, _, error)] = with_tails(Scripted(), [garbled])
    assert "missing" in error
