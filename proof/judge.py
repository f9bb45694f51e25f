# ----------------------------------------------------------------------------
# judge.py : comparisons of measured and written capacitance
# ----------------------------------------------------------------------------
import math
from dataclasses import asdict, dataclass

from proof import deck, logic
from proof.errors import ProofError

# ---- bounds ------------------------------------------------------------------
DELAY_SHARE = 0.05       # 50% time of the pin against the capacitor's
FLOOR = 0.05e-15         # or the time that this much capacitance adds, whichever is larger
CHARGE_SHARE = 0.01      # charge through R against the written edge charge
SETTLE_SHARE = 1e-3      # the charge moves less than this over the last SETTLE_BACK
START_SHARE = 0.05       # AC at the quiescent state against the held run's first 5%
STATIC_SHARE = 0.02      # integrated AC against the static part of the edge charge
CALIBRATION = 1e-3       # each reference capacitor's time, charge and AC against R C ln 2, C V and C


@dataclass
class Comparison:
    pin: str
    edge: str
    check: str
    state: str
    resistance: float        # ohms, None for the AC checks
    measured: float          # farads
    written: float           # farads, the figure compared with
    error: float             # share of the written figure
    bound: float             # share

    @property
    def passed(self):
        return abs(self.error) <= self.bound

    def record(self):
        item = asdict(self)
        item.update(passed=self.passed, measured_fF=self.measured * 1e15, written_fF=self.written * 1e15,
                    error_pct=self.error * 100, bound_pct=self.bound * 100,
                    r_kohm=None if self.resistance is None else self.resistance / 1e3)
        for key in ("measured", "written", "error", "bound", "resistance"):
            del item[key]
        return item


def bound(share, written):
    return max(share, FLOOR / written)


def relative(measured, written):
    return measured / written - 1.0


def calibrate(what, measured, expected):
    """A reference capacitor must read back as a hand calculation gives it, or no comparison stands."""
    if not expected or not abs(measured / expected - 1.0) <= CALIBRATION:
        raise ProofError(f"{what} reads {measured:.6g} against {expected:.6g} by hand, outside "
                         f"{CALIBRATION * 100:g}%, so the deck cannot judge")


def extreme(values, greatest):
    """Position of the greatest (or least) value; the first one on a tie."""
    if not values:
        raise ProofError("no state was measured")
    best = 0
    for position, value in enumerate(values):
        if (value > values[best]) if greatest else (value < values[best]):
            best = position
    return best


# ---- resistor drive -----------------------------------------------------------
def transient_comparisons(plan, values):
    """Delay and charge comparisons of every edge and R of one pin."""
    found = []
    middle = deck.EDGE_START + deck.EDGE_RAMP / 2
    for edge, setting in plan.edges.items():
        written = setting["written"]
        swing = plan.vdd if edge == "rise" else -plan.vdd
        for drive, resistance in enumerate(setting["resistances"]):
            pins, charges = [], []
            references = {}
            for index, state in enumerate(plan.states):
                tag = deck.figure_name("s", index, edge, drive)
                # a pin far smaller than its written value can cross within the step's own ramp
                pins.append(max(0.0, values[f"t_{tag}_pin"] - middle))
                for name in deck.REFERENCES:
                    reference_time = values[f"t_{tag}_{name}"] - middle
                    references.setdefault(name, []).append(reference_time)
                    calibrate(f"{edge} {name} capacitor 50% time", reference_time,
                              resistance * written[name] * math.log(2))
                    calibrate(f"{edge} {name} capacitor charge", -values[f"q_{tag}_{name}"] / swing, written[name])
                charge, back = values[f"q_{tag}_pin"], values[f"b_{tag}_pin"]
                charges.append(-charge / swing)
                moved = abs(charge - back) / abs(charge) if charge else math.inf
                if moved > SETTLE_SHARE:
                    found.append(Comparison(plan.pin, edge, "settle", state, resistance, -charge / swing,
                                            -back / swing, moved, SETTLE_SHARE))

            # each state's time as a capacitance on the scale of the reference capacitor of that state
            def as_capacitance(position, name):
                return written[name] * pins[position] / references[name][position]

            greatest, least = extreme(pins, True), extreme(pins, False)
            for check, position, name in (("nominal", greatest, "nominal"), ("maximum", greatest, "maximum"),
                                          ("minimum", least, "minimum")):
                measured = as_capacitance(position, name)
                found.append(Comparison(plan.pin, edge, check, plan.states[position], resistance, measured,
                                        written[name], relative(measured, written[name]),
                                        bound(DELAY_SHARE, written[name])))
            for position, state in enumerate(plan.states):
                above = as_capacitance(position, "maximum")
                below = as_capacitance(position, "minimum")
                if above > written["maximum"]:
                    item = (above, written["maximum"], relative(above, written["maximum"]),
                            bound(DELAY_SHARE, written["maximum"]))
                elif below < written["minimum"]:
                    item = (below, written["minimum"], relative(below, written["minimum"]),
                            bound(DELAY_SHARE, written["minimum"]))
                else:
                    item = (above, written["maximum"], 0.0, bound(DELAY_SHARE, written["maximum"]))
                found.append(Comparison(plan.pin, edge, "inside", state, resistance, *item))
            top = extreme(charges, True)
            found.append(Comparison(plan.pin, edge, "charge", plan.states[top], resistance, charges[top],
                                    written["edge"], relative(charges[top], written["edge"]), CHARGE_SHARE))
    return found


# ---- AC admittance ------------------------------------------------------------
def simpson(values, step):
    if len(values) < 3 or len(values) % 2 == 0:
        raise ProofError("Simpson's rule needs an odd number of at least three points")
    inner = sum(value * (4 if position % 2 else 2) for position, value in enumerate(values[1:-1], 1))
    return (values[0] + values[-1] + inner) * step / 3


def admittance_comparisons(plan, values, report_edges):
    """The quiescent AC against the held run's start, and the held AC sweep against the static edge charge.

    report_edges: {(pin, edge, frozenset of (input, level)): (static start, static edge)} of the Lucap report.
    """
    found = []
    for edge in plan.edges:
        for index, state in enumerate(plan.states):
            tag = deck.figure_name("s", index, edge)
            figures = report_edges.get((plan.pin, edge, frozenset(logic.parse_state(state))))
            if figures is None:
                raise ProofError(f"the Lucap report has no {plan.pin} {edge} edge in state {state}")
            start, static = figures
            quiet = values[f"a_{tag}_quiet"]
            calibrate(f"{edge} nominal capacitor AC", values[f"a_{tag}_reference"],
                      plan.edges[edge]["written"]["nominal"])
            found.append(Comparison(plan.pin, edge, "ac_start", state, None, quiet, start,
                                    relative(quiet, start), bound(START_SHARE, start)))
            sweep = [values[f"a_{tag}_bias{point}"] for point in range(deck.BIAS_POINTS)]
            integral = simpson(sweep, plan.vdd / (deck.BIAS_POINTS - 1)) / plan.vdd
            found.append(Comparison(plan.pin, edge, "ac_static", state, None, integral, static,
                                    relative(integral, static), bound(STATIC_SHARE, static)))
    return found


def names(plan):
    """Every figure the deck of a plan must print."""
    wanted = []
    for index, edge, drive in plan.transients:
        tag = deck.figure_name("s", index, edge, drive)
        wanted += [f"t_{tag}_pin", f"q_{tag}_pin", f"b_{tag}_pin"]
        wanted += [f"{kind}_{tag}_{name}" for name in deck.REFERENCES for kind in ("t", "q")]
    if plan.admittance:
        for edge in plan.edges:
            for index in range(len(plan.states)):
                tag = deck.figure_name("s", index, edge)
                wanted += [f"a_{tag}_quiet", f"a_{tag}_reference"]
                wanted += [f"a_{tag}_bias{point}" for point in range(deck.BIAS_POINTS)]
    return wanted
