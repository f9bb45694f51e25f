# ----------------------------------------------------------------------------
# characterise.py : a cell list at its corners, from benches to records
# ----------------------------------------------------------------------------
import sys
import time
from dataclasses import dataclass, field
from functools import partial

from lucap import arcs, benches, capacitance, fit, logic
from lucap.benches import EdgeKey, edge_bench
from lucap.capacitance import EdgeRecord
from lucap.circuit import Setup
from lucap.engine.pool import gather
from lucap.errors import BenchError, LucapError


@dataclass
class CellResult:
    setup: Setup
    logic: "logic.Logic" = None
    records: list = field(default_factory=list)
    summaries: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)      # three-state output summaries, driver off
    transition: float = None
    loads: dict = field(default_factory=dict)
    other_loads: dict = field(default_factory=dict)  # output: the other end of its fit load interval
    grid: tuple = ()                                 # the kit's transition grid of the cell, in seconds
    edges: dict = field(default_factory=dict)        # (EdgeKey, kind): figures of a closed full window
    fits: dict = field(default_factory=dict)         # (pin, rising): GroupFit
    kit_grids: dict = field(default_factory=dict)    # output: the kit's (transitions, loads) in header units
    arcs: list = field(default_factory=list)         # arcs.Arc
    arc_misses: list = field(default_factory=list)   # arcs.Miss of arcs left out
    unseen: bool = False                             # tables judged at unseen points once finished
    model_checks: set = field(default_factory=set)   # parameter-check lines of the cell's circuits
    error: str = ""

    @property
    def ok(self):
        return not self.error


def reference_point(kit, setup, grids=None):
    grids = grids or kit.grids(setup.corner, setup.cell)
    scale = setup.header.time_unit
    load_scale = setup.header.capacitance_unit
    first = grids[setup.cell.outputs[0]][0]
    transition = capacitance.nearest(first, capacitance.REFERENCE_TRANSITION / scale) * scale
    loads = {output: capacitance.nearest(grids[output][1], capacitance.REFERENCE_LOAD / load_scale) * load_scale
             for output in setup.cell.outputs}
    return transition, loads


def other_loads(setup, grids):
    """Each output's other end of the grid interval that holds REFERENCE_LOAD, whose nearer end is its
    reference load. The fit runs at both ends, because a switching output's load moves the Miller
    charge that reaches the pin before its 50% crossing."""
    load_scale = setup.header.capacitance_unit
    target = capacitance.REFERENCE_LOAD / load_scale
    ends = {}
    for output in setup.cell.outputs:
        pair = capacitance.interval(grids[output][1], target)
        reference = capacitance.nearest(grids[output][1], target)
        ends[output] = (pair[1] if pair[0] == reference else pair[0]) * load_scale
    return ends


def transition_grid(kit, setup, grids=None):
    """The kit's input transition grid of the cell's first output, in seconds."""
    grids = grids or kit.grids(setup.corner, setup.cell)
    return tuple(point * setup.header.time_unit for point in grids[setup.cell.outputs[0]][0])


def edge_keys(result):
    """Every pin, side state and edge; three-state outputs in each state that floats them."""
    cell, table = result.setup.cell, result.logic
    keys = []
    for pin in cell.inputs:
        for state in table.states(pin):
            for rising in (True, False):
                keys.append(EdgeKey(pin, tuple(state.items()), rising))
    for output in cell.outputs:
        for vector in table.floats(output):
            for rising in (True, False):
                keys.append(EdgeKey(output, tuple(zip(cell.inputs, vector)), rising))
    return keys


def sensitised(result, key):
    if key.pin not in result.setup.cell.inputs:
        return None
    for output in result.setup.cell.outputs:
        sense = result.logic.sense(key.pin, output, dict(key.state))
        if sense:
            return output, sense == "positive"
    return None


def run_logic(pool, setups):
    """The results of each setup's DC benches, in the order logic.benches gives them."""
    plans = [logic.benches(setup) for setup in setups]
    outcomes = pool.run([bench for benches in plans for bench in benches])
    out, at = [], 0
    for benches in plans:
        out.append(outcomes[at:at + len(benches)])
        at += len(benches)
    return out


def edge_outcome(outcome):
    """(figures, error) of one finished edge bench; error is empty when its full window closed."""
    if not outcome.ok:
        return None, outcome.failure
    try:
        reason = benches.full_window(outcome.figures)
    except BenchError as error:
        return None, f"{outcome.label}: {error}"
    if reason is not None:
        tail = outcome.figures["window_tail"]
        return None, f"{outcome.label}: the full window did not close after {tail * 1e9:g} ns: {reason}"
    return outcome.figures, ""


def submit_edges(pool, result):
    """Queue every edge bench of a cell whose logic is known: loaded, held and breakdown. The fit of each
    pin and edge follows once the loaded benches of all its states are in."""
    inputs = result.setup.cell.inputs
    groups = {}
    for key in edge_keys(result):
        groups.setdefault((key.pin, key.rising), []).append(key)
    for keys in groups.values():
        loaded = [(key, "loaded") for key in keys]
        static = [(key, kind) for key in keys if key.pin in inputs for kind in ("held", "breakdown")]
        gather(pool, edge_benches(result, loaded), partial(loaded_done, pool, result, FitGroup(result, keys), loaded))
        gather(pool, edge_benches(result, static), partial(edges_done, result, static))


def edge_benches(result, places):
    return [edge_bench(result.setup, key, kind, result.transition, result.loads, sense=sensitised(result, key))
            for key, kind in places]


def edges_done(result, places, outcomes):
    """Keep the figures of each (key, kind) place whose full window closed; the first that did not fails
    the cell. True while the cell has not failed."""
    checked(result, outcomes)
    for place, outcome in zip(places, outcomes):
        figures, error = edge_outcome(outcome)
        if error:
            result.error = result.error or error
            return False
        result.edges[place] = figures
    return result.ok


def loaded_done(pool, result, group, places, outcomes):
    if edges_done(result, places, outcomes):
        group.start(pool)


# ---- fit under a resistive drive -------------------------------------------
class FitGroup:
    """The fit of one pin and edge over its side states: a first pass from the stiff-ramp nominal, a
    second only where the solved span leaves the first pass's R values, and one pass more where a
    state's curve turns over the span."""

    def __init__(self, result, keys):
        self.result, self.keys = result, keys
        self.ends = [result.loads]
        if keys[0].pin in result.setup.cell.inputs and result.other_loads:
            self.ends.append(result.other_loads)
        self.groups = {key.state_text(): [self.curve(key, end) for end in range(len(self.ends))] for key in keys}
        self.measured = {name: {} for names in self.groups.values() for name in names}
        self.stiff = {}
        self.seed = None
        self.passes = 0
        self.extra = []

    def start(self, pool):
        vdd = self.result.setup.corner.vdd
        for key in self.keys:
            swing = vdd if key.rising else -vdd
            self.stiff[key] = capacitance.capacitances(self.result.edges[(key, "loaded")], swing)[0]
        try:
            self.seed = max(fit.positive(value, f"the stiff-ramp delay capacitance of {key.pin} {key.name} "
                                                f"{key.state_text()}") for key, value in self.stiff.items())
            ohms = fit.fit_resistances(self.result.grid, self.result.transition, self.seed, self.seed)
        except LucapError as error:
            self.fail(str(error))
            return
        self.passes += 1
        self.run(pool, ohms)

    def curve(self, key, end):
        """A state's curve at the reference load keeps the state's name, the other gets its loads."""
        if not end:
            return key.state_text()
        loads = ", ".join(f"{output} {load * 1e15:.4g} fF" for output, load in self.ends[end].items())
        return f"{key.state_text()} at {loads}"

    def run(self, pool, resistances):
        points = [(key, end, ohms) for key in self.keys for end in range(len(self.ends)) for ohms in resistances]
        benches = [fit.step_bench(self.result.setup, key, ohms, self.ends[end], self.stiff[key],
                                  "/at_other_load" if end else "")
                   for key, end, ohms in points]
        gather(pool, benches, partial(self.done, pool, points))

    def done(self, pool, points, outcomes):
        for (key, end, ohms), outcome in zip(points, outcomes):
            if not outcome.ok:
                self.fail(outcome.failure)
            else:
                try:
                    self.measured[self.curve(key, end)][ohms] = fit.effective_capacitance(outcome.figures, ohms)
                except BenchError as error:
                    self.fail(f"{outcome.label}: {error}")
        if self.result.error:
            return
        try:
            found, further = fit.solve(self.result.transition, self.seed, self.measured, self.passes,
                                       self.result.grid, self.extra, self.groups)
        except LucapError as error:
            self.fail(str(error))
            return
        if found is None:
            self.passes += 1
            self.run(pool, further)
            return

        # a curve that turns gets one pass at the middle of the intervals around its turn, and is then
        # taken as it stands
        further = [] if self.extra else fit.turn_resistances(found)
        if further:
            self.extra = further
            self.run(pool, further)
        else:
            self.result.fits[(self.keys[0].pin, self.keys[0].rising)] = found

    def fail(self, error):
        key = self.keys[0]
        self.result.error = self.result.error or f"fit of {key.pin} {key.name}: {error}"


def checked(result, outcomes):
    """Add the parameter-check lines recorded for each outcome's circuit to the cell's set. The logic
    benches run on the main circuit and the edges on both, so together they give the lines of both."""
    for outcome in outcomes:
        result.model_checks.update(outcome.checks)


def logic_done(pool, result, outcomes):
    checked(result, outcomes)
    try:
        result.logic = logic.discover(result.setup, outcomes)
    except BenchError as error:
        result.error = str(error)
        return
    submit_edges(pool, result)
    try:
        arcs.submit_arcs(pool, result)
    except LucapError as error:
        result.error = result.error or str(error)


# ---- progress --------------------------------------------------------------
def to_stderr(line):
    print(line, file=sys.stderr)


class Progress:
    """Counts the benches and cells of a run; a line every STEP finished benches and one per finished cell."""

    STEP = 500

    def __init__(self, say=to_stderr):
        self.say = say
        self.start = time.monotonic()
        self.submitted = 0
        self.done = 0
        self.cells = 0
        self.cells_done = 0

    def counts(self):
        seconds = time.monotonic() - self.start
        return (f"{self.done} benches finished, {self.submitted - self.done} queued, "
                f"{self.cells_done} of {self.cells} cells finished, {seconds:.0f} s")

    def step(self):
        if not self.done % self.STEP:
            self.say(f"lucap: {self.counts()}")

    def report(self, result):
        self.cells_done += 1
        state = "done" if result.ok else "failed"
        self.say(f"lucap: {result.setup.cell.name} at {result.setup.corner.name} {state}, {self.counts()}")


class CellPool:
    """The pool as one cell's benches see it. A callback may submit more benches, so the cell is
    finished only when nothing is outstanding after a callback has run."""

    def __init__(self, pool, progress, result, finish):
        self.pool, self.progress, self.result, self.finish = pool, progress, result, finish
        self.outstanding = 0
        progress.cells += 1

    def submit(self, bench, done, urgent=False):
        self.outstanding += 1
        self.progress.submitted += 1
        self.pool.submit(bench, partial(self.arrived, done), urgent)

    def arrived(self, done, outcome):
        # The count line comes last, so that it counts the benches this callback submitted and a cell
        # that it finished.
        self.progress.done += 1
        done(outcome)
        self.outstanding -= 1
        if not self.outstanding:
            self.finish(self.result)
        self.progress.step()


def settle(progress, result):
    """Reduce a cell whose benches are all in, and report it."""
    if result.ok:
        try:
            reduce(result)
        except BenchError as error:
            result.error = f"{result.setup.cell.name}: {error}"
    progress.report(result)


# ---- run -------------------------------------------------------------------
def characterise(kit, cells, corners, pool, say=to_stderr, unseen=()):
    """CellResults for every cell at every corner. A cell whose bench fails carries its error and no
    records.

    Every cell's logic is submitted at once, and each cell's edges as soon as its truth table is known,
    so that the pool runs the whole list in one drain. Each cell is reduced as soon as its last bench
    is in, and say gets one progress line for it.
    """
    progress = Progress(say)
    results = []
    for corner in corners:
        header = kit.header(corner)
        for cell in cells:
            setup = Setup(kit, cell, corner, header)
            result = CellResult(setup, unseen=cell.name in unseen)
            result.kit_grids = kit.grids(corner, cell)
            result.transition, result.loads = reference_point(kit, setup, result.kit_grids)
            result.other_loads = other_loads(setup, result.kit_grids)
            result.grid = transition_grid(kit, setup, result.kit_grids)
            results.append(result)
    for result in results:
        cell_pool = CellPool(pool, progress, result, partial(settle, progress))
        gather(cell_pool, logic.benches(result.setup), partial(logic_done, cell_pool, result), urgent=True)
    pool.drain()
    return results


def reduce(result):
    vdd = result.setup.corner.vdd
    cell = result.setup.cell
    order = list(cell.inputs) + list(cell.outputs)
    result.arcs.sort(key=lambda arc: (order.index(arc.output), order.index(arc.pin)))
    result.arc_misses.sort(key=lambda miss: (order.index(miss.output), order.index(miss.pin)))
    for key in edge_keys(result):
        swing = vdd if key.rising else -vdd
        figures = result.edges[(key, "loaded")]
        delay_cap, edge_cap = capacitance.capacitances(figures, swing)
        record = EdgeRecord(key, delay_cap, edge_cap, delay=figures.get("delay"), slew=figures.get("slew"),
                            tail=figures["window_tail"])
        group = result.fits.get((key.pin, key.rising))
        if group is None:
            raise BenchError(f"{key.pin} {key.name} has no fit under a resistive drive")
        record.fit = group.states[key.state_text()]
        if key.pin in result.setup.cell.inputs:
            held = result.edges[(key, "held")]
            record.static_delay, record.static_edge = capacitance.capacitances(held, swing)
            record.static_start = capacitance.start_capacitance(held, swing)
            split = result.edges[(key, "breakdown")]
            record.transistors = capacitance.breakdown(result.setup, key, split, swing)
        result.records.append(record)
    for pin in result.setup.cell.inputs:
        result.summaries[pin] = capacitance.summarise(pin, result.records)
    for output in result.setup.cell.outputs:
        if result.logic.floats(output):
            result.outputs[output] = capacitance.summarise(output, result.records)
