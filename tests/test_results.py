# ----------------------------------------------------------------------------
# test_results.py : the results document of a library run
# ----------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import REPOSITORY, write_text
from lucap import cli

CASES = REPOSITORY / "tests" / "cases" / "results"
CORNER = "tt_025C_1v80"
NOR4B = "sky130_fd_sc_hd__nor4b_1"
EBUFN = "sky130_fd_sc_hd__ebufn_8"
COLUMNS = ("pin", "edge", "written", "least", "least state", "greatest", "greatest state", "stiff greatest",
           "predicted", "edge greatest", "edge state", "static delay", "miller delay", "miller edge")
EXTREMES = ("written", "least", "least state", "greatest", "greatest state")
EDGE = ("edge greatest", "edge state")
PARTS = ("static delay", "miller delay", "miller edge")
ERRORS = "Predicted and proved worst error per pin and edge"
LARGEST = "Largest error of each check"
RULE = re.compile(r"=+(  +=+)+")      # a table rule of two columns or more


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A copy of the case reports and verdicts under build/, with the test run from the folder above it."""
    shutil.copytree(CASES / "reports", tmp_path / "build" / "reports")
    shutil.copytree(CASES / "proof", tmp_path / "build" / "proof")
    monkeypatch.chdir(tmp_path)
    return tmp_path / "build"


def report_path(name, corner=CORNER):
    return Path("build") / "reports" / corner / f"{name}.json"


def verdict_path(name, corner=CORNER):
    return Path("build") / "proof" / corner / f"{name}.json"


def edit(path, change):
    data = json.loads(Path(path).read_text())
    change(data)
    Path(path).write_text(json.dumps(data))


def generate(*reports, proof=True, out="results.rst"):
    argv = ["results", *map(str, reports or (report_path(NOR4B), report_path(EBUFN)))]
    if proof:
        argv += ["--proof", "build/proof"]
    return cli.main(argv + ["--out", out])


def sections(lines):
    """(title, underline character, line number) of each section title, the document title left out."""
    found = []
    for at, (line, below) in enumerate(zip(lines, lines[1:] + [""])):
        above = lines[at - 1] if at else ""
        if line.strip() and len(set(below)) == 1 and below[0] in "=-" and len(below) == len(line) \
                and above != below:
            found.append((line, below[0], at))
    return found


def simple_tables(lines):
    """(line number, header, rows) of each simple table, each row cut at the columns of the table's rules."""
    found, at = [], 0
    while at < len(lines):
        if not RULE.fullmatch(lines[at]):
            at += 1
            continue
        rule, start = lines[at], at
        spans = [match.span() for match in re.finditer("=+", rule)]
        assert lines[at + 2] == rule, f"line {at + 3}: the rule under the header differs from the top rule"
        end = lines.index(rule, at + 3)
        rows = []
        for number, line in enumerate([lines[at + 1]] + lines[at + 3:end], at + 2):
            assert line.strip() and not RULE.fullmatch(line), f"line {number}: a blank line or rule inside a table"
            for (_, stop), (following, _) in zip(spans, spans[1:]):
                assert not line[stop:following].strip(), f"line {number}: text crosses a column gap: {line}"
            bounds = [first for first, _ in spans] + [None]
            cells = [line[first:following].strip() for first, following in zip(bounds, bounds[1:])]
            assert cells[0], f"line {number}: the first column is empty"
            rows.append(cells)
        found.append((start, rows[0], rows[1:]))
        at = end + 1
    return found


def check_document(text):
    """Check by hand what docutils would refuse or misread: title underlines, numbering, table columns, and the
    sentence before each table."""
    lines = text.splitlines()
    titles = sections(lines)
    numbers = []
    for words, mark, at in titles:
        number = words.split(" ", 1)[0]
        if mark == "=":
            assert re.fullmatch(r"\d+\.", number), f"line {at + 1}: section {words} is not numbered"
            numbers.append([int(number[:-1]), 0])
        else:
            assert numbers and number == f"{numbers[-1][0]}.{numbers[-1][1] + 1}", f"line {at + 1}: {words}"
            numbers[-1][1] += 1
    assert [item[0] for item in numbers] == list(range(1, len(numbers) + 1))
    underlines = {at + 1 for _, _, at in titles}
    for at, line in enumerate(lines):
        if re.fullmatch(r"[=-]+", line) and at not in underlines:
            heading = at + 2 < len(lines) and lines[at + 2] == line and len(lines[at + 1]) == len(line)
            assert heading or at >= 2 and lines[at - 2] == line, f"line {at + 1}: a rule that underlines no title"
    tables = simple_tables(lines)
    for start, _, _ in tables:
        assert lines[start - 1] == "" and lines[start - 2].endswith("."), f"line {start + 1}: no sentence before"
    return titles, tables


def tables(path="results.rst"):
    """{section title without its number: [rows of cells]} of the tables of a written file, header left out."""
    titles, found = check_document(Path(path).read_text())
    named = {}
    for start, _, rows in found:
        words = [title for title, _, at in titles if at < start][-1]
        named[words.split(" ", 1)[1]] = rows
    return named


def rows_of(cell, path="results.rst"):
    return [dict(zip(COLUMNS, row)) for row in tables(path)[cell]]


def row(cell, pin, edge, path="results.rst"):
    [found] = [item for item in rows_of(cell, path) if (item["pin"], item["edge"]) == (pin, edge)]
    return found


def summary(cell, path="results.rst"):
    [found] = [item for item in tables(path)["Proof verdicts"] if item[0] == cell]
    return found


def errors(cell, pin, edge, path="results.rst"):
    [found] = [item for item in tables(path)[ERRORS] if item[:3] == [cell, pin, edge]]
    return found[3:]


# ---- cell tables -----------------------------------------------------------
def test_every_section_title_is_numbered(build):
    assert generate() == 0
    lines = Path("results.rst").read_text().splitlines()
    assert [title for title, _, _ in sections(lines)] == ["1. Run", "2. Proof verdicts", f"3. {LARGEST}",
                                                          f"4. {ERRORS}", "5. Pin capacitance", "5.1 nor4b_1",
                                                          "5.2 ebufn_8"]
    assert list(tables()) == ["Proof verdicts", LARGEST, ERRORS, "nor4b_1", "ebufn_8"]
    assert generate(proof=False) == 0
    lines = Path("results.rst").read_text().splitlines()
    assert [title for title, _, _ in sections(lines)] == ["1. Run", "2. Pin capacitance", "2.1 nor4b_1",
                                                          "2.2 ebufn_8"]
    assert list(tables()) == ["nor4b_1", "ebufn_8"]


def test_each_cell_gets_a_titled_table_in_the_order_given(build):
    assert generate(report_path(EBUFN), report_path(NOR4B), proof=False) == 0
    assert list(tables()) == ["ebufn_8", "nor4b_1"]
    text = Path("results.rst").read_text()
    assert "2.1 ebufn_8\n-----------\n\nThe pin capacitance of ebufn_8 is given below" in text


def test_rows_run_over_the_inputs_then_the_three_state_output(build):
    assert generate(proof=False) == 0
    assert [(item["pin"], item["edge"]) for item in rows_of("ebufn_8")] == \
        [("A", "rise"), ("A", "fall"), ("TE_B", "rise"), ("TE_B", "fall"), ("Z", "rise"), ("Z", "fall")]
    assert [(item["pin"], item["edge"]) for item in rows_of("nor4b_1")] == \
        [("A", "rise"), ("A", "fall"), ("D_N", "rise"), ("D_N", "fall")]


def test_the_written_column_is_the_greatest_fitted_capacitance(build):
    assert generate(proof=False) == 0
    for cell in ("nor4b_1", "ebufn_8"):
        for item in rows_of(cell):
            assert item["written"] == item["greatest"]
    assert row("ebufn_8", "Z", "fall")["written"] == "16.6796"


def test_least_greatest_and_edge_come_with_their_states(build):
    assert generate(proof=False) == 0
    # A rise has its greatest in the first state of the report, A fall in the second
    rise, fall = row("nor4b_1", "A", "rise"), row("nor4b_1", "A", "fall")
    assert [rise[key] for key in EXTREMES + EDGE] == ["1.9331", "1.9082", "!B&!C&!D_N", "1.9331", "!B&!C&D_N",
                                                      "2.0317", "!B&!C&!D_N"]
    assert [fall[key] for key in EXTREMES + EDGE] == ["1.6521", "1.6188", "!B&!C&D_N", "1.6521", "!B&!C&!D_N",
                                                      "2.0387", "!B&!C&D_N"]
    close = row("nor4b_1", "D_N", "rise")
    assert (close["least"], close["greatest"]) == ("0.9575", "0.9576")


def test_swapped_least_and_greatest_fields_change_the_table(build):
    def swap(data):
        pin = data["pins"]["A"]
        for kind in ("fF", "state"):
            pin[f"rise_min_{kind}"], pin[f"rise_max_{kind}"] = pin[f"rise_max_{kind}"], pin[f"rise_min_{kind}"]

    edit(report_path(NOR4B), swap)
    assert generate(proof=False) == 0
    item = row("nor4b_1", "A", "rise")
    assert [item[key] for key in EXTREMES] == ["1.9082", "1.9331", "!B&!C&D_N", "1.9082", "!B&!C&!D_N"]
    # the parts follow the written state
    assert [item[key] for key in PARTS] == ["1.9436", "-0.0354", "+0.2673"]


def test_the_parts_are_those_of_the_written_state(build):
    assert generate(proof=False) == 0
    # greatest in the first state of the report, then in the second
    assert [row("nor4b_1", "A", "rise")[key] for key in PARTS] == ["1.9513", "-0.0181", "+0.2489"]
    assert [row("nor4b_1", "A", "fall")[key] for key in PARTS] == ["1.6633", "-0.0112", "+0.3038"]
    assert [row("ebufn_8", "A", "rise")[key] for key in PARTS] == ["3.8593", "-0.0172", "+0.6248"]
    assert [row("ebufn_8", "A", "fall")[key] for key in PARTS] == ["3.2904", "-0.0202", "+0.7102"]
    assert [row("nor4b_1", "D_N", "rise")[key] for key in PARTS] == ["0.9402", "+0.0174", "+0.1235"]


def test_a_three_state_output_reads_none_for_its_parts(build):
    assert generate(proof=False) == 0
    for edge in ("rise", "fall"):
        assert [row("ebufn_8", "Z", edge)[key] for key in PARTS] == ["none"] * 3


def test_the_stiff_ramp_greatest_is_taken_over_every_state(build):
    assert generate(proof=False) == 0
    # A rise and D_N rise have their stiff-ramp greatest in another state than the written value
    assert [row("nor4b_1", pin, edge)["stiff greatest"] for pin, edge in
            (("A", "rise"), ("A", "fall"), ("D_N", "rise"), ("D_N", "fall"))] == \
        ["1.9249", "1.6306", "0.9442", "0.8971"]
    assert [row("ebufn_8", "Z", edge)["stiff greatest"] for edge in ("rise", "fall")] == ["12.5021", "16.0835"]


def test_the_predicted_error_is_that_of_the_fit(build):
    assert generate(proof=False) == 0
    # A fall's fit has its worst state at the least written value, not the greatest
    assert [row("nor4b_1", pin, edge)["predicted"] for pin, edge in
            (("A", "rise"), ("A", "fall"), ("D_N", "rise"), ("D_N", "fall"))] == ["1.26", "1.55", "2.34", "0.74"]
    assert [row("ebufn_8", "TE_B", edge)["predicted"] for edge in ("rise", "fall")] == ["1.75", "3.02"]


# ---- document --------------------------------------------------------------
@pytest.mark.parametrize("proof", [True, False], ids=["with proof", "reports alone"])
def test_the_written_document_is_well_formed_restructured_text(build, proof):
    assert generate(proof=proof) == 0
    titles, found = check_document(Path("results.rst").read_text())
    assert len(found) == (5 if proof else 2)
    for _, header, rows in found:
        assert rows and all(len(row) == len(header) for row in rows)


def test_the_committed_results_document_is_well_formed():
    titles, found = check_document((REPOSITORY / "doc" / "results.rst").read_text())
    assert [title for title, mark, _ in titles if mark == "="][:4] == ["1. Run", "2. Proof verdicts", f"3. {LARGEST}",
                                                                       f"4. {ERRORS}"]
    assert len(found) == len(titles) - 2


@pytest.mark.parametrize("fault, words", [
    (lambda text: text.replace("nor4b_1  miss ", "nor4b_1 miss  ", 1), "crosses a column gap"),
    (lambda text: text.replace("\ncell     verdict", "\n         verdict", 1), "the first column is empty"),
    (lambda text: text.replace("\n5.2 ebufn_8\n-----------\n", "\n5.2 ebufn_8\n----------\n"), "underlines no title"),
    (lambda text: text.replace("\n5.2 ebufn_8\n", "\n5.3 ebufn_8\n"), "5.3 ebufn_8"),
    (lambda text: text.replace("in each cell and its bound, both in percent.\n", "in each cell\n"), "no sentence"),
])
def test_the_document_check_finds_a_fault(build, fault, words):
    assert generate() == 0
    text = Path("results.rst").read_text()
    check_document(text)
    broken = fault(text)
    assert broken != text
    with pytest.raises(AssertionError, match=words):
        check_document(broken)


# ---- proof summary ---------------------------------------------------------
def test_the_summary_comes_before_the_cell_tables(build):
    assert generate() == 0
    assert list(tables()) == ["Proof verdicts", LARGEST, ERRORS, "nor4b_1", "ebufn_8"]
    assert generate(proof=False, out="plain.rst") == 0
    assert list(tables("plain.rst")) == ["nor4b_1", "ebufn_8"]


def test_the_summary_gives_the_verdict_counts_and_worst_delay_error(build):
    assert generate() == 0
    # nor4b_1: the negative worst lies after a smaller positive, and a larger AC error is no delay comparison
    assert summary("nor4b_1") == ["nor4b_1", "miss", "7", "3", "-7.32", "D_N", "rise", "!A&!B&!C", "5.00"]
    assert summary("ebufn_8") == ["ebufn_8", "pass", "8", "0", "+3.74", "TE_B", "fall", "A", "5.00"]


def test_the_worst_error_does_not_depend_on_the_order_of_the_points(build):
    for name in (NOR4B, EBUFN):
        edit(verdict_path(name), lambda data: data["points"].reverse())
    assert generate() == 0
    assert summary("nor4b_1")[4:8] == ["-7.32", "D_N", "rise", "!A&!B&!C"]
    assert summary("ebufn_8")[4:8] == ["+3.74", "TE_B", "fall", "A"]


@pytest.mark.parametrize("first", [0, 1])
def test_a_tie_goes_to_the_first_point(build, first):
    def tie(data):
        points = data["points"]
        points[0]["error_pct"], points[2]["error_pct"] = 4.5, -4.5
        if first:
            points[0], points[2] = points[2], points[0]

    edit(verdict_path(EBUFN), tie)
    assert generate() == 0
    assert summary("ebufn_8")[4:8] == (["+4.50", "A", "rise", "TE_B"] if not first else
                                       ["-4.50", "TE_B", "fall", "A"])


# ---- largest error of each check -------------------------------------------
def test_each_check_gives_its_largest_error_over_every_cell(build):
    assert generate() == 0
    # the AC error of nor4b_1 A fall is the largest of all, but only in its own check
    assert tables()[LARGEST] == [
        ["nominal", "5", "1", "-7.32", "nor4b_1", "D_N", "rise", "!A&!B&!C", "5.00"],
        ["maximum", "3", "0", "-1.41", "nor4b_1", "A", "fall", "!B&!C&!D_N", "5.00"],
        ["minimum", "2", "0", "-2.99", "ebufn_8", "TE_B", "rise", "!A", "5.00"],
        ["inside", "2", "1", "+6.12", "nor4b_1", "D_N", "rise", "A&B&C", "5.03"],
        ["charge", "1", "0", "+0.61", "ebufn_8", "Z", "rise", "!A&TE_B", "1.00"],
        ["ac_start", "1", "0", "-4.33", "ebufn_8", "TE_B", "fall", "!A", "5.00"],
        ["ac_static", "1", "1", "-15.20", "nor4b_1", "A", "fall", "!B&!C&D_N", "2.00"]]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_largest_error_of_a_check_does_not_depend_on_the_order(build, reverse):
    # maximum: ebufn_8 A fall +0.95 against nor4b_1 D_N fall +0.81 and A fall -1.41 made -0.5
    edit(verdict_path(NOR4B), put(-0.5, "points", 6, "error_pct"))
    if reverse:
        for name in (NOR4B, EBUFN):
            edit(verdict_path(name), lambda data: data["points"].reverse())
    assert generate(report_path(EBUFN), report_path(NOR4B)) == 0
    [maximum] = [row for row in tables()[LARGEST] if row[0] == "maximum"]
    assert maximum[3:8] == ["+0.95", "ebufn_8", "A", "fall", "!TE_B"]


@pytest.mark.parametrize("first", [NOR4B, EBUFN])
def test_a_tie_between_cells_goes_to_the_first_cell_given(build, first):
    # nor4b_1 A rise minimum and ebufn_8 TE_B rise minimum both at 2.9935 in size
    edit(verdict_path(NOR4B), put(2.9935, "points", 1, "error_pct"))
    edit(verdict_path(EBUFN), put(-2.9935, "points", 1, "error_pct"))
    second = EBUFN if first == NOR4B else NOR4B
    assert generate(report_path(first), report_path(second)) == 0
    [minimum] = [row for row in tables()[LARGEST] if row[0] == "minimum"]
    assert minimum[3:6] == (["+2.99", "nor4b_1", "A"] if first == NOR4B else ["-2.99", "ebufn_8", "TE_B"])


def test_a_check_the_proof_does_not_list_comes_last(build):
    edit(verdict_path(EBUFN), put("slope", "points", 4, "check"))
    assert generate() == 0
    assert [row[0] for row in tables()[LARGEST]] == ["nominal", "maximum", "minimum", "inside", "ac_start",
                                                     "ac_static", "slope"]


# ---- predicted and proved error --------------------------------------------
def test_each_pin_and_edge_sets_the_prediction_against_the_proof(build):
    assert generate() == 0
    assert tables()[ERRORS] == [
        ["nor4b_1", "A", "rise", "1.26", "+2.43", "minimum", "!B&!C&!D_N", "52.67", "+1.17", "yes"],
        ["nor4b_1", "A", "fall", "1.55", "-1.41", "maximum", "!B&!C&!D_N", "246.52", "-0.15", "no"],
        ["nor4b_1", "D_N", "rise", "2.34", "-7.32", "nominal", "!A&!B&!C", "212.66", "+4.98", "yes"],
        ["nor4b_1", "D_N", "fall", "0.74", "+0.81", "maximum", "A&B&C", "447.89", "+0.08", "no"],
        ["ebufn_8", "A", "rise", "0.41", "-1.21", "nominal", "TE_B", "53.00", "+0.80", "no"],
        ["ebufn_8", "A", "fall", "0.56", "+0.95", "maximum", "!TE_B", "124.54", "+0.39", "no"],
        ["ebufn_8", "TE_B", "rise", "1.75", "-2.99", "minimum", "!A", "8.90", "+1.25", "yes"],
        ["ebufn_8", "TE_B", "fall", "3.02", "+3.74", "nominal", "A", "30.51", "+0.72", "no"],
        ["ebufn_8", "Z", "rise", "4.12", "-2.21", "nominal", "!A&TE_B", "15.71", "-1.92", "yes"],
        ["ebufn_8", "Z", "fall", "3.67", "+0.00", "inside", "A&TE_B", "24.42", "-3.67", "yes"]]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_proved_error_is_the_largest_in_size_in_either_order(build, reverse):
    if reverse:
        edit(verdict_path(NOR4B), lambda data: data["points"].reverse())
    assert generate() == 0
    # A rise: +2.43 over -1.87; D_N rise: -7.32 over +6.12, and the AC error of A fall is no delay comparison
    assert errors("nor4b_1", "A", "rise")[1:4] == ["+2.43", "minimum", "!B&!C&!D_N"]
    assert errors("nor4b_1", "D_N", "rise")[1:4] == ["-7.32", "nominal", "!A&!B&!C"]
    assert errors("nor4b_1", "A", "fall")[1:4] == ["-1.41", "maximum", "!B&!C&!D_N"]


@pytest.mark.parametrize("name, position, pin, edge, error, shown", [
    (NOR4B, 4, "D_N", "fall", 1.7353, ["+1.74", "+1.00", "yes"]),
    (NOR4B, 4, "D_N", "fall", 1.7351, ["+1.74", "+1.00", "no"]),
    (NOR4B, 4, "D_N", "fall", -1.7353, ["-1.74", "+1.00", "yes"]),
    (NOR4B, 4, "D_N", "fall", -1.7351, ["-1.74", "+1.00", "no"]),
    (EBUFN, 3, "Z", "fall", 2.6651, ["+2.67", "-1.00", "yes"]),
    (EBUFN, 3, "Z", "fall", 2.6653, ["+2.67", "-1.00", "no"]),
])
def test_a_difference_past_one_point_is_marked(build, name, position, pin, edge, error, shown):
    edit(verdict_path(name), put(error, "points", position, "error_pct"))
    assert generate() == 0
    found = errors(name.split("__")[1], pin, edge)
    assert [found[1], *found[-2:]] == shown


# ---- header ----------------------------------------------------------------
def test_the_header_names_the_run_and_the_command(build):
    assert generate() == 0
    lines = Path("results.rst").read_text().splitlines()
    assert lines[0].startswith(".. Generated by Lucap ")
    assert "from the reports of run r42 at tt_025C_1v80" in lines[0]
    assert lines[1] == (f".. Command: python -m lucap results build/reports/{CORNER}/{NOR4B}.json "
                        f"build/reports/{CORNER}/{EBUFN}.json --proof build/proof --out results.rst")
    assert lines[3:6] == ["=" * 40, "Lucap results of run r42 at tt_025C_1v80", "=" * 40]
    assert "generated from the reports of run r42 at tt_025C_1v80" in lines[lines.index("1. Run") + 3]


def test_paths_outside_the_folder_are_named_by_their_file_alone(build, tmp_path, monkeypatch):
    inner = tmp_path / "inner"
    inner.mkdir()
    monkeypatch.chdir(inner)
    assert cli.main(["results", str(tmp_path / report_path(NOR4B)), "--out", str(tmp_path / "outer.rst")]) == 0
    text = (tmp_path / "outer.rst").read_text()
    assert f".. Command: python -m lucap results {NOR4B}.json --out outer.rst\n" in text
    assert str(tmp_path) not in text


# ---- refusals --------------------------------------------------------------
def remove(*keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        del data[keys[-1]]
    return change


def put(value, *keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value
    return change


def edge_entry(data, pin, edge, state):
    [found] = [item for item in data["edges"] if (item["pin"], item["edge"], item["state"]) == (pin, edge, state)]
    return found


def refuses(capsys, path, words, *reports, proof=True, out="results.rst"):
    assert generate(*reports, proof=proof, out=out) == 2
    assert not Path(out).exists()
    message = capsys.readouterr().err
    assert f"lucap: error: {path}" in message
    assert words in message


@pytest.mark.parametrize("change, words", [
    (remove("run"), "run is missing"),
    (remove("corner"), "corner is missing"),
    (remove("cell"), "cell is missing"),
    (remove("functions"), "functions is missing"),
    (remove("three_state"), "three_state is missing"),
    (remove("pins"), "pins is missing"),
    (remove("edges"), "edges is missing"),
    (put({}, "pins"), "holds no pin"),
    (put("A", "pins", "A"), "pin A is not a JSON object"),
    (remove("pins", "A", "rise_max_state"), "pin A rise_max_state is missing"),
    (remove("pins", "D_N", "fall_edge_max_fF"), "pin D_N fall_edge_max_fF is missing"),
    (put("1.90823", "pins", "A", "rise_min_fF"), "pin A rise_min_fF is missing or not a number"),
    (put(None, "pins", "A", "fall_max_fF"), "pin A fall_max_fF is missing or not a number"),
    (put(True, "pins", "A", "fall_max_fF"), "pin A fall_max_fF is missing or not a number"),
    (put(float("nan"), "pins", "A", "fall_max_fF"), "pin A fall_max_fF is missing or not a number"),
    (lambda data: edge_entry(data, "A", "rise", "!B&!C&D_N").pop("miller_edge_fF"),
     "edge A rise !B&!C&D_N miller_edge_fF is missing"),
    (lambda data: edge_entry(data, "A", "fall", "!B&!C&!D_N").update(static_delay_fF=None),
     "edge A fall !B&!C&!D_N static_delay_fF is missing or not a number"),
    (lambda data: edge_entry(data, "D_N", "rise", "!A&!B&!C").pop("delay_capacitance_fF"),
     "delay_capacitance_fF is missing"),
    (lambda data: edge_entry(data, "D_N", "rise", "A&B&C").pop("state"), "an edge's state is missing"),
    (lambda data: edge_entry(data, "A", "rise", "!B&!C&D_N").pop("written_fF"),
     "edge A rise !B&!C&D_N written_fF is missing or not a number"),
    (lambda data: edge_entry(data, "D_N", "fall", "!A&!B&!C").update(written_fF="0.90872"),
     "edge D_N fall !A&!B&!C written_fF is missing or not a number"),
    (lambda data: edge_entry(data, "A", "fall", "!B&!C&D_N").update(predicted_pct=None),
     "edge A fall !B&!C&D_N predicted_pct is missing or not a number"),
    (remove("fits"), "fits is missing or not a list of records"),
    (put({}, "fits"), "fits is missing or not a list of records"),
    (put("1.2642", "fits", 0, "predicted_pct"), "fit A rise predicted_pct is missing or not a number"),
    (remove("fits", 3, "predicted_pct"), "fit D_N fall predicted_pct is missing or not a number"),
    (put(float("inf"), "fits", 1, "predicted_pct"), "fit A fall predicted_pct is missing or not a number"),
    (put(-1.2642, "fits", 0, "predicted_pct"), "fit A rise has a negative predicted_pct -1.2642"),
    (put(1.2643, "fits", 0, "predicted_pct"), "fit A rise has predicted_pct 1.2643, not the greatest 1.2642 over "
                                              "its states"),
    (remove("fits", 1, "edge"), "a fit's edge is missing"),
    (put("B", "fits", 0, "pin"), "fit B rise is not of a reported pin and edge"),
    (put("up", "fits", 0, "edge"), "fit A up is not of a reported pin and edge"),
    (lambda data: data["fits"].pop(2), "fits has no item for pin D_N rise"),
    (lambda data: data["fits"].append(dict(data["fits"][1])), "fit A fall is reported twice"),
])
def test_a_report_lacking_a_field_used_fails(build, capsys, change, words):
    edit(report_path(NOR4B), change)
    refuses(capsys, report_path(NOR4B), words)


def test_a_three_state_output_needs_its_part_fields_present(build, capsys):
    edit(report_path(EBUFN), lambda data: edge_entry(data, "Z", "rise", "!A&TE_B").pop("miller_delay_fF"))
    refuses(capsys, report_path(EBUFN), "edge Z rise !A&TE_B miller_delay_fF is missing")


def test_a_missing_written_state_edge_fails(build, capsys):
    edit(report_path(NOR4B), lambda data: data["edges"].remove(edge_entry(data, "A", "fall", "!B&!C&!D_N")))
    refuses(capsys, report_path(NOR4B), "no A fall edge is reported in state !B&!C&!D_N")


def test_an_edge_reported_twice_fails(build, capsys):
    edit(report_path(NOR4B), lambda data: data["edges"].append(data["edges"][0]))
    refuses(capsys, report_path(NOR4B), "edge A rise !B&!C&D_N is reported twice")


@pytest.mark.parametrize("state, value, words", [
    ("!B&!C&D_N", 1.93315, "has written_fF 1.93315, not the rise_max_fF 1.93314"),
    ("!B&!C&!D_N", 1.90824, "has written_fF 1.90824, not the rise_min_fF 1.90823"),
])
def test_a_written_state_edge_of_another_value_fails(build, capsys, state, value, words):
    edit(report_path(NOR4B), lambda data: edge_entry(data, "A", "rise", state).update(written_fF=value))
    refuses(capsys, report_path(NOR4B), f"edge A rise {state} {words} of pin A")


def test_an_output_without_a_three_state_condition_fails(build, capsys):
    edit(report_path(EBUFN), put(None, "three_state", "Z"))
    refuses(capsys, report_path(EBUFN), "output Z is reported as a pin but has no three-state condition")


def test_a_missing_report_fails(build, capsys):
    refuses(capsys, report_path("sky130_fd_sc_hd__inv_1"), "the Lucap report does not exist",
            report_path(NOR4B), report_path("sky130_fd_sc_hd__inv_1"))


def test_a_report_that_cannot_be_read_fails(build, capsys):
    folder = report_path("sky130_fd_sc_hd__inv_1")
    folder.mkdir()
    refuses(capsys, folder, "the Lucap report cannot be read", folder)


@pytest.mark.parametrize("text, words", [
    ('{"cell": "sky130_fd_sc_hd__nor4b_1", ', "the Lucap report does not parse"),
    ("", "the Lucap report does not parse"),
    ("[1, 2]", "the Lucap report is not a JSON object"),
])
def test_a_report_that_is_not_json_fails(build, capsys, text, words):
    write_text(report_path(NOR4B), text)
    refuses(capsys, report_path(NOR4B), words)


def test_a_report_that_is_not_utf8_fails(build, capsys):
    report_path(NOR4B).write_bytes(b'{"cell": "\xff"}')
    refuses(capsys, report_path(NOR4B), "line 1 is not UTF-8 text")


@pytest.mark.parametrize("key, value, words", [("run", "r43", "run r43 at tt_025C_1v80"),
                                               ("corner", "ff_n40C_1v95", "run r42 at ff_n40C_1v95")])
def test_reports_of_different_runs_or_corners_fail(build, capsys, key, value, words):
    edit(report_path(EBUFN), put(value, key))
    refuses(capsys, report_path(EBUFN), f"is of {words}, but {report_path(NOR4B)} is of run r42 at tt_025C_1v80")


def test_a_cell_given_twice_fails(build, capsys):
    refuses(capsys, report_path(NOR4B), f"cell {NOR4B} is given twice", report_path(NOR4B), report_path(NOR4B),
            proof=False)


def test_a_missing_verdict_fails(build, capsys):
    verdict_path(EBUFN).unlink()
    refuses(capsys, verdict_path(EBUFN), "the proof verdict does not exist")


@pytest.mark.parametrize("change", [put(NOR4B, "cell"), put("ff_n40C_1v95", "corner"), remove("cell")])
def test_a_verdict_of_another_cell_or_corner_fails(build, capsys, change):
    edit(verdict_path(EBUFN), change)
    refuses(capsys, verdict_path(EBUFN), f"not {EBUFN} at {CORNER}")


@pytest.mark.parametrize("change, words", [
    (put("maybe", "verdict"), "the verdict 'maybe' is neither pass nor miss"),
    (remove("points"), "points is missing or not a list of records"),
    (remove("misses"), "misses is missing or not a list of records"),
    (put("-1.87", "points", 0, "error_pct"), "point 1 error_pct is missing or not a number"),
    (remove("points", 2, "bound_pct"), "point 3 bound_pct is missing or not a number"),
    (remove("points", 1, "check"), "point 2 check is missing or not text"),
    (put(None, "points", 0, "passed"), "point 1 passed is missing or not true or false"),
    (put("pass", "verdict"), "a pass verdict with 3 misses and 3 failed points"),
    (put([], "misses"), "a miss verdict with 0 misses and 3 failed points"),
    (lambda data: data["misses"].pop(), "a miss verdict with 2 misses and 3 failed points"),
    (put(True, "points", 3, "passed"), "a miss verdict with 3 misses and 2 failed points"),
])
def test_a_garbled_verdict_fails(build, capsys, change, words):
    edit(verdict_path(NOR4B), change)
    refuses(capsys, verdict_path(NOR4B), words)


def test_a_verdict_without_a_delay_comparison_fails(build, capsys):
    def only_ac(data):
        data["points"] = [point for point in data["points"] if point["check"].startswith("ac_")]
        data["misses"] = [point for point in data["points"] if not point["passed"]]
    edit(verdict_path(NOR4B), only_ac)
    refuses(capsys, verdict_path(NOR4B), "the proof verdict holds no delay comparison")


def test_a_delay_comparison_without_its_resistance_fails(build, capsys):
    edit(verdict_path(EBUFN), put(None, "points", 1, "r_kohm"))
    refuses(capsys, verdict_path(EBUFN), "point 2 r_kohm is missing or not a number")


def keep(data, wanted):
    data["points"] = [point for point in data["points"] if wanted(point)]
    data["misses"] = [point for point in data["misses"] if wanted(point)]


@pytest.mark.parametrize("name, wanted, words", [
    # Z rise keeps its charge comparison, which is no delay comparison
    (EBUFN, lambda point: (point["pin"], point["edge"], point["check"]) != ("Z", "rise", "nominal"), "Z rise"),
    (NOR4B, lambda point: point["pin"] == "A", "D_N rise"),
    (NOR4B, lambda point: point["edge"] == "rise", "A fall"),
])
def test_a_pin_and_edge_the_proof_did_not_judge_fails(build, capsys, name, wanted, words):
    edit(verdict_path(name), lambda data: keep(data, wanted))
    refuses(capsys, verdict_path(name), f"the proof verdict judges no delay of {words}, which {report_path(name)} "
                                        "reports")


def test_a_judged_pin_without_a_fit_fails(build, capsys):
    def judge_b(data):
        data["points"].append(dict(data["points"][0], pin="B"))
    edit(verdict_path(NOR4B), judge_b)
    refuses(capsys, verdict_path(NOR4B), f"point 8 judges B rise, which has no fits item in {report_path(NOR4B)}")


def test_a_verdict_that_is_not_json_fails(build, capsys):
    write_text(verdict_path(EBUFN), "pass\n")
    refuses(capsys, verdict_path(EBUFN), "the proof verdict does not parse")


def test_a_refusal_leaves_an_earlier_file_as_it_was(build, capsys):
    write_text("results.rst", "earlier\n")
    verdict_path(EBUFN).unlink()
    assert generate() == 2
    assert Path("results.rst").read_text() == "earlier\n"
    assert [path.name for path in Path.cwd().iterdir() if path.name.startswith("results")] == ["results.rst"]


def test_an_output_that_is_a_folder_fails(build, capsys):
    Path("results.rst").mkdir()
    assert generate() == 2
    assert "--out results.rst is a folder" in capsys.readouterr().err
