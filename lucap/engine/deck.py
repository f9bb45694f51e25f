# ----------------------------------------------------------------------------
# deck.py : circuits, benches and the deck rules
# ----------------------------------------------------------------------------
import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from lucap.errors import InputError

TEMPLATES = Path(__file__).resolve().parent.parent / "decks"

# A number with a scale suffix (5f, 1meg, 2.5u, and 1Mohm, which ngspice reads as 1 milli-ohm
# because letters after a suffix are ignored). Names such as a_91_199# or 01v8 are not matched
# because a letter, digit or underscore stands before them.
SUFFIXED = re.compile(r"(?<![\w.#@])[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[tgkmunpfa])(?=[a-z]*(?![\w.]))",
                      re.IGNORECASE)


def template(name, **fields):
    """A deck template from lucap/decks with its {name} fields filled."""
    return (TEMPLATES / name).read_text().format(**fields)


def number(value):
    """A value in plain exponent form, never with a scale suffix."""
    return f"{float(value):.10g}"


def suffixed_numbers(lines):
    """Each (line number, token) of a deck that carries a scale suffix. Comments and paths are left out."""
    found = []
    for index, line in enumerate(lines, 1):
        text = line.split("$ ")[0].strip()
        if not text or text.startswith("*") or re.match(r"\.(lib|include|inc)\b", text, re.IGNORECASE):
            continue
        found += [(index, match.group(0)) for match in SUFFIXED.finditer(text)]
    return found


def check_deck(lines, batch=False, figures=()):
    """Refuse a deck that breaks a rule of the ngspice reference manual's section on deck syntax."""
    if not lines or not lines[0].startswith("*"):
        raise InputError("a deck must start with a '*' title line, because ngspice ignores its first line")
    if found := suffixed_numbers(lines):
        index, token = found[0]
        raise InputError(f"deck line {index} holds the suffixed number '{token}' (write it in exponent form)")
    if batch:
        text = "\n".join(lines).lower()
        if ".control" not in text or not all(re.search(rf"^\s*print\s+{re.escape(name.lower())}\s*$", text, re.M)
                                             for name in figures) or not figures:
            raise InputError("a batch deck must print each of its figures from a .control block, "
                             "because ngspice runs no analysis in a batch deck without output")
    return lines


@dataclass(frozen=True)
class Circuit:
    """The lines that one worker loads once and alters between benches."""

    name: str
    lines: tuple

    @property
    def key(self):
        return hashlib.sha256("\n".join(self.lines).encode()).hexdigest()


@dataclass(frozen=True)
class Bench:
    """Commands run on a loaded circuit, and the meas vectors they leave.

    A staged bench goes on with its next stage while until(figures) is false, so that one transient
    can be paused, judged and resumed. The figures are those of the last stage run.
    """

    circuit: Circuit
    commands: tuple
    figures: tuple
    label: str
    stamp: str = field(default="", compare=False)
    stages: tuple = ()
    until: Callable = field(default=None, compare=False)
    kind: str = field(default="", compare=False)    # benches of one kind take about the same time

    def __post_init__(self):
        for commands in (self.commands, *self.stages):
            if found := suffixed_numbers(commands):
                raise InputError(f"bench {self.label}: command {found[0][0]} holds the suffixed number "
                                 f"'{found[0][1]}'")
        if self.stages and self.until is None:
            raise InputError(f"bench {self.label}: a staged bench needs a rule that ends it")

    def key(self, version):
        parts = [version, self.stamp, *self.circuit.lines, "", *self.commands, "", *self.figures]
        if self.stages:
            parts += [line for stage in self.stages for line in ("", *stage)]
            parts += ["", f"{self.until.__module__}.{self.until.__qualname__}"]
        text = "\n".join(parts)
        return hashlib.sha256(text.encode()).hexdigest()

    def deck(self, stages=None):
        """The bench as a batch deck, written beside a failure so that it can be run again by hand.
        Its first stages (all by default) run one after the other and print the figures of the last."""
        body = [line for line in self.circuit.lines if line.strip().lower() != ".end"]
        run = [line for stage in self.stages[:stages] for line in stage]
        lines = body + [".control", *self.commands, *run, *(f"print {name}" for name in self.figures), ".endc",
                        ".end"]
        return check_deck(lines, batch=True, figures=self.figures)
