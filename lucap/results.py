# ----------------------------------------------------------------------------
# results.py : the results document of a library run
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from lucap import __version__, fields, rst
from lucap.errors import InputError
from lucap.files import finite, read_json, write_text
from lucap.verdict import verdict_data

EDGES        = ("rise", "fall")
DELAY_CHECKS = ("nominal", "maximum", "minimum", "inside")
CHECKS       = DELAY_CHECKS + ("charge", "settle", "ac_start", "ac_static")
PARTS        = (fields.STATIC_DELAY, fields.MILLER_DELAY, fields.MILLER_EDGE)
EDGE_FIGURES = (fields.WRITTEN, fields.DELAY, fields.PREDICTED)
AGREEMENT    = 1.0      # points between the predicted and proved error before a pin and edge is marked


@dataclass
class Row:
    pin: str
    edge: str
    least: float
    least_state: str
    greatest: float
    greatest_state: str
    stiff_greatest: float        # greatest stiff-ramp delay capacitance over the states
    predicted: float             # the fit's predicted worst error, in percent
    edge_greatest: float
    edge_state: str
    static_delay: float          # None where the pin has no held run
    miller_delay: float
    miller_edge: float


@dataclass
class Cell:
    path: Path
    name: str
    corner: str
    run: str
    rows: list

    @property
    def short(self):
        return self.name.split("__", 1)[-1]


@dataclass
class Verdict:
    word: str
    comparisons: int
    misses: int
    worst: dict
    pins: dict                   # (pin, edge): the delay comparison of largest |error|
    points: list


# ---- fields ----------------------------------------------------------------
def text(data, key, path, where=""):
    value = data.get(key)
    if not isinstance(value, str) or not value:
        raise InputError(f"{path}: {where}{key} is missing or not text")
    return value


def number(data, key, path, where="", empty=False):
    """A finite number; None only where empty allows it and the field is present."""
    value = data.get(key)
    if empty and key in data and value is None:
        return None
    if not finite(value):
        raise InputError(f"{path}: {where}{key} is missing or not a number")
    return float(value)


def mapping(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise InputError(f"{path}: {key} is missing or not a JSON object")
    return value


def records(data, key, path):
    value = data.get(key)
    if not isinstance(value, list) or not all(isinstance(item, dict) for item in value):
        raise InputError(f"{path}: {key} is missing or not a list of records")
    return value


# ---- report ----------------------------------------------------------------
def read_report(path):
    data = read_json(path, "Lucap report")
    name, corner, run = (text(data, key, path) for key in (fields.CELL, fields.CORNER, fields.RUN))
    functions = mapping(data, fields.FUNCTIONS, path)
    three_state = mapping(data, fields.THREE_STATE, path)
    pins = mapping(data, fields.PINS, path)
    if not pins:
        raise InputError(f"{path}: the report holds no pin")

    # inputs, then three-state outputs
    inputs = [pin for pin in pins if pin not in functions]
    outputs = [pin for pin in pins if pin in functions]
    for pin in outputs:
        if not three_state.get(pin):
            raise InputError(f"{path}: output {pin} is reported as a pin but has no three-state condition")

    # edge entries by pin, edge and state
    entries = {}
    for item in records(data, fields.EDGES, path):
        key = tuple(text(item, field, path, "an edge's ") for field in (fields.PIN, fields.EDGE, fields.STATE))
        if key in entries:
            raise InputError(f"{path}: edge {' '.join(key)} is reported twice")
        for field in EDGE_FIGURES:
            number(item, field, path, f"edge {' '.join(key)} ")
        entries[key] = item
    fits = read_fits(path, data, pins)

    rows = []
    for pin in inputs + outputs:
        summary = pins[pin]
        if not isinstance(summary, dict):
            raise InputError(f"{path}: pin {pin} is not a JSON object")
        for edge in EDGES:
            rows.append(pin_row(path, pin, edge, summary, entries, fits, pin in outputs))
    return Cell(Path(path), name, corner, run, rows)


def read_fits(path, data, pins):
    """{(pin, edge): predicted worst error in percent} of the report's fits."""
    found = {}
    for item in records(data, fields.FITS, path):
        key = tuple(text(item, field, path, "a fit's ") for field in (fields.PIN, fields.EDGE))
        where = f"fit {' '.join(key)} "
        if key[0] not in pins or key[1] not in EDGES:
            raise InputError(f"{path}: {where}is not of a reported pin and edge")
        if key in found:
            raise InputError(f"{path}: {where}is reported twice")
        predicted = number(item, fields.PREDICTED, path, where)
        if predicted < 0:
            raise InputError(f"{path}: {where}has a negative {fields.PREDICTED} {predicted:g}")
        found[key] = predicted
    return found


def pin_row(path, pin, edge, summary, entries, fits, driver_off):
    where = f"pin {pin} "
    kinds = fields.EXTREMES
    values = [number(summary, fields.extreme(edge, kind), path, where) for kind in kinds]
    states = [text(summary, fields.extreme_state(edge, kind), path, where) for kind in kinds]

    # written extremes against the fitted values of their states
    for kind, value, state in zip(kinds[:2], values, states):
        entry = entries.get((pin, edge, state))
        if entry is None:
            raise InputError(f"{path}: no {pin} {edge} edge is reported in state {state}, the state of its "
                             f"{fields.extreme(edge, kind)}")
        if entry[fields.WRITTEN] != value:
            raise InputError(f"{path}: edge {pin} {edge} {state} has {fields.WRITTEN} {entry[fields.WRITTEN]:g}, "
                             f"not the {fields.extreme(edge, kind)} {value:g} of pin {pin}")

    # stiff-ramp greatest and predicted error
    group = [entry for (owner, name, _), entry in entries.items() if (owner, name) == (pin, edge)]
    stiff = max(entry[fields.DELAY] for entry in group)
    if (pin, edge) not in fits:
        raise InputError(f"{path}: fits has no item for pin {pin} {edge}")
    predicted = fits[(pin, edge)]
    greatest = max(entry[fields.PREDICTED] for entry in group)
    if predicted != greatest:
        raise InputError(f"{path}: fit {pin} {edge} has {fields.PREDICTED} {predicted:g}, not the greatest "
                         f"{greatest:g} over its states")

    # the parts are those of the edge at the written value's state
    entry = entries[(pin, edge, states[1])]
    where = f"edge {pin} {edge} {states[1]} "
    parts = [number(entry, key, path, where, empty=driver_off) for key in PARTS]
    return Row(pin, edge, values[0], states[0], values[1], states[1], float(stiff), predicted, values[2],
               states[2], *parts)


# ---- verdict ---------------------------------------------------------------
def worst(points):
    """The delay comparison of largest |error|; the first one on a tie."""
    found = None
    for point in points:
        if point["check"] in DELAY_CHECKS and (found is None or abs(point["error_pct"]) > abs(found["error_pct"])):
            found = point
    return found


def read_verdict(path, cell):
    data = verdict_data(path, cell.name, cell.corner)
    word = data["verdict"]

    # points and misses
    misses = records(data, "misses", path)
    points = records(data, "points", path)
    for position, point in enumerate(points, 1):
        where = f"point {position} "
        for key in ("pin", "edge", "check", "state"):
            text(point, key, path, where)
        for key in ("error_pct", "bound_pct"):
            number(point, key, path, where)
        if point["check"] in DELAY_CHECKS:
            number(point, "r_kohm", path, where)
        if not isinstance(point.get("passed"), bool):
            raise InputError(f"{path}: {where}passed is missing or not true or false")
    failed = sum(not point["passed"] for point in points)
    if (word == "miss") != bool(misses) or len(misses) != failed:
        raise InputError(f"{path}: a {word} verdict with {len(misses)} misses and {failed} failed points")
    if (found := worst(points)) is None:
        raise InputError(f"{path}: the proof verdict holds no delay comparison")

    # worst delay comparison per pin and edge
    fitted = [(row.pin, row.edge) for row in cell.rows]
    for position, point in enumerate(points, 1):
        if (point["pin"], point["edge"]) not in fitted:
            raise InputError(f"{path}: point {position} judges {point['pin']} {point['edge']}, which has no "
                             f"fits item in {cell.path}")
    pins = {}
    for key in fitted:
        pins[key] = worst(point for point in points if (point["pin"], point["edge"]) == key)
        if pins[key] is None:
            raise InputError(f"{path}: the proof verdict judges no delay of {' '.join(key)}, which "
                             f"{cell.path} reports")
    return Verdict(word, len(points), len(misses), found, pins, points)


# ---- text ------------------------------------------------------------------
def femto(value):
    return "none" if value is None else f"{value:.4f}"


def signed(value):
    return "none" if value is None else f"{value:+.4f}"


def title(words, mark):
    return [words, mark * len(words), ""]


def summary_lines(cells, verdicts):
    header = ("cell", "verdict", "comparisons", "misses", "worst %", "pin", "edge", "state", "bound %")
    rows = []
    for cell, verdict in zip(cells, verdicts):
        point = verdict.worst
        rows.append((cell.short, verdict.word, verdict.comparisons, verdict.misses, f"{point['error_pct']:+.2f}",
                     point["pin"], point["edge"], point["state"], f"{point['bound_pct']:.2f}"))
    return (["The proof verdicts are summarised below, with the delay comparison of largest error in each cell "
             "and its bound, both in percent.", ""]
            + rst.table(header, rows) + [""])


def check_lines(cells, verdicts):
    """Each check's comparison of largest |error| over every cell, the first one on a tie. The proof's own
    checks come in the order of CHECKS, and any other after them as found."""
    found = {}
    for cell, verdict in zip(cells, verdicts):
        for point in verdict.points:
            entry = found.setdefault(point["check"], {"comparisons": 0, "misses": 0, "point": None})
            entry["comparisons"] += 1
            entry["misses"] += not point["passed"]
            if entry["point"] is None or abs(point["error_pct"]) > abs(entry["point"]["error_pct"]):
                entry["point"], entry["cell"] = point, cell.short
    order = [check for check in CHECKS if check in found] + [check for check in found if check not in CHECKS]
    header = ("check", "comparisons", "misses", "largest %", "cell", "pin", "edge", "state", "bound %")
    rows = []
    for check in order:
        entry = found[check]
        point = entry["point"]
        rows.append((check, entry["comparisons"], entry["misses"], f"{point['error_pct']:+.2f}", entry["cell"],
                     point["pin"], point["edge"], point["state"], f"{point['bound_pct']:.2f}"))
    return (["The comparison of largest error of each check over every cell is given below with its bound, both "
             "in percent, beside the number of comparisons and misses of the check.", ""]
            + rst.table(header, rows) + [""])


def error_lines(cells, verdicts):
    header = ("cell", "pin", "edge", "predicted %", "proved %", "check", "state", "R kohm", "difference",
              f"over {AGREEMENT:g} point")
    rows = []
    for cell, verdict in zip(cells, verdicts):
        for row in cell.rows:
            point = verdict.pins[(row.pin, row.edge)]
            difference = abs(point["error_pct"]) - row.predicted
            rows.append((cell.short, row.pin, row.edge, f"{row.predicted:.2f}", f"{point['error_pct']:+.2f}",
                         point["check"], point["state"], f"{point['r_kohm']:.2f}", f"{difference:+.2f}",
                         "yes" if abs(difference) > AGREEMENT else "no"))
    return (["The worst error that the fit predicts for each pin and edge is set below against the proof's delay "
             "comparison of largest error on the same pin and edge, both in percent. The difference is the size "
             "of the proved error less the predicted one, in points, and a pin and edge is marked where the two "
             f"differ by more than {AGREEMENT:g} point. The mark is set from the unrounded figures.", ""]
            + rst.table(header, rows) + [""])


def cell_lines(cell):
    header = ("pin", "edge", "written", "least", "state", "greatest", "state", "stiff-ramp greatest",
              "predicted %", "greatest edge", "state", "static delay", "Miller delay", "Miller edge")
    rows = [(row.pin, row.edge, femto(row.greatest), femto(row.least), row.least_state, femto(row.greatest),
             row.greatest_state, femto(row.stiff_greatest), f"{row.predicted:.2f}", femto(row.edge_greatest),
             row.edge_state, femto(row.static_delay), signed(row.miller_delay), signed(row.miller_edge))
            for row in cell.rows]
    return ([f"The pin capacitance of {cell.short} is given below per pin and edge.", ""]
            + rst.table(header, rows) + [""])


def document(cells, verdicts, command):
    """The results document in reStructuredText, its proof sections only where verdicts are given."""
    first = cells[0]
    heading = f"Lucap results of run {first.run} at {first.corner}"
    lines = [f".. Generated by Lucap {__version__} from the reports of run {first.run} at {first.corner}. "
             "Edits are lost when it is generated again.",
             f".. Command: {command}", "",
             "=" * len(heading), heading, "=" * len(heading), ""]
    numbers = iter(range(1, 6))

    # run
    proved = " and from the proof verdicts of the same cells" if verdicts is not None else ""
    lines += title(f"{next(numbers)}. Run", "=")
    lines += [f"This document is generated from the reports of run {first.run} at {first.corner}{proved}. It "
              f"holds {len(cells)} cells: {', '.join(cell.short for cell in cells)}. Capacitances are in fF. The "
              "method that gives each figure is described in the Lucap method, and the proof's checks and bounds "
              "in the Lucap capacitance proof.", ""]

    # proof
    if verdicts is not None:
        lines += title(f"{next(numbers)}. Proof verdicts", "=") + summary_lines(cells, verdicts)
        lines += title(f"{next(numbers)}. Largest error of each check", "=") + check_lines(cells, verdicts)
        lines += title(f"{next(numbers)}. Predicted and proved worst error per pin and edge", "=")
        lines += error_lines(cells, verdicts)

    # pin capacitance per cell
    number = next(numbers)
    lines += title(f"{number}. Pin capacitance", "=")
    lines += ["The written value of a pin and edge is the greatest over the side states of the capacitance "
              "fitted under a resistive drive, which is the mid-range of the effective capacitance over the drive "
              "span of each state. The fit's predicted worst error stands beside it in percent. The stiff-ramp "
              "greatest is the greatest delay capacitance of the stiff-ramp run over the same states, kept for "
              "reference, and the static and Miller parts are stiff-ramp figures at the state of the written "
              "value. A three-state output is measured with its driver off and has no held run, so its parts "
              "read none.", ""]
    for index, cell in enumerate(cells, 1):
        lines += title(f"{number}.{index} {cell.short}", "-") + cell_lines(cell)
    return "\n".join(lines).rstrip("\n") + "\n"


# ---- command ---------------------------------------------------------------
def read_all(report_paths, proof):
    cells = []
    for path in report_paths:
        cell = read_report(path)
        if cells and (cell.run, cell.corner) != (cells[0].run, cells[0].corner):
            raise InputError(f"{path}: the report is of run {cell.run} at {cell.corner}, but {cells[0].path} "
                             f"is of run {cells[0].run} at {cells[0].corner}")
        if any(cell.name == other.name for other in cells):
            raise InputError(f"{path}: cell {cell.name} is given twice")
        cells.append(cell)
    if proof is None:
        return cells, None
    verdicts = [read_verdict(Path(proof) / cell.corner / f"{cell.name}.json", cell) for cell in cells]
    return cells, verdicts


def write(target, text):
    target = Path(target)
    if target.is_dir():
        raise InputError(f"--out {target} is a folder, not a file")
    write_text(target, text)


def main(args, command):
    cells, verdicts = read_all(args.reports, args.proof)
    write(args.out, document(cells, verdicts, command))
    print(f"lucap results: wrote {args.out} with {len(cells)} cells")
    return 0
