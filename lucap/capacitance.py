# ----------------------------------------------------------------------------
# capacitance.py : pin-capacitance benches and their reduction
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from lucap.circuit import EDGE_START, TIME_NODE, channel_nets, edge, waveform_time
from lucap.engine.deck import Bench, number
from lucap.errors import BenchError, InputError

# ---- settings --------------------------------------------------------------
REFERENCE_TRANSITION = 0.282311e-9   # Lucap reference transition study, section 6
REFERENCE_LOAD = 10e-15              # the kit grid point nearest this is the reference load
TAILS = (2e-9, 4e-9, 8e-9, 16e-9, 32e-9)   # time after the edge at which the full window may close
CURRENT_FLOOR = 1e-3            # the pin current at the window's close, as a share of its peak
CHARGE_AGREEMENT = 1e-3         # charge at the close and 1 ns before it agree within this share
BREAKDOWN_SUM = 1e-3            # transistor charges add up to the pin charge within this share
LOOKBACK = 1e-9
START_SHARE = 0.05              # the held run's start window closes when the driver has covered this share
LEAD = 1e-2                     # the held run's pin rests at one more point this share of a step before the edge
STEPS_PER_EDGE = 100            # at most this many steps over the ramp, and no step above MAX_STEP
MAX_STEP = 2e-12


def nearest(grid, target):
    return min(grid, key=lambda point: (abs(point - target), point))


@dataclass(frozen=True)
class EdgeKey:
    """One edge on one pin in one side state. A pin that is an output is driven with its driver off."""

    pin: str
    state: tuple          # ((name, level), ...) of the other inputs
    rising: bool

    @property
    def name(self):
        return "rise" if self.rising else "fall"

    def state_text(self):
        return "&".join(f"{'' if level else '!'}{name}" for name, level in self.state) or "1"


# ---- thresholds ------------------------------------------------------------
def threshold(header, name):
    """A threshold of the corner's Liberty header as a share of VDD, strictly between 0 and 1."""
    try:
        share = header.threshold(name)
    except (KeyError, TypeError, ValueError):
        raise InputError(f"the Liberty header has no numeric {name}") from None
    if not 0.0 < share < 1.0:
        raise InputError(f"the Liberty header's {name} is {share * 100:g}%, outside 0 to 100%")
    return share


def slew_thresholds(header, edge_name):
    """(lower, upper) slew thresholds of an output edge, each a share of VDD."""
    lower = threshold(header, f"slew_lower_threshold_pct_{edge_name}")
    upper = threshold(header, f"slew_upper_threshold_pct_{edge_name}")
    if not lower < upper:
        raise InputError(f"the Liberty header's slew_lower_threshold_pct_{edge_name} ({lower * 100:g}%) is not "
                         f"below its slew_upper_threshold_pct_{edge_name} ({upper * 100:g}%)")
    return lower, upper


# ---- benches ---------------------------------------------------------------
def source_current(setup, pin):
    return f"i(v{pin.lower()})" if pin in setup.cell.inputs else f"i(vdm_{setup.pull(pin).lower()})"


def edge_bench(setup, key, kind, transition, loads, tails=TAILS, sense=None, max_step=MAX_STEP,
               steps_per_edge=STEPS_PER_EDGE):
    """A transient of one edge. kind is loaded, held or breakdown.

    The full window closes at the first of the tails that satisfies full_window. The transient runs to
    the last tail, paused a little past each earlier one so that the window can be judged there, and
    resumed only while it is open.
    """
    cell, vdd = setup.cell, setup.corner.vdd
    wave = edge(setup.header, vdd, transition, key.rising)
    crossing = threshold(setup.header, f"input_threshold_pct_{key.name}")
    share = crossing if key.rising else 1.0 - crossing
    half, end = EDGE_START + waveform_time(setup.header, transition, share), wave[0][-1]
    start = EDGE_START + waveform_time(setup.header, transition, START_SHARE)
    levels = {name: level * vdd for name, level in key.state}
    step = min(max_step, (end - EDGE_START) / steps_per_edge)
    if kind == "held":
        # ngspice's first step past a breakpoint is a tenth of the step before it, and meas integ loses half of
        # it where the pin current jumps at the edge start. A resting point just before the edge shortens that
        # step, so that the short start window keeps its charge.
        wave = ([wave[0][0], EDGE_START - LEAD * step, *wave[0][1:]], [wave[1][0], *wave[1]])
    driven = None
    if key.pin in cell.inputs:
        levels[key.pin] = wave
    else:
        driven = {key.pin: wave}
        loads = {}
    held = channel_held(setup, key.pin) if kind == "held" else ()
    preamble = setup.preamble(levels, loads=loads, held=held, driven=driven)
    current = source_current(setup, key.pin)

    figures = ["window_tail", "q_half", "q_full", "q_back", "i_peak", "i_end"]
    if kind == "held":
        figures.append("q_start")
    if sense and kind == "loaded":
        figures += ["delay", "slew"]
    probes = [index for index, probe in enumerate(setup.probes) if probe.pin == key.pin] if kind == "breakdown" else []
    for index in probes:
        figures += [f"p{index}_half", f"p{index}_full", f"d{index}_charge", f"d{index}_peak"]

    def measure(tail):
        stop = end + tail
        commands = [f"let window_tail = {number(tail)}",
                    f"meas tran q_half integ {current} from={number(EDGE_START)} to={number(half)}",
                    f"meas tran q_full integ {current} from={number(EDGE_START)} to={number(stop)}",
                    f"meas tran q_back integ {current} from={number(EDGE_START)} to={number(stop - LOOKBACK)}",
                    f"let i_abs = abs({current})",
                    f"meas tran i_peak max i_abs from={number(EDGE_START)} to={number(stop)}",
                    f"meas tran i_end find i_abs at={number(stop)}"]
        if kind == "held":
            commands.append(f"meas tran q_start integ {current} from={number(EDGE_START)} to={number(start)}")
        if sense and kind == "loaded":
            output, positive = sense
            out_rising = key.rising == positive
            out_edge = "rise" if out_rising else "fall"
            target = threshold(setup.header, f"output_threshold_pct_{out_edge}") * vdd
            low, high = (level * vdd for level in slew_thresholds(setup.header, out_edge))
            # Liberty gives a falling output's slew thresholds as shares of VDD too, so it runs from high to low
            commands += [f"meas tran delay trig v({key.pin}) val={number(crossing * vdd)} {key.name}=1 "
                         f"targ v({output}) val={number(target)} {out_edge}=1",
                         f"meas tran slew trig v({output}) val={number(low if out_rising else high)} "
                         f"{out_edge}=1 targ v({output}) val={number(high if out_rising else low)} {out_edge}=1"]
        for index in probes:
            probe = setup.probes[index]
            commands += [f"meas tran p{index}_half integ {probe.current} from={number(EDGE_START)} to={number(half)}",
                         f"meas tran p{index}_full integ {probe.current} from={number(EDGE_START)} to={number(stop)}",
                         f"let id{index} = {probe.drain_current}",
                         f"let ida{index} = abs(id{index})",
                         f"meas tran d{index}_charge integ id{index} from={number(EDGE_START)} to={number(stop)}",
                         f"meas tran d{index}_peak max ida{index} from={number(EDGE_START)} to={number(stop)}"]
        return commands

    # each pause falls two steps past its window, so that a find at the window's close lies inside the data
    def pause(position):
        if position == len(tails) - 1:
            return []
        return [f"stop when v({TIME_NODE}) > {number(end + tails[position] + 2 * step)}"]

    # savecurrents asks for the device currents with save lines, and delete all, which clears the stop
    # conditions before each bench and stage, clears them too; without them @m...[id] is the device's
    # present value, a scalar, and the drain figures read zero
    saves = ([" ".join(["save all"] + [setup.probes[index].drain_current for index in probes])]
             if probes else [])
    last = end + tails[-1] + 2 * step
    commands = (saves + preamble + pause(0) + [f"tran {number(step)} {number(last)} 0 {number(step)}"]
                + measure(tails[0]))
    stages = tuple(tuple(["delete all"] + saves + pause(position) + ["resume"] + measure(tail))
                   for position, tail in enumerate(tails) if position > 0)
    circuit = setup.breakdown if kind == "breakdown" else setup.main
    label = f"{cell.short}/{setup.corner.name}/{kind}/{key.pin}/{key.name}/{key.state_text()}"
    return Bench(circuit, tuple(commands), tuple(figures), label, setup.stamp, stages,
                 window_closed if stages else None, kind)


def channel_held(setup, pin):
    return channel_nets(setup.cell, pin) if pin in setup.cell.inputs else ()


def window_closed(figures):
    return full_window(figures) is None


def full_window(figures):
    """None when the full window closed, else the reason it did not. A missing or NaN figure never closes it."""
    try:
        peak, final = abs(figures["i_peak"]), abs(figures["i_end"])
        full, back = figures["q_full"], figures["q_back"]
    except (KeyError, TypeError):
        raise BenchError("a full-window figure is missing") from None
    if not peak > 0:
        raise BenchError("the pin current has no peak")
    if not final <= CURRENT_FLOOR * peak:
        return f"the pin current is still {final / peak * 100:.3g}% of its peak"
    if not abs(full - back) <= CHARGE_AGREEMENT * abs(full):
        return f"the charge moved {abs(full - back) / abs(full) * 100:.3g}% in the last nanosecond"
    return None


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
    if not isinstance(charge, (int, float)) or not math.isfinite(charge):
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
        if value is None or value != value:
            raise BenchError(f"a capacitance is missing in state {state}")
    least = min(values, key=lambda item: item[0])
    greatest = max(values, key=lambda item: item[0])
    return Extreme(*least), Extreme(*greatest)


def summarise(pin, records):
    rises = [record for record in records if record.key.pin == pin and record.key.rising]
    falls = [record for record in records if record.key.pin == pin and not record.key.rising]
    return PinSummary(pin, extremes(rises), extremes(falls),
                      extremes(rises, "edge_capacitance")[1], extremes(falls, "edge_capacitance")[1])
