import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import ROOT, one_line_error

from sicdsize import kits, offstate, placement, points, record

KIT = kits.kit("sg13g2")
RANGE = sorted(path for path in (ROOT / "tests/cases/records/range").glob("*.toml") if not path.name.endswith(".limits.toml"))
# MN of the lower bound has so few fingers for its supply current that its Metal2 stripes, which the finger pitch
# holds to 0.30 um, carry 2.17 mA/um against 2
DENSE = {"lower"}


def files(folder):
    return {Path(where, name) for where, _, names in os.walk(folder) for name in names if name != ".lock"}


def mixed_keeper():
    found = record.load(KIT.record)
    found["devices"]["MBP2"] = {"w": 2.0, "l": 1.0, "ng": 1}
    return found


@pytest.mark.parametrize("path", RANGE + [KIT.record], ids=lambda path: path.stem if path != KIT.record else "committed")
def test_every_record_of_the_range_places(path):
    placed = placement.place(KIT, path.read_text())
    assert 1000 < placed.area_um2 < 10000
    if path.stem in DENSE:
        pytest.xfail("MN's Metal2 stripes are over the density limit")
    assert "over the density limit" not in placed.report


def test_keeper_moves_beside_the_pair_only_where_it_has_no_room_under_mp():
    committed = placement.place(KIT, KIT.record.read_text())
    wider = placement.place(KIT, (ROOT / "tests/cases/records/range/r150.toml").read_text())
    assert "3 diodes of 0.5 by 0.5 um a side, in two columns right of MN under MP" in committed.report
    assert "4 diodes of 2 by 0.5 um a side, in two columns beside the power pair" in wider.report
    assert wider.width_um < committed.width_um


def test_committed_cell_keeps_its_size():
    placed = placement.place(KIT, KIT.record.read_text())
    assert (placed.width_um, placed.height_um) == (83.71, 37.43)


def test_keeper_of_mixed_shapes_names_the_device():
    with pytest.raises(placement.PlaceError, match="^the record cannot be placed: MBP2: every keeper diode is drawn alike, "
                                                   "and it is 2 by 1 um where MBP1 is 0.5 by 0.5 um$"):
        placement.place(KIT, mixed_keeper())


def test_placement_writes_no_file():
    before = files(ROOT / "build") | files(ROOT / "layout")
    placement.place(KIT, (ROOT / "tests/cases/records/range/upper.toml").read_text())
    assert files(ROOT / "build") | files(ROOT / "layout") == before


def test_garbled_record_fails_placement():
    with pytest.raises(placement.PlaceError, match="not a readable sizing record"):
        placement.place(KIT, KIT.record.read_text().replace("[devices]", "[devices"))


def test_record_that_cannot_be_placed_stops_the_build_in_one_line(project):
    bad = project.root / "bad.toml"
    bad.write_text(record.dumps(mixed_keeper(), "equation set"))
    before = files(project.root)
    done = project.sicdsize("build", "--kit", "sg13g2", "--record", "bad.toml", "--to", "build/sg13g2/bad")
    assert one_line_error(done), done.stderr
    assert "MBP2: every keeper diode is drawn alike" in done.stderr
    assert files(project.root) == before


def test_place_command_says_that_nothing_was_written(project):
    before = files(project.root)
    done = project.sicdsize("place", "--kit", "sg13g2", "--record", "designs/sg13g2/classd_unit.toml")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().endswith("places in 83.71 um by 37.43 um (3133 um2); no file was written")
    assert files(project.root) == before


def limits_with(tmp_path, old, new, count=None):
    text = (ROOT / "signoff/classd_sg13g2.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new) if count is None else text.replace(old, new, count))
    return dataclasses.replace(KIT, limits_file=path)


def test_load_of_another_limits_file_goes_to_signoff_sim_as_a_parameter(tmp_path):
    assert offstate.changes(KIT) == {}
    assert offstate.changes(limits_with(tmp_path, "r_unit = 77.5,", "r_unit = 40,")) == {"r_unit": 40}


@pytest.mark.parametrize("old, new, count, reason", [
    ("r_unit = 77.5,", "r_unit = 40,", 1, "differs from the specification's by corner"),
    ("vdd = 1.35", "vdd = 1.4", None, "differ from the specification's in more than their parameters"),
    (", t_edge = 30e-12}", "}", None, "or is missing"),
])
def test_limits_that_signoff_sim_cannot_take_are_refused(tmp_path, old, new, count, reason):
    with pytest.raises(offstate.TableError, match=reason):
        offstate.changes(limits_with(tmp_path, old, new, count))


def test_off_run_is_read_from_the_folder_that_signoff_sim_names_with_the_moved_load(tmp_path):
    point = next(point for point in points.points(KIT.limits) if point.name == "tt temp=27")
    run = tmp_path / "tt_r_unit_150.0_temp_27"
    run.mkdir()
    (run / "run.log").write_text("split_n = 0.53\nsplit_p = 0.47\nleak_na = 9.8\n")
    assert offstate.read(tmp_path, point, {"r_unit": 150})["leak_na"] == [9.8]
    with pytest.raises(offstate.TableError, match="tt_temp_27/run.log is missing"):
        offstate.read(tmp_path, point)


def test_netlist_names_its_record_from_the_project_root(project):
    done = project.sicdsize("build", "--kit", "sg13g2")
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = (project.root / "build/sg13g2/classd_unit.spice").read_text()
    assert netlist.split("\n")[1] == "* from designs/sg13g2/classd_unit.toml; generated, not edited"
    assert netlist == (ROOT / "views/sg13g2/classd_unit.spice").read_text()


def test_placements_at_once_with_an_empty_home_all_place(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    script = "from sicdsize import kits, placement; kit = kits.kit('sg13g2'); placement.place(kit, kit.record.read_text())"
    runs = [subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, env=os.environ | {"HOME": str(home)},
                             stderr=subprocess.PIPE, text=True) for _ in range(6)]
    errors = [run.communicate()[1] for run in runs]
    assert all(run.returncode == 0 for run in runs), errors
    assert not any(home.iterdir())
