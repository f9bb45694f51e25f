# ----------------------------------------------------------------------------
# reference.py : reference transition study against the resistor proof
# ----------------------------------------------------------------------------
import argparse
import json
import math
import shlex
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from lucap import capacitance
from lucap.capacitance import MAX_STEP, EdgeKey
from lucap.characterise import edge_outcome, reference_point
from lucap.circuit import EDGE_START, SIDE_RESISTANCE, Setup, series_resistor
from lucap.engine.cache import Cache, NoCache
from lucap.engine.deck import Bench, number
from lucap.engine.pool import Pool
from lucap.errors import BenchError, InputError, LucapError
from lucap.kit import CORNERS, Kit
from lucap.logic import side_states
from lucap.study import figure, table

# ---- settings --------------------------------------------------------------
CORNER           = "tt_025C_1v80"
PINS             = (("nor4b_1", "A"), ("mux2_4", "S"), ("ebufn_8", "A"), ("ebufn_8", "TE_B"))
RAMP             = 0.1e-12      # the step's source ramp, rail to rail
SWEEP            = tuple(2e3 * 10 ** (k / 5) for k in range(11))
SHARES           = (0.5, 1.0, 2.0)
TOLERANCE        = 0.05
FLOOR            = 0.05e-15
PROOF_LOAD       = 10e-15
STEP_CAPACITANCE = 0.02e-15     # the time step is R times this, from MIN_STEP to MAX_STEP
MIN_STEP         = 20e-15
STOP_CAPACITANCE = 100e-15      # the transient runs R times this past the ramp
CROSSINGS        = (("t50", 0.5), ("t20", 0.2), ("t80", 0.8))
JOBS             = 3


# ---- proof settings --------------------------------------------------------
def load_points(grid, target=PROOF_LOAD):
    """(a, b), the grid points a <= target < b.

    ebufn_8 Z has no grid point at or below 10 fF, so a target outside the grid takes the end interval
    nearest it rather than failing.
    """
    points = list(grid)
    if len(points) < 2 or not all(isinstance(point, (int, float)) and math.isfinite(point) and point > 0
                                  for point in points):
        raise InputError(f"a load grid of two or more positive points is needed, not {points}")
    points.sort()
    below = [index for index, point in enumerate(points) if point <= target]
    index = min(below[-1], len(points) - 2) if below else 0
    return points[index], points[index + 1]


def proof_load(grid, target=PROOF_LOAD):
    """sqrt(a b) of the grid points around the target."""
    low, high = load_points(grid, target)
    return math.sqrt(low * high)


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} is missing or is not a positive number ({value!r})")
    return float(value)


def resistance(share, transition, nominal):
    """The resistor that gives a linear capacitor of the nominal value a 20% to 80% time of share times T."""
    return (positive(share, "the share of T") * positive(transition, "the transition")
            / (positive(nominal, "the nominal capacitance") * math.log(4)))


def effective_capacitance(figures, ohms, ramp=RAMP):
    """The linear capacitor that crosses 50% at the pin's time: (t50 - ramp/2) / (R ln 2)."""
    crossing = figure(figures, "t50") - EDGE_START
    return positive((crossing - ramp / 2) / (positive(ohms, "the resistance") * math.log(2)),
                    "the effective capacitance")


# ---- step bench ------------------------------------------------------------
def step_wave(vdd, rising):
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    return [0.0, EDGE_START, EDGE_START + RAMP], [start, start, end]


def step_commands(pin, rising, ohms, inputs, vdd):
    """Series resistors, the transient and the pin's crossings, after the sources are set."""
    edge_name = "rise" if rising else "fall"
    # ngspice stopped at the first time point of ebufn_8 TE_B rising through 344 ohm with steps of 6.9, 8
    # and 10 fs, and ran with every step tried from 12 fs up, so the step is kept at MIN_STEP or more.
    step = min(MAX_STEP, max(MIN_STEP, ohms * STEP_CAPACITANCE))
    stop = EDGE_START + RAMP + ohms * STOP_CAPACITANCE
    commands = [f"alter {series_resistor(name)} = {number(ohms if name == pin else SIDE_RESISTANCE)}"
                for name in inputs]
    commands.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
    for name, share in CROSSINGS:
        commands.append(f"meas tran {name} when v({pin})={number(share * vdd)} {edge_name}=1")
    return commands


def step_bench(setup, key, ohms, loads):
    """One edge of an input pin driven from a step through a series resistor, on the resistor circuit."""
    cell, vdd = setup.cell, setup.corner.vdd
    if key.pin not in cell.inputs:
        raise InputError(f"{cell.name}: {key.pin} is not an input, so it has no series resistor")
    ohms = positive(ohms, "the resistance")
    levels = {name: level * vdd for name, level in key.state}
    levels[key.pin] = step_wave(vdd, key.rising)
    commands = setup.preamble(levels, loads=loads) + step_commands(key.pin, key.rising, ohms, cell.inputs, vdd)
    label = f"{cell.short}/{setup.corner.name}/step/{key.pin}/{key.name}/{key.state_text()}/{number(ohms)}"
    return Bench(setup.resistor, tuple(commands), tuple(name for name, _ in CROSSINGS), label, setup.stamp,
                 kind="step")


# ---- rule ------------------------------------------------------------------
@dataclass(frozen=True)
class Comparison:
    kind: str             # greatest, least or range
    state: str
    measured: float
    written: float
    error: float          # relative to the written value, zero inside the range

    @property
    def passes(self):
        return abs(self.error) <= max(TOLERANCE, FLOOR / self.written)


def written(values):
    """((state, least), (state, greatest)) of the delay capacitance over the states; ties go to the first."""
    if not values:
        raise BenchError("no side state was measured")
    checked = [(state, positive(value, f"the delay capacitance of state {state}")) for state, value in values.items()]
    return min(checked, key=lambda item: item[1]), max(checked, key=lambda item: item[1])


def comparisons(least, greatest, measured):
    """The proof's comparisons of each state's C_eff with the written range [least, greatest]."""
    least, greatest = positive(least, "the range minimum"), positive(greatest, "the nominal value")
    if least > greatest:
        raise BenchError(f"the range minimum {least:.5g} lies above the nominal value {greatest:.5g}")
    (bottom, bottom_value), (top, top_value) = written(measured)
    found = [Comparison("greatest", top, top_value, greatest, (top_value - greatest) / greatest),
             Comparison("least", bottom, bottom_value, least, (bottom_value - least) / least)]
    for state, value in measured.items():
        if state in (top, bottom):
            continue
        if value > greatest:
            found.append(Comparison("range", state, value, greatest, (value - greatest) / greatest))
        elif value < least:
            found.append(Comparison("range", state, value, least, (value - least) / least))
        else:
            found.append(Comparison("range", state, value, greatest if value - least > greatest - value else least,
                                    0.0))
    return found


def judge(groups):
    """(where, Comparison) of every comparison at one grid point.

    groups: {where: (delay capacitances {state: farads}, {share: {state: C_eff}})}, where names a pin
    and edge. Each share must be measured in every state of the delay capacitances.
    """
    if not groups:
        raise BenchError("no pin was measured")
    found = []
    for where, (delays, measured) in groups.items():
        (_, least), (_, greatest) = written(delays)
        for share in SHARES:
            values = measured.get(share) if isinstance(measured, dict) else None
            if not isinstance(values, dict) or set(values) != set(delays):
                raise BenchError(f"{where}: C_eff at k = {share:g} is not measured in every state")
            found += [((where, share), comparison) for comparison in comparisons(least, greatest, values)]
    return found


def worst(found):
    """The (where, Comparison) of the largest absolute error; the first on a tie."""
    if not found:
        raise BenchError("no comparison was made")
    best = found[0]
    for item in found[1:]:
        if abs(item[1].error) > abs(best[1].error):
            best = item
    return best


def choose(errors):
    """The grid point of the smallest worst error, the smaller one on a tie. errors: {T: worst error}."""
    if not errors:
        raise BenchError("no grid point was judged")
    for point, error in errors.items():
        positive(point, "a grid point")
        if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error) or error < 0:
            raise BenchError(f"the worst proof error at {point * 1e9:g} ns is missing ({error!r})")
    return min(errors, key=lambda point: (errors[point], point))


# ---- subjects --------------------------------------------------------------
@dataclass(eq=False)
class Subject:
    short: str
    pin: str
    setup: Setup
    keys: list = field(default_factory=list)

    def label(self, key):
        return f"{self.short} {self.pin} {key.name} {key.state_text()}"

    def group(self, rising):
        return f"{self.short} {self.pin} {'rise' if rising else 'fall'}"


@dataclass
class Cell:
    setup: Setup
    transitions: tuple
    reference_loads: dict
    proof_loads: dict
    load_points: dict     # output: (a, b) in farads


def prepare(kit):
    corner = CORNERS[CORNER]
    header = kit.header(corner)
    cells, subjects = {}, []
    for short, pin in PINS:
        if short not in cells:
            setup = Setup(kit, kit.cell(short), corner, header)
            grids = kit.grids(corner, setup.cell)
            transitions = tuple(point * header.time_unit for point in grids[setup.cell.outputs[0]][0])
            scale = header.capacitance_unit
            loads, points = {}, {}
            for output in setup.cell.outputs:
                points[output] = tuple(point * scale for point in load_points(grids[output][1], PROOF_LOAD / scale))
                loads[output] = proof_load(grids[output][1], PROOF_LOAD / scale) * scale
            cells[short] = Cell(setup, transitions, reference_point(kit, setup)[1], loads, points)
        subject = Subject(short, pin, cells[short].setup)
        subject.keys = [EdgeKey(pin, state, rising) for rising in (True, False)
                        for state in side_states(subject.setup.cell.inputs, pin)]
        subjects.append(subject)
    grids = {cell.transitions for cell in cells.values()}
    if len(grids) != 1:
        raise InputError("the cells' transition grids differ, so no one reference transition can be judged")
    return cells, subjects, grids.pop()


# ---- study -----------------------------------------------------------------
def collect(pool, plan, reduce, failures):
    """{entry: value or None} of benches run in one drain; plan is [(entry, bench)]."""
    values = {}
    for (entry, bench), outcome in zip(plan, pool.run([bench for _, bench in plan])):
        try:
            values[entry] = reduce(entry, outcome)
        except BenchError as error:
            failures.append({"bench": outcome.label, "error": str(error)})
            values[entry] = None
    return values


def study(kit, pool, log=lambda text: print(text, file=sys.stderr)):
    cells, subjects, transitions = prepare(kit)
    failures = []

    # ---- delay capacitance at every grid point
    def delay_value(entry, outcome):
        subject, key, _ = entry
        found, error = edge_outcome(outcome)
        if error:
            raise BenchError(error)
        vdd = subject.setup.corner.vdd
        return capacitance.capacitances(found, vdd if key.rising else -vdd)[0]

    plan = [((subject, key, point), capacitance.edge_bench(subject.setup, key, "loaded", point,
                                                           cells[subject.short].reference_loads))
            for subject in subjects for point in transitions for key in subject.keys]
    started = time.monotonic()
    delays = collect(pool, plan, delay_value, failures)
    log(f"reference: {len(plan)} delay benches in {time.monotonic() - started:.1f} s")

    # ---- step benches: the sweep, and each grid point's R_k
    def step_value(entry, outcome):
        if not outcome.ok:
            raise BenchError(f"{outcome.error} (deck {outcome.deck or 'not written'})")
        return effective_capacitance(outcome.figures, entry[-1]), outcome.figures

    plan, written_values = [], {}
    for subject in subjects:
        loads = cells[subject.short].proof_loads
        plan += [((subject, key, ohms), step_bench(subject.setup, key, ohms, loads))
                 for key in subject.keys for ohms in SWEEP]
    for point in transitions:
        for subject in subjects:
            loads = cells[subject.short].proof_loads
            for rising in (True, False):
                keys = [key for key in subject.keys if key.rising == rising]
                values = {key.state_text(): delays[subject, key, point] for key in keys}
                try:
                    (_, least), (_, greatest) = written(values)
                except BenchError as error:
                    written_values[point, subject.group(rising)] = {"error": str(error)}
                    continue
                ohms = [resistance(share, point, greatest) for share in SHARES]
                written_values[point, subject.group(rising)] = {"least": least, "greatest": greatest,
                                                                "resistances": ohms}
                plan += [((subject, key, point, share, value), step_bench(subject.setup, key, value, loads))
                         for share, value in zip(SHARES, ohms) for key in keys]
    started = time.monotonic()
    steps = collect(pool, plan, step_value, failures)
    log(f"reference: {len(plan)} step benches in {time.monotonic() - started:.1f} s")
    return record_of(cells, subjects, transitions, delays, steps, written_values, failures)


def record_of(cells, subjects, transitions, delays, steps, written_values, failures):
    def farads(found):
        return None if found is None else found[0]

    edges = []
    for subject in subjects:
        for key in subject.keys:
            sweep = [steps[subject, key, ohms] for ohms in SWEEP]
            edges.append({"label": subject.label(key), "group": subject.group(key.rising), "state": key.state_text(),
                          "delay": [delays[subject, key, point] for point in transitions],
                          "sweep": [farads(found) for found in sweep],
                          "sweep_figures": [None if found is None else found[1] for found in sweep]})

    points, errors = [], {}
    for point in transitions:
        groups, measured = {}, {}
        for subject in subjects:
            for rising in (True, False):
                group = subject.group(rising)
                keys = [key for key in subject.keys if key.rising == rising]
                by_share = {}
                for share, ohms in zip(SHARES, written_values[point, group].get("resistances", ())):
                    found = {key.state_text(): farads(steps[subject, key, point, share, ohms]) for key in keys}
                    by_share[share] = {state: value for state, value in found.items() if value is not None}
                measured[group] = {str(share): values for share, values in by_share.items()}
                groups[group] = ({key.state_text(): delays[subject, key, point] for key in keys}, by_share)
        entry = {"transition": point, "written": {group: written_values[point, group] for group in groups},
                 "measured": measured, "worst": None, "by_group": {}, "reason": ""}
        try:
            found = judge(groups)
            (where, share), comparison = worst(found)
            entry["worst"] = {"group": where, "share": share, **vars(comparison), "passes": comparison.passes}
            for group in groups:
                _, item = worst([item for item in found if item[0][0] == group])
                entry["by_group"][group] = item.error
            errors[point] = abs(comparison.error)
        except BenchError as error:
            entry["reason"] = str(error)
            errors[point] = None
        points.append(entry)

    try:
        choice, reason = choose(errors), ""
    except BenchError as error:
        choice, reason = None, str(error)
    loads = {short: {output: {"reference": cell.reference_loads[output], "proof": cell.proof_loads[output],
                              "points": cell.load_points[output]} for output in cell.setup.cell.outputs}
             for short, cell in cells.items()}
    return {"corner": CORNER, "transitions": list(transitions), "sweep": list(SWEEP), "shares": list(SHARES),
            "ramp": RAMP, "loads": loads, "edges": edges, "points": points, "choice": choice, "reason": reason,
            "failures": failures}


# ---- tables ----------------------------------------------------------------
def femto(value):
    return "failed" if value is None else f"{value * 1e15:.4f}"


def nanoseconds(point):
    return f"{point * 1e9:g}"


def tables(record):
    transitions = record["transitions"]
    lines = ["Loads (fF):", ""]
    rows = [[short, output, femto(item["reference"]), f"{femto(item['points'][0])} / {femto(item['points'][1])}",
             femto(item["proof"])] for short, outputs in record["loads"].items() for output, item in outputs.items()]
    lines += table(["cell", "output", "reference", "a / b", "proof"], rows)

    lines += ["", "Delay capacitance at each grid transition (fF; columns in ns):", ""]
    lines += table(["edge"] + [nanoseconds(point) for point in transitions],
                   [[edge["label"]] + [femto(value) for value in edge["delay"]] for edge in record["edges"]])

    lines += ["", "C_eff against R (fF; columns in kohm):", ""]
    lines += table(["edge"] + [f"{ohms / 1e3:.3g}" for ohms in record["sweep"]],
                   [[edge["label"]] + [femto(value) for value in edge["sweep"]] for edge in record["edges"]])

    lines += ["", "Written values and R_k per grid point (fF, kohm):", ""]
    rows = []
    for entry in record["points"]:
        for group, item in entry["written"].items():
            if "error" in item:
                rows.append([nanoseconds(entry["transition"]), group, "failed", "", "", "", ""])
                continue
            rows.append([nanoseconds(entry["transition"]), group, femto(item["least"]), femto(item["greatest"])]
                        + [f"{ohms / 1e3:.2f}" for ohms in item["resistances"]])
    lines += table(["T ns", "pin edge", "C_min", "C_nom"] + [f"R k={share:g}" for share in record["shares"]], rows)

    groups = list(record["points"][0]["written"])
    lines += ["", "Signed worst proof error per pin and edge (%; columns in ns):", ""]
    lines += table(["pin edge"] + [nanoseconds(point) for point in transitions],
                   [[group] + [f"{entry['by_group'][group] * 100:+.2f}" if group in entry["by_group"] else "failed"
                               for entry in record["points"]] for group in groups])

    lines += ["", "Worst proof error per grid point:", ""]
    rows = []
    for entry in record["points"]:
        item = entry["worst"]
        if item is None:
            rows.append([nanoseconds(entry["transition"]), "failed", entry["reason"], "", "", "", "", "", ""])
            continue
        rows.append([nanoseconds(entry["transition"]), f"{abs(item['error']) * 100:.2f}", item["group"],
                     item["state"], f"{item['share']:g}", item["kind"], femto(item["measured"]),
                     femto(item["written"]), "yes" if item["passes"] else "no"])
    lines += table(["T ns", "worst %", "pin edge", "state", "k", "comparison", "C_eff", "written", "passes"], rows)

    if record["choice"] is not None:
        chosen = transitions.index(record["choice"])
        entry = record["points"][chosen]
        lines += ["", f"C_eff at the chosen {nanoseconds(record['choice'])} ns (fF):", ""]
        rows = []
        for edge in record["edges"]:
            measured = entry["measured"][edge["group"]]
            rows.append([edge["label"], femto(edge["delay"][chosen])]
                        + [femto(measured[str(share)].get(edge["state"])) for share in record["shares"]])
        lines += table(["edge", "delay cap"] + [f"k={share:g}" for share in record["shares"]], rows)
        lines += ["", f"Choice: {nanoseconds(record['choice'])} ns"]
    else:
        lines += ["", f"No choice: {record['reason']}"]

    if record["failures"]:
        lines += ["", "Failed benches:", ""]
        lines += table(["bench", "error"], [[item["bench"], item["error"]] for item in record["failures"]])
    return lines


# ---- command line ----------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucap.reference", description="reference transition study")
    parser.add_argument("--out", default="build/reference")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--run", default="local", help="name of the run, written into the record")
    parser.add_argument("--no-cache", action="store_true", help="simulate every bench afresh")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must lie from 1 to {JOBS}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = "python -m lucap.reference " + " ".join(shlex.quote(word) for word in
                                                      (sys.argv[1:] if argv is None else argv))
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    cache = NoCache() if args.no_cache else Cache(out / "cache.sqlite")

    started = time.monotonic()
    try:
        # an absolute folder, because a worker changes into its folder and then writes failed decks below it
        with Pool(out.resolve() / "run", cache, args.jobs) as pool:
            version = pool.ngspice_version()
            record = study(Kit(), pool)
            timing = pool.timing
    except LucapError as error:
        print(f"lucap.reference: error: {error}", file=sys.stderr)
        return error.exit_code
    wall = time.monotonic() - started

    record["run"] = {"name": args.run, "command": command, "date": date, "ngspice": version, "jobs": args.jobs,
                     "wall_seconds": wall, "parses": timing.parses, "parse_seconds": timing.parse_seconds,
                     "bench_seconds": timing.run_seconds, "benches": timing.benches, "cached": timing.cached}
    (out / "reference.json").write_text(json.dumps(record, indent=1) + "\n")
    lines = [f"Run {args.run}: {command}, {date}, {version}, {args.jobs} jobs, wall time {wall:.0f} s, "
             f"{timing.parses} parses in {timing.parse_seconds:.0f} s, {timing.benches} benches in "
             f"{timing.run_seconds:.0f} s, {timing.cached} from the cache", ""] + tables(record)
    (out / "tables.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if record["choice"] is not None and not record["failures"] else 1


if __name__ == "__main__":
    sys.exit(main())
