# ----------------------------------------------------------------------------
# pool.py : a cell list characterised afresh at several worker counts
# ----------------------------------------------------------------------------
import time
from dataclasses import dataclass
from pathlib import Path

from lucap.characterise import characterise
from lucap.engine.cache import NoCache
from lucap.engine.pool import Pool, probe_version, usable_cores, worker_count
from lucap.errors import BenchError
from lucap.kit import Kit, read_cell_list
from lucap.studies.common import command_line, run_line, today, write_report

JOBS = (8, 2)


@dataclass
class PoolRun:
    jobs: int
    wall: float
    timing: object
    results: list


def pool_run(kit, cells, corners, jobs, folder, version):
    """Characterise the cells afresh on a pool of jobs workers; no bench is served from a cache."""
    start = time.perf_counter()
    with Pool(folder, NoCache(), jobs) as pool:
        pool.version = version
        results = characterise(kit, cells, corners, pool)
    wall = time.perf_counter() - start
    if failed := [result for result in results if not result.ok]:
        raise BenchError(f"{failed[0].setup.cell.name} failed in the {jobs}-job run: {failed[0].error}")
    return PoolRun(jobs, wall, pool.timing, results)


def pool_lines(runs, header):
    """The benchmark's report: one row per run, parses per circuit, and the parse share per cell."""
    lines = list(header) + ["", f"{'jobs':>4}  {'wall s':>8}  {'benches':>7}  {'circuits':>8}  {'parses':>6}  "
                                f"{'most on one':>11}  {'parse s':>8}  {'bench s':>8}  {'parse share':>11}"]
    for run in runs:
        counts = [usage.parses for usage in run.timing.by_circuit.values()]
        lines.append(f"{run.jobs:>4}  {run.wall:>8.1f}  {run.timing.benches:>7}  {len(counts):>8}  "
                     f"{run.timing.parses:>6}  {max(counts, default=0):>11}  {run.timing.parse_seconds:>8.1f}  "
                     f"{run.timing.run_seconds:>8.1f}  {run.timing.parse_share * 100:>10.1f}%")
    if len(runs) > 1:
        most, fewest = max(runs, key=lambda run: run.jobs), min(runs, key=lambda run: run.jobs)
        lines += ["", f"speed-up from {fewest.jobs} to {most.jobs} jobs: {fewest.wall / most.wall:.2f} "
                      f"(wall {fewest.wall:.1f} s over {most.wall:.1f} s)"]
    names = sorted({name for run in runs for name in run.timing.by_circuit})
    lines += ["", "Parses per circuit:", "", f"{'circuit':<38}" + "".join(f"{f'{run.jobs} jobs':>9}" for run in runs)]
    lines += [f"{name:<38}" + "".join(f"{run.timing.circuit(name).parses:>9}" for run in runs) for name in names]
    cells = sorted(runs[0].results, key=lambda result: runs[0].timing.of(result.setup.circuits).benches)
    lines += ["", "Parse share per cell, by benches per cell:", "",
              f"{'cell':<30}{'benches':>8}" + "".join(f"{f'{run.jobs} jobs':>9}" for run in runs)]
    for result in cells:
        shares = [run.timing.of(result.setup.circuits).parse_share * 100 for run in runs]
        lines.append(f"{result.setup.cell.name:<30}{runs[0].timing.of(result.setup.circuits).benches:>8}"
                     + "".join(f"{share:>8.1f}%" for share in shares))
    return lines


def main(args):
    """Run the cell list afresh at each worker count and write the report beside the engine study's."""
    out = Path(args.out)
    jobs = [worker_count(text) for text in args.jobs] if args.jobs else list(JOBS)
    cell_list = read_cell_list(args.cells)
    kit = Kit(cell_list.kit, cell_list.library)
    cells = [kit.cell(name) for name in cell_list.cells]
    corners = [kit.corner(name) for name in cell_list.corners]
    version = probe_version()
    date = today()
    runs = [pool_run(kit, cells, corners, count, out.resolve() / f"pool-j{count}", version) for count in jobs]
    command = command_line("pool", [args.cells] + [word for count in jobs for word in ("--jobs", count)])
    header = [run_line(command, date, version, f"commit {args.run}"),
              f"machine: {usable_cores()} usable cores; cells: {len(cells)} at {', '.join(cell_list.corners)}, "
              f"every bench simulated afresh"]
    write_report(out / "pool-bench.txt", pool_lines(runs, header))
    return 0
