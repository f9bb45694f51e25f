# ----------------------------------------------------------------------------
# test_pending.py : pending-list reading and the accuracy-row refusal
# ----------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from lucap import pending
from lucap.errors import InputError


def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def verdict(tmp_path, text):
    return pending.main(SimpleNamespace(path=listed(tmp_path, text)))


def test_rows_parts_not_built_and_open_capacitance_pass(tmp_path, capsys):
    text = ("# comment\n\nlucap-spec:proof-resistor   not built yet at all\n"
            "lucap:arcs:sky130_fd_sc_hd__ebufn_8/tt_025C_1v80/capacitance/TE_B   delay capacitance differs by definition\n")
    assert verdict(tmp_path, text) == 0
    assert "2 rows" in capsys.readouterr().out


@pytest.mark.parametrize("key", [
    "lucap:reference:tt_025C_1v80/plain",
    "library:reference",
    "lucap:arcs:sky130_fd_sc_hd__nor4b_1/tt_025C_1v80/cell_rise/A",
    "lucap:arcs:sky130_fd_sc_hd__nor4b_1/tt_025C_1v80/fall_transition/B",
    "lucap-gate:timed-paths",
])
def test_an_accuracy_row_fails(tmp_path, key, capsys):
    assert verdict(tmp_path, f"lucap-spec:hdll-twins   not built yet at all\n{key}   missed by some margin\n") == 1
    assert key in capsys.readouterr().err


@pytest.mark.parametrize("text", ["lucap:liberty:x/present two words\n", "nocolon   a reason of words\n",
                                  "lucap-spec:alone\n"])
def test_a_garbled_row_fails(tmp_path, text):
    with pytest.raises(InputError):
        verdict(tmp_path, text)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(InputError):
        pending.main(SimpleNamespace(path=tmp_path / "absent"))


def test_a_list_that_is_a_folder_fails_by_name(tmp_path):
    with pytest.raises(InputError, match="the pending list cannot be read") as caught:
        pending.rows(tmp_path)
    assert caught.value.exit_code == 2


def test_a_list_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes("lucap-spec:hdll-twins   not built yet at all\n".encode("latin-1") + b"lucap-spec:caf\xe9   sp\xe9c\n")
    with pytest.raises(InputError) as caught:
        pending.rows(path)
    assert str(caught.value) == f"{path}: the pending list does not parse: line 2 is not UTF-8 text"
    assert caught.value.exit_code == 2


def test_the_project_list_reads_and_holds_no_accuracy_row():
    found = pending.rows(Path(__file__).parent.parent / "signoff" / "pending")
    assert found and not pending.accuracy_rows(found)


def test_the_project_list_holds_no_arc_row():
    # an arc left out leaves its whole cell out, which stands under the cell's liberty key
    found = pending.rows(Path(__file__).parent.parent / "signoff" / "pending")
    assert not [key for key, _ in found if key.startswith("lucap-arc:")]


# ---- keys ------------------------------------------------------------------
def test_keys_of_a_list_and_of_no_list(tmp_path):
    path = listed(tmp_path, "# comment\nlucap:liberty:x/tt/present   left out of the library\n"
                            "lucap-spec:hdll-twins   not built yet at all\n")
    assert pending.keys(path) == {"lucap:liberty:x/tt/present", "lucap-spec:hdll-twins"}
    assert pending.keys(None) == set()


def test_the_liberty_key_is_that_of_signoff():
    assert pending.liberty_key("library", "sky130_fd_sc_hd__nor4b_1", "tt_025C_1v80") == \
        "library:liberty:sky130_fd_sc_hd__nor4b_1/tt_025C_1v80/present"
