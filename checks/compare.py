# ----------------------------------------------------------------------------
# compare.py : written libraries against the kit, with error histograms
# ----------------------------------------------------------------------------
import bisect
import csv
import io
import math
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lucap import __version__, rst
from lucap.errors import InputError
from lucap.files import finite, read_json, read_text, remove, shown, write_bytes, write_text
from lucap.kit import Kit, read_cell_list
from lucap.kitpins import BOUND_PCT, PIN_TYPES, Entry, gate, median, pin_entries
from lucap.merge import left_out_reason

TABLE_TYPES   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TYPES         = PIN_TYPES + TABLE_TYPES
EDGES_PCT     = tuple(range(-50, 55, 5))        # bins are [low, high), with open bins below and above
CSV_COLUMNS   = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
FEMTO         = 1e-15


# ---- figures ---------------------------------------------------------------
def worst(entries):
    """The entry of greatest absolute error, the first one on a tie."""
    found = None
    for entry in entries:
        if found is None or abs(entry.error) > abs(found.error):
            found = entry
    return found


def bin_of(error):
    """Index of the bin that holds an error in percent; an error on an edge goes to the bin above it."""
    return bisect.bisect_right(EDGES_PCT, error)


def bin_labels():
    labels = [f"below {EDGES_PCT[0]:+d}"]
    labels += [f"{low:+d} to {high:+d}" for low, high in zip(EDGES_PCT, EDGES_PCT[1:])]
    return labels + [f"{EDGES_PCT[-1]:+d} and above"]


def histogram(errors):
    counts = [0] * (len(EDGES_PCT) + 1)
    for error in errors:
        counts[bin_of(error)] += 1
    return counts


@dataclass
class Summary:
    kind: str
    count: int
    median: float           # signed error, percent
    median_size: float      # absolute error, percent
    worst: Entry
    counts: list


def summarise(kind, entries):
    if not entries:
        raise InputError(f"there is no {kind} entry to summarise")
    errors = [entry.error for entry in entries]
    return Summary(kind, len(entries), median(errors), median([abs(error) for error in errors]), worst(entries),
                   histogram(errors))


# ---- signoff reference table -----------------------------------------------
def number(text, column, path, line):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        raise InputError(f"{path}: line {line} {column} '{text}' is not a number")
    return value


def table_entries(path):
    """(entries, set apart) of signoff's models/reference.CORNER.csv; delays and slews in ps.

    A kit delay at or below zero is a real table value (an output that starts to move before the input
    reaches its threshold), but own / kit - 1 has no meaning there, so such an entry is set apart.
    """
    text = read_text(path, "signoff reference table")
    try:
        rows = list(csv.reader(io.StringIO(text), strict=True))
    except csv.Error as error:
        raise InputError(f"{path}: the reference table does not parse: {error}") from None
    if not rows:
        raise InputError(f"{path}: the reference table is empty")
    header = rows[0]
    if missing := [column for column in CSV_COLUMNS if column not in header]:
        raise InputError(f"{path}: the reference table has no column {', '.join(missing)}")

    entries, apart = [], []
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise InputError(f"{path}: line {line} has {len(row)} fields, not {len(header)}")
        record = dict(zip(header, row))
        if record["table"] not in TABLE_TYPES:
            raise InputError(f"{path}: line {line} table '{record['table']}' is not one of "
                             f"{', '.join(TABLE_TYPES)}")
        own = number(record["own_ps"], "own_ps", path, line)
        kit = number(record["kit_ps"], "kit_ps", path, line)
        where = "/".join((record["cell"], record["arc"], record["table"], record["index"]))
        (entries if kit > 0.0 else apart).append(Entry(record["table"], where, own, kit))
    for kind in TABLE_TYPES:
        if not any(entry.kind == kind for entry in entries):
            raise InputError(f"{path}: the reference table holds no {kind} row with a positive kit value")
    return entries, apart


# ---- mapping summary -------------------------------------------------------
SUMMARY_KEYS = {"corner": str, "library": str, "run": str, "input_transition_ns": (int, float),
                "output_load_pf": (int, float), "designs": list}
DESIGN_KEYS  = {"design": str, "netlist": str, "cells": dict, "instances": int, "path": dict}
PATH_KEYS    = {"startpoint": str, "endpoint": str, "arrival_ns": (int, float), "report": str}


def checked(data, keys, path, where):
    for key, kind in keys.items():
        if key not in data:
            raise InputError(f"{path}: {where} has no '{key}'")
        value = data[key]
        if not isinstance(value, kind) or isinstance(value, bool) or \
                (kind == (int, float) and not finite(value)):
            raise InputError(f"{path}: {where} '{key}' is not of the expected kind")


def read_mapping(path, corner_name, run):
    """The mapping summary of a corner, or None where the mapping has not been run."""
    if not Path(path).exists():
        return None
    data = read_json(path, "mapping summary")
    checked(data, SUMMARY_KEYS, path, "the summary")
    if data["corner"] != corner_name:
        raise InputError(f"{path}: the summary is of corner {data['corner']}, not {corner_name}")
    if data["run"] != run:
        raise InputError(f"{path}: the summary is of run {data['run']}, not {run}")
    if not data["designs"]:
        raise InputError(f"{path}: the summary holds no design")
    for design in data["designs"]:
        if not isinstance(design, dict):
            raise InputError(f"{path}: a design entry is not an object")
        checked(design, DESIGN_KEYS, path, "a design")
        checked(design["path"], PATH_KEYS, path, f"the path of {design['design']}")
        for cell, count in design["cells"].items():
            if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
                raise InputError(f"{path}: design {design['design']} cell {cell} count is not a positive whole "
                                 f"number")
    return data


# ---- corners ---------------------------------------------------------------
@dataclass
class CornerResult:
    name: str
    reference: str              # kit Liberty compared with, None where the kit ships none
    header: str                 # kit Liberty of the header, for a corner without comparison
    library: str = None
    table: str = None
    inputs: list = field(default_factory=list)
    three_state: list = field(default_factory=list)
    summaries: list = field(default_factory=list)
    left_out: str = None        # the merge's reason where its pin gate left the corner out
    apart: list = field(default_factory=list)   # table entries whose kit value is zero or below
    median_size: float = None
    passed: bool = None
    mapping: dict = None

    @property
    def compared(self):
        return self.reference is not None and not self.left_out

    def reason(self):
        """Why the corner is not compared."""
        if self.left_out:
            return f"the merge left it out of the library, because {self.left_out}"
        return f"the kit ships no Liberty of that corner (header read from {self.header})"

    @property
    def verdict(self):
        if self.left_out:
            return "left out"
        if not self.compared:
            return "not compared"
        return "pass" if self.passed else "miss"


def compare_corner(corner, kit, out, signoff, run):
    result = CornerResult(corner.name, corner.reference_file, corner.header_file)
    result.mapping = read_mapping(out / "map" / corner.name / "summary.json", corner.name, run)
    if not result.compared:
        return result

    # pin capacitance; a corner the merge left out holds its reason in place of its library
    written = out / "lib" / corner.name / f"lucap_{corner.name}.lib"
    if reason := left_out_reason(out, corner.name):
        result.left_out = reason
        result.mapping = None
        return result
    kit_path = kit.liberty(corner.reference)
    result.library = str(written)
    result.inputs, result.three_state = pin_entries(read_text(written, "merged library"), written,
                                                    kit.liberty_text(corner.reference), kit_path, corner.name)
    result.median_size, result.passed = gate(result.inputs)

    # delay and slew tables
    table = signoff / "models" / f"reference.{corner.name}.csv"
    result.table = str(table)
    tables, result.apart = table_entries(table)
    written_cells = {entry.where.split("/")[0] for entry in result.inputs}
    table_cells = {entry.where.split("/")[0] for entry in tables + result.apart}
    if extra := sorted(table_cells - written_cells):
        raise InputError(f"{table}: cell {extra[0]} is not in {written}, so the table is of another build")
    if absent := sorted(written_cells - table_cells):
        raise InputError(f"{table}: cell {absent[0]} of {written} has no row")

    for kind in PIN_TYPES:
        result.summaries.append(summarise(kind, [entry for entry in result.inputs if entry.kind == kind]))
    for kind in TABLE_TYPES:
        result.summaries.append(summarise(kind, [entry for entry in tables if entry.kind == kind]))
    return result


# ---- text ------------------------------------------------------------------
def short(name, library):
    return name[len(library) + 2:] if name.startswith(library + "__") else name


def percent(value):
    return f"{value:+.2f}"


def title(words, mark):
    return [words, mark * len(words), ""]


def entry_rows(entries, library):
    rows = []
    for entry in entries:
        cell, pin = entry.where.split("/")
        rows.append((short(cell, library), pin, entry.kind.split("_")[0], f"{entry.own / FEMTO:.4f}",
                     f"{entry.kit / FEMTO:.4f}", percent(entry.error)))
    return rows


def summary_rows(result, library):
    return [(summary.kind, summary.count, percent(summary.median), f"{summary.median_size:.2f}",
             percent(summary.worst.error), short(summary.worst.where, library)) for summary in result.summaries]


def histogram_rows(result):
    return [(label, *(summary.counts[k] for summary in result.summaries)) for k, label in enumerate(bin_labels())]


SUMMARY_HEADER = ("entry type", "entries", "median %", "median abs %", "worst %", "worst entry")


def corner_lines(result, library):
    """The printed lines of one corner."""
    if not result.compared:
        return [f"{result.name}: not compared, because {result.reason()}"]
    lines = [f"{result.name}: pin capacitance median abs error {result.median_size:.2f}% over "
             f"{len(result.inputs)} entries, bound {BOUND_PCT:g}%: {result.verdict}"]
    for item in result.three_state:
        lines.append(f"{result.name}: three-state output {short(item.where, library)} {item.kind} "
                     f"{percent(item.error)}% against the kit capacitance, outside the gate")
    lines += rst.table(SUMMARY_HEADER, summary_rows(result, library))
    lines += rst.table(("bin %", *(summary.kind for summary in result.summaries)), histogram_rows(result))
    return lines


def pin_lines(results, library):
    lines = ["The written rise_capacitance and fall_capacitance of every input pin are compared with the kit "
             "Liberty of the same corner. The error of an entry is written / kit - 1, and the gate is the median "
             f"of the absolute errors at each corner, which must be at most {BOUND_PCT:g}% on the plain "
             "netlists. The verdict of each corner is given below.", ""]
    rows = []
    for result in results:
        if result.compared:
            rows.append((result.name, result.reference, len(result.inputs), f"{result.median_size:.2f}",
                         f"{BOUND_PCT:g}", result.verdict))
        elif result.left_out:
            rows.append((result.name, result.reference, "none", "none", f"{BOUND_PCT:g}", result.verdict))
        else:
            rows.append((result.name, "none shipped", "none", "none", f"{BOUND_PCT:g}", result.verdict))
    lines += rst.table(("corner", "kit Liberty", "entries", "median abs %", "bound %", "verdict"), rows) + [""]
    for result in results:
        if result.left_out:
            lines += [f"{result.name} is not compared here, because the merge left it out of the library: "
                      f"{result.left_out}. Its cells stand in no merged library of that corner, and the corner "
                      "stands on the pending list.", ""]
        elif not result.compared:
            lines += [f"{result.name} is not compared, because the kit ships no Liberty of that corner. Its header "
                      f"and grids were read from {result.header}, the nearest file that the kit ships.", ""]
    return lines


def pin_corner_lines(result, library):
    header = ("cell", "pin", "edge", "written fF", "kit fF", "error %")
    lines = [f"The entries of {result.name} are listed below, with capacitances in fF and errors in percent.", ""]
    lines += rst.table(header, entry_rows(result.inputs, library)) + [""]
    if result.three_state:
        lines += ["The kit gives its three-state outputs only capacitance, which Liberty readers take for both "
                  "edges. The written rise and fall values, measured with the driver off, are compared with it "
                  "below. These entries are reported apart and stand outside the gate.", ""]
        lines += rst.table(header, entry_rows(result.three_state, library)) + [""]
    return lines


def histogram_lines(result, library, figures):
    lines = [f"The errors at {result.name} are summarised below per entry type. The capacitance errors are "
             f"those of section 2, and the delay and slew errors are read from {Path(result.table).name}, the "
             "reference table of signoff, as own_ps / kit_ps - 1. The worst entry is the one of greatest absolute "
             "error, named by cell and pin or by cell, arc, table and grid index.", ""]
    lines += rst.table(SUMMARY_HEADER, summary_rows(result, library)) + [""]
    lines += [f"The counts of each bin at {result.name} are given below. A bin holds errors from its low edge up "
              "to, but not including, its high edge, so an error on an edge is counted in the bin above it.", ""]
    lines += rst.table(("bin %", *(summary.kind for summary in result.summaries)), histogram_rows(result)) + [""]
    lines += apart_lines(result, library)
    lines += [f"The histograms of {result.name} are plotted in the figures below.", ""]
    for path in figures:
        lines += [f".. image:: {path.name}", "   :width: 80%", ""]
    return lines


def apart_lines(result, library):
    if not result.apart:
        return [f"Every kit value of the reference table at {result.name} is positive, so no entry is set apart.",
                ""]
    lines = [f"{len(result.apart)} entries at {result.name} have a kit value of zero or below, where own / kit - 1 "
             "has no meaning, and are set apart from the bins and medians above. They are counted below per "
             "entry type with the greatest absolute difference in ps.", ""]
    rows = []
    for kind in TABLE_TYPES:
        found = [entry for entry in result.apart if entry.kind == kind]
        if found:
            largest = max(found, key=lambda entry: abs(entry.own - entry.kit))
            rows.append((kind, len(found), f"{largest.own - largest.kit:+.3f}", short(largest.where, library)))
    return lines + rst.table(("type", "entries", "greatest own - kit ps", "entry"), rows) + [""]


def mapping_lines(result, library):
    if result.mapping is None:
        return [f"The mapping of {result.name} has not been run, because the build holds no mapping summary of "
                "that corner. The mapping is a gate of its own, so its absence is shown here and does not fail "
                "the comparison.", ""]
    data = result.mapping
    lines = [f"The designs were mapped on {Path(data['library']).name} by run {data['run']} and timed with an "
             f"input transition of {data['input_transition_ns']:g} ns and an output load of "
             f"{data['output_load_pf']:g} pF. The cells and longest path of each design are given below, with "
             "arrival times in ns.", ""]
    rows = []
    for design in data["designs"]:
        cells = ", ".join(f"{short(cell, library)} {count}" for cell, count in sorted(design["cells"].items()))
        path = design["path"]
        rows.append((design["design"], design["instances"], cells, path["startpoint"], path["endpoint"],
                     f"{path['arrival_ns']:.4f}"))
    lines += rst.table(("design", "instances", "cells", "startpoint", "endpoint", "arrival ns"), rows) + [""]
    for design in data["designs"]:
        lines += [f"The longest path of {design['design']} was reported by OpenSTA as follows.", "", "::", ""]
        lines += ["    " + line if line.strip() else "" for line in design["path"]["report"].splitlines()]
        lines += [""]
    return lines


def document(results, library, run, command, figures):
    heading = f"Lucap comparison with the kit, run {run}"
    compared = [result.name for result in results if result.compared]
    skipped = [result.name for result in results if result.reference is None]
    left_out = [result.name for result in results if result.left_out]
    lines = [f".. Generated by Lucap {__version__} from run {run}. Edits are lost when it is generated again.",
             f".. Command: {command}", "",
             "=" * len(heading), heading, "=" * len(heading), ""]

    # run
    lines += title("1. Run", "=")
    lines += [f"The merged libraries of run {run} are compared with the kit's shipped Liberty files of the same "
              f"corners, and the mapping summaries of the same run are shown. This document was generated by the "
              f"command ``{command}``. Capacitances are in fF and errors in percent."]
    if compared:
        lines[-1] += (f" The corners compared are {', '.join(compared)}." if len(compared) > 1 else
                      f" The corner compared is {compared[0]}.")
    if skipped:
        lines[-1] += (f" The corners {', '.join(skipped)} are not compared, because the kit ships no Liberty "
                      "of those names." if len(skipped) > 1 else
                      f" The corner {skipped[0]} is not compared, because the kit ships no Liberty of that name.")
    if left_out:
        lines[-1] += (f" The merge left {', '.join(left_out)} out of the library by the pin capacitance gate of "
                      "section 2, so its tables are not compared.")
    lines += [""]

    # pin capacitance
    lines += title("2. Pin capacitance", "=") + pin_lines(results, library)
    for index, result in enumerate([result for result in results if result.compared], 1):
        lines += title(f"2.{index} {result.name}", "-") + pin_corner_lines(result, library)

    # histograms
    lines += title("3. Error histograms", "=")
    lines += ["Errors are counted in bins of 5 percentage points from -50% to +50%, with one open bin below and "
              "one above. Histograms are given for the compared corners only.", ""]
    for index, result in enumerate([result for result in results if result.compared], 1):
        lines += title(f"3.{index} {result.name}", "-")
        lines += histogram_lines(result, library, figures.get(result.name, []))

    # mapping
    lines += title("4. Mapping and longest paths", "=")
    for index, result in enumerate(results, 1):
        lines += title(f"4.{index} {result.name}", "-") + mapping_lines(result, library)
    return "\n".join(lines).rstrip("\n") + "\n"


# ---- figures ---------------------------------------------------------------
def plot(path, corner_name, summary):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 4.5))
    axes = figure.subplots()
    labels = bin_labels()
    axes.bar(range(len(labels)), summary.counts, width=0.85, color="#4a6f96")
    axes.set_xticks(range(len(labels)), labels, rotation=90, fontsize=7)
    axes.set_xlabel("error, written / kit - 1 (%)")
    axes.set_ylabel("entries")
    axes.set_title(f"{corner_name} {summary.kind}: {summary.count} entries, median {summary.median:+.2f}%, "
                   f"median abs {summary.median_size:.2f}%", fontsize=9)
    figure.tight_layout()

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    write_bytes(path, buffer.getvalue())


# ---- command ---------------------------------------------------------------
def recorded_command(args, folder=None):
    """The compare command as written into the document, each path relative to the folder it ran in or else by
    its name alone."""
    folder = Path.cwd() if folder is None else Path(folder)
    words = ["python", "-m", "checks", "compare", shown(args.cells, folder), "--out", shown(args.out, folder),
             "--signoff", shown(args.signoff, folder), "--run", args.run]
    return " ".join(shlex.quote(word) for word in words)


def main(args):
    cell_list = read_cell_list(args.cells)
    kit = Kit(cell_list.kit, cell_list.library)
    out, signoff = Path(args.out), Path(args.signoff)

    # A run that fails must not leave the document of an earlier one beside it.
    folder = out / "results"
    for path in [folder / "comparison.rst", *folder.glob("histogram.*.png")]:
        remove(path)
    results = [compare_corner(kit.corner(name), kit, out, signoff, args.run) for name in cell_list.corners]

    # figures and document
    figures = {}
    for result in results:
        for summary in result.summaries:
            path = folder / f"histogram.{result.name}.{summary.kind}.png"
            plot(path, result.name, summary)
            figures.setdefault(result.name, []).append(path)
    target = folder / "comparison.rst"
    write_text(target, document(results, cell_list.library, args.run, recorded_command(args), figures))

    for result in results:
        print("\n".join(f"checks compare: {line}" if index == 0 else line
                        for index, line in enumerate(corner_lines(result, cell_list.library))))
    print(f"checks compare: wrote {target} and {sum(len(paths) for paths in figures.values())} figures")
    missed = [result for result in results if result.compared and not result.passed]
    for result in missed:
        print(f"checks compare: {result.name}: the median abs error of the input pin capacitance is "
              f"{result.median_size:.2f}%, over the bound of {BOUND_PCT:g}%", file=sys.stderr)
    return 1 if missed else 0


def add_parser(commands):
    parser = commands.add_parser("compare", help="compare the merged libraries with the kit Liberty files")
    parser.add_argument("cells", help="cell list (TOML)")
    parser.add_argument("--out", default="build", help="build folder that holds lib/CORNER/lucap_CORNER.lib")
    parser.add_argument("--signoff", required=True, help="signoff output folder, such as build/signoff/lucap")
    parser.add_argument("--run", required=True, help="name of the run, written into the document")
    parser.set_defaults(handler=main)
    return parser
