# ----------------------------------------------------------------------------
# test_error_lines.py : error-stream lines against notes
# ----------------------------------------------------------------------------
import pytest

from lucap.engine.deck import Bench, Circuit
from lucap.engine.ngspice import NgSpice
from lucap.engine.pool import run_bench
from lucap.errors import BenchError


class Scripted:
    """Stands in for NgSpice: each command prints the given error-stream lines through the callback."""

    def __init__(self, printed):
        self.printed = printed
        self.lines, self.errors, self.notes, self.exits = [], [], [], []
        self.vectors = {"level": [0.9]}

    def command(self, text):
        for line in self.printed.get(text, []):
            NgSpice._print(self, f"stderr {line}".encode(), 0, None)

    def vector(self, name):
        return self.vectors.get(name)


def bench():
    circuit = Circuit("case", ("* case", "R1 a 0 1e3", ".end"))
    return Bench(circuit, ("op", "let level = v(a)"), ("level",), "case/level")


def test_note_lines_are_kept_apart_and_do_not_fail_a_bench():
    ngspice = Scripted({"op": ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]})
    assert run_bench(ngspice, bench()) == {"level": 0.9}
    assert ngspice.notes == ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert ngspice.errors == []


@pytest.mark.parametrize("line", ["Error: no such vector v(b)", "Warning: singular matrix", "doAnalyses: TRAN: Timestep too small"])
def test_any_other_error_line_fails_the_bench(line):
    ngspice = Scripted({"op": ["Note: Starting dynamic gmin stepping", line]})
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(ngspice, bench())
    assert ngspice.errors == [line]


def test_a_missing_vector_fails_even_without_error_lines():
    ngspice = Scripted({})
    ngspice.vectors = {}
    with pytest.raises(BenchError, match="missing"):
        run_bench(ngspice, bench())
