import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import ROOT, one_line_error

from sicdsize import characterise, kits, record, sizing

KIT = kits.kit("sg13g2")
LIMITS = ROOT / "signoff/classd_sg13g2.limits.toml"
RANGE = ROOT / "tests/cases/records/range"


def quiet(text):
    pass


def files(project):
    return {Path(folder, name) for folder, _, names in os.walk(project.root) for name in names if name != ".lock"}


def refused(project, *words):
    """The command's one line of error, after checking that it left no file behind. The silent ngspice makes a
    command that wrongly goes ahead fail at once rather than characterise."""
    before = files(project)
    done = project.sicdsize(*words, tools="silent")
    assert one_line_error(done), done.stdout + done.stderr
    assert files(project) == before
    return done.stderr


# options a command does not take
@pytest.mark.parametrize("command, option, value, takes", [
    ("build", "limits", "signoff/classd_sg13g2.limits.toml", "--record, --to"),
    ("build", "output", "out.toml", "--record, --to"),
    ("characterise", "record", "designs/sg13g2/classd_unit.toml", "--limits"),
    ("characterise", "set", "taper=4", "--limits"),
    ("size", "to", "out", "--limits, --output, --set"),
    ("report", "set", "taper=4", "--limits, --output, --record, --to"),
    ("offstate", "to", "out", "no option beside --kit"),
])
def test_option_that_the_command_does_not_take(project, command, option, value, takes):
    error = refused(project, command, "--kit", "sg13g2", f"--{option}", value)
    assert f"{command} takes no --{option}; it takes {takes}" in error


# --limits
def no_corners(project):
    text = LIMITS.read_text()
    path = project.root / "no_corners.toml"
    path.write_text(text[text.index("[[spec]]"):])
    return path.name


@pytest.mark.parametrize("command, output", [("characterise", []), ("size", ["--output", "out.toml"]),
                                             ("report", ["--output", "out.md"])])
@pytest.mark.parametrize("case, said", [("missing", "no such limits file"), ("folder", "is a folder"),
                                        ("no corners", "[[corner]]")])
def test_bad_limits_file(project, command, output, case, said):
    path = {"missing": "nothere.toml", "folder": "signoff", "no corners": no_corners(project)}[case]
    error = refused(project, command, "--kit", "sg13g2", "--limits", path, *output)
    assert said in error


# --record and --to
@pytest.mark.parametrize("command", ["build", "report"])
@pytest.mark.parametrize("path, said", [("nothere.toml", "no sizing record"),
                                        ("signoff/classd_sg13g2.limits.toml", "starts with the line that says it is generated")])
def test_bad_record(project, command, path, said):
    error = refused(project, command, "--kit", "sg13g2", "--record", path)
    assert said in error


@pytest.mark.parametrize("command", ["build", "report"])
@pytest.mark.parametrize("folder", ["Makefile", ".", "designs", "signoff/", "doc", "views", "./tests"])
def test_refused_views_folder(project, command, folder):
    said = "is a file, not a folder" if folder == "Makefile" else "the views go in a folder of their own"
    assert said in refused(project, command, "--kit", "sg13g2", "--to", folder)


def test_build_into_another_folder(project):
    done = project.sicdsize("build", "--kit", "sg13g2", "--record", str(RANGE / "mp_long.toml"), "--to", "out")
    assert done.returncode == 0, done.stdout + done.stderr
    assert {path.name for path in (project.root / "out").iterdir()} >= {"classd_unit.spice", "classd_unit.gds"}
    assert "w='525u' l='0.25u' ng='105'" in (project.root / "out/classd_unit.spice").read_text()
    assert not list((project.root / "build").rglob("classd_unit.*"))


# --set
@pytest.mark.parametrize("words", [["taper4"], ["beta=2"], ["taper=3", "taper=4"], ["taper=four"], ["keeper_count=2.5"],
                                   ["taper=6.5"]])
def test_bad_set_on_the_command_line(project, words):
    options = [word for given in words for word in ("--set", given)]
    error = refused(project, "size", "--kit", "sg13g2", "--output", "out.toml", *options)
    assert f"--set {words[-1]}:" in error


@pytest.mark.parametrize("words, said", [
    (["taper4"], "give NAME=VALUE"),
    (["=4"], "give NAME=VALUE"),
    (["taper="], "give NAME=VALUE"),
    (["edge_ps=50"], "edge_ps is not searched"),
    (["taper=3", "taper=4"], "taper is given twice"),
    (["taper=four"], "four is not a number"),
    (["keeper_count=2.5"], "2.5 is not a whole number"),
    (["keeper_count=three"], "three is not a whole number"),
    (["taper=nan"], "taper lies from 3 to 6"),
    (["taper=inf"], "taper lies from 3 to 6"),
])
def test_given_refuses(words, said):
    with pytest.raises(sizing.SizingError, match=re.escape(said)):
        sizing.given(KIT, words)


@pytest.mark.parametrize("name, low, high", KIT.search, ids=[name for name, _, _ in KIT.search])
def test_given_bounds(name, low, high):
    whole = name in sizing.COUNTS
    for value in (low, high):
        found = sizing.given(KIT, [f"{name}={value}"])
        assert found == {name: value} and isinstance(found[name], int) == whole
    below = low - 1 if whole else math.nextafter(low, -math.inf)
    above = high + 1 if whole else math.nextafter(high, math.inf)
    for value in (below, above):
        with pytest.raises(sizing.SizingError, match="lies from"):
            sizing.given(KIT, [f"{name}={value!r}"])


def test_given_takes_several():
    assert sizing.given(KIT, ["taper=3", "keeper_count=4", "mp_length=0.25"]) == {"taper": 3.0, "keeper_count": 4, "mp_length": 0.25}
    assert sizing.given(KIT, []) == {}


# record header
def test_header_repeats_the_options():
    entry = {"kit": "sg13g2", "cell": "classd_unit"}
    assert record.dumps(entry, "equation set").startswith("# Generated by `sicdsize size --kit sg13g2` (equation set);")
    assert record.dumps(entry, "equation set", "--set taper=3").startswith(
        "# Generated by `sicdsize size --kit sg13g2 --set taper=3` (equation set);")


# characterisation cache key
def edited(tmp_path, old, new, count=0):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "edited.limits.toml"
    path.write_text(text.replace(old, new, count or -1))
    return dataclasses.replace(KIT, limits_file=path)


def test_cache_shared_across_loads(tmp_path):
    assert characterise.digest(edited(tmp_path, "r_unit = 77.5", "r_unit = 150")) == characterise.digest(KIT)
    assert characterise.digest(dataclasses.replace(KIT, limits_file=RANGE / "r40.limits.toml")) == characterise.digest(KIT)


def test_cache_ignores_the_file_bytes(tmp_path):
    kit = edited(tmp_path, 'kind = "analog"', '# a comment\nkind = "analog"')
    assert characterise.digest(kit) == characterise.digest(KIT)
    moved = dataclasses.replace(KIT, record_file=tmp_path / "a.toml", views_folder=tmp_path)
    assert characterise.digest(moved) == characterise.digest(KIT)


@pytest.mark.parametrize("old, new", [("vdd = 1.35", "vdd = 1.4"), ("temp = 85", "temp = 100"), ("fc = 2.4e9", "fc = 2.0e9")])
def test_cache_follows_a_corner(tmp_path, old, new):
    assert characterise.digest(edited(tmp_path, old, new, count=1)) != characterise.digest(KIT)


def test_cache_shared_with_set_variables():
    held = {name: high for name, _, high in KIT.search}
    assert characterise.digest(dataclasses.replace(KIT, **held)) == characterise.digest(KIT)
    assert characterise.digest(dataclasses.replace(KIT, beta=2.5)) != characterise.digest(KIT)


# sizing with held variables
@pytest.fixture(scope="module")
def tables():
    return characterise.characterise(KIT, say=quiet)


def test_held_keeper_that_misses_is_written(tables):
    kit = dataclasses.replace(KIT, limits_file=RANGE / "r40.limits.toml", keeper_count=4, keeper_w=2.0, keeper_l=0.5, mp_length=0.13)
    said = []
    found = sizing.size(kit, tables, say=said.append)
    assert any(line.startswith("keeper held by --set misses") for line in said), said
    keepers = {name: device for name, device in found["devices"].items() if name.startswith("MB")}
    assert sorted(keepers) == ["MBN1", "MBN2", "MBN3", "MBN4", "MBP1", "MBP2", "MBP3", "MBP4"]
    assert all((device["w"], device["l"]) == (2.0, 0.5) for device in keepers.values())


def test_held_keeper_that_holds_says_no_miss(tables):
    said = []
    sizing.size(dataclasses.replace(KIT, keeper_count=3, keeper_w=0.5, keeper_l=0.5), tables, say=said.append)
    assert not any("misses" in line for line in said), said


def test_uncharacterised_keeper_shape(tmp_path):
    output = tmp_path / "out.toml"
    done = subprocess.run([sys.executable, "-m", "sicdsize", "size", "--kit", "sg13g2", "--set", "keeper_w=1.5", "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    assert one_line_error(done), done.stdout + done.stderr
    assert "no characterised keeper diode is 1.5 by any um; the shapes are: 0.5x0.5, 0.5x1, 1x0.5, 1x1, 2x0.5, 2x1" in done.stderr
    assert not output.exists()


def leak_tables():
    return {"tt": {"leak": {f"{kind}_{length}": {} for kind in "np" for length in ("0.13", "0.18", "0.25", "0.5")},
                   "keeper": {"0.5x0.5": {}}}}


def test_mp_takes_the_next_length_when_no_keeper_fits(monkeypatch):
    tried = []

    def trial(kit, tables, say):
        tried.append(kit.mp_length)
        if kit.mp_length < 0.25:
            raise sizing.KeeperError("no keeper holds the split")
        return {"mp_length": kit.mp_length}

    monkeypatch.setattr(sizing, "_size", trial)
    said = []
    assert sizing.size(KIT, leak_tables(), say=said.append) == {"mp_length": 0.25}
    assert tried == [0.13, 0.18, 0.25]
    assert len(said) == 2 and all("trying the next length" in line for line in said)


def test_mp_search_stops_at_another_error(monkeypatch):
    tried = []

    def trial(kit, tables, say):
        tried.append(kit.mp_length)
        raise (sizing.KeeperError if kit.mp_length < 0.18 else sizing.SizingError)(f"fails at {kit.mp_length}")

    monkeypatch.setattr(sizing, "_size", trial)
    with pytest.raises(sizing.SizingError, match=r"^no length of MP sizes the cell; MP at 0.13 um: fails at 0.13, and MP at 0.18 um"):
        sizing.size(KIT, leak_tables(), say=quiet)
    assert tried == [0.13, 0.18]


def test_held_mp_length_is_tried_alone(monkeypatch):
    tried = []

    def trial(kit, tables, say):
        tried.append(kit.mp_length)
        raise sizing.KeeperError("no keeper holds the split")

    monkeypatch.setattr(sizing, "_size", trial)
    with pytest.raises(sizing.KeeperError):
        sizing.size(dataclasses.replace(KIT, mp_length=0.18), leak_tables(), say=quiet)
    assert tried == [0.18]


# records of the load range and the bounds
@pytest.mark.parametrize("path", sorted(set(RANGE.glob("*.toml")) - set(RANGE.glob("*.limits.toml"))), ids=lambda path: path.stem)
def test_range_record_is_what_its_command_writes(tmp_path, path):
    first, rest = path.read_text().split("\n", 1)
    words = re.search(r"`sicdsize (.*?)`", first).group(1).split()
    place = words.index("--output") + 1
    output = tmp_path.resolve() / path.name
    words[place], shown = str(output), words[place]
    done = subprocess.run([sys.executable, "-m", "sicdsize", *words], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    written_first, written_rest = output.read_text().split("\n", 1)
    assert written_rest == rest
    assert written_first == first.replace(f"--output {shown}", f"--output {output}")
