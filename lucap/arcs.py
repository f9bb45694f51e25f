# ----------------------------------------------------------------------------
# arcs.py : combinational and three-state arcs of a cell
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from functools import partial

from lucap import tables, unseen
from lucap.benches import EdgeKey, three_state_bench, timing_bench
from lucap.errors import BenchError, InputError
from lucap.files import finite

START_LIMIT = 1e-3      # an output to be enabled starts within this share of the swing from the other rail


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
    unseen: dict = field(default_factory=dict)    # table name: (error, bound, what) at unseen points


@dataclass
class Miss:
    pin: str
    output: str
    text: str


EDGES = {True: "rise", False: "fall"}


# ---- bench figures ---------------------------------------------------------
def figure(outcome, name):
    """One figure of a finished bench. A failed bench, or a missing or garbled figure, fails."""
    if not outcome.ok:
        raise BenchError(outcome.failure)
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
    for (pin, output), states in pairs(result).items():
        sheets = []
        arc = Arc(pin, output, result.logic.timing_sense(pin, output))
        finish = judged(pool, result, partial(sheet_done, result, arc, sheets, result.logic))
        positive = dict(states)
        for rising in (True, False):
            bench = partial(combinational_bench, setup, pin, output, rising, positive, result.loads)
            names = (f"cell_{EDGES[rising]}", f"{EDGES[rising]}_transition")
            sheets.append(tables.Sheet(result, pin, output, rising, list(positive), kit_grid(result, output),
                                       finish, bench, read, names))
        for sheet in sheets:
            sheet.run(pool)
    submit_three_state(pool, result, derate)


def combinational_bench(setup, pin, output, rising, positive, loads, state, transition, load):
    """The bench of one table point of a combinational arc, for the output edge rising or falling."""
    key = EdgeKey(pin, state, rising == positive[state])
    return timing_bench(setup, key, output, positive[state], transition, load, loads)


def judged(pool, result, finish):
    """finish, run after the unseen points of a cell whose tables are judged there."""
    return unseen.Unseen(pool, finish) if result.unseen else finish


def sheet_done(result, arc, sheets, logic, sheet):
    """Merge the finished sheets of an arc into its groups, one per side state where the cell's logic is
    given and the when-less one, or leave the arc out with the misses of its sheets."""
    sheet.done = True
    if not all(other.done for other in sheets):
        return
    if errors := [s.error for s in sheets if s.error]:
        kind = "" if arc.timing_type == "combinational" else f"{arc.timing_type}: "
        result.arc_misses.append(Miss(arc.pin, arc.output, kind + "; ".join(errors)))
        return
    arc.added = sum(len(s.transitions) + len(s.loads) - s.base for s in sheets)
    arc.probes = sum(len(s.probed) for s in sheets)
    arc.worst = max((s.worst for s in sheets), key=lambda item: item[0] / item[1])
    for s in sheets:
        for name, found_here in s.unseen.items():
            unseen.worst(arc.unseen, name, *found_here)
    merged = {}
    for s in sheets:
        for state, found in s.groups().items():
            if state is None or logic is not None:
                merged.setdefault(state, {}).update(found)
    for state, found in merged.items():
        group_sense = arc.sense if state is None else logic.timing_sense(arc.pin, arc.output, dict(state))
        arc.groups.append(Group(state, group_sense, found, arc.timing_type))
    arc.groups.sort(key=lambda group: (group.state is not None, group.state or ()))
    result.arcs.append(arc)


# ---- three-state arcs ------------------------------------------------------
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


def three_state_arcs(result):
    """(pin, output, cases, enabling edge rising, grid) of every pin that takes an output to and from high
    impedance, each on the kit's grid of its three-state tables."""
    setup = result.setup
    found = three_state_pairs(result)
    grids = setup.kit.grids(setup.corner, setup.cell, "three_state_enable") if found else {}
    for (pin, output), cases in found.items():
        if output not in grids:
            raise InputError(f"cell {setup.cell.name}: the kit Liberty has no three_state_enable table for "
                             f"{pin} to {output}")
        enabling = {rising for _, rising, _ in cases}
        if len(enabling) != 1:
            raise BenchError(f"{pin} enables {output} on both edges, so its three-state arcs have no sense")
        yield pin, output, cases, enabling.pop(), kit_grid(result, output, grids)


def submit_three_state(pool, result, derate):
    setup = result.setup
    vdd = setup.corner.vdd
    for pin, output, cases, enabling, grid in three_state_arcs(result):
        for enable in (True, False):
            sheets = []
            kind = "three_state_enable" if enable else "three_state_disable"
            enable_sense = "positive_unate" if enabling else "negative_unate"
            other_sense = "negative_unate" if enabling else "positive_unate"
            arc = Arc(pin, output, enable_sense if enable else other_sense, timing_type=kind)
            finish = judged(pool, result, partial(sheet_done, result, arc, sheets, None))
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
                sheets.append(tables.Sheet(result, pin, output, out_rising, states, grid, finish, bench, read, names))
            for sheet in sheets:
                sheet.run(pool)
