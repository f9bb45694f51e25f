# ----------------------------------------------------------------------------
# cli.py : characterise, merge, results and study commands
# ----------------------------------------------------------------------------
import argparse
import hashlib
import os
import shlex
import sys
from pathlib import Path

import lucap
from lucap import __version__, files, liberty, report, studies
from lucap.engine.pool import WORKER_LIMITS, worker_count
from lucap.errors import InputError, LucapError
from lucap.files import relative, shown
from lucap.kit import Kit, read_cell_list, repeated

INTERRUPTED = 130       # the shell's code for a run ended by SIGINT


# ---- checked options -------------------------------------------------------
def output_folder(text):
    """The --out folder, refused where it or an existing parent is a file."""
    path = Path(text)
    for folder in (path, *path.parents):
        if folder.exists() and not folder.is_dir():
            where = "is a file" if folder == path else f"lies under {folder}, which is a file"
            raise InputError(f"--out {path} {where}, not a folder")
    return path


def recorded_command(args, folder=None):
    """The characterise command as written into each Liberty file. Paths are shown relative to the
    folder it ran in, a cell list outside it by its file name and an --out outside it not at all,
    so that no file carries a path of the machine. --jobs changes no figure and is left out."""
    folder = Path.cwd() if folder is None else Path(folder)
    cells = relative(args.cells, folder)
    words = ["python", "-m", "lucap", "characterise", str(cells) if cells is not None else Path(args.cells).name]
    for name in args.corner or []:
        words += ["--corner", name]
    for name in args.cell or []:
        words += ["--cell", name]
    if (out := relative(args.out, folder)) is not None:
        words += ["--out", str(out)]
    words += ["--run", args.run]
    if args.fresh:
        words.append("--fresh")
    return " ".join(shlex.quote(word) for word in words)


def results_command(args, folder=None):
    """The results command as written into its file, each path relative to the folder it ran in or else by
    its name alone."""
    folder = Path.cwd() if folder is None else Path(folder)
    words = ["python", "-m", "lucap", "results", *(shown(path, folder) for path in args.reports)]
    if args.proof is not None:
        words += ["--proof", shown(args.proof, folder)]
    words += ["--out", shown(args.out, folder)]
    return " ".join(shlex.quote(word) for word in words)


# ---- commands --------------------------------------------------------------
def characterise(args):
    from lucap.characterise import characterise as run_corners
    from lucap.engine.cache import Cache
    from lucap.engine.pool import Pool

    # a Ctrl-C that a library swallowed while these imports ran
    if lucap.interrupts:
        raise KeyboardInterrupt

    jobs = worker_count(args.jobs)
    cell_list = read_cell_list(args.cells)
    kit = Kit(cell_list.kit, cell_list.library)

    # corners and cells
    corners = [kit.corner(name) for name in args.corner or cell_list.corners]
    if twice := repeated(args.corner or []):
        raise InputError(f"--corner {twice[0]} is given twice")
    if twice := repeated(args.cell or [], kit.full_name):
        raise InputError(f"--cell {kit.full_name(twice[1])} is given twice"
                         + (f" (as {twice[0]} and {twice[1]})" if twice[0] != twice[1] else ""))
    for name in args.corner or []:
        if name not in cell_list.corners:
            raise InputError(f"--corner {name} is not a corner of {args.cells}, whose corners are "
                             f"{', '.join(cell_list.corners)}")
    listed = [kit.full_name(name) for name in cell_list.cells]
    for name in args.cell or []:
        if kit.full_name(name) not in listed:
            raise InputError(f"--cell {kit.full_name(name)} is not a cell of {args.cells}, which lists "
                             f"{', '.join(cell_list.cells)}")
    cells = [kit.cell(name) for name in (args.cell or cell_list.cells)]

    # output folder, cache and lock
    out = output_folder(args.out)
    cache = Cache(out / "cache.sqlite", fresh=args.fresh)
    if cache.moved:
        print(f"lucap: the damaged cache {cache.path} was moved to {cache.moved} and a new cache started",
              file=sys.stderr)
    command = recorded_command(args)

    failed, pool = 0, None
    try:
        with files.held(out), Pool(out / "run", cache, jobs) as pool:
            results = run_corners(kit, cells, corners, pool, unseen=cell_list.unseen)
            for corner in corners:
                failed += write_corner(out, corner, results, pool, args.run, command)
    except KeyboardInterrupt:
        # leaving the pool stored every finished bench and stopped the workers
        kept = Cache(out / "cache.sqlite")
        total = kept.count()
        kept.close()
        print(f"lucap: interrupted; {pool.stored if pool else 0} benches of this run are safe in "
              f"{out / 'cache.sqlite'} ({total} in all), and a rerun resumes from them", file=sys.stderr)
        return INTERRUPTED
    return 1 if failed else 0


def corner_comments(corner):
    """The Liberty comments that name the kit file of the header and grids and mark an extrapolated corner."""
    if corner.reference is None:
        comments = [f"Header and grids are read from the kit Liberty {corner.header_file}, the nearest that the "
                    f"kit ships, so this corner has no kit comparison."]
    else:
        comments = [f"Header and grids are read from the kit Liberty {corner.header_file}."]
    if corner.extrapolated:
        comments.append(f"Temperature {corner.temp:g} C lies outside -40 to 125 C and is extrapolated.")
    return comments


def write_corner(out, corner, results, pool, run, command):
    """Liberty files, reports and failure markers of one corner; the number of cells that failed."""
    failures = {}
    at_corner = [result for result in results if result.setup.corner.name == corner.name]
    for result in at_corner:
        cell = result.setup.cell
        marker = out / "cells" / corner.name / f"{cell.name}.failed"
        if not result.ok:
            failures[cell.name] = result.error
            files.write_text(marker, result.error + "\n")
            print(f"lucap: {cell.name} at {corner.name} failed: {result.error}", file=sys.stderr)
            continue
        generated = (f"Generated by Lucap {__version__} with {pool.ngspice_version()} from the kit netlist "
                     f"of {cell.name}; run {run}; command: {command}")
        comments = [generated,
                    "Pin capacitances are fitted to a step through R over RC 20-80% times of 0.5 to 2 times "
                    "the reference transition, at both ends of each output's load grid interval around 10 fF; "
                    "lucap_*_edge_capacitance is the charge over swing of the whole edge at the reference "
                    "transition and load."]
        comments += corner_comments(corner)

        # the report holds the digest of the Liberty text, so that the merge admits only these bytes
        text = liberty.cell_library(result, comments)
        digest = hashlib.sha256(text.encode("utf-8")).hexdigest()
        report.write_cell(out / "reports" / corner.name, result, run, generated, digest)
        files.write_text(out / "cells" / corner.name / f"{cell.name}.lib", text)
        files.remove(marker)
    lines = report.write_run(out / "reports" / corner.name, corner, run, pool.timing, failures, at_corner,
                             pool.spent)
    print("\n".join(lines))
    return len(failures)


def merge(args):
    from lucap.merge import merge as merge_files
    output_folder(args.out)
    return merge_files(args)


def results(args):
    from lucap.results import main as results_main
    return results_main(args, results_command(args))


def study(args):
    output_folder(args.out)
    return args.study_handler(args)


def pending(args):
    from lucap.pending import main as pending_main
    return pending_main(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucap", description="Liberty characteriser for sky130 standard cells")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="characterise a cell list and write one Liberty file per cell")
    run.add_argument("cells", help="cell list (TOML)")
    run.add_argument("--corner", action="append", help="corner name; default: the cell list's corners")
    run.add_argument("--cell", action="append", help="characterise only this cell of the list")
    run.add_argument("--out", default="build")
    run.add_argument("--jobs", help=f"worker processes, {WORKER_LIMITS[0]} to {WORKER_LIMITS[1]}; "
                                     "default: LUCAP_JOBS, else one per core")
    run.add_argument("--run", default="local", help="name of the run, written into every file")
    run.add_argument("--fresh", action="store_true", help="simulate every bench afresh and renew the cache")
    run.set_defaults(handler=characterise)
    joined = commands.add_parser("merge", help="merge the per-cell files of a corner into one library")
    joined.add_argument("cells", help="cell list (TOML)")
    joined.add_argument("--corner", required=True)
    joined.add_argument("--out", default="build")
    joined.add_argument("--config", help="signoff configuration that must list every merged cell")
    joined.add_argument("--pending", help="pending list that may hold failed cells")
    joined.set_defaults(handler=merge)
    tables = commands.add_parser("results", help="write the results tables of a run's reports as reStructuredText")
    tables.add_argument("reports", nargs="+", help="per-cell reports, build/reports/CORNER/CELL.json")
    tables.add_argument("--proof", help="folder of CORNER/CELL.json proof verdicts, such as build/proof")
    tables.add_argument("--out", required=True, help="the reStructuredText file to write")
    tables.set_defaults(handler=results)
    studies.add_parsers(commands, study)
    listed = commands.add_parser("pending", help="print the pending list; fail on an accuracy row")
    listed.add_argument("path", nargs="?", default="signoff/pending")
    listed.set_defaults(handler=pending)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except LucapError as error:
        print(f"lucap: error: {error}", file=sys.stderr)
        return error.exit_code
