# ----------------------------------------------------------------------------
# admission.py : which cells of a cell list enter the merged library
# ----------------------------------------------------------------------------
import hashlib
import json
import re
from dataclasses import dataclass, field

from lucap import libparse, pending, verdict
from lucap.errors import InputError
from lucap.files import decoded, read_bytes


@dataclass
class Admission:
    names: list                                    # full names in the cell list's order
    corners: list
    failed: dict = field(default_factory=dict)     # name: corners where it failed or is missing
    missed: dict = field(default_factory=dict)     # name: {corner: proof misses}
    arcs: dict = field(default_factory=dict)       # name: {corner: arcs that its file leaves out}
    texts: dict = field(default_factory=dict)      # (name, corner): Liberty text as judged

    @property
    def left_out(self):
        return [name for name in self.names if name in self.failed or name in self.missed or name in self.arcs]

    def unlisted(self, signoff_name, listed):
        """(name, key) of each pending row that a cell left out needs and the list lacks."""
        return [(name, key) for name in self.left_out for corner in self.corners
                if (key := pending.liberty_key(signoff_name, name, corner)) not in listed]


def liberty_pins(text, path, name):
    """(pins that a proof must cover, every pin) of one cell: its inputs and three-state outputs."""
    try:
        cell = libparse.parse(text).find("cell", name)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    if cell is None:
        raise InputError(f"{path}: the Liberty file holds no cell {name}")
    pins = cell.all("pin")
    required = [pin.args[0] for pin in pins
                if pin.attributes.get("direction") == "input" or "three_state" in pin.attributes]
    return required, [pin.args[0] for pin in pins]


def judge(out, name, corner):
    """The misses of one written cell at one corner, and its Liberty text, once its verdict is admitted."""
    library = out / "cells" / corner / f"{name}.lib"
    report = out / "reports" / corner / f"{name}.json"
    path = out / "proof" / corner / f"{name}.json"
    data = verdict.verdict_data(path, name, corner)
    found = verdict.misses(data, path)

    # The bytes that are hashed are the bytes that are parsed and merged.
    content = read_bytes(library, "Liberty file")
    verdict.check_digest(data, path, "liberty_sha256", library, content)
    report_bytes = read_bytes(report, "Lucap report")
    verdict.check_digest(data, path, "report_sha256", report, report_bytes)
    record = report_record(report_bytes, report)
    arcs = arcs_left_out(record, report)
    written = record.get("liberty_sha256")
    if not isinstance(written, str) or not re.fullmatch(r"[0-9a-f]{64}", written):
        raise InputError(f"{report}: the report holds no liberty_sha256 of the Liberty file that characterise wrote")
    if written != hashlib.sha256(content).hexdigest():
        raise InputError(f"{library}: the Liberty file is not the one that characterise wrote (its SHA-256 differs "
                         f"from the liberty_sha256 of {report}); characterise the cell again")
    text = decoded(content, library, "Liberty file")

    # pins
    required, present = liberty_pins(text, library, name)
    if not found:
        verdict.check_pins(data, path, library, required, present)
    return found, text, arcs


def report_record(content, path):
    """The report's JSON object."""
    try:
        record = json.loads(decoded(content, path, "Lucap report"))
    except ValueError:
        record = None
    if not isinstance(record, dict):
        raise InputError(f"{path}: the report cannot be read as a JSON object")
    return record


def arcs_left_out(record, path):
    """The report's arcs_left_out, each with pin, output and reason."""
    try:
        misses = record["arcs_left_out"]
    except KeyError:
        raise InputError(f"{path}: the report has no readable arcs_left_out list") from None
    if not isinstance(misses, list) or not all(
            isinstance(miss, dict) and all(isinstance(miss.get(key), str) and miss.get(key)
                                           for key in ("pin", "output", "reason")) for miss in misses):
        raise InputError(f"{path}: arcs_left_out holds an entry without pin, output and reason")
    return misses


def admit(out, names, corners):
    """Failure markers, proof verdicts and arcs left out of every cell at every corner of the list."""
    admission = Admission(names, corners)
    for corner in corners:
        for name in names:
            folder = out / "cells" / corner
            if (folder / f"{name}.failed").exists() or not (folder / f"{name}.lib").exists():
                admission.failed.setdefault(name, []).append(corner)
                continue
            found, admission.texts[(name, corner)], arcs = judge(out, name, corner)
            if arcs:
                admission.arcs.setdefault(name, {})[corner] = arcs
            if found:
                admission.missed.setdefault(name, {})[corner] = found
    return admission
