# ----------------------------------------------------------------------------
# verdict.py : verdict files of one cell and corner
# ----------------------------------------------------------------------------
import hashlib
import json
from pathlib import Path

from proof import files

FEMTO = 1e-15
WORDS = ("pass", "miss")
PACKAGE = Path(__file__).resolve().parent
STAMP = ("proof_sha256", "kit_sha256", "ngspice_version")


# ---- lines -------------------------------------------------------------------
def miss_line(cell, item):
    where = f"{cell.name}/{cell.corner} {item.pin} {item.edge} {item.check} state {item.state}"
    if item.resistance is not None:
        where += f" R {item.resistance / 1e3:.4g} kohm"
    return (f"proof: miss {where}: measured {item.measured / FEMTO:.4f} fF against {item.written / FEMTO:.4f} fF, "
            f"error {item.error * 100:+.2f}% outside {item.bound * 100:.2f}%")


# ---- hashes ------------------------------------------------------------------
def framed_sha256(parts):
    """SHA-256 over byte strings, each after its length as 8 bytes big-endian.

    The lengths keep two different lists of parts from hashing alike by running together.
    """
    digest = hashlib.sha256()
    for part in parts:
        digest.update(len(part).to_bytes(8, "big"))
        digest.update(part)
    return digest.hexdigest()


def proof_sha256(package=PACKAGE):
    """Of every *.py and decks/* file of the package, in order of the path from the package's parent."""
    files = [path for path in [*package.glob("*.py"), *(package / "decks").glob("*")] if path.is_file()]
    parts = []
    for name, path in sorted((path.relative_to(package.parent).as_posix(), path) for path in files):
        parts += [name.encode(), path.read_bytes()]
    return framed_sha256(parts)


def kit_sha256(files):
    """Of the kit netlist's bytes, the model library's path as the decks name it, and its bytes."""
    return framed_sha256([files.netlist_data, str(files.models).encode(), files.models_data])


# ---- record ------------------------------------------------------------------
def record_of(proof, comparisons, results):
    """(record, summary line, miss lines) of one cell's run."""
    cell = proof.cell
    misses = [item for item in comparisons if not item.passed]
    worst = max(comparisons, key=lambda item: abs(item.error) / item.bound)
    record = {"cell": cell.name, "corner": cell.corner, "liberty": str(proof.library), "report": str(proof.report),
              "verdict": "miss" if misses else "pass",
              "pins": list(proof.pins),
              "liberty_sha256": cell.sha256,
              "report_sha256": proof.report_sha256,
              **{key: proof.stamp[key] for key in STAMP},
              "reference_transition_ns": proof.transition * 1e9,
              "kit_liberty": proof.kit_liberty,
              "loads_fF": {name: value / FEMTO for name, value in proof.loads.items()},
              "misses": [dict(item.record(), line=miss_line(cell, item)) for item in misses],
              "decks": [{"pin": pin, "seconds": round(seconds, 2), "figures": len(values)}
                        for (pin, _, _), (values, seconds) in zip(proof.decks, results)],
              "points": [item.record() for item in comparisons]}
    text = (f"proof: {record['verdict']} {cell.name}/{cell.corner}: {len(comparisons)} comparisons, "
            f"{len(misses)} missed, worst {worst.error * 100:+.2f}% against {worst.bound * 100:.2f}% "
            f"at {worst.pin} {worst.edge} {worst.check} state {worst.state}")
    return record, text, [miss_line(cell, item) for item in misses]


def write(path, record):
    files.replace_bytes(path, (json.dumps(record, indent=1) + "\n").encode())


# ---- earlier runs --------------------------------------------------------------
def standing(path, cell, report_sha256, pins, stamp):
    """The record at path when it judged these very bytes, with this proof, kit and ngspice, and proved
    every pin asked for, else None.

    Anything short of that, a garbled file or a missing field included, gives None, and the cell is
    proved again.
    """
    try:
        record = json.loads(path.read_bytes())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict):
        return None
    proved = record.get("pins")
    misses = record.get("misses")
    if (record.get("cell"), record.get("corner")) != (cell.name, cell.corner) or record.get("verdict") not in WORDS:
        return None
    if record.get("liberty_sha256") != cell.sha256 or record.get("report_sha256") != report_sha256:
        return None
    if any(record.get(key) != stamp[key] for key in STAMP):
        return None
    if not isinstance(proved, list) or not all(isinstance(pin, str) for pin in proved) or set(pins) - set(proved):
        return None
    if not isinstance(misses, list) or not all(isinstance(item, dict) and isinstance(item.get("line"), str)
                                               for item in misses):
        return None
    if (record["verdict"] == "pass") != (not misses):
        return None
    return record
