# ----------------------------------------------------------------------------
# test_deck.py : tests of the deck rules
# ----------------------------------------------------------------------------
import pytest

from lucap import benches, logic
from lucap.benches import EdgeKey
from lucap.engine.deck import TEMPLATES, Bench, Circuit, check_deck, suffixed_numbers
from lucap.errors import InputError

BODY = ["R1 in out 1e3", "C1 out 0 1e-15", "V1 in 0 1.8"]


# ---- title line ------------------------------------------------------------
def test_deck_whose_first_line_is_a_card_is_refused():
    with pytest.raises(InputError, match="title"):
        check_deck(BODY + [".end"])


def test_empty_deck_is_refused():
    with pytest.raises(InputError, match="title"):
        check_deck([])


def test_deck_with_a_title_line_passes():
    lines = ["* title"] + BODY + [".end"]
    assert check_deck(lines) == lines


# ---- batch output ----------------------------------------------------------
def test_batch_deck_without_output_is_refused():
    with pytest.raises(InputError, match="batch"):
        check_deck(["* title"] + BODY + [".op", ".end"], batch=True, figures=("q",))


def test_batch_deck_with_no_figures_is_refused():
    lines = ["* title"] + BODY + [".control", "op", ".endc", ".end"]
    with pytest.raises(InputError, match="batch"):
        check_deck(lines, batch=True, figures=())


def test_batch_deck_that_misses_a_figure_is_refused():
    lines = ["* title"] + BODY + [".control", "op", "let q = v(out)", "let r = v(in)", "print q", ".endc", ".end"]
    with pytest.raises(InputError, match="batch"):
        check_deck(lines, batch=True, figures=("q", "r"))


def test_batch_deck_that_prints_every_figure_passes():
    lines = ["* title"] + BODY + [".control", "op", "let q = v(out)", "let r = v(in)", "print q", "print r",
                                  ".endc", ".end"]
    assert check_deck(lines, batch=True, figures=("q", "r")) == lines


def test_bench_deck_prints_its_figures():
    circuit = Circuit("c", tuple(["* title"] + BODY + [".end"]))
    bench = Bench(circuit, ("op", "let q = v(out)"), ("q",), "label")
    deck = bench.deck()
    assert deck[-4:] == ["let q = v(out)", "print q", ".endc", ".end"]
    assert deck.count(".end") == 1
    check_deck(deck, batch=True, figures=bench.figures)


# ---- suffixed numbers ------------------------------------------------------
# A token with trailing letters (1Mohm) may be reported whole or as its number and suffix.
@pytest.mark.parametrize("line, token", [
    ("C1 a 0 5f", "5f"),
    ("R1 a b 1meg", "1meg"),
    ("M1 d g s b nch w=2.5u l=0.15", "2.5u"),
    ("R3 a 0 1m", "1m"),
    ("R4 a 0 1M", "1M"),
    ("V1 a 0 PWL(0 0 1n 1.8)", "1n"),
    ("tran 1e-12 -3k", "-3k"),
    ("C2 a 0 .5p", ".5p"),
    ("R5 a b 1Mohm", "1M"),
    ("C3 a 0 10pF", "10p"),
    ("tran 1ns 10ns", "1n"),
])
def test_suffixed_numbers_are_found(line, token):
    found = suffixed_numbers(["* title", line])
    assert found and found[0][0] == 2
    assert found[0][1].startswith(token)
    with pytest.raises(InputError, match="line 2"):
        check_deck(["* title", line])


@pytest.mark.parametrize("line", [
    "X0 a_91_199# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 a_27_47# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
    "VX 01v8 0 1.8",
    ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
    ".include ../models/5f/cells.sp",
    "* 5f in a comment",
    "R1 a b 1e3 $ 5f in a trailing comment",
    "CLOAD_Y Y 0 1e-15",
    "alter @VHC_n12[pwl] = [ 0 0 1e-12 1 2e-12 1 ]",
    "meas tran q_half integ i(va) from=2e-11 to=1.2e-10",
    ".temp -40",
    "BHP_n0 n0 0 I = v(hc_n0) * (v(n0) - v(hl_n0))",
])
def test_names_paths_and_comments_are_not_suffixed_numbers(line):
    assert suffixed_numbers(["* title", line]) == []


def test_templates_hold_no_suffixed_number():
    templates = sorted(TEMPLATES.glob("*.sp"))
    assert [path.name for path in templates] == ["circuit.sp", "drive.sp", "hold.sp"]
    for path in templates:
        assert suffixed_numbers(path.read_text().splitlines()) == [], path.name


@pytest.mark.parametrize("setup_name", ["nor4b_setup", "ebufn_setup"])
def test_circuits_and_commands_hold_no_suffixed_number(request, setup_name):
    setup = request.getfixturevalue(setup_name)
    for circuit in (setup.main, setup.breakdown):
        assert circuit.lines[0].startswith("*")
        assert len(circuit.lines) > 40
        assert suffixed_numbers(circuit.lines) == [], circuit.name
    pin, other = setup.cell.inputs[0], setup.cell.inputs[1:]
    key = EdgeKey(pin, tuple((name, 0) for name in other), True)
    commands = list(logic.benches(setup)[0].commands)
    for kind in ("loaded", "held", "breakdown"):
        bench = benches.edge_bench(setup, key, kind, 0.122474e-9, {setup.cell.outputs[0]: 8.31108e-15},
                                       sense=(setup.cell.outputs[0], False))
        commands += bench.commands + tuple(line for stage in bench.stages for line in stage)
    assert len(commands) > 50
    assert suffixed_numbers(commands) == []
