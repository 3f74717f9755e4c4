import re
from pathlib import Path

import pytest
from conftest import one_line_error

from sicdsize import kits, offstate, points

ROOT = Path(__file__).resolve().parent.parent
LOG = ROOT / "tests/cases/offstate/run_log.txt"
KIT = kits.kit("sg13g2")


def runs(tmp_path, change=lambda name, text: text):
    for point in points.points(KIT.limits):
        folder = tmp_path / re.sub(r"[^\w.+-]", "_", point.name)
        folder.mkdir()
        (folder / "run.log").write_text(change(point.name, LOG.read_text()))
    return tmp_path


def test_table_has_every_point(tmp_path):
    text = offstate.render(KIT, runs(tmp_path))
    assert "| fast_cold temp=27 | ff | 1.65 | 27 | 0.532 / 0.532 | 153.1 |" in text
    assert "20 mismatch samples" in text


@pytest.mark.parametrize("pair", [("1.2e+02", "1.9e+02"), ("1.9e+02", "1.2e+02")])
def test_larger_supply_current_of_the_two_runs(tmp_path, pair):
    twice = lambda name, text: text.replace("leak_na = 1.5305744933e+02", f"leak_na = {pair[0]}\nleak_na = {pair[1]}")
    assert "| 190.0 |" in offstate.render(KIT, runs(tmp_path, twice))


def test_missing_run_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "fs_temp_85" / "run.log").unlink()
    with pytest.raises(offstate.TableError):
        offstate.render(KIT, folder)


@pytest.mark.parametrize("garble", [lambda text: text.replace("leak_na = 1.5305744933e+02", "leak_na = nan?"),
                                    lambda text: text.replace("split_n", "split_x"), lambda text: ""])
def test_garbled_run_fails(tmp_path, garble):
    with pytest.raises(offstate.TableError):
        offstate.render(KIT, runs(tmp_path, lambda name, text: garble(text) if name == "tt" else text))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN"])
def test_current_that_is_not_finite_fails(tmp_path, word):
    folder = runs(tmp_path, lambda name, text: text.replace("leak_na = 1.5305744933e+02", f"leak_na = {word}") if name == "sf temp=85" else text)
    with pytest.raises(offstate.TableError, match=rf"sf_temp_85/run.log: leak_na = {word} is not a finite number"):
        offstate.render(KIT, folder)


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_offstate_command_names_the_file_and_the_value(project, word):
    done = project.sicdsize("offstate", "--kit", "sg13g2", tools="signoff_nan", LEAK=word)
    assert one_line_error(done), done.stderr
    assert f"classd_sg13g2.sim.off/spec/off/tt/run.log: leak_na = {word} is not a finite number" in done.stderr
    assert not (project.root / "doc/offstate_sg13g2.md").exists()
