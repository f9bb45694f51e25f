# ----------------------------------------------------------------------------
# engine.py : engine timing against batch ngspice
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from lucap import logic
from lucap.benches import TAILS, edge_bench
from lucap.characterise import edge_keys, sensitised
from lucap.engine.cache import NoCache
from lucap.engine.deck import check_deck
from lucap.engine.ngspice import is_error
from lucap.engine.pool import Pool
from lucap.errors import BenchError, InputError, SetupError
from lucap.files import finite
from lucap.kit import Kit
from lucap.studies.common import CORNER, command_line, reference_cell, run_line, today, write_report

CELL = "nor4b_1"
# Batch ngspice prints six significant digits, so both ways agree to rounding and no closer.
AGREEMENT = 1e-5
# A residual current (i_ figures) below the simulator's abstol is solver noise: the end currents
# of the full window lie near 5e-20 A. Such a figure agrees when both ways are within abstol.
CURRENT_FLOOR = 1e-14


# ---- benches ---------------------------------------------------------------
def loaded_benches(kit, count, folder):
    """The first count loaded capacitance benches of the cell, in the order characterise runs them."""
    result = reference_cell(kit, CELL)
    setup = result.setup
    with Pool(folder, NoCache(), 1) as pool:
        result.logic = logic.discover(setup, pool.run(logic.benches(setup)))
    keys = [key for key in edge_keys(result) if key.pin in setup.cell.inputs]
    if not 0 < count <= len(keys):
        raise InputError(f"{setup.cell.name} has {len(keys)} loaded benches, so a count of {count} cannot be run")
    return [edge_bench(setup, key, "loaded", result.transition, result.loads, (TAILS[0],), sensitised(result, key))
            for key in keys[:count]]


# ---- batch runs ------------------------------------------------------------
def read_log(text, figures):
    """Each figure from the lines that print writes (name = value). A missing or unparsed figure fails."""
    values = {}
    for name in figures:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M | re.I)
        if not found:
            raise BenchError(f"the figure {name} is missing from the log")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"the figure {name} reads '{found[-1]}', which is not a number") from None
    return values


def run_batch(bench, folder, index):
    """Write the bench as a batch deck, run it in its own ngspice process and read its figures from the log."""
    lines = check_deck(bench.deck(), batch=True, figures=bench.figures)
    stem = f"{index:03d}_" + re.sub(r"\W", "_", bench.label)
    deck = folder / f"{stem}.sp"
    deck.write_text("\n".join(lines) + "\n")
    # one OpenMP thread, as the engine's workers set num_threads=1
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(process.stdout + process.stderr)
    errors = [line for line in process.stderr.splitlines() if is_error(line) and not line.startswith("Note:")]
    if process.returncode != 0 or errors:
        raise BenchError(f"{bench.label}: ngspice exited with status {process.returncode}: "
                         + "; ".join(errors[:3]) + f" (deck {deck})")
    try:
        return read_log(process.stdout, bench.figures)
    except BenchError as error:
        raise BenchError(f"{bench.label}: {error} (log {folder / (stem + '.log')})") from None


# ---- comparison ------------------------------------------------------------
def difference(first, second, name=""):
    """Relative difference of two figures, taken on the larger of the two. Two currents that both
    lie below CURRENT_FLOOR differ by nothing."""
    scale = max(abs(first), abs(second))
    if name.startswith("i_") and scale < CURRENT_FLOOR:
        return 0.0
    return 0.0 if scale == 0 else abs(first - second) / scale


def compare(benches, engine, batch):
    """(relative difference, bench label, figure name) of every figure of every bench, greatest first."""
    found = []
    for bench, ours, theirs in zip(benches, engine, batch, strict=True):
        for name in bench.figures:
            values = [figures.get(name) if isinstance(figures, dict) else None for figures in (ours, theirs)]
            if not all(finite(value) for value in values):
                raise BenchError(f"{bench.label}: the figure {name} is missing or is not a number")
            found.append((difference(*values, name), bench.label, name))
    if not found:
        raise BenchError("no figure was compared")
    return sorted(found, key=lambda item: item[0], reverse=True)


def disagreements(differences):
    """The differences outside AGREEMENT; a difference that is not a number is outside."""
    return [item for item in differences if not item[0] <= AGREEMENT]


# ---- study -----------------------------------------------------------------
def main(args):
    if shutil.which("ngspice") is None:
        raise SetupError("the ngspice program is not on the path")
    out = Path(args.out)
    command = command_line("engine", ["--count", args.count, "--out", args.out])
    benches = loaded_benches(Kit(), args.count, out.resolve() / "logic")

    with Pool(out.resolve() / "engine", NoCache(), 1) as pool:
        version = pool.ngspice_version()
        start = time.perf_counter()
        results = pool.run(benches)
        engine_seconds = time.perf_counter() - start
        timing = pool.timing
    failed = [result for result in results if not result.ok]
    if failed:
        raise BenchError(failed[0].failure)

    folder = out / "batch"
    folder.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()
    batch = [run_batch(bench, folder, index) for index, bench in enumerate(benches)]
    batch_seconds = time.perf_counter() - start

    engine = [result.figures for result in results]
    (out / "bench.json").write_text(json.dumps([{"label": bench.label, "engine": ours, "batch": theirs}
                                                for bench, ours, theirs in zip(benches, engine, batch)], indent=1))
    differences = compare(benches, engine, batch)
    moved, label, name = differences[0]
    outside = disagreements(differences)
    names = sorted({item[2] for item in outside})
    lines = [run_line(command, today(), version),
             f"benches      {len(benches)} loaded capacitance benches of {CELL} at {CORNER}, "
             f"{len(differences)} figures",
             f"engine       {engine_seconds:8.1f} s wall, one worker, {timing.parses} model parse "
             f"{timing.parse_seconds:.1f} s, benches {timing.run_seconds:.1f} s, "
             f"parse share {timing.parse_share * 100:.1f}%",
             f"batch        {batch_seconds:8.1f} s wall, one ngspice -b process per bench, run one at a time",
             f"ratio        {batch_seconds / engine_seconds:8.1f} (batch over engine)",
             f"agreement    greatest relative difference {moved:.2e} ({name} of {label}), bound {AGREEMENT:g}, "
             f"{len(outside)} figures outside" + (f" ({', '.join(names)})" if names else "")]
    write_report(out / "bench.txt", lines)
    if outside:
        raise BenchError(f"the engine and batch ngspice disagree on {len(outside)} of {len(differences)} figures: "
                         f"{name} of {label} differs by {moved:.3e}, above {AGREEMENT:g}")
    return 0
