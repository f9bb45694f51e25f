# ----------------------------------------------------------------------------
# test_method.py : pin-capacitance method against physics and second runs
# ----------------------------------------------------------------------------
import itertools
import shutil
import subprocess
from dataclasses import replace

import pytest

from lucap import capacitance, liberty
from lucap.capacitance import check_sum
from lucap.circuit import channel_nets
from lucap.engine.deck import number
from lucap.errors import BenchError
from lucap.files import finite
from lucap.logic import DRIVEN_MOVE, PROBE_CURRENT, classify
from lucap.report import cell_record
from simulation import (AC_POINTS, CORNER, EXTRA_CAPACITANCE, FEMTO, NOR4B_STATE, PICO, closed, discovered,
                        ebufn_characterised, edge_bench, fF, figures, inv_runs, mux_characterised, mux_runs,
                        nor4b_runs, pool, ps, record, reference, setup, trapezoid, with_fits)

VDD = CORNER.vdd


def swing(rising):
    return VDD if rising else -VDD


def edge_capacitance(values, rising):
    return capacitance.capacitances(values, swing(rising))[1]


# ---- each edge from its own DC state ---------------------------------------
def test_dc_started_edge_equals_the_edge_on_a_fresh_circuit(pool):
    runs = nor4b_runs()
    first, again, fresh = (figures(runs[name])["delay"] for name in ("first", "again", "fresh"))
    text = (f"nor4b_1 A falling, B=C=0 D_N=1: DC-started {ps(again)} after {runs['between']} other "
            f"benches, {ps(first)} as the first bench, {ps(fresh)} on a freshly loaded circuit")
    print(text)
    assert abs(again - fresh) <= 0.1 * PICO, text
    assert abs(first - fresh) <= 0.1 * PICO, text


def test_second_edge_in_one_transient_is_reported(pool):
    runs = nor4b_runs()
    started, second = figures(runs["fresh"])["delay"], figures(runs["two_edge"])["delay"]
    text = (f"nor4b_1 A falling, B=C=0 D_N=1: DC-started {ps(started)}, falling edge 2 ns after a rising edge "
            f"in the same transient {ps(second)}, {(second - started) / PICO:+.3f} ps "
            f"({(second - started) / started * 100:+.2f}%)")
    print(text)
    assert finite(second) and second > 0, text


# ---- static and Miller parts -----------------------------------------------
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_mux2_select_miller_part_needs_the_inner_nets_held(pool, rising):
    runs = mux_runs()[rising]
    loaded, held, output = (edge_capacitance(closed(runs[kind], f"mux2_4 S {kind}"), rising)
                            for kind in ("loaded", "held", "output"))
    channel_miller, output_miller = loaded - held, loaded - output
    nets = ", ".join(channel_nets(setup("mux2_4").cell, "S"))
    text = (f"mux2_4 S {'rise' if rising else 'fall'}, A0=0 A1=1, full window: loaded {fF(loaded)}, "
            f"channel-connected nets {nets} held {fF(held)} (Miller part {fF(channel_miller)}), X alone held "
            f"{fF(output)} (Miller part {fF(output_miller)})")
    print(text)
    assert channel_miller >= 0.3 * FEMTO, text
    assert abs(output_miller) <= 0.01 * FEMTO, text


def test_mux2_select_keeps_its_miller_part_in_the_written_report(pool):
    result = mux_characterised()
    assert result.ok, result.error
    edges = [edge for edge in cell_record(result, "dr3")["edges"] if edge["pin"] == "S" and edge["state"] == "!A0&A1"]
    text = "; ".join(f"mux2_4 S {edge['edge']}, !A0&A1: edge {edge['edge_capacitance_fF']:.5f} fF, static "
                     f"{edge['static_edge_fF']:.5f} fF, Miller part {edge['miller_edge_fF']:.5f} fF" for edge in edges)
    print(text)
    assert sorted(edge["edge"] for edge in edges) == ["fall", "rise"], text
    for edge in edges:
        assert edge["miller_edge_fF"] >= 0.3, text


# ---- three-state output -----------------------------------------------------
# These cases run at tt_025C_1v80 alone, because the other corners are not built yet.
def test_ebufn_output_floats_exactly_while_enable_is_high(pool):
    result = ebufn_characterised()
    assert result.ok, result.error
    table = result.logic.table
    expected = {(a, enable): {"Z": "z" if enable else a} for a, enable in itertools.product((0, 1), repeat=2)}
    assert result.logic.inputs == ["A", "TE_B"], result.logic.inputs
    assert table == expected, f"discovered {table}"


def test_ebufn_data_pin_measured_with_the_driver_on_and_off(pool):
    result = ebufn_characterised()
    assert result.ok, result.error
    states = {record.key.state for record in result.records if record.key.pin == "A"}
    assert {(("TE_B", 0),), (("TE_B", 1),)} <= states, f"A measured in states {sorted(states)}"
    summary = result.summaries["A"]
    named = [extreme.state for extreme in (*summary.rise, *summary.fall)]
    text = ", ".join(f"{extreme.state} {fF(extreme.value)}" for extreme in (*summary.rise, *summary.fall))
    print(f"ebufn_8 A rise (least, greatest), fall (least, greatest): {text}")
    assert "TE_B" in named, f"no range of A names the disabled state: {text}"


def test_ebufn_output_capacitance_with_the_driver_off(pool):
    result = ebufn_characterised()
    assert result.ok, result.error
    records = [record for record in result.records if record.key.pin == "Z"]
    assert records and all(dict(record.key.state)["TE_B"] == 1 for record in records), \
        f"Z measured in states {[record.key.state for record in records]}"
    summary = result.outputs["Z"]
    text = f"ebufn_8 Z, driver off: rise {fF(summary.rise_capacitance)}, fall {fF(summary.fall_capacitance)}"
    print(text)
    for value in (summary.rise_capacitance, summary.fall_capacitance):
        assert finite(value) and value > 0, text


# ---- driven output through a long stack ------------------------------------
def test_nor4b_output_through_four_pmos_reads_driven(pool):
    table, results = discovered("nor4b_1")
    cell = setup("nor4b_1").cell
    vector = tuple({"A": 0, **NOR4B_STATE}[pin] for pin in cell.inputs)
    index = list(itertools.product((0, 1), repeat=len(cell.inputs))).index(vector)
    resting, pushed, pulled = (figures(results[3 * index + k])["dc_y"] for k in range(3))
    move = max(abs(pushed - resting), abs(pulled - resting))
    text = (f"nor4b_1 Y at A=B=C=0 D_N=1 rests at {resting:.4f} V and moves {move * 1e3:.3f} mV under "
            f"{PROBE_CURRENT * 1e6:g} uA (driven below {DRIVEN_MOVE * 1e3:g} mV)")
    print(text)
    assert move < DRIVEN_MOVE, text
    assert classify(resting, pushed, pulled, VDD) == 1, text
    assert table.table[vector]["Y"] == 1, text


# ---- edge charge against the AC admittance ---------------------------------
# The output follows the bias in the AC runs as it does over the edge, so both charges hold the
# Miller charge of the output swing. The trapezoid over 73 bias points resolves the Miller peak at
# the switching point. When this comparison was first run, 19 and 37 points missed the edge charge
# by +0.7% and -0.5% and 73 points by 0.05%, so it allows 1%, well inside a factor of 2 and inside
# the pin's 0.31 fF Miller part.
AC_AGREEMENT = 0.01


def test_edge_charge_equals_the_integrated_ac_capacitance(pool):
    runs = inv_runs()
    step = VDD / (AC_POINTS - 1)
    small = [figures(result)["c_small"] for result in runs["ac"]]
    integral = trapezoid(small, step) / VDD
    coarse = trapezoid(small[::2], 2 * step) / VDD
    rise = edge_capacitance(closed(runs["loaded"][runs["rise"]], "inv_1 A rise"), True)
    fall = edge_capacitance(closed(runs["loaded"][runs["fall"]], "inv_1 A fall"), False)
    peak = max(small)
    text = (f"inv_1 A: AC capacitance at 10 MHz integrated over {AC_POINTS} bias points {fF(integral)} "
            f"({(AC_POINTS + 1) // 2} points {fF(coarse)}, peak {fF(peak)} at "
            f"{runs['levels'][small.index(peak)]:.3f} V), edge charge over swing rise {fF(rise)} "
            f"({(rise / integral - 1) * 100:+.3f}%), fall {fF(fall)} ({(fall / integral - 1) * 100:+.3f}%)")
    print(text)
    assert abs(coarse - integral) <= AC_AGREEMENT * integral, text
    assert abs(rise - integral) <= AC_AGREEMENT * integral, text
    assert abs(fall - integral) <= AC_AGREEMENT * integral, text


# ---- static part against a linear capacitor --------------------------------
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_static_part_grows_by_an_added_linear_capacitor(pool, rising):
    runs = inv_runs()
    edge_key = runs["rise"] if rising else runs["fall"]
    held = capacitance.capacitances(closed(runs["held"][edge_key], "inv_1 A held"), swing(rising))
    added = capacitance.capacitances(closed(runs["capacitor"][edge_key], "inv_1 A held, capacitor"), swing(rising))
    growth = [after - before for before, after in zip(held, added)]
    text = (f"inv_1 A {edge_key.name} held, with {fF(EXTRA_CAPACITANCE)} on A: delay window {fF(held[0])} to "
            f"{fF(added[0])} (+{fF(growth[0])}), full window {fF(held[1])} to {fF(added[1])} (+{fF(growth[1])})")
    print(text)
    for value in growth:
        assert abs(value - EXTRA_CAPACITANCE) <= 1e-3 * EXTRA_CAPACITANCE, text


# ---- start of the held run against a linear capacitor ----------------------
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_start_charge_of_a_linear_capacitor(pool, rising):
    runs = inv_runs()
    edge_key = runs["rise"] if rising else runs["fall"]
    values = closed(runs["bare"][edge_key], f"capacitor on A {edge_key.name} held")
    charge = -values["q_start"]
    expected = EXTRA_CAPACITANCE * capacitance.START_SHARE * swing(rising)
    static = capacitance.start_capacitance(values, swing(rising))
    text = (f"{fF(EXTRA_CAPACITANCE)} alone on A, {edge_key.name}, held bench: charge up to "
            f"{capacitance.START_SHARE * 100:g}% of the swing {charge / FEMTO:.6f} fC against "
            f"{expected / FEMTO:.6f} fC ({(charge / expected - 1) * 100:+.4f}%), start capacitance {fF(static)}")
    print(text)
    assert abs(charge - expected) <= 1e-3 * abs(expected), text
    assert abs(static - EXTRA_CAPACITANCE) <= 1e-3 * EXTRA_CAPACITANCE, text


# ---- per-transistor breakdown ----------------------------------------------
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_transistor_charges_add_up_to_the_pin_charge(pool, rising):
    runs = nor4b_runs()
    edge_key = runs["rise"] if rising else runs["fall"]
    values = closed(runs["breakdown"][edge_key], f"nor4b_1 A {edge_key.name} breakdown")
    transistors = capacitance.breakdown(setup("nor4b_1"), edge_key, values, swing(rising))
    total = sum(transistor.edge_capacitance for transistor in transistors)
    pin = edge_capacitance(values, rising)
    loaded = edge_capacitance(closed(runs["edges"][edge_key], f"nor4b_1 A {edge_key.name} loaded"), rising)
    parts = ", ".join(f"{t.device}.{t.terminal} {fF(t.edge_capacitance)}" for t in transistors)
    text = (f"nor4b_1 A {edge_key.name}, B=C=0 D_N=1: {len(transistors)} probes add up to {fF(total)} against "
            f"{fF(pin)} at the pin ({(total / pin - 1) * 100:+.4f}%), loaded run without probes {fF(loaded)}; {parts}")
    print(text)
    assert len(transistors) >= 2, text
    assert abs(total - pin) <= capacitance.BREAKDOWN_SUM * abs(pin), text
    assert abs(pin - loaded) <= capacitance.BREAKDOWN_SUM * abs(loaded), text


def test_breakdown_without_one_probe_fails_the_sum(pool):
    runs = nor4b_runs()
    cell_setup, edge_key = setup("nor4b_1"), runs["rise"]
    values = closed(runs["breakdown"][edge_key], "nor4b_1 A rise breakdown")
    probes = [index for index, probe in enumerate(cell_setup.probes) if probe.pin == "A"]
    whole = -values["q_full"]
    assert probes
    check_sum(sum(values[f"p{index}_full"] for index in probes), whole, "A rise with every probe")
    for dropped in probes:
        parts = sum(values[f"p{index}_full"] for index in probes if index != dropped)
        with pytest.raises(BenchError, match="add up to"):
            check_sum(parts, whole, f"A rise without probe {dropped}")


def batch_figures(bench, tail, names, folder):
    """The named figures of a bench run again by ngspice -b as one plain transient, measured at the tail.

    The deck is the bench's circuit and its commands with no stop condition, no delete and no resume,
    so the transient runs to its end in one go and the device currents that savecurrents saves stay saved.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the second simulation cannot run"
    mark = f"let window_tail = {number(tail)}"
    dropped = ("stop when", "delete all", "resume")
    commands = [command for command in bench.commands if not command.startswith(dropped)]
    if mark not in commands:
        # the transient and the measures of the stage that closed the window at this tail
        stages = [stage for stage in bench.stages if mark in stage]
        assert len(stages) == 1, f"no one stage of {bench.label} measures at {tail} s"
        tran = next(index for index, command in enumerate(commands) if command.startswith("tran "))
        commands = commands[:tran + 1] + [command for command in stages[0] if not command.startswith(dropped)]
    circuit = [line for line in bench.circuit.lines if line.strip().lower() != ".end"]
    deck = folder / "second.sp"
    deck.write_text("\n".join([*circuit, ".control", *commands, f"print {' '.join(names)}", ".endc", ".end"]) + "\n")
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    values = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            values[parts[0].strip()] = float(parts[1])
    assert set(values) == set(names), f"ngspice -b gave {values} for {names}: {done.stderr[-400:]}"
    return values


def test_drain_charge_and_peak_equal_a_plain_batch_transient(pool, tmp_path):
    """nor4b_1 A rising, B=C=0 D_N=1: X9 pulls Y down, so its drain charge is at least the load's C V."""
    runs = nor4b_runs()
    edge_key = runs["rise"]
    values = closed(runs["breakdown"][edge_key], "nor4b_1 A rise breakdown")
    cell_setup = setup("nor4b_1")
    bench = edge_bench("nor4b_1", edge_key, "breakdown")
    index = next(k for k, probe in enumerate(cell_setup.probes) if probe.pin == "A" and probe.device == "X9")
    names = [f"d{index}_charge", f"d{index}_peak"]
    second = batch_figures(bench, values["window_tail"], names, tmp_path)
    load = reference("nor4b_1")[1]["Y"]
    text = (f"nor4b_1 A rise X9: drain charge {values[names[0]] * 1e15:.4f} fC (batch {second[names[0]] * 1e15:.4f}), "
            f"peak {values[names[1]] * 1e6:.3f} uA (batch {second[names[1]] * 1e6:.3f}), load C V "
            f"{load * VDD * 1e15:.4f} fC")
    print(text)
    for name in names:
        assert abs(values[name] - second[name]) <= 1e-3 * abs(second[name]), text
    # hand calculation: Y falls by VDD and its load charge leaves through X9, the one NMOS that conducts;
    # Y's own drain capacitance, the charge coupled in from A and the PMOS stack's current while it
    # turns off add less than as much again, so a factor of 2 either way falls outside
    assert load * VDD <= values[names[0]] < 2 * load * VDD, text


# ---- charge sign and edge --------------------------------------------------
def test_inv_edges_give_positive_capacitance(pool):
    runs = inv_runs()
    values = {}
    for edge_key in (runs["rise"], runs["fall"]):
        measured = closed(runs["loaded"][edge_key], f"inv_1 A {edge_key.name}")
        values[edge_key.name] = capacitance.capacitances(measured, swing(edge_key.rising))
    text = ", ".join(f"{name}: delay {fF(delay)}, edge {fF(edge)}" for name, (delay, edge) in values.items())
    print(f"inv_1 A {text}")
    assert all(value > 0 for pair in values.values() for value in pair), text
    # both edges run between the same two DC states, so their charges agree
    assert abs(values["rise"][1] - values["fall"][1]) <= 1e-2 * values["rise"][1], text


def written(summary):
    writer = liberty.Writer()
    liberty.capacitance_attributes(writer, summary, setup("nor4b_1").header.capacitance_unit)
    return writer.lines


def test_nor4b_rise_and_fall_are_different_written_figures(pool):
    runs = nor4b_runs()
    figures = {edge_key: closed(result, f"nor4b_1 A {edge_key.name} {edge_key.state_text()}")
               for edge_key, result in runs["edges"].items()}
    records = with_fits("nor4b_1", [record(edge_key, values) for edge_key, values in figures.items()], figures)
    summary = capacitance.summarise("A", records)
    swapped = capacitance.summarise("A", [replace(item, key=replace(item.key, rising=not item.key.rising))
                                          for item in records])
    rise, fall = summary.rise_capacitance, summary.fall_capacitance
    text = (f"nor4b_1 A over {len(records) // 2} side states: rise {fF(rise)} ({summary.rise[1].state}), "
            f"fall {fF(fall)} ({summary.fall[1].state}), apart by {abs(rise - fall) / max(rise, fall) * 100:.1f}%")
    print(text)
    assert len(records) == 16, text
    # twice the 5% tolerance of the resistor-drive proof
    assert abs(rise - fall) >= 0.1 * max(rise, fall), text
    assert swapped.rise_capacitance == fall and swapped.fall_capacitance == rise, text
    assert written(swapped) != written(summary), text
