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


# ---- braces and cell words in comments and strings -------------------------
ALPHA = """cell (alpha) {
        area : 1.5;{inside}
        pin (A) { direction : input; }
    }"""

LIBRARY = """library (l) {
    time_unit : "1ns";{before}
    {alpha}
    cell ("beta") { area : 2.5; }
}
"""

MISLEADING = {
    "comment": "/* } } cell (ghost) { area : 9; */",
    "line comment": "// } } cell (ghost) { area : 9;",
    "string": 'note : "} } cell (ghost) { area : 9;";',
    "opening comment": "/* { { cell (alpha) { */",
    "opening string": 'note : "{ { cell (alpha) {";',
}


def misleading(before="", inside=""):
    alpha = ALPHA.replace("{inside}", inside and "\n        " + inside)
    return alpha, LIBRARY.replace("{before}", before and "\n    " + before).replace("{alpha}", alpha)


@pytest.mark.parametrize("place", ["before", "inside"])
@pytest.mark.parametrize("kind", MISLEADING)
def test_cell_text_is_not_misled(kind, place):
    alpha, text = misleading(**{place: MISLEADING[kind]})
    assert libparse.cell_text(text, "alpha") == alpha
    assert libparse.parse(libparse.cell_text(text, "alpha")).find("pin", "A").attributes == {"direction": "input"}
    assert libparse.parse(libparse.cell_text(text, "beta")).number("area") == 2.5
    assert [name for name, _, _ in libparse.cells(text)] == ["alpha", "beta"]
    for name in ("ghost", "gamma"):
        assert libparse.cell_text(text, name) is None


@pytest.mark.parametrize("kind", MISLEADING)
def test_header_text_is_not_misled(kind):
    _, text = misleading(before=MISLEADING[kind])
    header = libparse.parse(libparse.header_text(text))
    assert header.all("cell") == []
    assert header.attributes["time_unit"] == "1ns"
    if "note" in MISLEADING[kind]:
        assert header.attributes["note"] == MISLEADING[kind].split('"')[1]


def test_a_cell_inside_another_group_is_not_a_library_cell():
    text = "library (l) { group (g) { cell (inner) { area : 1; } } cell (outer) { area : 2; } }"
    assert [name for name, _, _ in libparse.cells(text)] == ["outer"]
    assert libparse.cell_text(text, "inner") is None


def test_cell_spans_point_into_the_text():
    _, text = misleading(before=MISLEADING["string"], inside=MISLEADING["comment"])
    for name, start, end in libparse.cells(text):
        assert text[start:end].startswith("cell (") and text[start:end].endswith("}")
        assert libparse.parse(text[start:end]).args == [name]


@pytest.mark.parametrize("text", [
    "library (l) { cell (beta) { area : 1; /* } */ ",
    'library (l) { cell (beta) { area : 1; note : "}"; ',
    "library (l) { cell (beta) { area : 1; // }\n",
    "library (l) { cell (alpha) { } cell (beta) { pin (A) { } ",
], ids=["brace in a comment", "brace in a string", "brace in a line comment", "second cell"])
def test_cell_closed_only_in_a_comment_or_string_fails(text):
    with pytest.raises(InputError, match="beta"):
        libparse.cell_text(text, "beta")
    with pytest.raises(InputError, match="beta"):
        list(libparse.cells(text))


def test_header_text_ending_in_a_comment():
    header = libparse.parse(libparse.header_text("library (l) { a : 1; } /* } */\n"))
    assert header.attributes == {"a": "1"}


@pytest.mark.parametrize("text", ["library (l) { a : 1; /* } */", 'library (l) { a : "}";', ""],
                         ids=["brace in a comment", "brace in a string", "empty"])
def test_header_text_without_the_closing_brace_fails(text):
    with pytest.raises(InputError, match="closing brace"):
        libparse.header_text(text)


def test_spans_give_each_token_its_place():
    text = 'a : "x y"; /* c */ b (1) // d\n'
    assert list(libparse.spans(text)) == [("a", 0, 1), (":", 2, 3), ('"x y"', 4, 9), (";", 9, 10), ("b", 19, 20),
                                          ("(", 21, 22), ("1", 22, 23), (")", 23, 24)]
    assert list(libparse.tokens(text)) == [token for token, _, _ in libparse.spans(text)]
