# ----------------------------------------------------------------------------
# test_mapping.py : tests of the Yosys mapping and longest-path check
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from checks import mapping
from checks.__main__ import main
from lucap.errors import InputError
from lucap.merge import LEFT_OUT, join

REPOSITORY = Path(__file__).resolve().parents[1]
SAMPLES = REPOSITORY / "doc" / "samples"
CASES = REPOSITORY / "tests" / "cases" / "mapping"
CORNER = "tt_025C_1v80"
HELPERS = ["inv_1", "buf_1", "nand2_1", "nor4b_1"]
INV_1_RISE = 0.0019749039       # rise_capacitance of inv_1's pin A in its tt sample


# ---- inputs ----------------------------------------------------------------
def merged(out, cells):
    """The tt samples of the given cells merged into OUT/lib/CORNER/lucap_CORNER.lib."""
    files = [(path, path.read_text(), True) for path in (SAMPLES / f"sky130_fd_sc_hd__{cell}.lib" for cell in cells)]
    text, _ = join(files, CORNER, "cells/library.toml")
    path = out / "lib" / CORNER / f"lucap_{CORNER}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def cell_list(folder, corners=(CORNER,)):
    path = folder / "cells.toml"
    path.write_text('kit = "sky130A"\nlibrary = "sky130_fd_sc_hd"\n'
                    f"corners = {json.dumps(list(corners))}\ncells = [\"inv_1\"]\n")
    return path


def small_library(cells, time_unit="1ns"):
    """A Liberty text of (name, rise_capacitance, function, inputs) cells without tables."""
    blocks = []
    for name, capacitance, function, inputs in cells:
        pins = "".join(f'pin ("{pin}") {{ direction : input; rise_capacitance : {capacitance}; }}\n'
                       for pin in inputs)
        blocks.append(f'cell ("{name}") {{\n{pins}pin ("Y") {{ direction : output; function : "{function}"; }}\n}}\n')
    return (f'library ("small") {{\ntime_unit : "{time_unit}";\ncapacitive_load_unit (1, "pf");\n'
            + "".join(blocks) + "}\n")


def statistics(counts, top="adder4", total=None):
    module = {"num_cells": sum(counts.values()) if total is None else total, "num_cells_by_type": counts}
    return json.dumps({"modules": {"\\" + top: module}})


@pytest.fixture(scope="module")
def helpers(tmp_path_factory):
    return mapping.read_library(merged(tmp_path_factory.mktemp("helpers"), HELPERS))


def run(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ---- whole check -----------------------------------------------------------
def test_designs_map_and_are_timed_on_the_samples(tmp_path, capsys, monkeypatch):
    library = merged(tmp_path / "out", HELPERS)
    monkeypatch.chdir(REPOSITORY)
    code, out, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"), "--run", "test"], capsys)
    assert code == 0, err

    summary = json.loads((tmp_path / "out" / "map" / CORNER / "summary.json").read_text())
    assert summary["corner"] == CORNER and summary["library"] == str(library) and summary["run"] == "test"
    assert summary["input_transition_ns"] == 0.282311
    assert summary["output_load_pf"] == pytest.approx(4 * INV_1_RISE, rel=1e-12)
    assert [design["design"] for design in summary["designs"]] == ["adder4", "mux4"]
    for design in summary["designs"]:
        assert Path(design["netlist"]).is_file()
        assert design["cells"] and all(count > 0 for count in design["cells"].values())
        assert all(name.startswith("sky130_fd_sc_hd__") for name in design["cells"])
        assert design["instances"] == sum(design["cells"].values())
        assert design["path"]["arrival_ns"] > 0
        assert design["path"]["startpoint"] and design["path"]["endpoint"]
        assert "data arrival time" in design["path"]["report"]
        assert f"{design['design']}:" in out


def test_a_corner_the_merge_left_out_is_named_and_the_others_are_mapped(tmp_path, capsys, monkeypatch):
    merged(tmp_path / "out", HELPERS)
    note = tmp_path / "out" / "lib" / "ss_125C_1v60" / LEFT_OUT
    note.parent.mkdir(parents=True)
    note.write_text("the median error of its input pin capacitance is 30.00%\n")
    monkeypatch.chdir(REPOSITORY)
    code, out, err = run(["map", str(cell_list(tmp_path, (CORNER, "ss_125C_1v60"))), "--out", str(tmp_path / "out"),
                          "--run", "test"], capsys)
    assert code == 0, err
    assert ("checks map: ss_125C_1v60 is not mapped, because the merge left it out of the library: the median "
            "error of its input pin capacitance is 30.00%") in err
    assert not (tmp_path / "out" / "map" / "ss_125C_1v60" / "summary.json").exists()
    assert "ss_125C_1v60 left out by the merge" in out


def test_a_list_whose_every_corner_was_left_out_has_nothing_to_map(tmp_path, capsys):
    note = tmp_path / "out" / "lib" / CORNER / LEFT_OUT
    note.parent.mkdir(parents=True)
    note.write_text("left out\n")
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"), "--run", "test"], capsys)
    assert code == 2
    assert "has a merged library to map" in err


@pytest.mark.parametrize("cells, missing", [
    (["buf_1", "nand2_1", "nor4b_1"], "no inverter"),
    (["inv_1", "nand2_1", "nor4b_1", "ebufn_8"], "no buffer"),
    (["nand2_1"], "no inverter and no buffer"),
])
def test_library_without_inverter_or_buffer_is_named(tmp_path, capsys, cells, missing):
    library = merged(tmp_path / "out", cells)
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"),
                        "--design", str(REPOSITORY / "tests" / "cases" / "adder4.v")], capsys)
    assert code == 1
    assert f"{library} has {missing}, so ABC cannot map on it" in err
    assert list((tmp_path / "out" / "map" / CORNER).iterdir()) == []


def test_flip_flop_left_unmapped_fails(tmp_path, capsys):
    merged(tmp_path / "out", HELPERS)
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"),
                        "--design", str(CASES / "register.v")], capsys)
    assert code == 1
    assert "$_DFF_P_ (1) is not a cell of" in err
    assert not (tmp_path / "out" / "map" / CORNER / "summary.json").exists()


def test_stale_summary_is_removed_on_a_failure(tmp_path, capsys):
    merged(tmp_path / "out", HELPERS)
    stale = tmp_path / "out" / "map" / CORNER / "summary.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    code, _, _ = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"),
                      "--design", str(CASES / "register.v")], capsys)
    assert code == 1 and not stale.exists()


# ---- bad input -------------------------------------------------------------
def test_missing_library_exits_2(tmp_path, capsys):
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out")], capsys)
    assert code == 2
    assert f"lucap_{CORNER}.lib: the merged library does not exist" in err


def test_missing_design_exits_2(tmp_path, capsys):
    merged(tmp_path / "out", HELPERS)
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"),
                        "--design", str(tmp_path / "nodesign.v")], capsys)
    assert code == 2 and "nodesign.v: the design does not exist" in err


def test_garbled_cell_list_exits_2(tmp_path, capsys):
    path = tmp_path / "cells.toml"
    path.write_text("kit = [\n")
    code, _, err = run(["map", str(path), "--out", str(tmp_path / "out")], capsys)
    assert code == 2 and "does not parse" in err


def test_library_in_picoseconds_exits_2(tmp_path, capsys):
    path = tmp_path / "out" / "lib" / CORNER / f"lucap_{CORNER}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(small_library([("sky130_fd_sc_hd__inv_1", 0.002, "!A", "A")], time_unit="1ps"))
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out")], capsys)
    assert code == 2 and "time_unit 1ps" in err


def test_garbled_library_exits_2(tmp_path, capsys):
    path = tmp_path / "out" / "lib" / CORNER / f"lucap_{CORNER}.lib"
    path.parent.mkdir(parents=True)
    path.write_text('library ("small") {\ntime_unit : "1ns"\n')
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out")], capsys)
    assert code == 2 and str(path) in err


@pytest.mark.parametrize("missing", ["yosys", "sta"])
def test_missing_tool_exits_2(tmp_path, capsys, monkeypatch, missing):
    merged(tmp_path / "out", HELPERS)
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in {"yosys", "sta"} - {missing}:
        if shutil.which(name):
            os.symlink(shutil.which(name), folder / name)
    monkeypatch.setenv("PATH", str(folder))
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"),
                        "--design", str(REPOSITORY / "tests" / "cases" / "mux4.v")], capsys)
    assert code == 2 and f"{missing} is not on PATH" in err


# ---- library ---------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_load_follows_the_smaller_inverter_in_either_order(tmp_path, order):
    cells = [("sky130_fd_sc_hd__inv_1", 0.0021, "(!A)", "A"), ("sky130_fd_sc_hd__inv_2", 0.0043, "A'", "A"),
             ("sky130_fd_sc_hd__buf_1", 0.0011, "(A)", "A"), ("sky130_fd_sc_hd__nand2_1", 0.0009, "!(A&B)", "AB")]
    path = tmp_path / "small.lib"
    path.write_text(small_library(cells[:2][::order] + cells[2:]))
    library = mapping.read_library(path)
    assert sorted(name for name, _ in library.inverters) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
    assert [name for name, _ in library.buffers] == ["sky130_fd_sc_hd__buf_1"]
    assert mapping.output_load(library) == pytest.approx(4 * 0.0021, rel=1e-12)


def test_inverter_without_rise_capacitance_is_refused(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(small_library([("sky130_fd_sc_hd__inv_1", "high", "!A", "A")]))
    with pytest.raises(InputError, match="rise_capacitance"):
        mapping.output_load(mapping.read_library(path))


def test_two_input_cell_is_no_inverter(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(small_library([("sky130_fd_sc_hd__nand2_1", 0.002, "!A", "AB")]))
    assert mapping.lacking(mapping.read_library(path)) == f"{path} has no inverter and no buffer, so ABC cannot map on it"


# ---- mapping gate ----------------------------------------------------------
def test_gate_passes_library_cells(helpers):
    counts = {"sky130_fd_sc_hd__nand2_1": 28, "sky130_fd_sc_hd__inv_1": 20}
    assert mapping.mapped_cells(statistics(counts), "adder4", helpers, "here") == dict(sorted(counts.items()))


@pytest.mark.parametrize("counts, named", [
    ({"sky130_fd_sc_hd__nand2_1": 3, "$_XOR_": 2}, r"\$_XOR_ \(2\) is not a cell of"),
    ({"sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__xor2_1": 4}, r"sky130_fd_sc_hd__xor2_1 \(4\) is not a cell of"),
    ({"$_AND_": 1, "$_OR_": 2}, r"\$_AND_ \(1\), \$_OR_ \(2\) are not cells of"),
])
def test_gate_names_a_cell_outside_the_library(helpers, counts, named):
    with pytest.raises(mapping.GateError, match=named):
        mapping.mapped_cells(statistics(counts), "adder4", helpers, "here")


@pytest.mark.parametrize("text, reason", [
    ("not json", "cannot be read"),
    (json.dumps({"modules": {}}), "cannot be read"),
    (statistics({"sky130_fd_sc_hd__inv_1": 2}, top="mux4"), "cannot be read"),
    (statistics({"sky130_fd_sc_hd__inv_1": 2}, total=3), "add up to 2"),
    (statistics({"sky130_fd_sc_hd__inv_1": "2"}, total=2), "not positive whole numbers"),
    (statistics({"sky130_fd_sc_hd__inv_1": 0}), "not positive whole numbers"),
    (statistics({}), "maps to no cell"),
])
def test_gate_fails_on_garbled_statistics(helpers, text, reason):
    with pytest.raises(mapping.GateError, match=reason):
        mapping.mapped_cells(text, "adder4", helpers, "here")


# ---- longest path ----------------------------------------------------------
@pytest.mark.parametrize("design", ["long_first", "long_last"])
def test_longest_path_is_the_longer_in_either_order(tmp_path, helpers, design):
    path, _ = mapping.longest_path(shutil.which("sta"), helpers, CASES / f"{design}.v", design, 0.008, tmp_path)
    assert (path["startpoint"], path["endpoint"]) == ("b" if design == "long_last" else "a", "y_long")
    assert path["arrival_ns"] > 0 and "data arrival time" in path["report"]


def test_real_opensta_warning_fails(tmp_path, helpers):
    with pytest.raises(mapping.GateError, match="Warning 201: .*port Q not found"):
        mapping.longest_path(shutil.which("sta"), helpers, CASES / "stray_port.v", "stray_port", 0.008, tmp_path)


@pytest.mark.parametrize("lines, code, reason", [
    (["Warning 1: stand-in", "longest path: start a end y arrival 0.1"], 0, "OpenSTA: Warning 1: stand-in"),
    (["Error: stand-in", "longest path: start a end y arrival 0.1"], 0, "OpenSTA: Error: stand-in"),
    (["longest path: start a end y arrival 0.1", "last words"], 3, "exits with 3: last words"),
])
def test_stand_in_opensta_fails(tmp_path, helpers, lines, code, reason):
    sta = tmp_path / "sta"
    sta.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {code}\n")
    sta.chmod(0o755)
    with pytest.raises(mapping.GateError, match=reason):
        mapping.longest_path(str(sta), helpers, CASES / "long_first.v", "long_first", 0.008, tmp_path)


@pytest.mark.parametrize("arrival", ["nan", "inf", "0.1ns", "", "0", "-0.2"])
def test_unparsed_or_non_positive_arrival_fails(arrival):
    with pytest.raises(mapping.GateError, match="no positive arrival"):
        mapping.read_path(f"report\nlongest path: start a end y arrival {arrival}\n", 0, "here")


def test_smallest_positive_arrival_passes():
    path = mapping.read_path("report\nlongest path: start a end y arrival 1e-06\n", 0, "here")
    assert path == {"startpoint": "a", "endpoint": "y", "arrival_ns": 1e-06, "report": "report\n"}


@pytest.mark.parametrize("text", ["report\n", "longest path: start a end y arrival 0.1\n" * 2])
def test_other_than_one_path_line_fails(text):
    with pytest.raises(mapping.GateError, match="longest-path lines, not one"):
        mapping.read_path(text, 0, "here")



@pytest.mark.xfail(strict=True, reason="listed miss: OpenSTA warns 'missing rise_transition' on ebufn_8's "
                                       "three_state_disable groups, which Lucap writes with delay tables only")
def test_a_library_with_ebufn_8_is_timed_with_no_warning(tmp_path, capsys, monkeypatch):
    merged(tmp_path / "out", HELPERS + ["ebufn_8"])
    monkeypatch.chdir(REPOSITORY)
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"), "--run", "test"], capsys)
    assert code == 0, err


def test_the_library_without_an_inverter_of_the_cases_is_named_as_such(tmp_path, capsys):
    library = tmp_path / "out" / "lib" / CORNER / f"lucap_{CORNER}.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / "no_inverter.lib", library)
    code, _, err = run(["map", str(cell_list(tmp_path)), "--out", str(tmp_path / "out"), "--run", "test"], capsys)
    assert code == 1
    assert f"checks map: {library} has no inverter, so ABC cannot map on it" in err
    assert not (tmp_path / "out" / "map" / CORNER / "summary.json").exists()


# ---- longest path against a hand calculation ----------------------------------
def first_table(text, kind):
    """(index_1, index_2, rows) of the first table of a kind in the cell's first timing group."""
    start = text.index(f"{kind} (", text.index("timing ()"))
    block = text[start:text.index("}", start)]
    index_1, index_2 = (list(map(float, re.search(rf'{name} \("([^"]+)"\)', block)[1].split(",")))
                        for name in ("index_1", "index_2"))
    rows = [list(map(float, row.split(","))) for row in re.findall(r'"([^"]+)"', block[block.index("values"):])]
    return index_1, index_2, rows


def at_load(table, transition, load):
    """The table at a grid transition, linear in load between the two grid loads around it."""
    index_1, index_2, rows = table
    row = rows[index_1.index(transition)]
    upper = next(position for position, point in enumerate(index_2) if point > load)
    low, high = index_2[upper - 1], index_2[upper]
    return row[upper - 1] + (row[upper] - row[upper - 1]) * (load - low) / (high - low)


def test_the_longest_path_of_one_inverter_is_its_slower_edge_from_the_tables(tmp_path):
    library = mapping.read_library(merged(tmp_path / "out", HELPERS))
    load = mapping.output_load(library)
    text = (SAMPLES / "sky130_fd_sc_hd__inv_1.lib").read_text()
    rise, fall = (at_load(first_table(text, kind), 0.282311, load) for kind in ("cell_rise", "cell_fall"))
    assert rise != pytest.approx(fall, rel=0.05)
    path, _ = mapping.longest_path(shutil.which("sta"), library, CASES / "one_inverter.v", "one_inverter", load,
                                   tmp_path)
    assert path["startpoint"] == "a" and path["endpoint"] == "y"
    assert path["arrival_ns"] == pytest.approx(max(rise, fall), rel=1e-3, abs=0)
