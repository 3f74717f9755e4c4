import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tests/cases/tools"


class Project:
    """A copy of the project's sources in a scratch folder, so a test can break its inputs and build."""

    def __init__(self, folder):
        self.root = folder
        for name in ("sicdsize", "signoff", "designs", "layout", "benches", "scripts"):
            shutil.copytree(ROOT / name, folder / name)
        shutil.copy(ROOT / "Makefile", folder / "Makefile")
        (folder / ".venvs").symlink_to(ROOT / ".venvs")

    def environment(self, tools=None, **changes):
        # a make that runs these tests passes its flags and jobserver on, which a make in the copy must not take
        environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        environment["PYTHONDONTWRITEBYTECODE"] = "1"
        if tools:
            environment["PATH"] = f"{TOOLS / tools}{os.pathsep}{environment['PATH']}"
        for key, value in changes.items():
            if value is None:
                environment.pop(key, None)
            else:
                environment[key] = value
        return environment

    def sicdsize(self, *words, tools=None, **changes):
        return subprocess.run([sys.executable, "-m", "sicdsize", *words], cwd=self.root, capture_output=True, text=True,
                              env=self.environment(tools, **changes))

    def make(self, *words, tools=None, **changes):
        return subprocess.run(["make", "--no-print-directory", *words], cwd=self.root, capture_output=True, text=True,
                              env=self.environment(tools, **changes))


@pytest.fixture
def project(tmp_path):
    return Project(tmp_path)


@pytest.fixture(scope="session", autouse=True)
def build_folder():
    """The tests read and write build/sg13g2, so they hold its lock as a command would; under make they pass."""
    from sicdsize import kits, lock

    try:
        taken = lock.acquire([kits.kit("sg13g2").build], "pytest")
    except lock.LockError as error:
        pytest.exit(f"sicdsize: {error}", returncode=2)
    yield
    lock.release(taken)


def one_line_error(done, alone=True):
    """An expected error ends the command with exit 2 and one line that starts with sicdsize:, with no traceback.
    Alone, that line is all the command wrote to standard error."""
    lines = done.stderr.strip().split("\n")
    return done.returncode == 2 and "Traceback" not in done.stderr and lines[-1].startswith("sicdsize: ") and (len(lines) == 1 or not alone)


def bench_deck(bench, cell, point, **params):
    """A project bench as signoff would run it at a point: models, temperature, the point's parameters, the cell."""
    from sicdsize import kits, report

    text = Path(bench).read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {key}=.*$", f".param {key}={value}", text)
        assert count == 1, f"{bench} has no .param {key}"
    return report.deck(kits.kit("sg13g2"), bench, cell, point, text)


def run_post(tmp_path, script, waveform, case, **settings):
    """A bench's post script on one case file in a fresh run folder, as signoff runs it; case None leaves it out."""
    folder = tmp_path / "run"
    folder.mkdir()
    if case is not None:
        shutil.copy(case, folder / waveform)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **{f"SIGNOFF_{name.upper()}": str(value) for name, value in settings.items()})
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return done, figures
