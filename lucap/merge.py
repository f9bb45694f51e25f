# ----------------------------------------------------------------------------
# merge.py : per-cell Liberty files into one library per corner
# ----------------------------------------------------------------------------
import os
import re
import sys
import tomllib
from pathlib import Path

from lucap import libparse, pending
from lucap.errors import InputError, not_utf8
from lucap.kit import CORNERS, Kit, read_cell_list


def pending_keys(path):
    """The keys of a pending list; none where no list is given."""
    return {key for key, _ in pending.rows(path)} if path else set()


def configuration(path):
    """(name, cells) of a signoff configuration: its name (default: the file's stem) and [library] cells."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise InputError(f"{path}: the signoff configuration does not exist") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: the signoff configuration does not parse: {not_utf8(error)}") from None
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

    # a cell that failed at any corner of the list is left out at every corner
    failed = {}
    for corner in cell_list.corners:
        for name in names:
            marker = out / "cells" / corner / f"{name}.failed"
            library = out / "cells" / corner / f"{name}.lib"
            if marker.exists() or not library.exists():
                failed.setdefault(name, []).append(corner)
    unlisted = [name for name in failed
                if not any(f"{signoff_name}:liberty:{name}/{corner}/present" in listed_keys for corner in failed[name])]
    for name, corners in failed.items():
        print(f"lucap merge: {name} is left out: it failed or is missing at {', '.join(corners)}", file=sys.stderr)

    header, blocks = None, []
    for name in names:
        if name in failed:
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
        blocks += ["    " + block for block in cells.values()]
    if header is None:
        raise InputError(f"no cell of {args.cells} was written at {args.corner}")

    if listed is not None:
        merged = {name for name in names if name not in failed}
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
