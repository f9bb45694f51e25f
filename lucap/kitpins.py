# ----------------------------------------------------------------------------
# kitpins.py : written pin capacitance against the kit Liberty
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from lucap import libparse
from lucap.errors import InputError
from lucap.kit import repeated, unit

PIN_TYPES     = ("rise_capacitance", "fall_capacitance")
BOUND_PCT     = 25.0                            # median abs error on the plain netlists


# ---- figures ---------------------------------------------------------------
@dataclass(frozen=True)
class Entry:
    kind: str
    where: str          # cell/pin, or cell/arc/table/index
    own: float
    kit: float

    @property
    def error(self):
        """written / kit - 1, in percent."""
        return (self.own / self.kit - 1.0) * 100.0


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise ValueError("the median of no values")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2.0


def gate(entries, bound=BOUND_PCT):
    """(median absolute error in percent, passed) of the input pin entries of one corner."""
    size = median([abs(entry.error) for entry in entries])
    return size, size <= bound


# ---- Liberty ---------------------------------------------------------------
def load_unit(text, path):
    """Farads of one capacitive_load_unit of a Liberty text."""
    try:
        header = libparse.parse(libparse.header_text(text))
        scale, name = header.complex["capacitive_load_unit"][0]
        return float(scale) * unit("1" + name, "f")
    except (KeyError, ValueError):
        raise InputError(f"{path}: the Liberty header has no capacitive_load_unit that can be read") from None
    except InputError as error:
        raise InputError(f"{path}: {error}") from None


def attribute(pin, name, where, path):
    """A positive finite number of a pin attribute; a missing or garbled one is refused by name."""
    if name not in pin.attributes:
        raise InputError(f"{path}: {where} has no {name}")
    text = pin.attributes[name]
    try:
        number = float(text)
    except ValueError:
        number = None
    if number is None or not math.isfinite(number) or number <= 0.0:
        raise InputError(f"{path}: {where} {name} '{text}' is not a positive number")
    return number


def parsed(text, path):
    try:
        return libparse.parse(text)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None


def pin_entries(written_text, written_path, kit_text, kit_path, corner_name):
    """(input pin entries, three-state entries) of a written library against the kit Liberty of its corner.
    Values are in farads."""
    written_unit, kit_unit = load_unit(written_text, written_path), load_unit(kit_text, kit_path)
    library = parsed(written_text, written_path)
    if (named := library.attributes.get("default_operating_conditions")) != corner_name:
        raise InputError(f"{written_path}: the library is of corner {named}, not {corner_name}")
    cells = library.all("cell")
    if not cells:
        raise InputError(f"{written_path}: the library holds no cell, so nothing can be compared")
    if twice := repeated(cell.args[0] for cell in cells):
        raise InputError(f"{written_path}: cell {twice[0]} is written twice")

    inputs, three_state = [], []
    for cell in cells:
        name = cell.args[0]
        kit_cell_text = libparse.cell_text(kit_text, name)
        if kit_cell_text is None:
            raise InputError(f"{kit_path}: cell {name} is not in the kit Liberty")
        kit_cell = parsed(kit_cell_text, kit_path)
        for pin in cell.all("pin"):
            pin_name = pin.args[0]
            where = f"{name} pin {pin_name}"
            direction = pin.attributes.get("direction")
            if direction not in ("input", "output"):
                raise InputError(f"{written_path}: {where} has no direction input or output")
            if direction == "output" and "three_state" not in pin.attributes:
                continue
            kit_pin = kit_cell.find("pin", pin_name)
            if kit_pin is None:
                raise InputError(f"{kit_path}: {where} is not in the kit Liberty")
            if kit_pin.attributes.get("direction") != direction:
                raise InputError(f"{kit_path}: {where} is not an {direction} in the kit Liberty")
            label = f"{name}/{pin_name}"

            # Liberty readers take capacitance for both edges of a pin that gives no rise or fall value,
            # and the kit gives only capacitance on its three-state output.
            if direction == "output":
                kit_value = attribute(kit_pin, "capacitance", where, kit_path) * kit_unit
                for kind in PIN_TYPES:
                    own = attribute(pin, kind, where, written_path) * written_unit
                    three_state.append(Entry(kind, label, own, kit_value))
                continue
            for kind in PIN_TYPES:
                own = attribute(pin, kind, where, written_path) * written_unit
                inputs.append(Entry(kind, label, own, attribute(kit_pin, kind, where, kit_path) * kit_unit))
    if not inputs:
        raise InputError(f"{written_path}: the library has no input pin, so the gate cannot be judged")
    return inputs, three_state
