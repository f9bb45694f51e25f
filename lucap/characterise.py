# ----------------------------------------------------------------------------
# characterise.py : one corner of a cell list, from benches to records
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from lucap import capacitance, logic
from lucap.capacitance import EdgeKey, EdgeRecord, TAILS
from lucap.circuit import Setup
from lucap.errors import BenchError


@dataclass
class CellResult:
    setup: Setup
    logic: "logic.Logic" = None
    records: list = field(default_factory=list)
    summaries: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)      # three-state output summaries, driver off
    transition: float = None
    loads: dict = field(default_factory=dict)
    error: str = ""

    @property
    def ok(self):
        return not self.error


def reference_point(kit, setup):
    grids = kit.grids(setup.corner, setup.cell)
    scale = setup.header.time_unit
    load_scale = setup.header.capacitance_unit
    first = grids[setup.cell.outputs[0]][0]
    transition = capacitance.nearest(first, capacitance.REFERENCE_TRANSITION / scale) * scale
    loads = {output: capacitance.nearest(grids[output][1], capacitance.REFERENCE_LOAD / load_scale) * load_scale
             for output in setup.cell.outputs}
    return transition, loads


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


def with_tails(pool, makers):
    """Run the benches that makers (tail -> Bench) build, lengthening the tail of each whose full window
    does not close. One (outcome, tail, error) per maker, where error is empty for a closed window."""
    final = [None] * len(makers)
    waiting = list(range(len(makers)))
    for tail in TAILS:
        if not waiting:
            break
        again = []
        for index, outcome in zip(waiting, pool.run([makers[index](tail) for index in waiting])):
            if not outcome.ok:
                final[index] = (outcome, tail, f"{outcome.label}: {outcome.error} (deck {outcome.deck or 'not written'})")
                continue
            try:
                reason = capacitance.full_window(outcome.figures)
            except BenchError as error:
                final[index] = (outcome, tail, f"{outcome.label}: {error}")
                continue
            final[index] = (outcome, tail, "" if reason is None else
                            f"{outcome.label}: the full window did not close after {tail * 1e9:g} ns: {reason}")
            if reason is not None:
                again.append(index)
        waiting = again
    return final


def run_logic(pool, setups):
    """The results of each setup's DC benches, in the order logic.benches gives them."""
    plans = [logic.benches(setup) for setup in setups]
    outcomes = pool.run([bench for benches in plans for bench in benches])
    out, at = [], 0
    for benches in plans:
        out.append(outcomes[at:at + len(benches)])
        at += len(benches)
    return out


def run_edges(pool, jobs):
    """Run (result, key, kind) jobs. {(id, key, kind): (figures, tail)}; a failure goes to its result's error."""
    makers = [lambda tail, result=result, key=key, kind=kind: capacitance.edge_bench(
        result.setup, key, kind, result.transition, result.loads, tail, sensitised(result, key))
        for result, key, kind in jobs]
    done = {}
    for (result, key, kind), (outcome, tail, error) in zip(jobs, with_tails(pool, makers)):
        if error:
            result.error = result.error or error
        else:
            done[(id(result), key, kind)] = (outcome.figures, tail)
    return done


def characterise(kit, cells, corner, pool):
    """CellResults for the cells at one corner. A cell whose bench fails carries its error and no records."""
    results = []
    for cell in cells:
        setup = Setup(kit, cell, corner, kit.header(corner))
        result = CellResult(setup)
        result.transition, result.loads = reference_point(kit, setup)
        results.append(result)

    # ---- logic
    for result, outcomes in zip(results, run_logic(pool, [result.setup for result in results])):
        try:
            result.logic = logic.discover(result.setup, outcomes)
        except BenchError as error:
            result.error = str(error)

    # ---- edges: loaded, held and breakdown
    jobs = [(result, key, kind) for result in results if result.ok for key in edge_keys(result)
            for kind in (("loaded", "held", "breakdown") if key.pin in result.setup.cell.inputs else ("loaded",))]
    done = run_edges(pool, jobs)

    # ---- reduction
    for result in results:
        if not result.ok:
            continue
        try:
            reduce(result, done)
        except BenchError as error:
            result.error = f"{result.setup.cell.name}: {error}"
    return results


def reduce(result, done):
    vdd = result.setup.corner.vdd
    for key in edge_keys(result):
        swing = vdd if key.rising else -vdd
        figures, tail = done[(id(result), key, "loaded")]
        delay_cap, edge_cap = capacitance.capacitances(figures, swing)
        record = EdgeRecord(key, delay_cap, edge_cap, delay=figures.get("delay"), slew=figures.get("slew"), tail=tail)
        if key.pin in result.setup.cell.inputs:
            held, _ = done[(id(result), key, "held")]
            record.static_delay, record.static_edge = capacitance.capacitances(held, swing)
            split, _ = done[(id(result), key, "breakdown")]
            record.transistors = capacitance.breakdown(result.setup, key, split, swing)
        result.records.append(record)
    for pin in result.setup.cell.inputs:
        result.summaries[pin] = capacitance.summarise(pin, result.records)
    for output in result.setup.cell.outputs:
        if result.logic.floats(output):
            result.outputs[output] = capacitance.summarise(output, result.records)
