# ----------------------------------------------------------------------------
# liberty.py : written per-cell Liberty, read for the proof
# ----------------------------------------------------------------------------
import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from proof.errors import ProofError

FEMTO = 1e-15
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
CORNER_NAME = re.compile(r"(?P<process>[a-z]+(?:_[a-z]+)*)_(?P<minus>n?)(?P<degrees>\d+)C_"
                         r"(?P<volts>\d+)v(?P<hundredths>\d\d)")
PIN_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance",
                  "lucap_rise_edge_capacitance", "lucap_fall_edge_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
POWER_TYPES = {"primary_power": "power", "nwell": "power", "primary_ground": "ground", "pwell": "ground"}


@dataclass
class Pin:
    name: str
    direction: str
    three_state: str = None
    values: dict = field(default_factory=dict)     # farads, by attribute name

    def written(self, edge):
        """(nominal, least, greatest, edge charge over swing) of one edge, in farads."""
        least, greatest = self.values[f"{edge}_capacitance_range"]
        return (self.values[f"{edge}_capacitance"], least, greatest,
                self.values[f"lucap_{edge}_edge_capacitance"])


@dataclass
class Cell:
    name: str
    corner: str
    process: str
    vdd: float
    temp: float
    path: Path
    pins: dict                 # name: Pin, every signal pin
    supplies: dict             # pg pin name: "power" or "ground"
    sha256: str = None         # of the bytes that were parsed

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]

    @property
    def proved(self):
        """Pins whose capacitance is proved: every input, and every three-state output."""
        return [pin.name for pin in self.pins.values() if pin.direction == "input" or pin.three_state]


# ---- numbers -----------------------------------------------------------------
def real(value, what):
    """A finite float from a parsed attribute value, else a ProofError naming it."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProofError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ProofError(f"{what} is not finite: {value!r}")
    return float(value)


def text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def capacitance_unit(library, path):
    unit = library.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2:
        raise ProofError(f"{path}: capacitive_load_unit is missing or garbled")
    scale = CAPACITANCE_UNITS.get(text(unit[1]).lower())
    if scale is None:
        raise ProofError(f"{path}: capacitive_load_unit has the unknown unit {text(unit[1])!r}")
    return real(unit[0], f"{path}: capacitive_load_unit") * scale


def parse_corner(name):
    """(process, temperature in C, supply in V) of a corner name of the kit's pattern, else None."""
    match = CORNER_NAME.fullmatch(name)
    if not match:
        return None
    degrees = -int(match["degrees"]) if match["minus"] else int(match["degrees"])
    hundredths = int(match["volts"]) * 100 + int(match["hundredths"])

    # A corner has the kit's one spelling, so that tt_25C_1v80 is not taken for tt_025C_1v80.
    temperature = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    if name != f"{match['process']}_{temperature}C_{hundredths // 100}v{hundredths % 100:02d}":
        return None
    return match["process"], float(degrees), hundredths / 100


def corner_of(library, path):
    """(name, process, vdd, temp) of the default operating conditions, checked against the name."""
    name = library.get("default_operating_conditions")
    if name is None:
        raise ProofError(f"{path}: default_operating_conditions is missing")
    name = text(name)
    groups = library.get_groups("operating_conditions", name)
    if len(groups) != 1:
        raise ProofError(f"{path}: operating_conditions ({name}) is missing")
    vdd = real(groups[0].get("voltage"), f"{path}: operating_conditions voltage")
    temp = real(groups[0].get("temperature"), f"{path}: operating_conditions temperature")
    parts = parse_corner(name)
    if parts is None:
        raise ProofError(f"{path}: corner name {name!r} is not of the kit's pattern PROCESS_TEMP_VOLT "
                         f"(such as tt_025C_1v80 or ff_n40C_1v95)")
    process, named_temp, named_vdd = parts
    if abs(named_temp - temp) > 1e-9 or abs(named_vdd - vdd) > 1e-9:
        raise ProofError(f"{path}: corner {name} does not match its conditions ({vdd:g} V, {temp:g} C)")
    return name, process, vdd, temp


# ---- reading -------------------------------------------------------------------
def read(path):
    """The one cell of a per-cell Liberty file, with every attribute the proof compares."""
    path = Path(path)
    try:
        data = path.read_bytes()
        source = data.decode("utf-8")
    except FileNotFoundError:
        raise ProofError(f"{path}: the Liberty file does not exist") from None
    except (UnicodeDecodeError, OSError) as error:
        raise ProofError(f"{path}: the Liberty file cannot be read: {error}") from None
    try:
        library = parse_liberty(source)
    except Exception as error:          # the parser raises lark and assertion errors alike
        raise ProofError(f"{path}: the Liberty file does not parse: {str(error).splitlines()[0]}") from None

    scale = capacitance_unit(library, path)
    corner, process, vdd, temp = corner_of(library, path)
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise ProofError(f"{path}: holds {len(cells)} cells, not one")
    group = cells[0]
    name = text(group.args[0])

    supplies = {}
    for pg in group.get_groups("pg_pin"):
        kind = POWER_TYPES.get(text(pg.get("pg_type", "")))
        if kind is None:
            raise ProofError(f"{path}: pg_pin {text(pg.args[0])} has no known pg_type")
        supplies[text(pg.args[0])] = kind
    if not supplies:
        raise ProofError(f"{path}: cell {name} has no pg_pin")

    pins = {}
    for group_pin in group.get_groups("pin"):
        pin_name = text(group_pin.args[0])
        direction = text(group_pin.get("direction", ""))
        if direction not in ("input", "output"):
            raise ProofError(f"{path}: pin {pin_name} has direction {direction!r}")
        three_state = group_pin.get("three_state")
        pin = Pin(pin_name, direction, text(three_state) if three_state is not None else None)
        pins[pin_name] = pin
        if direction == "output" and not pin.three_state:
            continue
        where = f"{path}: pin {pin_name}"
        for attribute in PIN_ATTRIBUTES:
            if attribute not in group_pin:
                raise ProofError(f"{where} has no {attribute}")
            pin.values[attribute] = real(group_pin[attribute], f"{where} {attribute}") * scale
        for attribute in RANGES:
            value = group_pin.get(attribute)
            if value is None:
                raise ProofError(f"{where} has no {attribute}")
            if not isinstance(value, list) or len(value) != 2:
                raise ProofError(f"{where} {attribute} is not a pair of numbers: {value!r}")
            pin.values[attribute] = tuple(real(item, f"{where} {attribute}") * scale for item in value)
        for attribute, item in pin.values.items():
            for number in (item if isinstance(item, tuple) else (item,)):
                if not number > 0:
                    raise ProofError(f"{where} {attribute} is not positive")
    if not any(pin.direction == "input" for pin in pins.values()):
        raise ProofError(f"{path}: cell {name} has no input pin")
    return Cell(name, corner, process, vdd, temp, path, pins, supplies, hashlib.sha256(data).hexdigest())
