# ----------------------------------------------------------------------------
# test_merge.py : tests of the per-corner library merge
# ----------------------------------------------------------------------------
import itertools
import json
import os
from types import SimpleNamespace

import pytest

from conftest import pin_summary, write_text
from lucap import cli, libparse, liberty, merge
from lucap.errors import InputError
from lucap.logic import Logic

CORNERS = ("tt_025C_1v80", "ff_n40C_1v95")
NOR4B = "sky130_fd_sc_hd__nor4b_1"
EBUFN = "sky130_fd_sc_hd__ebufn_8"
CELL_LIST = f"""\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["{CORNERS[0]}", "{CORNERS[1]}"]
cells    = ["nor4b_1", "ebufn_8"]
"""


def write_verdict(out, name, corner, word="pass", misses=(), changes=None):
    """A proof verdict as the proof writes it, with any field changed."""
    data = {"cell": name, "corner": corner, "liberty": f"build/cells/{corner}/{name}.lib", "verdict": word,
            "misses": list(misses) if isinstance(misses, tuple) else misses, "points": []}
    data.update(changes or {})
    return write_text(out / "proof" / corner / f"{name}.json", json.dumps(data))


def prove_again(out):
    """Renew the time of every verdict, as a proof run after an edited Liberty file would."""
    for path in (out / "proof").rglob("*.json"):
        path.touch()


def nor4b_result(setup):
    table = {vector: {"Y": int(not (vector[0] or vector[1] or vector[2] or not vector[3]))}
             for vector in itertools.product((0, 1), repeat=4)}
    summaries = {pin: pin_summary(pin, ((1.0 + k / 10, "s0"), (1.05 + k / 10, "s1")),
                                  ((1.01 + k / 10, "s1"), (1.07 + k / 10, "s0")), (1.3 + k, "s0"), (1.4 + k, "s1"))
                 for k, pin in enumerate(setup.cell.inputs)}
    return SimpleNamespace(setup=setup, logic=Logic(list(setup.cell.inputs), ["Y"], table), summaries=summaries,
                           outputs={})


@pytest.fixture
def out(tmp_path, nor4b_setup, ebufn_result):
    """A build folder holding both cells at both corners with their pass verdicts, and the cell list."""
    folder = tmp_path / "build"
    for corner in CORNERS:
        liberty.write_cell(folder / "cells" / corner / f"{NOR4B}.lib", nor4b_result(nor4b_setup),
                           [f"nor4b_1 written for {corner}"])
        liberty.write_cell(folder / "cells" / corner / f"{EBUFN}.lib", ebufn_result(), ["ebufn_8"])
        for name in (NOR4B, EBUFN):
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


@pytest.mark.parametrize("lag_ns, code", [(0, 0), (-1, 2), (1, 0)], ids=["same time", "1 ns older", "1 ns newer"])
def test_a_verdict_older_than_its_liberty_file_fails(out, capsys, lag_ns, code):
    library = out / "cells" / CORNERS[1] / f"{EBUFN}.lib"
    path = out / "proof" / CORNERS[1] / f"{EBUFN}.json"
    written = library.stat().st_mtime_ns
    os.utime(path, ns=(written + lag_ns, written + lag_ns))
    assert run_merge(out) == code
    if code:
        assert f"{path}: the proof verdict is older than {library}" in capsys.readouterr().err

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
