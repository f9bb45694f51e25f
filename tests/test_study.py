# ----------------------------------------------------------------------------
# test_study.py : the study command and its table of studies
# ----------------------------------------------------------------------------
import ast
import subprocess
import sys
from dataclasses import replace

import pytest

from conftest import REPOSITORY, write_text
from lucap import cli
from lucap.studies import STUDIES

NAMES = ["convergence", "engine", "pool", "steps"]


def test_study_help_lists_every_study(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["study", "--help"])
    assert stop.value.code == 0
    listed = capsys.readouterr().out
    assert list(STUDIES) == NAMES
    for name, study in STUDIES.items():
        assert f"    {name}" in listed and study.help[:40] in " ".join(listed.split())


@pytest.mark.parametrize("argv", [["bench"], ["pool-bench"], ["study"], ["study", "reference"], ["study", "nokit"]])
def test_an_old_or_unknown_study_is_refused(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    assert "usage: lucap" in capsys.readouterr().err


def test_the_old_module_entry_point_is_gone():
    done = subprocess.run([sys.executable, "-m", "lucap.study", "--help"], cwd=REPOSITORY, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1
    assert "No module named lucap.study" in done.stderr


@pytest.mark.parametrize("name", NAMES)
def test_each_name_runs_its_own_handler_after_the_out_check(monkeypatch, tmp_path, name):
    called = []
    for other in NAMES:
        monkeypatch.setitem(STUDIES, other, replace(STUDIES[other], handler=lambda args, other=other:
                                                    called.append((other, args.out)) or 7))
    assert cli.main(["study", name, "--out", str(tmp_path / "out")]) == 7
    assert called == [(name, str(tmp_path / "out"))]

    blocker = write_text(tmp_path / "taken", "an ordinary file\n")
    assert cli.main(["study", name, "--out", str(blocker)]) == 2
    assert called == [(name, str(tmp_path / "out"))]


def test_studies_use_no_private_name_of_another_module():
    found = []
    for path in sorted((REPOSITORY / "lucap" / "studies").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                found += [f"{path.name}: {alias.name}" for alias in node.names if alias.name.startswith("_")]
            elif isinstance(node, ast.Attribute) and node.attr.startswith("_") and not node.attr.endswith("__"):
                found.append(f"{path.name}: .{node.attr}")
    assert found == []
