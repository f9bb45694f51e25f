# ----------------------------------------------------------------------------
# test_cli.py : tests of the command line on bad input and a missing engine
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

from conftest import REPOSITORY, write_text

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
    done = characterise(cells, tmp_path / "out", "--corner", "ss_100C_1v60")
    assert "ss_100C_1v60" in done.stderr
    assert not (tmp_path / "out").exists()
    assert done.returncode == 2


def test_missing_cell_list_exits_2(tmp_path):
    done = characterise(tmp_path / "absent.toml", tmp_path / "out")
    assert done.returncode == 2
    assert "absent.toml" in done.stderr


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
