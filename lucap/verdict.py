# ----------------------------------------------------------------------------
# verdict.py : reading and checking a proof verdict
# ----------------------------------------------------------------------------
import hashlib
import re

from lucap.errors import InputError
from lucap.files import finite, read_json

WORDS     = ("pass", "miss")
MISS_TEXT = ("pin", "edge", "state")
DIGESTS   = ("liberty_sha256", "report_sha256")
DIGEST    = re.compile(r"[0-9a-f]{64}")


def verdict_data(path, name, corner):
    """The proof verdict of one cell and corner as read, refused where it judges another, has another word,
    or lacks its pins or digests."""
    data = read_json(path, "proof verdict")
    if (data.get("cell"), data.get("corner")) != (name, corner):
        raise InputError(f"{path}: the proof verdict judges cell {data.get('cell')!r} at corner "
                         f"{data.get('corner')!r}, not {name} at {corner}")
    if data.get("verdict") not in WORDS:
        raise InputError(f"{path}: the verdict {data.get('verdict')!r} is neither pass nor miss")

    # pins and digests
    pins = data.get("pins")
    if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) and pin for pin in pins):
        raise InputError(f"{path}: the proof verdict's pins is missing or not a list of pin names")
    for field in DIGESTS:
        if not isinstance(data.get(field), str) or not DIGEST.fullmatch(data[field]):
            raise InputError(f"{path}: the proof verdict's {field} is missing or not 64 lowercase hex digits")
    return data


def misses(data, path):
    """The misses of a verdict, none for a pass."""
    found = data.get("misses")
    word = data["verdict"]
    if not isinstance(found, list):
        raise InputError(f"{path}: the proof verdict has no list of misses")
    if (word == "miss") != bool(found):
        raise InputError(f"{path}: a {word} verdict with {len(found)} misses")
    for number, miss in enumerate(found, 1):
        if (not isinstance(miss, dict) or not all(isinstance(miss.get(key), str) for key in MISS_TEXT)
                or not finite(miss.get("error_pct"))):
            raise InputError(f"{path}: miss {number} needs a pin, edge, state and finite error_pct")
    return found


def check_digest(data, path, field, judged, content):
    """Refuse a verdict whose digest is not that of the judged file's content as it stands."""
    if data[field] != hashlib.sha256(content).hexdigest():
        raise InputError(f"{path}: the proof verdict judged another version of {judged} ({field} differs from "
                         "the file's SHA-256)")


def check_pins(data, path, library, required, present):
    """Refuse a verdict that names a pin the Liberty file lacks or leaves a required pin unproved."""
    if strange := [pin for pin in data["pins"] if pin not in present]:
        raise InputError(f"{path}: the proof verdict names pin {', '.join(strange)}, which {library} does not hold")
    if unproved := [pin for pin in required if pin not in data["pins"]]:
        raise InputError(f"{path}: the proof verdict leaves {', '.join(unproved)} of {library} unproved "
                         f"(it proved {', '.join(data['pins'])})")
