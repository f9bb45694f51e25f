# ----------------------------------------------------------------------------
# deck.py : batch decks of the resistor drive and AC admittance
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from proof import kit, logic
from proof.errors import ProofError

# ---- settings ----------------------------------------------------------------
OPTIONS = "method=gear reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-17 trtol=7 gmin=1e-15"
EDGE_START = 20e-12          # the step leaves its rail here
EDGE_RAMP = 1e-12            # and reaches the other rail this much later
DRIVES = (0.5, 1.0, 2.0)     # RC 20%-80% time over the reference transition
CROSSING_RC = 30             # the delay transient ends this many time constants of the greatest value after the step
SETTLE_MIN = 40e-9           # the charge transient runs at least this long after the step
SETTLE_RC = 100              # and at least this many time constants of the greatest written value
SETTLE_BACK = 5e-9           # the charge is read again this long before the end
STEPS_PER_RC = 50
MAX_STEP = 10e-12
MIN_STEP = 0.2e-12
CHARGE_STEP = 100e-12        # tmax of the charge transient, whose integrators conserve charge at any step
CHARGE_SCALE = 1e-15         # farads of each integrator's capacitor, so its volts read femtocoulombs
AC_FREQUENCY = 1e7
BIAS_POINTS = 37
HOLD_OPEN = 1e18             # ohms of a hold that is off
HOLD_SHUT = 1e-3             # ohms of a hold that is on, and of the pin's R during AC analyses
REFERENCES = ("nominal", "minimum", "maximum")
TEMPLATE = Path(__file__).with_name("decks") / "pin.sp"
SUFFIXED = re.compile(r"(?<![\w.#@])[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[tgkmunpfa])(?=[a-z]*(?![\w.]))",
                      re.I)


def number(value):
    """A value in plain exponent form, never with a scale suffix (m is milli to ngspice)."""
    return f"{float(value):.10g}"


def figure_name(*parts):
    return "_".join(str(part) for part in parts).lower()


def resistances(transition, nominal):
    """R per drive, so that R C ln 4 (the 20%-80% time of a linear C) is that share of the transition."""
    if not transition > 0 or not nominal > 0:
        raise ProofError("the reference transition and the written capacitance must be positive")
    return [share * transition / (nominal * math.log(4)) for share in DRIVES]


def settle_time(resistance, greatest):
    return max(SETTLE_MIN, SETTLE_RC * resistance * greatest)


def time_step(resistance, nominal):
    return min(MAX_STEP, max(MIN_STEP, resistance * nominal / STEPS_PER_RC))


def step_wave(low, high):
    return f"[ 0 {number(low)} {number(EDGE_START)} {number(low)} {number(EDGE_START + EDGE_RAMP)} {number(high)} ]"


# ---- deck rules ----------------------------------------------------------------
def check_deck(lines):
    """Refuse a deck that breaks a rule of the ngspice manual's traps."""
    if not lines or not lines[0].startswith("*"):
        raise ProofError("a deck must start with a * title line, because ngspice ignores a card there")
    if not any(line.strip().lower().startswith("print ") for line in lines):
        raise ProofError("a batch deck without output does nothing")
    for index, line in enumerate(lines, 1):
        body = line.split("$ ")[0].strip()
        if not body or body.startswith("*") or re.match(r"\.(lib|include|inc)\b", body, re.I):
            continue
        if found := SUFFIXED.search(body):
            raise ProofError(f"deck line {index} holds the suffixed number {found.group(0)!r}")


# ---- one pin -------------------------------------------------------------------
@dataclass
class Plan:
    """What one deck measures, for the judge to read its figures back."""

    cell: str
    corner: str
    pin: str
    vdd: float
    states: list
    edges: dict = field(default_factory=dict)       # edge: {"written": (...), "resistances": [...]}
    admittance: bool = False
    transients: list = field(default_factory=list)  # (state index, edge, drive index)


def pin_deck(cell, circuit, pin, states, transition, loads, models, admittance):
    """(deck lines, Plan) of one pin: every state, both edges, three R values, and the AC analyses."""
    vdd = cell.vdd
    supplies = cell.supplies
    missing = [port for port in circuit.ports if port not in cell.pins and port not in supplies]
    if missing:
        raise ProofError(f"{cell.name}: the kit netlist's ports {missing} are not pins of the Liberty file")
    extra = [name for name in list(cell.pins) + list(supplies) if name not in circuit.ports]
    if extra:
        raise ProofError(f"{cell.name}: the Liberty pins {extra} are not ports of the kit netlist")
    inner = circuit.inner
    nodes = {net: f"n{index}" for index, net in enumerate(inner)}
    nodes.update({port: port for port in circuit.ports})
    node = lambda net: nodes[net]

    devices = []
    for device in circuit.devices:
        params = " ".join(f"{key}={number(value)}" for key, value in device.params)
        devices.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}".rstrip())
    supply_lines = [f"VSUP_{name} {name} 0 {number(vdd if kind == 'power' else 0.0)}"
                    for name, kind in sorted(supplies.items())]
    others = [name for name in cell.inputs if name != pin]
    input_lines = [f"VIN_{name} {name} 0 DC 0" for name in others]
    idle = "0 0 1 0 2 0"
    references = []
    for name in REFERENCES:
        ac = " AC 1" if name == "nominal" else ""
        references += [f"VREF_{name} src_{name} 0 PWL({idle}){ac}", f"RREF_{name} src_{name} ref_{name} 1e3",
                       f"CREF_{name} ref_{name} 0 1e-15"]
    # each source's charge, integrated by the simulator into a capacitor; the resistor gives the node
    # a DC level and lets it go by less than 1e-4 over a transient
    integrators = []
    for name, source in (("pin", "VPIN"),) + tuple((name, f"VREF_{name}") for name in REFERENCES):
        integrators += [f"FQ_{name} 0 charge_{name} {source} 1", f"CQ_{name} charge_{name} 0 {number(CHARGE_SCALE)}",
                        f"RQ_{name} charge_{name} 0 1e12"]
    load_lines = [f"CLOAD_{output} {output} 0 {number(loads[output])}" for output in cell.outputs if output != pin]
    held = kit.channel_nets(circuit, pin, supplies) if admittance else []
    holds = []
    for index, net in enumerate(held):
        holds += [f"RHOLD_{index} {node(net)} hold_{index} {number(HOLD_OPEN)}", f"VHOLD_{index} hold_{index} 0 DC 0"]

    plan = Plan(cell.name, cell.corner, pin, vdd, [logic.state_text(state) for state in states], admittance=admittance)
    control = []
    for edge in ("rise", "fall"):
        nominal, least, greatest, charge = cell.pins[pin].written(edge)
        plan.edges[edge] = {"written": {"nominal": nominal, "minimum": least, "maximum": greatest, "edge": charge},
                            "resistances": resistances(transition, nominal)}

    for index, state in enumerate(states):
        control.append(f"* ---- state {index}: {logic.state_text(state)} ----")
        control += [f"alter vin_{name.lower()} dc = {number(level * vdd)}" for name, level in state]
        for edge in ("rise", "fall"):
            low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            written = plan.edges[edge]["written"]
            control += [f"alter cref_{name} = {number(written[name])}" for name in REFERENCES]
            for drive, resistance in enumerate(plan.edges[edge]["resistances"]):
                tag = figure_name("s", index, edge, drive)
                control += [f"alter rpin = {number(resistance)}", f"alter @vpin[pwl] = {step_wave(low, high)}"]
                for name in REFERENCES:
                    control += [f"alter rref_{name} = {number(resistance)}",
                                f"alter @vref_{name}[pwl] = {step_wave(low, high)}"]

                # delay transient, at a step fine enough for the 50% times
                stop = EDGE_START + EDGE_RAMP + CROSSING_RC * resistance * written["maximum"]
                step = time_step(resistance, min(written["nominal"], written["minimum"]))
                control.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
                control.append(f"meas tran t_{tag}_pin when v({node(pin)})={number(vdd / 2)} {edge}=1")
                control += [f"meas tran t_{tag}_{name} when v(ref_{name})={number(vdd / 2)} {edge}=1"
                            for name in REFERENCES]
                control += [f"print t_{tag}_pin " + " ".join(f"t_{tag}_{name}" for name in REFERENCES), "destroy all"]

                # charge transient, long enough for the cell to settle
                stop = EDGE_START + EDGE_RAMP + settle_time(resistance, written["maximum"])
                control.append(f"tran {number(CHARGE_STEP)} {number(stop)} 0 {number(CHARGE_STEP)}")
                printed = []
                for name in ("pin",) + REFERENCES:
                    node_name = f"charge_{name}"
                    control += [f"meas tran s_{tag}_{name} find v({node_name}) at={number(EDGE_START / 2)}",
                                f"meas tran e_{tag}_{name} find v({node_name}) at={number(stop - EDGE_START / 2)}",
                                f"meas tran k_{tag}_{name} find v({node_name}) at={number(stop - SETTLE_BACK)}",
                                f"let q_{tag}_{name} = (e_{tag}_{name} - s_{tag}_{name}) * {number(CHARGE_SCALE)}",
                                f"let b_{tag}_{name} = (k_{tag}_{name} - s_{tag}_{name}) * {number(CHARGE_SCALE)}"]
                    printed += [f"q_{tag}_{name}", f"b_{tag}_{name}"]
                control += [f"print {' '.join(printed)}", "destroy all"]
                plan.transients.append((index, edge, drive))
            if admittance:
                control += admittance_commands(index, edge, low, vdd, held, node)
    lines = template(cell=cell.name, pin=pin, corner=cell.corner, models=models, section=cell.process,
                     temp=number(cell.temp), options=OPTIONS, ports=" ".join(list(circuit.ports) + inner),
                     devices="\n".join(devices), nodes=" ".join(node(net) for net in list(circuit.ports) + inner),
                     supplies="\n".join(supply_lines), inputs="\n".join(input_lines) or "* none",
                     idle=idle, pin_node=node(pin), references="\n".join(references + integrators),
                     loads="\n".join(load_lines) or "* none", holds="\n".join(holds) or "* none",
                     control="\n".join(control))
    check_deck(lines)
    return lines, plan


def admittance_commands(index, edge, start, vdd, held, node):
    """AC at the quiescent state, then over the bias points with the channel nets held at their start levels."""
    tag = figure_name("s", index, edge)
    constant = lambda level: step_wave(level, level)
    omega = number(2 * math.pi * AC_FREQUENCY)
    analysis = f"ac lin 1 {number(AC_FREQUENCY)} {number(AC_FREQUENCY)}"
    # the holds go on before the quiescent point, as in the held run it is compared with; the nominal
    # reference capacitor is measured beside the pin as a calibration of the analysis
    commands = [f"alter rpin = {number(HOLD_SHUT)}", f"alter @vpin[pwl] = {constant(start)}",
                f"alter rref_nominal = {number(HOLD_SHUT)}", f"alter @vref_nominal[pwl] = {constant(start)}", "op"]
    commands += [f"alter vhold_{position} dc = v({node(net)})" for position, net in enumerate(held)]
    commands += ["destroy all"] + [f"alter rhold_{position} = {number(HOLD_SHUT)}" for position in range(len(held))]
    commands += [analysis, f"let a_{tag}_quiet = -imag(i(vpin)) / {omega}",
                 f"let a_{tag}_reference = -imag(i(vref_nominal)) / {omega}",
                 f"print a_{tag}_quiet a_{tag}_reference", "destroy all"]
    for point in range(BIAS_POINTS):
        level = vdd * point / (BIAS_POINTS - 1)
        commands += [f"alter @vpin[pwl] = {constant(level)}", analysis,
                     f"let a_{tag}_bias{point} = -imag(i(vpin)) / {omega}", f"print a_{tag}_bias{point}", "destroy all"]
    commands += [f"alter rhold_{position} = {number(HOLD_OPEN)}" for position in range(len(held))]
    return commands


def template(**fields):
    text = TEMPLATE.read_text()
    try:
        filled = text.format(**fields)
    except KeyError as error:
        raise ProofError(f"the deck template names the unknown field {error}") from None
    return filled.rstrip("\n").split("\n")
