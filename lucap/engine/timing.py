# ----------------------------------------------------------------------------
# timing.py : worker time per circuit and bench kind
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

BENCH_SECONDS = 0.1     # a bench and a model parse, until the run has measured its own
PARSE_SECONDS = 7.0


@dataclass
class Usage:
    """Worker time spent on one circuit, or on many."""

    parses: int = 0
    parse_seconds: float = 0.0
    run_seconds: float = 0.0
    benches: int = 0
    cached: int = 0

    @property
    def seconds(self):
        return self.parse_seconds + self.run_seconds

    @property
    def parse_share(self):
        return self.parse_seconds / self.seconds if self.seconds else 0.0

    def add(self, other):
        self.parses += other.parses
        self.parse_seconds += other.parse_seconds
        self.run_seconds += other.run_seconds
        self.benches += other.benches
        self.cached += other.cached
        return self


@dataclass
class Timing(Usage):
    by_circuit: dict = field(default_factory=dict)
    reloaded: list = field(default_factory=list)     # (circuit, bench label) run again on a fresh load

    def circuit(self, name):
        return self.by_circuit.setdefault(name, Usage())

    def of(self, names):
        """The usage summed over the named circuits; a circuit that never ran adds nothing."""
        total = Usage()
        for name in names:
            total.add(self.by_circuit.get(name, Usage()))
        return total

    # ---- accounting
    def served(self, name):
        for usage in (self.circuit(name), self):
            usage.cached += 1

    def parsed(self, name, seconds):
        for usage in (self.circuit(name), self):
            usage.parses += 1
            usage.parse_seconds += seconds

    def ran(self, name, seconds):
        for usage in (self.circuit(name), self):
            usage.benches += 1
            usage.run_seconds += seconds

    def parse_estimate(self):
        """Seconds of one model parse: the mean of this run's parses, else PARSE_SECONDS."""
        return self.parse_seconds / self.parses if self.parses else PARSE_SECONDS


# ---- bench seconds by kind -------------------------------------------------
# spent maps (circuit name or None, bench kind or None) to [seconds, benches].
def places(name, kind):
    return (name, kind), (None, kind), (None, None)


def spend(spent, name, kind, seconds):
    for place in places(name, kind):
        total = spent.setdefault(place, [0.0, 0])
        total[0] += seconds
        total[1] += 1


def bench_seconds(spent, name, kind):
    """Seconds a bench of this kind takes on the circuit: measured there, else on any circuit, else on
    any bench, else BENCH_SECONDS. A logic point and an edge differ by a factor of ten or more."""
    for place in places(name, kind):
        seconds, count = spent.get(place, (0.0, 0))
        if count:
            return seconds / count
    return BENCH_SECONDS
