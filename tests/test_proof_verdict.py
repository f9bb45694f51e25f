# ----------------------------------------------------------------------------
# test_proof_verdict.py : verdicts of earlier runs, kept or proved again
# ----------------------------------------------------------------------------
import hashlib
import json
import re
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from proof import cli, judge, kit, liberty, run, verdict
from proof.errors import ProofError

CASES = Path(__file__).resolve().parent / "cases" / "proof"
LINEAR = CASES / "linear_capacitor.lib"
PACKAGE = Path(__file__).resolve().parents[1] / "proof"
CORNER = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"
NAME = f"{LIBRARY}__inv_1"
VERSION = "ngspice-45"
BANNER = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def by_hand(parts):
    """SHA-256 of parts, each after its length as 8 bytes big-endian, written out apart from the proof."""
    data = b"".join(len(part).to_bytes(8, "big") + part for part in parts)
    return hashlib.sha256(data).hexdigest()


# ---- cases -------------------------------------------------------------------
def write_report(path, **changes):
    record = {"cell": NAME, "corner": CORNER, "reference_transition_ns": 0.1224745,
              "kit_liberty": f"{LIBRARY}__{CORNER}.lib", "edges": [{"pin": "A", "edge": edge, "state": "1", "static_start_fF": 2.0, "static_edge_fF": 2.0}
                        for edge in ("rise", "fall")]}
    record.update(changes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def write_kit(base):
    """A kit tree with a netlist that lacks the cell, so that a cell proved again stops before any deck."""
    netlist = base / "sky130A" / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    models = base / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    netlist.parent.mkdir(parents=True)
    models.parent.mkdir(parents=True)
    for corner in (CORNER, "tt_100C_1v80"):
        path = base / "sky130A" / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"/* kit Liberty of the test at {corner}, never read */\n")
    netlist.write_text("* kit netlist of the test, without the cell\n")
    models.write_text("* model library of the test\n.lib tt\n.endl tt\n")
    return netlist, models


@pytest.fixture
def layout(tmp_path):
    """A per-cell file, its report, a kit, and a verdict of an earlier run that judged exactly these."""
    library = tmp_path / "cells" / CORNER / f"{NAME}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(LINEAR.read_text().replace('cell ("linear_capacitor")', f'cell ("{NAME}")'))
    report = write_report(tmp_path / "reports" / CORNER / f"{NAME}.json")
    netlist, models = write_kit(tmp_path / "pdk")
    stamp = {"proof_sha256": verdict.proof_sha256(), "ngspice_version": VERSION,
             "kit_sha256": verdict.kit_sha256(kit.KitFiles.read(netlist, models))}
    target = tmp_path / "proof" / CORNER / f"{NAME}.json"
    record = {"cell": NAME, "corner": CORNER, "verdict": "pass", "pins": ["A"], "misses": [],
              "liberty_sha256": sha256(library), "report_sha256": sha256(report), **stamp}
    verdict.write(target, record)
    return SimpleNamespace(library=library, report=report, kit_root=str(tmp_path / "pdk"), netlist=netlist,
                           models=models, stamp=stamp, target=target, record=record)


# ---- kept verdicts -------------------------------------------------------------
def standing(layout, record):
    verdict.write(layout.target, record)
    return verdict.standing(layout.target, liberty.read(layout.library), sha256(layout.report), ["A"], layout.stamp)


def test_a_verdict_of_the_same_files_and_pins_stands(layout):
    assert standing(layout, layout.record)["verdict"] == "pass"
    assert standing(layout, dict(layout.record, pins=["A", "B"]))["verdict"] == "pass"


@pytest.mark.parametrize("changes", [{"liberty_sha256": "0" * 64}, {"report_sha256": "0" * 64}, {"pins": []},
                                     {"pins": "A"}, {"cell": "other"}, {"corner": "ss_100C_1v60"},
                                     {"verdict": "maybe"}, {"misses": [{"line": "proof: miss"}]},
                                     {"verdict": "miss"}, {"liberty_sha256": None}, {"proof_sha256": "0" * 64},
                                     {"kit_sha256": "0" * 64}, {"ngspice_version": "ngspice-44"}],
                         ids=["liberty hash", "report hash", "no pins", "pins as text", "other cell", "other corner",
                              "unknown word", "pass with a miss", "miss without one", "no hash", "proof hash",
                              "kit hash", "ngspice version"])
def test_a_verdict_that_differs_in_any_field_does_not_stand(layout, changes):
    assert standing(layout, dict(layout.record, **changes)) is None


@pytest.mark.parametrize("field", verdict.STAMP)
def test_a_verdict_without_a_proof_kit_or_ngspice_field_does_not_stand(layout, field):
    record = dict(layout.record)
    del record[field]
    assert standing(layout, record) is None


def test_a_verdict_short_of_a_pin_asked_for_does_not_stand(layout):
    cell = liberty.read(layout.library)
    assert verdict.standing(layout.target, cell, sha256(layout.report), ["A"], layout.stamp) is not None
    assert verdict.standing(layout.target, cell, sha256(layout.report), ["A", "Y"], layout.stamp) is None


def test_a_garbled_or_missing_verdict_does_not_stand(layout):
    cell = liberty.read(layout.library)
    layout.target.write_text(f'{{"cell": "{NAME}", ')
    assert verdict.standing(layout.target, cell, sha256(layout.report), ["A"], layout.stamp) is None
    layout.target.unlink()
    assert verdict.standing(layout.target, cell, sha256(layout.report), ["A"], layout.stamp) is None


def test_a_written_verdict_holds_the_proof_kit_and_ngspice_fields_and_stands(layout):
    comparison = judge.Comparison("A", "rise", "nominal", "1", 50e3, 2.01e-15, 2e-15, 0.005, 0.05)
    proof = SimpleNamespace(cell=liberty.read(layout.library), library=layout.library, report=layout.report,
                            pins=["A"], report_sha256=sha256(layout.report), transition=0.1224745e-9, loads={},
                            kit_liberty=f"{LIBRARY}__{CORNER}.lib", decks=[], stamp=dict(layout.stamp))
    record, text, lines = verdict.record_of(proof, [comparison], [])
    assert {field: record[field] for field in verdict.STAMP} == layout.stamp
    assert record["kit_liberty"] == f"{LIBRARY}__{CORNER}.lib"
    assert standing(layout, record) == json.loads(json.dumps(record))


# ---- proof and kit hashes ------------------------------------------------------
def test_the_proof_hash_covers_every_source_and_deck_file_by_path():
    files = sorted([*PACKAGE.glob("*.py"), *(PACKAGE / "decks").glob("*")],
                   key=lambda path: path.relative_to(PACKAGE.parent).as_posix())
    assert PACKAGE / "decks" / "pin.sp" in files and PACKAGE / "verdict.py" in files
    parts = []
    for path in files:
        parts += [path.relative_to(PACKAGE.parent).as_posix().encode(), path.read_bytes()]
    assert verdict.proof_sha256() == by_hand(parts)


def test_the_proof_hash_changes_with_a_source_or_deck_file_and_with_nothing_else(tmp_path):
    package = tmp_path / "proof"
    shutil.copytree(PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    first = verdict.proof_sha256(package)
    assert first == verdict.proof_sha256()

    (package / "__pycache__").mkdir()
    (package / "__pycache__" / "cli.cpython-312.pyc").write_bytes(b"\0")
    (package / "notes.txt").write_text("not source\n")
    assert verdict.proof_sha256(package) == first

    deck = package / "decks" / "pin.sp"
    deck.write_bytes(deck.read_bytes().replace(b".temp", b".TEMP"))
    assert verdict.proof_sha256(package) != first
    shutil.copy(PACKAGE / "decks" / "pin.sp", deck)
    assert verdict.proof_sha256(package) == first

    (package / "extra.py").write_text("")
    assert verdict.proof_sha256(package) != first
    (package / "extra.py").rename(package / "other.py")
    second = verdict.proof_sha256(package)
    assert second != first
    (package / "other.py").rename(package / "decks" / "other.py")
    assert verdict.proof_sha256(package) not in (first, second)


def test_the_kit_hash_covers_the_netlist_bytes_and_the_models_path_and_bytes(tmp_path):
    netlist, models = tmp_path / "cells.spice", tmp_path / "models.lib"
    files = kit.KitFiles(netlist, b"* netlist\n", models, b".lib tt\n.endl tt\n")
    assert verdict.kit_sha256(files) == by_hand([b"* netlist\n", str(models).encode(), b".lib tt\n.endl tt\n"])
    others = [kit.KitFiles(netlist, b"* netlist.\n", models, files.models_data),
              kit.KitFiles(netlist, files.netlist_data, models, b".lib tt\n.endl tt\n\n"),
              kit.KitFiles(netlist, files.netlist_data, tmp_path / "other.lib", files.models_data),
              kit.KitFiles(tmp_path / "other.spice", files.netlist_data, models, files.models_data)]
    hashes = [verdict.kit_sha256(other) for other in others]
    assert verdict.kit_sha256(files) not in hashes[:3]
    assert hashes[3] == verdict.kit_sha256(files)


def test_the_kit_files_are_read_once_for_every_cell_of_a_run(layout, monkeypatch):
    reads = []
    original = kit.KitFiles.read.__func__

    def read(cls, netlist, models):
        reads.append(netlist)
        return original(cls, netlist, models)

    monkeypatch.setattr(kit.KitFiles, "read", classmethod(read))
    shared = {}
    for _ in range(2):
        proof = cli.CellProof(layout.library, None)
        assert proof.read_kit(layout.kit_root, shared) == layout.stamp["kit_sha256"]
        assert proof.kit.models == layout.models
    assert reads == [layout.netlist]


def test_a_model_library_without_the_process_section_fails(layout):
    layout.models.write_text("* model library of the test\n.lib ff\n.endl ff\n")
    proof = cli.CellProof(layout.library, None)
    with pytest.raises(ProofError, match="has no section tt"):
        proof.read_kit(layout.kit_root, {})


# ---- ngspice version -------------------------------------------------------------
def fake_simulator(tmp_path, monkeypatch, text, status=0):
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setattr(run, "simulator", lambda: str(script))


def test_the_version_word_is_read_from_ngspice_v(tmp_path, monkeypatch):
    fake_simulator(tmp_path, monkeypatch, BANNER)
    assert run.version() == "ngspice-45"


@pytest.mark.parametrize("text, status", [("** Circuit level simulation program\n", 0), (BANNER, 1)],
                         ids=["no version", "exit 1"])
def test_an_ngspice_v_without_a_version_or_with_an_exit_fails(tmp_path, monkeypatch, text, status):
    fake_simulator(tmp_path, monkeypatch, text, status)
    with pytest.raises(ProofError, match="printed no version"):
        run.version()


def test_the_installed_ngspice_gives_its_version_within_a_second():
    began = time.monotonic()
    found = run.version()
    assert time.monotonic() - began < 1
    assert re.fullmatch(r"ngspice-\d+\S*", found)


# ---- the command with kept verdicts ----------------------------------------------
@pytest.fixture
def fixed_version(monkeypatch):
    monkeypatch.setattr(cli, "version", lambda: VERSION)


def prove(tmp_path, library, *options, kit_root="pdk"):
    return cli.main([str(library), "--out", str(tmp_path / "proof"), "--kit-root", str(tmp_path / kit_root),
                     *options])


def test_a_standing_verdict_is_kept_and_its_cell_not_proved(tmp_path, layout, fixed_version, capsys):
    before = layout.target.read_bytes()
    assert prove(tmp_path, layout.library) == 0
    assert (f"proof: pass {NAME}/{CORNER}: the verdict of an earlier run on the same Liberty file "
            f"and report is kept") in capsys.readouterr().out
    assert layout.target.read_bytes() == before


def test_a_kept_miss_exits_1_and_prints_its_miss_lines(tmp_path, layout, fixed_version, capsys):
    line = f"proof: miss {NAME}/{CORNER} A rise nominal state 1 R 50 kohm"
    verdict.write(layout.target, dict(layout.record, verdict="miss", misses=[{"line": line}]))
    assert prove(tmp_path, layout.library) == 1
    assert line in capsys.readouterr().out.splitlines()


MISSING = {"no proof hash": "proof_sha256", "no kit hash": "kit_sha256", "no ngspice version": "ngspice_version"}
EDITS = ["liberty", "report", "kit Liberty named", "pin", "again", "proof hash", "kit netlist", "model library", "ngspice version",
         *MISSING]


@pytest.mark.parametrize("edit", EDITS)
def test_a_verdict_that_does_not_stand_is_removed_and_the_cell_proved(tmp_path, layout, fixed_version, capsys,
                                                                        monkeypatch, edit):
    options = []
    record = dict(layout.record)
    if edit == "liberty":
        layout.library.write_text(layout.library.read_text().replace("area : 1;", "area : 2;"))
    elif edit == "report":
        write_report(layout.report, reference_transition_ns=0.2)
    elif edit == "kit Liberty named":
        write_report(layout.report, kit_liberty=f"{LIBRARY}__tt_100C_1v80.lib")
    elif edit == "pin":
        record["pins"] = []
    elif edit == "again":
        options = ["--again"]
    elif edit == "proof hash":
        record["proof_sha256"] = "0" * 64
    elif edit == "kit netlist":
        layout.netlist.write_text(layout.netlist.read_text() + "* one more line\n")
    elif edit == "model library":
        layout.models.write_text(layout.models.read_text().replace(".endl tt", ".endl  tt"))
    elif edit == "ngspice version":
        monkeypatch.setattr(cli, "version", lambda: "ngspice-44")
    else:
        del record[MISSING[edit]]
    verdict.write(layout.target, record)
    assert prove(tmp_path, layout.library, *options) == 2
    # the netlist of the test lacks the cell, which only the deck writer looks for
    assert f"has no subcircuit {NAME}" in capsys.readouterr().err
    assert not layout.target.exists()


def test_a_verdict_is_removed_when_the_kit_is_missing(tmp_path, layout, fixed_version, capsys):
    assert prove(tmp_path, layout.library, kit_root="nokit") == 2
    assert "the kit sky130A is not under" in capsys.readouterr().err
    assert not layout.target.exists()


def test_a_verdict_is_removed_when_ngspice_gives_no_version(tmp_path, layout, monkeypatch, capsys):
    fake_simulator(tmp_path, monkeypatch, "")
    assert prove(tmp_path, layout.library) == 2
    assert "printed no version" in capsys.readouterr().err
    assert not layout.target.exists()
