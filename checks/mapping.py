# ----------------------------------------------------------------------------
# mapping.py : Yosys mapping and longest path per corner
# ----------------------------------------------------------------------------
import json
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from lucap import libparse, sense
from lucap.capacitance import REFERENCE_TRANSITION
from lucap.errors import InputError, LucapError, SetupError
from lucap.files import make_folder, read_text, remove, write_text
from lucap.kit import read_cell_list
from lucap.merge import left_out_reason

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "yosys" / "map.ys"
LONGEST_PATH = HERE / "sta" / "longest_path.tcl"
DESIGNS = ["tests/cases/adder4.v", "tests/cases/mux4.v"]

FANOUT = 4
TRANSITION_NS = round(REFERENCE_TRANSITION * 1e9, 9)
ALARM = re.compile(r"\b(warning|error)(\s+\d+)?:", re.IGNORECASE)
MARK = re.compile(r"longest path: start (\S+) end (\S+) arrival (\S+)")


class GateError(LucapError):
    """A design that does not map onto the library or cannot be timed on it."""

    exit_code = 1


# ---- library ---------------------------------------------------------------
@dataclass
class Library:
    path: Path
    cells: dict
    inverters: list
    buffers: list


def single_function(cell):
    """(input pin, truth of the output at input 0 and 1) of a one-input, one-output cell, else None.
    A three-state output is no buffer, because ABC cannot use it as one."""
    pins = cell.all("pin")
    inputs = [pin for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or cell.all("bus") or cell.all("bundle"):
        return None
    output = outputs[0]
    if "three_state" in output.attributes or "function" not in output.attributes:
        return None
    name = inputs[0].args[0]
    try:
        tree = sense.parse(output.attributes["function"], [name])
    except InputError as error:
        raise InputError(f"cell {cell.args[0]}: {error}") from None
    return inputs[0], tuple(sense.evaluate(tree, {name: level}) for level in (False, True))


def read_library(path):
    path = Path(path)
    text = read_text(path, "merged library")
    try:
        top = libparse.parse(text)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    if top.kind != "library":
        raise InputError(f"{path}: the top group is {top.kind}, not library")

    # units of the preamble
    load_unit = top.complex.get("capacitive_load_unit", [[]])[0]
    if top.attributes.get("time_unit") != "1ns" or [word.lower() for word in load_unit] != ["1", "pf"]:
        raise InputError(f"{path}: OpenSTA is given ns and pF, but the library's units are "
                         f"time_unit {top.attributes.get('time_unit')} and capacitive_load_unit "
                         f"({', '.join(load_unit)})")

    cells, inverters, buffers = {}, [], []
    for cell in top.all("cell"):
        cells[cell.args[0]] = cell
        found = single_function(cell)
        if found is None:
            continue
        pin, truth = found
        if truth == (True, False):
            inverters.append((cell.args[0], pin))
        elif truth == (False, True):
            buffers.append((cell.args[0], pin))
    return Library(path, cells, inverters, buffers)


def lacking(library):
    """The message for a library that holds no inverter or no buffer, else None."""
    missing = [word for word, found in (("inverter", library.inverters), ("buffer", library.buffers)) if not found]
    if not missing:
        return None
    return f"{library.path} has no {' and no '.join(missing)}, so ABC cannot map on it"


def output_load(library):
    """A fanout of four, in pF, of the library's smallest inverter (least rise_capacitance), which
    stands for the unit inverter when the library holds more than one."""
    if not library.inverters:
        raise InputError(f"{library.path} has no inverter to set the output load by")
    capacitances = []
    for name, pin in library.inverters:
        try:
            capacitances.append(pin.number("rise_capacitance"))
        except InputError as error:
            raise InputError(f"{library.path}: cell {name}: {error}") from None
    return FANOUT * min(capacitances)


# ---- mapping gate ----------------------------------------------------------
def mapped_cells(text, top, library, where):
    """{cell: count} of Yosys's JSON statistics of the top module; every cell must be one of the library."""
    try:
        data = json.loads(text)
        modules = data["modules"]
        module = modules["\\" + top]
        counts = module["num_cells_by_type"]
        total = module["num_cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise GateError(f"{where}: the Yosys statistics cannot be read ({type(error).__name__}: {error})") from None
    if len(modules) != 1:
        raise GateError(f"{where}: the mapped design holds modules {', '.join(sorted(modules))}, not {top} alone")
    if not isinstance(counts, dict) or not all(isinstance(count, int) and not isinstance(count, bool)
                                               and count > 0 for count in counts.values()):
        raise GateError(f"{where}: the Yosys cell counts are not positive whole numbers: {counts}")
    if total != sum(counts.values()):
        raise GateError(f"{where}: Yosys counts {total} cells, but its cells by type add up to {sum(counts.values())}")
    if not counts:
        raise GateError(f"{where}: {top} maps to no cell")
    if foreign := sorted(name for name in counts if name not in library.cells):
        unmapped = [f"{name} ({counts[name]})" for name in foreign]
        raise GateError(f"{where}: {', '.join(unmapped)} {'is' if len(foreign) == 1 else 'are'} not "
                        f"{'a cell' if len(foreign) == 1 else 'cells'} of {library.path}")
    return dict(sorted(counts.items()))


def alarms(text):
    return [line.strip() for line in text.splitlines() if ALARM.search(line)]


def synthesise(yosys, design, library, folder):
    """(netlist path, {cell: count}, seconds) of one design mapped by Yosys."""
    top = Path(design).stem
    netlist = folder / f"{top}.mapped.v"
    statistics = folder / f"{top}.stat.json"
    for stale in (netlist, statistics):
        remove(stale)
    script = write_text(folder / f"{top}.ys", SCRIPT.read_text().format(
        design=design, top=top, library=library.path, statistics=statistics, netlist=netlist))

    start = time.monotonic()
    result = subprocess.run([yosys, "-q", "-l", str(folder / f"{top}.yosys.log"), "-s", str(script)],
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    where = f"{library.path}, {top}"
    output = result.stdout + result.stderr
    if result.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise GateError(f"{where}: Yosys exits with {result.returncode}: {last[0]}")
    if found := alarms(output):
        raise GateError(f"{where}: Yosys: {found[0]}")
    if not statistics.is_file() or not netlist.is_file():
        raise GateError(f"{where}: Yosys wrote no {'statistics' if not statistics.is_file() else 'netlist'}")
    try:
        text = read_text(statistics, "Yosys statistics")
    except InputError as error:
        raise GateError(f"{where}: {error}") from None
    return netlist, mapped_cells(text, top, library, where), seconds


# ---- longest path ----------------------------------------------------------
def tcl_word(value):
    text = str(value)
    if re.search(r"[{}\\\s]", text):
        raise InputError(f"{text!r} holds a space, brace or backslash, which the OpenSTA preamble cannot carry")
    return "{" + text + "}"


def read_path(output, returncode, where):
    """{startpoint, endpoint, arrival_ns, report} from OpenSTA's output; any warning or error line, a non-zero
    exit, or other than one parsed path with a positive arrival fails."""
    if found := alarms(output):
        raise GateError(f"{where}: OpenSTA: {found[0]}")
    if returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise GateError(f"{where}: OpenSTA exits with {returncode}: {last[0]}")
    lines = output.splitlines()
    marked = [line for line in lines if line.startswith("longest path:")]
    if len(marked) != 1:
        raise GateError(f"{where}: OpenSTA gives {len(marked)} longest-path lines, not one")
    match = MARK.fullmatch(marked[0].strip())
    try:
        arrival = float(match.group(3)) if match else math.nan
    except ValueError:
        arrival = math.nan
    if not math.isfinite(arrival) or arrival <= 0:
        raise GateError(f"{where}: the OpenSTA line '{marked[0].strip()}' gives no positive arrival")
    report = "\n".join(line for line in lines if not line.startswith("longest path:")).strip() + "\n"
    return {"startpoint": match.group(1), "endpoint": match.group(2), "arrival_ns": arrival, "report": report}


def longest_path(sta, library, netlist, top, load, folder):
    """(path record, seconds) of the longest path of a mapped netlist."""
    preamble = write_text(folder / f"{top}.sta.tcl", "".join([
        f"set library    {tcl_word(library.path)}\n",
        f"set netlist    {tcl_word(netlist)}\n",
        f"set top        {tcl_word(top)}\n",
        f"set transition {TRANSITION_NS!r}\n",
        f"set load       {load!r}\n",
        f"source {tcl_word(LONGEST_PATH)}\n",
    ]))
    start = time.monotonic()
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(preamble)], capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    write_text(folder / f"{top}.sta.log", output)
    return read_path(output, result.returncode, f"{library.path}, {top}"), seconds


# ---- command ---------------------------------------------------------------
def tool(name):
    found = shutil.which(name)
    if found is None:
        raise SetupError(f"{name} is not on PATH, so the mapping check cannot run")
    return found


def run(args):
    cell_list = read_cell_list(args.cells)
    out = Path(args.out)
    designs = [Path(design) for design in args.design or DESIGNS]
    for design in designs:
        if not design.is_file():
            raise InputError(f"{design}: the design does not exist")
    if len({design.stem for design in designs}) != len(designs):
        raise InputError("two designs share a name, so their mapped netlists would collide")
    # a corner that the merge's pin gate left out has its reason in place of its library
    libraries, left_out = {}, {}
    for corner in cell_list.corners:
        if reason := left_out_reason(out, corner):
            left_out[corner] = reason
            print(f"checks map: {corner} is not mapped, because the merge left it out of the library: "
                  f"{left_out[corner]}", file=sys.stderr)
            remove(out / "map" / corner / "summary.json")
            continue
        libraries[corner] = read_library(out / "lib" / corner / f"lucap_{corner}.lib")
    if not libraries:
        raise InputError(f"no corner of {args.cells} has a merged library to map")
    yosys, sta = tool("yosys"), tool("sta")

    failed = []
    for corner, library in libraries.items():
        folder = out / "map" / corner
        make_folder(folder)
        summary = folder / "summary.json"
        remove(summary)
        if message := lacking(library):
            print(f"checks map: {message}", file=sys.stderr)
            failed.append(corner)
            continue
        load = output_load(library)

        records = []
        for design in designs:
            try:
                netlist, counts, mapping_time = synthesise(yosys, design, library, folder)
                path, timing_time = longest_path(sta, library, netlist, design.stem, load, folder)
            except GateError as error:
                print(f"checks map: {error}", file=sys.stderr)
                continue
            records.append({"design": design.stem, "netlist": str(netlist), "cells": counts,
                            "instances": sum(counts.values()), "path": path})
            print(f"checks map: {corner} {design.stem}: {sum(counts.values())} cells, longest path "
                  f"{path['startpoint']} to {path['endpoint']} {path['arrival_ns']:.4f} ns "
                  f"(Yosys {mapping_time:.2f} s, OpenSTA {timing_time:.2f} s)")
        if len(records) != len(designs):
            failed.append(corner)
            continue
        write_text(summary, json.dumps({
            "corner": corner, "library": str(library.path), "run": args.run,
            "input_transition_ns": TRANSITION_NS, "output_load_pf": load, "designs": records}, indent=2) + "\n")

    if failed:
        print(f"checks map: the mapping check fails at {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"checks map: every design maps and is timed at {', '.join(libraries)}"
          + (f"; {', '.join(left_out)} left out by the merge" if left_out else ""))
    return 0


def add_parser(commands):
    parser = commands.add_parser("map", help="map small designs onto each corner's merged library and time them")
    parser.add_argument("cells", help="cell list (TOML), whose corners are checked")
    parser.add_argument("--out", default="build", help="folder that holds lib/CORNER/lucap_CORNER.lib")
    parser.add_argument("--run", default="local", help="name of the run, written into each summary")
    parser.add_argument("--design", action="append", help="Verilog design whose module is named after the file; "
                                                          f"default: {' '.join(DESIGNS)}")
    parser.set_defaults(handler=run)
