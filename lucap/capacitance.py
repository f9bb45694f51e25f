# ----------------------------------------------------------------------------
# capacitance.py : pin-charge reduction, records and pin summaries
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from lucap.benches import START_SHARE, EdgeKey
from lucap.errors import BenchError, InputError
from lucap.files import finite

# ---- settings --------------------------------------------------------------
REFERENCE_TRANSITION = 0.282311e-9   # each corner takes its grid point nearest this (Lucap reference transition study)
REFERENCE_LOAD = 10e-15              # the grid point nearest this is the reference load
BREAKDOWN_SUM = 1e-3            # transistor charges add up to the pin charge within this share


def nearest(grid, target):
    return min(grid, key=lambda point: (abs(point - target), point))


def interval(grid, target):
    """The two neighbouring grid points that hold target between them; the first two where the grid
    starts above it, the last two where it ends below it."""
    points = sorted(set(grid))
    if len(points) < 2:
        raise InputError(f"a load grid of two or more points is needed, not {list(grid)}")
    below = sum(1 for point in points[1:] if point <= target)
    low = max(0, min(len(points) - 2, below))
    return points[low], points[low + 1]


# ---- records ---------------------------------------------------------------
@dataclass
class Transistor:
    device: str
    terminal: str
    delay_capacitance: float
    edge_capacitance: float
    drain_charge: float
    drain_peak: float


@dataclass
class EdgeRecord:
    key: EdgeKey
    delay_capacitance: float
    edge_capacitance: float
    static_delay: float = None
    static_edge: float = None
    static_start: float = None
    transistors: list = field(default_factory=list)
    delay: float = None
    slew: float = None
    tail: float = 0.0
    fit: object = None    # StateFit of the resistive drive, which gives the written value

    @property
    def written(self):
        return None if self.fit is None else self.fit.value

    @property
    def miller_delay(self):
        return None if self.static_delay is None else self.delay_capacitance - self.static_delay

    @property
    def miller_edge(self):
        return None if self.static_edge is None else self.edge_capacitance - self.static_edge


def start_capacitance(figures, swing):
    """Charge of the held run's start window over START_SHARE of the swing, signed as capacitances()."""
    charge = figures.get("q_start")
    if not finite(charge):
        raise BenchError(f"the held run's start charge q_start is {'missing' if charge is None else charge}")
    return -charge / (START_SHARE * swing)


def capacitances(figures, swing):
    """Delay capacitance (charge to the 50% point over half the swing) and edge capacitance (charge over swing).

    ngspice gives a source's current flowing out of its positive node, so the charge into the pin is
    the negative of the integral.
    """
    return -figures["q_half"] / (swing / 2), -figures["q_full"] / swing


def breakdown(setup, key, figures, swing):
    """Per-transistor charges, checked to add up to the pin charge."""
    transistors = []
    total_half = total_full = 0.0
    for index, probe in enumerate(setup.probes):
        if probe.pin != key.pin:
            continue
        half, full = figures[f"p{index}_half"], figures[f"p{index}_full"]
        total_half += half
        total_full += full
        transistors.append(Transistor(probe.device, probe.terminal, half / (swing / 2), full / swing,
                                      figures[f"d{index}_charge"], figures[f"d{index}_peak"]))
    check_sum(total_full, -figures["q_full"], f"{key.pin} {key.name} {key.state_text()}")
    return transistors


def check_sum(parts, whole, what):
    if not abs(parts - whole) <= BREAKDOWN_SUM * abs(whole):
        raise BenchError(f"{what}: transistor charges add up to {parts * 1e15:.5g} fC against "
                         f"{whole * 1e15:.5g} fC at the pin, outside {BREAKDOWN_SUM * 100:g}%")


# ---- pin summary -----------------------------------------------------------
@dataclass
class Extreme:
    value: float
    state: str


@dataclass
class PinSummary:
    pin: str
    rise: tuple           # (least, greatest) Extreme of the fitted capacitance
    fall: tuple
    rise_edge: Extreme    # greatest edge capacitance, for electromigration
    fall_edge: Extreme

    @property
    def rise_capacitance(self):
        return self.rise[1].value

    @property
    def fall_capacitance(self):
        return self.fall[1].value

    @property
    def capacitance(self):
        return max(self.rise_capacitance, self.fall_capacitance)


def extremes(records, attribute="written"):
    """(least, greatest) over the records, each with the state that gave it. Ties go to the first state."""
    if not records:
        raise BenchError("no side state was measured")
    values = [(getattr(record, attribute), record.key.state_text()) for record in records]
    for value, state in values:
        if not finite(value):
            raise BenchError(f"a capacitance is missing in state {state}")
    least = min(values, key=lambda item: item[0])
    greatest = max(values, key=lambda item: item[0])
    return Extreme(*least), Extreme(*greatest)


def summarise(pin, records):
    rises = [record for record in records if record.key.pin == pin and record.key.rising]
    falls = [record for record in records if record.key.pin == pin and not record.key.rising]
    return PinSummary(pin, extremes(rises), extremes(falls),
                      extremes(rises, "edge_capacitance")[1], extremes(falls, "edge_capacitance")[1])
