# ----------------------------------------------------------------------------
# benches.py : edge, table-point and three-state transient benches
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from lucap import steps
from lucap.circuit import EDGE_START, SETTLE, TIME_NODE, channel_nets, edge, waveform_time
from lucap.engine.deck import Bench, number
from lucap.errors import BenchError, InputError
from lucap.sense import when

# ---- settings --------------------------------------------------------------
TAILS = (2e-9, 4e-9, 8e-9, 16e-9, 32e-9)   # time after the edge at which the full window may close
LOOKBACK = 1e-9
LEAD = 1e-2                     # the held run's pin rests at one more point this share of a step before the edge
STEPS_PER_EDGE = 100            # at most this many steps over the ramp, and no step above MAX_STEP
MAX_STEP = 2e-12
CURRENT_FLOOR = 1e-3            # the pin current at the window's close, as a share of its peak
CHARGE_AGREEMENT = 1e-3         # charge at the close and 1 ns before it agree within this share
START_SHARE = 0.05              # the held run's start window closes when the driver has covered this share

BEYOND = 0.5            # a table bench stops this share of the way from the output's last threshold to the rail
TAIL = 32e-9            # and fails if the output has not got there this long after the input edge

DISABLE_MOVE = 0.10     # the disable delay ends when the output has moved this share of the swing
DISABLE_PULL = 1e-4     # siemens of the pull toward the opposite rail that a disabled output follows
DISABLE_STOP = 2 * DISABLE_MOVE   # and its bench stops once the output has moved this share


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


# ---- full window -----------------------------------------------------------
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


# ---- measure lines ---------------------------------------------------------
def delay_line(pin, crossing, pin_edge, output, target, out_edge):
    """The delay from the pin's crossing to the output's target, both in volts."""
    return (f"meas tran delay trig v({pin}) val={number(crossing)} {pin_edge}=1 "
            f"targ v({output}) val={number(target)} {out_edge}=1")


def timing_lines(header, vdd, pin, pin_edge, output, out_rising):
    """(delay line, slew line) of an output edge from the header's thresholds, and the level past both slew
    thresholds at which a table bench may stop."""
    crossing = threshold(header, f"input_threshold_pct_{pin_edge}") * vdd
    out_edge = "rise" if out_rising else "fall"
    target = threshold(header, f"output_threshold_pct_{out_edge}") * vdd
    low, high = (share * vdd for share in slew_thresholds(header, out_edge))
    # Liberty gives a falling output's slew thresholds as shares of VDD too, so it runs from high to low
    first, last = (low, high) if out_rising else (high, low)
    lines = (delay_line(pin, crossing, pin_edge, output, target, out_edge),
             f"meas tran slew trig v({output}) val={number(first)} {out_edge}=1 "
             f"targ v({output}) val={number(last)} {out_edge}=1")
    return lines, high + BEYOND * (vdd - high) if out_rising else low * (1 - BEYOND)


# ---- staged transients -----------------------------------------------------
def staged_transient(head, step, last, pauses, measures, saves=()):
    """(first commands, stages) of one transient to last, paused at the stop lines of each stage in turn and
    measured there. The first stage sets up with head; each later stage deletes the stops before it,
    which clears the save lines too, so it saves again."""
    tran = f"tran {number(step)} {number(last)} 0 {number(step)}"
    first = (*head, *pauses[0], tran, *measures[0])
    stages = tuple(("delete all", *saves, *pause, "resume", *measure)
                   for pause, measure in zip(pauses[1:], measures[1:]))
    return first, stages


def stopped_transient(preamble, output, rising, level, end, step, commands):
    """(first commands, stages) of a transient that pauses once the output is past level, beyond every
    threshold that the commands measure, and measures there. The pin's own crossing can come later on a
    slow edge, so a second stage runs past the input edge, and a third to the end."""
    pauses = ((f"stop when v({output}) {'>' if rising else '<'} {number(level)}",),
              (f"stop when v({TIME_NODE}) > {number(end + 2 * step)}",), ())
    return staged_transient(preamble, step, end + TAIL, pauses, (commands,) * len(pauses))


def found(figures):
    return True


# ---- pin-charge edges ------------------------------------------------------
def source_current(setup, pin):
    return f"i(v{pin.lower()})" if pin in setup.cell.inputs else f"i(vdm_{setup.pull(pin).lower()})"


def channel_held(setup, pin):
    return channel_nets(setup.cell, pin) if pin in setup.cell.inputs else ()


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
    timed = ()
    if sense and kind == "loaded":
        output, positive = sense
        figures += ["delay", "slew"]
        timed, _ = timing_lines(setup.header, vdd, key.pin, key.name, output, key.rising == positive)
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
        commands += timed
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
    pauses = [[f"stop when v({TIME_NODE}) > {number(end + tail + 2 * step)}"] for tail in tails[:-1]] + [[]]

    # savecurrents asks for the device currents with save lines, which delete all clears before each bench
    # and stage; without them @m...[id] is the device's present value, a scalar, and the drain figures read zero
    saves = ([" ".join(["save all"] + [setup.probes[index].drain_current for index in probes])]
             if probes else [])
    first, stages = staged_transient(saves + preamble, step, end + tails[-1] + 2 * step, pauses,
                                     [measure(tail) for tail in tails], saves)
    circuit = setup.breakdown if kind == "breakdown" else setup.main
    label = f"{cell.short}/{setup.corner.name}/{kind}/{key.pin}/{key.name}/{key.state_text()}"
    return Bench(circuit, first, tuple(figures), label, setup.stamp, stages, window_closed if stages else None, kind)


# ---- table points ----------------------------------------------------------
def timing_bench(setup, key, output, positive, transition, load, loads, cap=None):
    """One edge of a table point: the delay from the pin's threshold to the output's, and the output's
    slew between its slew thresholds, read once the output is past both."""
    header, vdd = setup.header, setup.corner.vdd
    wave = edge(header, vdd, transition, key.rising)
    levels = {name: level * vdd for name, level in key.state}
    levels[key.pin] = wave
    preamble = setup.preamble(levels, loads={**loads, output: load})
    end = wave[0][-1]
    cap = steps.cap(setup.corner.name, transition, load) if cap is None else cap
    step = min(cap, end - EDGE_START)
    out_rising = key.rising == positive
    commands, level = timing_lines(header, vdd, key.pin, key.name, output, out_rising)
    first, stages = stopped_transient(preamble, output, out_rising, level, end, step, commands)
    label = (f"{setup.cell.short}/{setup.corner.name}/timing/{key.pin}/{output}/{key.name}/{key.state_text()}/"
             f"{transition * 1e12:.6g}ps/{load * 1e15:.6g}fF")
    return Bench(setup.main, first, ("delay", "slew"), label, setup.stamp, stages, found, "timing")


def three_state_bench(setup, pin, output, state, enabling, driven, enable, transition, load, loads, cap=None):
    """One edge of a three-state arc. enable: the output is held at the other rail by a pull that lets go
    at the pin's edge, and the delay runs to its output threshold. Else the output is driven at the start,
    a pull toward the other rail engages at the edge, and the delay runs until it has moved DISABLE_MOVE."""
    vdd, header = setup.corner.vdd, setup.header
    rising = enabling if enable else not enabling
    wave = edge(header, vdd, transition, rising)
    levels = {name: level * vdd for name, level in state}
    levels[pin] = wave
    other = (1 - driven) * vdd
    if enable:
        control = ([0.0, EDGE_START, EDGE_START + SETTLE], [1.0, 1.0, 0.0])
    else:
        control = ([0.0, EDGE_START, EDGE_START + SETTLE], [0.0, 0.0, DISABLE_PULL])
    preamble = setup.preamble(levels, loads={**loads, output: load}, driven={output: other},
                              conductance={output: control})
    in_edge = "rise" if rising else "fall"
    out_rising = driven == 1 if enable else driven == 0
    out_edge = "rise" if out_rising else "fall"
    if enable:
        lines, level = timing_lines(header, vdd, pin, in_edge, output, out_rising)
    else:
        crossing = threshold(header, f"input_threshold_pct_{in_edge}") * vdd
        target = (DISABLE_MOVE if out_rising else 1 - DISABLE_MOVE) * vdd
        lines = (delay_line(pin, crossing, in_edge, output, target, out_edge),)
        level = (DISABLE_STOP if out_rising else 1 - DISABLE_STOP) * vdd
    end = wave[0][-1]
    cap = steps.cap(setup.corner.name, transition, load) if cap is None else cap
    step = min(cap, end - EDGE_START)
    commands = (f"meas tran start find v({output}) at={number(EDGE_START)}", *lines)
    first, stages = stopped_transient(preamble, output, out_rising, level, end, step, commands)
    kind = "enable" if enable else "disable"
    label = (f"{setup.cell.short}/{setup.corner.name}/{kind}/{pin}/{output}/{out_edge}/{when(state)}/"
             f"{transition * 1e12:.6g}ps/{load * 1e15:.6g}fF")
    names = ("start", "delay", "slew") if enable else ("start", "delay")
    return Bench(setup.main, first, names, label, setup.stamp, stages, found, kind)
