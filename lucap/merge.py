# ----------------------------------------------------------------------------
# merge.py : per-cell Liberty files into one library per corner
# ----------------------------------------------------------------------------
import re
import sys
import tomllib
from pathlib import Path

from lucap import kitpins, libparse, pending
from lucap.admission import admit
from lucap.errors import InputError
from lucap.files import read_text, remove, write_text
from lucap.kit import Kit, read_cell_list


LEFT_OUT = "left-out.txt"       # written in place of a corner's library that the pin gate leaves out


def left_out_reason(out, corner):
    """The reason the merge gave for leaving a corner out, where its note stands in place of its library."""
    folder = Path(out) / "lib" / corner
    marker = folder / LEFT_OUT
    if marker.is_file() and not (folder / f"lucap_{corner}.lib").exists():
        return read_text(marker, "left-out note").strip()
    return None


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


# ---- Liberty join ----------------------------------------------------------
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


TEMPLATE = re.compile(r'[ \t]*lu_table_template \("del_1_\d+_\d+"\) \{[^{}]*\}\n')


def templates(header):
    """(header without its table templates, {name: template text}). Each cell's file declares only the
    table sizes it uses, so the merged header declares every size of its cells."""
    found = {re.search(r'"(del_1_\d+_\d+)"', text).group(1): text for text in TEMPLATE.findall(header)}
    return TEMPLATE.sub("", header), found


def join(files, corner, cell_list):
    """One library from (path, text, kept) per-cell files whose headers agree, holding the cells of the kept
    ones, and its cell count. A file left out still gives its header, so that a corner whose every cell is
    left out gets a library with no cells rather than none. The path only names a file in a message."""
    header, blocks, declared = None, [], {}
    for path, text, kept in files:
        try:
            libparse.parse(text)
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        own_header, cells = split(text, path)
        own_header, own_templates = templates(re.sub(r"/\*.*?\*/\s*", "", own_header, flags=re.S))
        if header is None:
            header = own_header
        elif own_header != header:
            raise InputError(f"{path}: its library header differs from the first cell's")
        for name, template in own_templates.items():
            if declared.setdefault(name, template) != template:
                raise InputError(f"{path}: its template {name} differs from an earlier cell's")
        if kept:
            blocks += ["    " + block for block in cells.values()]
    if header is None:
        return None, 0
    anchor = header.find("    lu_table_template (\"driver_waveform_template\")")
    if anchor < 0:
        raise InputError(f"{files[0][0]}: the header has no driver_waveform_template to place the table templates by")
    header = header[:anchor] + "".join(declared[name] for name in sorted(declared)) + header[anchor:]
    comment = f"/* Merged by Lucap from {len(blocks)} per-cell files of {corner}, cell list {cell_list} */\n"
    merged = comment + header + "\n".join(blocks) + "\n}\n"
    libparse.parse(merged)
    return merged, len(blocks)


# ---- command ---------------------------------------------------------------
def merge(args):
    cell_list = read_cell_list(args.cells)
    kit = Kit(cell_list.kit, cell_list.library)
    kit.corner(args.corner)
    if args.corner not in cell_list.corners:
        raise InputError(f"corner {args.corner} is not a corner of {args.cells}, whose corners are "
                         f"{', '.join(cell_list.corners)}")
    out = Path(args.out)
    listed_keys = pending.keys(args.pending)
    names = [kit.full_name(short) for short in cell_list.cells]
    signoff_name, listed = configuration(args.config) if args.config else ("lucap", None)
    admission = admit(out, names, cell_list.corners)

    # The pin gate is judged at every corner, because a corner that it leaves out needs no row for its cells.
    joined, gated = {}, {}
    for corner in cell_list.corners:
        files = [(out / "cells" / corner / f"{name}.lib", admission.texts[(name, corner)], name not in admission.left_out)
                 for name in names if (name, corner) in admission.texts]
        joined[corner] = join(files, corner, args.cells)
        corner_text, count = joined[corner]
        if corner_text is not None and count:
            gated[corner] = pin_gate(kit, corner, corner_text, out / "lib" / corner / f"lucap_{corner}.lib")
    unlisted = [(owner, key) for owner, key in admission.unlisted(signoff_name, listed_keys)
                if not any(miss and key.endswith(f"/{corner}/present") for corner, miss in gated.items())]

    # a cell that failed, missed or left out an arc at any corner is left out at every corner
    for name in admission.left_out:
        if name in admission.failed:
            print(f"lucap merge: {name} failed or is missing at {', '.join(admission.failed[name])}",
                  file=sys.stderr)
        for corner, misses in admission.missed.get(name, {}).items():
            for miss in misses:
                print(f"lucap merge: {name} missed the proof at {corner}: pin {miss['pin']} {miss['edge']}, "
                      f"state {miss['state']}, error {miss['error_pct']:+.1f}%", file=sys.stderr)
        for corner, misses in admission.arcs.get(name, {}).items():
            for miss in misses:
                print(f"lucap merge: {name} leaves out the arc from {miss['pin']} to {miss['output']} at {corner}: "
                      f"{miss['reason']}", file=sys.stderr)
        print(f"lucap merge: {name} is left out of the library at every corner of {args.cells}", file=sys.stderr)
        for key in (key for owner, key in unlisted if owner == name):
            print(f"lucap merge: {name} needs the pending row {key}", file=sys.stderr)

    # join
    text, count = joined[args.corner]
    if text is None:
        raise InputError(f"no cell of {args.cells} was written at {args.corner}")
    if listed is not None:
        merged = set(names) - set(admission.left_out)
        if extra := sorted(merged - listed):
            raise InputError(f"the merged library holds {', '.join(extra)}, which {args.config} does not list")

    # pin capacitance against the kit, an accuracy gate that leaves the whole corner out when missed
    target = out / "lib" / args.corner / f"lucap_{args.corner}.lib"
    marker = target.with_name(LEFT_OUT)
    remove(marker)
    miss = gated.get(args.corner)
    if miss:
        remove(target)
        write_text(marker, miss + "\n")
        key = f"{signoff_name}:liberty:{args.corner}/present"
        print(f"lucap merge: {args.corner} is left out of the library: {miss}", file=sys.stderr)
        if key not in listed_keys:
            print(f"lucap merge: {args.corner} needs the pending row {key}", file=sys.stderr)
            return 1
        return 1 if unlisted else 0

    target = write_text(target, text)
    print(f"lucap merge: wrote {target} with {count} cells")
    return 1 if unlisted else 0


def pin_gate(kit, corner_name, text, target):
    """The reason a corner is left out when the median error of its input pin capacitance against the kit
    Liberty of the same corner exceeds the bound, else None. A corner the kit ships no file of is not judged."""
    corner = kit.corner(corner_name)
    if corner.reference_file is None:
        return None
    inputs, _ = kitpins.pin_entries(text, target, kit.liberty_text(corner.reference), kit.liberty(corner.reference),
                                    corner_name)
    size, passed = kitpins.gate(inputs)
    if passed:
        return None
    return (f"the median error of its input pin capacitance against {corner.reference_file} is {size:.2f}% over "
            f"{len(inputs)} entries, over the bound of {kitpins.BOUND_PCT:g}%")
