# ----------------------------------------------------------------------------
# test_corners.py : corner names, nearest kit Liberty and extrapolation
# ----------------------------------------------------------------------------
import json
import re
from types import SimpleNamespace

import pytest

from conftest import write_text
from lucap import cli, libparse, report
from lucap.circuit import Setup
from lucap.engine.timing import Timing
from lucap.errors import InputError, SetupError
from lucap.kit import Kit, nearest_liberty, parse_corner, read_cell_list
from lucap.logic import Logic

CELL_LIST = """\
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["tt_025C_1v80"]
cells    = ["inv_1"]
"""
GARBLED = ["tt_025C_1v8", "tt_25C_1v80", "tt_025C_01v80", "TT_025C_1v80", "tt_025c_1v80", "tt_025C_1.80",
           "tt_-40C_1v80", "tt_n00C_1v80", "025C_1v80", "tt__025C_1v80", "tt_025C", "tt_025C_1v80_ccsnoise",
           " tt_025C_1v80", ""]


def shipped_on_disk(kit):
    """The corners of the kit's Liberty files, read from the folder apart from the code under test."""
    prefix = f"{kit.library}__"
    return sorted(path.name[len(prefix):-len(".lib")] for path in (kit.reference / "lib").glob(f"{prefix}*.lib")
                  if not path.name.endswith("_ccsnoise.lib"))


def names_every_shipped_corner(text, kit):
    return all(name in text for name in shipped_on_disk(kit))


# ---- parsing ---------------------------------------------------------------
@pytest.mark.parametrize("name, parts", [
    ("tt_025C_1v80", ("tt", 25.0, 1.80)),
    ("ss_125C_1v60", ("ss", 125.0, 1.60)),
    ("ff_n40C_1v95", ("ff", -40.0, 1.95)),
    ("tt_100C_1v80", ("tt", 100.0, 1.80)),
    ("ss_n40C_1v44", ("ss", -40.0, 1.44)),
    ("tt_mm_025C_1v80", ("tt_mm", 25.0, 1.80)),
])
def test_a_name_gives_its_section_temperature_and_supply(name, parts):
    assert parse_corner(name) == parts


@pytest.mark.parametrize("name, header, reference", [
    ("tt_025C_1v80", "tt_025C_1v80", "tt_025C_1v80"),
    ("ss_125C_1v60", "ss_100C_1v60", None),
    ("ff_n40C_1v95", "ff_n40C_1v95", "ff_n40C_1v95"),
    ("tt_100C_1v80", "tt_100C_1v80", "tt_100C_1v80"),
])
def test_the_kit_resolves_a_name(kit, name, header, reference):
    corner = kit.corner(name)
    assert (corner.name, corner.section, corner.temp, corner.vdd) == (name, *parse_corner(name))
    assert (corner.header, corner.reference) == (header, reference)
    assert corner.header_file == f"sky130_fd_sc_hd__{header}.lib"
    assert corner.reference_file == (None if reference is None else f"sky130_fd_sc_hd__{reference}.lib")


def test_the_three_corners_keep_their_figures(kit):
    assert [(corner.section, corner.vdd, corner.temp) for corner in
            map(kit.corner, ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"))] == \
        [("tt", 1.80, 25.0), ("ss", 1.60, 125.0), ("ff", 1.95, -40.0)]


def test_the_shipped_corners_leave_out_the_noise_files(kit):
    assert kit.shipped_corners == shipped_on_disk(kit)
    assert "ff_n40C_1v95_ccsnoise" not in kit.shipped_corners


# ---- refused names ---------------------------------------------------------
@pytest.mark.parametrize("name", GARBLED)
def test_a_garbled_name_is_refused(name):
    with pytest.raises(InputError) as caught:
        parse_corner(name)
    assert caught.value.exit_code == 2


@pytest.mark.parametrize("name", GARBLED[:4])
def test_the_kit_refuses_a_garbled_name_naming_its_corners(kit, name):
    with pytest.raises(InputError) as caught:
        kit.corner(name)
    assert f"'{name}'" in str(caught.value) and names_every_shipped_corner(str(caught.value), kit)


def test_a_misspelled_name_is_given_the_kit_spelling():
    with pytest.raises(InputError, match="spelled tt_025C_1v80"):
        parse_corner("tt_25C_1v80")
    with pytest.raises(InputError, match="spelled tt_000C_1v80"):
        parse_corner("tt_n00C_1v80")


def test_a_process_without_a_model_section_is_refused(kit):
    with pytest.raises(InputError) as caught:
        kit.corner("nokit_025C_1v80")
    assert "no section 'nokit'" in str(caught.value) and names_every_shipped_corner(str(caught.value), kit)
    assert caught.value.exit_code == 2


def stand_in_kit(tmp_path, kit, section):
    """A kit root whose combined model library lacks one section; every other file is linked."""
    reference = tmp_path / "sky130A" / "libs.ref"
    reference.parent.mkdir(parents=True)
    reference.symlink_to(kit.reference.parent)
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    for entry in kit.models.parent.iterdir():
        if entry.name != kit.models.name:
            (combined / entry.name).symlink_to(entry)
    text = kit.models.read_text()
    cut = re.sub(rf"^\.lib {section}\n.*?^\.endl {section}\n", "", text, count=1, flags=re.M | re.S)
    assert cut != text
    (combined / kit.models.name).write_text(cut)
    return Kit(root=tmp_path)


def test_a_section_that_the_model_library_lacks_is_refused(tmp_path, kit):
    lacking = stand_in_kit(tmp_path, kit, "ff")
    assert lacking.corner("tt_025C_1v80").header == "tt_025C_1v80"
    assert lacking.corner("ff_mm_n40C_1v95").section == "ff_mm"
    with pytest.raises(InputError) as caught:
        lacking.corner("ff_n40C_1v95")
    assert "no section 'ff'" in str(caught.value) and names_every_shipped_corner(str(caught.value), kit)
    assert caught.value.exit_code == 2


def test_the_cell_list_refuses_a_garbled_corner_naming_the_kit_corners(tmp_path, kit):
    path = write_text(tmp_path / "cells.toml", CELL_LIST.replace('"tt_025C_1v80"', '"tt_025C_1v8"'))
    with pytest.raises(InputError) as caught:
        read_cell_list(path)
    assert str(caught.value).startswith(f"{path}: corner 'tt_025C_1v8' ")
    assert names_every_shipped_corner(str(caught.value), kit)


@pytest.mark.parametrize("listed, option", [
    ("nokit_025C_1v80", None), ("tt_025C_1v8", None), ("tt_025C_1v80", "nokit_025C_1v80"),
    ("tt_025C_1v80", "tt_25C_1v80"),
], ids=["listed nokit", "listed garbled", "option nokit", "option misspelled"])
def test_characterise_refuses_a_bad_corner_with_exit_2(tmp_path, capsys, kit, listed, option):
    cells = write_text(tmp_path / "cells.toml", CELL_LIST.replace("tt_025C_1v80", listed))
    out = tmp_path / "out"
    argv = ["characterise", str(cells), "--out", str(out), "--jobs", "1"] + (["--corner", option] if option else [])
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert (option or listed) in err and names_every_shipped_corner(err, kit)
    assert not out.exists()


def test_merge_refuses_a_bad_corner_with_exit_2(tmp_path, capsys, kit):
    cells = write_text(tmp_path / "cells.toml", CELL_LIST)
    assert cli.main(["merge", str(cells), "--corner", "nokit_025C_1v80", "--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert "nokit" in err and names_every_shipped_corner(err, kit)


def test_the_step_study_refuses_a_bad_corner_with_exit_2(tmp_path, capsys, kit):
    cells = write_text(tmp_path / "cells.toml", CELL_LIST)
    argv = ["study", "steps", str(cells), "--corner", "nokit_025C_1v80", "--out", str(tmp_path / "out"),
            "--jobs", "1", "--tables", str(tmp_path / "tables")]
    assert cli.main(argv) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


# ---- nearest shipped file --------------------------------------------------
@pytest.mark.parametrize("name, header", [
    ("tt_025C_1v60", "tt_025C_1v80"),
    ("sf_025C_1v80", "tt_025C_1v80"),
    ("fs_090C_1v80", "tt_100C_1v80"),
    ("ss_030C_1v60", "ss_100C_1v60"),
    ("ss_125C_1v60", "ss_100C_1v60"),
    ("ss_n40C_1v44", "ss_n40C_1v44"),
], ids=["tt at 1v60", "sf", "fs", "ss tie", "ss 125C", "shipped"])
def test_the_kit_header_file(kit, name, header):
    corner = kit.corner(name)
    assert corner.header == header
    assert corner.reference == (name if name == header else None)


@pytest.mark.parametrize("order", [1, -1], ids=["as listed", "reversed"])
@pytest.mark.parametrize("shipped, name, header", [
    (["ss_100C_1v40", "ss_100C_1v60"], "ss_100C_1v48", "ss_100C_1v40"),
    (["ss_100C_1v40", "ss_100C_1v60"], "ss_100C_1v52", "ss_100C_1v60"),
    (["ss_n40C_1v60", "ss_100C_1v60"], "ss_020C_1v60", "ss_n40C_1v60"),
    (["ss_n40C_1v60", "ss_100C_1v60"], "ss_040C_1v60", "ss_100C_1v60"),
    (["ss_n40C_1v60", "ss_100C_1v60"], "ss_030C_1v60", "ss_100C_1v60"),
    (["ss_100C_1v40", "ss_n40C_1v60"], "ss_100C_1v55", "ss_n40C_1v60"),
    (["ss_100C_1v60", "tt_025C_1v80"], "ss_025C_1v80", "ss_100C_1v60"),
    (["ff_n40C_1v95", "tt_025C_1v80", "tt_100C_1v80"], "sf_090C_1v95", "tt_100C_1v80"),
    (["ss_n40C_1v40", "ss_n40C_1v60"], "ss_n40C_1v50", "ss_n40C_1v40"),
], ids=["lower supply nearer", "upper supply nearer", "colder nearer", "hotter nearer", "tie to the hotter",
        "supply before temperature", "process before supply", "tt for a process without a file",
        "supply tie to the lower"])
def test_the_nearest_file_rule(shipped, name, header, order):
    assert nearest_liberty(name, shipped[::order]) == header


def test_no_file_of_the_process_or_tt_fails():
    with pytest.raises(SetupError, match="no Liberty of process sf or tt"):
        nearest_liberty("sf_025C_1v80", ["ss_100C_1v60", "ff_n40C_1v95"])


# ---- extrapolation ---------------------------------------------------------
@pytest.mark.parametrize("name, extrapolated", [
    ("tt_n40C_1v80", False), ("tt_125C_1v80", False), ("tt_n41C_1v80", True), ("tt_126C_1v80", True),
])
def test_a_temperature_outside_minus_40_to_125_is_extrapolated(kit, name, extrapolated):
    assert kit.corner(name).extrapolated is extrapolated


def inverter_result(corner):
    """A cell result of inv_1 at a corner with no edges, fits or arcs, for the reports."""
    cell = SimpleNamespace(name="sky130_fd_sc_hd__inv_1", inputs=["A"], outputs=["Y"])
    logic = Logic(["A"], ["Y"], {(0,): {"Y": 1}, (1,): {"Y": 0}})
    return SimpleNamespace(setup=SimpleNamespace(cell=cell, corner=corner, circuits=()), logic=logic,
                           transition=0.282311e-9, loads={"Y": 5e-15}, other_loads={"Y": 14e-15}, summaries={}, outputs={}, records=[],
                           fits={}, arcs=[], arc_misses=[], unseen=False)



@pytest.mark.parametrize("name, marked", [
    ("tt_n40C_1v80", False), ("tt_125C_1v80", False), ("tt_n41C_1v80", True), ("tt_126C_1v80", True),
])
def test_the_reports_and_the_liberty_mark_an_extrapolated_corner(kit, name, marked):
    corner = kit.corner(name)
    record = report.cell_record(inverter_result(corner), "r1")
    assert record["extrapolated"] is marked and record["temperature_C"] == corner.temp
    text = report.cell_text(record)
    run = report.run_lines(corner, "r1", Timing(), {}, [inverter_result(corner)])
    comments = cli.corner_comments(corner)
    line = f"temperature {corner.temp:g} C lies outside -40 to 125 C: every figure is extrapolated"
    assert (line in text.splitlines()) is marked and (line in run) is marked
    assert any(f"Temperature {corner.temp:g} C lies outside" in comment for comment in comments) is marked


# ---- the kit file named ----------------------------------------------------
@pytest.mark.parametrize("name, header, reference", [
    ("tt_025C_1v80", "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ss_125C_1v60", "sky130_fd_sc_hd__ss_100C_1v60.lib", None),
])
def test_the_reports_and_the_liberty_name_the_kit_file(kit, name, header, reference):
    corner = kit.corner(name)
    record = report.cell_record(inverter_result(corner), "r1")
    assert (record["kit_liberty"], record["kit_reference"]) == (header, reference)
    assert json.loads(json.dumps(record))["kit_reference"] == reference
    lines = report.cell_text(record).splitlines()
    run = report.run_lines(corner, "r1", Timing(), {}, [inverter_result(corner)])
    for found in (lines, run):
        [line] = [line for line in found if line.startswith("header and grids from")]
        assert header in line and (f"as the kit ships none of {name}" in line) is (reference is None)
    [comment] = [comment for comment in cli.corner_comments(corner) if "kit Liberty" in comment]
    assert header in comment and ("no kit comparison" in comment) is (reference is None)


class StandInPool:
    def __init__(self, run_root, cache, jobs):
        self.cache, self.timing, self.spent = cache, Timing(), {}

    def ngspice_version(self):
        return "ngspice-45"

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.cache.close()


@pytest.fixture
def ss_run(tmp_path, monkeypatch, kit, ebufn, ebufn_result):
    """The files that characterise writes for ebufn_8 at ss_125C_1v60, with the engine stood in."""
    import lucap.characterise
    import lucap.engine.pool
    corner = kit.corner("ss_125C_1v60")
    result = ebufn_result()
    result.setup = Setup(kit, ebufn, corner, kit.header(corner))
    result.ok, result.error = True, ""
    monkeypatch.setattr(lucap.engine.pool, "Pool", StandInPool)
    monkeypatch.setattr(lucap.characterise, "characterise", lambda kit, cells, corners, pool, unseen=(): [result])
    monkeypatch.setattr(report, "write_cell", lambda folder, result, run, generated=None, liberty_sha256=None: None)
    cells = write_text(tmp_path / "cells.toml", CELL_LIST.replace("tt_025C_1v80", "ss_125C_1v60")
                       .replace("inv_1", "ebufn_8"))
    out = tmp_path / "out"
    assert cli.main(["characterise", str(cells), "--out", str(out), "--jobs", "1", "--run", "r1"]) == 0
    return out / "cells" / "ss_125C_1v60" / f"{ebufn.name}.lib", out / "reports" / "ss_125C_1v60" / "run.txt"


def test_a_corner_without_its_own_file_names_the_file_used(ss_run):
    library, run = ss_run
    text = library.read_text()
    assert ("/* Header and grids are read from the kit Liberty sky130_fd_sc_hd__ss_100C_1v60.lib, the nearest "
            "that the kit ships, so this corner has no kit comparison. */") in text
    assert ("header and grids from sky130_fd_sc_hd__ss_100C_1v60.lib, the nearest kit Liberty, as the kit ships "
            "none of ss_125C_1v60") in run.read_text().splitlines()


def test_the_liberty_header_names_the_corner_not_the_file_it_read(ss_run):
    library, _ = ss_run
    group = libparse.parse(library.read_text())
    assert group.args == ["lucap_ss_125C_1v60"]
    assert group.attributes["default_operating_conditions"] == "ss_125C_1v60"
    assert float(group.attributes["nom_temperature"]) == 125.0 and float(group.attributes["nom_voltage"]) == 1.6
    assert [condition.args[0] for condition in group.all("operating_conditions")] == ["ss_125C_1v60"]
    conditions = group.find("operating_conditions", "ss_125C_1v60")
    assert conditions.number("temperature") == 125.0 and conditions.number("voltage") == 1.6
    assert {args[0]: float(args[1]) for args in group.complex["voltage_map"]} == \
        {"VPWR": 1.6, "VGND": 0.0, "VPB": 1.6, "VNB": 0.0}
    assert "ss_100C_1v60" not in libparse.header_text(library.read_text()).split("*/")[-1]
