# ----------------------------------------------------------------------------
# test_cli.py : the command line on bad input, interruption, a missing engine
# ----------------------------------------------------------------------------
import contextlib
import os
import re
import signal
import sqlite3
import subprocess
import sys
import time
from argparse import Namespace
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import REPOSITORY, processes, write_text
from lucap import cli, report
from lucap.engine.cache import Cache
from lucap.engine.pool import usable_cores, worker_count
from lucap.engine.timing import Timing
from lucap.errors import InputError

GOOD_LIST = """\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["tt_025C_1v80"]
cells    = ["nor4b_1"]
"""

# A process can load libngspice only once, so the engine is started in a child process.
ENGINE_SCRIPT = """\
import sys
from lucap.errors import LucapError
from lucap.engine.ngspice import NgSpice, library_path

codes = []
for step in (library_path, NgSpice):
    try:
        step()
        codes.append(0)
    except LucapError as error:
        print(f"{step.__name__}: {error}", file=sys.stderr)
        codes.append(error.exit_code)
print(" ".join(map(str, codes)))
sys.exit(max(codes))
"""


def run(argv, env=None, timeout=120):
    environment = {**os.environ, "LUCAP_JOBS": "1", **(env or {})}
    return subprocess.run([sys.executable, *argv], cwd=REPOSITORY, env=environment, capture_output=True, text=True,
                          timeout=timeout)


def characterise(cell_list, out, *extra, env=None):
    return run(["-m", "lucap", "characterise", str(cell_list), "--out", str(out), "--jobs", "1", *extra], env=env)


# ---- bad input -------------------------------------------------------------
def test_cell_not_in_the_kit_exits_2_and_writes_nothing(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace('["nor4b_1"]', '["nor4b_1", "nor9_1"]'))
    out = tmp_path / "out"
    done = characterise(cells, out)
    assert done.returncode == 2, done.stderr
    assert "sky130_fd_sc_hd__nor9_1" in done.stderr
    assert not out.exists()


def test_cell_option_not_in_the_kit_exits_2(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    out = tmp_path / "out"
    done = characterise(cells, out, "--cell", "nor9_1")
    assert done.returncode == 2, done.stderr
    assert "sky130_fd_sc_hd__nor9_1" in done.stderr
    assert not out.exists()


def test_cell_option_not_in_the_cell_list_exits_2_naming_both(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace("nor4b_1", "inv_1"))
    out = tmp_path / "out"
    done = characterise(cells, out, "--cell", "nand2_1")
    assert done.returncode == 2, done.stderr
    assert done.stderr == f"lucap: error: --cell sky130_fd_sc_hd__nand2_1 is not a cell of {cells}, which lists inv_1\n"
    assert not out.exists()


@pytest.mark.parametrize("name", ["inv_1", "sky130_fd_sc_hd__inv_1"], ids=["short", "full"])
def test_cell_option_of_a_listed_cell_passes_to_the_engine(tmp_path, name):
    # A missing libngspice stops the run at the engine, after the cell was accepted.
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace('["nor4b_1"]', '["nor4b_1", "inv_1"]'))
    path = tmp_path / "lib" / "libngspice.so"
    done = characterise(cells, tmp_path / "out", "--cell", name, env={"LUCAP_NGSPICE": str(path)})
    assert done.returncode == 2, done.stderr
    assert str(path) in done.stderr and "is not a cell of" not in done.stderr


def test_garbled_cell_list_exits_2_naming_the_line(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace('corners  = ["tt_025C_1v80"]', "corners  = ["))
    out = tmp_path / "out"
    done = characterise(cells, out)
    assert done.returncode == 2, done.stderr
    assert "line 3" in done.stderr or "line 4" in done.stderr
    assert str(cells) in done.stderr
    assert not out.exists()


def test_unknown_kit_exits_2(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace('"sky130A"', '"nokit"'))
    done = characterise(cells, tmp_path / "out")
    assert done.returncode == 2
    assert "nokit" in done.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_corner_option_exits_2(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    done = characterise(cells, tmp_path / "out", "--corner", "nokit_025C_1v80")
    assert "no section 'nokit'" in done.stderr and "tt_025C_1v80" in done.stderr
    assert not (tmp_path / "out").exists()
    assert done.returncode == 2


@pytest.mark.parametrize("listed, asked", [
    (["tt_025C_1v80"], "ss_125C_1v60"),
    (["ss_125C_1v60"], "tt_025C_1v80"),
    (["tt_025C_1v80", "ff_n40C_1v95"], "ss_125C_1v60"),
], ids=["ss on a tt list", "tt on an ss list", "ss on a tt and ff list"])
def test_corner_option_outside_the_cell_list_exits_2_at_once(tmp_path, listed, asked):
    corners = ", ".join(f'"{name}"' for name in listed)
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace('["tt_025C_1v80"]', f"[{corners}]"))
    out = tmp_path / "out"
    done = characterise(cells, out, "--corner", asked)
    assert done.returncode == 2, done.stderr
    assert done.stderr == (f"lucap: error: --corner {asked} is not a corner of {cells}, whose corners are "
                           f"{', '.join(listed)}\n")
    assert not out.exists()


def test_missing_cell_list_exits_2(tmp_path):
    done = characterise(tmp_path / "absent.toml", tmp_path / "out")
    assert done.returncode == 2
    assert "absent.toml" in done.stderr


def test_cell_list_that_is_not_utf8_exits_2(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_bytes(GOOD_LIST.replace("nor4b_1", "nor4b_\xb5").encode("latin-1"))
    out = tmp_path / "out"
    done = characterise(cells, out)
    assert done.returncode == 2, done.stderr
    assert f"{cells}: the cell list does not parse: line 4 is not UTF-8 text" in done.stderr
    assert "Traceback" not in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ('["nor4b_1"]', '["nor4b_1", "nor4b_1"]', "cell 'sky130_fd_sc_hd__nor4b_1' is listed twice"),
    ('["nor4b_1"]', '["nor4b_1", "sky130_fd_sc_hd__nor4b_1"]', "cell 'sky130_fd_sc_hd__nor4b_1' is listed twice"),
    ('["tt_025C_1v80"]', '["tt_025C_1v80", "tt_025C_1v80"]', "corner 'tt_025C_1v80' is listed twice"),
    ('["tt_025C_1v80"]', "[]", "'corners' names no corner"),
    ('["nor4b_1"]', "[]", "'cells' is empty, so there is no cell to characterise"),
    ('["nor4b_1"]', '["nor4b_1", ""]', "'cells' must be a list of cell names"),
    ('["nor4b_1"]', '["nor4b_1", 4]', "'cells' must be a list of cell names"),
], ids=["cell twice", "cell short and full", "corner twice", "no corner", "no cell", "empty name", "number"])
def test_cell_list_with_repeated_or_empty_entries_exits_2(tmp_path, old, new, message):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace(old, new))
    out = tmp_path / "out"
    done = characterise(cells, out)
    assert done.returncode == 2, done.stderr
    assert f"{cells}: {message}" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("extra, message", [
    (["--cell", "nor4b_1", "--cell", "nor4b_1"], "--cell sky130_fd_sc_hd__nor4b_1 is given twice"),
    (["--cell", "nor4b_1", "--cell", "sky130_fd_sc_hd__nor4b_1"],
     "--cell sky130_fd_sc_hd__nor4b_1 is given twice (as nor4b_1 and sky130_fd_sc_hd__nor4b_1)"),
    (["--corner", "tt_025C_1v80", "--corner", "tt_025C_1v80"], "--corner tt_025C_1v80 is given twice"),
], ids=["cell twice", "cell short and full", "corner twice"])
def test_repeated_option_exits_2(tmp_path, extra, message):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST.replace('["nor4b_1"]', '["nor4b_1", "ebufn_8"]'))
    out = tmp_path / "out"
    done = characterise(cells, out, *extra)
    assert done.returncode == 2, done.stderr
    assert message in done.stderr
    assert not out.exists()


# ---- worker count ----------------------------------------------------------
@pytest.mark.parametrize("jobs, message", [
    ("0", "--jobs 0 is out of range"), ("-1", "--jobs -1 is out of range"), ("257", "--jobs 257 is out of range"),
    ("1000000000", "--jobs 1000000000 is out of range"), ("four", "--jobs 'four' is not a whole number"),
    ("2.5", "--jobs '2.5' is not a whole number"), ("", "--jobs '' is not a whole number"),
])
def test_jobs_out_of_range_or_garbled_exits_2(tmp_path, jobs, message):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    out = tmp_path / "out"
    done = run(["-m", "lucap", "characterise", str(cells), "--out", str(out), "--jobs", jobs], timeout=60)
    assert done.returncode == 2, done.stderr
    assert f"lucap: error: {message} (allowed: 1 to 256)" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("jobs", ["0", "257", "many"])
def test_lucap_jobs_out_of_range_or_garbled_exits_2(tmp_path, jobs):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    out = tmp_path / "out"
    done = run(["-m", "lucap", "characterise", str(cells), "--out", str(out)], env={"LUCAP_JOBS": jobs}, timeout=60)
    assert done.returncode == 2, done.stderr
    assert "LUCAP_JOBS" in done.stderr and "(allowed: 1 to 256)" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("option, variable", [("1", "7"), ("256", "7"), (None, "1"), (None, "256")],
                         ids=["jobs 1", "jobs 256", "LUCAP_JOBS 1", "LUCAP_JOBS 256"])
def test_jobs_at_the_limits_pass_to_the_engine(tmp_path, option, variable):
    # A missing libngspice stops the run at the engine, after the worker count was accepted.
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    path = tmp_path / "lib" / "libngspice.so"
    argv = ["-m", "lucap", "characterise", str(cells), "--out", str(tmp_path / "out")]
    argv += ["--jobs", option] if option else []
    done = run(argv, env={"LUCAP_JOBS": variable, "LUCAP_NGSPICE": str(path)})
    assert done.returncode == 2, done.stderr
    assert str(path) in done.stderr
    assert "allowed" not in done.stderr


@pytest.mark.parametrize("option, environment, count", [
    ("1", {}, 1), ("256", {}, 256), (" 12 ", {}, 12), ("3", {"LUCAP_JOBS": "500"}, 3),
    (None, {"LUCAP_JOBS": "1"}, 1), (None, {"LUCAP_JOBS": "256"}, 256),
])
def test_worker_count_accepted(option, environment, count):
    assert worker_count(option, environment) == count
    assert type(worker_count(option, environment)) is int


@pytest.mark.parametrize("option, environment, word", [
    ("0", {}, "--jobs 0 is out of range"), ("257", {}, "--jobs 257 is out of range"),
    ("-1", {}, "--jobs -1 is out of range"), ("x", {}, "--jobs 'x' is not a whole number"),
    (None, {"LUCAP_JOBS": "0"}, "LUCAP_JOBS 0 is out of range"),
    (None, {"LUCAP_JOBS": "257"}, "LUCAP_JOBS 257 is out of range"),
    (None, {"LUCAP_JOBS": "4x"}, "LUCAP_JOBS '4x' is not a whole number"),
])
def test_worker_count_refused(option, environment, word):
    with pytest.raises(InputError) as caught:
        worker_count(option, environment)
    assert str(caught.value) == f"{word} (allowed: 1 to 256)"
    assert caught.value.exit_code == 2


@pytest.mark.parametrize("cores, count", [(1, 1), (8, 8), (256, 256), (257, 256), (1024, 256)])
def test_worker_count_defaults_to_the_cores_within_the_limit(monkeypatch, cores, count):
    monkeypatch.setattr("lucap.engine.pool.usable_cores", lambda: cores)
    assert worker_count(None, {}) == count
    assert worker_count(None, {"LUCAP_JOBS": " "}) == count


@pytest.mark.parametrize("affinity, cores, count", [({0, 1}, 8, 2), ({3}, 8, 1), (None, 8, 8), (None, None, 1)])
def test_usable_cores_follow_the_affinity_else_the_machine(monkeypatch, affinity, cores, count):
    if affinity is None:
        monkeypatch.delattr(os, "sched_getaffinity")
    else:
        monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(affinity))
    monkeypatch.setattr(os, "cpu_count", lambda: cores)
    assert usable_cores() == count


# ---- output folder ---------------------------------------------------------
@pytest.mark.parametrize("under", [False, True], ids=["file", "under a file"])
def test_out_that_is_a_file_exits_2(tmp_path, under):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    blocker = write_text(tmp_path / "taken", "an ordinary file\n")
    out = blocker / "build" if under else blocker
    done = characterise(cells, out)
    assert done.returncode == 2, done.stderr
    expected = f"--out {out} lies under {blocker}, which is a file" if under else f"--out {out} is a file"
    assert expected + ", not a folder" in done.stderr
    assert "Traceback" not in done.stderr
    assert blocker.read_text() == "an ordinary file\n"


@pytest.mark.parametrize("under", [False, True], ids=["file", "under a file"])
def test_merge_and_study_out_that_is_a_file_exit_2(tmp_path, under):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    blocker = write_text(tmp_path / "taken", "an ordinary file\n")
    out = blocker / "build" if under else blocker
    expected = f"--out {out} lies under {blocker}, which is a file" if under else f"--out {out} is a file"
    for argv in (["merge", str(cells), "--corner", "tt_025C_1v80", "--out", str(out)],
                 ["study", "engine", "--count", "1", "--out", str(out)]):
        done = run(["-m", "lucap", *argv], timeout=60)
        assert done.returncode == 2, (argv, done.stderr)
        assert expected in done.stderr
        assert "Traceback" not in done.stderr
    assert blocker.read_text() == "an ordinary file\n"


def test_output_folder_accepts_new_and_existing_folders(tmp_path):
    (tmp_path / "old").mkdir()
    for path in (tmp_path / "old", tmp_path / "old" / "new" / "deeper", tmp_path / "new"):
        assert cli.output_folder(str(path)) == path
    assert not (tmp_path / "new").exists()


# ---- damaged cache ---------------------------------------------------------
def damaged_cache(folder, how):
    path = folder / "cache.sqlite"
    cache = Cache(path)
    cache.put_many([(f"key{number:06d}" * 8, "label", {"q": 1e-15}) for number in range(2000)])
    cache.close()
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2] if how == "truncated" else b"other bytes\n" * 4096)
    return path


@pytest.mark.parametrize("how", ["truncated", "overwritten"])
def test_damaged_cache_exits_2_on_every_run(tmp_path, how):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    out = tmp_path / "out"
    path = damaged_cache(out, how)
    before = path.read_bytes()
    for _ in range(2):
        done = characterise(cells, out)
        assert done.returncode == 2, done.stderr
        assert f"the cache {path} is damaged" in done.stderr
        assert "run again with --fresh, which moves the damaged file aside and starts a new cache" in done.stderr
        assert "Traceback" not in done.stderr
    assert path.read_bytes() == before
    assert sorted(item.name for item in out.iterdir()) == ["cache.sqlite"]


@pytest.mark.parametrize("how", ["truncated", "overwritten"])
def test_fresh_moves_a_damaged_cache_aside(tmp_path, how):
    # The engine is missing, so the run stops after the cache was renewed and simulates nothing.
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    out = tmp_path / "out"
    path = damaged_cache(out, how)
    before = path.read_bytes()
    missing = tmp_path / "lib" / "libngspice.so"
    done = characterise(cells, out, "--fresh", env={"LUCAP_NGSPICE": str(missing)})
    aside = out / "cache.sqlite.damaged-1"
    assert f"lucap: the damaged cache {path} was moved to {aside} and a new cache started" in done.stderr
    assert aside.read_bytes() == before
    assert sqlite3.connect(path).execute("select count(*) from bench").fetchone() == (0,)
    assert str(missing) in done.stderr
    assert done.returncode == 2


# ---- recorded command ------------------------------------------------------
def arguments(**changes):
    values = dict(cells="cells/ci.toml", corner=None, cell=None, out="build", jobs="8", run="abc123", fresh=False)
    return Namespace(**{**values, **changes})


def test_recorded_command_inside_the_project(tmp_path):
    command = cli.recorded_command(arguments(corner=["tt_025C_1v80"], cell=["nor4b_1", "ebufn_8"], fresh=True),
                                   tmp_path)
    assert command == ("python -m lucap characterise cells/ci.toml --corner tt_025C_1v80 --cell nor4b_1 "
                       "--cell ebufn_8 --out build --run abc123 --fresh")


def test_recorded_command_absolute_paths_inside(tmp_path):
    command = cli.recorded_command(arguments(cells=str(tmp_path / "cells" / "ci.toml"),
                                             out=str(tmp_path / "build" / ".." / "out")), tmp_path)
    assert command == "python -m lucap characterise cells/ci.toml --out out --run abc123"


def test_recorded_command_paths_outside(tmp_path):
    project = tmp_path / "project"
    for cells, out in ((str(tmp_path / "lists" / "my.toml"), str(tmp_path / "elsewhere")),
                       ("../lists/my.toml", "../elsewhere")):
        command = cli.recorded_command(arguments(cells=cells, out=out), project)
        assert command == "python -m lucap characterise my.toml --run abc123"
        assert str(tmp_path) not in command


def test_recorded_command_through_a_link(tmp_path):
    (tmp_path / "real").mkdir()
    (tmp_path / "link").symlink_to(tmp_path / "real")
    command = cli.recorded_command(arguments(out=str(tmp_path / "link" / "build")), tmp_path / "real")
    assert command == "python -m lucap characterise cells/ci.toml --out build --run abc123"


def test_recorded_command_quotes_odd_names(tmp_path):
    command = cli.recorded_command(arguments(cells="my cells.toml", out="out dir", run="a b"), tmp_path)
    assert command == "python -m lucap characterise 'my cells.toml' --out 'out dir' --run 'a b'"


class StandInPool:
    def __init__(self, run_root, cache, jobs):
        self.cache, self.timing, self.spent = cache, Timing(), {}

    def ngspice_version(self):
        return "ngspice-45"

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.cache.close()


def test_written_liberty_records_no_absolute_path(tmp_path, monkeypatch, ebufn_result):
    # The engine and the per-cell reports are stood in, so only the command line and the Liberty writer run.
    import lucap.characterise
    import lucap.engine.pool
    result = ebufn_result()
    result.ok, result.error = True, ""
    monkeypatch.setattr(lucap.engine.pool, "Pool", StandInPool)
    monkeypatch.setattr(lucap.characterise, "characterise", lambda kit, cells, corner, pool, unseen=(): [result])
    monkeypatch.setattr(report, "write_cell", lambda folder, result, run, generated=None, liberty_sha256=None: None)
    cells = write_text(tmp_path / "project" / "cells" / "list.toml", GOOD_LIST.replace("nor4b_1", "ebufn_8"))
    monkeypatch.chdir(tmp_path / "project")
    out = tmp_path / "project" / "build"
    assert cli.main(["characterise", str(cells), "--out", str(out), "--jobs", "2", "--run", "r1", "--fresh"]) == 0
    text = (out / "cells" / "tt_025C_1v80" / "sky130_fd_sc_hd__ebufn_8.lib").read_text()
    first = text.splitlines()[0]
    assert first.startswith("/* Generated by Lucap ")
    assert first.endswith("command: python -m lucap characterise cells/list.toml --out build --run r1 --fresh */")
    assert str(tmp_path) not in text


# ---- missing engine --------------------------------------------------------
def test_missing_libngspice_names_the_path(tmp_path):
    path = tmp_path / "lib" / "libngspice.so"
    done = run(["-c", ENGINE_SCRIPT], env={"LUCAP_NGSPICE": str(path)})
    assert done.returncode == 2, done.stderr
    assert done.stdout.split() == ["2", "2"]
    assert f"library_path: libngspice not found at {path}" in done.stderr
    assert f"NgSpice: libngspice not found at {path}" in done.stderr


def test_libngspice_that_does_not_load_names_the_path(tmp_path):
    path = write_text(tmp_path / "libngspice.so", "not a shared library\n")
    done = run(["-c", ENGINE_SCRIPT], env={"LUCAP_NGSPICE": str(path)})
    assert done.returncode == 2, done.stderr
    assert done.stdout.split() == ["0", "2"]
    assert f"could not be loaded from {path}" in done.stderr


def test_characterise_with_a_missing_libngspice_exits_2(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    path = tmp_path / "lib" / "libngspice.so"
    out = tmp_path / "out"
    done = characterise(cells, out, env={"LUCAP_NGSPICE": str(path)})
    assert done.returncode == 2, done.stderr
    assert str(path) in done.stderr
    assert not list(out.rglob("*.lib"))


# ---- interruption ------------------------------------------------------------
def stored_rows(path):
    """Rows in a cache that another process is writing; 0 while it cannot be read yet."""
    try:
        with contextlib.closing(sqlite3.connect(f"file:{path}?mode=ro", uri=True, timeout=0.1)) as db:
            return db.execute("select count(*) from bench").fetchone()[0]
    except sqlite3.Error:
        return 0


def group_members(group):
    """Pids of the running processes in a process group."""
    return [pid for pid, state, _, member in processes() if member == group and state != "Z"]


def test_ctrl_c_ends_a_run_with_one_line_exit_130_and_no_worker_left(tmp_path):
    cells = write_text(tmp_path / "cells.toml", GOOD_LIST)
    out = tmp_path / "out"
    environment = {**os.environ, "LUCAP_JOBS": "2"}
    # a session of its own, so that SIGINT goes to the whole group as a terminal's Ctrl-C does
    run = subprocess.Popen([sys.executable, "-m", "lucap", "characterise", str(cells), "--out", str(out),
                            "--jobs", "2", "--fresh"], cwd=REPOSITORY, env=environment, stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        deadline = time.monotonic() + 180
        while (stored := stored_rows(out / "cache.sqlite")) == 0 and time.monotonic() < deadline:
            time.sleep(0.5)
        assert stored, "no bench was stored within 180 s"
        assert len(group_members(run.pid)) >= 3, "the run should have its workers"
        sent = time.monotonic()
        os.killpg(run.pid, signal.SIGINT)
        _, stderr = run.communicate(timeout=30)
        took = time.monotonic() - sent
    finally:
        if run.poll() is None:
            os.killpg(run.pid, signal.SIGKILL)
    assert run.returncode == 130, stderr
    assert took < 5.0, f"the run took {took:.1f} s to end after SIGINT"
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in stderr, stderr
    found = re.fullmatch(r"lucap: interrupted; (\d+) benches of this run are safe in (.*) \((\d+) in all\), "
                         r"and a rerun resumes from them", lines[0])
    assert found, lines[0]
    assert int(found.group(1)) >= stored and int(found.group(3)) == stored_rows(out / "cache.sqlite")
    time.sleep(1.0)
    assert group_members(run.pid) == [], "processes of the interrupted run are still running"
