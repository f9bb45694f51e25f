# ----------------------------------------------------------------------------
# test_ci.py : CI package check without the sbin folders
# ----------------------------------------------------------------------------
import ctypes.util
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def without_sbin():
    folders = [folder for folder in os.environ["PATH"].split(os.pathsep) if not folder.rstrip("/").endswith("sbin")]
    return os.pathsep.join(folders)


def test_libngspice_found_without_sbin_on_path():
    assert ctypes.util.find_library("ngspice"), "this machine has no libngspice, so the check cannot be judged"
    done = subprocess.run([str(ROOT / ".ci" / "packages")], env={"PATH": without_sbin()}, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "libngspice0" not in done.stdout.split()
    assert "not found" not in done.stderr


def test_missing_tool_is_named():
    # a PATH with nothing on it lacks every tool, so each package is asked for by name
    done = subprocess.run(["/bin/bash", str(ROOT / ".ci" / "packages")], env={"PATH": "/nonexistent"},
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    named = done.stdout.split()
    for package in ("make", "ngspice", "opensta", "yosys", "git", "rsync"):
        assert package in named
