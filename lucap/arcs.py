# ----------------------------------------------------------------------------
# arcs.py : combinational arcs, their tables and grid refinement
# ----------------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass, field
from functools import partial

from lucap import capacitance, sense, tables
from lucap.capacitance import EdgeKey
from lucap.errors import BenchError, InputError

# A step cap of 5 ps, not the pin-charge benches' 2 ps or 1% of the edge, runs a table point about three
# times faster. On nor4b_1 A at ten corner points of its grid the delays moved by at most 0.05 ps and the
# slews by at most 0.35% against 2 ps.
TABLE_STEP = 5e-12


@dataclass
class Table:
    transitions: tuple     # seconds
    loads: tuple           # farads
    values: list           # values[i][j], seconds


@dataclass
class Group:
    """One timing group: a side state with its when, or the slowest state of every one (state None)."""
    state: tuple
    sense: str
    tables: dict = field(default_factory=dict)    # cell_rise, rise_transition, cell_fall, fall_transition


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    groups: list = field(default_factory=list)
    added: int = 0          # grid points added by refinement over both output edges
    probes: int = 0
    worst: tuple = ()       # (error, bound, what) of the worst passing probe


@dataclass
class Miss:
    pin: str
    output: str
    text: str


# ---- benches ---------------------------------------------------------------
def figures(outcome, derate):
    """(delay, slew) of a finished timing bench. A missing or garbled figure fails the bench."""
    if not outcome.ok:
        raise BenchError(f"{outcome.label}: {outcome.error} (deck {outcome.deck or 'not written'})")
    values = []
    for name in ("delay", "slew"):
        value = outcome.figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{outcome.label}: the {name} figure is {'missing' if value is None else repr(value)}")
        values.append(value)
    delay, slew = values
    if not slew > 0:
        raise BenchError(f"{outcome.label}: the slew figure is {slew!r}, not positive")
    # Liberty's transition times derated by slew_derate_from_library give the time between the slew thresholds
    return delay, slew / derate


def timing_bench(setup, key, output, positive, transition, load, loads):
    bench = capacitance.edge_bench(setup, key, "loaded", transition, {**loads, output: load},
                                   sense=(output, positive), max_step=TABLE_STEP, steps_per_edge=1)
    label = (f"{setup.cell.short}/{setup.corner.name}/timing/{key.pin}/{output}/{key.name}/{key.state_text()}/"
             f"{transition * 1e12:.6g}ps/{load * 1e15:.6g}fF")
    return dataclasses.replace(bench, label=label)


# ---- one output edge of one pin and output ---------------------------------
class Sheet:
    """The tables of one output edge of a pin and output over its sensitising states, on one grid that
    every state and the slowest-state table share, refined where a probe misses."""

    def __init__(self, result, pin, output, rising, states, grid, derate, finished):
        self.result, self.pin, self.output, self.rising = result, pin, output, rising
        self.states = states                 # [(state tuple, positive)]
        self.transitions, self.loads = grid
        self.base = len(self.transitions) + len(self.loads)
        self.derate, self.finished = derate, finished
        self.simulated = {}                  # (state, transition, load): (delay, slew)
        self.asked = set()
        self.left = 0
        self.probed = set()
        self.worst = (0.0, 1.0, "")
        self.error = ""
        self.done = False

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    def points(self):
        grid = [(t, l) for t in self.transitions for l in self.loads]
        return grid + [(t, l) for _, _, t, l in tables.probe_points(self.transitions, self.loads)]

    def run(self, pool):
        setup = self.result.setup
        wanted = [(state, t, l) for state, _ in self.states for t, l in self.points()
                  if (state, t, l) not in self.asked]
        self.left = len(wanted)
        for state, t, l in wanted:
            self.asked.add((state, t, l))
            positive = dict(self.states)[state]
            key = EdgeKey(self.pin, state, self.rising == positive)
            bench = timing_bench(setup, key, self.output, positive, t, l, self.result.loads)
            pool.submit(bench, partial(self.arrived, pool, (state, t, l)))
        if not wanted:
            self.judge(pool)

    def arrived(self, pool, point, outcome):
        self.left -= 1
        if self.result.error:
            return
        try:
            self.simulated[point] = figures(outcome, self.derate)
        except BenchError as error:
            self.result.error = str(error)
            return
        if not self.left:
            self.judge(pool)

    def table(self, state, index):
        return [[self.simulated[(state, t, l)][index] for l in self.loads] for t in self.transitions]

    def slowest_table(self, index):
        return [[tables.slowest({state: self.simulated[(state, t, l)] for state, _ in self.states})[index]
                 for l in self.loads] for t in self.transitions]

    def judge(self, pool):
        grids = {state: (self.table(state, 0), self.table(state, 1)) for state, _ in self.states}
        grids[None] = (self.slowest_table(0), self.slowest_table(1))
        missed = {"transition": {}, "load": {}}
        worst_miss = {"transition": None, "load": None}
        for axis, index, t, l in tables.probe_points(self.transitions, self.loads):
            self.probed.add((t, l))
            for state, values in self.probe_values(t, l):
                for column, grid in enumerate(grids[state]):
                    error, bound = tables.misses(tables.interpolate(self.transitions, self.loads, grid, t, l),
                                                 values[column])
                    name = f"{self.edge}_transition" if column else f"cell_{self.edge}"
                    what = (f"{name} {sense.when(state) if state else 'slowest'} at {t * 1e12:.4g} ps, "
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
                axes[axis] = tables.refined(axes[axis], missed[axis])
                if axes[axis] is None:
                    error, bound, what = worst_miss[axis]
                    self.error = (f"{what}: interpolation off by {error * 1e12:.3g} ps against {bound * 1e12:.3g} ps "
                                  f"with {tables.AXIS_POINTS} points on the {axis} axis")
                    self.finished(self)
                    return
        self.transitions, self.loads = axes["transition"], axes["load"]
        self.run(pool)

    def probe_values(self, t, l):
        """(state or None, (delay, slew)) simulated at a probe, for every state and the slowest."""
        values = [(state, self.simulated[(state, t, l)]) for state, _ in self.states]
        values.append((None, tables.slowest(dict(values))))
        return values

    def groups(self):
        """{state or None: {table name: Table}} of the finished sheet."""
        names = (f"cell_{self.edge}", f"{self.edge}_transition")
        out = {}
        for state, _ in self.states:
            out[state] = {name: Table(self.transitions, self.loads, self.table(state, index))
                          for index, name in enumerate(names)}
        out[None] = {name: Table(self.transitions, self.loads, self.slowest_table(index))
                     for index, name in enumerate(names)}
        return out


# ---- arcs of a cell --------------------------------------------------------
def pairs(result):
    """{(pin, output): [(state tuple, positive)]} of every sensitising pin, output and side state."""
    cell, logic = result.setup.cell, result.logic
    found = {}
    for pin in cell.inputs:
        for output in cell.outputs:
            for state in logic.states(pin):
                direction = logic.sense(pin, output, state)
                if direction:
                    found.setdefault((pin, output), []).append((tuple(state.items()), direction == "positive"))
    return found


def kit_grid(result, output):
    transitions, loads = result.kit_grids[output]
    header = result.setup.header
    return (tables.check_axis([t * header.time_unit for t in transitions], f"{output} transition"),
            tables.check_axis([l * header.capacitance_unit for l in loads], f"{output} load"))


def submit_arcs(pool, result):
    """Queue every sheet of a cell whose logic is known; result.arcs and result.arc_misses fill as they end."""
    derate = float(result.setup.header.attributes.get("slew_derate_from_library", 1.0))
    if not derate > 0:
        raise InputError(f"the Liberty header's slew_derate_from_library is {derate:g}, not positive")
    function = {output: result.logic.function(output) for output in result.setup.cell.outputs}
    for (pin, output), states in pairs(result).items():
        sheets = []
        arc = Arc(pin, output, sense.timing_sense(function[output], pin, result.setup.cell.inputs))
        finish = partial(sheet_done, result, arc, sheets, function[output])
        for rising in (True, False):
            sheets.append(Sheet(result, pin, output, rising, states, kit_grid(result, output), derate, finish))
        for sheet in sheets:
            sheet.run(pool)


def sheet_done(result, arc, sheets, function, sheet):
    sheet.done = True
    if not all(other.done for other in sheets):
        return
    if errors := [s.error for s in sheets if s.error]:
        result.arc_misses.append(Miss(arc.pin, arc.output, "; ".join(errors)))
        return
    inputs = result.setup.cell.inputs
    arc.added = sum(len(s.transitions) + len(s.loads) - s.base for s in sheets)
    arc.probes = sum(len(s.probed) for s in sheets)
    arc.worst = max((s.worst for s in sheets), key=lambda item: item[0] / item[1])
    merged = {}
    for s in sheets:
        for state, found in s.groups().items():
            merged.setdefault(state, {}).update(found)
    for state, found in merged.items():
        group_sense = arc.sense if state is None else sense.timing_sense(function, arc.pin, inputs, dict(state))
        arc.groups.append(Group(state, group_sense, found))
    arc.groups.sort(key=lambda group: (group.state is not None, group.state or ()))
    result.arcs.append(arc)

