# ----------------------------------------------------------------------------
# test_steps.py : step cap rule of the table benches and its study table
# ----------------------------------------------------------------------------
import math
import re

import pytest

from lucap import steps
from lucap.errors import InputError
from lucap.studies import steps as study

PICO = 1e-12
FEMTO = 1e-15
CAPS = [2.5 * PICO * 2 ** k for k in range(5)]      # 2.5 to 40 ps


# ---- pass rule -------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_a_move_just_under_and_just_past_the_share_limit(sign):
    # at 1000 ps the share limit of 2 ps is larger than 0.1 ps
    halved = 1000 * PICO
    assert steps.within(halved + sign * 1.999 * PICO, halved)
    assert not steps.within(halved + sign * 2.001 * PICO, halved)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_move_just_under_and_just_past_the_time_limit(sign):
    # at 20 ps the share limit is 0.04 ps, so 0.1 ps holds
    halved = 20 * PICO
    assert steps.within(halved + sign * 0.0999 * PICO, halved)
    assert not steps.within(halved + sign * 0.1001 * PICO, halved)


def test_a_negative_delay_takes_its_share_of_the_magnitude():
    halved = -500 * PICO
    assert steps.within(halved + 0.999 * PICO, halved)
    assert not steps.within(halved - 1.001 * PICO, halved)


@pytest.mark.parametrize("value, halved", [(None, 1e-11), (1e-11, None), (math.nan, 1e-11), (1e-11, math.nan),
                                           (math.inf, 1e-11), (1e-11, math.inf), ("1e-11", 1e-11), (True, 1e-11)])
def test_a_failed_bench_never_passes(value, halved):
    assert not steps.within(value, halved)


# ---- largest passing cap ---------------------------------------------------
def runs(delays, slews=None):
    slews = slews or delays
    return [None if delay is None else (delay * PICO, slew * PICO) for delay, slew in zip(delays, slews)]


def test_every_cap_that_moves_within_the_limit_passes():
    assert steps.largest_passing(CAPS, runs([100, 100.05, 100.1, 100.15, 100.2])) == CAPS[-1]


def test_a_cap_that_fails_below_a_passing_larger_one_stops_the_ladder():
    # 10 ps moves 1 ps from 5 ps, 20 ps is back within 0.1 ps of 10 ps, and still does not pass
    found = runs([100, 100.05, 101.05, 101.1, 101.15])
    assert steps.largest_passing(CAPS, found) == 5 * PICO
    found = runs([100, 101.05, 101.1, 101.15, 101.2])
    assert steps.largest_passing(CAPS, found) == 0.0


@pytest.mark.parametrize("swap", [False, True])
def test_either_figure_alone_fails_a_cap_in_both_orders(swap):
    steady, moving = [100, 100.05, 100.1, 100.15, 100.2], [100, 100.05, 100.1, 101.1, 101.2]
    delays, slews = (moving, steady) if swap else (steady, moving)
    assert steps.largest_passing(CAPS, runs(delays, slews)) == 10 * PICO


def test_a_failed_bench_ends_the_passing_caps_below_it():
    assert steps.largest_passing(CAPS, runs([100, 100.05, None, 100.1, 100.1])) == 5 * PICO
    assert steps.largest_passing(CAPS, runs([None, 100, 100, 100, 100])) == 0.0


def test_a_ladder_that_does_not_double_is_refused():
    with pytest.raises(ValueError, match="halving"):
        steps.largest_passing([2.5 * PICO, 5 * PICO, 15 * PICO], runs([1, 1, 1]))
    with pytest.raises(ValueError):
        steps.largest_passing(CAPS, runs([1, 1, 1]))


# ---- choice of the rule ----------------------------------------------------
STEPS_LADDER = (5, 10, 20, 40)
RHO_LADDER = (25.0, 50.0, 100.0, 200.0)         # s/F


def test_the_most_generous_passing_pair_is_chosen():
    # 1 ns passes 40 ps, so 25 steps would do and 20 is the least on the ladder that passes
    # 400 fF passes 40 ps, so 100 s/F (40 ps) passes and 200 s/F (80 ps) does not
    points = [(1e-9, 1 * FEMTO, 40 * PICO), (10 * PICO, 400 * FEMTO, 40 * PICO), (1e-9, 400 * FEMTO, 80 * PICO)]
    assert steps.choose(points, 5 * PICO, STEPS_LADDER, RHO_LADDER) == (40, 100.0)
    # with 160 ps passing at 1 ns, 10 steps (100 ps) pass and 5 (200 ps) do not
    points[0], points[2] = (1e-9, 1 * FEMTO, 160 * PICO), (1e-9, 400 * FEMTO, 160 * PICO)
    assert steps.choose(points, 5 * PICO, STEPS_LADDER, RHO_LADDER) == (10, 100.0)


@pytest.mark.parametrize("swap", [False, True])
def test_the_tighter_of_two_cells_sets_each_branch_in_both_orders(swap):
    first = [(1.5e-9, 0.5 * FEMTO, 160 * PICO), (10 * PICO, 500 * FEMTO, 20 * PICO)]
    second = [(1.5e-9, 0.5 * FEMTO, 40 * PICO), (10 * PICO, 100 * FEMTO, 20 * PICO)]
    points = second + first if swap else first + second
    # 1.5 ns within 40 ps needs 37.5 steps; 500 fF within 20 ps allows 40 s/F
    assert steps.choose(points, 5 * PICO, STEPS_LADDER, RHO_LADDER) == (40, 25.0)


def test_a_point_where_no_cap_passed_keeps_the_floor():
    # 1 ns over 200 steps is exactly the floor, and 100 fF at 50 s/F too
    points = [(1e-9, 100 * FEMTO, 0.0)]
    assert steps.choose(points, 5 * PICO, (100, 200, 400), (25.0, 50.0, 100.0)) == (200, 50.0)


def test_a_branch_with_no_passing_value_is_off():
    points = [(1.5e-9, 500 * FEMTO, 5 * PICO)]
    found = steps.choose(points, 5 * PICO, STEPS_LADDER, RHO_LADDER)
    assert found == (math.inf, 0.0)
    assert steps.Rule("tt", 5 * PICO, *found).cap(1.5e-9, 500 * FEMTO) == 5 * PICO


def test_no_points_is_refused():
    with pytest.raises(ValueError):
        steps.choose([], 5 * PICO, STEPS_LADDER, RHO_LADDER)


# ---- cap of a point --------------------------------------------------------
@pytest.mark.parametrize("transition, load, cap", [
    (10 * PICO, 1 * FEMTO, 5 * PICO),            # floor
    (40 * PICO, 40 * FEMTO, 5 * PICO),           # both branches below the floor
    (1.5e-9, 1 * FEMTO, 75 * PICO),              # t / 20
    (10 * PICO, 500 * FEMTO, 50 * PICO),         # C x 100 s/F
    (1e-9, 600 * FEMTO, 60 * PICO),              # C branch over t branch
    (1.4e-9, 600 * FEMTO, 70 * PICO),            # t branch over C branch
])
def test_cap_at_hand_points(transition, load, cap):
    assert steps.Rule("tt", 5 * PICO, 20, 100.0).cap(transition, load) == pytest.approx(cap, rel=1e-12, abs=0)


# ---- study table -----------------------------------------------------------
def point(kind="combinational", transition=1500 * PICO, load=0.5 * FEMTO, delays=(256.0, 256.05, 256.1, 256.15, 256.2),
          slews=(148.0, 148.05, 148.1, 149.1, 149.5)):
    figures = [(delay * PICO, slew * PICO) if kind != "three_state_disable" else (delay * PICO,)
               for delay, slew in zip(delays, slews)]
    return study.Point("nand2_1", kind, "A", "Y", "rise", "B", transition, load, [], None, figures)


TABLE_STEPS = (10, 20, 40, 80, 160, 320)


def write_table(folder, corner="tt_025C_1v80", points=None, edit=None):
    points = points or [point(), point(transition=10 * PICO, load=166.636 * FEMTO),
                        point("three_state_disable", load=390.619 * FEMTO)]
    rows = [study.row_of(item, CAPS) for item in points]
    chosen = steps.choose(study.studied(rows), 5 * PICO, TABLE_STEPS, RHO_LADDER)
    header = {"command": "python -m lucap study steps", "run": "abc1234", "corner": corner, "floor_ps": 5.0,
              "caps_ps": [cap / PICO for cap in CAPS], "steps_ladder": [float(n) for n in TABLE_STEPS],
              "rho_ladder": list(RHO_LADDER), "steps_per_transition": float(chosen[0]),
              "seconds_per_farad": float(chosen[1])}
    text = study.table_text(header, rows)
    if edit:
        text = edit(text)
    path = steps.table_path(corner, folder)
    path.write_text(text)
    return path


def test_a_written_table_reads_back_as_its_rule(tmp_path):
    path = write_table(tmp_path)
    rule = steps.read(path, "tt_025C_1v80")
    # 1.5 ns passes 10 ps at 0.5 fF (160 steps), and 166.636 fF passes 10 ps (50 s/F) though the three-state
    # point of 390.619 fF alone would allow 100 s/F
    assert (rule.steps, rule.rho, rule.floor, rule.run) == (160, 50.0, 5 * PICO, "abc1234")
    assert rule.cap(1.5e-9, 0.5 * FEMTO) == pytest.approx(9.375 * PICO, rel=1e-6, abs=0)


def test_a_table_row_keeps_a_failed_bench_as_nan(tmp_path):
    failed = point()
    failed.figures[3] = None
    row = study.row_of(failed, CAPS)
    assert math.isnan(row["delay_ps"][3]) and math.isnan(row["slew_ps"][3]) and row["largest_ps"] == 10.0
    steps.read(write_table(tmp_path, points=[failed]), "tt_025C_1v80")


def test_a_missing_table_fails_naming_the_file(tmp_path):
    path = steps.table_path("tt_025C_1v80", tmp_path)
    with pytest.raises(InputError, match=re.escape(f"{path}: no step table for corner tt_025C_1v80")):
        steps.read(path, "tt_025C_1v80")


def test_a_corner_absent_from_the_tables_fails(tmp_path):
    write_table(tmp_path)
    steps.rule.cache_clear()
    with pytest.raises(InputError, match="ss_125C_1v60.toml: no step table"):
        steps.rule("ss_125C_1v60", tmp_path)
    steps.rule.cache_clear()


def test_a_table_of_another_corner_fails(tmp_path):
    path = write_table(tmp_path, edit=lambda text: text.replace('corner = "tt_025C_1v80"', 'corner = "nokit"'))
    with pytest.raises(InputError, match="tt_025C_1v80.toml: .*corner 'nokit'"):
        steps.read(path, "tt_025C_1v80")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("points = [", "points = ((", 1), "does not parse"),
    (lambda text: text[:len(text) // 2], "does not parse"),
    (lambda text: text.replace("seconds_per_farad = 50.0", "seconds_per_farad = 100.0"), "give steps_per_transition"),
    (lambda text: text.replace("steps_per_transition = 160.0", "steps_per_transition = 80.0"), "give steps"),
    (lambda text: text.replace("seconds_per_farad = 50.0", 'seconds_per_farad = "50"'), "not a number"),
    (lambda text: text.replace("largest_ps = 10.0", "largest_ps = 20.0", 1), "not the 20.0 ps written"),
    (lambda text: text.replace("256.05, ", "", 1), "not one per cap"),
    (lambda text: text.replace("floor_ps = 5.0", "floor_ps = -5.0"), "floor_ps is -5.0"),
    (lambda text: text.replace("caps_ps = [2.5, 5.0, 10.0, 20.0, 40.0]", "caps_ps = [2.5, 5.0, 15.0, 20.0, 40.0]"),
     "halving"),
    (lambda text: text.split("points = [")[0], "no points"),
])
def test_a_garbled_table_fails_naming_the_file(tmp_path, edit, says):
    path = write_table(tmp_path, edit=edit)
    with pytest.raises(InputError, match=f"{re.escape(str(path))}: .*{says}"):
        steps.read(path, "tt_025C_1v80")


def test_a_table_that_is_not_text_fails(tmp_path):
    path = steps.table_path("tt_025C_1v80", tmp_path)
    path.write_bytes(b"corner = \"tt\xff\"\n")
    with pytest.raises(InputError, match=re.escape(str(path))):
        steps.read(path, "tt_025C_1v80")


# ---- study summary ---------------------------------------------------------
def row(cell, transition, load, delays, slews=None, kind="combinational"):
    found = {"cell": cell, "kind": kind, "pin": "A", "output": "Y", "edge": "rise", "state": "B",
             "transition_ps": transition, "load_fF": load, "delay_ps": list(delays)}
    if slews:
        found["slew_ps"] = list(slews)
    found["largest_ps"] = steps.point_largest(found, CAPS) / PICO
    return found


@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_move_is_the_one_nearest_its_limit_in_both_orders(swap):
    # 0.15 ps on 20 ps is 1.5 limits; 1.5 ps on 1000 ps is 0.75 of its 2 ps limit, though the larger move
    near = row("inv_1", 10, 0.5, [20, 20.15, 20.15, 20.15, 20.15])
    far = row("buf_1", 1500, 100, [1000, 1001.5, 1001.5, 1001.5, 1001.5])
    rows = [far, near] if swap else [near, far]
    (move, share, ratio), found = study.worst(rows, "delay_ps", 1)
    assert found is near and move == pytest.approx(0.15 * PICO, rel=1e-6, abs=0) and ratio == pytest.approx(1.5)
    assert share == pytest.approx(0.0075)


def test_a_failed_bench_has_no_move_and_a_disable_point_no_slew():
    failed = row("ebufn_8", 10, 10, [30, math.nan, 30, 30, 30], kind="three_state_disable")
    assert study.moved(failed, "delay_ps", 1) is None and study.moved(failed, "slew_ps", 1) is None
    assert study.worst([failed], "delay_ps", 1) is None and failed["largest_ps"] == 0.0


def test_each_row_lies_on_its_own_tables_grid_corner():
    rows = [row("nand2_1", t, load, [50] * 5) for t in (10, 1500) for load in (0.5, 166.6)]
    rows += [row("mux2_4", t, load, [50] * 5) for t in (10, 1500) for load in (0.5, 536.5)]
    tables = study.axes(rows)
    assert [study.corner_of(item, tables) for item in rows] == [0, 1, 2, 3, 0, 1, 2, 3]


# ---- the characteriser's benches -------------------------------------------
def tran_step(bench):
    line, = [line for line in bench.commands if line.startswith("tran ")]
    return float(line.split()[1])


def test_table_benches_take_the_corners_rule(monkeypatch, ebufn_setup):
    from lucap import arcs
    from lucap.benches import EdgeKey

    rule = steps.Rule(ebufn_setup.corner.name, 5 * PICO, 20, 100.0)
    monkeypatch.setattr(steps, "rule", lambda corner: rule)
    key = EdgeKey("A", (("TE_B", 0),), True)
    loads = {"Z": 10 * FEMTO}
    assert tran_step(arcs.timing_bench(ebufn_setup, key, "Z", True, 10 * PICO, 1 * FEMTO, loads)) == 5 * PICO
    assert tran_step(arcs.timing_bench(ebufn_setup, key, "Z", True, 1.5e-9, 1 * FEMTO, loads)) == 75 * PICO
    assert tran_step(arcs.timing_bench(ebufn_setup, key, "Z", True, 1e-9, 390 * FEMTO, loads)) == 50 * PICO
    # a cap above the ramp gives way to the ramp
    ramp = tran_step(arcs.timing_bench(ebufn_setup, key, "Z", True, 10 * PICO, 390 * FEMTO, loads))
    assert ramp == pytest.approx(10 * PICO / 0.6, rel=1e-6, abs=0)
    assert tran_step(arcs.timing_bench(ebufn_setup, key, "Z", True, 1e-9, 390 * FEMTO, loads, 2.5 * PICO)) == 2.5 * PICO
    enable = arcs.three_state_bench(ebufn_setup, "TE_B", "Z", (("A", 1),), False, 1, True, 1e-9, 390 * FEMTO, loads)
    assert tran_step(enable) == 50 * PICO


def test_the_committed_tables_read():
    for path in sorted(steps.FOLDER.glob("*.toml")):
        rule = steps.read(path, path.stem)
        assert rule.floor == steps.FLOOR
    assert steps.table_path("tt_025C_1v80").is_file()
