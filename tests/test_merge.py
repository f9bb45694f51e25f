# ----------------------------------------------------------------------------
# test_merge.py : tests of the per-corner library merge
# ----------------------------------------------------------------------------
import hashlib
import itertools
import json
import os
import re
import shutil
from types import SimpleNamespace

import pytest

from conftest import pin_summary, write_text
from lucap import admission, cli, libparse, liberty, merge
from lucap.errors import InputError
from lucap.logic import Logic
from mounts import contents, fill, read_only, tmpfs

CORNERS = ("tt_025C_1v80", "ff_n40C_1v95")
NOR4B = "sky130_fd_sc_hd__nor4b_1"
EBUFN = "sky130_fd_sc_hd__ebufn_8"
CELL_LIST = f"""\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["{CORNERS[0]}", "{CORNERS[1]}"]
cells    = ["nor4b_1", "ebufn_8"]
"""
PINS = {NOR4B: ["A", "B", "C", "D_N"], EBUFN: ["A", "TE_B", "Z"]}


def liberty_path(out, name, corner=CORNERS[0]):
    return out / "cells" / corner / f"{name}.lib"


def report_path(out, name, corner=CORNERS[0]):
    return out / "reports" / corner / f"{name}.json"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else "0" * 64


def write_verdict(out, name, corner, word="pass", misses=(), changes=None):
    """A proof verdict as the proof writes it, judging the files as they stand, with any field changed."""
    data = {"cell": name, "corner": corner, "liberty": f"build/cells/{corner}/{name}.lib",
            "report": f"build/reports/{corner}/{name}.json", "verdict": word,
            "misses": list(misses) if isinstance(misses, tuple) else misses, "points": [], "pins": PINS[name],
            "liberty_sha256": digest(liberty_path(out, name, corner)),
            "report_sha256": digest(report_path(out, name, corner))}
    data.update(changes or {})
    return write_text(out / "proof" / corner / f"{name}.json", json.dumps(data))


def record_written(out, name, corner):
    """Set the report's liberty_sha256 to the Liberty file as it stands, as characterise records the file
    that it writes."""
    report = report_path(out, name, corner)
    try:
        record = json.loads(report.read_text())
    except (OSError, ValueError):
        return
    if isinstance(record, dict):
        record["liberty_sha256"] = digest(liberty_path(out, name, corner))
        report.write_text(json.dumps(record) + "\n")


def prove_again(out, written=True):
    """Renew the digests of every verdict, as a proof run after an edited file would. Where written is true
    the reports record the Liberty files as they stand, as though characterise had written the edited ones."""
    for path in (out / "proof").rglob("*.json"):
        data = json.loads(path.read_text())
        corner, name = path.parent.name, path.stem
        if written:
            record_written(out, name, corner)
        data["liberty_sha256"] = digest(liberty_path(out, name, corner))
        data["report_sha256"] = digest(report_path(out, name, corner))
        path.write_text(json.dumps(data))


def nor4b_result(setup):
    table = {vector: {"Y": int(not (vector[0] or vector[1] or vector[2] or not vector[3]))}
             for vector in itertools.product((0, 1), repeat=4)}
    summaries = {pin: pin_summary(pin, ((1.0 + k / 10, "s0"), (1.05 + k / 10, "s1")),
                                  ((1.01 + k / 10, "s1"), (1.07 + k / 10, "s0")), (1.3 + k, "s0"), (1.4 + k, "s1"))
                 for k, pin in enumerate(setup.cell.inputs)}
    return SimpleNamespace(setup=setup, logic=Logic(list(setup.cell.inputs), ["Y"], table), summaries=summaries,
                           outputs={}, arcs=[], arc_misses=[], kit_grids=setup.kit.grids(setup.corner, setup.cell))


@pytest.fixture(autouse=True)
def no_pin_gate(monkeypatch):
    """The cells here carry made-up capacitances, so the merge's pin gate against the kit, which
    tests/test_merge_gate.py covers, is stood in for by one that passes every corner."""
    monkeypatch.setattr(merge, "pin_gate", lambda kit, corner, text, target: None)


@pytest.fixture
def out(tmp_path, nor4b_setup, ebufn_result):
    """A build folder holding both cells at both corners with their reports and pass verdicts, and the cell
    list."""
    folder = tmp_path / "build"
    for corner in CORNERS:
        liberty.write_cell(folder / "cells" / corner / f"{NOR4B}.lib", nor4b_result(nor4b_setup),
                           [f"nor4b_1 written for {corner}"])
        liberty.write_cell(folder / "cells" / corner / f"{EBUFN}.lib", ebufn_result(), ["ebufn_8"])
        for name in (NOR4B, EBUFN):
            write_text(report_path(folder, name, corner),
                       json.dumps({"cell": name, "corner": corner, "arcs_left_out": [],
                                   "liberty_sha256": digest(liberty_path(folder, name, corner))}) + "\n")
            write_verdict(folder, name, corner)
    write_text(tmp_path / "cells.toml", CELL_LIST)
    return folder


def run_merge(out, corner=CORNERS[0], config=None, pending=None):
    argv = ["merge", str(out.parent / "cells.toml"), "--corner", corner, "--out", str(out)]
    if config:
        argv += ["--config", str(config)]
    if pending:
        argv += ["--pending", str(pending)]
    return cli.main(argv)


def merged(out, corner=CORNERS[0]):
    return out / "lib" / corner / f"lucap_{corner}.lib"


def merged_cells(out, corner=CORNERS[0]):
    return [cell.args[0] for cell in libparse.parse(merged(out, corner).read_text()).all("cell")]


def pending_rows(tmp_path, name, corners, signoff_name="lucap"):
    return write_text(tmp_path / "pending", "".join(f"{signoff_name}:liberty:{name}/{corner}/present  "
                                                    "left out of the library\n" for corner in corners))


def config(tmp_path, cells):
    return write_text(tmp_path / "signoff.toml", "[library]\ncells = [" + ", ".join(f'"{c}"' for c in cells) + "]\n")


# ---- normal merge ----------------------------------------------------------
def test_merge_of_two_cells(out, capsys):
    assert run_merge(out) == 0
    text = merged(out).read_text()
    library = libparse.parse(text)
    assert library.args == ["lucap_tt_025C_1v80"]
    assert merged_cells(out) == [NOR4B, EBUFN]
    assert text.count("library (") == 1
    assert "nor4b_1 written for" not in text
    assert library.find("cell", EBUFN).find("pin", "Z").attributes["three_state"] == "(TE_B)"
    assert [item.name for item in merged(out).parent.iterdir()] == [merged(out).name]
    assert "with 2 cells" in capsys.readouterr().out


def test_merge_checks_the_signoff_configuration(out, tmp_path):
    assert run_merge(out, config=config(tmp_path, [NOR4B, EBUFN, "sky130_fd_sc_hd__inv_1"])) == 0
    assert merged_cells(out) == [NOR4B, EBUFN]


def test_merged_cell_missing_from_the_configuration_fails(out, tmp_path, capsys):
    assert run_merge(out, config=config(tmp_path, [NOR4B])) == 2
    assert EBUFN in capsys.readouterr().err
    assert not merged(out).exists()


def test_configuration_without_a_cell_list_fails(out, tmp_path, capsys):
    path = write_text(tmp_path / "signoff.toml", 'name = "x"\n')
    assert run_merge(out, config=path) == 2
    assert "[library] cells" in capsys.readouterr().err


def test_configuration_that_is_a_folder_fails_by_name(out, tmp_path, capsys):
    folder = tmp_path / "signoff.toml"
    folder.mkdir()
    assert run_merge(out, config=folder) == 2
    assert f"{folder}: the signoff configuration cannot be read" in capsys.readouterr().err
    assert not merged(out).exists()


def test_configuration_that_is_not_utf8_fails(out, tmp_path, capsys):
    path = tmp_path / "signoff.toml"
    path.write_bytes(f'name = "lucap \xb5"\n[library]\ncells = ["{NOR4B}", "{EBUFN}"]\n'.encode("latin-1"))
    assert run_merge(out, config=path) == 2
    assert f"{path}: the signoff configuration does not parse: line 1 is not UTF-8 text" in capsys.readouterr().err
    assert not merged(out).exists()


# ---- failed cells ----------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_failed_cell_is_left_out_at_every_corner(out, capsys, corner):
    write_text(out / "cells" / CORNERS[1] / f"{NOR4B}.failed", "bench failed\n")
    assert run_merge(out, corner=corner) == 1
    assert merged_cells(out, corner) == [EBUFN]
    err = capsys.readouterr().err
    assert NOR4B in err and CORNERS[1] in err


def test_missing_cell_file_is_left_out(out, capsys):
    (out / "cells" / CORNERS[1] / f"{EBUFN}.lib").unlink()
    assert run_merge(out) == 1
    assert merged_cells(out) == [NOR4B]
    assert EBUFN in capsys.readouterr().err


@pytest.mark.parametrize("corners, code", [(CORNERS, 0), (CORNERS[:1], 1), (CORNERS[1:], 1)],
                         ids=["both rows", "row at tt only", "row at ff only"])
def test_failed_cell_needs_a_pending_row_at_every_corner(out, tmp_path, corners, code):
    write_text(out / "cells" / CORNERS[1] / f"{NOR4B}.failed", "bench failed\n")
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, corners)) == code
    assert merged_cells(out) == [EBUFN]


@pytest.mark.parametrize("row", [
    f"lucap:liberty:{EBUFN}/{CORNERS[1]}/present failed at this corner",
    f"# lucap:liberty:{NOR4B}/{CORNERS[1]}/present failed at this corner",
    f"lucap:liberty:{NOR4B}/{CORNERS[1]}/presentx failed at this corner",
    f"lucap:liberty:{NOR4B}/ss_125C_1v60/present failed at this corner",
], ids=["other cell", "comment", "other key", "other corner"])
def test_failed_cell_not_named_on_the_pending_list_fails(out, tmp_path, row):
    write_text(out / "cells" / CORNERS[1] / f"{NOR4B}.failed", "bench failed\n")
    pending = write_text(tmp_path / "pending", row + "\n")
    assert run_merge(out, pending=pending) == 1


def test_missing_pending_list_fails(out, tmp_path, capsys):
    assert run_merge(out, pending=tmp_path / "absent") == 2
    assert "absent" in capsys.readouterr().err


def test_no_cell_written_fails(out, capsys):
    for name in (NOR4B, EBUFN):
        write_text(out / "cells" / CORNERS[0] / f"{name}.failed", "bench failed\n")
    assert run_merge(out) == 2
    assert not merged(out).exists()


# ---- proof verdicts --------------------------------------------------------
MISS = {"pin": "A", "edge": "rise", "check": "nominal", "state": "!B&!C&D_N", "r_kohm": 45.6, "error_pct": -14.5,
        "bound_pct": 5.0, "line": "proof: miss sky130_fd_sc_hd__nor4b_1/tt_025C_1v80 A rise nominal"}


@pytest.mark.parametrize("missed_corner", CORNERS)
@pytest.mark.parametrize("corner", CORNERS)
def test_a_miss_at_one_corner_leaves_the_cell_out_of_both(out, capsys, corner, missed_corner):
    write_verdict(out, NOR4B, missed_corner, "miss", [MISS])
    assert run_merge(out, corner=corner) == 1
    assert merged_cells(out, corner) == [EBUFN]
    err = capsys.readouterr().err
    assert f"{NOR4B} missed the proof at {missed_corner}: pin A rise, state !B&!C&D_N, error -14.5%" in err
    for row_corner in CORNERS:
        assert f"needs the pending row lucap:liberty:{NOR4B}/{row_corner}/present" in err


@pytest.mark.parametrize("corners, code", [(CORNERS, 0), (CORNERS[:1], 1), (CORNERS[1:], 1), ((), 1)],
                         ids=["both rows", "row at tt only", "row at ff only", "no row"])
def test_a_missed_cell_needs_a_pending_row_at_every_corner(out, tmp_path, corners, code):
    write_verdict(out, NOR4B, CORNERS[1], "miss", [MISS])
    pending = pending_rows(tmp_path, NOR4B, corners)
    for corner in CORNERS:
        assert run_merge(out, corner=corner, pending=pending) == code
        assert merged_cells(out, corner) == [EBUFN]


def test_a_corner_whose_every_cell_missed_gets_a_library_with_no_cells(out, tmp_path):
    for name in (NOR4B, EBUFN):
        write_verdict(out, name, CORNERS[0], "miss", [MISS])
    rows = write_text(tmp_path / "pending", "".join(f"lucap:liberty:{name}/{corner}/present  missed the proof\n"
                                                    for name in (NOR4B, EBUFN) for corner in CORNERS))
    assert run_merge(out, pending=rows) == 0
    assert merged_cells(out) == []
    assert libparse.parse(merged(out).read_text()).args == ["lucap_tt_025C_1v80"]


def test_every_miss_is_printed(out, capsys):
    second = dict(MISS, pin="D_N", edge="fall", state="!A&!B&!C", error_pct=6.3)
    write_verdict(out, NOR4B, CORNERS[0], "miss", [MISS, second])
    assert run_merge(out) == 1
    err = capsys.readouterr().err
    assert "pin A rise, state !B&!C&D_N, error -14.5%" in err
    assert "pin D_N fall, state !A&!B&!C, error +6.3%" in err


def test_a_cell_that_failed_at_one_corner_and_missed_at_the_other_needs_both_rows(out, tmp_path):
    write_text(out / "cells" / CORNERS[0] / f"{NOR4B}.failed", "bench failed\n")
    write_verdict(out, NOR4B, CORNERS[1], "miss", [MISS])
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS[:1])) == 1
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS)) == 0
    assert merged_cells(out) == [EBUFN]


def test_a_failed_cell_needs_no_verdict_where_it_failed(out, tmp_path):
    (out / "cells" / CORNERS[1] / f"{NOR4B}.lib").unlink()
    (out / "proof" / CORNERS[1] / f"{NOR4B}.json").unlink()
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS)) == 0


def test_a_missing_verdict_fails_naming_it(out, capsys):
    path = out / "proof" / CORNERS[1] / f"{EBUFN}.json"
    path.unlink()
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict does not exist" in capsys.readouterr().err
    assert not merged(out).exists()


def test_a_verdict_of_a_cell_left_out_elsewhere_is_still_read(out, tmp_path):
    write_text(out / "cells" / CORNERS[1] / f"{NOR4B}.failed", "bench failed\n")
    write_text(out / "proof" / CORNERS[0] / f"{NOR4B}.json", "{")
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS)) == 2


@pytest.mark.parametrize("text", ["", "{", '{"cell": "x",}', "[]", '"pass"', "pass"],
                         ids=["empty", "open brace", "trailing comma", "list", "string", "bare word"])
def test_a_garbled_verdict_fails_naming_it(out, capsys, text):
    path = write_text(out / "proof" / CORNERS[0] / f"{NOR4B}.json", text)
    assert run_merge(out) == 2
    assert str(path) in capsys.readouterr().err
    assert not merged(out).exists()


def test_a_verdict_that_is_not_utf8_fails(out, capsys):
    path = out / "proof" / CORNERS[0] / f"{NOR4B}.json"
    path.write_bytes(path.read_bytes().replace(b"nor4b_1", b"nor4b_\xff1"))
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict does not parse: line 1 is not UTF-8 text" in capsys.readouterr().err


@pytest.mark.parametrize("changes", [
    {"cell": EBUFN}, {"cell": "sky130_fd_sc_hd__nor4b_2"}, {"cell": None}, {"corner": CORNERS[1]},
    {"corner": "tt_025C_1v8"},
], ids=["other cell", "other size", "no cell", "other corner", "corner misspelt"])
def test_a_verdict_of_another_cell_or_corner_fails(out, capsys, changes):
    path = write_verdict(out, NOR4B, CORNERS[0], changes=changes)
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict judges cell" in capsys.readouterr().err
    assert not merged(out).exists()


@pytest.mark.parametrize("field", ["cell", "misses"])
def test_a_verdict_without_a_field_fails(out, field):
    path = out / "proof" / CORNERS[0] / f"{NOR4B}.json"
    data = json.loads(path.read_text())
    assert data["verdict"] == "pass"
    del data[field]
    path.write_text(json.dumps(data))
    assert run_merge(out) == 2


@pytest.mark.parametrize("word", ["PASS", "Pass", "fail", "passed", "", None, True, 1])
def test_an_unknown_verdict_word_fails(out, capsys, word):
    path = write_verdict(out, NOR4B, CORNERS[0], changes={"verdict": word})
    assert run_merge(out) == 2
    assert f"{path}: the verdict" in capsys.readouterr().err
    assert not merged(out).exists()


@pytest.mark.parametrize("word, misses", [
    ("miss", []), ("pass", [MISS]), ("miss", None), ("pass", None), ("miss", {"A": MISS}), ("miss", ["A rise"]),
    ("miss", [{key: value for key, value in MISS.items() if key != "pin"}]),
    ("miss", [{key: value for key, value in MISS.items() if key != "error_pct"}]),
    ("miss", [dict(MISS, state=None)]), ("miss", [dict(MISS, edge=1)]),
    ("miss", [dict(MISS, error_pct="-14.5")]), ("miss", [dict(MISS, error_pct=float("nan"))]),
    ("miss", [dict(MISS, error_pct=float("inf"))]), ("miss", [dict(MISS, error_pct=True)]),
    ("miss", [MISS, dict(MISS, pin=None)]),
], ids=["miss without misses", "pass with a miss", "miss with null misses", "pass with null misses",
        "misses as an object", "miss as text", "no pin", "no error", "null state", "numeric edge", "error as text",
        "error nan", "error infinite", "error true", "second miss without a pin"])
def test_a_verdict_with_garbled_misses_fails(out, capsys, word, misses):
    path = write_verdict(out, NOR4B, CORNERS[0], word, misses=misses)
    assert run_merge(out) == 2
    assert str(path) in capsys.readouterr().err
    assert not merged(out).exists()


# The file times play no part: a verdict stands for the bytes it judged, whatever its age.
@pytest.mark.parametrize("lag_ns", [0, -1, 1], ids=["same time", "1 ns older", "1 ns newer"])
@pytest.mark.parametrize("rewritten, code", [(False, 0), (True, 2)], ids=["same bytes", "rewritten"])
def test_a_verdict_of_another_version_of_its_liberty_file_fails(out, capsys, lag_ns, rewritten, code):
    library = liberty_path(out, EBUFN, CORNERS[1])
    path = out / "proof" / CORNERS[1] / f"{EBUFN}.json"
    if rewritten:
        library.write_text(library.read_text().replace("/* ebufn_8 */", "/* ebufn_8 written again */"))
    written = library.stat().st_mtime_ns
    os.utime(path, ns=(written + lag_ns, written + lag_ns))
    assert run_merge(out) == code
    if code:
        assert f"{path}: the proof verdict judged another version of {library}" in capsys.readouterr().err
        assert not merged(out).exists()


# ---- proved pins and judged files ------------------------------------------
def scaled(text, factor, pin=None):
    """Liberty text with the capacitance attributes of one pin, or of every pin, scaled by factor."""
    lines, current = text.split("\n"), None
    for number, line in enumerate(lines):
        if opened := re.match(r'\s*pin \("(\w+)"\) \{', line):
            current = opened.group(1)
        value = re.match(r"(\s*(?:rise_|fall_)?capacitance : )([-+\d.e]+);$", line)
        if value and pin in (None, current):
            lines[number] = f"{value.group(1)}{float(value.group(2)) * factor:.6g};"
    return "\n".join(lines)


def pin_capacitance(path, cell, pin):
    return float(libparse.parse(path.read_text()).find("cell", cell).find("pin", pin).attributes["capacitance"])


def test_a_proof_of_one_pin_does_not_admit_a_cell_whose_other_pin_was_cut(out, capsys):
    library = liberty_path(out, NOR4B)
    before = pin_capacitance(library, NOR4B, "B")
    library.write_text(scaled(library.read_text(), 0.1, "B"))
    assert pin_capacitance(library, NOR4B, "B") == pytest.approx(before / 10, rel=1e-5)
    record_written(out, NOR4B, CORNERS[0])
    path = write_verdict(out, NOR4B, CORNERS[0], changes={"pins": ["A"]})
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict leaves B, C, D_N of {library} unproved (it proved A)" \
        in capsys.readouterr().err
    assert not merged(out).exists()


def test_a_liberty_file_replaced_under_an_old_pass_is_refused(out, tmp_path, capsys):
    library = liberty_path(out, NOR4B)
    path = out / "proof" / CORNERS[0] / f"{NOR4B}.json"
    before = pin_capacitance(library, NOR4B, "A")
    copy = write_text(tmp_path / "copy.lib", scaled(library.read_text(), 10))
    older = path.stat().st_mtime_ns - 10**10
    os.utime(copy, ns=(older, older))
    shutil.copy2(copy, library)
    assert library.stat().st_mtime_ns < path.stat().st_mtime_ns
    assert pin_capacitance(library, NOR4B, "A") == pytest.approx(before * 10, rel=1e-5)
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict judged another version of {library} (liberty_sha256 differs" \
        in capsys.readouterr().err
    assert not merged(out).exists()


def test_a_report_changed_after_the_proof_is_refused(out, capsys):
    report = report_path(out, EBUFN, CORNERS[1])
    report.write_text(report.read_text().replace("}", ', "run": "later"}'))
    assert run_merge(out) == 2
    assert f"the proof verdict judged another version of {report} (report_sha256 differs" in capsys.readouterr().err
    assert not merged(out).exists()


def test_a_missing_report_is_refused(out, capsys):
    report = report_path(out, EBUFN, CORNERS[1])
    report.unlink()
    assert run_merge(out) == 2
    assert f"{report}: the Lucap report does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("name, pin", [(NOR4B, "A"), (NOR4B, "B"), (NOR4B, "C"), (NOR4B, "D_N"), (EBUFN, "A"),
                                       (EBUFN, "TE_B"), (EBUFN, "Z")])
def test_a_pass_that_leaves_one_pin_unproved_is_refused(out, capsys, name, pin):
    library = liberty_path(out, name, CORNERS[1])
    path = write_verdict(out, name, CORNERS[1], changes={"pins": [other for other in PINS[name] if other != pin]})
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict leaves {pin} of {library} unproved" in capsys.readouterr().err
    assert not merged(out).exists()


@pytest.mark.parametrize("pins", [["A", "B", "C", "D_N", "Q"], ["Q", "A", "B", "C", "D_N"]],
                         ids=["unknown pin last", "unknown pin first"])
def test_a_verdict_that_names_a_pin_the_file_lacks_is_refused(out, capsys, pins):
    path = write_verdict(out, NOR4B, CORNERS[0], changes={"pins": pins})
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict names pin Q, which {liberty_path(out, NOR4B)} does not hold" \
        in capsys.readouterr().err


def test_pins_in_another_order_or_with_the_output_are_admitted(out):
    write_verdict(out, NOR4B, CORNERS[0], changes={"pins": ["D_N", "Y", "C", "B", "A"]})
    assert run_merge(out) == 0
    assert merged_cells(out) == [NOR4B, EBUFN]


def test_a_miss_of_some_pins_leaves_the_cell_out_without_a_refusal(out, capsys):
    write_verdict(out, NOR4B, CORNERS[0], "miss", [MISS], changes={"pins": ["A"]})
    assert run_merge(out) == 1
    assert merged_cells(out) == [EBUFN]


@pytest.mark.parametrize("field, value", [
    ("pins", None), ("pins", "A"), ("pins", []), ("pins", [1]), ("pins", [""]), ("pins", {"A": True}),
    ("liberty_sha256", None), ("liberty_sha256", 12), ("liberty_sha256", "0" * 63), ("liberty_sha256", "0" * 65),
    ("liberty_sha256", "A" * 64), ("liberty_sha256", "g" + "0" * 63), ("report_sha256", ""),
    ("report_sha256", "0" * 63), ("report_sha256", "0" * 65), ("report_sha256", " " + "0" * 63),
], ids=["pins null", "pins text", "pins empty", "pin number", "pin empty", "pins object", "liberty null",
        "liberty number", "liberty 63", "liberty 65", "liberty upper case", "liberty not hex", "report empty",
        "report 63", "report 65", "report blank"])
def test_a_verdict_with_a_garbled_pins_or_digest_field_fails(out, capsys, field, value):
    path = write_verdict(out, NOR4B, CORNERS[0], changes={field: value})
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict's {field} is missing or not" in capsys.readouterr().err
    assert not merged(out).exists()


@pytest.mark.parametrize("field", ["pins", "liberty_sha256", "report_sha256"])
def test_a_verdict_without_a_new_field_fails(out, capsys, field):
    path = out / "proof" / CORNERS[1] / f"{EBUFN}.json"
    data = json.loads(path.read_text())
    del data[field]
    path.write_text(json.dumps(data))
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict's {field} is missing" in capsys.readouterr().err


def test_a_digest_of_64_hex_digits_that_differs_is_refused(out, capsys):
    assert digest(liberty_path(out, NOR4B)) != "f" * 64
    path = write_verdict(out, NOR4B, CORNERS[0], changes={"liberty_sha256": "f" * 64})
    assert run_merge(out) == 2
    assert f"{path}: the proof verdict judged another version" in capsys.readouterr().err


# ---- corners ---------------------------------------------------------------
def test_a_corner_that_the_cell_list_lacks_fails_naming_both(out, capsys):
    cells = write_text(out.parent / "cells.toml", CELL_LIST.replace(f', "{CORNERS[1]}"', ""))
    assert run_merge(out, corner="ss_125C_1v60") == 2
    assert f"lucap: error: corner ss_125C_1v60 is not a corner of {cells}, whose corners are {CORNERS[0]}" \
        in capsys.readouterr().err
    assert not (out / "lib").exists()


# ---- headers and garbled files ---------------------------------------------
def test_different_headers_fail(out, capsys):
    path = out / "cells" / CORNERS[0] / f"{EBUFN}.lib"
    text = path.read_text()
    assert "nom_voltage : 1.8;" in text
    path.write_text(text.replace("nom_voltage : 1.8;", "nom_voltage : 1.7;"))
    prove_again(out)
    assert run_merge(out) == 2
    assert "header differs" in capsys.readouterr().err
    assert not merged(out).exists()


# ---- Liberty file as characterise wrote it ----------------------------------
@pytest.mark.parametrize("edit", [lambda text: text + " ", lambda text: text.replace("1.8", "1.7", 1),
                                  lambda text: scaled(text, 0.5, "A")],
                         ids=["one space more", "one digit", "a pin scaled"])
def test_a_liberty_file_edited_after_characterisation_is_refused_though_proved_again(out, capsys, edit):
    library = liberty_path(out, NOR4B)
    library.write_text(edit(library.read_text()))
    prove_again(out, written=False)
    assert run_merge(out) == 2
    assert capsys.readouterr().err == (
        f"lucap: error: {library}: the Liberty file is not the one that characterise wrote (its SHA-256 differs "
        f"from the liberty_sha256 of {report_path(out, NOR4B)}); characterise the cell again\n")
    assert not merged(out).exists()


def test_a_three_state_file_that_lost_its_three_state_line_is_refused(out, capsys):
    library = liberty_path(out, EBUFN, CORNERS[1])
    line = '            three_state : "(TE_B)";\n'
    text = library.read_text()
    assert text.count(line) == 1
    library.write_text(text.replace(line, ""))
    prove_again(out, written=False)
    assert run_merge(out, corner=CORNERS[0]) == 2
    assert f"{library}: the Liberty file is not the one that characterise wrote" in capsys.readouterr().err


@pytest.mark.parametrize("written", [None, "", 12, "ab" * 31 + "a", "AB" * 32, "g" * 64, "other cell"],
                         ids=["missing", "empty", "number", "63 digits", "upper case", "not hex", "other cell"])
def test_a_report_without_a_sound_digest_of_the_liberty_file_is_refused(out, capsys, written):
    report = report_path(out, NOR4B)
    record = json.loads(report.read_text())
    if written is None:
        del record["liberty_sha256"]
    else:
        record["liberty_sha256"] = digest(liberty_path(out, EBUFN)) if written == "other cell" else written
    report.write_text(json.dumps(record) + "\n")
    prove_again(out, written=False)
    assert run_merge(out) == 2
    err = capsys.readouterr().err
    if written == "other cell":
        assert f"{liberty_path(out, NOR4B)}: the Liberty file is not the one that characterise wrote" in err
    else:
        assert f"{report}: the report holds no liberty_sha256 of the Liberty file that characterise wrote" in err
    assert not merged(out).exists()


def garble_truncated(text):
    return text[:len(text) * 2 // 3]


def garble_missing_colon(text):
    return text.replace("direction : input;", "direction input;", 1)


def garble_missing_cell_brace(text):
    # the cell group loses its closing brace, so the file holds one brace too few
    lines = text.rstrip("\n").split("\n")
    assert lines[-2] == "    }" and lines[-1] == "}"
    return "\n".join(lines[:-2] + lines[-1:]) + "\n"


def garble_stray_word(text):
    return text.replace("    pin (", "    stray\n    pin (", 1)


@pytest.mark.parametrize("garble", [garble_truncated, garble_missing_colon, garble_missing_cell_brace,
                                    garble_stray_word], ids=["truncated", "missing colon", "missing cell brace",
                                                             "stray word"])
def test_garbled_cell_file_fails(out, garble):
    path = out / "cells" / CORNERS[0] / f"{NOR4B}.lib"
    path.write_text(garble(path.read_text()))
    prove_again(out)
    assert run_merge(out) == 2
    assert not merged(out).exists()


def test_a_pending_row_without_its_reason_fails_the_merge(out, tmp_path):
    write_text(out / "cells" / CORNERS[1] / f"{NOR4B}.failed", "bench failed\n")
    pending = write_text(tmp_path / "pending", f"lucap:liberty:{NOR4B}/{CORNERS[1]}/present failed\n")
    assert run_merge(out, pending=pending) == 2


@pytest.mark.parametrize("config_name, row_name, code", [
    ("library", "library", 0), ("library", "lucap", 1), ("lucap", "library", 1),
])
def test_a_failed_cell_stands_under_the_configuration_name(out, tmp_path, config_name, row_name, code):
    write_text(out / "cells" / CORNERS[1] / f"{NOR4B}.failed", "bench failed\n")
    config = write_text(tmp_path / f"{config_name}.toml", f'[library]\ncells = ["{NOR4B}", "{EBUFN}"]\n')
    assert run_merge(out, config=config, pending=pending_rows(tmp_path, NOR4B, CORNERS, row_name)) == code


# ---- braces and cell words in comments and strings -------------------------
HEADER_NOISE = '    /* } } cell (ghost) { */\n    comment : "cell (phantom) { } }";\n    // cell (ghost) {\n'
CELL_NOISE = '        /* } } cell (ghost) { */\n        lucap_note : "} cell (phantom) {";\n'


def add_noise(path):
    text = path.read_text()
    library = text.index("library (")
    header_end = text.index("\n", library) + 1
    cell_end = text.index("\n", text.index("    cell (")) + 1
    path.write_text(text[:header_end] + HEADER_NOISE + text[header_end:cell_end] + CELL_NOISE + text[cell_end:])


def test_merge_is_not_misled_by_braces_in_comments_and_strings(out):
    for name in (NOR4B, EBUFN):
        add_noise(out / "cells" / CORNERS[0] / f"{name}.lib")
    prove_again(out)
    assert run_merge(out) == 0
    library = libparse.parse(merged(out).read_text())
    assert merged_cells(out) == [NOR4B, EBUFN]
    assert library.attributes["comment"] == "cell (phantom) { } }"
    assert library.find("cell", NOR4B).attributes["lucap_note"] == "} cell (phantom) {"
    assert library.find("cell", EBUFN).find("pin", "Z").attributes["three_state"] == "(TE_B)"


def test_split_finds_the_cells_behind_the_noise(out):
    path = out / "cells" / CORNERS[0] / f"{NOR4B}.lib"
    add_noise(path)
    text = path.read_text()
    header, cells = merge.split(text, path)
    assert list(cells) == [NOR4B]
    assert header == text[:text.index("\n    cell (")] + "\n"
    assert HEADER_NOISE in header
    assert libparse.parse(cells[NOR4B]).attributes["lucap_note"] == "} cell (phantom) {"
    assert libparse.parse(header + "}\n").all("cell") == []


@pytest.mark.parametrize("text", [
    'library (l) { a : 1; /* cell (ghost) { } */ note : "cell (phantom) { }"; }',
    "library (l) { a : 1; }",
], ids=["cell words in a comment and a string", "no cell"])
def test_split_of_a_file_without_a_cell_fails(tmp_path, text):
    with pytest.raises(InputError, match="holds no cell"):
        merge.split(text, tmp_path / "x.lib")


def test_split_of_an_unclosed_cell_fails_with_the_path(tmp_path):
    with pytest.raises(InputError, match=r"x\.lib.*beta"):
        merge.split("library (l) { cell (alpha) { } cell (beta) { area : 1; /* } */ ", tmp_path / "x.lib")


def test_cell_file_that_is_not_utf8_fails_naming_it(out, capsys):
    path = out / "cells" / CORNERS[0] / f"{EBUFN}.lib"
    path.write_bytes(path.read_bytes().replace(b"ebufn_8", b"ebufn_\xff8", 1))
    prove_again(out)
    assert run_merge(out) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "is not UTF-8 text" in error
    assert not merged(out).exists()


# ---- pure join -------------------------------------------------------------
def test_join_reads_no_file(out, tmp_path):
    texts = [(tmp_path / "absent" / f"{name}.lib", liberty_path(out, name).read_text(), kept)
             for name, kept in ((NOR4B, False), (EBUFN, True))]
    text, count = merge.join(texts, CORNERS[0], "cells.toml")
    assert count == 1
    assert text.startswith(f"/* Merged by Lucap from 1 per-cell files of {CORNERS[0]}, cell list cells.toml */\n")
    assert [cell.args[0] for cell in libparse.parse(text).all("cell")] == [EBUFN]


def test_join_of_no_file_gives_no_library():
    assert merge.join([], CORNERS[0], "cells.toml") == (None, 0)


@pytest.mark.parametrize("first", [0, 1], ids=["changed first", "changed second"])
def test_join_refuses_headers_that_differ_in_either_order(out, first):
    texts = [liberty_path(out, name).read_text() for name in (NOR4B, EBUFN)]
    texts[first] = texts[first].replace("nom_voltage : 1.8;", "nom_voltage : 1.7;")
    names = ["first.lib", "second.lib"]
    with pytest.raises(InputError, match="second.lib: its library header differs from the first cell's"):
        merge.join([(names[k], texts[k], True) for k in range(2)], CORNERS[0], "cells.toml")


# ---- output on a read-only or full file system -----------------------------
@pytest.fixture
def mounted(out, tmp_path):
    """The build folder and cell list copied onto a small tmpfs, unmounted after the test."""
    with tmpfs(tmp_path / "mount", "1m") as folder:
        shutil.copytree(out, folder / "build")
        shutil.copy(out.parent / "cells.toml", folder / "cells.toml")
        yield folder / "build"


def test_merge_onto_a_read_only_file_system_exits_2_and_writes_nothing(mounted, capsys):
    before = contents(mounted)
    read_only(mounted.parent)
    assert run_merge(mounted) == 2
    err = capsys.readouterr().err
    assert f"lucap: error: {mounted / 'lib' / CORNERS[0]} cannot be made: Read-only file system" in err
    assert "Traceback" not in err
    assert contents(mounted) == before


def test_merge_onto_a_full_file_system_exits_2_and_leaves_no_partial_file(mounted, capsys):
    before = contents(mounted)
    fill(mounted.parent)
    assert run_merge(mounted) == 2
    err = capsys.readouterr().err
    assert f"lucap: error: {merged(mounted)} cannot be written: No space left on device" in err
    assert contents(mounted) == before
    assert not list(mounted.rglob("*.tmp"))


# ---- pins a proof must cover -----------------------------------------------
def test_the_pins_to_prove_are_the_inputs_and_three_state_outputs(out):
    assert admission.liberty_pins(liberty_path(out, NOR4B).read_text(), "x.lib", NOR4B) == \
        (["A", "B", "C", "D_N"], ["A", "B", "C", "D_N", "Y"])
    assert admission.liberty_pins(liberty_path(out, EBUFN).read_text(), "x.lib", EBUFN) == \
        (["A", "TE_B", "Z"], ["A", "TE_B", "Z"])


def test_a_liberty_file_of_another_cell_is_refused(out):
    with pytest.raises(InputError, match=f"x.lib: the Liberty file holds no cell {EBUFN}"):
        admission.liberty_pins(liberty_path(out, NOR4B).read_text(), "x.lib", EBUFN)


def test_a_garbled_liberty_text_is_refused_with_its_path(out):
    with pytest.raises(InputError, match="x.lib: "):
        admission.liberty_pins(liberty_path(out, NOR4B).read_text()[:-3], "x.lib", NOR4B)


# ---- arcs left out ---------------------------------------------------------
ARC_A = {"pin": "A", "output": "Y",
         "reason": "refinement of Y falling ends with 13 load points, off by 1.23 ps against 0.8 ps (cell_fall)"}
ARC_B = {"pin": "B", "output": "Y",
         "reason": "refinement of Y rising ends with 13 transition points, off by 2.6% against 2% (rise_transition)"}
DISABLE = {"pin": "TE_B", "output": "Z",
           "reason": "three_state_disable: refinement of Z falling ends with 13 transition points, off by 0.945 ps "
                     "against 0.8 ps (cell_fall)"}
ENABLE = {"pin": "TE_B", "output": "Z", "reason": "three_state_enable"}


def leave_out_arcs(out, name=NOR4B, corner=CORNERS[0], misses=(ARC_A,), kept=()):
    """The cell's report at one corner with the misses left out and the kept arcs built, proved again."""
    report = report_path(out, name, corner)
    record = json.loads(report.read_text())
    record["arcs"] = [{"pin": arc["pin"], "output": arc["output"]} for arc in kept]
    record["arcs_left_out"] = list(misses) if isinstance(misses, tuple) else misses
    report.write_text(json.dumps(record) + "\n")
    prove_again(out)


def arc_line(miss, name=NOR4B, corner=CORNERS[0]):
    return f"{name} leaves out the arc from {miss['pin']} to {miss['output']} at {corner}: {miss['reason']}"


@pytest.mark.parametrize("missed_corner", CORNERS)
@pytest.mark.parametrize("corner", CORNERS)
def test_an_arc_left_out_at_one_corner_leaves_the_cell_out_of_both(out, tmp_path, capsys, corner, missed_corner):
    leave_out_arcs(out, corner=missed_corner)
    rows = write_text(tmp_path / "pending", "lucap-spec:other  a row of another part\n")
    assert run_merge(out, corner=corner, pending=rows) == 1
    assert merged_cells(out, corner) == [EBUFN]
    err = capsys.readouterr().err
    assert arc_line(ARC_A, corner=missed_corner) in err
    assert f"{NOR4B} is left out of the library at every corner" in err
    for row_corner in CORNERS:
        assert f"{NOR4B} needs the pending row lucap:liberty:{NOR4B}/{row_corner}/present" in err


@pytest.mark.parametrize("corners, code", [(CORNERS, 0), (CORNERS[:1], 1), (CORNERS[1:], 1), ((), 1)],
                         ids=["both rows", "row at tt only", "row at ff only", "no row"])
def test_an_arc_left_out_needs_the_cell_row_at_every_corner(out, tmp_path, corners, code):
    leave_out_arcs(out, corner=CORNERS[1])
    pending = pending_rows(tmp_path, NOR4B, corners)
    for corner in CORNERS:
        assert run_merge(out, corner=corner, pending=pending) == code
        assert merged_cells(out, corner) == [EBUFN]


def test_an_arc_row_does_not_stand_in_for_the_cell_row(out, tmp_path, capsys):
    leave_out_arcs(out)
    rows = write_text(tmp_path / "pending", "".join(f"lucap-arc:{NOR4B}/{corner}/A/Y  left out with its error\n"
                                                    for corner in CORNERS))
    assert run_merge(out, pending=rows) == 1
    assert merged_cells(out) == [EBUFN]
    assert f"needs the pending row lucap:liberty:{NOR4B}/{CORNERS[0]}/present" in capsys.readouterr().err


@pytest.mark.parametrize("left, kept", [(ARC_A, ARC_B), (ARC_B, ARC_A)], ids=["A out, B in", "A in, B out"])
@pytest.mark.parametrize("corners, code", [(CORNERS, 0), ((), 1)], ids=["rows", "no rows"])
def test_one_arc_of_two_left_out_leaves_the_cell_out(out, tmp_path, capsys, left, kept, corners, code):
    leave_out_arcs(out, misses=(left,), kept=(kept,))
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, corners)) == code
    assert merged_cells(out) == [EBUFN]
    captured = capsys.readouterr()
    assert arc_line(left) in captured.err
    assert f"arc from {kept['pin']} to" not in captured.err
    assert "with 1 cells" in captured.out


def test_every_arc_left_out_is_printed(out, tmp_path, capsys):
    leave_out_arcs(out, misses=(ARC_B, ARC_A))
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS)) == 0
    err = capsys.readouterr().err
    assert arc_line(ARC_A) in err and arc_line(ARC_B) in err
    assert merged_cells(out) == [EBUFN]


@pytest.mark.parametrize("row_name, code", [("library", 0), ("lucap", 1)])
def test_a_three_state_cell_whose_disable_arc_is_left_out_is_left_out(out, tmp_path, capsys, row_name, code):
    leave_out_arcs(out, name=EBUFN, misses=(DISABLE,), kept=(ENABLE,))
    config = write_text(tmp_path / "library.toml", f'[library]\ncells = ["{NOR4B}", "{EBUFN}"]\n')
    assert run_merge(out, config=config, pending=pending_rows(tmp_path, EBUFN, CORNERS, row_name)) == code
    assert merged_cells(out) == [NOR4B]
    assert arc_line(DISABLE, name=EBUFN) in capsys.readouterr().err


def test_a_cell_that_missed_the_proof_and_left_out_an_arc_prints_both(out, tmp_path, capsys):
    leave_out_arcs(out)
    write_verdict(out, NOR4B, CORNERS[1], "miss", [MISS])
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS)) == 0
    err = capsys.readouterr().err
    assert arc_line(ARC_A) in err
    assert f"{NOR4B} missed the proof at {CORNERS[1]}: pin A rise" in err
    assert merged_cells(out) == [EBUFN]


# A garbled list fails even where the cell's rows stand, so it never passes as a cell left out.
@pytest.mark.parametrize("misses", [
    {"pin": "A"}, None, "A/Y", ["A"], [{"pin": "A", "output": "Y"}], [{"pin": "", "output": "Y", "reason": "x"}],
    [dict(ARC_A, pin=1)], [dict(ARC_A, reason=None)], [ARC_A, {"pin": "B", "output": "Y"}],
], ids=["object", "null", "text", "entry as text", "no reason", "empty pin", "numeric pin", "null reason",
        "second entry without a reason"])
def test_a_garbled_list_of_arcs_left_out_fails(out, tmp_path, capsys, misses):
    leave_out_arcs(out, misses=misses)
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS)) == 2
    assert "arcs_left_out" in capsys.readouterr().err
    assert not merged(out).exists()


@pytest.mark.parametrize("text, problem", [
    (json.dumps({"cell": NOR4B, "corner": CORNERS[0]}), "has no readable arcs_left_out list"),
    ("{", "cannot be read as a JSON object"),
    ("[]", "cannot be read as a JSON object"),
    ("", "cannot be read as a JSON object"),
], ids=["no list", "open brace", "list", "empty"])
def test_a_report_without_a_readable_list_of_arcs_left_out_fails(out, tmp_path, capsys, text, problem):
    report = write_text(report_path(out, NOR4B, CORNERS[0]), text + "\n")
    prove_again(out)
    assert run_merge(out, pending=pending_rows(tmp_path, NOR4B, CORNERS)) == 2
    assert f"{report}: the report {problem}" in capsys.readouterr().err
    assert not merged(out).exists()


# ---- table templates -------------------------------------------------------
def with_templates(text, sizes, variable="input_net_transition"):
    blocks = "".join(f'    lu_table_template ("del_1_{rows}_{columns}") {{\n'
                     f'        variable_1 : {variable};\n'
                     f'        variable_2 : total_output_net_capacitance;\n'
                     f'        index_1 ("{", ".join(str(n + 1) for n in range(rows))}");\n'
                     f'        index_2 ("{", ".join(str(n + 1) for n in range(columns))}");\n'
                     f'    }}\n' for rows, columns in sizes)
    anchor = '    lu_table_template ("driver_waveform_template")'
    return text.replace(anchor, blocks + anchor, 1)


def test_the_merged_header_declares_every_template_of_its_cells_once(out):
    first = liberty_path(out, NOR4B).read_text()
    second = liberty_path(out, EBUFN).read_text()
    files = [("a.lib", with_templates(first, [(7, 7), (9, 7)]), True),
             ("b.lib", with_templates(second, [(7, 7), (8, 13)]), True)]
    text, count = merge.join(files, CORNERS[0], "cells.toml")
    assert count == 2
    library = libparse.parse(text)
    names = [group.args[0] for group in library.all("lu_table_template")]
    assert sorted(names) == ["del_1_7_7", "del_1_8_13", "del_1_9_7", "driver_waveform_template"]


def test_templates_of_one_name_that_differ_fail(out):
    first = liberty_path(out, NOR4B).read_text()
    second = liberty_path(out, EBUFN).read_text()
    files = [("a.lib", with_templates(first, [(7, 7)]), True),
             ("b.lib", with_templates(second, [(7, 7)], variable="constrained_pin_transition"), True)]
    with pytest.raises(InputError, match="b.lib: its template del_1_7_7 differs"):
        merge.join(files, CORNERS[0], "cells.toml")


# ---- pin capacitance gate ----------------------------------------------------
GATE_MISS = "the median error of its input pin capacitance against the kit is 30.00% over 12 entries"


def test_a_corner_that_misses_the_pin_gate_is_left_out_and_needs_its_row(out, monkeypatch, capsys):
    monkeypatch.setattr(merge, "pin_gate", lambda kit, corner, text, target: GATE_MISS)
    merged(out).parent.mkdir(parents=True, exist_ok=True)
    merged(out).write_text("an earlier library\n")
    assert run_merge(out) == 1
    assert not merged(out).exists()
    assert (merged(out).parent / merge.LEFT_OUT).read_text() == GATE_MISS + "\n"
    errors = capsys.readouterr().err
    assert f"lucap merge: tt_025C_1v80 is left out of the library: {GATE_MISS}" in errors
    assert "lucap merge: tt_025C_1v80 needs the pending row lucap:liberty:tt_025C_1v80/present" in errors


def test_a_corner_left_out_with_its_row_passes_and_writes_no_library(out, tmp_path, monkeypatch):
    monkeypatch.setattr(merge, "pin_gate", lambda kit, corner, text, target: GATE_MISS)
    rows = write_text(tmp_path / "pending", "lucap:liberty:tt_025C_1v80/present  left out by the pin gate\n")
    assert run_merge(out, pending=rows) == 0
    assert not merged(out).exists()


def test_a_corner_that_passes_again_loses_its_left_out_note(out, monkeypatch):
    monkeypatch.setattr(merge, "pin_gate", lambda kit, corner, text, target: GATE_MISS)
    run_merge(out)
    monkeypatch.setattr(merge, "pin_gate", lambda kit, corner, text, target: None)
    assert run_merge(out) == 0
    assert merged(out).exists()
    assert not (merged(out).parent / merge.LEFT_OUT).exists()


@pytest.mark.parametrize("gated", [CORNERS[0], CORNERS[1]])
def test_a_corner_left_out_by_the_pin_gate_needs_no_row_for_its_cells(out, tmp_path, monkeypatch, gated):
    monkeypatch.setattr(merge, "pin_gate", lambda kit, corner, text, target: GATE_MISS if corner == gated else None)
    write_verdict(out, NOR4B, CORNERS[1], "miss", [MISS])
    other = next(corner for corner in CORNERS if corner != gated)
    rows = write_text(tmp_path / "pending", f"lucap:liberty:{NOR4B}/{other}/present  missed the proof\n"
                                            f"lucap:liberty:{gated}/present  left out by the pin gate\n")
    for corner in CORNERS:
        assert run_merge(out, corner=corner, pending=rows) == 0
    assert merged_cells(out, other) == [EBUFN]
    assert not merged(out, gated).exists()


def test_a_left_out_corner_still_needs_the_rows_of_the_other_corners(out, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(merge, "pin_gate", lambda kit, corner, text, target: GATE_MISS if corner == CORNERS[0] else None)
    write_verdict(out, NOR4B, CORNERS[1], "miss", [MISS])
    rows = write_text(tmp_path / "pending", f"lucap:liberty:{CORNERS[0]}/present  left out by the pin gate\n")
    assert run_merge(out, corner=CORNERS[1], pending=rows) == 1
    err = capsys.readouterr().err
    assert f"needs the pending row lucap:liberty:{NOR4B}/{CORNERS[1]}/present" in err
    assert f"lucap:liberty:{NOR4B}/{CORNERS[0]}/present" not in err
