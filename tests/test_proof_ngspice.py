# ----------------------------------------------------------------------------
# test_proof_ngspice.py : proof decks on a linear capacitor, by hand
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from proof import deck, judge, kit, liberty, logic
from proof.errors import ProofError
from proof.run import run_deck

LINEAR = Path(__file__).resolve().parent / "cases" / "proof" / "linear_capacitor.lib"
CAPACITANCE = 2e-15
TRANSITION = 0.1224745e-9
HAND = 1e-3


@pytest.fixture(scope="module")
def linear_run(tmp_path_factory):
    """One proof deck whose cell is a 2 fF capacitor from A to ground; Y is tied down by a resistor."""
    folder = tmp_path_factory.mktemp("proof")
    models = folder / "models.lib"
    models.write_text("* no devices\n.lib tt\n.endl tt\n")
    cell = liberty.read(LINEAR)
    circuit = kit.Subcircuit("linear_capacitor", ("A", "VGND", "VPWR", "Y"),
                             (kit.Device("C1", ("A", "VGND"), "2e-15", ()), kit.Device("R1", ("Y", "VGND"), "1e3", ())))
    lines, plan = deck.pin_deck(cell, circuit, "A", logic.states(cell, "A"), TRANSITION, {"Y": 11e-15}, models, True)
    values, seconds = run_deck(lines, folder / "A", judge.names(plan))
    return plan, values


def test_a_linear_capacitor_crosses_half_swing_at_r_c_ln_2(linear_run):
    plan, values = linear_run
    middle = deck.EDGE_START + deck.EDGE_RAMP / 2
    for index, edge, drive in plan.transients:
        resistance = plan.edges[edge]["resistances"][drive]
        crossing = values[f"t_{deck.figure_name('s', index, edge, drive)}_pin"] - middle
        assert crossing == pytest.approx(resistance * CAPACITANCE * math.log(2), rel=HAND, abs=0)


def test_the_charge_through_r_is_c_times_the_swing(linear_run):
    plan, values = linear_run
    for index, edge, drive in plan.transients:
        swing = plan.vdd if edge == "rise" else -plan.vdd
        charge = -values[f"q_{deck.figure_name('s', index, edge, drive)}_pin"]
        assert charge == pytest.approx(CAPACITANCE * swing, rel=HAND, abs=0)


def test_the_ac_capacitance_of_a_linear_capacitor_comes_back(linear_run):
    plan, values = linear_run
    for edge in plan.edges:
        tag = deck.figure_name("s", 0, edge)
        assert values[f"a_{tag}_quiet"] == pytest.approx(CAPACITANCE, rel=HAND, abs=0)
        sweep = [values[f"a_{tag}_bias{point}"] for point in range(deck.BIAS_POINTS)]
        integral = judge.simpson(sweep, plan.vdd / (deck.BIAS_POINTS - 1)) / plan.vdd
        assert integral == pytest.approx(CAPACITANCE, rel=HAND, abs=0)


def test_the_linear_capacitor_passes_every_comparison(linear_run):
    plan, values = linear_run
    report = {("A", edge, frozenset()): (CAPACITANCE, CAPACITANCE) for edge in plan.edges}
    comparisons = judge.transient_comparisons(plan, values) + judge.admittance_comparisons(plan, values, report)
    assert {item.check for item in comparisons} == {"nominal", "maximum", "minimum", "inside", "charge",
                                                    "ac_start", "ac_static"}
    assert max(abs(item.error) for item in comparisons) < HAND


def test_a_deck_whose_figure_is_missing_from_its_log_fails(tmp_path, linear_run):
    plan, values = linear_run
    lines = [line for line in deck_lines(tmp_path) if "_bias36" not in line]
    with pytest.raises(ProofError, match="bias36"):
        run_deck(lines, tmp_path / "short", judge.names(plan))


def deck_lines(folder):
    models = folder / "models.lib"
    models.write_text("* no devices\n.lib tt\n.endl tt\n")
    cell = liberty.read(LINEAR)
    circuit = kit.Subcircuit("linear_capacitor", ("A", "VGND", "VPWR", "Y"),
                             (kit.Device("C1", ("A", "VGND"), "2e-15", ()), kit.Device("R1", ("Y", "VGND"), "1e3", ())))
    return deck.pin_deck(cell, circuit, "A", logic.states(cell, "A"), TRANSITION, {"Y": 11e-15}, models, True)[0]
