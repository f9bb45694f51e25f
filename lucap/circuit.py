# ----------------------------------------------------------------------------
# circuit.py : netlist transforms, circuits and bench preambles
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass

from lucap.engine.deck import Circuit, check_deck, number, template
from lucap.kit import SUPPLIES

# ---- simulator options -----------------------------------------------------
# Chosen by the convergence study (Lucap simulator options convergence, section 4).
OPTIONS = "method=gear reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7 gmin=1e-15"
SETTLE = 1e-12          # pulls engage over the first picosecond
EDGE_START = 2e-11      # every edge starts here, after the pulls have engaged
PWL_POINTS = 8
TIME_NODE = "tck"       # a node whose voltage equals the time in seconds
SIDE_RESISTANCE = 1e-3  # series resistor of every input that is not driven through a resistor


def tag(index):
    return f"n{index}"


# ---- netlist transforms ----------------------------------------------------
def inner_nets(subcircuit):
    return [net for net in subcircuit.nets if net not in subcircuit.ports]


def device_line(device, nodes=None):
    params = " ".join(f"{key}={number(value)}" for key, value in device.params.items())
    return f"{device.name} {' '.join(nodes or device.nodes)} {device.model} {params}".rstrip()


def exposed(cell, probed=()):
    """A copy of the cell's subcircuit with every inner net as a port, and optional gate-terminal probes.

    A probe is a zero-volt source in series with one device terminal on a probed pin, so that the
    charge into each transistor terminal can be integrated.
    """
    subcircuit = cell.subcircuit
    ports = subcircuit.ports + inner_nets(subcircuit)
    lines = [f".subckt {subcircuit.name}__lucap {' '.join(ports)}"]
    probes = []
    for device in subcircuit.devices:
        nodes = list(device.nodes)
        for position, (terminal, net) in enumerate(device.terminals):
            if net in probed:
                inner = f"{net}__{device.name}_{terminal}"
                nodes[position] = inner
                source = f"Vprb_{device.name}_{terminal}"
                probes.append(Probe(net, device.name, terminal, device.model, source))
                lines.append(f"{source} {net} {inner} 0")
        lines.append(device_line(device, nodes))
    lines.append(".ends")
    return lines, probes


@dataclass(frozen=True)
class Probe:
    pin: str
    device: str
    terminal: str
    model: str
    source: str

    @property
    def current(self):
        return f"i(v.xdut.{self.source.lower()})"

    @property
    def drain_current(self):
        return f"@m.xdut.{self.device.lower()}.m{self.model.lower()}[id]"


def channel_nets(cell, pin):
    """Nets on the drains and sources of the transistors that the pin touches, supplies and the pin aside."""
    nets = []
    for device in cell.subcircuit.devices:
        if pin in device.nodes:
            for terminal, net in device.terminals:
                if terminal in ("d", "s") and net != pin and net not in SUPPLIES and net not in nets:
                    nets.append(net)
    return nets


# ---- circuits --------------------------------------------------------------
class Setup:
    """One cell at one corner: its circuits and the alter commands that set every source."""

    def __init__(self, kit, cell, corner, header, options=OPTIONS):
        self.kit, self.cell, self.corner, self.header = kit, cell, corner, header
        self.options = options
        self.inner = inner_nets(cell.subcircuit)
        self.nodes = {net: tag(k) for k, net in enumerate(self.inner)}
        self.nodes.update({pin: pin for pin in cell.inputs + cell.outputs})
        self.held = list(self.inner) + list(cell.outputs)
        self.stamp = ";".join(f"{path}:{path.stat().st_size}:{path.stat().st_mtime_ns}"
                              for path in kit.model_files(corner.section))
        self.main = self._circuit("main", probed=())
        self.breakdown, self.probes = None, []
        self.breakdown = self._circuit("breakdown", probed=tuple(cell.inputs))

    def _circuit(self, purpose, probed):
        cell = self.cell
        subcircuit, probes = exposed(cell, probed)
        if probed:
            self.probes = probes
        instance_nodes = [self.nodes.get(port, port) for port in cell.subcircuit.ports + self.inner]
        supplies = [f"V{name} {name} 0 {number(self.level(name))}" for name in SUPPLIES]
        inputs = series_inputs(cell.inputs)
        loads = []
        for output in cell.outputs:
            loads += [f"CLOAD_{output} {output} 0 1e-15", f"IPRB_{output} 0 {output} DC 0"]
        pulls = []
        for net in self.held:
            pulls.append(template("hold.sp", net=net, tag=self.pull(net), node=self.nodes[net],
                                  pwl=pwl_card()).rstrip())
        for output in cell.outputs:
            pulls.append(template("drive.sp", net=output, tag=self.pull(output), node=output,
                                  pwl=pwl_card()).rstrip())
        options = self.options + (" savecurrents" if purpose == "breakdown" else "")
        text = template("circuit.sp", purpose=purpose, cell=cell.name, corner=self.corner.name,
                        models=self.kit.models, section=self.corner.section, temp=number(self.corner.temp),
                        options=options, subcircuit="\n".join(subcircuit),
                        instance=f"XDUT {' '.join(instance_nodes)} {cell.subcircuit.name}__lucap",
                        supplies="\n".join(supplies), inputs="\n".join(inputs), loads="\n".join(loads),
                        pulls="\n".join(pulls), time_node=TIME_NODE)
        lines = tuple(text.rstrip("\n").split("\n"))
        check_deck(lines)
        return Circuit(f"{cell.short}.{self.corner.name}.{purpose}", lines)

    @property
    def circuits(self):
        """The names of the circuits of this cell and corner."""
        return (self.main.name, self.breakdown.name)

    def pull(self, net):
        return self.nodes[net] if net in self.nodes and net not in self.cell.outputs else f"o_{net}"

    def level(self, name):
        return self.corner.vdd if SUPPLIES.get(name) == "power" else 0.0

    # ---- preamble ----------------------------------------------------------
    def preamble(self, inputs, loads=None, held=(), driven=None, probe=None, series=None, conductance=None):
        """Alter commands that set every source, load and pull of the circuit.

        inputs: {pin: (times, volts)} or {pin: volts}; loads: {output: farads}; held: nets to hold;
        driven: {output: (times, volts)} for outputs forced by their drive pull; probe: {output: amps};
        series: {pin: ohms} for inputs driven through a resistor; conductance: {output: siemens} of a
        drive pull, 1 S unless given.
        """
        commands = []
        series = series or {}
        conductance = conductance or {}
        for pin in self.cell.inputs:
            commands.append(f"alter @V{pin}[pwl] = {pwl(inputs[pin])}")
            commands.append(f"alter {series_resistor(pin)} = {number(series.get(pin, SIDE_RESISTANCE))}")
        loads = loads or {}
        probe = probe or {}
        driven = driven or {}
        for output in self.cell.outputs:
            commands.append(f"alter CLOAD_{output} = {number(loads.get(output, 1e-21))}")
            commands.append(f"alter IPRB_{output} dc = {number(probe.get(output, 0.0))}")
        for net in self.held:
            control = ([0.0, SETTLE], [0.0, 1.0]) if net in held else 0.0
            commands.append(f"alter @VHC_{self.pull(net)}[pwl] = {pwl(control)}")
        for output in self.cell.outputs:
            if output in driven:
                commands.append(f"alter @VDC_{self.pull(output)}[pwl] = {pwl(conductance.get(output, 1.0))}")
                commands.append(f"alter @VDR_{self.pull(output)}[pwl] = {pwl(driven[output])}")
            else:
                commands.append(f"alter @VDC_{self.pull(output)}[pwl] = {pwl(0.0)}")
                commands.append(f"alter @VDR_{self.pull(output)}[pwl] = {pwl(0.0)}")
        return commands


def series_resistor(pin):
    return f"RSER_{pin}"


def series_inputs(pins):
    """Input sources that drive each pin through its series resistor."""
    lines = []
    for pin in pins:
        lines += [f"V{pin} src_{pin} 0 {pwl_card()}", f"{series_resistor(pin)} src_{pin} {pin} {number(SIDE_RESISTANCE)}"]
    return lines


def pwl(wave):
    """A PWL vector for alter: a constant level, or (times, volts), padded to PWL_POINTS points.

    alter keeps the number of points that the source was loaded with, so every PWL source is
    loaded and altered with exactly PWL_POINTS points.
    """
    if isinstance(wave, (int, float)):
        times, volts = [0.0], [float(wave)]
    else:
        times, volts = list(wave[0]), list(wave[1])
    if len(times) > PWL_POINTS or len(times) != len(volts):
        raise ValueError(f"a PWL wave takes 1 to {PWL_POINTS} points")
    while len(times) < PWL_POINTS:
        times.append(times[-1] + 1.0)
        volts.append(volts[-1])
    return "[ " + " ".join(f"{number(t)} {number(v)}" for t, v in zip(times, volts)) + " ]"


def pwl_card(level=0.0):
    return "PWL(" + pwl(level)[2:-2] + ")"


# ---- driver waveform -------------------------------------------------------
def driver_times(header, transition):
    """Seconds at which the driver waveform reaches each normalised voltage, for a transition in seconds."""
    transitions, voltages, rows = header.driver
    scale = header.time_unit
    return voltages, [scale * interpolate_row(transitions, [row[k] for row in rows], transition / scale)
                      for k in range(len(voltages))]


def waveform_time(header, transition, fraction):
    """Seconds after the edge start at which the driver waveform reaches a normalised voltage."""
    voltages, times = driver_times(header, transition)
    if not voltages[0] <= fraction <= voltages[-1]:
        raise ValueError(f"normalised voltage {fraction} lies outside the driver waveform")
    return interpolate_row(voltages, times, fraction)


def interpolate_row(axis, values, x):
    """Linear interpolation along one axis, extrapolating from the end intervals."""
    if len(axis) < 2:
        raise ValueError("an axis needs two points")
    k = max(0, min(len(axis) - 2, sum(1 for point in axis[1:-1] if point <= x)))
    x0, x1 = axis[k], axis[k + 1]
    return values[k] + (values[k + 1] - values[k]) * (x - x0) / (x1 - x0)


def edge(header, vdd, transition, rising, start=EDGE_START):
    """(times, volts) of one input edge that follows the library's driver waveform."""
    fractions, offsets = driver_times(header, transition)
    times = [0.0] + [start + offset for offset in offsets]
    volts = [fraction * vdd if rising else (1.0 - fraction) * vdd for fraction in fractions]
    return times, [volts[0]] + volts


def sanitise(name):
    return re.sub(r"\W", "_", name)
