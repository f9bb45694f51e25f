# ----------------------------------------------------------------------------
# test_ci.py : CI package list, tool versions and entry order
# ----------------------------------------------------------------------------
import ctypes.util
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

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


# ---- tool versions ---------------------------------------------------------
VERSIONS = ROOT / ".ci" / "versions"

BANNERS = {
    "python3":    "Python {}",
    "ngspice":    "******\n** ngspice-{} : Circuit level simulation program\n******",
    "libngspice": "ngspice-{} shared library",
    "iverilog":   "Icarus Verilog version {} (stable) ()",
    "yosys":      "Yosys {} (git sha1 0000000, c++ 14.2.0)",
    "sta":        "{}",
}
LEAST = {"python3": "3.11", "ngspice": "45", "libngspice": "45", "iverilog": "12.0", "yosys": "0.69", "sta": "3.1.0"}

# A text comparison judges 3.9, 9.7 and 0.9 newer than the least and 100, 0.100 and 10.0.0 older, so
# these cases need the fields compared as integers.
BELOW = {
    "python3":    ["3.10.14", "3.9", "2.7.18"],
    "ngspice":    ["44.2", "44", "4.5"],
    "libngspice": ["44.2", "44", "4.5"],
    "iverilog":   ["11.0", "9.7"],
    "yosys":      ["0.68", "0.52", "0.9"],
    "sta":        ["3.0.9", "3.0", "2.9.10"],
}
ABOVE = {
    "python3":    ["3.11.7", "3.13.5", "4.0"],
    "ngspice":    ["45.1", "46", "100"],
    "libngspice": ["45.1", "46", "100"],
    "iverilog":   ["12.1", "13.0"],
    "yosys":      ["0.69.1", "0.100", "1.0"],
    "sta":        ["3.1.1", "3.10.0", "10.0.0"],
}
GARBLED = {
    "python3":    ["three", "3.x", "3.11beta"],
    "ngspice":    ["forty-five", "4x", ""],
    "libngspice": ["forty-five", "4x", ""],
    "iverilog":   ["(devel)", "12_0"],
    "yosys":      ["unknown", "0.69beta"],
    "sta":        ["unknown", "v3.1.0"],
}
README_NAMES = {"python3": "Python", "ngspice": "ngspice", "libngspice": "ngspice", "iverilog": "Icarus Verilog",
                "yosys": "Yosys", "sta": "OpenSTA"}

STAND_IN = r"""
#include <stdlib.h>
typedef int (*printer)(char *, int, void *);
static printer print;

int ngSpice_Init(printer callback, void *status, void *quit, void *data, void *init, void *thread, void *user)
{
    print = callback;
    return 0;
}

int ngSpice_Command(char *command)
{
#ifdef CRASH
    abort();
#endif
    print("stdout ******", 0, 0);
    print("stdout ** " BANNER, 0, 0);
    print("stdout ******", 0, 0);
    return STATUS;
}
"""


def library(folder, banner, status=0, crash=False):
    """A stand-in libngspice that prints the given banner on 'version -s'."""
    compiler = shutil.which("cc")
    assert compiler, "no C compiler on PATH, so the stand-in libngspice cannot be built"
    source = folder / "stand_in.c"
    source.write_text(STAND_IN)
    path = folder / f"libngspice_{len(list(folder.glob('*.so')))}.so"
    flags = [f"-DBANNER={json.dumps(banner)}", f"-DSTATUS={status}"] + (["-DCRASH"] if crash else [])
    built = subprocess.run([compiler, "-shared", "-fPIC", "-O1", *flags, "-o", str(path), str(source)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    return path


def fake_tool(folder, tool, text, status=0):
    script = folder / tool
    if tool == "python3":
        # the check also runs python3 to load libngspice, so every other call goes to this interpreter
        script.write_text(f'#!/bin/sh\nif [ "$1" = --version ]; then\n    printf "%s\\n" {shlex.quote(text)}\n'
                          f'    exit {status}\nfi\nexec {shlex.quote(sys.executable)} "$@"\n')
    else:
        script.write_text(f"#!/bin/sh\nprintf '%s\\n' {shlex.quote(text)}\nexit {status}\n")
    script.chmod(0o755)


def tools_at(tmp_path, tool=None, version=None, text=None, status=0, crash=False):
    """A PATH and environment whose tools all pass, except that tool prints version (or text) and
    exits with status; a version of None leaves the tool out."""
    fakes = tmp_path / "fakes"
    fakes.mkdir()
    for name in ("bash", "timeout"):
        (fakes / name).symlink_to(shutil.which(name))
    env = {"PATH": str(fakes)}

    for name, banner in BANNERS.items():
        shown = banner.format(LEAST[name])
        code, broken = 0, False
        if name == tool:
            if version is None and text is None:
                if name == "libngspice":
                    env["LUCAP_NGSPICE"] = str(tmp_path / "missing" / "libngspice.so")
                continue
            shown = text if text is not None else banner.format(version)
            code, broken = status, crash
        if name == "libngspice":
            env["LUCAP_NGSPICE"] = str(library(tmp_path, shown, code, broken))
        else:
            fake_tool(fakes, name, shown, code)
    return env


def check(env):
    return subprocess.run([str(VERSIONS)], env=env, capture_output=True, text=True, timeout=120)


def failures(done):
    return [line for line in done.stderr.splitlines() if line.strip()]


@pytest.mark.parametrize("tool", BANNERS)
def test_least_version_passes(tmp_path, tool):
    done = check(tools_at(tmp_path, tool, LEAST[tool]))
    assert done.returncode == 0, done.stderr
    assert not failures(done)
    assert f"{tool} {LEAST[tool]}" in done.stdout


@pytest.mark.parametrize("tool, version", [(tool, version) for tool in BANNERS for version in ABOVE[tool]])
def test_higher_version_passes(tmp_path, tool, version):
    done = check(tools_at(tmp_path, tool, version))
    assert done.returncode == 0, done.stderr
    assert f"{tool} {version}," in done.stdout.strip() + ","


@pytest.mark.parametrize("tool, version", [(tool, version) for tool in BANNERS for version in BELOW[tool]])
def test_older_version_fails_naming_the_tool(tmp_path, tool, version):
    done = check(tools_at(tmp_path, tool, version))
    assert done.returncode != 0
    assert failures(done) == [f"CI: {tool} {version} is older than {LEAST[tool]}, the least version that the "
                              f"project needs"]


@pytest.mark.parametrize("tool, version", [(tool, version) for tool in BANNERS for version in GARBLED[tool]])
def test_garbled_version_fails(tmp_path, tool, version):
    done = check(tools_at(tmp_path, tool, version))
    assert done.returncode != 0
    lines = failures(done)
    assert len(lines) == 1 and "printed no version that can be read" in lines[0], done.stderr
    assert lines[0].startswith(f"CI: {tool}")


@pytest.mark.parametrize("tool", BANNERS)
def test_empty_output_fails(tmp_path, tool):
    done = check(tools_at(tmp_path, tool, text=""))
    assert done.returncode != 0
    lines = failures(done)
    assert len(lines) == 1 and lines[0].startswith(f"CI: {tool}") and "no version" in lines[0], done.stderr


@pytest.mark.parametrize("tool", BANNERS)
def test_version_with_failing_exit_fails(tmp_path, tool):
    done = check(tools_at(tmp_path, tool, LEAST[tool], status=3))
    assert done.returncode != 0
    lines = failures(done)
    assert len(lines) == 1 and lines[0].startswith(f"CI: {tool}"), done.stderr
    assert ("returned 3 on version -s" if tool == "libngspice" else "exited with 3") in lines[0]


def test_crashing_library_fails(tmp_path):
    done = check(tools_at(tmp_path, "libngspice", LEAST["libngspice"], crash=True))
    assert done.returncode != 0
    lines = failures(done)
    assert len(lines) == 1 and lines[0].startswith("CI: libngspice (version -s) exited with"), done.stderr


@pytest.mark.parametrize("tool", BANNERS)
def test_missing_tool_fails(tmp_path, tool):
    done = check(tools_at(tmp_path, tool))
    assert done.returncode != 0
    lines = failures(done)
    named = [line.split()[1] for line in lines]
    # without python3 the library cannot be asked either
    assert named == ([tool, "libngspice"] if tool == "python3" else [tool]), done.stderr
    assert all(f"needs {LEAST[name]} or later" in line for name, line in zip(named, lines))


def test_tools_of_this_machine_pass():
    done = check(dict(os.environ))
    assert done.returncode == 0, done.stderr
    for tool in BANNERS:
        assert f"{tool} " in done.stdout


def test_readme_names_the_least_versions():
    text = VERSIONS.read_text()
    block = text[text.index("declare -A least=("):]
    block = block[:block.index(")\n")]
    least = dict(re.findall(r"\[(\w+)\]=([0-9.]+)", block))
    assert least == LEAST
    readme = (ROOT / "README.md").read_text()
    tools = readme[readme.index("## Tools"):readme.index("## Outputs")]
    for tool, version in least.items():
        named = f"{README_NAMES[tool]} {version}"
        assert named in tools, f"the README's Tools table lacks {named}"


# ---- CI entry order --------------------------------------------------------
def run_entry(tmp_path, missing, versions_status):
    """Run a copy of .ci/run whose package list, version check, apt-get, signoff and make are stubs that
    log their calls."""
    log = tmp_path / "calls"
    folder = tmp_path / "tree" / ".ci"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / ".ci" / "run", folder / "run")
    stubs = {
        folder / "packages": f"echo {shlex.quote(missing)}",
        folder / "versions": f"echo versions >> {log}\nexit {versions_status}",
        tmp_path / "bin" / "apt-get": f'echo "apt-get $*" >> {log}',
        tmp_path / "bin" / "signoff": f'echo "signoff $*" >> {log}',
        tmp_path / "bin" / "make": f'echo "make $*" >> {log}',
    }
    (tmp_path / "bin").mkdir()
    for path, body in stubs.items():
        path.write_text(f"#!/bin/sh\n{body}\n")
        path.chmod(0o755)
    env = {"PATH": f"{tmp_path / 'bin'}{os.pathsep}/usr/bin{os.pathsep}/bin", "PDK_ROOT": str(tmp_path)}
    done = subprocess.run([str(folder / "run")], env=env, capture_output=True, text=True, timeout=60)
    calls = log.read_text().splitlines() if log.exists() else []
    return done, calls


def test_entry_checks_versions_after_the_install(tmp_path):
    done, calls = run_entry(tmp_path, "ngspice yosys", 0)
    assert done.returncode == 0, done.stderr
    assert calls == ["apt-get update -qq", "apt-get install -y -qq ngspice yosys", "versions", "make test"]


def test_entry_checks_versions_when_nothing_is_installed(tmp_path):
    done, calls = run_entry(tmp_path, "", 0)
    assert done.returncode == 0, done.stderr
    assert calls == ["versions", "make test"]


def test_entry_stops_on_an_old_tool(tmp_path):
    done, calls = run_entry(tmp_path, "ngspice", 1)
    assert done.returncode != 0
    assert calls == ["apt-get update -qq", "apt-get install -y -qq ngspice", "versions"]
