# ----------------------------------------------------------------------------
# test_output.py : writes on read-only and full file systems, run lock
# ----------------------------------------------------------------------------
import contextlib
import hashlib
import json
import os
import re
import shutil
import signal
import sqlite3
import subprocess
import sys
import time

import pytest

from conftest import REPOSITORY, write_text
from lucap import files
from lucap.engine.cache import Cache
from lucap.errors import CacheError, OutputError
from mounts import contents, fill, read_only, tmpfs

CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__inv_1"
INV_LIST = f"""\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["{CORNER}"]
cells    = ["inv_1"]
"""
READ_ONLY = "Read-only file system"
FULL = "No space left on device"


def characterise(cells, out, *extra, jobs=1):
    environment = {**os.environ, "LUCAP_JOBS": str(jobs)}
    return subprocess.run([sys.executable, "-m", "lucap", "characterise", str(cells), "--out", str(out),
                           "--jobs", str(jobs), *extra], cwd=REPOSITORY, env=environment, capture_output=True,
                          text=True, timeout=300)


def rows(out):
    """Every row of a cache, read without writing to it."""
    with contextlib.closing(sqlite3.connect(f"file:{out / 'cache.sqlite'}?mode=ro", uri=True)) as db:
        return db.execute("select key, label, figures from bench order by key").fetchall()


PROGRESS = re.compile(r"lucap: (\S+ at \S+ (done|failed), )?\d+ benches finished, \d+ queued, "
                      r"\d+ of \d+ cells finished, \d+ s")


def failure(stderr, reason):
    """The path of the one error line that names a path and the system's reason; progress lines aside."""
    lines = [line for line in stderr.strip().splitlines() if not PROGRESS.fullmatch(line)]
    assert "Traceback" not in stderr and len(lines) == 1, stderr
    found = re.fullmatch(rf"lucap: error: (\S+) cannot be (?:written|made): {reason}", lines[0])
    assert found, lines[0]
    return found.group(1)


# ---- a real run, whose cache serves the runs below -------------------------
@pytest.fixture(scope="module")
def earlier(tmp_path_factory):
    """The output folder of a real inv_1 run at tt, which simulates every bench once."""
    folder = tmp_path_factory.mktemp("earlier")
    cells = write_text(folder / "cells.toml", INV_LIST)
    done = characterise(cells, folder / "out", "--run", "earlier", jobs=2)
    assert done.returncode == 0, done.stderr
    assert rows(folder / "out"), "the earlier run stored no bench"
    return folder / "out"


@pytest.fixture
def cells(tmp_path):
    return write_text(tmp_path / "cells.toml", INV_LIST)


def copy(earlier, out, whole):
    """The earlier run's folder, or its cache alone."""
    if whole:
        shutil.copytree(earlier, out)
    else:
        out.mkdir()
        shutil.copy2(earlier / "cache.sqlite", out / "cache.sqlite")


# ---- characterise ----------------------------------------------------------
@pytest.mark.parametrize("whole", [True, False], ids=["over an earlier run", "cache alone"])
def test_characterise_onto_a_read_only_file_system_exits_2(earlier, cells, tmp_path, whole):
    with tmpfs(tmp_path / "mount") as folder:
        out = folder / "out"
        copy(earlier, out, whole)
        before, stored = contents(out), rows(out)
        read_only(folder)
        done = characterise(cells, out, "--run", "again")
        assert done.returncode == 2, done.stderr
        assert failure(done.stderr, READ_ONLY).startswith(str(out))
        assert contents(out) == before
        assert rows(out) == stored


@pytest.mark.parametrize("whole", [True, False], ids=["over an earlier run", "cache alone"])
def test_characterise_onto_a_full_file_system_exits_2_and_leaves_no_partial_file(earlier, cells, tmp_path, whole):
    with tmpfs(tmp_path / "mount") as folder:
        out = folder / "out"
        copy(earlier, out, whole)
        before, stored = contents(out), rows(out)
        fill(folder)
        done = characterise(cells, out, "--run", "again")
        assert done.returncode == 2, done.stderr
        assert failure(done.stderr, FULL).startswith(str(out / "reports" / CORNER))
        after = contents(out)
        assert after.pop("lock", b"") == b""
        before.pop("lock", None)
        assert after == before
        assert not [path for path in out.rglob("*") if path.name.endswith(".tmp")]
        assert rows(out) == stored


def test_a_cache_that_fills_the_disk_exits_2_and_stays_readable(earlier, cells, tmp_path):
    # One bench is taken out of the cache, so that the run simulates it and must store it.
    with tmpfs(tmp_path / "mount") as folder:
        out = folder / "out"
        copy(earlier, out, True)
        with contextlib.closing(sqlite3.connect(out / "cache.sqlite")) as db, db:
            db.execute("delete from bench where key = (select min(key) from bench)")
        stored = rows(out)
        fill(folder)
        done = characterise(cells, out, "--run", "again")
        assert done.returncode == 2, done.stderr
        assert "Traceback" not in done.stderr
        assert f"lucap: error: the cache {out / 'cache.sqlite'} could not be written: database or disk is full" \
            in done.stderr
        assert rows(out) == stored


# ---- run lock --------------------------------------------------------------
def flock_holders(path):
    """Pids that hold a flock on the file at path, from /proc/locks."""
    status = os.stat(path)
    inode = f"{os.major(status.st_dev):02x}:{os.minor(status.st_dev):02x}:{status.st_ino}"
    holders = []
    with open("/proc/locks") as stream:
        for line in stream:
            words = line.split()
            if "FLOCK" in words and "->" not in words and inode in words:
                holders.append(int(words[words.index(inode) - 1]))
    return holders


def test_a_second_run_on_one_out_is_refused_while_the_first_holds_it(earlier, cells, tmp_path):
    out = tmp_path / "out"
    copy(earlier, out, False)
    lock = out / "lock"
    first = subprocess.Popen([sys.executable, "-m", "lucap", "characterise", str(cells), "--out", str(out),
                              "--jobs", "1", "--run", "first"], cwd=REPOSITORY, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        # the first run is stopped while it holds the lock, so that the second surely meets it
        deadline = time.monotonic() + 120
        while first.poll() is None and time.monotonic() < deadline:
            if lock.exists() and first.pid in flock_holders(lock):
                break
            time.sleep(0.05)
        assert lock.exists() and first.pid in flock_holders(lock), f"the first run took no lock on {out}"
        os.killpg(first.pid, signal.SIGSTOP)
        try:
            second = characterise(cells, out, "--run", "second")
        finally:
            os.killpg(first.pid, signal.SIGCONT)
        _, first_errors = first.communicate(timeout=120)
    finally:
        if first.poll() is None:
            os.killpg(first.pid, signal.SIGKILL)
    assert second.returncode == 2, second.stderr
    assert second.stderr.strip() == f"lucap: error: --out {out} is held by the run of pid {first.pid} ({lock})"
    assert first.returncode == 0, first_errors
    assert (out / "reports" / CORNER / "run.txt").read_text().startswith(f"run first at {CORNER}")
    assert flock_holders(lock) == []


def test_the_lock_names_the_holder_and_is_released_at_the_end(tmp_path):
    with files.held(tmp_path) as lock:
        assert flock_holders(lock) == [os.getpid()]
        with pytest.raises(OutputError, match=rf"--out {tmp_path} is held by the run of pid {os.getpid()} "):
            with files.held(tmp_path):
                pass
    assert flock_holders(tmp_path / "lock") == []
    with files.held(tmp_path):
        pass


def test_the_lock_of_a_folder_on_a_full_file_system_is_taken(tmp_path):
    with tmpfs(tmp_path / "mount") as folder:
        fill(folder)
        with files.held(folder) as lock:
            assert flock_holders(lock) == [os.getpid()]


# ---- the write helper ------------------------------------------------------
def test_a_write_replaces_the_file_whole(tmp_path):
    path = files.write_text(tmp_path / "deep" / "file.txt", "old\n")
    files.write_text(path, "new\n")
    assert path.read_text() == "new\n"
    assert [item.name for item in path.parent.iterdir()] == ["file.txt"]


@pytest.mark.parametrize("existing", [True, False], ids=["over a file", "new file"])
def test_a_write_on_a_full_file_system_keeps_the_old_file_and_leaves_no_temporary(tmp_path, existing):
    with tmpfs(tmp_path / "mount") as folder:
        path = folder / "file.txt"
        if existing:
            path.write_text("old\n")
        fill(folder)
        with pytest.raises(OutputError) as caught:
            files.write_text(path, "new text\n" * 1000)
        assert str(caught.value) == f"{path} cannot be written: {FULL}"
        assert contents(folder) == ({"file.txt": b"old\n"} if existing else {})


def test_a_write_on_a_read_only_file_system_names_the_path_and_reason(tmp_path):
    with tmpfs(tmp_path / "mount") as folder:
        (folder / "old").mkdir()
        read_only(folder)
        for path, message in ((folder / "old" / "file.txt", "cannot be written"),
                              (folder / "new" / "file.txt", "cannot be made")):
            with pytest.raises(OutputError) as caught:
                files.write_text(path, "text\n")
            where = path if message == "cannot be written" else path.parent
            assert str(caught.value) == f"{where} {message}: {READ_ONLY}"
        with pytest.raises(OutputError, match=f"cannot be removed: {READ_ONLY}"):
            files.remove(folder / "old" / "absent.failed")
        with pytest.raises(OutputError, match=f"{folder / 'lock'} cannot be made: {READ_ONLY}"):
            with files.held(folder):
                pass


def test_a_cache_on_a_full_file_system_refuses_the_write_and_keeps_its_rows(tmp_path):
    with tmpfs(tmp_path / "mount") as folder:
        cache = Cache(folder / "cache.sqlite")
        cache.put_many([(f"key{number}", "label", {"q": number}) for number in range(10)])
        cache.close()
        fill(folder)
        cache = Cache(folder / "cache.sqlite")
        with pytest.raises(CacheError, match="could not be written: database or disk is full"):
            cache.put_many([(f"new{number}", "label", {"q": "x" * 1000}) for number in range(200)])
        cache.close()
        assert len(rows(folder)) == 10


# ---- digest of the written Liberty file ------------------------------------
def test_the_report_records_the_digest_of_the_liberty_file_written_with_it(earlier):
    library = earlier / "cells" / CORNER / f"{INV}.lib"
    record = json.loads((earlier / "reports" / CORNER / f"{INV}.json").read_text())
    assert record["liberty_sha256"] == hashlib.sha256(library.read_bytes()).hexdigest()
