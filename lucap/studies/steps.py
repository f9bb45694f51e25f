# ----------------------------------------------------------------------------
# steps.py : step cap study of the table benches
# ----------------------------------------------------------------------------
import math
import time
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from lucap import arcs, files, logic, steps
from lucap.files import relative
from lucap.benches import EdgeKey
from lucap.characterise import CellResult, reference_point, run_logic
from lucap.circuit import EDGE_START, Setup, edge
from lucap.engine.cache import Cache
from lucap.engine.pool import Pool, worker_count
from lucap.errors import BenchError, InputError
from lucap.kit import Kit, read_cell_list
from lucap.sense import when
from lucap.studies.common import command_line, run_line, today, write_report

# ---- settings --------------------------------------------------------------
CAPS         = tuple(steps.FLOOR / 2 * 2 ** k for k in range(7))      # 2.5 to 160 ps, the first the reference
STEPS_LADDER = (5, 10, 20, 40, 80, 160, 320)                         # steps per input transition
RHO_LADDER   = tuple(12.5 * 2 ** k for k in range(7))                # s/F, 0.0125 to 0.8 ps/fF
PICO, FEMTO  = steps.PICO, steps.FEMTO
CORNER_NAMES = ("tmin Cmin", "tmin Cmax", "tmax Cmin", "tmax Cmax")


# ---- points ----------------------------------------------------------------
@dataclass
class Point:
    """One corner point of one table, with a bench per studied cap."""

    cell: str
    kind: str              # combinational, three_state_enable or three_state_disable
    pin: str
    output: str
    edge: str              # of the output
    state: str
    transition: float
    load: float
    benches: list
    read: object           # outcome: figures
    figures: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    def where(self):
        return (f"{self.cell} {self.kind} {self.pin} to {self.output} {self.edge} {self.state} at "
                f"{self.transition / PICO:.6g} ps, {self.load / FEMTO:.6g} fF")


def grid_corners(grid):
    transitions, loads = grid
    return [(t, load) for t in (transitions[0], transitions[-1]) for load in (loads[0], loads[-1])]


def derate_of(setup):
    derate = float(setup.header.attributes.get("slew_derate_from_library", 1.0))
    if not derate > 0:
        raise InputError(f"the Liberty header's slew_derate_from_library is {derate:g}, not positive")
    return derate


def combinational_points(result, caps):
    setup = result.setup
    read = partial(arcs.figures, derate=derate_of(setup))
    points = []
    for (pin, output), states in arcs.pairs(result).items():
        positive = dict(states)
        for rising in (True, False):
            for state in positive:
                key = EdgeKey(pin, state, rising == positive[state])
                for t, load in grid_corners(arcs.kit_grid(result, output)):
                    benches = [arcs.timing_bench(setup, key, output, positive[state], t, load, result.loads, cap)
                               for cap in caps]
                    points.append(Point(setup.cell.short, "combinational", pin, output, arcs.EDGES[rising],
                                        when(state), t, load, benches, read))
    return points


def three_state_points(result, caps):
    setup = result.setup
    derate, vdd = derate_of(setup), setup.corner.vdd
    points = []
    for pin, output, cases, enabling, grid in arcs.three_state_arcs(result):
        corners = grid_corners(grid)
        for enable in (True, False):
            kind = "three_state_enable" if enable else "three_state_disable"
            for state, _, driven in cases:
                out_rising = driven == 1 if enable else driven == 0
                rail = (1 - driven) * vdd if enable else driven * vdd
                read = partial(arcs.three_state_figures, derate=derate, rail=rail, vdd=vdd, enable=enable)
                for t, load in corners:
                    benches = [arcs.three_state_bench(setup, pin, output, state, enabling, driven, enable, t, load,
                                                      result.loads, cap) for cap in caps]
                    points.append(Point(setup.cell.short, kind, pin, output, arcs.EDGES[out_rising], when(state),
                                        t, load, benches, read))
    return points


def run_points(pool, points, caps):
    """Run every bench once, and give the count run. Benches of one point whose caps both lie above the
    input ramp are the same text, so they share one run."""
    version = pool.ngspice_version()
    unique = {}
    for point in points:
        for bench in point.benches:
            unique.setdefault(bench.key(version), bench)
    outcomes = dict(zip(unique, pool.run(list(unique.values()))))
    for point in points:
        for cap, bench in zip(caps, point.benches):
            try:
                point.figures.append(point.read(outcomes[bench.key(version)]))
            except BenchError as error:
                point.figures.append(None)
                point.errors.append((cap, str(error)))
    return len(unique)


def study_corner(pool, kit, cells, corner):
    """The points of every cell at one corner, with their figures, and the count of benches run."""
    header = kit.header(corner)
    results = []
    for cell in cells:
        setup = Setup(kit, cell, corner, header)
        result = CellResult(setup)
        result.kit_grids = kit.grids(corner, cell)
        result.transition, result.loads = reference_point(kit, setup, result.kit_grids)
        results.append(result)
    for result, outcomes in zip(results, run_logic(pool, [result.setup for result in results])):
        result.logic = logic.discover(result.setup, outcomes)
    points = []
    for result in results:
        points += combinational_points(result, CAPS) + three_state_points(result, CAPS)
    return points, run_points(pool, points, CAPS)


# ---- table -----------------------------------------------------------------
def picoseconds(value):
    return math.nan if value is None else round(value / PICO, 6)


def row_of(point, caps):
    """The point as the step table holds it, rounded as written, with its largest passing cap judged from
    the written figures, so that a reader of the table judges the same numbers."""
    row = {"cell": point.cell, "kind": point.kind, "pin": point.pin, "output": point.output, "edge": point.edge,
           "state": point.state, "transition_ps": float(f"{point.transition / PICO:.6g}"),
           "load_fF": float(f"{point.load / FEMTO:.6g}"),
           "delay_ps": [picoseconds(found[0] if found else None) for found in point.figures]}
    if point.kind != "three_state_disable":
        row["slew_ps"] = [picoseconds(found[1] if found else None) for found in point.figures]
    row["largest_ps"] = steps.point_largest(row, caps) / PICO
    return row


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return "nan" if math.isnan(value) else "inf" if math.isinf(value) else repr(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def table_text(header, rows):
    lines = [f"# Generated by {header['command']} (run {header['run']}).",
             "# The characteriser judges the points again and refuses the table where they do not give its rule."]
    lines += [f"{name} = {toml_value(value)}" for name, value in header.items()]
    lines.append("points = [")
    lines += ["  {" + ", ".join(f"{name} = {toml_value(value)}" for name, value in row.items()) + "}," for row in rows]
    lines.append("]")
    return "\n".join(lines) + "\n"


def studied(rows):
    """(transition, load, largest passing cap) of every row, in seconds and farads."""
    return [(row["transition_ps"] * PICO, row["load_fF"] * FEMTO, row["largest_ps"] * PICO) for row in rows]


# ---- summary ---------------------------------------------------------------
def moved(row, name, index):
    """(move in seconds, share of the value at the halved cap, share of the limit) of one figure at
    caps[index] against caps[index - 1], or None where either bench failed."""
    values = row.get(name)
    if not values or math.isnan(values[index]) or math.isnan(values[index - 1]):
        return None
    value, halved = values[index] * PICO, values[index - 1] * PICO
    move = abs(value - halved)
    limit = max(steps.SHARE_LIMIT * abs(halved), steps.TIME_LIMIT)
    return move, move / abs(halved) if halved else math.inf, move / limit


def worst(rows, name, index):
    """The move of one figure at caps[index] nearest its limit, and its row, or None."""
    found = [(move, row) for row in rows if (move := moved(row, name, index))]
    return max(found, key=lambda item: item[0][2], default=None)


def corner_of(row, tables):
    """Index into CORNER_NAMES of the grid corner a row lies on."""
    transitions, loads = tables[row["cell"], row["kind"], row["pin"], row["output"]]
    return 2 * (row["transition_ps"] == max(transitions)) + (row["load_fF"] == max(loads))


def axes(rows):
    found = {}
    for row in rows:
        transitions, loads = found.setdefault((row["cell"], row["kind"], row["pin"], row["output"]), (set(), set()))
        transitions.add(row["transition_ps"])
        loads.add(row["load_fF"])
    return found


def saving(kit, cells, corner, rule):
    """(mean cap over the floor, mean bench step over the step at the floor, points) over every kit grid point
    of every table of the cells, each output and timing type once. A bench's step is at most its input ramp."""
    header = kit.header(corner)
    caps, ratios = [], []
    for cell in cells:
        grids = [*kit.grids(corner, cell).values(), *kit.grids(corner, cell, "three_state_enable").values()]
        for transitions, loads in grids:
            for t in transitions:
                t *= header.time_unit
                ramp = edge(header, corner.vdd, t, True)[0][-1] - EDGE_START
                for load in loads:
                    cap = rule.cap(t, load * header.capacitance_unit)
                    caps.append(cap / rule.floor)
                    ratios.append(min(cap, ramp) / min(rule.floor, ramp))
    return sum(caps) / len(caps), sum(ratios) / len(ratios), len(caps)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def move_text(found):
    if found is None:
        return "none"
    (move, share, _), _ = found
    return f"{move / PICO:.4f} ({share * 100:.3f}%)"


def where(row):
    kind = "" if row["kind"] == "combinational" else row["kind"].removeprefix("three_state_") + " "
    return (f"{row['cell']} {row['pin']} to {row['output']} {kind}{row['edge']}, {row['state']}, "
            f"{row['transition_ps']:g} ps, {row['load_fF']:g} fF")


def summary_lines(rows, rule, mean_cap, mean_step, grid_points):
    """The study's tables and rule as the method document gives them."""
    at = CAPS.index(steps.FLOOR)
    tables = axes(rows)
    lines = ["The table below gives per cell the points studied and those at which 5 ps failed, the worst move of "
             "the delay and of the slew at 5 ps against 2.5 ps in ps (and in percent of the value at 2.5 ps), and "
             "the least largest passing cap in ps over the points at each grid corner (none where 5 ps failed).", ""]
    header = ["cell", "points", "5 ps failed", "delay move", "slew move",
              *(f"{name.split()[0]}, {name.split()[1]}" for name in CORNER_NAMES)]
    body = []
    for cell in dict.fromkeys(row["cell"] for row in rows):
        mine = [row for row in rows if row["cell"] == cell]
        entry = [cell, str(len(mine)), str(sum(not row["largest_ps"] for row in mine)),
                 move_text(worst(mine, "delay_ps", at)), move_text(worst(mine, "slew_ps", at))]
        for index in range(len(CORNER_NAMES)):
            picked = [row["largest_ps"] for row in mine if corner_of(row, tables) == index]
            entry.append(("none" if not min(picked) else f"{min(picked):g}") if picked else "")
        body.append(entry)
    lines += list_table(header, body, (12, 8, 8, 16, 16, 10, 10, 10, 10))

    lines += ["", "The table below gives per cap the points at which it passed together with every smaller cap, and "
                  "the worst move of each figure against the halved cap as a share of its limit, with its point.", ""]
    body = []
    for index in range(1, len(CAPS)):
        passed = sum(row["largest_ps"] * PICO >= CAPS[index] * (1 - steps.SLACK) for row in rows)
        entry = [f"{CAPS[index] / PICO:g}", f"{passed} of {len(rows)}"]
        for name in ("delay_ps", "slew_ps"):
            found = worst(rows, name, index)
            entry += [f"{found[0][2]:.3f}", where(found[1])] if found else ["none", ""]
        body.append(entry)
    lines += list_table(["cap ps", "points passed", "delay / limit", "at", "slew / limit", "at"], body,
                        (8, 12, 10, 30, 10, 30))

    steps_text = "off" if math.isinf(rule.steps) else f"{rule.steps:g}"
    lines += ["", f"Rule: cap = max({rule.floor / PICO:g} ps, t / {steps_text}, C x {rule.rho:g} s/F), "
                  f"that is {rule.rho * FEMTO / PICO:g} ps per fF. Over the {grid_points} kit grid points of "
                  f"the cells' tables the cap is on average {mean_cap:.3f} times the floor, and the bench step, "
                  f"which is at most the input ramp, {mean_step:.3f} times the step at the floor."]
    return lines


# ---- run -------------------------------------------------------------------
def main(args):
    out = Path(args.out)
    files.make_folder(out)
    jobs = worker_count(args.jobs)
    cell_list = read_cell_list(args.cells)
    kit = Kit(cell_list.kit, cell_list.library)
    corners = [kit.corner(name) for name in args.corner or cell_list.corners]
    cells = [kit.cell(name) for name in cell_list.cells]
    folder = Path(args.tables) if args.tables else steps.FOLDER
    # the command is written into the step table, so a folder outside the working one is left out of it
    words = [args.cells, *(word for name in args.corner or [] for word in ("--corner", name))]
    if (shown := relative(args.out, Path.cwd())) is not None:
        words += ["--out", shown]
    words += ["--jobs", jobs, "--run", args.run]
    if args.tables and (shown := relative(args.tables, Path.cwd())) is not None:
        words += ["--tables", shown]
    command = command_line("steps", words)
    date = today()

    lines, failed = [], False
    with Pool(out.resolve() / "run", Cache(out / "cache.sqlite"), jobs) as pool:
        version = pool.ngspice_version()
        for corner in corners:
            name = corner.name
            start, before = time.monotonic(), (pool.timing.benches, pool.timing.cached, pool.timing.seconds)
            points, benches = study_corner(pool, kit, cells, corner)
            wall = time.monotonic() - start
            simulated, cached, seconds = (after - first for after, first in
                                          zip((pool.timing.benches, pool.timing.cached, pool.timing.seconds), before))
            lines += [run_line(command, date, version, f"commit {args.run}"), "",
                      f"Corner {name}: {len(points)} points of {len(cells)} cells and {benches} distinct table "
                      f"benches; {simulated} benches simulated and {cached} served from the cache, logic included, "
                      f"in {seconds:.0f} s of worker time (model parses included) and {wall:.0f} s of wall time "
                      f"on {jobs} workers.", ""]
            errors = [(point, cap, text) for point in points for cap, text in point.errors]
            if errors:
                lines += ["Failed benches:", ""]
                lines += [f"  {point.where()} at {cap / PICO:g} ps: {text}" for point, cap, text in errors]
                lines.append("")
            if blind := [point for point in points if point.figures[0] is None or point.figures[1] is None]:
                lines += [f"{len(blind)} points failed at {CAPS[0] / PICO:g} or {CAPS[1] / PICO:g} ps, so the "
                          f"floor cannot be judged there, and no step table is written for {name}.", ""]
                failed = True
                continue
            rows = [row_of(point, CAPS) for point in points]
            chosen = steps.choose(studied(rows), steps.FLOOR, STEPS_LADDER, RHO_LADDER)
            header = {"command": command, "run": args.run, "date": date, "ngspice": version, "corner": name,
                      "floor_ps": steps.FLOOR / PICO, "share_limit": steps.SHARE_LIMIT,
                      "time_limit_ps": steps.TIME_LIMIT / PICO, "caps_ps": [cap / PICO for cap in CAPS],
                      "steps_ladder": [float(count) for count in STEPS_LADDER], "rho_ladder": list(RHO_LADDER),
                      "steps_per_transition": float(chosen[0]), "seconds_per_farad": float(chosen[1]),
                      "benches": benches, "wall_s": round(wall, 1)}
            path = files.write_text(steps.table_path(name, folder), table_text(header, rows))
            rule = steps.read(path, name)
            lines += summary_lines(rows, rule, *saving(kit, cells, corner, rule)) + ["", f"Written: {path}", ""]
    write_report(out / "steps.rst", lines)
    return 1 if failed else 0
