import subprocess

import pytest

from conftest import ROOT, TOOLS

RANGE = "make setup needs Python 3.11 or 3.12, which every pinned package accepts"


def choose(*folders, python=None):
    environment = {"PATH": ":".join(str(TOOLS / folder) for folder in folders)}
    if python is not None:
        environment["PYTHON"] = python
    return subprocess.run(["/bin/sh", "scripts/choose-python", "3.11", "3.12"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def chosen(done, python):
    return (done.returncode, done.stdout, done.stderr) == (0, f"{python}\n", "")


def refused(done, found):
    return done.returncode == 1 and done.stdout == "" and done.stderr == f"sicdsize: {RANGE}; found {found}\n"


def test_only_313_is_refused():
    assert refused(choose("python313"), "python3 3.13")


def test_312_is_chosen():
    assert chosen(choose("python312"), "python3")


@pytest.mark.parametrize("failing", ["pyenv_shim", "mute"])
def test_candidate_without_a_version_is_skipped(failing):
    assert chosen(choose(failing, "python312"), "python3.12")


def test_no_interpreter_is_refused(tmp_path):
    assert refused(choose(tmp_path), "none")


def test_candidate_without_a_version_is_not_named():
    assert refused(choose("mute"), "none")


def test_python_out_of_range_is_refused_with_a_good_python3_on_path():
    python = str(TOOLS / "python313/python3")
    assert refused(choose("python312", python=python), f"PYTHON={python} 3.13")


def test_python_absent_is_refused_with_a_good_python3_on_path():
    assert refused(choose("python312", python="python3.9"), "none (PYTHON=python3.9)")


def test_python_in_range_is_chosen():
    python = str(TOOLS / "python311/python3")
    assert chosen(choose("python313", python=python), python)


@pytest.mark.parametrize("version, accepted", [("3.10", False), ("3.11", True), ("3.13", False)])
def test_version_boundaries(version, accepted):
    done = choose("python" + version.replace(".", ""))
    assert chosen(done, "python3") if accepted else refused(done, f"python3 {version}")


def test_make_setup_stops_outside_the_range(project):
    (project.root / ".venvs").unlink()
    done = project.make("setup", PYTHON=str(TOOLS / "python313/python3"))
    assert done.returncode != 0
    assert done.stderr.split("\n")[0] == f"sicdsize: {RANGE}; found PYTHON={TOOLS / 'python313/python3'} 3.13", done.stderr
    assert not (project.root / ".venvs").exists()
