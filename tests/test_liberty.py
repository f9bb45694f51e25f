# ----------------------------------------------------------------------------
# test_liberty.py : tests of the Liberty writer
# ----------------------------------------------------------------------------
import pytest

from lucap import arcs, libparse, liberty, tables
from lucap.liberty import fmt

PICO = 1e-12


@pytest.fixture
def written(tmp_path, ebufn_result):
    path = liberty.write_cell(tmp_path / "cells" / "ebufn_8.lib", ebufn_result(), ["first comment", "second comment"])
    return path, libparse.parse(path.read_text())


def test_file_parses_as_one_library_with_one_cell(written):
    path, library = written
    assert library.kind == "library" and library.args == ["lucap_tt_025C_1v80"]
    assert [cell.args[0] for cell in library.all("cell")] == ["sky130_fd_sc_hd__ebufn_8"]
    text = path.read_text()
    assert text.startswith("/* first comment */\n/* second comment */\n")


def test_header(written, tt_header):
    _, library = written
    assert library.complex["define"] == [["lucap_rise_edge_capacitance", "pin", "float"],
                                         ["lucap_fall_edge_capacitance", "pin", "float"]]
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    for key in liberty.HEADER_COPIED:
        if key in liberty.STRINGS:
            assert library.attributes[key] == tt_header.attributes[key]
        else:
            assert float(library.attributes[key]) == float(tt_header.attributes[key])
    assert library.attributes["default_operating_conditions"] == "tt_025C_1v80"
    assert library.attributes["nom_voltage"] == "1.8" and library.attributes["nom_temperature"] == "25"
    conditions = library.find("operating_conditions", "tt_025C_1v80")
    assert conditions.number("voltage") == 1.8 and conditions.number("temperature") == 25.0
    assert conditions.number("process") == 1.0
    assert {args[0]: float(args[1]) for args in library.complex["voltage_map"]} == \
        {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}


def test_driver_waveform_is_carried(written, tt_header):
    _, library = written
    waveform = library.find("normalized_driver_waveform")
    transitions, voltages, rows = tt_header.driver
    assert libparse.floats(waveform.complex["index_1"][0][0]) == pytest.approx(transitions, rel=1e-9)
    assert libparse.floats(waveform.complex["index_2"][0][0]) == pytest.approx(voltages)
    written_rows = [libparse.floats(row) for row in waveform.complex["values"][0]]
    assert [len(row) for row in written_rows] == [len(row) for row in rows]
    assert sum(written_rows, []) == pytest.approx(sum(rows, []), rel=1e-9)


def test_cell_area_and_pg_pins(written, ebufn):
    _, library = written
    cell = library.find("cell")
    assert cell.number("area") == pytest.approx(ebufn.area, rel=1e-12)
    assert {pin.args[0]: pin.attributes["pg_type"] for pin in cell.all("pg_pin")} == \
        {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    assert all(pin.attributes["voltage_name"] == pin.args[0] for pin in cell.all("pg_pin"))


def test_input_pin_capacitances(written):
    _, library = written
    cell = library.find("cell")
    expected = {"A": (1.52, 1.37, 1.52, (1.11, 1.37), (1.23, 1.52), 1.71, 1.94),
                "TE_B": (2.66, 2.41, 2.66, (2.13, 2.41), (2.27, 2.66), 2.83, 2.97)}
    for name, (total, rise, fall, rise_range, fall_range, rise_edge, fall_edge) in expected.items():
        pin = cell.find("pin", name)
        assert pin.attributes["direction"] == "input"
        assert pin.attributes["related_power_pin"] == "VPWR" and pin.attributes["related_ground_pin"] == "VGND"
        assert pin.number("capacitance") == pytest.approx(total * 1e-3, rel=1e-9)
        assert pin.number("rise_capacitance") == pytest.approx(rise * 1e-3, rel=1e-9)
        assert pin.number("fall_capacitance") == pytest.approx(fall * 1e-3, rel=1e-9)
        assert [float(x) for x in pin.complex["rise_capacitance_range"][0]] == \
            pytest.approx([value * 1e-3 for value in rise_range], rel=1e-9)
        assert [float(x) for x in pin.complex["fall_capacitance_range"][0]] == \
            pytest.approx([value * 1e-3 for value in fall_range], rel=1e-9)
        assert pin.number("lucap_rise_edge_capacitance") == pytest.approx(rise_edge * 1e-3, rel=1e-9)
        assert pin.number("lucap_fall_edge_capacitance") == pytest.approx(fall_edge * 1e-3, rel=1e-9)


def test_three_state_output(written):
    path, library = written
    pin = library.find("cell").find("pin", "Z")
    assert pin.attributes["direction"] == "output"
    assert pin.attributes["function"] == "(A)"
    assert pin.attributes["three_state"] == "(TE_B)"
    assert pin.number("capacitance") == pytest.approx(3.58e-3, rel=1e-9)
    assert pin.number("rise_capacitance") == pytest.approx(3.34e-3, rel=1e-9)
    assert pin.number("fall_capacitance") == pytest.approx(3.58e-3, rel=1e-9)
    assert [float(x) for x in pin.complex["rise_capacitance_range"][0]] == pytest.approx([3.12e-3, 3.34e-3], rel=1e-9)
    assert [float(x) for x in pin.complex["fall_capacitance_range"][0]] == pytest.approx([3.21e-3, 3.58e-3], rel=1e-9)
    assert pin.number("lucap_rise_edge_capacitance") == pytest.approx(3.76e-3, rel=1e-9)
    assert pin.number("lucap_fall_edge_capacitance") == pytest.approx(3.89e-3, rel=1e-9)
    assert "/* rise range from !A&TE_B to A&TE_B; fall range from A&TE_B to !A&TE_B */" in path.read_text()


def test_pins_carry_their_attributes_in_one_order(written):
    path, _ = written
    lines = [line.strip() for line in path.read_text().splitlines()]
    order = ("/* rise range from ", "capacitance :", "rise_capacitance :", "fall_capacitance :",
             "rise_capacitance_range (", "fall_capacitance_range (", "lucap_rise_edge_capacitance :",
             "lucap_fall_edge_capacitance :")
    for name in ("A", "TE_B", "Z"):
        start = lines.index(f'pin ("{name}") {{')
        group = lines[start:lines.index("}", start)]
        written_order = [line.split(" ")[0] for line in group if line.startswith(order)]
        assert written_order == ["/*", "capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                                 "fall_capacitance_range", "lucap_rise_edge_capacitance",
                                 "lucap_fall_edge_capacitance"], name


def test_output_without_three_state(tmp_path, ebufn_result):
    result = ebufn_result()
    result.logic.table = {(0, 0): {"Z": 0}, (1, 0): {"Z": 1}, (0, 1): {"Z": 0}, (1, 1): {"Z": 1}}
    path = liberty.write_cell(tmp_path / "plain.lib", result, [])
    pin = libparse.parse(path.read_text()).find("cell").find("pin", "Z")
    assert pin.attributes["function"] == "(A)"
    assert "three_state" not in pin.attributes and "capacitance" not in pin.attributes


def test_rewrite_replaces_the_file_and_leaves_no_temporary(tmp_path, ebufn_result):
    path = tmp_path / "cell.lib"
    liberty.write_cell(path, ebufn_result(), ["old"])
    liberty.write_cell(path, ebufn_result(), ["new"])
    assert path.read_text().startswith("/* new */")
    assert [item.name for item in tmp_path.iterdir()] == ["cell.lib"]


def test_failed_write_keeps_the_old_file(tmp_path, ebufn_result):
    path = tmp_path / "cell.lib"
    liberty.write_cell(path, ebufn_result(), ["old"])
    before = path.read_text()
    result = ebufn_result()
    del result.summaries["TE_B"]
    with pytest.raises(KeyError):
        liberty.write_cell(path, result, ["new"])
    assert path.read_text() == before
    assert [item.name for item in tmp_path.iterdir()] == ["cell.lib"]


@pytest.mark.parametrize("number, text", [(0, "0"), (0.0, "0"), (1.0, "1"), (25.0, "25"), (-40.0, "-40"),
                                          (0.00137, "0.00137"), (1e-4, "0.0001"), (5e-5, "5.000000e-05"),
                                          (8.7584, "8.7584")])
def test_number_format(number, text):
    assert fmt(number) == text
    assert float(fmt(number)) == pytest.approx(number, rel=1e-9)


def test_small_capacitance_keeps_its_digits(tmp_path, ebufn_result):
    result = ebufn_result()
    summary = result.summaries["A"]
    summary.rise[0].value = 0.0123456e-15
    path = liberty.write_cell(tmp_path / "cell.lib", result, [])
    pin = libparse.parse(path.read_text()).find("cell").find("pin", "A")
    assert float(pin.complex["rise_capacitance_range"][0][0]) == pytest.approx(0.0123456e-3, rel=1e-6)


# ---- timing groups ---------------------------------------------------------
NANO = 1e-9
RISE_GRID = ((0.01 * NANO, 0.5 * NANO), (0.001 * PICO, 0.01 * PICO, 0.05 * PICO))
FALL_GRID = ((0.01 * NANO, 0.4 * NANO), (0.001 * PICO, 0.01 * PICO, 0.06 * PICO))
STATE = (("TE_B", 0),)


def nldm(grid, first):
    """A 2x3 table whose values all differ, first is the corner value in seconds."""
    transitions, loads = grid
    values = [[first + (3 * i + j) * 1.25e-12 + i * j * 0.5e-12 for j in range(3)] for i in range(2)]
    return tables.Table(transitions, loads, values)


def a_to_z(rise_grid, fall_grid):
    groups = []
    for state, first in ((None, 20e-12), (STATE, 40e-12)):
        found = {"cell_rise": nldm(rise_grid, first), "rise_transition": nldm(rise_grid, first + 7e-12),
                 "cell_fall": nldm(fall_grid, first + 3e-12), "fall_transition": nldm(fall_grid, first + 11e-12)}
        groups.append(arcs.Group(state, "positive_unate", found))
    return arcs.Arc("A", "Z", "positive_unate", groups)


@pytest.mark.parametrize("rise_grid, fall_grid", [(RISE_GRID, FALL_GRID), (FALL_GRID, RISE_GRID)])
def test_timing_groups(tmp_path, ebufn_result, tt_header, rise_grid, fall_grid):
    arc = a_to_z(rise_grid, fall_grid)
    result = ebufn_result(arcs=[arc])
    path = liberty.write_cell(tmp_path / "ebufn_8.lib", result, [])
    library = libparse.parse(path.read_text())

    templates = {group.args[0]: group for group in library.all("lu_table_template")}
    assert set(templates) == {"del_1_2_3", "driver_waveform_template"}
    assert templates["del_1_2_3"].attributes["variable_1"] == "input_net_transition"
    assert templates["del_1_2_3"].attributes["variable_2"] == "total_output_net_capacitance"

    cell = library.find("cell")
    timings = cell.find("pin", "Z").all("timing")
    assert len(timings) == 2
    for timing, group in zip(timings, arc.groups):
        assert timing.attributes["related_pin"] == "A"
        assert timing.attributes["timing_type"] == "combinational"
        assert timing.attributes["timing_sense"] == "positive_unate"
        if group.state is None:
            assert "when" not in timing.attributes and "sdf_cond" not in timing.attributes
        else:
            assert timing.attributes["when"] == "!TE_B"
            assert timing.attributes["sdf_cond"] == "TE_B == 1'b0"
        for name in liberty.TABLES:
            table, written_table = group.tables[name], timing.find(name)
            assert written_table.args == ["del_1_2_3"]
            assert libparse.floats(written_table.complex["index_1"][0][0]) == \
                pytest.approx([t / NANO for t in table.transitions], rel=1e-9)
            assert libparse.floats(written_table.complex["index_2"][0][0]) == \
                pytest.approx([l / PICO for l in table.loads], rel=1e-9)
            rows = [libparse.floats(row) for row in written_table.complex["values"][0]]
            assert rows == [pytest.approx([value / NANO for value in row], rel=1e-9) for row in table.values]

    assert cell.find("pin", "A").number("max_transition") == pytest.approx(0.4, rel=1e-12)
    assert cell.find("pin", "TE_B").number("max_transition") == \
        pytest.approx(result.kit_grids["Z"][0][-1], rel=1e-12)
    assert cell.find("pin", "Z").number("max_capacitance") == pytest.approx(0.05, rel=1e-12)
