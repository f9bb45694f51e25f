# ----------------------------------------------------------------------------
# test_compare.py : written libraries against the kit, and histograms
# ----------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from checks import compare
from lucap.merge import LEFT_OUT
from checks.__main__ import main
from conftest import REPOSITORY, write_text
from lucap.errors import InputError
from lucap.kit import Kit

CASES = REPOSITORY / "tests" / "cases" / "compare"
SAMPLES = REPOSITORY / "doc" / "samples"
TT = "tt_025C_1v80"
SS = "ss_125C_1v60"
TABLE = Path("signoff") / "models" / f"reference.{TT}.csv"


def entry(error_pct, where="cell/A", kind="rise_capacitance"):
    return compare.Entry(kind, where, 1.0 + error_pct / 100.0, 1.0)


def entries_of(written=None, kit=None):
    written = (CASES / "written.lib").read_text() if written is None else written
    kit = (CASES / "kit.lib").read_text() if kit is None else kit
    return compare.pin_entries(written, "written.lib", kit, "kit.lib", TT)


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder with the case library at tt and the case signoff table, run from its parent."""
    write_text(tmp_path / "build" / "lib" / TT / f"lucap_{TT}.lib", (CASES / "written.lib").read_text())
    shutil.copytree(CASES / "signoff", tmp_path / "build" / "signoff")
    monkeypatch.chdir(tmp_path)
    return tmp_path / "build"


def run(cells="tt.toml"):
    return main(["compare", str(CASES / cells), "--out", "build", "--signoff", "build/signoff", "--run", "test"])


# ---- median and gate -------------------------------------------------------
@pytest.mark.parametrize("values, expected", [([1.0, 7.0, 2.0], 2.0), ([2.0, 7.0, 1.0], 2.0),
                                              ([1.0, 10.0, 3.0, 4.0], 3.5), ([4.0, 3.0, 10.0, 1.0], 3.5)])
def test_median_odd_and_even_in_both_orders(values, expected):
    assert compare.median(values) == expected


@pytest.mark.parametrize("middle, passed", [(25.01, False), (24.99, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_gate_just_past_and_just_under_the_bound(middle, passed, order):
    entries = [entry(-40.0), entry(middle), entry(-5.0)][::order]
    size, verdict = compare.gate(entries)
    assert size == pytest.approx(middle, abs=1e-9)
    assert verdict is passed


def test_gate_takes_the_absolute_error():
    size, verdict = compare.gate([entry(-30.0), entry(-26.0), entry(10.0)])
    assert size == pytest.approx(26.0, abs=1e-9)
    assert verdict is False


# ---- pin capacitance -------------------------------------------------------
def test_entries_are_taken_in_one_unit():
    inputs, _ = entries_of()
    found = {(item.where, item.kind): item.error for item in inputs}
    assert found[("sky130_fd_sc_hd__nand2_1/A", "rise_capacitance")] == pytest.approx((2.2 / 2.6 - 1) * 100)
    assert found[("sky130_fd_sc_hd__nand2_1/A", "fall_capacitance")] == pytest.approx(-25.0)
    assert found[("sky130_fd_sc_hd__ebufn_8/TE_B", "rise_capacitance")] == pytest.approx(20.0)
    assert len(inputs) == 8


def test_three_state_output_is_apart_and_against_the_kit_capacitance():
    inputs, three_state = entries_of()
    assert all(not item.where.endswith("/Z") for item in inputs)
    assert {(item.kind, round(item.error, 9)) for item in three_state} == {("rise_capacitance", 30.0),
                                                                           ("fall_capacitance", 60.0)}


def test_hand_calculation_of_inv_1_a_rise_against_the_kit():
    sample = (SAMPLES / "sky130_fd_sc_hd__inv_1.lib").read_text()
    kit = Kit()
    kit_text = kit.liberty_text(TT)
    pin = re.compile(r'cell \("sky130_fd_sc_hd__inv_1"\).*?pin \("A"\).*?rise_capacitance : ([0-9.]+)', re.S)
    written, shipped = float(pin.search(sample)[1]), float(pin.search(kit_text)[1])
    assert re.search(r'capacitive_load_unit\s*\(1(\.0+)?, "pf"\)', sample)
    assert re.search(r'capacitive_load_unit\s*\(1(\.0+)?, "pf"\)', kit_text)
    hand = (written / shipped - 1.0) * 100.0

    inputs, _ = compare.pin_entries(sample, "inv_1.lib", kit_text, "kit", TT)
    found = [item for item in inputs if item.where == "sky130_fd_sc_hd__inv_1/A" and item.kind == "rise_capacitance"]
    assert len(found) == 1
    assert found[0].error == pytest.approx(hand, abs=1e-9)


def test_missing_kit_pin_fails():
    kit = (CASES / "kit.lib").read_text().replace('pin ("B")', 'pin ("BB")', 1)
    with pytest.raises(InputError, match="sky130_fd_sc_hd__nand2_1 pin B is not in the kit") as caught:
        entries_of(kit=kit)
    assert caught.value.exit_code == 2


def test_missing_kit_cell_fails():
    kit = (CASES / "kit.lib").read_text().replace("sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__ebufn_4")
    with pytest.raises(InputError, match="cell sky130_fd_sc_hd__ebufn_8 is not in the kit"):
        entries_of(kit=kit)


def test_garbled_kit_value_fails():
    kit = (CASES / "kit.lib").read_text().replace("rise_capacitance : 0.0026000000", "rise_capacitance : 0.00x6")
    with pytest.raises(InputError, match="nand2_1 pin A rise_capacitance '0.00x6' is not a positive number"):
        entries_of(kit=kit)


def test_missing_kit_value_fails():
    kit = (CASES / "kit.lib").read_text().replace("fall_capacitance : 0.0030000000;", "", 1)
    with pytest.raises(InputError, match="nand2_1 pin B has no fall_capacitance"):
        entries_of(kit=kit)


def test_missing_written_value_fails():
    written = (CASES / "written.lib").read_text().replace("fall_capacitance : 16.0;", "")
    with pytest.raises(InputError, match="ebufn_8 pin Z has no fall_capacitance"):
        entries_of(written=written)


def test_library_of_another_corner_fails():
    written = (CASES / "written.lib").read_text().replace(f'"{TT}"', '"ff_n40C_1v95"')
    with pytest.raises(InputError, match="is of corner ff_n40C_1v95, not tt_025C_1v80"):
        entries_of(written=written)


# ---- signoff reference table -----------------------------------------------
def table_of(tmp_path, text):
    return compare.table_entries(write_text(tmp_path / "reference.csv", text))[0]


def test_table_errors_are_own_over_kit(tmp_path):
    found = {item.where: item.error for item in table_of(tmp_path, (CASES / TABLE).read_text())}
    assert found["sky130_fd_sc_hd__nand2_1/A-Y/cell_fall/0 0"] == pytest.approx(-25.0)
    assert found["sky130_fd_sc_hd__ebufn_8/A-Z/rise_transition/1 2"] == pytest.approx(25.0)


def test_table_line_that_does_not_parse_fails(tmp_path):
    text = (CASES / TABLE).read_text().replace(",15.0,20.0", ",15.0 ps,20.0")
    with pytest.raises(InputError, match="line 3 own_ps '15.0 ps' is not a number"):
        table_of(tmp_path, text)


def test_table_line_with_a_field_missing_fails(tmp_path):
    text = (CASES / TABLE).read_text().replace("0 0,22.0,20.0", "0 0,22.0")
    with pytest.raises(InputError, match="line 2 has 6 fields, not 7"):
        table_of(tmp_path, text)


def test_table_missing_column_fails(tmp_path):
    lines = [",".join(line.split(",")[:-1]) for line in (CASES / TABLE).read_text().splitlines()]
    with pytest.raises(InputError, match="has no column kit_ps"):
        table_of(tmp_path, "\n".join(lines) + "\n")


@pytest.mark.parametrize("kit_ps", ["0.0", "-3.2"])
def test_a_kit_value_at_or_below_zero_is_set_apart(tmp_path, kit_ps):
    text = (CASES / TABLE).read_text().replace("0 0,22.0,20.0", f"0 0,22.0,{kit_ps}")
    text += "sky130_fd_sc_hd__nand2_1,A-Y,combinational,cell_rise,0 1,23.0,21.0\n"
    entries, apart = compare.table_entries(write_text(tmp_path / "reference.csv", text))
    assert [(entry.where, entry.own, entry.kit) for entry in apart] == [
        ("sky130_fd_sc_hd__nand2_1/A-Y/cell_rise/0 0", 22.0, float(kit_ps))]
    assert "sky130_fd_sc_hd__nand2_1/A-Y/cell_rise/0 0" not in {entry.where for entry in entries}


def test_a_type_whose_every_kit_value_is_at_or_below_zero_fails(tmp_path):
    text = (CASES / TABLE).read_text().replace("0 0,22.0,20.0", "0 0,22.0,-1.0").replace("1 2,90.0,100.0",
                                                                                        "1 2,90.0,0.0")
    with pytest.raises(InputError, match="holds no cell_rise row with a positive kit value"):
        table_of(tmp_path, text)


def test_table_without_a_type_fails(tmp_path):
    lines = [line for line in (CASES / TABLE).read_text().splitlines() if "fall_transition" not in line]
    with pytest.raises(InputError, match="holds no fall_transition row"):
        table_of(tmp_path, "\n".join(lines) + "\n")


def test_missing_table_fails(build):
    (build / TABLE).unlink()
    assert run() == 2


# ---- histogram and worst entry ---------------------------------------------
@pytest.mark.parametrize("error, label", [(-50.0, "-50 to -45"), (-5.0, "-5 to +0"), (0.0, "+0 to +5"),
                                          (45.0, "+45 to +50"), (50.0, "+50 and above"),
                                          (-50.000001, "below -50"), (49.999999, "+45 to +50")])
def test_value_on_an_edge_lands_in_one_bin(error, label):
    counts = compare.histogram([error])
    assert sum(counts) == 1
    assert compare.bin_labels()[counts.index(1)] == label


def test_counts_sum_to_the_entries():
    errors = [-80.0, -50.0, -45.0, -12.5, 0.0, 0.0, 3.0, 49.99, 50.0, 200.0]
    summary = compare.summarise("cell_rise", [entry(error, kind="cell_rise") for error in errors])
    assert sum(summary.counts) == summary.count == len(errors)
    assert len(summary.counts) == len(compare.bin_labels())


@pytest.mark.parametrize("errors, expected", [((12.0, -30.0), "negative"), ((-30.0, 12.0), "negative"),
                                              ((30.0, -12.0), "positive"), ((-12.0, 30.0), "positive")])
def test_worst_entry_in_both_orders(errors, expected):
    items = [entry(error, where="positive" if error > 0 else "negative") for error in errors]
    assert compare.worst(items).where == expected
    assert compare.summarise("rise_capacitance", items).worst.where == expected


def test_summary_medians_signed_and_absolute():
    summary = compare.summarise("cell_fall", [entry(error, kind="cell_fall") for error in (-20.0, 4.0, -8.0)])
    assert summary.median == pytest.approx(-8.0)
    assert summary.median_size == pytest.approx(8.0)


# ---- command ---------------------------------------------------------------
def test_command_writes_document_and_figures(build, capsys):
    assert run() == 0
    printed = capsys.readouterr().out
    assert f"{TT}: pin capacitance median abs error" in printed
    text = (build / "results" / "comparison.rst").read_text()
    assert "1. Run" in text and "2. Pin capacitance" in text and "3. Error histograms" in text
    assert "python -m checks compare" in text and "run test" in text
    assert f"The mapping of {TT} has not been run" in text
    figures = sorted(path.name for path in (build / "results").glob("*.png"))
    assert figures == sorted(f"histogram.{TT}.{kind}.png" for kind in compare.TYPES)


def test_command_misses_the_gate(build, capsys):
    path = build / "lib" / TT / f"lucap_{TT}.lib"
    path.write_text(re.sub(r"(_capacitance : )([0-9.]+)", lambda match: f"{match[1]}{float(match[2]) * 3}",
                           path.read_text()))
    assert run() == 1
    assert re.search(rf"{TT}: the median abs error of the input pin capacitance is \d+\.\d\d%, over the bound",
                     capsys.readouterr().err)
    assert "miss" in (build / "results" / "comparison.rst").read_text()


def test_ss_is_reported_as_not_compared(build, capsys):
    assert run("ss.toml") == 0
    printed = capsys.readouterr().out
    assert f"{SS}: not compared, because the kit ships no Liberty of that corner" in printed
    assert "pass" not in printed
    text = (build / "results" / "comparison.rst").read_text()
    assert re.search(rf"{SS}\s+none shipped\s+none\s+none\s+25\s+not compared", text)
    assert f"The corner {SS} is not compared" in text
    assert not list((build / "results").glob("*.png"))


def test_a_corner_the_merge_left_out_is_reported_as_left_out(build, capsys):
    library = build / "lib" / TT / f"lucap_{TT}.lib"
    library.unlink()
    write_text(library.with_name(LEFT_OUT), "the median error of its input pin capacitance is 30.00%\n")
    assert run() == 0
    printed = capsys.readouterr().out
    assert (f"{TT}: not compared, because the merge left it out of the library, because the median error of its "
            "input pin capacitance is 30.00%") in printed
    text = (build / "results" / "comparison.rst").read_text()
    assert re.search(rf"{TT}\s+\S+\.lib\s+none\s+none\s+25\s+left out", text)
    assert not list((build / "results").glob("*.png"))


def test_mapping_summary_is_shown(build):
    shutil.copy(CASES / "summary.json", write_text(build / "map" / TT / "summary.json", ""))
    assert run() == 0
    text = (build / "results" / "comparison.rst").read_text()
    assert re.search(r"mux4\s+11\s+inv_1 2, nand2_1 9\s+s\[1\]\s+y\s+0\.4125", text)


def test_mapping_summary_of_another_run_fails(build, capsys):
    text = (CASES / "summary.json").read_text().replace('"run": "test"', '"run": "other"')
    write_text(build / "map" / TT / "summary.json", text)
    assert run() == 2
    assert "the summary is of run other, not test" in capsys.readouterr().err


def test_mapping_summary_that_does_not_parse_fails(build, capsys):
    write_text(build / "map" / TT / "summary.json", '{"corner": "tt_025C_1v80", "designs": [')
    assert run() == 2
    assert "the mapping summary does not parse" in capsys.readouterr().err


def test_mapping_summary_without_a_key_fails(build, capsys):
    text = re.sub(r'"arrival_ns": [0-9.]+,\s*', "", (CASES / "summary.json").read_text())
    write_text(build / "map" / TT / "summary.json", text)
    assert run() == 2
    assert "has no 'arrival_ns'" in capsys.readouterr().err


def test_missing_library_fails(build, capsys):
    (build / "lib" / TT / f"lucap_{TT}.lib").unlink()
    assert run() == 2
    assert "the merged library does not exist" in capsys.readouterr().err


def test_table_of_another_build_fails(build, capsys):
    path = build / TABLE
    path.write_text(path.read_text().replace("sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__inv_1"))
    assert run() == 2
    assert "cell sky130_fd_sc_hd__inv_1 is not in" in capsys.readouterr().err
