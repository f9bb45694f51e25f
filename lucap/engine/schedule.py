# ----------------------------------------------------------------------------
# schedule.py : which circuit gets the next worker
# ----------------------------------------------------------------------------
from typing import NamedTuple

from lucap.files import finite


class Demand(NamedTuple):
    key: object
    work: float         # seconds of the benches waiting on the circuit
    holders: int        # workers that hold the circuit
    urgent: bool = False


def is_time(value):
    return finite(value) and value >= 0


def gains(work, holders, parse):
    """Whether one more worker shortens a circuit's work. A circuit that no worker holds needs one. With h
    holders another pays for its parse P only when W / h > P + W / (h + 1), that is W > P h (h + 1)."""
    return not holders or work > parse * holders * (holders + 1)


def wanted(demands, parse):
    """The key of the circuit that most needs one more worker, or None.

    Of the circuits that gain, the one that would take longest as it stands goes first (P + W unheld,
    W / h held), so the largest circuit of a run is not left to one worker while small ones are started.
    A circuit with an urgent bench waiting goes before every other. A tie goes to the first demand.
    """
    if not is_time(parse):
        raise ValueError(f"a parse of {parse!r} s is not a time")
    best, best_rank = None, None
    for demand in demands:
        if not is_time(demand.work):
            raise ValueError(f"circuit {demand.key}: {demand.work!r} s of work is not a time")
        if isinstance(demand.holders, bool) or not isinstance(demand.holders, int) or demand.holders < 0:
            raise ValueError(f"circuit {demand.key}: {demand.holders!r} holders is not a count")
        if not gains(demand.work, demand.holders, parse):
            continue
        length = demand.work / demand.holders if demand.holders else parse + demand.work
        rank = (demand.urgent, length)
        if best_rank is None or rank > best_rank:
            best, best_rank = demand.key, rank
    return best
