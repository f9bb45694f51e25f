# ----------------------------------------------------------------------------
# kit.py : cell lists, kit netlists, Liberty headers and LEF areas
# ----------------------------------------------------------------------------
import os
import re
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from lucap import libparse
from lucap.errors import InputError, LucapError, SetupError
from lucap.files import read_text

KITS = {"sky130A": ("sky130_fd_sc_hd",)}
SUPPLIES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


# ---- corners ---------------------------------------------------------------
CORNER_NAME            = re.compile(r"(?P<process>[a-z]+(?:_[a-z]+)*)_(?P<minus>n?)(?P<degrees>\d+)C_"
                                    r"(?P<volts>\d+)v(?P<hundredths>\d\d)")
SPECIFIED_TEMPERATURES = (-40.0, 125.0)
FALLBACK_PROCESS       = "tt"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    header: str                     # shipped corner whose Liberty gives the header and grids
    reference: str = None           # shipped corner to compare with, None where the kit ships none
    library: str = "sky130_fd_sc_hd"

    @property
    def extrapolated(self):
        return not SPECIFIED_TEMPERATURES[0] <= self.temp <= SPECIFIED_TEMPERATURES[1]

    @property
    def header_file(self):
        return liberty_file(self.library, self.header)

    @property
    def reference_file(self):
        return None if self.reference is None else liberty_file(self.library, self.reference)


def liberty_file(library, corner_name):
    return f"{library}__{corner_name}.lib"


def spelled(process, degrees, hundredths):
    """The kit's spelling of a corner from whole degrees C and hundredths of a volt, such as ss_n40C_1v60."""
    temperature = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{process}_{temperature}C_{hundredths // 100}v{hundredths % 100:02d}"


def corner_parts(name):
    """(process, whole degrees C, hundredths of a volt) of a corner name."""
    match = CORNER_NAME.fullmatch(name) if isinstance(name, str) else None
    if not match:
        raise InputError(f"corner '{name}' is not of the kit's form PROCESS_TEMP_VOLT (such as tt_025C_1v80 "
                         f"or ff_n40C_1v95)")
    degrees = -int(match["degrees"]) if match["minus"] else int(match["degrees"])
    hundredths = int(match["volts"]) * 100 + int(match["hundredths"])

    # One corner has one name, so that a cell list cannot hold it twice under two spellings.
    if (kit_name := spelled(match["process"], degrees, hundredths)) != name:
        raise InputError(f"corner '{name}' is spelled {kit_name} in the kit's pattern")
    return match["process"], degrees, hundredths


def parse_corner(name):
    """(model section, temperature in C, supply in V) of a corner name such as ff_n40C_1v95."""
    process, degrees, hundredths = corner_parts(name)
    return process, float(degrees), hundredths / 100


def nearest_liberty(name, shipped):
    """The shipped corner whose Liberty gives corner name its header and grids: the corner itself where the
    kit ships it, else the same process (tt where that process has none), the nearest supply, the nearest
    temperature and the hotter one on a tie."""
    if name in shipped:
        return name
    process, degrees, hundredths = corner_parts(name)
    parts = {other: corner_parts(other) for other in shipped}
    candidates = [other for other in shipped if parts[other][0] == process] or \
                 [other for other in shipped if parts[other][0] == FALLBACK_PROCESS]
    if not candidates:
        raise SetupError(f"the kit ships no Liberty of process {process} or {FALLBACK_PROCESS}, so corner {name} "
                         f"has no header")

    # Two supplies equally far at one temperature are not ordered by the rule, so the lower one is taken.
    def distance(other):
        _, other_degrees, other_hundredths = parts[other]
        return abs(other_hundredths - hundredths), abs(other_degrees - degrees), -other_degrees, other_hundredths
    return min(candidates, key=distance)


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip(), re.I)
    if not match:
        raise InputError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# ---- cell list -------------------------------------------------------------
@dataclass
class CellList:
    path: Path
    kit: str
    library: str
    cells: list
    corners: list
    unseen: list = field(default_factory=list)     # cells whose tables are judged at unseen points


def full_name(library, short):
    return short if short.startswith(library + "__") else f"{library}__{short}"


def repeated(names, key=lambda name: name):
    """(first spelling, second spelling) of the first entry given twice, else None."""
    seen = {}
    for name in names:
        if key(name) in seen:
            return seen[key(name)], name
        seen[key(name)] = name
    return None


def shipped_note(kit_name, library):
    """The corners that the kit ships, as the tail of a refusal, or nothing where the kit cannot be found."""
    try:
        return f" (the kit ships {', '.join(Kit(kit_name, library).shipped_corners)})"
    except LucapError:
        return ""


def read_cell_list(path):
    path = Path(path)
    text = read_text(path, "cell list")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: the cell list does not parse: {error}") from None
    for key, kind in (("kit", str), ("library", str), ("cells", list), ("corners", list)):
        if not isinstance(data.get(key), kind):
            raise InputError(f"{path}: '{key}' is missing or is not a {kind.__name__}")
    if unknown := set(data) - {"kit", "library", "cells", "corners", "unseen"}:
        raise InputError(f"{path}: unknown key {sorted(unknown)[0]}")
    if data["kit"] not in KITS:
        raise InputError(f"{path}: kit '{data['kit']}' is not known (known: {', '.join(KITS)})")
    if data["library"] not in KITS[data["kit"]]:
        raise InputError(f"{path}: library '{data['library']}' is not in kit {data['kit']}")

    # corners
    if not data["corners"]:
        raise InputError(f"{path}: 'corners' names no corner")
    if not all(isinstance(corner, str) for corner in data["corners"]):
        raise InputError(f"{path}: 'corners' must be a list of corner names")
    for corner in data["corners"]:
        try:
            corner_parts(corner)
        except InputError as error:
            raise InputError(f"{path}: {error}{shipped_note(data['kit'], data['library'])}") from None
    if twice := repeated(data["corners"]):
        raise InputError(f"{path}: corner '{twice[0]}' is listed twice")

    # cells
    if not data["cells"]:
        raise InputError(f"{path}: 'cells' is empty, so there is no cell to characterise")
    if not all(isinstance(cell, str) and cell for cell in data["cells"]):
        raise InputError(f"{path}: 'cells' must be a list of cell names")
    if twice := repeated(data["cells"], lambda cell: full_name(data["library"], cell)):
        raise InputError(f"{path}: cell '{full_name(data['library'], twice[1])}' is listed twice"
                         + (f" (as '{twice[0]}' and '{twice[1]}')" if twice[0] != twice[1] else ""))

    # cells judged at unseen points
    unseen = data.get("unseen", [])
    if not isinstance(unseen, list) or not all(isinstance(cell, str) and cell for cell in unseen):
        raise InputError(f"{path}: 'unseen' must be a list of cell names")
    listed = {full_name(data["library"], cell) for cell in data["cells"]}
    for cell in unseen:
        if full_name(data["library"], cell) not in listed:
            raise InputError(f"{path}: 'unseen' names {cell}, which 'cells' does not list")
    if twice := repeated(unseen, lambda cell: full_name(data["library"], cell)):
        raise InputError(f"{path}: 'unseen' lists cell '{full_name(data['library'], twice[1])}' twice")
    return CellList(path, data["kit"], data["library"], list(data["cells"]), list(data["corners"]),
                    [full_name(data["library"], cell) for cell in unseen])


# ---- netlists --------------------------------------------------------------
@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    @property
    def kind(self):
        return "pmos" if "pfet" in self.model else "nmos" if "nfet" in self.model else "other"

    @property
    def terminals(self):
        """(terminal, net) pairs; a MOSFET's four are named d, g, s and b."""
        names = ("d", "g", "s", "b") if self.kind != "other" and len(self.nodes) == 4 else \
            tuple(str(k) for k in range(len(self.nodes)))
        return list(zip(names, self.nodes))


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list

    @property
    def nets(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(device.nodes))
        return list(seen)


def parse_subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        return None
    ports = match.group(1).split()
    body = re.sub(r"\n\+", " ", match.group(2))
    devices = []
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if not words[0][0] in "Xx" or len(plain) < 2:
            raise InputError(f"subcircuit {name}: line '{line}' is not a device Lucap can read")
        devices.append(Device(words[0], plain[:-1], plain[-1], {key: value(text) for key, text in params.items()}))
    return Subcircuit(name, ports, devices)


# ---- cells -----------------------------------------------------------------
@dataclass
class Cell:
    name: str
    short: str
    subcircuit: Subcircuit
    inputs: list
    outputs: list
    area: float
    supplies: dict = field(default_factory=lambda: dict(SUPPLIES))

    @property
    def ports(self):
        return self.subcircuit.ports


class Kit:
    """Paths into one standard-cell library of a process kit."""

    def __init__(self, name="sky130A", library="sky130_fd_sc_hd", root=None):
        if name not in KITS:
            raise InputError(f"kit '{name}' is not known (known: {', '.join(KITS)})")
        if library not in KITS[name]:
            raise InputError(f"library '{library}' is not in kit {name}")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise SetupError("PDK_ROOT is not set, so the kit cannot be found")
        self.name, self.library, self.root = name, library, Path(root) / name
        self.reference = self.root / "libs.ref" / library
        self._liberty, self._corners = {}, {}

    def _file(self, path):
        if not path.is_file():
            raise SetupError(f"kit file {path} is missing")
        return path

    @property
    def netlist(self):
        return self._file(self.reference / "spice" / f"{self.library}.spice")

    @property
    def verilog(self):
        return self._file(self.reference / "verilog" / f"{self.library}.v")

    @property
    def primitives(self):
        return self._file(self.reference / "verilog" / "primitives.v")

    @property
    def lef(self):
        return self._file(self.reference / "lef" / f"{self.library}.lef")

    @property
    def models(self):
        return self._file(self.root / "libs.tech" / "combined" / "sky130.lib.spice")

    def liberty(self, corner_name):
        return self._file(self.reference / "lib" / liberty_file(self.library, corner_name))

    # ---- corners -----------------------------------------------------------
    @cached_property
    def shipped_corners(self):
        """The corners of the kit's own Liberty files, in name order. A noise file such as
        ff_n40C_1v95_ccsnoise does not parse as a corner and is passed over."""
        folder = self.reference / "lib"
        if not folder.is_dir():
            raise SetupError(f"kit folder {folder} is missing")
        names = []
        for path in sorted(folder.glob(liberty_file(self.library, "*"))):
            name = path.name[len(self.library) + 2:-len(".lib")]
            try:
                corner_parts(name)
            except InputError:
                continue
            names.append(name)
        if not names:
            raise SetupError(f"kit folder {folder} holds no Liberty file of {self.library}")
        return names

    @cached_property
    def model_sections(self):
        return set(re.findall(r"^\.lib\s+(\S+)\s*$", self.models.read_text(errors="replace"), re.M))

    def corner(self, name):
        """The Corner of a name: its model section, temperature and supply, and the shipped Liberty that
        gives its header and grids."""
        if name not in self._corners:
            self._corners[name] = self._corner(name)
        return self._corners[name]

    def _corner(self, name):
        shipped = self.shipped_corners
        try:
            section, temp, vdd = parse_corner(name)
        except InputError as error:
            raise InputError(f"{error} (the kit ships {', '.join(shipped)})") from None
        if section not in self.model_sections:
            raise InputError(f"corner {name}: the model library {self.models} has no section '{section}' "
                             f"(the kit ships {', '.join(shipped)})")
        return Corner(name, section, vdd, temp, nearest_liberty(name, shipped), name if name in shipped else None,
                      self.library)

    @cached_property
    def _netlist_text(self):
        return self.netlist.read_text()

    @cached_property
    def _verilog_text(self):
        return self.verilog.read_text()

    @cached_property
    def _lef_text(self):
        return self.lef.read_text()

    def full_name(self, short):
        return full_name(self.library, short)

    def cell(self, short):
        name = self.full_name(short)
        subcircuit = parse_subcircuit(self._netlist_text, name)
        if subcircuit is None:
            raise InputError(f"cell {name} is not in the kit netlist {self.netlist}")
        inputs, outputs, sequential = self._directions(name)
        if sequential:
            raise InputError(f"cell {name} is sequential; Lucap characterises combinational cells only")
        if not outputs:
            raise InputError(f"cell {name} has no output")
        if missing := set(inputs + outputs) - set(subcircuit.ports):
            raise InputError(f"cell {name}: pins {sorted(missing)} of the Verilog model are not ports of the netlist")
        return Cell(name, short, subcircuit, inputs, outputs, self._area(name))

    def _directions(self, name):
        match = re.search(rf"^module\s+{re.escape(name)}\s*\((.*?)^endmodule", self._verilog_text, re.M | re.S)
        if not match:
            raise InputError(f"cell {name} has no Verilog model in {self.verilog}")
        body = match.group(1)
        inputs = [pin for pin in re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M) if pin not in SUPPLIES]
        outputs = re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M)
        sequential = bool(re.search(r"udp_(dff|dlatch)|\breg\b", body))
        return inputs, outputs, sequential

    def _area(self, name):
        match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", self._lef_text,
                          re.M | re.S)
        if not match:
            raise InputError(f"cell {name} has no SIZE in {self.lef}")
        return round(float(match.group(1)) * float(match.group(2)), 6)

    # ---- Liberty header and grids ------------------------------------------
    def liberty_text(self, corner_name):
        if corner_name not in self._liberty:
            self._liberty[corner_name] = self.liberty(corner_name).read_text()
        return self._liberty[corner_name]

    @contextmanager
    def _reading(self, corner_name):
        """A Liberty error raised in the block names the kit file it was read from."""
        try:
            yield
        except InputError as error:
            raise InputError(f"{self.liberty(corner_name)}: {error}") from None

    def header(self, corner):
        with self._reading(corner.header):
            return read_header(self.liberty_text(corner.header))

    def grids(self, corner, cell, timing_type="combinational"):
        with self._reading(corner.header):
            return self._grids(corner, cell, timing_type)

    def _grids(self, corner, cell, timing_type):
        """{output: (transitions, loads)} from the kit's delay tables of one timing type of the cell, in ns
        and pF. For combinational arcs every output must have one; three-state groups carry other load grids."""
        text = libparse.cell_text(self.liberty_text(corner.header), cell.name)
        if text is None:
            raise InputError(f"cell {cell.name} is not in the kit Liberty of {corner.header}")
        group = libparse.parse(text)
        grids = {}
        for pin in group.all("pin"):
            for timing in pin.all("timing"):
                if timing.attributes.get("timing_type", "combinational") != timing_type:
                    continue
                table = timing.find("cell_rise") or timing.find("cell_fall")
                if table and "index_1" in table.complex and pin.args[0] not in grids:
                    grids[pin.args[0]] = (libparse.floats(table.complex["index_1"][0][0]),
                                          libparse.floats(table.complex["index_2"][0][0]))
        if timing_type == "combinational" and (missing := [output for output in cell.outputs if output not in grids]):
            raise InputError(f"cell {cell.name}: the kit Liberty has no delay table for {missing}")
        return grids

    def model_files(self, section):
        """The model files that a section of the combined library reads, for the cache stamp."""
        seen = []
        _walk(self.models, section, seen)
        return seen


def _walk(path, section, seen):
    text = path.read_text(errors="replace")
    if section:
        match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S)
        if not match:
            raise SetupError(f"section {section} is not in {path}")
        text = match.group(1)
    seen.append(path)
    for kind, rest in re.findall(r"^\.(include|lib)\s+(.*)$", text, re.M | re.I):
        words = [word.strip("\"'") for word in rest.split()]
        target = (path.parent / words[0]).resolve()
        if target not in seen:
            _walk(target, words[1] if kind.lower() == "lib" and len(words) > 1 else None, seen)


# ---- Liberty header --------------------------------------------------------
@dataclass
class Header:
    attributes: dict
    units: dict
    driver: tuple
    operating: dict
    voltages: dict
    templates: dict
    text: str

    def threshold(self, name):
        return float(self.attributes[name]) / 100.0

    @property
    def time_unit(self):
        return unit(self.attributes["time_unit"], "s")

    @property
    def capacitance_unit(self):
        scale, name = self.units["capacitive_load_unit"]
        return scale * unit("1" + name, "f")


def unit(text, base):
    """Seconds or farads in a Liberty unit string such as 1ns or 1pf."""
    match = re.fullmatch(r"\s*([\d.]+)\s*([munpf]?)" + base + r"\s*", text.strip().strip('"').lower())
    if not match:
        raise InputError(f"Liberty unit '{text}' cannot be read")
    return float(match.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]


HEADER_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
               "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
               "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
               "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
               "nom_process", "nom_temperature", "nom_voltage", "delay_model", "default_max_transition")


def read_header(text):
    group = libparse.parse(libparse.header_text(text))
    missing = [key for key in HEADER_KEYS if key not in group.attributes]
    if missing:
        raise InputError(f"the kit Liberty header lacks {', '.join(missing)}")
    if "capacitive_load_unit" not in group.complex:
        raise InputError("the kit Liberty header lacks capacitive_load_unit")
    load = group.complex["capacitive_load_unit"][0]
    waveform = group.find("normalized_driver_waveform")
    if waveform is None:
        raise InputError("the kit Liberty header lacks normalized_driver_waveform")
    transitions = libparse.floats(waveform.complex["index_1"][0][0])
    voltages = libparse.floats(waveform.complex["index_2"][0][0])
    rows = [libparse.floats(row) for row in waveform.complex["values"][0]]
    if len(rows) != len(transitions) or any(len(row) != len(voltages) for row in rows):
        raise InputError("the kit driver waveform table does not match its indices")
    operating = {}
    for condition in group.all("operating_conditions"):
        operating[condition.args[0]] = {key: condition.attributes[key] for key in condition.attributes}
    voltage_map = {args[0]: float(args[1]) for args in group.complex.get("voltage_map", [])}
    templates = {template.args[0]: template for template in group.all("lu_table_template")}
    units = {"capacitive_load_unit": (float(load[0]), load[1].strip().lower())}
    return Header(dict(group.attributes), units, (transitions, voltages, rows), operating, voltage_map, templates,
                  libparse.header_text(text))
