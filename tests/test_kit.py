# ----------------------------------------------------------------------------
# test_kit.py : tests of cell lists, kit reading, headers and grids
# ----------------------------------------------------------------------------
import math
import re

import pytest

from lucap import kit as kitmodule
from lucap import capacitance, libparse
from lucap.characterise import Setup, other_loads, reference_point
from lucap.errors import InputError, SetupError
from lucap.kit import Cell, Corner, Kit, read_cell_list, read_header, unit, value

GOOD_LIST = """\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["tt_025C_1v80", "ff_n40C_1v95"]
cells    = ["nor4b_1", "ebufn_8"]
"""


# ---- cell lists ------------------------------------------------------------
def test_good_cell_list(cell_list):
    read = read_cell_list(cell_list(GOOD_LIST))
    assert (read.kit, read.library) == ("sky130A", "sky130_fd_sc_hd")
    assert read.cells == ["nor4b_1", "ebufn_8"]
    assert read.corners == ["tt_025C_1v80", "ff_n40C_1v95"]


def test_cell_list_names_the_cells_judged_at_unseen_points(cell_list):
    assert read_cell_list(cell_list(GOOD_LIST)).unseen == []
    read = read_cell_list(cell_list(GOOD_LIST + 'unseen   = ["ebufn_8", "sky130_fd_sc_hd__nor4b_1"]\n'))
    assert read.unseen == ["sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__nor4b_1"]


@pytest.mark.parametrize("line, words", [
    ('unseen = ["inv_1"]', "'unseen' names inv_1, which 'cells' does not list"),
    ('unseen = "nor4b_1"', "'unseen' must be a list of cell names"),
    ('unseen = ["nor4b_1", 3]', "'unseen' must be a list of cell names"),
    ('unseen = [""]', "'unseen' must be a list of cell names"),
    ('unseen = ["nor4b_1", "sky130_fd_sc_hd__nor4b_1"]', "lists cell 'sky130_fd_sc_hd__nor4b_1' twice"),
])
def test_cell_list_with_a_bad_unseen_entry(cell_list, line, words):
    with pytest.raises(InputError, match=re.escape(words)):
        read_cell_list(cell_list(GOOD_LIST + line + "\n"))


def test_missing_cell_list(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(InputError, match="absent.toml") as caught:
        read_cell_list(path)
    assert caught.value.exit_code == 2


def test_cell_list_syntax_error_names_the_line(cell_list):
    path = cell_list('kit = "sky130A"\nlibrary = "sky130_fd_sc_hd"\ncells = ["nor4b_1"\ncorners = []\n')
    with pytest.raises(InputError, match=r"line 4") as caught:
        read_cell_list(path)
    assert str(path) in str(caught.value)
    assert caught.value.exit_code == 2


@pytest.mark.parametrize("old, new, word", [
    ('"sky130A"', '"nokit"', "nokit"),
    ('"sky130_fd_sc_hd"', '"sky130_fd_io"', "sky130_fd_io"),
    ('"ff_n40C_1v95"', '"ss_100C_1v6"', "ss_100C_1v6"),
    ('["nor4b_1", "ebufn_8"]', "[]", "cells"),
    ('["nor4b_1", "ebufn_8"]', '["nor4b_1", ""]', "cells"),
    ('["nor4b_1", "ebufn_8"]', '"nor4b_1"', "cells"),
], ids=["kit", "library", "corner", "empty cells", "blank cell", "cells not a list"])
def test_bad_cell_list(cell_list, old, new, word):
    path = cell_list(GOOD_LIST.replace(old, new))
    with pytest.raises(InputError, match=word) as caught:
        read_cell_list(path)
    assert caught.value.exit_code == 2


def test_cell_list_with_an_unknown_key(cell_list):
    with pytest.raises(InputError, match="unknown key jobs") as caught:
        read_cell_list(cell_list(GOOD_LIST + "jobs = 4\n"))
    assert caught.value.exit_code == 2


@pytest.mark.parametrize("old, new, word", [
    ('["tt_025C_1v80", "ff_n40C_1v95"]', "[]", "'corners' names no corner"),
    ('["tt_025C_1v80", "ff_n40C_1v95"]', '["tt_025C_1v80", ["ff_n40C_1v95"]]', "'corners' must be a list"),
    ('["tt_025C_1v80", "ff_n40C_1v95"]', '["tt_025C_1v80", "ff_n40C_1v95", "tt_025C_1v80"]',
     "corner 'tt_025C_1v80' is listed twice"),
    ('["nor4b_1", "ebufn_8"]', '["nor4b_1", "ebufn_8", "nor4b_1"]',
     r"cell 'sky130_fd_sc_hd__nor4b_1' is listed twice$"),
    ('["nor4b_1", "ebufn_8"]', '["nor4b_1", "ebufn_8", "sky130_fd_sc_hd__nor4b_1"]',
     r"cell 'sky130_fd_sc_hd__nor4b_1' is listed twice \(as 'nor4b_1' and 'sky130_fd_sc_hd__nor4b_1'\)"),
    ('["nor4b_1", "ebufn_8"]', '["sky130_fd_sc_hd__ebufn_8", "nor4b_1", "ebufn_8"]',
     r"cell 'sky130_fd_sc_hd__ebufn_8' is listed twice \(as 'sky130_fd_sc_hd__ebufn_8' and 'ebufn_8'\)"),
], ids=["empty corners", "corner not a name", "corner twice", "cell twice", "cell short then full",
        "cell full then short"])
def test_cell_list_with_empty_or_repeated_entries(cell_list, old, new, word):
    path = cell_list(GOOD_LIST.replace(old, new))
    with pytest.raises(InputError, match=word) as caught:
        read_cell_list(path)
    assert str(caught.value).startswith(f"{path}: ")
    assert caught.value.exit_code == 2


def test_cell_list_with_distinct_entries_that_share_a_stem(cell_list):
    read = read_cell_list(cell_list(GOOD_LIST.replace('["nor4b_1", "ebufn_8"]', '["nor4b_1", "nor4b_2", "nor4"]')))
    assert read.cells == ["nor4b_1", "nor4b_2", "nor4"]


@pytest.mark.parametrize("data, line", [(GOOD_LIST.encode().replace(b"nor4b_1", b"nor4b_\xff"), 4),
                                        (b"\xfe\xff" + GOOD_LIST.encode("utf-16-be"), 1)],
                         ids=["latin byte", "utf-16"])
def test_cell_list_that_is_not_utf8(tmp_path, data, line):
    path = tmp_path / "cells.toml"
    path.write_bytes(data)
    with pytest.raises(InputError) as caught:
        read_cell_list(path)
    assert str(caught.value) == f"{path}: the cell list does not parse: line {line} is not UTF-8 text"
    assert caught.value.exit_code == 2


def test_repeated_compares_by_key():
    assert kitmodule.repeated(["a", "b", "c"]) is None
    assert kitmodule.repeated(["a", "b", "a", "b"]) == ("a", "a")
    assert kitmodule.repeated(["x__a", "b", "a"], lambda name: name.split("__")[-1]) == ("x__a", "a")
    assert kitmodule.repeated([]) is None


def test_cell_list_without_corners(cell_list):
    text = "\n".join(line for line in GOOD_LIST.splitlines() if not line.startswith("corners"))
    with pytest.raises(InputError, match="corners"):
        read_cell_list(cell_list(text))


# ---- kit and cells ---------------------------------------------------------
def test_unknown_kit_and_library():
    with pytest.raises(InputError, match="nokit"):
        Kit("nokit")
    with pytest.raises(InputError, match="sky130_fd_io"):
        Kit("sky130A", "sky130_fd_io")


def test_cell_not_in_the_kit(kit):
    with pytest.raises(InputError, match="sky130_fd_sc_hd__nor9_1") as caught:
        kit.cell("nor9_1")
    assert caught.value.exit_code == 2


def test_sequential_cell_is_refused(kit):
    with pytest.raises(InputError, match="sky130_fd_sc_hd__dfxtp_1.*sequential"):
        kit.cell("dfxtp_1")


def test_cell_without_output_is_refused(kit):
    with pytest.raises(InputError, match="sky130_fd_sc_hd__tapvpwrvgnd_1.*no output"):
        kit.cell("tapvpwrvgnd_1")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SetupError, match="PDK_ROOT") as caught:
        Kit()
    assert caught.value.exit_code == 2


def test_pdk_root_without_kit_files(monkeypatch, tmp_path, tt):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    empty = Kit()
    reference = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    with pytest.raises(SetupError) as caught:
        empty.cell("nor4b_1")
    assert str(reference / "spice" / "sky130_fd_sc_hd.spice") in str(caught.value)
    assert caught.value.exit_code == 2
    with pytest.raises(SetupError) as caught:
        empty.header(tt)
    assert str(reference / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib") in str(caught.value)
    with pytest.raises(SetupError) as caught:
        empty.model_files("tt")
    assert str(tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice") in str(caught.value)


def test_cell_directions(nor4b, ebufn):
    assert nor4b.name == "sky130_fd_sc_hd__nor4b_1"
    assert (nor4b.inputs, nor4b.outputs) == (["A", "B", "C", "D_N"], ["Y"])
    assert (ebufn.inputs, ebufn.outputs) == (["A", "TE_B"], ["Z"])
    for supply in ("VPWR", "VGND", "VPB", "VNB"):
        assert supply in nor4b.ports
    assert nor4b.supplies["VPWR"] == "power" and nor4b.supplies["VNB"] == "ground"


def test_full_name_takes_both_forms(kit):
    assert kit.full_name("nor4b_1") == "sky130_fd_sc_hd__nor4b_1"
    assert kit.full_name("sky130_fd_sc_hd__nor4b_1") == "sky130_fd_sc_hd__nor4b_1"


def test_area_from_the_lef(nor4b):
    assert nor4b.area == pytest.approx(8.7584, abs=1e-9)


def test_subcircuit_devices(nor4b):
    kinds = {device.kind for device in nor4b.subcircuit.devices}
    assert kinds == {"nmos", "pmos"}
    for device in nor4b.subcircuit.devices:
        assert [terminal for terminal, _ in device.terminals] == ["d", "g", "s", "b"]
        assert 0 < device.params["l"] < 1 and 0 < device.params["w"] < 10


def test_subcircuit_reader_joins_continuations_and_refuses_other_devices():
    text = ".subckt cell A Y VGND\nX0 Y A VGND VGND nfet\n+ w=0.5 l=0.15\n.ends\n"
    cell = kitmodule.parse_subcircuit(text, "cell")
    assert cell.ports == ["A", "Y", "VGND"]
    assert cell.devices[0].params == {"w": 0.5, "l": 0.15}
    assert kitmodule.parse_subcircuit(text, "other") is None
    with pytest.raises(InputError, match="R1"):
        kitmodule.parse_subcircuit(".subckt cell A Y\nR1 A Y 1e3\n.ends\n", "cell")


# ---- corners ---------------------------------------------------------------
@pytest.mark.parametrize("temp, extrapolated", [(125.0, False), (125.01, True), (-40.0, False), (-40.01, True)])
def test_corner_extrapolated_at_each_limit(temp, extrapolated):
    assert Corner("c", "tt", 1.8, temp, "tt_025C_1v80").extrapolated is extrapolated


# ---- header ----------------------------------------------------------------
def test_kit_header(tt_header):
    assert tt_header.time_unit == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert tt_header.capacitance_unit == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert tt_header.units["capacitive_load_unit"] == (1.0, "pf")
    assert tt_header.threshold("input_threshold_pct_rise") == pytest.approx(0.5)
    assert tt_header.threshold("slew_lower_threshold_pct_rise") == pytest.approx(0.2)
    assert tt_header.threshold("slew_upper_threshold_pct_fall") == pytest.approx(0.8)
    transitions, voltages, rows = tt_header.driver
    assert voltages == [0.0, 0.5, 1.0]
    assert len(rows) == len(transitions) == 8
    assert all(row[0] == 0.0 and row[0] < row[1] < row[2] for row in rows)
    assert transitions == sorted(transitions)
    assert "tt_025C_1v80" in tt_header.operating


def test_case_header(unit_cases):
    header = read_header((unit_cases / "header.lib").read_text())
    assert header.time_unit == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.capacitance_unit == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert [header.threshold(name) for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                                                "output_threshold_pct_rise", "output_threshold_pct_fall",
                                                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                                                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
            ] == pytest.approx([0.45, 0.55, 0.48, 0.52, 0.10, 0.15, 0.90, 0.85])
    assert header.attributes["slew_derate_from_library"] == "0.6"
    assert header.driver == ([0.02, 0.1, 0.7], [0.0, 0.5, 1.0],
                             [[0.001, 0.013, 0.029], [0.003, 0.061, 0.127], [0.007, 0.433, 0.881]])
    assert header.voltages == {"VPWR": 1.5, "VGND": 0.0}
    assert header.operating["case_corner"]["temperature"] == "30.0"
    assert "case_cell" not in header.text


def test_header_missing_a_key_fails(unit_cases):
    text = (unit_cases / "header.lib").read_text().replace("slew_derate_from_library : 0.6;\n", "")
    with pytest.raises(InputError, match="slew_derate_from_library"):
        read_header(text)


def test_header_with_a_ragged_driver_table_fails(unit_cases):
    text = (unit_cases / "header.lib").read_text().replace('"0.007, 0.433, 0.881"', '"0.007, 0.433"')
    with pytest.raises(InputError, match="driver waveform"):
        read_header(text)


def test_header_without_driver_waveform_fails(unit_cases):
    text = (unit_cases / "header.lib").read_text()
    start = text.index("    normalized_driver_waveform")
    end = text.index("    cell (")
    with pytest.raises(InputError, match="normalized_driver_waveform"):
        read_header(text[:start] + text[end:])


@pytest.mark.parametrize("text, base, expected", [("1ns", "s", 1e-9), ('"1ps"', "s", 1e-12), ("10ps", "s", 1e-11),
                                                  ("1pf", "f", 1e-12), ("1ff", "f", 1e-15)])
def test_unit(text, base, expected):
    assert unit(text, base) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["ns", "1 ks", "1nf"])
def test_garbled_unit_fails(text):
    with pytest.raises(InputError):
        unit(text, "s")


# ---- grids -----------------------------------------------------------------
def test_grids_of_nor4b(kit, tt, nor4b):
    grids = kit.grids(tt, nor4b)
    transitions, loads = grids["Y"]
    assert list(grids) == ["Y"]
    assert len(transitions) == 7 and len(loads) == 7
    assert transitions == sorted(transitions) and loads == sorted(loads)


def test_grids_of_a_three_state_output_come_from_a_combinational_arc(kit, tt, ebufn):
    transitions, loads = kit.grids(tt, ebufn)["Z"]
    pin = libparse.parse(libparse.cell_text(kit.liberty_text(tt.header), ebufn.name)).find("pin", "Z")
    combinational = [timing for timing in pin.all("timing")
                     if timing.attributes.get("timing_type", "combinational") == "combinational"]
    assert combinational
    table = combinational[0].find("cell_rise")
    assert loads == libparse.floats(table.complex["index_2"][0][0])
    assert transitions == libparse.floats(table.complex["index_1"][0][0])


def test_grids_of_a_cell_missing_from_the_kit_liberty(kit, tt, nor4b):
    ghost = Cell("sky130_fd_sc_hd__nor9_1", "nor9_1", nor4b.subcircuit, ["A"], ["Y"], 1.0)
    with pytest.raises(InputError, match="sky130_fd_sc_hd__nor9_1"):
        kit.grids(tt, ghost)


def test_reference_point_is_the_nearest_grid_point(kit, nor4b_setup, ebufn_setup):
    transition, loads = reference_point(kit, nor4b_setup)
    grid_transitions, grid_loads = kit.grids(nor4b_setup.corner, nor4b_setup.cell)["Y"]
    assert transition == pytest.approx(0.282311e-9, rel=1e-6, abs=0)
    assert loads["Y"] == pytest.approx(0.00831108e-12, rel=1e-6, abs=0)
    # the neighbours on each side lie farther from the setting and from 10 fF
    target = capacitance.REFERENCE_TRANSITION / 1e-9
    index = grid_transitions.index(0.282311)
    assert abs(grid_transitions[index - 1] - target) > abs(0.282311 - target) < abs(grid_transitions[index + 1] - target)
    index = grid_loads.index(0.00831108)
    assert abs(grid_loads[index - 1] - 0.01) > abs(0.00831108 - 0.01) < abs(grid_loads[index + 1] - 0.01)
    _, loads = reference_point(kit, ebufn_setup)
    assert loads["Z"] == pytest.approx(0.0102496e-12, rel=1e-6, abs=0)


def test_reference_point_of_a_corner_whose_grid_lacks_the_study_value(kit):
    # ss_125C_1v60 takes the grids of ss_100C_1v60, which hold no 0.282311 ns
    ss = kit.corner("ss_125C_1v60")
    setup = Setup(kit, kit.cell("inv_1"), ss, kit.header(ss))
    transition, loads = reference_point(kit, setup)
    assert transition == pytest.approx(0.223607e-9, rel=1e-6, abs=0)
    assert loads["Y"] == pytest.approx(14.31e-15, rel=1e-3, abs=0)
    assert other_loads(setup, kit.grids(ss, setup.cell))["Y"] == pytest.approx(4.679e-15, rel=1e-3, abs=0)


# ---- SPICE numbers ---------------------------------------------------------
@pytest.mark.parametrize("text, expected", [
    ("1m", 1e-3), ("1M", 1e-3), ("1meg", 1e6), ("1MEG", 1e6), ("2.5u", 2.5e-6), ("5f", 5e-15),
    ("10pF", 10e-12), ("1kOhm", 1e3), ("3n", 3e-9), ("1t", 1e12), ("2g", 2e9), ("7a", 7e-18),
    ("1mil", 25.4e-6), ("1e+06u", 1.0), ("150000u", 0.15), ("-1.5e-3", -1.5e-3), (".5", 0.5), ("42", 42.0),
])
def test_value_reads_suffixes(text, expected):
    assert math.isclose(value(text), expected, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["", "u", "abc", "1.2.3", "--1", "1 meg", "1e3e4", "0x10"])
def test_value_refuses_garbled_numbers(text):
    with pytest.raises(InputError):
        value(text)


def test_cell_list_that_is_a_folder(tmp_path):
    folder = tmp_path / "cells.toml"
    folder.mkdir()
    with pytest.raises(InputError, match="the cell list cannot be read") as caught:
        read_cell_list(folder)
    assert str(folder) in str(caught.value) and caught.value.exit_code == 2


# ---- kit Liberty cut short -------------------------------------------------
def cut_kit(tmp_path, kit, corner, mark, extra):
    """A kit folder whose Liberty of the corner ends extra characters after mark; the rest is linked."""
    reference = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    for folder in ("spice", "verilog", "lef"):
        (reference / folder).parent.mkdir(parents=True, exist_ok=True)
        (reference / folder).symlink_to(kit.reference / folder)
    text = kit.liberty_text(corner.header)
    path = reference / "lib" / f"sky130_fd_sc_hd__{corner.header}.lib"
    path.parent.mkdir()
    path.write_text(text[:text.index(mark) + extra])
    return Kit(root=tmp_path), path


def test_a_kit_liberty_cut_inside_a_cell_is_named(tmp_path, kit, tt):
    cut, path = cut_kit(tmp_path, kit, tt, 'cell ("sky130_fd_sc_hd__a2111oi_4")', 2000)
    with pytest.raises(InputError) as caught:
        cut.grids(tt, cut.cell("nor4b_1"))
    assert str(caught.value) == f"{path}: cell sky130_fd_sc_hd__a2111oi_4 is not closed in the Liberty text"
    assert caught.value.exit_code == 2


def test_a_kit_liberty_cut_inside_its_header_is_named(tmp_path, kit, tt):
    cut, path = cut_kit(tmp_path, kit, tt, "normalized_driver_waveform", 40)
    with pytest.raises(InputError) as caught:
        cut.header(tt)
    assert str(caught.value).startswith(f"{path}: ")
    assert caught.value.exit_code == 2
