# ----------------------------------------------------------------------------
# cli.py : python -m proof, verdicts per cell and corner
# ----------------------------------------------------------------------------
import argparse
import hashlib
import json
import os
import signal
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from proof import deck, files, judge, kit, liberty, logic, verdict
from proof.errors import ProofError
from proof.run import Runner, Stopped, run_all, run_deck, version

FEMTO = 1e-15
INTERRUPTED = 130


# ---- inputs ------------------------------------------------------------------
def report_path(library_path, reports):
    library_path = Path(library_path)
    corner, cell = library_path.parent.name, library_path.stem
    base = Path(reports) if reports else library_path.parent.parent.parent / "reports"
    return base / corner / f"{cell}.json"


def femto(item, key, where):
    value = item.get(key)
    try:
        return liberty.real(value, f"{where} {key}") * FEMTO
    except ProofError:
        raise ProofError(f"{where}: {key} is missing or not a number") from None


def read_report(path, cell):
    """(reference transition in seconds, {(pin, edge, state key): (static start, static edge)}, SHA-256,
    kit_liberty unchecked)."""
    try:
        data = Path(path).read_bytes()
        record = json.loads(data.decode("utf-8"))
    except FileNotFoundError:
        raise ProofError(f"{path}: the Lucap report does not exist") from None
    except (UnicodeDecodeError, json.JSONDecodeError, OSError) as error:
        raise ProofError(f"{path}: the Lucap report cannot be read: {error}") from None
    if not isinstance(record, dict) or record.get("cell") != cell.name or record.get("corner") != cell.corner:
        raise ProofError(f"{path}: the report is not of {cell.name} at {cell.corner}")
    try:
        transition = liberty.real(record.get("reference_transition_ns"), f"{path}: reference_transition_ns") * 1e-9
    except ProofError:
        raise ProofError(f"{path}: reference_transition_ns is missing or not a number") from None
    if not transition > 0:
        raise ProofError(f"{path}: reference_transition_ns is not positive")
    edges = {}
    items = record.get("edges")
    if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
        raise ProofError(f"{path}: the report's edges are not a list of records")
    for item in items:
        if item.get("pin") not in cell.inputs:
            continue
        where = f"{path}: {item.get('pin')} {item.get('edge')} {item.get('state')}"
        key = (item["pin"], item.get("edge"), frozenset(logic.parse_state(str(item.get("state")))))
        edges[key] = (femto(item, "static_start_fF", where), femto(item, "static_edge_fF", where))
    return transition, edges, hashlib.sha256(data).hexdigest(), record.get("kit_liberty")


# ---- one cell ------------------------------------------------------------------
class CellProof:
    def __init__(self, library_path, reports, pins=None):
        self.library = Path(library_path)
        self.cell = liberty.read(library_path)
        if unknown := sorted(set(pins or ()) - set(self.cell.proved)):
            raise ProofError(f"{library_path}: {', '.join(unknown)} is not a proved pin of {self.cell.name}")
        self.pins = [pin for pin in self.cell.proved if not pins or pin in pins]
        self.report = report_path(library_path, reports)
        self.transition, self.edges, self.report_sha256, self.kit_liberty = read_report(self.report, self.cell)
        self.root = None
        self.grid_file = None
        self.kit = None
        self.stamp = {}
        self.loads = {}
        self.decks = []
        self.results = []

    @property
    def name(self):
        return f"{self.cell.name}/{self.cell.corner}"

    def target(self, out):
        return Path(out) / self.cell.corner / f"{self.cell.name}.json"

    def read_kit(self, root, read):
        """kit_sha256 of the cell's kit netlist and model library, each file read once per run through read."""
        self.root = kit.kit_root(root)
        self.grid_file = kit.kit_liberty_path(self.root, self.cell.name, self.kit_liberty, self.report)
        key = (kit.netlist_path(self.root, self.cell.name), kit.models_path(self.root))
        if key not in read:
            files = kit.KitFiles.read(*key)
            read[key] = (files, verdict.kit_sha256(files))
        self.kit, kit_sha256 = read[key]
        self.kit.check_section(self.cell.process)
        return kit_sha256

    def build(self, out):
        circuit = kit.subcircuit(self.kit.netlist, self.cell.name, self.kit.netlist_text)
        self.loads = {output: kit.between(kit.load_grid(self.grid_file, self.cell.name, output))
                      for output in self.cell.outputs}
        self.folder = Path(out) / "run" / self.cell.corner / self.cell.name
        for pin in self.pins:
            lines, plan = deck.pin_deck(self.cell, circuit, pin, logic.states(self.cell, pin), self.transition,
                                        self.loads, self.kit.models, pin in self.cell.inputs)
            self.decks.append((pin, lines, plan))
        self.results = [None] * len(self.decks)

    def judge(self):
        comparisons = []
        try:
            for (pin, lines, plan), (values, seconds) in zip(self.decks, self.results):
                comparisons += judge.transient_comparisons(plan, values)
                if plan.admittance:
                    comparisons += judge.admittance_comparisons(plan, values, self.edges)
        except KeyError as error:
            raise ProofError(f"{self.name}: the figure {error} is missing") from None
        return comparisons


# ---- command ---------------------------------------------------------------------
def default_jobs():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def take_interrupts(runner):
    """SIGINT interrupts the runner from now on, rather than raising wherever the main thread happens to be."""
    return signal.signal(signal.SIGINT, lambda number, frame: runner.interrupt())


@contextmanager
def interrupts(runner):
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = take_interrupts(runner)
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


def main(argv=None, runner=None):
    """Exit status of the proof.

    python -m proof passes the runner that it gave SIGINT to, and the process ends after the call. Any
    other caller goes on after it, so SIGINT is the runner's for the length of the call alone.
    """
    if runner:
        return command(argv, runner)
    runner = Runner()
    with interrupts(runner):
        return command(argv, runner)


def command(argv, runner):
    """Exit status of one proof whose runner already takes SIGINT.

    Every outcome, an error or a crash included, is an interruption once the runner was interrupted.
    """
    parser = argparse.ArgumentParser(prog="proof", description="resistor-drive and AC proof of written pin capacitance")
    parser.add_argument("libraries", nargs="+", help="per-cell Liberty files, build/cells/CORNER/CELL.lib")
    parser.add_argument("--reports", help="folder of CORNER/CELL.json Lucap reports; default: beside cells/")
    parser.add_argument("--out", default="build/proof")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once; default: one per core")
    parser.add_argument("--kit-root", help="folder holding the sky130A kit; default: PDK_ROOT")
    parser.add_argument("--pin", action="append", help="prove only this pin, repeatable; default: every proved pin")
    parser.add_argument("--again", action="store_true",
                        help="prove every cell, also one whose verdict of an earlier run matches its files")
    args = parser.parse_args(argv)
    jobs = args.jobs if args.jobs is not None else default_jobs()

    status, failure, standing = 2, None, []
    if not 1 <= jobs <= 256:
        failure = "--jobs must lie between 1 and 256"
    else:
        try:
            status = prove(args, jobs, Path(args.out), runner, standing)
        except Stopped:
            status = INTERRUPTED
        except ProofError as error:
            failure = str(error)
        except Exception as error:       # a crash must never read as a miss, which is exit 1
            failure = f"the proof crashed: {type(error).__name__}: {error}"

    if status == INTERRUPTED or runner.interrupted.is_set():
        print(interruption(standing, len(args.libraries)), file=sys.stderr, flush=True)
        return INTERRUPTED
    if failure:
        print(f"proof: error: {failure}", file=sys.stderr, flush=True)
        return 2
    return status


def interruption(standing, count):
    if len(standing) > 1:
        kept = f"the verdicts of {', '.join(standing)} are kept"
    else:
        kept = f"the verdict of {standing[0]} is kept" if standing else "no verdict is kept"
    return f"proof: interrupted; {kept}, {count - len(standing)} of {count} cells are left unproved"


def prove(args, jobs, out, runner, standing):
    """One verdict per cell, each written as soon as its own decks have run; 0 when all passed, 1 on a miss.

    The cells whose verdicts stand are added to standing as they are kept or written.
    """
    start = time.monotonic()
    files.check_folder(out)
    proofs, kept = sort_cells(args, out)

    status = 0
    for proof, record in kept:
        print(f"proof: {record['verdict']} {proof.name}: the verdict of an earlier run on the same Liberty file "
              f"and report is kept", flush=True)
        for item in record["misses"]:
            print(item["line"], flush=True)
        standing.append(proof.name)
        status = status or int(record["verdict"] != "pass")

    if proofs and not runner.stopped.is_set():
        for proof in proofs:
            proof.build(out)
        status = max(status, run_cells(proofs, jobs, out, runner, standing, start))
    return INTERRUPTED if runner.stopped.is_set() else status


def sort_cells(args, out):
    """([CellProof to run], [(CellProof, record) kept from an earlier run]), every input read first."""
    proofs, kept, failure = [], [], None
    try:
        common = {"proof_sha256": verdict.proof_sha256(), "ngspice_version": version()}
    except ProofError as error:
        common, failure = None, error
    read = {}
    for path in args.libraries:
        try:
            proof = CellProof(path, args.reports, args.pin)
            kit_sha256 = proof.read_kit(args.kit_root, read)
        except ProofError as error:
            path = Path(path)
            files.remove(out / path.parent.name / f"{path.stem}.json")
            failure = failure or error
            continue
        record = None
        if common:
            proof.stamp = dict(common, kit_sha256=kit_sha256)
            if not args.again:
                record = verdict.standing(proof.target(out), proof.cell, proof.report_sha256, proof.pins, proof.stamp)
        if record:
            kept.append((proof, record))
        else:
            # a verdict left from an earlier run must not stand for this one if it stops early
            files.remove(proof.target(out))
            proofs.append(proof)
    if failure:
        raise failure
    return proofs, kept


def run_cells(proofs, jobs, out, runner, standing, start):
    """Every deck, cell after cell, each cell's verdict written once its own decks are done; 0, or 1 on a miss."""
    work = [(proof, position) for proof in proofs for position in range(len(proof.decks))]
    left = {id(proof): len(proof.decks) for proof in proofs}
    done = 0
    status = 0

    def run(index):
        proof, position = work[index]
        pin, lines, plan = proof.decks[position]
        return run_deck(lines, proof.folder / pin, judge.names(plan), runner)

    def finish(index, result):
        nonlocal done, status
        proof, position = work[index]
        proof.results[position] = result
        done += 1
        left[id(proof)] -= 1
        if left[id(proof)]:
            return
        record, text, lines = verdict.record_of(proof, proof.judge(), proof.results)
        verdict.write(proof.target(out), record)
        standing.append(proof.name)
        print(text, flush=True)
        for line in lines:
            print(line, flush=True)
        print(f"proof: {proof.name} done, {done} of {len(work)} decks, {time.monotonic() - start:.1f} s",
              file=sys.stderr, flush=True)
        if record["verdict"] != "pass":
            status = 1

    run_all(runner, jobs, len(work), run, finish)
    return status
