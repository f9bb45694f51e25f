# ----------------------------------------------------------------------------
# common.py : corner, reference cell and report lines of the studies
# ----------------------------------------------------------------------------
import shlex
from datetime import datetime, timezone

from lucap.characterise import CellResult, reference_point
from lucap.circuit import OPTIONS, Setup

CORNER = "tt_025C_1v80"


def command_line(name, words):
    """The study's command as written into its report."""
    return " ".join(["python -m lucap study", name] + [shlex.quote(str(word)) for word in words])


def today():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d")


def run_line(command, date, version, *more):
    return ", ".join([f"Run: {command}", date, version, *more])


def reference_cell(kit, name, options=OPTIONS):
    """A cell at CORNER with its reference transition and loads, not yet simulated."""
    corner = kit.corner(CORNER)
    setup = Setup(kit, kit.cell(name), corner, kit.header(corner), options=options)
    result = CellResult(setup)
    result.transition, result.loads = reference_point(kit, setup)
    return result


def write_report(path, lines):
    """Write the report's lines to path and print them."""
    text = "\n".join(lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
