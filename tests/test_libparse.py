# ----------------------------------------------------------------------------
# test_libparse.py : tests of the Liberty reader
# ----------------------------------------------------------------------------
import pytest

from lucap import libparse
from lucap.errors import InputError


# ---- groups and attributes -------------------------------------------------
def test_groups_and_simple_attributes():
    group = libparse.parse('library (lib) { a : 1; b : "two words"; cell (x) { area : 2.5; } cell (y) { } }')
    assert group.kind == "library" and group.args == ["lib"]
    assert group.attributes == {"a": "1", "b": "two words"}
    assert [child.args[0] for child in group.all("cell")] == ["x", "y"]
    assert group.find("cell", "x").number("area") == 2.5
    assert group.find("cell", "z") is None


def test_complex_attributes_keep_every_occurrence():
    group = libparse.parse('library (lib) { voltage_map ("VPWR", 1.8); voltage_map ("VGND", 0); '
                           'capacitive_load_unit (1, "pf"); define (x, pin, float); }')
    assert group.complex["voltage_map"] == [["VPWR", "1.8"], ["VGND", "0"]]
    assert group.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert group.complex["define"] == [["x", "pin", "float"]]


def test_group_with_no_arguments():
    group = libparse.parse("library (lib) { timing () { related_pin : A; } }")
    assert group.groups[0].kind == "timing" and group.groups[0].args == []
    assert group.groups[0].attributes["related_pin"] == "A"


def test_comments_are_skipped():
    text = "/* lead */ library (lib) { /* a : 9; */ a : 1; // b : 9;\n c : 3; }"
    assert libparse.parse(text).attributes == {"a": "1", "c": "3"}


def test_line_continuation_inside_a_complex_attribute():
    group = libparse.parse('library (lib) { values ("1, 2", \\\n   "3, 4"); }')
    rows = group.complex["values"][0]
    assert [libparse.floats(row) for row in rows] == [[1.0, 2.0], [3.0, 4.0]]


def test_number_of_a_missing_or_garbled_attribute_fails():
    group = libparse.parse("cell (x) { area : big; }")
    with pytest.raises(InputError, match="area"):
        group.number("area")
    with pytest.raises(InputError, match="height"):
        group.number("height")


def test_floats_reads_commas_and_spaces():
    assert libparse.floats(" 0.1, 0.2  0.3,0.4 ") == [0.1, 0.2, 0.3, 0.4]


def test_floats_refuses_a_word():
    with pytest.raises(InputError):
        libparse.floats("0.1, x, 0.3")


# ---- garbled text ----------------------------------------------------------
@pytest.mark.parametrize("text", [
    "library (lib) { a : 1;",
    "library (lib) { cell (x) { a : 1; }",
    "library (lib { a : 1; }",
    "library (lib)",
    "",
    "library (lib) { a : 1 }",
    "library (lib) { a : 1\n b : 2; }",
    "library (lib) { a : 1; stray b; }",
    "library (lib) { ; }",
    'library (lib) { a : "open; }',
    "library (lib) { a : 1; } stray",
    "library (lib) { a : 1; } }",
], ids=["unclosed body", "unclosed inner group", "unclosed arguments", "no body", "empty",
        "semicolon missing before brace", "semicolon missing before next attribute",
        "word in group", "lone semicolon", "open quote", "word after library", "brace after library"])
def test_garbled_text_fails(text):
    with pytest.raises(InputError):
        libparse.parse(text)


def test_unclosed_comment_fails():
    with pytest.raises(InputError):
        libparse.parse("library (lib) { /* a : 1; }")


# ---- cell and header text --------------------------------------------------
def test_cell_text_on_the_small_case(unit_cases):
    text = (unit_cases / "small.lib").read_text()
    alpha = libparse.cell_text(text, "alpha_1")
    group = libparse.parse(alpha)
    assert group.kind == "cell" and group.args == ["alpha_1"]
    assert group.number("area") == 3.5
    table = group.find("pin", "Y").find("timing").find("cell_rise")
    assert [libparse.floats(row) for row in table.complex["values"][0]] == [[0.11, 0.13], [0.21, 0.23],
                                                                             [0.41, 0.43]]
    assert "alpha_12" not in alpha
    longer = libparse.parse(libparse.cell_text(text, "alpha_12"))
    assert longer.number("area") == 7.25
    assert libparse.cell_text(text, "alpha") is None


def test_cell_text_of_an_unclosed_cell_fails():
    with pytest.raises(InputError, match="beta"):
        libparse.cell_text("library (l) { cell (beta) { area : 1; ", "beta")


def test_header_text_on_the_small_case(unit_cases):
    text = (unit_cases / "small.lib").read_text()
    header = libparse.parse(libparse.header_text(text))
    assert header.all("cell") == []
    assert header.attributes["time_unit"] == "1ns"
    assert header.attributes["nom_voltage"] == "1.25"
    assert header.complex["voltage_map"] == [["VPWR", "1.25"]]
    template = header.find("lu_table_template", "delay_3x2")
    assert libparse.floats(template.complex["index_1"][0][0]) == [0.1, 0.2, 0.4]


def test_header_text_of_a_library_without_cells():
    text = "library (l) { a : 1; group (g) { b : 2; }}"
    header = libparse.parse(libparse.header_text(text))
    assert header.attributes == {"a": "1"}
    assert header.find("group", "g").attributes == {"b": "2"}
