# ----------------------------------------------------------------------------
# test_merge.py : tests of the per-corner library merge
# ----------------------------------------------------------------------------
import itertools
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
    """A build folder holding both cells at both corners, and the cell list."""
    folder = tmp_path / "build"
    for corner in CORNERS:
        liberty.write_cell(folder / "cells" / corner / f"{NOR4B}.lib", nor4b_result(nor4b_setup),
                           [f"nor4b_1 written for {corner}"])
        liberty.write_cell(folder / "cells" / corner / f"{EBUFN}.lib", ebufn_result(), ["ebufn_8"])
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


def test_failed_cell_on_the_pending_list_passes(out, tmp_path):
    write_text(out / "cells" / CORNERS[1] / f"{NOR4B}.failed", "bench failed\n")
    pending = write_text(tmp_path / "pending", f"# cells left out\nlucap:liberty:{NOR4B}/{CORNERS[1]}/present  "
                                               "bench failed at ff\n")
    assert run_merge(out, pending=pending) == 0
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


# ---- headers and garbled files ---------------------------------------------
def test_different_headers_fail(out, capsys):
    path = out / "cells" / CORNERS[0] / f"{EBUFN}.lib"
    text = path.read_text()
    assert "nom_voltage : 1.8;" in text
    path.write_text(text.replace("nom_voltage : 1.8;", "nom_voltage : 1.7;"))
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
    pending = write_text(tmp_path / "pending",
                         f"{row_name}:liberty:{NOR4B}/{CORNERS[1]}/present failed at this corner\n")
    assert run_merge(out, config=config, pending=pending) == code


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
    assert run_merge(out) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "is not UTF-8 text" in error
    assert not merged(out).exists()
