# ----------------------------------------------------------------------------
# convergence.py : convergence study of simulator options and step
# ----------------------------------------------------------------------------
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lucap import benches, capacitance, circuit, logic
from lucap.benches import MAX_STEP, STEPS_PER_EDGE, TAILS, EdgeKey, edge_bench
from lucap.characterise import CellResult, edge_outcome, run_logic, sensitised
from lucap.circuit import Setup
from lucap.engine.cache import Cache, NoCache
from lucap.engine.deck import number
from lucap.engine.pool import Pool
from lucap.errors import BenchError, InputError
from lucap.files import finite
from lucap.kit import Kit
from lucap.rst import table
from lucap.studies.common import CORNER, command_line, reference_cell, run_line, today, write_report

# ---- settings --------------------------------------------------------------
PINS         = (("nor4b_1", "A"), ("ebufn_8", "A"))
TOLERANCES   = ("reltol", "abstol", "vntol", "chgtol", "trtol")
TIGHTEN      = 10
DELAY_BOUND  = 0.1e-12    # the output delay moves by less than this
CHARGE_BOUND = 1e-3       # each charge moves by less than this share
GMIN_CELL    = "nor4b_1"
GMIN_LOW     = 1e-16
JOBS         = 3

# A set outside the verdict, at which ngspice stopped with a time step too small at the edge
# start. It is run each time, so that the failure stays on record.
FURTHER = {"reltol": 100, "abstol": 10, "vntol": 10, "chgtol": 10}


# ---- option sets -----------------------------------------------------------
def parse_options(text):
    """{name: value text} of an options line of name=value words."""
    options = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise InputError(f"option '{word}' is not of the form name=value")
        options[name.lower()] = value
    if not options:
        raise InputError("the options line is empty")
    return options


def options_text(options):
    return " ".join(f"{name}={value}" for name, value in options.items())


def tighten(options, names, factors=None):
    """A copy of the options with each named tolerance divided by its factor, TIGHTEN unless given."""
    tightened = dict(options)
    for name in names:
        factor = (factors or {}).get(name, TIGHTEN)
        if name not in options:
            raise InputError(f"the options line sets no {name}")
        try:
            value = float(options[name])
        except ValueError:
            raise InputError(f"option {name}={options[name]} is not a number") from None
        if not value > 0:
            raise InputError(f"option {name}={options[name]} is not positive")
        tightened[name] = re.sub(r"e([-+]?)0+(?=\d)", r"e\1", number(value / factor))
    return tightened


@dataclass(frozen=True)
class OptionSet:
    name: str
    options: str
    max_step: float
    steps_per_edge: int
    judged: bool = True

    def changes(self, base):
        """The words of this set that differ from the base set."""
        ours, theirs = parse_options(self.options), parse_options(base.options)
        words = [f"{name}={value}" for name, value in ours.items() if theirs.get(name) != value]
        if (self.max_step, self.steps_per_edge) != (base.max_step, base.steps_per_edge):
            words.append(f"step=min({number(self.max_step)}, ramp/{self.steps_per_edge})")
        return " ".join(words) or "none"


def option_sets(line, max_step, steps_per_edge):
    """The base set, each tolerance and the step tightened alone, all tightened together, and FURTHER."""
    base = parse_options(line)
    fine = (max_step / TIGHTEN, steps_per_edge * TIGHTEN)
    sets = [OptionSet("base", options_text(base), max_step, steps_per_edge)]
    sets += [OptionSet(name, options_text(tighten(base, [name])), max_step, steps_per_edge) for name in TOLERANCES]
    sets.append(OptionSet("step", options_text(base), *fine))
    sets.append(OptionSet("all", options_text(tighten(base, TOLERANCES)), *fine))
    sets.append(OptionSet("further", options_text(tighten(base, FURTHER, FURTHER)), max_step, steps_per_edge,
                          judged=False))
    return sets


# ---- movement --------------------------------------------------------------
@dataclass
class Movement:
    half: float           # share by which the delay-window charge moved
    full: float           # share by which the full-window charge moved
    delay: float = None   # seconds by which the output delay moved, where the state is sensitising

    @property
    def charge(self):
        return max(self.half, self.full)

    def within(self):
        return (self.half < CHARGE_BOUND and self.full < CHARGE_BOUND
                and (self.delay is None or self.delay < DELAY_BOUND))


def figure(figures, name):
    value = figures.get(name) if isinstance(figures, dict) else None
    if not finite(value):
        raise BenchError(f"the figure {name} is missing or is not a number")
    return float(value)


def movement(base, other):
    """How far one edge's figures moved from the base run."""
    shares = []
    for name in ("q_half", "q_full"):
        reference = figure(base, name)
        if reference == 0:
            raise BenchError(f"the base {name} is zero, so no share can be taken of it")
        shares.append(abs(figure(other, name) / reference - 1))
    delay = None
    if "delay" in base or "delay" in other:
        delay = abs(figure(other, "delay") - figure(base, "delay"))
    return Movement(shares[0], shares[1], delay)


def verdict(movements, failed, judged=True):
    """within, outside or failed to run for a tightened set; a set outside the verdict says so."""
    if failed or not movements:
        text = "failed to run"
    else:
        text = "within" if all(item.within() for item in movements) else "outside"
    return text if judged else text + ", not judged"


def worst(movements):
    """(greatest charge share, greatest delay move or None) over the movements."""
    if not movements:
        raise BenchError("no edge was compared")
    delays = [item.delay for item in movements if item.delay is not None]
    return max(item.charge for item in movements), max(delays) if delays else None


# ---- subjects --------------------------------------------------------------
@dataclass
class Subject:
    """One pin of one cell, with its base circuit, logic and reference point."""

    result: CellResult
    pin: str
    keys: list = field(default_factory=list)
    setups: dict = field(default_factory=dict)     # options line: Setup

    @property
    def cell(self):
        return self.result.setup.cell

    def setup(self, kit, option_set):
        if option_set.options not in self.setups:
            self.setups[option_set.options] = Setup(kit, self.cell, self.result.setup.corner,
                                                    self.result.setup.header, options=option_set.options)
        return self.setups[option_set.options]

    def bench(self, kit, option_set, key, tails):
        return edge_bench(self.setup(kit, option_set), key, "loaded", self.result.transition, self.result.loads,
                          tails, sensitised(self.result, key), max_step=option_set.max_step,
                          steps_per_edge=option_set.steps_per_edge)


def edge_label(subject, key):
    return f"{subject.cell.short} {key.pin} {key.name} {key.state_text()}"


def timed(pool, benches):
    """Results of the benches, the run seconds they took and how many were simulated rather than cached."""
    seconds, count = pool.timing.run_seconds, pool.timing.benches
    results = pool.run(benches)
    return results, pool.timing.run_seconds - seconds, pool.timing.benches - count


# ---- runs ------------------------------------------------------------------
def run_base(pool, kit, subject, base):
    """Figures of every edge at the base set, each closed at the first tail that closes its full window."""
    seconds, count = pool.timing.run_seconds, pool.timing.benches
    edges = {}
    for key, outcome in zip(subject.keys, pool.run([subject.bench(kit, base, key, TAILS) for key in subject.keys])):
        figures, error = edge_outcome(outcome)
        edges[key] = {"error": error} if error else {"figures": figures, "tail": figures["window_tail"]}
    return edges, pool.timing.run_seconds - seconds, pool.timing.benches - count


def run_set(pool, kit, subject, option_set, base_edges):
    """Figures of every edge that closed at the base set, run at the base set's tail."""
    keys = [key for key in subject.keys if "figures" in base_edges[key]]
    benches = [subject.bench(kit, option_set, key, (base_edges[key]["tail"],)) for key in keys]
    results, seconds, simulated = timed(pool, benches)
    edges = {}
    for key, outcome in zip(keys, results):
        if not outcome.ok:
            edges[key] = {"error": outcome.failure}
            continue
        edges[key] = {"figures": outcome.figures, "tail": base_edges[key]["tail"],
                      "window": benches.full_window(outcome.figures)}
    return edges, seconds, simulated


def gmin_levels(base_outcomes, low_outcomes):
    """Greatest DC output move between the two gmin runs, over every vector and test current."""
    greatest = 0.0
    for base, low in zip(base_outcomes, low_outcomes, strict=True):
        if not base.ok or not low.ok:
            raise BenchError(f"{base.label}: a DC run failed: {base.error or low.error}")
        for name in base.figures:
            greatest = max(greatest, abs(figure(low.figures, name) - figure(base.figures, name)))
    return greatest


# ---- tables ----------------------------------------------------------------
def percent(share):
    return f"{share * 100:.4f}"


def picoseconds(seconds):
    return "" if seconds is None else f"{seconds * 1e12:.4f}"


def tables(record):
    sets = record["sets"]
    base = sets[0]["name"]
    lines = ["Option sets:", ""]
    lines += table(["set", "changed from the base"], [[item["name"], item["changes"]] for item in sets])

    rows = []
    for item in sets[1:]:
        charge, delay, failed = item["worst_charge"], item["worst_delay"], item["failed"]
        rows.append([item["name"], len(item["compared"]), failed, "" if charge is None else percent(charge),
                     picoseconds(delay), item["verdict"]])
    lines += ["", "Worst movement from the base set over every edge:", ""]
    lines += table(["set", "edges compared", "edges failed", "charge %", "delay ps", "verdict"], rows)

    subjects = record["subjects"]
    rows = [[item["name"]] + [f"{item['seconds_per_edge'][name]:.3f}" if item["seconds_per_edge"][name] is not None
                              else "cached" for name in subjects] for item in sets]
    lines += ["", "Run time per edge in seconds (ngspice time on one worker, model parse excluded):", ""]
    lines += table(["set"] + subjects, rows)

    rows = []
    for edge in record["edges"]:
        figures = edge["base"]
        rows.append([edge["label"], f"{figures['delay_capacitance_fF']:.5f}", f"{figures['edge_capacitance_fF']:.5f}",
                     picoseconds(figures["delay"]), f"{figures['tail'] * 1e9:g}"] if figures else
                    [edge["label"], "failed", "", "", ""])
    lines += ["", "Base figures per edge (delay and edge capacitance in fF, output delay in ps, tail in ns):", ""]
    lines += table(["edge", "delay cap", "edge cap", "delay", "tail"], rows)

    rows = []
    for edge in record["edges"]:
        row = [edge["label"]]
        for item in sets[1:]:
            moved = edge["moves"].get(item["name"])
            row.append("failed" if moved is None else f"{percent(moved['half'])} / {percent(moved['full'])}")
        rows.append(row)
    lines += ["", f"Charge movement per edge from the {base} set, delay window / full window, in %:", ""]
    lines += table(["edge"] + [item["name"] for item in sets[1:]], rows)

    rows = []
    for edge in record["edges"]:
        if not edge["base"] or edge["base"]["delay"] is None:
            continue
        row = [edge["label"]]
        for item in sets[1:]:
            moved = edge["moves"].get(item["name"])
            row.append("failed" if moved is None else picoseconds(moved["delay"]))
        rows.append(row)
    lines += ["", f"Output delay movement per sensitising edge from the {base} set, in ps:", ""]
    lines += table(["edge"] + [item["name"] for item in sets[1:]], rows)

    failures = [[item["name"], edge, re.sub(r" \(deck .*\)$", "", text)]
                for item in sets for edge, text in item["errors"].items()]
    if failures:
        lines += ["", "Failed runs:", ""]
        lines += table(["set", "edge", "error"], failures)
    notes = [[item["name"], edge, text] for item in sets for edge, text in item["windows"].items()]
    if notes:
        lines += ["", "Full windows that did not close at the base tail:", ""]
        lines += table(["set", "edge", "reason"], notes)

    gmin = record["gmin"]
    lines += ["", f"DC output levels of {gmin['cell']} at gmin {gmin['low']:g} against {gmin['base']:g}: "
              f"greatest move {gmin['greatest_move']:.3g} V over {gmin['runs']} operating points, "
              f"truth tables {'equal' if gmin['same_logic'] else 'different'}."]
    return lines


# ---- study -----------------------------------------------------------------
def study(kit, pools, sets):
    """Run every set on every subject. pools(jobs) gives a fresh Pool.

    Each set and cell gets its own pool, because libngspice loads every further circuit more slowly
    than the last (nor4b_1 took 6.8 s, then 37 s, 64 s and 93 s in one instance after remcirc), so a
    worker is never given a second circuit.
    """
    base = sets[0]
    subjects = []
    for short, pin in PINS:
        result = reference_cell(kit, short, options=base.options)
        subjects.append(Subject(result, pin, setups={base.options: result.setup}))

    # ---- logic at the base set, and at the lower gmin
    gmin_subject = next(subject for subject in subjects if subject.cell.short == GMIN_CELL)
    low_options = parse_options(base.options)
    if "gmin" not in low_options:
        raise InputError("the options line sets no gmin")
    low_options["gmin"] = number(GMIN_LOW)
    low_set = OptionSet("gmin", options_text(low_options), base.max_step, base.steps_per_edge)
    setups = [subject.result.setup for subject in subjects] + [gmin_subject.setup(kit, low_set)]
    with pools(len(setups)) as pool:
        outcomes = run_logic(pool, setups)
    for subject, found in zip(subjects, outcomes):
        subject.result.logic = logic.discover(subject.result.setup, found)
        subject.keys = [EdgeKey(subject.pin, tuple(state.items()), rising)
                        for state in subject.result.logic.states(subject.pin) for rising in (True, False)]
    base_dc, low_dc = outcomes[subjects.index(gmin_subject)], outcomes[-1]
    low_logic = logic.discover(gmin_subject.result.setup, low_dc)
    gmin = {"cell": gmin_subject.cell.name, "base": float(parse_options(base.options)["gmin"]), "low": GMIN_LOW,
            "greatest_move": gmin_levels(base_dc, low_dc), "runs": len(base_dc),
            "same_logic": low_logic.table == gmin_subject.result.logic.table}

    # ---- edges at every set
    runs = {}
    for option_set in sets:
        for subject in subjects:
            name = subject.cell.short
            with pools(1) as pool:
                if option_set is base:
                    runs[option_set.name, name] = run_base(pool, kit, subject, base)
                else:
                    runs[option_set.name, name] = run_set(pool, kit, subject, option_set, runs[base.name, name][0])
                parse = pool.timing.parse_seconds
            edges, seconds, simulated = runs[option_set.name, name]
            print(f"study: {option_set.name:<7} {subject.cell.name:<24} {len(edges)} edges, "
                  f"{simulated} simulated in {seconds:.1f} s after a {parse:.1f} s parse", file=sys.stderr)
    return subjects, runs, gmin


def record_of(subjects, runs, sets, gmin):
    base = sets[0]
    edges, by_set = [], {item.name: {"compared": [], "failed": 0, "errors": {}, "windows": {}} for item in sets}
    for subject in subjects:
        base_edges = runs[base.name, subject.cell.short][0]
        vdd = subject.result.setup.corner.vdd
        for key in subject.keys:
            label = edge_label(subject, key)
            found = base_edges[key]
            entry = {"label": label, "base": None, "moves": {}}
            if "error" in found:
                by_set[base.name]["errors"][label] = found["error"]
                by_set[base.name]["failed"] += 1
                edges.append(entry)
                continue
            delay_cap, edge_cap = capacitance.capacitances(found["figures"], vdd if key.rising else -vdd)
            entry["base"] = {"delay_capacitance_fF": delay_cap * 1e15, "edge_capacitance_fF": edge_cap * 1e15,
                             "delay": found["figures"].get("delay"), "tail": found["tail"],
                             "figures": found["figures"]}
            for option_set in sets[1:]:
                other = runs[option_set.name, subject.cell.short][0].get(key)
                summary = by_set[option_set.name]
                if other is None or "error" in other:
                    summary["errors"][label] = other["error"] if other else "not run"
                    summary["failed"] += 1
                    continue
                if other["window"]:
                    summary["windows"][label] = other["window"]
                moved = movement(found["figures"], other["figures"])
                summary["compared"].append(moved)
                entry["moves"][option_set.name] = {"half": moved.half, "full": moved.full, "delay": moved.delay,
                                                   "figures": other["figures"]}
            edges.append(entry)

    record_sets = []
    for option_set in sets:
        summary = by_set[option_set.name]
        compared = summary["compared"]
        charge, delay = worst(compared) if compared else (None, None)
        if option_set is base:
            outcome = "failed to run" if summary["failed"] else "reference"
        else:
            outcome = verdict(compared, summary["failed"], option_set.judged)
        seconds = {}
        for subject in subjects:
            _, spent, simulated = runs[option_set.name, subject.cell.short]
            seconds[subject.cell.short] = spent / simulated if simulated else None
        record_sets.append({"name": option_set.name, "options": option_set.options, "max_step": option_set.max_step,
                            "steps_per_edge": option_set.steps_per_edge, "changes": option_set.changes(base),
                            "compared": [vars(item) for item in compared], "failed": summary["failed"],
                            "errors": summary["errors"], "windows": summary["windows"], "worst_charge": charge,
                            "worst_delay": delay, "verdict": outcome, "judged": option_set.judged,
                            "seconds_per_edge": seconds})
    return {"subjects": [subject.cell.short for subject in subjects], "sets": record_sets, "edges": edges,
            "gmin": gmin}


def passed(record):
    """The base set passes when every judged set ran and moved every figure within the bounds."""
    sets = record["sets"]
    judged = [item for item in sets[1:] if item["judged"]]
    return (sets[0]["verdict"] == "reference" and bool(judged)
            and all(item["verdict"] == "within" for item in judged) and record["gmin"]["same_logic"] is True)


def main(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = JOBS if args.jobs is None else max(1, min(args.jobs, JOBS))
    command = command_line("convergence", ["--out", args.out, "--jobs", jobs] + ["--no-cache"] * args.no_cache)
    date = today()
    sets = option_sets(circuit.OPTIONS, MAX_STEP, STEPS_PER_EDGE)

    def pools(count):
        cache = NoCache() if args.no_cache else Cache(out / "cache.sqlite")
        # an absolute folder, because a worker changes into its folder and then writes failed decks below it
        return Pool(out.resolve() / "run", cache, min(count, jobs))

    with pools(1) as pool:
        version = pool.ngspice_version()
    subjects, runs, gmin = study(Kit(), pools, sets)

    record = record_of(subjects, runs, sets, gmin)
    record.update({"command": command, "date": date, "ngspice": version, "corner": CORNER,
                   "bounds": {"delay_s": DELAY_BOUND, "charge_share": CHARGE_BOUND}, "passed": passed(record)})
    (out / "study.json").write_text(json.dumps(record, indent=1) + "\n")
    lines = [run_line(command, date, version), ""] + tables(record)
    lines += ["", f"base set {'passes' if record['passed'] else 'fails'}: {sets[0].options}, "
              f"step min({number(sets[0].max_step)}, ramp/{sets[0].steps_per_edge})"]
    write_report(out / "tables.rst", lines)
    return 0 if record["passed"] else 1
