# ----------------------------------------------------------------------------
# merge.py : per-cell Liberty files into one library per corner
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from lucap import libparse, pending
from lucap.errors import InputError, not_utf8, read_text
from lucap.kit import CORNERS, Kit, read_cell_list


def pending_keys(path):
    """The keys of a pending list; none where no list is given."""
    return {key for key, _ in pending.rows(path)} if path else set()


def configuration(path):
    """(name, cells) of a signoff configuration: its name (default: the file's stem) and [library] cells."""
    text = read_text(path, "signoff configuration")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: the signoff configuration does not parse: {error}") from None
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list):
        raise InputError(f"{path}: [library] cells is missing")
    return data.get("name", Path(path).stem), set(cells)


def split(text, path):
    """(header text, {cell name: cell text}) of one per-cell library."""
    try:
        groups = list(libparse.cells(text))
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    if not groups:
        raise InputError(f"{path}: holds no cell")
    cells = {}
    for name, start, end in groups:
        cells.setdefault(name, text[start:end])
    return text[:groups[0][1]].rstrip() + "\n", cells


# ---- proof verdicts --------------------------------------------------------
VERDICTS = ("pass", "miss")
MISS_TEXT = ("pin", "edge", "state")


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_json(path, what):
    """A JSON object from a file; a missing, unreadable or garbled file, or another JSON value, is refused."""
    text = read_text(path, what)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: the {what} does not parse: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: the {what} is not a JSON object")
    return data


def verdict_data(path, name, corner):
    """The proof verdict of one cell and corner as read, refused where it judges another or has another word."""
    data = read_json(path, "proof verdict")
    if (data.get("cell"), data.get("corner")) != (name, corner):
        raise InputError(f"{path}: the proof verdict judges cell {data.get('cell')!r} at corner "
                         f"{data.get('corner')!r}, not {name} at {corner}")
    if data.get("verdict") not in VERDICTS:
        raise InputError(f"{path}: the verdict {data.get('verdict')!r} is neither pass nor miss")
    return data


def verdict(path, name, corner, library):
    """The misses of the proof verdict of one cell and corner, none for a pass."""
    data = verdict_data(path, name, corner)
    word = data["verdict"]

    # misses
    misses = data.get("misses")
    if not isinstance(misses, list):
        raise InputError(f"{path}: the proof verdict has no list of misses")
    if (word == "miss") != bool(misses):
        raise InputError(f"{path}: a {word} verdict with {len(misses)} misses")
    for number, miss in enumerate(misses, 1):
        if (not isinstance(miss, dict) or not all(isinstance(miss.get(key), str) for key in MISS_TEXT)
                or not finite(miss.get("error_pct"))):
            raise InputError(f"{path}: miss {number} needs a pin, edge, state and finite error_pct")

    # A verdict written before the Liberty file judged an earlier file, so it cannot stand for this one.
    if path.stat().st_mtime_ns < library.stat().st_mtime_ns:
        raise InputError(f"{path}: the proof verdict is older than {library}")
    return misses


def merge(args):
    cell_list = read_cell_list(args.cells)
    if args.corner not in CORNERS:
        raise InputError(f"corner '{args.corner}' is not known")
    kit = Kit(cell_list.kit, cell_list.library)
    out = Path(args.out)
    folder = out / "cells" / args.corner
    listed_keys = pending_keys(args.pending)
    names = [kit.full_name(short) for short in cell_list.cells]
    signoff_name, listed = configuration(args.config) if args.config else ("lucap", None)

    # failed and missing cells
    failed = {}
    for corner in cell_list.corners:
        for name in names:
            marker = out / "cells" / corner / f"{name}.failed"
            library = out / "cells" / corner / f"{name}.lib"
            if marker.exists() or not library.exists():
                failed.setdefault(name, []).append(corner)

    # proof verdicts of every written cell
    missed = {}
    for corner in cell_list.corners:
        for name in names:
            if corner in failed.get(name, []):
                continue
            library = out / "cells" / corner / f"{name}.lib"
            if misses := verdict(out / "proof" / corner / f"{name}.json", name, corner, library):
                missed.setdefault(name, {})[corner] = misses

    # a cell that failed or missed at any corner is left out at every corner
    left_out = [name for name in names if name in failed or name in missed]
    unlisted = False
    for name in left_out:
        if name in failed:
            print(f"lucap merge: {name} failed or is missing at {', '.join(failed[name])}", file=sys.stderr)
        for corner, misses in missed.get(name, {}).items():
            for miss in misses:
                print(f"lucap merge: {name} missed the proof at {corner}: pin {miss['pin']} {miss['edge']}, "
                      f"state {miss['state']}, error {miss['error_pct']:+.1f}%", file=sys.stderr)
        print(f"lucap merge: {name} is left out of the library at every corner of {args.cells}", file=sys.stderr)
        for corner in cell_list.corners:
            key = f"{signoff_name}:liberty:{name}/{corner}/present"
            if key not in listed_keys:
                print(f"lucap merge: {name} needs the pending row {key}", file=sys.stderr)
                unlisted = True

    # a cell left out still gives its header, so that a corner whose every cell missed the proof
    # gets a library with no cells rather than none
    header, blocks = None, []
    for name in names:
        if args.corner in failed.get(name, []):
            continue
        path = folder / f"{name}.lib"
        try:
            text = path.read_text(encoding="utf-8")
            libparse.parse(text)
        except UnicodeDecodeError as error:
            raise InputError(f"{path}: {not_utf8(error)}") from None
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        own_header, cells = split(text, path)
        own_header = re.sub(r"/\*.*?\*/\s*", "", own_header, flags=re.S)
        if header is None:
            header = own_header
        elif own_header != header:
            raise InputError(f"{path}: its library header differs from the first cell's")
        if name not in left_out:
            blocks += ["    " + block for block in cells.values()]
    if header is None:
        raise InputError(f"no cell of {args.cells} was written at {args.corner}")

    if listed is not None:
        merged = set(names) - set(left_out)
        if extra := sorted(merged - listed):
            raise InputError(f"the merged library holds {', '.join(extra)}, which {args.config} does not list")
    target = out / "lib" / args.corner / f"lucap_{args.corner}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(target.name + f".{os.getpid()}.tmp")
    comment = f"/* Merged by Lucap from {len(blocks)} per-cell files of {args.corner}, cell list {args.cells} */\n"
    temporary.write_text(comment + header + "\n".join(blocks) + "\n}\n")
    libparse.parse(temporary.read_text())
    os.replace(temporary, target)
    print(f"lucap merge: wrote {target} with {len(blocks)} cells")
    return 1 if unlisted else 0
