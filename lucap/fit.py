# ----------------------------------------------------------------------------
# fit.py : pin capacitance fitted under a resistive drive
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from lucap.benches import MAX_STEP
from lucap.circuit import EDGE_START
from lucap.engine.deck import Bench, number
from lucap.errors import BenchError, InputError
from lucap.files import finite

# ---- settings --------------------------------------------------------------
SHARES          = (0.5, 1.0, 2.0)   # drive span: RC 20% to 80% time over the reference transition
SEPARATION      = 0.02      # a fit R this close to a proof R, as a share of the proof R, is left out
THIRDS          = (1 / 3, 2 / 3)
SAME_POINT      = 1e-6      # grid points and R values this close count as one
RAMP            = 1e-12     # the step's source ramp, rail to rail
STEPS_PER_RC    = 50        # time step: R C of the state's stiff-ramp value over this
MIN_STEP        = 20e-15    # ngspice stopped at the first point with steps of 10 fs and less (reference study, 7.2)
STOP_RC         = 6         # the transient ends this many R C of the stiff-ramp value after the step
FLAT            = 1e-3      # a change of C_eff below this share is numerical noise, neither rise nor fall
SETTLED         = 1e-9      # the fixed point is reached when the nominal moves less than this share
ITERATIONS      = 100
LN4             = math.log(4)


# ---- drive span ------------------------------------------------------------
def positive(value, what):
    if not finite(value) or value <= 0:
        raise BenchError(f"{what} is missing or is not a positive number ({value!r})")
    return float(value)


def drive_resistance(share, transition, capacitance):
    """R that gives a linear capacitor a 20% to 80% time of share times the transition: k T / (C ln 4)."""
    return (positive(share, "the share of the transition") * positive(transition, "the transition")
            / (positive(capacitance, "the capacitance") * LN4))


def proof_resistances(transition, nominal):
    return [drive_resistance(share, transition, nominal) for share in SHARES]


def span(transition, nominal):
    """(R_0.5, R_2), the drive span that a written nominal is held to."""
    return drive_resistance(SHARES[0], transition, nominal), drive_resistance(SHARES[-1], transition, nominal)


def near(value, others, share=SEPARATION):
    """True where value lies within share of one of the others, the bound included."""
    return any(abs(value - other) <= share * other for other in others)


def fit_transitions(grid, low, high, reference):
    """Grid transitions that bracket [low, high], with the points a third and two thirds between
    neighbours, less the reference transition itself."""
    points = sorted(positive(point, "a grid transition") for point in grid)
    if len(points) < 2:
        raise InputError(f"a transition grid of two or more points is needed, not {list(grid)}")
    low, high = positive(low, "the span's start"), positive(high, "the span's end")
    below = [index for index, point in enumerate(points) if point <= low * (1 + SAME_POINT)]
    above = [index for index, point in enumerate(points) if point >= high * (1 - SAME_POINT)]
    if not below or not above:
        raise BenchError(f"the drive span {low * 1e9:.4g} to {high * 1e9:.4g} ns leaves the kit grid "
                         f"{points[0] * 1e9:g} to {points[-1] * 1e9:g} ns")
    first, last = below[-1], above[0]
    found = []
    for index in range(first, last):
        start, end = points[index], points[index + 1]
        found += [start] + [start + share * (end - start) for share in THIRDS]
    found.append(points[last])
    return [point for point in found if not near(point, [reference], SAME_POINT)]


def fit_resistances(grid, transition, capacitance, nominal, simulated=()):
    """The fit R values of one pin and edge: R C ln 4 at each fit transition, where C is the capacitance
    the R values are set from, less those near a proof R for the nominal and those already simulated."""
    scale = positive(capacitance, "the capacitance") * LN4
    low, high = (share * transition * capacitance / positive(nominal, "the nominal") for share in
                 (SHARES[0], SHARES[-1]))
    proof = proof_resistances(transition, nominal)
    found = []
    for point in fit_transitions(grid, low, high, transition):
        ohms = point / scale
        if not near(ohms, proof) and not near(ohms, simulated, SAME_POINT):
            found.append(ohms)
    return found


# ---- curves ----------------------------------------------------------------
def curve(points, what):
    """[(ohms, farads)] sorted by R, each a positive number, no R twice."""
    checked = sorted((positive(ohms, f"{what}: an R"), positive(value, f"{what}: C_eff at an R"))
                     for ohms, value in (points.items() if isinstance(points, dict) else points))
    if len(checked) < 2:
        raise BenchError(f"{what}: C_eff is measured at fewer than two R values")
    for (first, _), (second, _) in zip(checked, checked[1:]):
        if first == second:
            raise BenchError(f"{what}: C_eff is given twice at {first:.6g} ohm")
    return checked


def interpolate(points, ohms):
    """C_eff at ohms, linear in R between the points, extended along the end intervals."""
    index = max(0, min(len(points) - 2, sum(1 for point, _ in points[1:-1] if point <= ohms)))
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    return y0 + (y1 - y0) * (ohms - x0) / (x1 - x0)


def extent(points, low, high):
    """(least, greatest) C_eff of the interpolated curve over R from low to high."""
    values = [interpolate(points, low), interpolate(points, high)]
    values += [value for ohms, value in points if low < ohms < high]
    return min(values), max(values)


def spread(first, second):
    """(least, greatest, mid-range, predicted worst error) of two C_eff values, in either order."""
    least, greatest = min(first, second), max(first, second)
    if not least > 0:
        raise BenchError(f"C_eff falls to {least:.4g} F over the span")
    return least, greatest, (least + greatest) / 2, (greatest - least) / (greatest + least)


def bracketed(points, low, high):
    """The points over [low, high] and the nearest one outside it at each end; None unless both exist."""
    below = [index for index, (ohms, _) in enumerate(points) if ohms <= low * (1 + SAME_POINT)]
    above = [index for index, (ohms, _) in enumerate(points) if ohms >= high * (1 - SAME_POINT)]
    if not below or not above:
        return None
    return points[below[-1]:above[0] + 1]


def turns(points):
    """True where C_eff, having moved more than FLAT one way from its extreme so far, turns back by more
    than FLAT the other way. Moves of FLAT or less are numerical noise."""
    least = greatest = points[0][1]
    rose = fell = False
    for _, value in points[1:]:
        rose = rose or value > least * (1 + FLAT)
        fell = fell or value < greatest * (1 - FLAT)
        least, greatest = min(least, value), max(greatest, value)
    return rose and fell


def turning_points(points):
    """The inner points whose C_eff lies above both neighbours or below both."""
    return [middle for before, middle, after in zip(points, points[1:], points[2:])
            if (middle[1] - before[1]) * (middle[1] - after[1]) > 0]


def turn_resistances(found):
    """R values at the middle of the two intervals around each turning point of every state that turns,
    less those near a proof R and those already simulated.

    The middle is taken in R, because the fit R values are spaced evenly in R within each grid interval.
    """
    simulated = sorted({ohms for state in found.states.values() for points in state.all_curves()
                        for ohms, _ in points})
    middles = set()
    for state in found.states.values():
        if not state.turns:
            continue
        for curve_points in state.all_curves():
            points = bracketed([point for point in curve_points if point[0] in found.used], found.low, found.high)
            if points is None:
                continue
            for ohms, _ in turning_points(points):
                index = [point[0] for point in points].index(ohms)
                middles.update(((points[index - 1][0] + ohms) / 2, (ohms + points[index + 1][0]) / 2))
    return [ohms for ohms in sorted(middles)
            if not near(ohms, found.proof) and not near(ohms, simulated, SAME_POINT)]


def group_extent(curves, names, low, high):
    """(least, greatest) C_eff over the span of every curve of one state."""
    extents = [extent(curves[name], low, high) for name in names]
    return min(least for least, _ in extents), max(greatest for _, greatest in extents)


def fixed_point(curves, transition, start, groups=None):
    """The nominal C for which the greatest mid-range over the states, taken over the span that C sets,
    is C itself. Found by iteration from start; curves: {name: points}, groups: {state: [curve names]},
    by default one curve per state."""
    groups = groups or {name: [name] for name in curves}
    value = positive(start, "the starting nominal")
    for _ in range(ITERATIONS):
        low, high = span(transition, value)
        following = max(spread(*group_extent(curves, names, low, high))[2] for names in groups.values())
        if abs(following - value) <= SETTLED * value:
            return following
        value = positive(following, "the nominal of an iteration")
    raise BenchError(f"the nominal did not settle in {ITERATIONS} iterations (last {value * 1e15:.5f} fF)")


# ---- one pin and edge ------------------------------------------------------
@dataclass
class StateFit:
    state: str
    points: list            # [(ohms, C_eff)] of every fit bench
    least: float
    greatest: float
    value: float            # mid-range over the span, the written figure of the state
    predicted: float        # (greatest - least) / (greatest + least)
    turns: bool = False     # C_eff turns back over the span by more than FLAT
    loads: dict = field(default_factory=dict)       # curve name: [(ohms, C_eff)] at each load end

    def all_curves(self):
        return list(self.loads.values()) or [self.points]


@dataclass
class GroupFit:
    """The fit of one pin and edge over every side state."""

    transition: float
    seed: float             # the stiff-ramp nominal that set the first pass's R values
    nominal: float
    low: float              # the span, R_0.5 and R_2 of the nominal
    high: float
    proof: list             # the three R values the nominal gives the proof
    used: list              # R values the curves were built from
    left_out: list          # simulated R values within SEPARATION of a proof R
    passes: int
    states: dict = field(default_factory=dict)      # state: StateFit
    extra: list = field(default_factory=list)       # R values of the pass run for a turn

    @property
    def predicted(self):
        return max(item.predicted for item in self.states.values())


def solve(transition, seed, measured, passes, grid, extra=(), groups=None):
    """(GroupFit, None) once the span lies inside the fit R values, else (None, further R values).

    measured: {curve: {ohms: C_eff}}, every curve at every R; groups: {state: [curve names]}, the curves
    of one state at the ends of its load interval, by default one curve per state. A state's written
    value is the mid-range over all its curves. Points within SEPARATION of a proof R for the solved
    nominal are left out and the nominal solved again, until none is. A span that leaves the points asks
    for a second pass, from the nominal found; after it the fit must settle. A state whose curve turns is
    marked, and extra names the R values already run for a turn.
    """
    if not measured:
        raise BenchError("no side state was fitted")
    groups = groups or {name: [name] for name in measured}
    if missing := sorted({name for names in groups.values() for name in names} - set(measured)):
        raise BenchError(f"state {missing[0]}: C_eff is not measured")
    if unused := sorted(set(measured) - {name for names in groups.values() for name in names}):
        raise BenchError(f"curve {unused[0]} belongs to no state")
    resistances = None
    for state, values in measured.items():
        if not isinstance(values, dict):
            raise BenchError(f"state {state}: C_eff is not measured")
        if resistances is None:
            resistances = set(values)
        elif set(values) != resistances:
            raise BenchError(f"state {state}: C_eff is not measured at the R values of the other states")
    curves = {state: curve(values, f"state {state}") for state, values in measured.items()}
    used = sorted(resistances)
    left_out = []
    while True:
        kept = {state: [point for point in points if point[0] in used] for state, points in curves.items()}
        if len(used) < 2:
            raise BenchError("fewer than two fit R values lie clear of the proof's R values")
        nominal = fixed_point(kept, transition, seed, groups)
        proof = proof_resistances(transition, nominal)
        close = [ohms for ohms in used if near(ohms, proof)]
        if not close:
            break
        left_out += close
        used = [ohms for ohms in used if ohms not in close]
    low, high = span(transition, nominal)
    if bracketed(kept[next(iter(kept))], low, high) is None:
        if passes >= 2:
            raise BenchError(f"the nominal did not settle in the second pass: its span {low / 1e3:.4g} to "
                             f"{high / 1e3:.4g} kohm leaves the fit R values {used[0] / 1e3:.4g} to "
                             f"{used[-1] / 1e3:.4g} kohm")
        further = fit_resistances(grid, transition, nominal, nominal, sorted(resistances))
        if not further:
            raise BenchError("the second pass has no R value left to simulate")
        return None, further

    result = GroupFit(transition, seed, nominal, low, high, proof, used, sorted(left_out), passes,
                      extra=sorted(extra))
    for state, names in groups.items():
        least, greatest, value, predicted = spread(*group_extent(kept, names, low, high))
        turned = any(turns(bracketed(kept[name], low, high)) for name in names)
        loads = {name: curves[name] for name in names} if len(names) > 1 else {}
        result.states[state] = StateFit(state, curves[names[0]], least, greatest, value, predicted, turned, loads)
    return result, None


# ---- step bench ------------------------------------------------------------
def step_wave(vdd, rising):
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    return [0.0, EDGE_START, EDGE_START + RAMP], [start, start, end]


def time_step(ohms, capacitance):
    return min(MAX_STEP, max(MIN_STEP, ohms * capacitance / STEPS_PER_RC))


def step_commands(pin, rising, ohms, capacitance, vdd):
    """The transient and the pin's 50% crossing, after the sources are set."""
    step = time_step(ohms, capacitance)
    stop = EDGE_START + RAMP + STOP_RC * ohms * capacitance
    return [f"tran {number(step)} {number(stop)} 0 {number(step)}",
            f"meas tran t50 when v({pin})={number(vdd / 2)} {'rise' if rising else 'fall'}=1"]


def step_bench(setup, key, ohms, loads, capacitance, suffix=""):
    """One edge of a pin driven from a step through R, with the outputs at their loads.

    An input is driven through its series resistor. A three-state output with its driver off is driven
    by its drive pull, whose conductance is set to 1 / R.
    """
    cell, vdd = setup.cell, setup.corner.vdd
    ohms = positive(ohms, "the resistance")
    capacitance = positive(capacitance, "the stiff-ramp capacitance")
    levels = {name: level * vdd for name, level in key.state}
    wave = step_wave(vdd, key.rising)
    if key.pin in cell.inputs:
        levels[key.pin] = wave
        preamble = setup.preamble(levels, loads=loads, series={key.pin: ohms})
    elif key.pin in cell.outputs:
        preamble = setup.preamble(levels, driven={key.pin: wave}, conductance={key.pin: 1.0 / ohms})
    else:
        raise InputError(f"{cell.name} has no pin {key.pin}")
    commands = preamble + step_commands(key.pin, key.rising, ohms, capacitance, vdd)
    label = f"{cell.short}/{setup.corner.name}/fit/{key.pin}/{key.name}/{key.state_text()}/{number(ohms)}" + suffix
    return Bench(setup.main, tuple(commands), ("t50",), label, setup.stamp, kind="fit")


def effective_capacitance(figures, ohms):
    """The linear capacitor that crosses 50% at the pin's time: (t50 - ramp / 2) / (R ln 2)."""
    crossing = figures.get("t50") if isinstance(figures, dict) else None
    if not finite(crossing):
        raise BenchError(f"the 50% time t50 is missing or garbled ({crossing!r})")
    return positive((crossing - EDGE_START - RAMP / 2) / (positive(ohms, "the resistance") * math.log(2)),
                    "the effective capacitance")
