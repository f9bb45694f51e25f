# ----------------------------------------------------------------------------
# cli.py : python -m proof, verdicts per cell and corner
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

from proof import deck, judge, kit, liberty, logic
from proof.errors import ProofError
from proof.run import run_all, run_deck

FEMTO = 1e-15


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
    """(reference transition in seconds, {(pin, edge, state key): (static start, static edge)})."""
    try:
        record = json.loads(Path(path).read_text(encoding="utf-8"))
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
    return transition, edges


# ---- one cell ------------------------------------------------------------------
class CellProof:
    def __init__(self, library_path, reports, root, out, pins=None):
        self.cell = liberty.read(library_path)
        if unknown := sorted(set(pins or ()) - set(self.cell.proved)):
            raise ProofError(f"{library_path}: {', '.join(unknown)} is not a proved pin of {self.cell.name}")
        self.report = report_path(library_path, reports)
        self.transition, self.edges = read_report(self.report, self.cell)
        netlist = kit.netlist_path(root, self.cell.name)
        self.circuit = kit.subcircuit(netlist, self.cell.name)
        self.models = kit.models_path(root, self.cell.process)
        grid_file = kit.kit_liberty_path(root, self.cell.name, self.cell.corner)
        self.loads = {output: kit.between(kit.load_grid(grid_file, self.cell.name, output))
                      for output in self.cell.outputs}
        self.folder = Path(out) / "run" / self.cell.corner / self.cell.name
        self.decks = []
        for pin in self.cell.proved:
            if pins and pin not in pins:
                continue
            lines, plan = deck.pin_deck(self.cell, self.circuit, pin, logic.states(self.cell, pin), self.transition,
                                        self.loads, self.models, pin in self.cell.inputs)
            self.decks.append((pin, lines, plan))

    def judge(self, results):
        comparisons = []
        for (pin, lines, plan), (values, seconds) in zip(self.decks, results):
            comparisons += judge.transient_comparisons(plan, values)
            if plan.admittance:
                comparisons += judge.admittance_comparisons(plan, values, self.edges)
        return comparisons


# ---- verdicts --------------------------------------------------------------------
def miss_line(cell, item):
    where = f"{cell.name}/{cell.corner} {item.pin} {item.edge} {item.check} state {item.state}"
    if item.resistance is not None:
        where += f" R {item.resistance / 1e3:.4g} kohm"
    return (f"proof: miss {where}: measured {item.measured / FEMTO:.4f} fF against {item.written / FEMTO:.4f} fF, "
            f"error {item.error * 100:+.2f}% outside {item.bound * 100:.2f}%")


def verdict(proof, comparisons, results, library_path):
    cell = proof.cell
    misses = [item for item in comparisons if not item.passed]
    worst = max(comparisons, key=lambda item: abs(item.error) / item.bound)
    record = {"cell": cell.name, "corner": cell.corner, "liberty": str(library_path), "report": str(proof.report),
              "verdict": "miss" if misses else "pass",
              "reference_transition_ns": proof.transition * 1e9,
              "loads_fF": {name: value / FEMTO for name, value in proof.loads.items()},
              "misses": [dict(item.record(), line=miss_line(cell, item)) for item in misses],
              "decks": [{"pin": pin, "seconds": round(seconds, 2), "figures": len(values)}
                        for (pin, _, _), (values, seconds) in zip(proof.decks, results)],
              "points": [item.record() for item in comparisons]}
    text = (f"proof: {record['verdict']} {cell.name}/{cell.corner}: {len(comparisons)} comparisons, "
            f"{len(misses)} missed, worst {worst.error * 100:+.2f}% against {worst.bound * 100:.2f}% "
            f"at {worst.pin} {worst.edge} {worst.check} state {worst.state}")
    return record, text, [miss_line(cell, item) for item in misses]


def write_json(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(temporary, path)


# ---- command ---------------------------------------------------------------------
def default_jobs():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="proof", description="resistor-drive and AC proof of written pin capacitance")
    parser.add_argument("libraries", nargs="+", help="per-cell Liberty files, build/cells/CORNER/CELL.lib")
    parser.add_argument("--reports", help="folder of CORNER/CELL.json Lucap reports; default: beside cells/")
    parser.add_argument("--out", default="build/proof")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once; default: one per core")
    parser.add_argument("--kit-root", help="folder holding the sky130A kit; default: PDK_ROOT")
    parser.add_argument("--pin", action="append", help="prove only this pin, repeatable; default: every proved pin")
    args = parser.parse_args(argv)
    jobs = args.jobs if args.jobs is not None else default_jobs()
    if not 1 <= jobs <= 256:
        print("proof: error: --jobs must lie between 1 and 256", file=sys.stderr)
        return 2
    out = Path(args.out)
    try:
        return prove(args, jobs, out)
    except ProofError as error:
        print(f"proof: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:           # a crash must never read as a miss, which is exit 1
        print(f"proof: error: the proof crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


def prove(args, jobs, out):
    """Every cell's decks at once, then one verdict per cell; 0 when all passed, 1 on a miss."""

    # a verdict left from an earlier run must not stand for this one if it stops early
    for path in args.libraries:
        path = Path(path)
        (out / path.parent.name / f"{path.stem}.json").unlink(missing_ok=True)

    root = kit.kit_root(args.kit_root)
    proofs = [CellProof(path, args.reports, root, out, args.pin) for path in args.libraries]
    work = [(proof, position) for proof in proofs for position in range(len(proof.decks))]

    def run(index):
        proof, position = work[index]
        pin, lines, plan = proof.decks[position]
        return run_deck(lines, proof.folder / pin, judge.names(plan))

    results = run_all(jobs, len(work), run)
    judged = []
    start = 0
    for proof, library_path in zip(proofs, args.libraries):
        own = results[start:start + len(proof.decks)]
        start += len(proof.decks)
        try:
            judged.append((proof, library_path, own, proof.judge(own)))
        except KeyError as error:
            raise ProofError(f"{proof.cell.name}/{proof.cell.corner}: the figure {error} is missing") from None

    status = 0
    for proof, library_path, own, comparisons in judged:
        record, text, lines = verdict(proof, comparisons, own, library_path)
        write_json(out / proof.cell.corner / f"{proof.cell.name}.json", record)
        print(text)
        for line in lines:
            print(line)
        if record["verdict"] != "pass":
            status = 1
    return status
