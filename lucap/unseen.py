# ----------------------------------------------------------------------------
# unseen.py : finished tables judged at points no round ran
# ----------------------------------------------------------------------------
import dataclasses
from functools import partial

from lucap import sense, tables
from lucap.engine.pool import gather
from lucap.errors import BenchError

SHARE = 0.05             # a table misses an unseen point by more than this share of the simulated value
FLOOR = 2e-12            # and by more than this many seconds
SHARES = (0.25, 0.75)    # of every interval of both axes, so off every grid line and never a cell centre
KIND = "unseen"          # the bench kind, so that the run report gives these benches apart


def points(transitions, loads):
    """(transition, load) at one quarter and three quarters of every interval of both axes, crossed."""
    found = []
    for low, high in zip(transitions, transitions[1:]):
        for t in (low + share * (high - low) for share in SHARES):
            for left, right in zip(loads, loads[1:]):
                found += [(t, left + share * (right - left)) for share in SHARES]
    return found


def misses(interpolated, simulated):
    """(error, bound) of a table value against the simulated one; it misses when error exceeds bound."""
    return tables.misses(interpolated, simulated, SHARE, FLOOR)


def worst(found, name, error, bound, what):
    """found with name's entry replaced when error / bound is greater than the one it holds."""
    held = found.get(name)
    if held is None or error / bound > held[0] / held[1]:
        found[name] = (error, bound, what)
    return found


def judge(sheet, simulated):
    """{table name: (error, bound, where)} of the greatest error over every state, the slowest state and
    every unseen point, and the text of the worst miss, empty when every point is within its bound."""
    found, missed = {}, None
    grids = {state: [sheet.table(state, index) for index in range(len(sheet.names))]
             for state in [*sheet.states, None]}
    for t, l in points(sheet.transitions, sheet.loads):
        values = [(state, simulated[(state, t, l)]) for state in sheet.states]
        values.append((None, tables.slowest(dict(values))))
        for state, figures in values:
            for column, name in enumerate(sheet.names):
                table = tables.interpolate(sheet.transitions, sheet.loads, grids[state][column], t, l)
                error, bound = misses(table, figures[column])
                what = f"{name} {sense.when(state) if state else 'slowest'} at {t * 1e12:.4g} ps, {l * 1e15:.4g} fF"
                worst(found, name, error, bound, what)
                if error > bound and (missed is None or error / bound > missed[0] / missed[1]):
                    missed = (error, bound, what)
    if missed is None:
        return found, ""
    error, bound, what = missed
    return found, (f"unseen point {what}: the table is off by {error * 1e12:.3g} ps against "
                   f"{bound * 1e12:.3g} ps")


class Unseen:
    """Runs a finished sheet's unseen points before handing it on. Nothing found here moves the tables."""

    def __init__(self, pool, finish):
        self.pool, self.finish = pool, finish

    def __call__(self, sheet):
        if sheet.error:
            self.finish(sheet)
            return
        wanted = [(state, t, l) for state in sheet.states for t, l in points(sheet.transitions, sheet.loads)]
        benches = [dataclasses.replace(sheet.bench(state, t, l), kind=KIND) for state, t, l in wanted]
        gather(self.pool, benches, partial(self.arrived, sheet, wanted))

    def arrived(self, sheet, wanted, outcomes):
        if sheet.result.error:
            return
        try:
            simulated = {point: sheet.read(outcome) for point, outcome in zip(wanted, outcomes)}
            sheet.unseen, sheet.error = judge(sheet, simulated)
        except BenchError as error:
            sheet.result.error = str(error)
            return
        self.finish(sheet)
