# ----------------------------------------------------------------------------
# test_merge_gate.py : the merge's pin capacitance gate against the kit
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from checks import compare
from lucap import merge
from lucap.errors import InputError
from lucap.kit import Kit
from lucap.merge import join, pin_gate

REPOSITORY = Path(__file__).resolve().parents[1]
SAMPLES = REPOSITORY / "doc" / "samples"
CORNER = "tt_025C_1v80"
CELLS = ["inv_1", "buf_1", "nand2_1"]
CAPACITANCE = re.compile(r"(\b(?:rise|fall)_capacitance\s*:\s*)([0-9.eE+-]+)")


def merged_text(cells=CELLS):
    files = [(path, path.read_text(), True) for path in (SAMPLES / f"sky130_fd_sc_hd__{cell}.lib" for cell in cells)]
    return join(files, CORNER, "cells/library.toml")[0]


def scaled(text, factor):
    """Every rise and fall capacitance of the text times factor."""
    return CAPACITANCE.sub(lambda found: f"{found[1]}{float(found[2]) * factor:.10f}", text)


def cell_block(text, name):
    start = text.index(f'cell ("{name}")')
    following = text.find('\n    cell ("', start + 1)
    return text[start:following if following > 0 else len(text)]


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A", "sky130_fd_sc_hd")


def test_the_samples_pass_the_gate(kit, tmp_path):
    assert pin_gate(kit, CORNER, merged_text(), tmp_path / "lucap.lib") is None


def test_capacitances_halved_leave_the_corner_out_with_the_median_named(kit, tmp_path):
    reason = pin_gate(kit, CORNER, scaled(merged_text(), 0.5), tmp_path / "lucap.lib")
    assert reason is not None
    assert "over the bound of 25%" in reason and "over 8 entries" in reason
    size = float(re.search(r"is ([0-9.]+)% over", reason)[1])
    assert 50 < size < 75


def test_a_corner_the_kit_ships_no_file_of_is_not_judged(kit, tmp_path):
    assert pin_gate(kit, "ss_125C_1v60", "not a library", tmp_path / "lucap.lib") is None


def test_the_gate_takes_the_median_of_compare(kit, tmp_path):
    # the merge judges with the very entries and gate of the comparison document
    text = scaled(merged_text(), 0.8)
    inputs, _ = compare.pin_entries(text, tmp_path / "lucap.lib", kit.liberty_text(CORNER), kit.liberty(CORNER),
                                    CORNER)
    size, passed = compare.gate(inputs)
    reason = pin_gate(kit, CORNER, text, tmp_path / "lucap.lib")
    assert (reason is None) == passed
    if reason:
        assert f"{size:.2f}%" in reason


def test_the_written_rise_error_of_inv_1_matches_a_hand_calculation(kit, tmp_path):
    text = merged_text(["inv_1"])
    written = float(re.search(r'rise_capacitance : ([0-9.]+)', cell_block(text, "sky130_fd_sc_hd__inv_1"))[1])
    kit_value = float(re.search(r'rise_capacitance : ([0-9.]+)',
                                cell_block(kit.liberty_text(CORNER), "sky130_fd_sc_hd__inv_1"))[1])
    inputs, _ = compare.pin_entries(text, tmp_path / "lucap.lib", kit.liberty_text(CORNER), kit.liberty(CORNER),
                                    CORNER)
    entry = next(item for item in inputs if item.kind == "rise_capacitance")
    assert entry.error == pytest.approx((written / kit_value - 1) * 100, rel=1e-9, abs=0)


def test_a_garbled_capacitance_fails_the_merge_gate(kit, tmp_path):
    text = merged_text().replace("rise_capacitance : 0.00", "rise_capacitance : x0.00", 1)
    with pytest.raises(InputError, match="rise_capacitance"):
        pin_gate(kit, CORNER, text, tmp_path / "lucap.lib")


def test_a_corner_whose_every_cell_is_left_out_is_written_with_no_cell(tmp_path):
    files = [(SAMPLES / f"sky130_fd_sc_hd__{cell}.lib", (SAMPLES / f"sky130_fd_sc_hd__{cell}.lib").read_text(), False)
             for cell in CELLS]
    text, count = join(files, CORNER, "cells/library.toml")
    assert count == 0
    with pytest.raises(InputError, match="holds no cell"):
        pin_gate(Kit("sky130A", "sky130_fd_sc_hd"), CORNER, text, tmp_path / "lucap.lib")
