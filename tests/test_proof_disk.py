# ----------------------------------------------------------------------------
# test_proof_disk.py : the proof on a read-only or full file system
# ----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mounts import FILLER, contents, fill, read_only, tmpfs
from proof import verdict
from proof.errors import ProofError
from proof.run import run_deck
from test_proof_runs import CORNER, LIBRARY, REPOSITORY, write_cell

READ_ONLY = "Read-only file system"
FULL = "No space left on device"
NAME = f"{LIBRARY}__inv_1"
PAGE = 4096

# One operating point, then about 108 kB of printed lines and one figure, for a log larger than its mount
LONG_LOG = """\
* a deck whose log fills a small mount
v1 1 0 1
r1 1 0 1k
.control
op
repeat 3000
echo line of the test that fills the log
end
echo x = 1
.endc
.end"""

# Stands in for ngspice: one figure on standard output and about 120 kB of notes on standard error
NOISY = """\
#!/bin/sh
echo "x = 1"
i=0
while [ $i -lt 3000 ]; do
    echo "note: a line of the test that fills the error log" >&2
    i=$((i + 1))
done
"""


def prove(library, out):
    return subprocess.run([sys.executable, "-m", "proof", str(library), "--out", str(out), "--jobs", "1",
                           "--pin", "A"], cwd=REPOSITORY, capture_output=True, text=True, timeout=300)


def outcome(done):
    assert "Traceback" not in done.stderr, done.stderr
    return done.returncode, done.stderr.splitlines()


def leftovers(folder):
    return [str(path) for path in Path(folder).rglob("*") if path.name.endswith(".tmp") or path.name.startswith(".probe")]


# ---- the command -------------------------------------------------------------
@pytest.mark.parametrize("existing", [True, False], ids=["out exists", "out is new"])
def test_a_read_only_out_is_refused_by_name_before_any_deck_runs(tmp_path, existing):
    library = write_cell(tmp_path, "inv_1", ["A"])
    with tmpfs(tmp_path / "mount") as folder:
        out = folder / "proof"
        if existing:
            (out / CORNER).mkdir(parents=True)
            (out / CORNER / f"{NAME}.json").write_text("{}\n")
        before = contents(folder)
        read_only(folder)
        done = prove(library, out)
        verb = "written" if existing else "made"
        assert outcome(done) == (2, [f"proof: error: {out} cannot be {verb}: {READ_ONLY}"])
        assert done.stdout == ""
        assert contents(folder) == before


def test_a_full_out_is_refused_by_name_and_keeps_the_verdict_of_an_earlier_run(tmp_path):
    library = write_cell(tmp_path, "inv_1", ["A"])
    with tmpfs(tmp_path / "mount") as folder:
        out = folder / "proof"
        (out / CORNER).mkdir(parents=True)
        (out / CORNER / f"{NAME}.json").write_text("{}\n")
        before = contents(folder)
        fill(folder)
        done = prove(library, out)
        assert outcome(done) == (2, [f"proof: error: {out} cannot be written: {FULL}"])
        assert contents(folder) == before
        assert leftovers(folder) == []


def test_a_disk_that_fills_under_the_first_deck_leaves_no_part_of_it(tmp_path):
    # 16 kB holds the folder check's one block but not the deck of inv_1's pin A, which is about 29 kB
    library = write_cell(tmp_path, "inv_1", ["A"])
    with tmpfs(tmp_path / "mount", "16k") as folder:
        out = folder / "proof"
        done = prove(library, out)
        deck = out / "run" / CORNER / NAME / "A"
        code, lines = outcome(done)
        assert code == 2 and len(lines) == 1, lines
        assert lines[0] in [f"proof: error: {deck / name} cannot be written: {FULL}"
                            for name in ("deck.sp", "deck.log", "deck.err")]
        assert contents(folder) == {}


def test_an_out_that_is_a_file_is_refused_by_name(tmp_path):
    library = write_cell(tmp_path, "inv_1", ["A"])
    out = tmp_path / "proof"
    out.write_text("not a folder\n")
    done = prove(library, out)
    assert outcome(done) == (2, [f"proof: error: {out} cannot be made: File exists"])
    assert out.read_text() == "not a folder\n"


# ---- decks -------------------------------------------------------------------
def test_a_deck_whose_log_does_not_fit_is_removed_whole(tmp_path):
    with tmpfs(tmp_path / "mount", "64k") as folder:
        deck = folder / "deck"
        with pytest.raises(ProofError) as caught:
            run_deck(LONG_LOG.splitlines(), deck, ["x"])
        assert str(caught.value) == f"{deck / 'deck.log'} cannot be written: {FULL}"
        assert contents(folder) == {}


def test_a_deck_whose_error_log_does_not_fit_is_removed_whole(tmp_path, monkeypatch):
    simulator = tmp_path / "bin" / "ngspice"
    simulator.parent.mkdir()
    simulator.write_text(NOISY)
    simulator.chmod(0o755)
    monkeypatch.setenv("PATH", f"{simulator.parent}{os.pathsep}{os.environ['PATH']}")
    with tmpfs(tmp_path / "mount", "64k") as folder:
        deck = folder / "deck"
        with pytest.raises(ProofError) as caught:
            run_deck(["* a deck the stand-in never reads", ".end"], deck, ["x"])
        assert str(caught.value) == f"{deck / 'deck.err'} cannot be written: {FULL}"
        assert contents(folder) == {}


def test_a_deck_that_fits_keeps_what_ngspice_printed(tmp_path):
    with tmpfs(tmp_path / "mount", "256k") as folder:
        values, seconds = run_deck(LONG_LOG.splitlines(), folder / "deck", ["x"])
        assert values == {"x": 1.0}
        log = (folder / "deck" / "deck.log").read_text()
        assert log.count("line of the test that fills the log") == 3000
        assert sorted(contents(folder)) == ["deck/deck.err", "deck/deck.log", "deck/deck.sp"]


# ---- verdicts ----------------------------------------------------------------
@pytest.mark.parametrize("existing", [True, False], ids=["over a verdict", "new verdict"])
def test_a_verdict_on_a_full_disk_keeps_the_old_file_and_leaves_no_temporary(tmp_path, existing):
    record = {"cell": NAME, "verdict": "pass", "points": [{"value": index} for index in range(400)]}
    with tmpfs(tmp_path / "mount") as folder:
        path = folder / CORNER / f"{NAME}.json"
        if existing:
            verdict.write(path, {"cell": NAME, "verdict": "miss"})
        before = contents(folder)
        fill(folder)
        with pytest.raises(ProofError) as caught:
            verdict.write(path, record)
        assert str(caught.value) == f"{path} cannot be written: {FULL}"
        assert contents(folder) == before
        assert leftovers(folder) == []


def test_a_verdict_on_a_read_only_disk_is_refused_by_name(tmp_path):
    with tmpfs(tmp_path / "mount") as folder:
        (folder / CORNER).mkdir()
        read_only(folder)
        for path, verb in ((folder / CORNER / f"{NAME}.json", "written"), (folder / "ss" / f"{NAME}.json", "made")):
            with pytest.raises(ProofError) as caught:
                verdict.write(path, {"cell": NAME})
            where = path if verb == "written" else path.parent
            assert str(caught.value) == f"{where} cannot be {verb}: {READ_ONLY}"


def test_a_verdict_that_fits_is_written_whole(tmp_path):
    record = {"cell": NAME, "verdict": "pass"}
    path = tmp_path / CORNER / f"{NAME}.json"
    verdict.write(path, record)
    assert json.loads(path.read_text()) == record
    assert [item.name for item in path.parent.iterdir()] == [path.name]


# ---- the folder check ----------------------------------------------------------
def test_the_folder_check_needs_one_free_block(tmp_path):
    from proof import files

    with tmpfs(tmp_path / "mount") as folder:
        fill(folder)
        with pytest.raises(ProofError) as caught:
            files.check_folder(folder)
        assert str(caught.value) == f"{folder} cannot be written: {FULL}"
        filler = folder / FILLER
        os.truncate(filler, filler.stat().st_size - PAGE)
        files.check_folder(folder)
        assert sorted(path.name for path in folder.iterdir()) == [FILLER]
