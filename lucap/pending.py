# ----------------------------------------------------------------------------
# pending.py : pending list rows, keys and the accuracy refusal
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from lucap.errors import InputError
from lucap.files import read_text

# ---- accuracy keys ---------------------------------------------------------
# A delay, slew or kit-median miss of signoff, and every own accuracy gate (lucap-gate:...),
# may never stand on the list. Rows under lucap-spec: name parts that are not built yet.
ACCURACY = (re.compile(r"^[\w*-]+:reference(:|$)"),
            re.compile(r"^[\w*-]+:arcs:.*(cell_rise|cell_fall|rise_transition|fall_transition|delay|slew)", re.I),
            re.compile(r"^lucap-gate:"))


def rows(path):
    """(key, reason) of each row; a row needs a key and a reason of three words or more."""
    path = Path(path)
    text = read_text(path, "pending list")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        reason = words[1].strip() if len(words) > 1 else ""
        if ":" not in words[0] or len(reason.split()) < 3:
            raise InputError(f"{path}:{number}: a row needs a KEY with a ':' and a reason of three words or more")
        found.append((words[0], reason))
    return found


def keys(path):
    """The keys of a pending list; none where no list is given."""
    return {key for key, _ in rows(path)} if path else set()


def liberty_key(signoff_name, cell, corner):
    """The key under which signoff reports a cell missing from the library of a corner."""
    return f"{signoff_name}:liberty:{cell}/{corner}/present"


def accuracy_rows(found):
    return [(key, reason) for key, reason in found if any(pattern.search(key) for pattern in ACCURACY)]


def main(args):
    found = rows(args.path)
    print(f"signoff/pending: {len(found)} rows")
    for key, reason in found:
        print(f"  {key:<64} {reason}")
    if bad := accuracy_rows(found):
        for key, _ in bad:
            print(f"lucap pending: {key} is an accuracy check, which may not stand on the list", file=sys.stderr)
        return 1
    return 0
