# ----------------------------------------------------------------------------
# kit.py : kit netlist, models and load grid for the proof
# ----------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from proof.errors import ProofError
from proof.liberty import parse_corner

KIT = "sky130A"
TARGET_LOAD = 10e-15                 # the output load lies between the grid points around this
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
UNITS = {"ff": 1e-15, "pf": 1e-12}


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple        # drain, gate, source, bulk
    model: str
    params: tuple       # ((name, value in plain units), ...)

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        return (self.nodes[0], self.nodes[2])


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple

    @property
    def nets(self):
        seen = list(self.ports)
        for device in self.devices:
            seen += [node for node in device.nodes if node not in seen]
        return seen

    @property
    def inner(self):
        return [net for net in self.nets if net not in self.ports]


# ---- paths -------------------------------------------------------------------
def kit_root(root=None):
    base = root or os.environ.get("PDK_ROOT")
    if not base:
        raise ProofError("PDK_ROOT is not set, so the kit cannot be found")
    # absolute, because each deck runs in its own folder and names the models by this path
    path = Path(base).resolve() / KIT
    if not path.is_dir():
        raise ProofError(f"the kit {KIT} is not under {base}")
    return path


def library_of(cell):
    library, separator, short = cell.partition("__")
    if not separator or not short:
        raise ProofError(f"cell name {cell!r} has no library prefix")
    return library


def existing(path, what):
    if not path.is_file():
        raise ProofError(f"{path}: the {what} does not exist")
    return path


def netlist_path(root, cell):
    library = library_of(cell)
    return existing(root / "libs.ref" / library / "spice" / f"{library}.spice", "kit netlist")


def models_path(root):
    return existing(root / "libs.tech" / "combined" / "sky130.lib.spice", "model library")


def kit_liberty_path(root, cell, name, report):
    """The kit Liberty that the cell's report names by its bare file name, LIBRARY__CORNER.lib.

    The kit ships no file of some corners (ss_125C_1v60), whose header and grids Lucap takes from
    another corner's file, so the name is read from the report rather than built from the corner.
    """
    library = library_of(cell)
    if not isinstance(name, str) or not name:
        raise ProofError(f"{report}: kit_liberty is missing or not a file name")
    prefix, suffix = f"{library}__", ".lib"
    corner = name[len(prefix):-len(suffix)] if name.startswith(prefix) and name.endswith(suffix) else ""
    if "/" in name or "\\" in name or parse_corner(corner) is None:
        raise ProofError(f"{report}: kit_liberty {name!r} is not a file name of the form {library}__CORNER.lib")
    folder = root / "libs.ref" / library / "lib"
    path = folder / name
    if not path.is_file():
        raise ProofError(f"{report}: kit_liberty {name} does not exist in {folder}")
    return path


# ---- files read once -----------------------------------------------------------
@dataclass(frozen=True)
class KitFiles:
    """A kit netlist and the model library that the decks name, as read."""

    netlist: Path
    netlist_data: bytes
    models: Path
    models_data: bytes

    @classmethod
    def read(cls, netlist, models):
        return cls(netlist, read_bytes(netlist, "kit netlist"), models, read_bytes(models, "model library"))

    def check_section(self, process):
        if not re.search(rf"^\.lib\s+{re.escape(process)}\s*$", self.models_data.decode(errors="replace"), re.M):
            raise ProofError(f"{self.models}: has no section {process}")

    @property
    def netlist_text(self):
        return self.netlist_data.decode(errors="replace")


def read_bytes(path, what):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise ProofError(f"{path}: the {what} cannot be read: {error}") from None


# ---- netlist -----------------------------------------------------------------
def spice_number(token):
    """A SPICE number in plain units: m is milli and meg is mega."""
    match = SPICE_NUMBER.match(token)
    if not match:
        raise ProofError(f"{token!r} is not a SPICE number")
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def subcircuit(path, cell, source=None):
    """The cell's subcircuit from the kit netlist at path, or from its text as read, continuation lines joined."""
    if source is None:
        source = Path(path).read_text(errors="replace")
    lines, inside = [], False
    for raw in source.splitlines():
        line = raw.strip()
        if not inside:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                inside = True
                lines.append(line)
            continue
        if line.lower().startswith(".ends"):
            break
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    else:
        if not inside:
            raise ProofError(f"{path}: has no subcircuit {cell}")
        raise ProofError(f"{path}: subcircuit {cell} has no .ends")
    ports = tuple(lines[0].split()[2:])
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words[0][0] in "Xx" or len(words) < 6 or "fet" not in words[5]:
            raise ProofError(f"{path}: subcircuit {cell} holds a line the proof does not read: {line}")
        params = []
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise ProofError(f"{path}: {words[0]} has the parameter {word!r} without a value")
            params.append((key, spice_number(value)))
        devices.append(Device(words[0], tuple(words[1:5]), words[5], tuple(params)))
    if not devices:
        raise ProofError(f"{path}: subcircuit {cell} holds no transistor")
    return Subcircuit(cell, ports, tuple(devices))


def channel_nets(circuit, pin, supplies):
    """Drain and source nets of the transistors whose gate is the pin, supplies and the pin aside."""
    nets = []
    for device in circuit.devices:
        if device.gate == pin:
            nets += [net for net in device.channel if net != pin and net not in supplies and net not in nets]
    return nets


# ---- kit load grid -------------------------------------------------------------
def group_text(source, cell):
    """The text of one cell group of a Liberty file; strings and comments are stepped over."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', source)
    if not match:
        return None
    depth, index, end = 0, match.end() - 1, len(source)
    while index < end:
        char = source[index]
        if char == '"':
            index = source.find('"', index + 1)
            if index < 0:
                break
        elif source.startswith("/*", index):
            index = source.find("*/", index + 2)
            if index < 0:
                break
            index += 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return source[match.start():index + 1]
        index += 1
    raise ProofError(f"cell {cell}: its group in the kit Liberty does not close")


def load_grid(path, cell, output):
    """The load index of the output's first combinational delay table in the kit Liberty, in farads."""
    source = Path(path).read_text(errors="replace")
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', source)
    if not unit or unit[2].lower() not in UNITS:
        raise ProofError(f"{path}: capacitive_load_unit is missing or unknown")
    scale = float(unit[1]) * UNITS[unit[2].lower()]
    block = group_text(source, cell)
    if block is None:
        raise ProofError(f"{path}: has no cell {cell}")
    try:
        group = parse_liberty(f"library (proof) {{\n{block}\n}}\n").get_groups("cell")[0]
    except Exception as error:
        raise ProofError(f"{path}: cell {cell} does not parse: {str(error).splitlines()[0]}") from None
    pins = group.get_groups("pin", output)
    if not pins:
        raise ProofError(f"{path}: cell {cell} has no pin {output}")
    timings = sorted(pins[0].get_groups("timing"),
                     key=lambda timing: str(timing.get("timing_type", "combinational")).strip('"') != "combinational")
    for timing in timings:
        for table in ("cell_rise", "cell_fall"):
            for found in timing.get_groups(table):
                index = found.get("index_2")
                if index:
                    text = index[0].value if hasattr(index[0], "value") else str(index[0])
                    return [float(item) * scale for item in text.split(",")]
    raise ProofError(f"{path}: pin {output} of {cell} has no delay table with a load index")


def between(grid, target=TARGET_LOAD):
    """The geometric mean of the two grid points around the target, a load the grid never holds.

    A grid that starts above the target gives its first two points, one that ends below it its last two.
    """
    points = sorted(grid)
    if len(points) < 2:
        raise ProofError(f"the load grid {points} has fewer than two points")
    low = max(0, min(len(points) - 2, sum(1 for point in points[1:] if point <= target)))
    return math.sqrt(points[low] * points[low + 1])
