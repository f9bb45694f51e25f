# ----------------------------------------------------------------------------
# test_proof_corners.py : the proof at every corner of the kit's pattern
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import pytest

from proof import cli, deck, judge, kit, liberty, logic
from proof.errors import ProofError
from proof.run import figures, run_deck

CASES = Path(__file__).resolve().parent / "cases" / "proof"
INVERTER = CASES / "inv_1_ff_n40C_1v95.lib"
LIBRARY = "sky130_fd_sc_hd"
NAME = f"{LIBRARY}__inv_1"
TRANSITION = 0.282311e-9
FEMTO = 1e-15

# Lucap's static figures of inv_1 A at tt_025C_1v80 (run 8e3da5a), as in the test case
STATICS = {"rise": (1.9054, 1.74381), "fall": (1.58355, 1.7009)}

# What ngspice writes to its error stream on every analysis at ff and ss
MODEL_CHECK = ("Checking parameters for BSIM 4.5 model xdut.x0:nshort_model.40\n"
               "Warning: Eta0 = -0.0328129 is negative.\n")


# ---- cases -------------------------------------------------------------------
def kit_folder():
    return Path(os.environ["PDK_ROOT"]) / kit.KIT / "libs.ref" / LIBRARY / "lib"


def at_corner(base, corner, temperature, voltage):
    """The inv_1 case as the per-cell file build/cells/CORNER/CELL.lib of another corner."""
    text = INVERTER.read_text()
    for old, new in (("ff_n40C_1v95", corner), (": -40;", f": {temperature};"), (": 1.95;", f": {voltage};"),
                     (", 1.95)", f", {voltage})")):
        assert old in text
        text = text.replace(old, new)
    path = base / "cells" / corner / f"{NAME}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_report(base, corner, **changes):
    record = {"cell": NAME, "corner": corner, "reference_transition_ns": 0.282311,
              "kit_liberty": f"{LIBRARY}__{corner}.lib",
              "edges": [{"pin": "A", "edge": edge, "state": "1", "static_start_fF": start, "static_edge_fF": whole}
                        for edge, (start, whole) in STATICS.items()]}
    record.update(changes)
    record = {key: value for key, value in record.items() if value is not ABSENT}
    path = base / "reports" / corner / f"{NAME}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


ABSENT = object()


# ---- corner names ----------------------------------------------------------------
@pytest.mark.parametrize("corner, process, temperature, voltage", [
    ("tt_025C_1v80", "tt", 25, 1.8), ("ss_125C_1v60", "ss", 125, 1.6), ("ff_n40C_1v95", "ff", -40, 1.95),
    ("tt_100C_1v80", "tt", 100, 1.8), ("ss_n40C_1v44", "ss", -40, 1.44), ("tt_mm_025C_1v80", "tt_mm", 25, 1.8),
    ("ss_150C_1v60", "ss", 150, 1.6), ("ff_n45C_1v95", "ff", -45, 1.95), ("tt_000C_0v90", "tt", 0, 0.9)])
def test_a_corner_of_the_kit_pattern_is_read(tmp_path, corner, process, temperature, voltage):
    cell = liberty.read(at_corner(tmp_path, corner, temperature, voltage))
    assert (cell.corner, cell.process, cell.temp, cell.vdd) == (corner, process, temperature, voltage)


GARBLED = [("tt_25C_1v80", 25, 1.8), ("tt_025C_1v8", 25, 1.8), ("tt_025C_01v80", 25, 1.8),
           ("tt_025C_1v800", 25, 1.8), ("tt_0025C_1v80", 25, 1.8), ("tt_n5C_1v80", -5, 1.8),
           ("tt_n00C_1v80", 0, 1.8), ("tt_-40C_1v80", -40, 1.8), ("tt_025c_1v80", 25, 1.8),
           ("TT_025C_1v80", 25, 1.8), ("tt_025C_1.80", 25, 1.8), ("tt_025C_1v80_ccsnoise", 25, 1.8),
           ("tt__025C_1v80", 25, 1.8), ("025C_1v80", 25, 1.8), ("tt_025C", 25, 1.8)]


@pytest.mark.parametrize("corner, temperature, voltage", GARBLED, ids=[item[0] for item in GARBLED])
def test_a_garbled_corner_name_is_refused(tmp_path, corner, temperature, voltage):
    with pytest.raises(ProofError, match="PROCESS_TEMP_VOLT"):
        liberty.read(at_corner(tmp_path, corner, temperature, voltage))


@pytest.mark.parametrize("corner, temperature, voltage", [("ss_125C_1v60", 125, 1.8), ("ff_n40C_1v95", 40, 1.95),
                                                          ("ss_n40C_1v44", -40, 1.4)])
def test_a_corner_whose_conditions_differ_from_its_name_is_refused(tmp_path, corner, temperature, voltage):
    with pytest.raises(ProofError, match="does not match its conditions"):
        liberty.read(at_corner(tmp_path, corner, temperature, voltage))


def test_a_garbled_corner_name_exits_2(tmp_path, capsys):
    library = at_corner(tmp_path, "tt_25C_1v80", 25, 1.8)
    write_report(tmp_path, "tt_25C_1v80", kit_liberty=f"{LIBRARY}__tt_025C_1v80.lib")
    assert cli.main([str(library), "--out", str(tmp_path / "proof")]) == 2
    assert "'tt_25C_1v80' is not of the kit's pattern PROCESS_TEMP_VOLT" in capsys.readouterr().err
    assert not (tmp_path / "proof" / "run").exists()


def test_a_process_that_the_model_library_lacks_exits_2(tmp_path, capsys):
    library = at_corner(tmp_path, "nokit_025C_1v80", 25, 1.8)
    write_report(tmp_path, "nokit_025C_1v80", kit_liberty=f"{LIBRARY}__tt_025C_1v80.lib")
    assert cli.main([str(library), "--out", str(tmp_path / "proof")]) == 2
    assert "has no section nokit" in capsys.readouterr().err
    assert not (tmp_path / "proof" / "run").exists()


# ---- decks -------------------------------------------------------------------
@pytest.fixture(scope="module")
def inverter():
    root = kit.kit_root()
    return kit.subcircuit(kit.netlist_path(root, NAME), NAME), kit.models_path(root)


@pytest.mark.parametrize("corner, process, temperature, voltage", [
    ("ss_125C_1v60", "ss", 125, 1.6), ("ff_n40C_1v95", "ff", -40, 1.95), ("ss_150C_1v60", "ss", 150, 1.6),
    ("tt_mm_025C_1v80", "tt_mm", 25, 1.8)])
def test_a_deck_takes_the_section_temperature_and_supply_of_its_corner(tmp_path, inverter, corner, process,
                                                                       temperature, voltage):
    circuit, models = inverter
    cell = liberty.read(at_corner(tmp_path, corner, temperature, voltage))
    lines, plan = deck.pin_deck(cell, circuit, "A", logic.states(cell, "A"), TRANSITION, {"Y": 8e-15}, models,
                                True)
    assert lines[0] == f"* proof of {NAME} pin A at {corner}"
    assert f".lib {models} {process}" in lines and f".temp {temperature}" in lines
    assert {line for line in lines if line.startswith("VSUP_")} == {
        f"VSUP_VPWR VPWR 0 {voltage}", f"VSUP_VPB VPB 0 {voltage}", "VSUP_VGND VGND 0 0", "VSUP_VNB VNB 0 0"}
    assert f"alter @vpin[pwl] = [ 0 0 2e-11 0 2.1e-11 {voltage} ]" in lines
    assert f"meas tran t_s_0_rise_0_pin when v(A)={voltage / 2} rise=1" in lines
    assert plan.vdd == voltage


# ---- loads from the kit Liberty that the report names ------------------------------
def loads_of(base, corner, temperature, voltage, kit_liberty):
    library = at_corner(base, corner, temperature, voltage)
    write_report(base, corner, kit_liberty=kit_liberty)
    proof = cli.CellProof(library, None)
    proof.read_kit(None, {})
    proof.build(base / "proof")
    return proof


def grid_load(name):
    return kit.between(kit.load_grid(kit_folder() / name, NAME, "Y"))


@pytest.mark.parametrize("named", ["ss_100C_1v60", "tt_025C_1v80"])
def test_the_loads_at_ss_125C_1v60_come_from_the_kit_liberty_that_the_report_names(tmp_path, named):
    name = f"{LIBRARY}__{named}.lib"
    proof = loads_of(tmp_path, "ss_125C_1v60", 125, 1.6, name)
    assert proof.loads == {"Y": grid_load(name)}
    assert proof.kit_liberty == name
    # the two files hold different grids, so the test tells them apart
    assert abs(grid_load(f"{LIBRARY}__ss_100C_1v60.lib") / grid_load(f"{LIBRARY}__tt_025C_1v80.lib") - 1) > 0.1


def test_the_loads_of_a_shipped_corner_come_from_its_own_file(tmp_path):
    name = f"{LIBRARY}__ff_n40C_1v95.lib"
    proof = loads_of(tmp_path, "ff_n40C_1v95", -40, 1.95, name)
    assert proof.loads == {"Y": grid_load(name)}


BAD_NAMES = {
    "no key": ABSENT, "null": None, "number": 42, "empty": "",
    "folder": f"lib/{LIBRARY}__ss_100C_1v60.lib", "parent": f"../lib/{LIBRARY}__ss_100C_1v60.lib",
    "backslash": f"lib\\{LIBRARY}__ss_100C_1v60.lib", "no .lib": f"{LIBRARY}__ss_100C_1v60",
    "other ending": f"{LIBRARY}__ss_100C_1v60.lib.gz", "upper case ending": f"{LIBRARY}__ss_100C_1v60.LIB",
    "noise file": f"{LIBRARY}__ff_n40C_1v95_ccsnoise.lib", "other library": "nokit__ss_100C_1v60.lib",
    "no corner": f"{LIBRARY}.lib", "garbled corner": f"{LIBRARY}__ss_100C_1v6.lib",
    "missing file": f"{LIBRARY}__ss_125C_1v60.lib", "missing process": f"{LIBRARY}__nokit_100C_1v60.lib"}


@pytest.mark.parametrize("value", BAD_NAMES.values(), ids=BAD_NAMES)
def test_a_report_without_a_good_kit_liberty_fails_naming_the_report(tmp_path, value):
    library = at_corner(tmp_path, "tt_025C_1v80", 25, 1.8)
    report = write_report(tmp_path, "tt_025C_1v80", kit_liberty=value)
    with pytest.raises(ProofError, match="kit_liberty") as caught:
        proof = cli.CellProof(library, None)
        proof.read_kit(None, {})
    assert str(caught.value).startswith(f"{report}: ")


def test_an_absolute_path_to_a_kit_liberty_is_refused(tmp_path):
    library = at_corner(tmp_path, "tt_025C_1v80", 25, 1.8)
    report = write_report(tmp_path, "tt_025C_1v80", kit_liberty=str(kit_folder() / f"{LIBRARY}__tt_025C_1v80.lib"))
    with pytest.raises(ProofError, match=f"^{report}: kit_liberty"):
        proof = cli.CellProof(library, None)
        proof.read_kit(None, {})


@pytest.mark.parametrize("value", [ABSENT, f"{LIBRARY}__ss_125C_1v60.lib", f"../{LIBRARY}__ss_100C_1v60.lib"],
                         ids=["no key", "missing file", "parent"])
def test_a_report_without_a_good_kit_liberty_exits_2_before_any_deck(tmp_path, capsys, value):
    library = at_corner(tmp_path, "ss_125C_1v60", 125, 1.6)
    report = write_report(tmp_path, "ss_125C_1v60", kit_liberty=value)
    earlier = tmp_path / "proof" / "ss_125C_1v60" / f"{NAME}.json"
    earlier.parent.mkdir(parents=True)
    earlier.write_text('{"verdict": "pass"}\n')
    assert cli.main([str(library), "--out", str(tmp_path / "proof")]) == 2
    assert f"proof: error: {report}: " in capsys.readouterr().err
    assert not (tmp_path / "proof" / "run").exists() and not earlier.exists()


# ---- ngspice's model-check lines ---------------------------------------------------
def test_model_check_lines_pass_the_error_rule():
    assert figures(MODEL_CHECK * 3, []) == {}
    assert figures(MODEL_CHECK + "x_s_0_rise_0_pin = 5e-11\n", ["x_s_0_rise_0_pin"]) == {"x_s_0_rise_0_pin": 5e-11}


@pytest.mark.parametrize("line", ["Error: measure  t_s_0_rise_0_pin  when(WHEN) : out of interval",
                                  "fatal error: timestep too small", "  ERROR: singular matrix"])
def test_an_error_line_among_model_check_lines_fails(line):
    with pytest.raises(ProofError, match="ngspice reported"):
        figures(MODEL_CHECK + line + "\n" + MODEL_CHECK, [])


@pytest.fixture(scope="module")
def cold_fast_run(tmp_path_factory, inverter):
    """One pin deck of inv_1 at ff_n40C_1v95 with the kit's own models, its load from the kit's ff grid."""
    folder = tmp_path_factory.mktemp("ff")
    circuit, models = inverter
    cell = liberty.read(INVERTER)
    loads = {"Y": grid_load(f"{LIBRARY}__ff_n40C_1v95.lib")}
    lines, plan = deck.pin_deck(cell, circuit, "A", logic.states(cell, "A"), TRANSITION, loads, models, True)
    values, seconds = run_deck(lines, folder / "A", judge.names(plan))
    return lines, plan, values, (folder / "A" / "deck.err").read_text()


def test_a_cold_fast_deck_runs_with_the_ff_models_at_its_conditions(cold_fast_run, inverter):
    lines, plan, values, errors = cold_fast_run
    assert f".lib {inverter[1]} ff" in lines and ".temp -40" in lines and "VSUP_VPWR VPWR 0 1.95" in lines
    assert set(judge.names(plan)) <= set(values)


def test_a_cold_fast_deck_writes_model_check_lines_that_pass(cold_fast_run):
    lines, plan, values, errors = cold_fast_run
    kept = [line for line in errors.splitlines() if line.strip()]
    assert any(line.startswith("Checking parameters for BSIM 4.5 model") for line in kept)
    assert any(line.startswith("Warning: ") and " is negative" in line for line in kept)
    assert figures(errors, []) == {}


def test_a_cold_fast_deck_is_judged_at_every_check(cold_fast_run):
    """The verdict is what ngspice gives; the case holds tt figures, so only the order of the values is checked."""
    lines, plan, values, errors = cold_fast_run
    report = {("A", edge, frozenset()): (start * FEMTO, whole * FEMTO) for edge, (start, whole) in STATICS.items()}
    comparisons = judge.transient_comparisons(plan, values) + judge.admittance_comparisons(plan, values, report)
    assert {item.check for item in comparisons} == {"nominal", "maximum", "minimum", "inside", "charge",
                                                    "ac_start", "ac_static"}
    assert all(0.5 < item.measured / item.written < 2 for item in comparisons)
