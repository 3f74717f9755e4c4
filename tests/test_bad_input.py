import os
import re
import shutil
from pathlib import Path

import pytest
from conftest import ROOT, TOOLS, one_line_error

from sicdsize import characterise, kits, lock, points, runner

CASES = ROOT / "tests/cases"
KIT = kits.kit("sg13g2")
LIMITS = "signoff/classd_sg13g2.limits.toml"


def quiet(text):
    pass


# limits file
@pytest.mark.parametrize("command", ["characterise", "size"])
def test_empty_limits_file(project, command):
    shutil.copy(CASES / "limits/empty.toml", project.root / LIMITS)
    done = project.sicdsize(command, "--kit", "sg13g2")
    assert one_line_error(done), done.stderr
    assert "classd_sg13g2.limits.toml" in done.stderr and "[[corner]]" in done.stderr


@pytest.mark.parametrize("command", ["characterise", "size"])
def test_deleted_limits_file(project, command):
    (project.root / LIMITS).unlink()
    done = project.sicdsize(command, "--kit", "sg13g2")
    assert one_line_error(done), done.stderr
    assert "no such limits file" in done.stderr


# characterisation cache
def test_truncated_cache_is_a_miss_said_once(project):
    cache = project.root / "build/sg13g2/characterise/tables.json"
    cache.parent.mkdir(parents=True)
    shutil.copy(CASES / "cache/truncated.json", cache)
    done = project.sicdsize("size", "--kit", "sg13g2", tools="silent")
    assert done.stdout.count("is unreadable") == 1, done.stdout
    assert one_line_error(done), done.stderr


def test_truncated_cache_reads_as_none(tmp_path):
    said = []
    assert characterise.cached(CASES / "cache/truncated.json", "0123456789abcdef", said.append) is None
    assert len(said) == 1 and "truncated.json is unreadable" in said[0]


def test_cache_of_another_key_is_a_silent_miss(tmp_path):
    cache = tmp_path / "tables.json"
    characterise.store(cache, "first", {"tt": {"ron_n": 1.0}})
    said = []
    assert characterise.cached(cache, "second", said.append) is None and not said
    assert characterise.cached(cache, "first", said.append) == {"tt": {"ron_n": 1.0}}


def test_cache_write_is_all_or_nothing(tmp_path):
    cache = tmp_path / "tables.json"
    characterise.store(cache, "first", {"tt": {"ron_n": 1.0}})
    with pytest.raises(TypeError):
        characterise.store(cache, "second", {"tt": {"ron_n": object()}})
    assert characterise.cached(cache, "first", quiet) == {"tt": {"ron_n": 1.0}}
    assert [path.name for path in tmp_path.iterdir()] == ["tables.json"]


def test_interrupted_cache_write_leaves_the_old_file(tmp_path, monkeypatch):
    def interrupt(source, target):
        raise KeyboardInterrupt()

    cache = tmp_path / "tables.json"
    characterise.store(cache, "first", {"tt": {"ron_n": 1.0}})
    monkeypatch.setattr(os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        characterise.store(cache, "second", {"tt": {"ron_n": 2.0}})
    assert characterise.cached(cache, "first", quiet) == {"tt": {"ron_n": 1.0}}
    assert [path.name for path in tmp_path.iterdir()] == ["tables.json"]


def test_cache_needs_the_pdk(tmp_path, monkeypatch):
    monkeypatch.setattr(kits, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / LIMITS, tmp_path / LIMITS)
    characterise.store(KIT.build / "characterise/tables.json", characterise.digest(KIT), {"tt": {"point": "tt"}})
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kits.KitError, match="PDK_ROOT"):
        characterise.characterise(KIT, say=quiet)


def test_cache_key_follows_the_pdk_path(tmp_path, monkeypatch):
    before = characterise.digest(KIT)
    (tmp_path / KIT.pdk).symlink_to(KIT.pdk_root() / KIT.pdk)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert characterise.digest(KIT) != before


def test_cache_key_follows_a_nested_model_file(tmp_path, monkeypatch):
    folder = Path(KIT.pdk, "libs.tech/ngspice")
    for name in ("models", "osdi"):
        shutil.copytree(KIT.pdk_root() / folder / name, tmp_path / folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    nested = tmp_path / folder / "models/sg13g2_moslv_parm.lib"
    assert nested in KIT.model_files()
    before = characterise.digest(KIT)
    nested.write_text(nested.read_text() + "\n* changed\n")
    assert characterise.digest(KIT) != before


def test_missing_model_file_fails(tmp_path, monkeypatch):
    folder = Path(KIT.pdk, "libs.tech/ngspice")
    for name in ("models", "osdi"):
        shutil.copytree(KIT.pdk_root() / folder / name, tmp_path / folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / folder / "models/sg13g2_moslv_parm.lib").unlink()
    with pytest.raises(kits.KitError, match="sg13g2_moslv_parm.lib is missing"):
        KIT.model_files()


# ngspice that misbehaves
def test_silent_ngspice_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{TOOLS / 'silent'}{os.pathsep}{os.environ['PATH']}")
    runs = [runner.Run("tt", "* deck\n.end\n", ("ron_n",))]
    with pytest.raises(runner.RunError, match="printed no ron_n"):
        runner.run_all(KIT, runs, tmp_path, say=quiet)


def test_silent_ngspice_in_characterise(project):
    done = project.sicdsize("characterise", "--kit", "sg13g2", tools="silent")
    assert one_line_error(done), done.stderr
    assert "printed no ron_n" in done.stderr


def test_table_left_by_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{TOOLS / 'figures_only'}{os.pathsep}{os.environ['PATH']}")
    stale = tmp_path / "000_tt"
    stale.mkdir()
    shutil.copy(CASES / "cache/stale_sweep.txt", stale / "sweep.txt")
    runs = [runner.Run("tt", "* deck\n.end\n", characterise.FIGURES)]
    with pytest.raises(runner.RunError, match="sweep.txt was not written"):
        runner.run_all(KIT, runs, tmp_path, tables=("sweep.txt",), say=quiet)


def test_table_left_by_an_earlier_run_in_characterise(project):
    folder = project.root / "build/sg13g2/characterise/runs"
    for number, point in enumerate(points.conditions(project.root / LIMITS)):
        tag = re.sub(r"[^\w.+-]", "_", point.name)
        run = folder / f"{number:03d}_{tag}"
        run.mkdir(parents=True)
        shutil.copy(CASES / "cache/stale_sweep.txt", run / "sweep.txt")
    done = project.sicdsize("characterise", "--kit", "sg13g2", tools="figures_only")
    assert one_line_error(done), done.stdout + done.stderr
    assert "sweep.txt was not written" in done.stderr


def test_run_folder_that_cannot_be_emptied_is_named_whole(tmp_path, monkeypatch):
    def refuse(path, *words, **options):
        raise PermissionError(13, "Permission denied", "sweep.txt")

    (tmp_path / "000_tt").mkdir()
    monkeypatch.setattr(shutil, "rmtree", refuse)
    with pytest.raises(runner.RunError, match=f"^{tmp_path}/000_tt/sweep.txt: Permission denied;"):
        runner.run_all(KIT, [runner.Run("tt", "* deck\n.end\n")], tmp_path, say=quiet)


# build
def old_pair(project):
    build = project.root / "build/sg13g2"
    build.mkdir(parents=True)
    (build / "classd_unit.spice").write_text("old netlist\n")
    (build / "classd_unit.gds").write_text("old layout\n")
    return build


def test_build_checks_the_pdk_before_writing(project):
    build = old_pair(project)
    done = project.sicdsize("build", "--kit", "sg13g2", PDK_ROOT=None)
    assert one_line_error(done), done.stderr
    assert "PDK_ROOT" in done.stderr
    assert (build / "classd_unit.spice").read_text() == "old netlist\n"
    assert (build / "classd_unit.gds").read_text() == "old layout\n"


def test_failed_layout_leaves_the_old_pair(project):
    build = old_pair(project)
    done = project.sicdsize("build", "--kit", "sg13g2", tools="failing")
    assert one_line_error(done, alone=False), done.stderr
    assert "layout generator" in done.stderr
    assert (build / "classd_unit.spice").read_text() == "old netlist\n"
    assert (build / "classd_unit.gds").read_text() == "old layout\n"


def test_signoff_builds_first(project):
    done = project.make("-n", "signoff-sg13g2")
    assert done.returncode == 0, done.stderr
    assert 0 <= done.stdout.find("sicdsize build --kit sg13g2") < done.stdout.find("signoff run signoff/classd_sg13g2.toml")


# what make run ends with
def held_make(project, *words, **changes):
    """make with the kit's lock held here, so that options such as -o reach the make that does the work."""
    with lock.hold([project.root / "build/sg13g2"], "pytest"):
        return project.make(*words, SICDSIZE_HELD=os.environ[lock.HELD], **changes)


@pytest.mark.parametrize("verdict", ["pass", "fail"])
def test_signoff_ends_with_the_table_and_the_report(project, verdict):
    done = held_make(project, "-o", "build-sg13g2", "signoff-sg13g2", tools=f"signoff_{verdict}")
    assert (done.returncode == 0) == (verdict == "pass"), done.stdout + done.stderr
    table = done.stdout[done.stdout.index("specification table"):]
    assert "| pout_ratio | 0.75 |" in table or "| pout_ratio | 0.65 |" in table
    assert done.stdout.strip().split("\n")[-1] == "report: build/signoff/classd_sg13g2/report.json"


def test_signoff_without_a_table_says_so(project):
    done = held_make(project, "-o", "build-sg13g2", "signoff-sg13g2", tools="silent")
    assert "no specification table" in done.stdout


def test_readme_says_where_and_how_long():
    text = (ROOT / "README.md").read_text()
    assert ".venvs/tool/bin/python -m sicdsize" in text
    assert "build/signoff/classd_sg13g2/report.json" in text and "spec/table.md" in text
    for command in ("make run", "make test"):
        assert re.search(rf"`{command}`[^\n|]*\|[^\n|]*\d+ min", text), command
