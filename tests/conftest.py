# ----------------------------------------------------------------------------
# conftest.py : shared kit objects and record builders for the unit tests
# ----------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from lucap.capacitance import Extreme, PinSummary
from lucap.circuit import Setup
from lucap.fit import GroupFit, StateFit
from lucap.kit import Kit
from lucap.logic import Logic

REPOSITORY = Path(__file__).resolve().parents[1]
UNIT_CASES = REPOSITORY / "tests" / "cases" / "unit"
FEMTO = 1e-15

# ---- ebufn_8 truth table ---------------------------------------------------
# Z follows A while TE_B is low and floats while TE_B is high.
EBUFN_TABLE = {(0, 0): {"Z": 0}, (1, 0): {"Z": 1}, (0, 1): {"Z": "z"}, (1, 1): {"Z": "z"}}


@pytest.fixture(scope="session")
def unit_cases():
    return UNIT_CASES


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def tt(kit):
    return kit.corner("tt_025C_1v80")


@pytest.fixture(scope="session")
def tt_header(kit, tt):
    return kit.header(tt)


@pytest.fixture(scope="session")
def nor4b(kit):
    return kit.cell("nor4b_1")


@pytest.fixture(scope="session")
def ebufn(kit):
    return kit.cell("ebufn_8")


@pytest.fixture(scope="session")
def ebufn_setup(kit, ebufn, tt, tt_header):
    return Setup(kit, ebufn, tt, tt_header)


@pytest.fixture(scope="session")
def nor4b_setup(kit, nor4b, tt, tt_header):
    return Setup(kit, nor4b, tt, tt_header)


# ---- record builders -------------------------------------------------------
def state_fit(state, farads):
    """The fit of one side state whose written value is farads, 1% either side over its span."""
    return StateFit(state, [(40e3, farads * 0.985), (90e3, farads), (210e3, farads * 1.015)], farads * 0.99,
                    farads * 1.01, farads, 0.01)


def group_fit(values):
    """The fit of one pin and edge from {state: written farads}."""
    nominal = max(values.values())
    return GroupFit(0.282311e-9, nominal * 0.98, nominal, 50e3, 200e3, [50e3, 100e3, 200e3], [40e3, 90e3, 210e3],
                    [], 1, {state: state_fit(state, value) for state, value in values.items()})


def pin_summary(pin, rise, fall, rise_edge, fall_edge):
    """A PinSummary from ((least fF, state), (greatest fF, state)) pairs and (fF, state) edges."""
    def extreme(pair):
        return Extreme(pair[0] * FEMTO, pair[1])
    return PinSummary(pin, (extreme(rise[0]), extreme(rise[1])), (extreme(fall[0]), extreme(fall[1])),
                      extreme(rise_edge), extreme(fall_edge))


def ebufn_summaries():
    """Pin summaries of ebufn_8 whose values all differ."""
    inputs = {
        "A": pin_summary("A", ((1.11, "!TE_B"), (1.37, "TE_B")), ((1.23, "TE_B"), (1.52, "!TE_B")),
                         (1.71, "TE_B"), (1.94, "!TE_B")),
        "TE_B": pin_summary("TE_B", ((2.13, "!A"), (2.41, "A")), ((2.27, "A"), (2.66, "!A")),
                            (2.83, "A"), (2.97, "!A")),
    }
    outputs = {
        "Z": pin_summary("Z", ((3.12, "!A&TE_B"), (3.34, "A&TE_B")), ((3.21, "A&TE_B"), (3.58, "!A&TE_B")),
                         (3.76, "A&TE_B"), (3.89, "!A&TE_B")),
    }
    return inputs, outputs


@pytest.fixture(scope="session")
def ebufn_grids(kit, ebufn, tt):
    return kit.grids(tt, ebufn)


@pytest.fixture
def ebufn_result(ebufn_setup, ebufn_grids):
    """A CellResult-like record of ebufn_8 for the Liberty writer, with no arcs unless given."""
    def build(summaries=None, outputs=None, arcs=None):
        inputs, floating = ebufn_summaries()
        logic = Logic(["A", "TE_B"], ["Z"], dict(EBUFN_TABLE))
        return SimpleNamespace(setup=ebufn_setup, logic=logic,
                               summaries=inputs if summaries is None else summaries,
                               outputs=floating if outputs is None else outputs,
                               kit_grids=dict(ebufn_grids), arcs=[] if arcs is None else arcs, arc_misses=[])
    return build


def processes():
    """(pid, state, parent pid, process group) of every process, read from /proc."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        found.append((int(stat.parent.name), fields[0], int(fields[1]), int(fields[2])))
    return found


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def cell_list(tmp_path):
    """Writes a cell list and gives its path."""
    def build(text, name="cells.toml"):
        return write_text(tmp_path / name, text)
    return build
