# ----------------------------------------------------------------------------
# tables.py : NLDM tables, bilinear interpolation and grid refinement
# ----------------------------------------------------------------------------
import bisect
import math
from dataclasses import dataclass
from functools import partial

from lucap.engine.pool import gather
from lucap.errors import BenchError, InputError
from lucap.files import finite
from lucap.sense import when

MISS_SHARE = 0.02        # a probe misses when it is off by more than this share of the simulated value
MISS_FLOOR = 0.8e-12     # and by more than this many seconds
AXIS_POINTS = 20         # refinement stops adding points to an axis that holds this many


@dataclass
class Table:
    transitions: tuple     # seconds
    loads: tuple           # farads
    values: list           # values[i][j], seconds


# ---- grids -----------------------------------------------------------------
def check_axis(axis, what):
    """An index: at least two finite points in strictly rising order."""
    if len(axis) < 2:
        raise InputError(f"the {what} index holds {len(axis)} point(s), fewer than two")
    for point in axis:
        if not finite(point):
            raise InputError(f"the {what} index holds {point!r}, which is not a finite number")
    for low, high in zip(axis, axis[1:]):
        if not low < high:
            raise InputError(f"the {what} index does not rise at {low:g}, {high:g}")
    return tuple(axis)


def interval(axis, value):
    """The index of the interval that holds value, the last one for its upper end."""
    if not axis[0] <= value <= axis[-1]:
        raise InputError(f"{value:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def interpolate(transitions, loads, values, transition, load):
    """Bilinear interpolation of values[i][j] (transition i, load j) inside the grid."""
    i, j = interval(transitions, transition), interval(loads, load)
    t0, t1, l0, l1 = transitions[i], transitions[i + 1], loads[j], loads[j + 1]
    u, v = (transition - t0) / (t1 - t0), (load - l0) / (l1 - l0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def probe_points(transitions, loads):
    """(axis, interval, transition, load) at the middle of every interval of each axis, on every grid line
    of the other axis. On a grid line the bilinear value is a linear interpolation, whose error under
    constant curvature is largest at the middle. A probe lies on a grid line, so it is never the centre of
    a grid cell, where signoff judges between points, however the grid is refined later."""
    points = []
    for i in range(len(transitions) - 1):
        middle = (transitions[i] + transitions[i + 1]) / 2
        points += [("transition", i, middle, load) for load in loads]
    for j in range(len(loads) - 1):
        middle = (loads[j] + loads[j + 1]) / 2
        points += [("load", j, transition, middle) for transition in transitions]
    return points


# ---- prediction from the grid ----------------------------------------------
def curvature(x, y):
    """The second derivative through three points of a line, from their divided differences."""
    for value in (*x, *y):
        if not finite(value):
            raise BenchError(f"the grid holds {value!r}, not a finite number")
    if not x[0] < x[1] < x[2]:
        raise BenchError(f"the points {x[0]:g}, {x[1]:g}, {x[2]:g} do not rise")
    return 2 * ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])


def line_predictions(axis, values):
    """{interval: ratio} of one grid line: the error that linear interpolation makes at the middle of each
    interval under the curvature of its neighbouring points, |f''| h^2 / 8, over the miss level there.
    An interval with neighbours on both sides takes the mean of its two curvatures, which are centred on
    its two ends; the greater of them over-predicts on the far side of a knee and cut intervals that
    passed."""
    if len(axis) != len(values):
        raise BenchError(f"a grid line of {len(axis)} points holds {len(values)} values")
    if len(axis) < 3:
        return {}
    bends = [curvature(axis[k - 1:k + 2], values[k - 1:k + 2]) for k in range(1, len(axis) - 1)]
    found = {}
    for index in range(len(axis) - 1):
        near = [abs(bends[k - 1]) for k in (index, index + 1) if 1 <= k <= len(axis) - 2]
        width = axis[index + 1] - axis[index]
        error = sum(near) / len(near) * width ** 2 / 8
        middle = (values[index] + values[index + 1]) / 2
        found[index] = error / max(MISS_SHARE * abs(middle), MISS_FLOOR)
    return found


def predictions(transitions, loads, grid):
    """({interval: worst ratio} of the transition axis over every load line, the same of the load axis
    over every transition line) of one table values[i][j]."""
    along = {"transition": {}, "load": {}}
    for j in range(len(loads)):
        line = line_predictions(transitions, [grid[i][j] for i in range(len(transitions))])
        for index, ratio in line.items():
            along["transition"][index] = max(along["transition"].get(index, 0.0), ratio)
    for i in range(len(transitions)):
        for index, ratio in line_predictions(loads, grid[i]).items():
            along["load"][index] = max(along["load"].get(index, 0.0), ratio)
    return along["transition"], along["load"]


def misses(interpolated, simulated, share=MISS_SHARE, floor=MISS_FLOOR):
    """How far an interpolated value is off, as (error, bound); it misses when error exceeds bound, the
    greater of share of the simulated value and floor."""
    for value, what in ((interpolated, "interpolated"), (simulated, "simulated")):
        if not finite(value):
            raise BenchError(f"the {what} value {value!r} is not a finite number")
    return abs(interpolated - simulated), max(share * abs(simulated), floor)


def parts(ratio):
    """How many parts a missed interval is cut into. Linear interpolation's error falls with the square of
    the interval, so a probe that misses by ratio times its bound needs about sqrt(ratio) parts."""
    if not ratio > 1:
        raise BenchError(f"an interval that passed (ratio {ratio:g}) is not cut")
    return max(2, math.ceil(math.sqrt(ratio)))


def cut(low, high, count):
    """The count - 1 points that cut an interval into count parts of equal ratio on a positive axis, else
    of equal width. The kit's grids are geometric, and the delay bends most near their low ends."""
    if low > 0:
        return [low * (high / low) ** (part / count) for part in range(1, count)]
    return [low + (high - low) * part / count for part in range(1, count)]


def refined(axis, misses):
    """The axis with each missed interval cut, {interval: worst ratio}, within AXIS_POINTS points. The
    worst intervals are cut first; None when the axis has no room for any cut."""
    room = AXIS_POINTS - len(axis)
    if room <= 0:
        return None
    added = []
    for index, ratio in sorted(misses.items(), key=lambda item: (-item[1], item[0])):
        count = min(parts(ratio), room - len(added) + 1)
        if count < 2:
            break
        added += cut(axis[index], axis[index + 1], count)
    return tuple(sorted(set(axis) | set(added)))


# ---- slowest side state ----------------------------------------------------
def slowest(states):
    """The figures of a when-less arc from {state: (delay, slew)}: the greatest delay over the states and
    the greatest slew. Each is taken alone, because the state of the greatest delay can change between grid
    points, and a slew that followed it would step there and never interpolate."""
    if not states:
        raise BenchError("no side state has a value")
    for state, values in states.items():
        for value in values:
            if not finite(value):
                raise BenchError(f"state {state} has the value {value!r}, not a finite number")
    columns = {len(values) for values in states.values()}
    if len(columns) != 1:
        raise BenchError("the side states hold different numbers of figures")
    return tuple(max(values[index] for values in states.values()) for index in range(columns.pop()))


# ---- one output edge of one pin and output ---------------------------------
class Sheet:
    """The tables of one output edge of a pin and output over its states, on one grid that every state and
    the slowest-state table share, refined where the grid's own curvature predicts a miss or a probe finds
    one.

    bench(state, transition, load) makes the bench of a point, read(outcome) gives its figures, one per
    table name in names.
    """

    def __init__(self, result, pin, output, rising, states, grid, finished, bench, read, names):
        self.result, self.pin, self.output, self.rising = result, pin, output, rising
        self.states = states                 # [state tuple]
        self.transitions, self.loads = grid
        self.base = len(self.transitions) + len(self.loads)
        self.finished, self.bench, self.read, self.names = finished, bench, read, names
        self.simulated = {}                  # (state, transition, load): figures
        self.asked = set()
        self.predicted = 0                   # rounds cut by the prediction alone
        self.probed = set()
        self.unseen = {}                     # table name: (error, bound, where) at unseen points
        self.worst = (0.0, 1.0, "")
        self.error = ""
        self.done = False

    def grid_points(self):
        return [(t, l) for t in self.transitions for l in self.loads]

    def probe_points(self):
        return [(t, l) for _, _, t, l in probe_points(self.transitions, self.loads)]

    def run(self, pool, points=None, then=None):
        """Simulate the points (the grid by default) in every state, then call then (predict by default)."""
        points = self.grid_points() if points is None else points
        wanted = [(state, t, l) for state in self.states for t, l in points if (state, t, l) not in self.asked]
        self.asked.update(wanted)
        gather(pool, [self.bench(*point) for point in wanted],
               partial(self.arrived, pool, wanted, then or self.predict))

    def arrived(self, pool, points, then, outcomes):
        if self.result.error:
            return
        try:
            for point, outcome in zip(points, outcomes):
                self.simulated[point] = self.read(outcome)
        except BenchError as error:
            self.result.error = str(error)
            return
        then(pool)

    def table(self, state, index):
        if state is None:
            return [[slowest({state: self.simulated[(state, t, l)] for state in self.states})[index]
                     for l in self.loads] for t in self.transitions]
        return [[self.simulated[(state, t, l)][index] for l in self.loads] for t in self.transitions]

    def tables(self):
        return [self.table(state, index) for state in [*self.states, None] for index in range(len(self.names))]

    def predict(self, pool):
        """Cut every interval that the grid's own curvature predicts over the miss level, before any probe
        runs there. The prediction only cuts. An axis with no room left is left to the probes."""
        predicted = {"transition": {}, "load": {}}
        for grid in self.tables():
            along = predictions(self.transitions, self.loads, grid)
            for axis, found in zip(predicted, along):
                for index, ratio in found.items():
                    if ratio > 1:
                        predicted[axis][index] = max(predicted[axis].get(index, 0.0), ratio)
        axes = {"transition": self.transitions, "load": self.loads}
        moved = False
        for axis in axes:
            if predicted[axis] and (cut := refined(axes[axis], predicted[axis])) is not None:
                axes[axis], moved = cut, True
        if moved:
            self.predicted += 1
            self.transitions, self.loads = axes["transition"], axes["load"]
            self.run(pool)
        else:
            self.run(pool, self.probe_points(), self.judge)

    def judge(self, pool):
        grids = {state: [self.table(state, index) for index in range(len(self.names))]
                 for state in [*self.states, None]}
        missed = {"transition": {}, "load": {}}
        worst_miss = {"transition": None, "load": None}
        for axis, index, t, l in probe_points(self.transitions, self.loads):
            self.probed.add((t, l))
            for state, values in self.probe_values(t, l):
                for column, grid in enumerate(grids[state]):
                    error, bound = misses(interpolate(self.transitions, self.loads, grid, t, l), values[column])
                    what = (f"{self.names[column]} {when(state) if state else 'slowest'} at {t * 1e12:.4g} ps, "
                            f"{l * 1e15:.4g} fF")
                    ratio = error / bound
                    if ratio > 1:
                        missed[axis][index] = max(missed[axis].get(index, 0.0), ratio)
                        if worst_miss[axis] is None or ratio > worst_miss[axis][0] / worst_miss[axis][1]:
                            worst_miss[axis] = (error, bound, what)
                    elif ratio > self.worst[0] / self.worst[1]:
                        self.worst = (error, bound, what)
        if not missed["transition"] and not missed["load"]:
            self.finished(self)
            return
        axes = {"transition": self.transitions, "load": self.loads}
        for axis in axes:
            if missed[axis]:
                axes[axis] = refined(axes[axis], missed[axis])
                if axes[axis] is None:
                    error, bound, what = worst_miss[axis]
                    self.error = (f"{what}: interpolation off by {error * 1e12:.3g} ps against {bound * 1e12:.3g} ps "
                                  f"with {AXIS_POINTS} points on the {axis} axis")
                    self.finished(self)
                    return
        self.transitions, self.loads = axes["transition"], axes["load"]
        self.run(pool)

    def probe_values(self, t, l):
        """(state or None, (delay, slew)) simulated at a probe, for every state and the slowest."""
        values = [(state, self.simulated[(state, t, l)]) for state in self.states]
        values.append((None, slowest(dict(values))))
        return values

    def groups(self):
        """{state or None: {table name: Table}} of the finished sheet."""
        return {state: {name: Table(self.transitions, self.loads, self.table(state, index))
                        for index, name in enumerate(self.names)} for state in [*self.states, None]}
