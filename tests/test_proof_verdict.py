# ----------------------------------------------------------------------------
# test_proof_verdict.py : verdicts of earlier runs, kept or proved again
# ----------------------------------------------------------------------------
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from proof import cli, liberty, verdict

CASES = Path(__file__).resolve().parent / "cases" / "proof"
LINEAR = CASES / "linear_capacitor.lib"
CORNER = "tt_025C_1v80"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ---- kept verdicts -------------------------------------------------------------
def write_report(path, **changes):
    record = {"cell": "linear_capacitor", "corner": CORNER, "reference_transition_ns": 0.1224745,
              "edges": [{"pin": "A", "edge": edge, "state": "1", "static_start_fF": 2.0, "static_edge_fF": 2.0}
                        for edge in ("rise", "fall")]}
    record.update(changes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


@pytest.fixture
def layout(tmp_path):
    """A per-cell file, its report, and a verdict of an earlier run that judged exactly these."""
    library = tmp_path / "cells" / CORNER / "linear_capacitor.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(LINEAR, library)
    report = write_report(tmp_path / "reports" / CORNER / "linear_capacitor.json")
    target = tmp_path / "proof" / CORNER / "linear_capacitor.json"
    record = {"cell": "linear_capacitor", "corner": CORNER, "verdict": "pass", "pins": ["A"], "misses": [],
              "liberty_sha256": sha256(library), "report_sha256": sha256(report)}
    verdict.write(target, record)
    return library, report, target, record


def standing(layout, **changes):
    library, report, target, record = layout
    verdict.write(target, dict(record, **changes))
    return verdict.standing(target, liberty.read(library), sha256(report), ["A"])


def test_a_verdict_of_the_same_files_and_pins_stands(layout):
    assert standing(layout)["verdict"] == "pass"
    assert standing(layout, pins=["A", "B"])["verdict"] == "pass"


@pytest.mark.parametrize("changes", [{"liberty_sha256": "0" * 64}, {"report_sha256": "0" * 64}, {"pins": []},
                                     {"pins": "A"}, {"cell": "other"}, {"corner": "ss_100C_1v60"},
                                     {"verdict": "maybe"}, {"misses": [{"line": "proof: miss"}]},
                                     {"verdict": "miss"}, {"liberty_sha256": None}],
                         ids=["liberty hash", "report hash", "no pins", "pins as text", "other cell", "other corner",
                              "unknown word", "pass with a miss", "miss without one", "no hash"])
def test_a_verdict_that_differs_in_any_field_does_not_stand(layout, changes):
    assert standing(layout, **changes) is None


def test_a_verdict_short_of_a_pin_asked_for_does_not_stand(layout):
    library, report, target, record = layout
    cell = liberty.read(library)
    assert verdict.standing(target, cell, sha256(report), ["A"]) is not None
    assert verdict.standing(target, cell, sha256(report), ["A", "Y"]) is None


def test_a_garbled_or_missing_verdict_does_not_stand(layout):
    library, report, target, record = layout
    target.write_text('{"cell": "linear_capacitor", ')
    assert verdict.standing(target, liberty.read(library), sha256(report), ["A"]) is None
    target.unlink()
    assert verdict.standing(target, liberty.read(library), sha256(report), ["A"]) is None


# ---- the command with kept verdicts ----------------------------------------------
def prove(tmp_path, library, *options):
    return cli.main([str(library), "--out", str(tmp_path / "proof"), "--kit-root", str(tmp_path / "nokit"),
                     *options])


def test_a_standing_verdict_is_kept_and_its_cell_not_proved(tmp_path, layout, capsys):
    library, report, target, record = layout
    before = target.read_bytes()
    assert prove(tmp_path, library) == 0
    assert (f"proof: pass linear_capacitor/{CORNER}: the verdict of an earlier run on the same Liberty file "
            f"and report is kept") in capsys.readouterr().out
    assert target.read_bytes() == before


def test_a_kept_miss_exits_1_and_prints_its_miss_lines(tmp_path, layout, capsys):
    library, report, target, record = layout
    line = f"proof: miss linear_capacitor/{CORNER} A rise nominal state 1 R 50 kohm"
    verdict.write(target, dict(record, verdict="miss", misses=[{"line": line}]))
    assert prove(tmp_path, library) == 1
    assert line in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("edit", ["liberty", "report", "pin", "again"])
def test_a_verdict_that_does_not_stand_is_removed_and_the_cell_proved(tmp_path, layout, capsys, edit):
    library, report, target, record = layout
    options = []
    if edit == "liberty":
        library.write_text(library.read_text().replace("area : 1;", "area : 2;"))
    elif edit == "report":
        write_report(report, reference_transition_ns=0.2)
    elif edit == "pin":
        verdict.write(target, dict(record, pins=[]))
    else:
        options = ["--again"]
    assert prove(tmp_path, library, *options) == 2
    assert "the kit sky130A is not under" in capsys.readouterr().err
    assert not target.exists()
