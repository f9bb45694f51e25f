# ----------------------------------------------------------------------------
# arcs.py : combinational arcs, their tables and grid refinement
# ----------------------------------------------------------------------------
import dataclasses
from dataclasses import dataclass, field
from functools import partial

from lucap import capacitance, sense, steps, tables
from lucap.capacitance import EdgeKey
from lucap.circuit import EDGE_START, SETTLE, TIME_NODE, edge
from lucap.engine.deck import Bench, number
from lucap.errors import BenchError, InputError
from lucap.files import finite

BEYOND = 0.5            # a table bench stops once its output is this share of the way from the last threshold to the rail
TAIL = 32e-9            # and fails if the output has not got there this long after the input edge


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
    timing_type: str = "combinational"


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    groups: list = field(default_factory=list)
    timing_type: str = "combinational"
    added: int = 0          # grid points added by refinement over both output edges
    probes: int = 0
    worst: tuple = ()       # (error, bound, what) of the worst passing probe


@dataclass
class Miss:
    pin: str
    output: str
    text: str


EDGES = {True: "rise", False: "fall"}


# ---- benches ---------------------------------------------------------------
def figure(outcome, name):
    """One figure of a finished bench. A failed bench, or a missing or garbled figure, fails."""
    if not outcome.ok:
        raise BenchError(f"{outcome.label}: {outcome.error} (deck {outcome.deck or 'not written'})")
    value = outcome.figures.get(name)
    if not finite(value):
        raise BenchError(f"{outcome.label}: the {name} figure is {'missing' if value is None else repr(value)}")
    return value


def figures(outcome, derate):
    """(delay, slew) of a finished timing bench."""
    delay, slew = figure(outcome, "delay"), figure(outcome, "slew")
    if not slew > 0:
        raise BenchError(f"{outcome.label}: the slew figure is {slew!r}, not positive")
    # Liberty's transition times derated by slew_derate_from_library give the time between the slew thresholds
    return delay, slew / derate


def found(figures):
    return True


def stopped_transient(preamble, output, rising, level, end, step, commands):
    """(first commands, stages) of a transient that pauses once the output is past level, beyond every
    threshold that the commands measure, and measures there. The pin's own crossing can come later on a
    slow edge, so a second stage runs past the input edge, and a third to the end."""
    last = end + TAIL
    first = (*preamble, f"stop when v({output}) {'>' if rising else '<'} {number(level)}",
             f"tran {number(step)} {number(last)} 0 {number(step)}", *commands)
    stages = (("delete all", f"stop when v({TIME_NODE}) > {number(end + 2 * step)}", "resume", *commands),
              ("delete all", "resume", *commands))
    return first, stages


def timing_bench(setup, key, output, positive, transition, load, loads, cap=None):
    """One edge of a table point: the delay from the pin's threshold to the output's, and the output's
    slew between its slew thresholds, read once the output is past both. The step cap is the corner's
    rule unless given."""
    header, vdd = setup.header, setup.corner.vdd
    wave = edge(header, vdd, transition, key.rising)
    levels = {name: level * vdd for name, level in key.state}
    levels[key.pin] = wave
    preamble = setup.preamble(levels, loads={**loads, output: load})
    end = wave[0][-1]
    cap = steps.cap(setup.corner.name, transition, load) if cap is None else cap
    step = min(cap, end - EDGE_START)
    crossing = capacitance.threshold(header, f"input_threshold_pct_{key.name}") * vdd
    out_rising = key.rising == positive
    out_edge = "rise" if out_rising else "fall"
    target = capacitance.threshold(header, f"output_threshold_pct_{out_edge}") * vdd
    low, high = (share * vdd for share in capacitance.slew_thresholds(header, out_edge))
    # Liberty gives a falling output's slew thresholds as shares of VDD too, so it runs from high to low
    commands = (f"meas tran delay trig v({key.pin}) val={number(crossing)} {key.name}=1 "
                f"targ v({output}) val={number(target)} {out_edge}=1",
                f"meas tran slew trig v({output}) val={number(low if out_rising else high)} {out_edge}=1 "
                f"targ v({output}) val={number(high if out_rising else low)} {out_edge}=1")
    level = high + BEYOND * (vdd - high) if out_rising else low * (1 - BEYOND)
    first, stages = stopped_transient(preamble, output, out_rising, level, end, step, commands)
    label = (f"{setup.cell.short}/{setup.corner.name}/timing/{key.pin}/{output}/{key.name}/{key.state_text()}/"
             f"{transition * 1e12:.6g}ps/{load * 1e15:.6g}fF")
    return Bench(setup.main, first, ("delay", "slew"), label, setup.stamp, stages, found, "timing")


# ---- one output edge of one pin and output ---------------------------------
class Sheet:
    """The tables of one output edge of a pin and output over its states, on one grid that every state and
    the slowest-state table share, refined where a probe misses.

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
        self.left = 0
        self.then = None
        self.predicted = 0                   # rounds cut by the prediction alone
        self.probed = set()
        self.worst = (0.0, 1.0, "")
        self.error = ""
        self.done = False

    def grid_points(self):
        return [(t, l) for t in self.transitions for l in self.loads]

    def probe_points(self):
        return [(t, l) for _, _, t, l in tables.probe_points(self.transitions, self.loads)]

    def run(self, pool, points=None, then=None):
        """Simulate the points (the grid by default) in every state, then call then (predict by default)."""
        points = self.grid_points() if points is None else points
        then = then or self.predict
        wanted = [(state, t, l) for state in self.states for t, l in points if (state, t, l) not in self.asked]
        self.left = len(wanted)
        self.then = then
        for state, t, l in wanted:
            self.asked.add((state, t, l))
            pool.submit(self.bench(state, t, l), partial(self.arrived, pool, (state, t, l)))
        if not wanted:
            then(pool)

    def arrived(self, pool, point, outcome):
        self.left -= 1
        if self.result.error:
            return
        try:
            self.simulated[point] = self.read(outcome)
        except BenchError as error:
            self.result.error = str(error)
            return
        if not self.left:
            self.then(pool)

    def table(self, state, index):
        if state is None:
            return [[tables.slowest({state: self.simulated[(state, t, l)] for state in self.states})[index]
                     for l in self.loads] for t in self.transitions]
        return [[self.simulated[(state, t, l)][index] for l in self.loads] for t in self.transitions]

    def tables(self):
        return [self.table(state, index) for state in [*self.states, None] for index in range(len(self.names))]

    def predict(self, pool):
        """Cut every interval that the grid's own curvature predicts over the miss level, before any probe
        runs there. The prediction only cuts. An axis with no room left is left to the probes."""
        predicted = {"transition": {}, "load": {}}
        for grid in self.tables():
            along = tables.predictions(self.transitions, self.loads, grid)
            for axis, found in zip(predicted, along):
                for index, ratio in found.items():
                    if ratio > 1:
                        predicted[axis][index] = max(predicted[axis].get(index, 0.0), ratio)
        axes = {"transition": self.transitions, "load": self.loads}
        moved = False
        for axis in axes:
            if predicted[axis] and (cut := tables.refined(axes[axis], predicted[axis])) is not None:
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
        for axis, index, t, l in tables.probe_points(self.transitions, self.loads):
            self.probed.add((t, l))
            for state, values in self.probe_values(t, l):
                for column, grid in enumerate(grids[state]):
                    error, bound = tables.misses(tables.interpolate(self.transitions, self.loads, grid, t, l),
                                                 values[column])
                    what = (f"{self.names[column]} {sense.when(state) if state else 'slowest'} at {t * 1e12:.4g} ps, "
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
        values = [(state, self.simulated[(state, t, l)]) for state in self.states]
        values.append((None, tables.slowest(dict(values))))
        return values

    def groups(self):
        """{state or None: {table name: Table}} of the finished sheet."""
        return {state: {name: Table(self.transitions, self.loads, self.table(state, index))
                        for index, name in enumerate(self.names)} for state in [*self.states, None]}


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


def kit_grid(result, output, grids=None):
    transitions, loads = (grids or result.kit_grids)[output]
    header = result.setup.header
    return (tables.check_axis([t * header.time_unit for t in transitions], f"{output} transition"),
            tables.check_axis([l * header.capacitance_unit for l in loads], f"{output} load"))


def submit_arcs(pool, result):
    """Queue every sheet of a cell whose logic is known; result.arcs and result.arc_misses fill as they end."""
    setup = result.setup
    derate = float(setup.header.attributes.get("slew_derate_from_library", 1.0))
    if not derate > 0:
        raise InputError(f"the Liberty header's slew_derate_from_library is {derate:g}, not positive")
    read = partial(figures, derate=derate)
    function = {output: result.logic.function(output) for output in setup.cell.outputs}
    for (pin, output), states in pairs(result).items():
        sheets = []
        arc = Arc(pin, output, sense.timing_sense(function[output], pin, setup.cell.inputs))
        finish = partial(sheet_done, result, arc, sheets, function[output])
        positive = dict(states)
        for rising in (True, False):
            bench = partial(combinational_bench, setup, pin, output, rising, positive, result.loads)
            names = (f"cell_{EDGES[rising]}", f"{EDGES[rising]}_transition")
            sheets.append(Sheet(result, pin, output, rising, list(positive), kit_grid(result, output), finish,
                                bench, read, names))
        for sheet in sheets:
            sheet.run(pool)
    submit_three_state(pool, result, derate)


def combinational_bench(setup, pin, output, rising, positive, loads, state, transition, load):
    """The bench of one table point of a combinational arc, for the output edge rising or falling."""
    key = EdgeKey(pin, state, rising == positive[state])
    return timing_bench(setup, key, output, positive[state], transition, load, loads)


def sheet_done(result, arc, sheets, function, sheet):
    sheet.done = True
    if not all(other.done for other in sheets):
        return
    if errors := [s.error for s in sheets if s.error]:
        kind = "" if arc.timing_type == "combinational" else f"{arc.timing_type}: "
        result.arc_misses.append(Miss(arc.pin, arc.output, kind + "; ".join(errors)))
        return
    inputs = result.setup.cell.inputs
    arc.added = sum(len(s.transitions) + len(s.loads) - s.base for s in sheets)
    arc.probes = sum(len(s.probed) for s in sheets)
    arc.worst = max((s.worst for s in sheets), key=lambda item: item[0] / item[1])
    merged = {}
    for s in sheets:
        for state, found in s.groups().items():
            if state is None or function is not None:
                merged.setdefault(state, {}).update(found)
    for state, found in merged.items():
        group_sense = arc.sense if state is None else sense.timing_sense(function, arc.pin, inputs, dict(state))
        arc.groups.append(Group(state, group_sense, found, arc.timing_type))
    arc.groups.sort(key=lambda group: (group.state is not None, group.state or ()))
    result.arcs.append(arc)


# ---- three-state arcs ------------------------------------------------------
START_LIMIT = 1e-3      # an output to be enabled starts within this share of the swing from the other rail
DISABLE_MOVE = 0.10     # the disable delay ends when the output has moved this share of the swing
DISABLE_PULL = 1e-4     # siemens of the pull toward the opposite rail that a disabled output follows
DISABLE_STOP = 2 * DISABLE_MOVE   # and its bench stops once the output has moved this share


def three_state_pairs(result):
    """{(pin, output): [(state, enabling edge rising, driven level)]} of every pin that takes an output
    between high impedance and a driven level, in some side state."""
    cell, logic = result.setup.cell, result.logic
    found = {}
    for pin in cell.inputs:
        for output in cell.outputs:
            for state in logic.states(pin):
                low, high = (logic.level(output, {**state, pin: level}) for level in (0, 1))
                if (low == "z") != (high == "z"):
                    driven = high if low == "z" else low
                    found.setdefault((pin, output), []).append((tuple(state.items()), low == "z", driven))
    return found


def three_state_bench(setup, pin, output, state, enabling, driven, enable, transition, load, loads, cap=None):
    """One edge of a three-state arc. enable: the output is held at the other rail by a pull that lets go
    at the pin's edge, and the delay runs to its output threshold. Else the output is driven at the start,
    a pull toward the other rail engages at the edge, and the delay runs until it has moved DISABLE_MOVE."""
    vdd, header = setup.corner.vdd, setup.header
    rising = enabling if enable else not enabling
    wave = edge(header, vdd, transition, rising)
    levels = {name: level * vdd for name, level in state}
    levels[pin] = wave
    other = (1 - driven) * vdd
    if enable:
        control = ([0.0, EDGE_START, EDGE_START + SETTLE], [1.0, 1.0, 0.0])
    else:
        control = ([0.0, EDGE_START, EDGE_START + SETTLE], [0.0, 0.0, DISABLE_PULL])
    preamble = setup.preamble(levels, loads={**loads, output: load}, driven={output: other},
                              conductance={output: control})
    in_edge = "rise" if rising else "fall"
    crossing = capacitance.threshold(header, f"input_threshold_pct_{in_edge}") * vdd
    out_rising = driven == 1 if enable else driven == 0
    out_edge = "rise" if out_rising else "fall"
    if enable:
        target = capacitance.threshold(header, f"output_threshold_pct_{out_edge}") * vdd
        low, high = (share * vdd for share in capacitance.slew_thresholds(header, out_edge))
        ends = [f"meas tran slew trig v({output}) val={number(low if out_rising else high)} {out_edge}=1 "
                f"targ v({output}) val={number(high if out_rising else low)} {out_edge}=1"]
        names = ["start", "delay", "slew"]
    else:
        target = (DISABLE_MOVE if out_rising else 1 - DISABLE_MOVE) * vdd
        ends = []
        names = ["start", "delay"]
    end = wave[0][-1]
    cap = steps.cap(setup.corner.name, transition, load) if cap is None else cap
    step = min(cap, end - EDGE_START)
    commands = (f"meas tran start find v({output}) at={number(EDGE_START)}",
                f"meas tran delay trig v({pin}) val={number(crossing)} {in_edge}=1 "
                f"targ v({output}) val={number(target)} {out_edge}=1", *ends)
    if enable:
        level = high + BEYOND * (vdd - high) if out_rising else low * (1 - BEYOND)
    else:
        level = (DISABLE_STOP if out_rising else 1 - DISABLE_STOP) * vdd
    first, stages = stopped_transient(preamble, output, out_rising, level, end, step, commands)
    kind = "enable" if enable else "disable"
    label = (f"{setup.cell.short}/{setup.corner.name}/{kind}/{pin}/{output}/{out_edge}/{sense.when(state)}/"
             f"{transition * 1e12:.6g}ps/{load * 1e15:.6g}fF")
    return Bench(setup.main, first, tuple(names), label, setup.stamp, stages, found, kind)


def three_state_point(setup, pin, output, enabling, driven, enable, loads, state, transition, load):
    return three_state_bench(setup, pin, output, state, enabling, driven, enable, transition, load, loads)


def three_state_figures(outcome, derate, rail, vdd, enable):
    """(delay, slew) of an enable bench, (delay,) of a disable bench. An enabled output must start within
    START_LIMIT of the swing from the other rail, and a disabled one from its driven rail."""
    check_start(figure(outcome, "start"), rail, vdd, outcome.label)
    return figures(outcome, derate) if enable else (figure(outcome, "delay"),)


def check_start(level, rail, vdd, label):
    if not abs(level - rail) <= START_LIMIT * vdd:
        raise BenchError(f"{label}: the output starts at {level:.6g} V, {abs(level - rail) / vdd * 100:.3g}% of "
                         f"the swing from the rail at {rail:g} V, beyond {START_LIMIT * 100:g}%")


def submit_three_state(pool, result, derate):
    setup = result.setup
    vdd = setup.corner.vdd
    grids = setup.kit.grids(setup.corner, setup.cell, "three_state_enable")
    for (pin, output), cases in three_state_pairs(result).items():
        if output not in grids:
            raise InputError(f"cell {setup.cell.name}: the kit Liberty has no three_state_enable table for "
                             f"{pin} to {output}")
        enabling = {rising for _, rising, _ in cases}
        if len(enabling) != 1:
            raise BenchError(f"{pin} enables {output} on both edges, so its three-state arcs have no sense")
        enabling = enabling.pop()
        grid = kit_grid(result, output, grids)
        for enable in (True, False):
            sheets = []
            kind = "three_state_enable" if enable else "three_state_disable"
            enable_sense = "positive_unate" if enabling else "negative_unate"
            other_sense = "negative_unate" if enabling else "positive_unate"
            arc = Arc(pin, output, enable_sense if enable else other_sense, timing_type=kind)
            finish = partial(sheet_done, result, arc, sheets, None)
            for driven in (1, 0):
                out_rising = driven == 1 if enable else driven == 0
                states = [state for state, _, level in cases if level == driven]
                if not states:
                    continue
                rail = (1 - driven) * vdd if enable else driven * vdd

                bench = partial(three_state_point, setup, pin, output, enabling, driven, enable, result.loads)
                edge_name = EDGES[out_rising]
                names = ((f"cell_{edge_name}", f"{edge_name}_transition") if enable else (f"cell_{edge_name}",))
                read = partial(three_state_figures, derate=derate, rail=rail, vdd=vdd, enable=enable)
                sheets.append(Sheet(result, pin, output, out_rising, states, grid, finish, bench, read, names))
            for sheet in sheets:
                sheet.run(pool)
