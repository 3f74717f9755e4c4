import os
import re
import signal
import subprocess
import sys
import time

import pytest
from conftest import ROOT, TOOLS, one_line_error

from sicdsize import lock

TABLES = "build/sg13g2/characterise/tables.json"


class Sleeper:
    """A characterisation in a copy of the project whose stand-in ngspice runs only sleep, three at a time."""

    def __init__(self, project, command=(sys.executable, "-m", "sicdsize", "characterise", "--kit", "sg13g2")):
        self.project = project
        self.notes = project.root / "sleepers"
        self.notes.write_text("")
        environment = project.environment("sleeping", SLEEPERS=str(self.notes), SICDSIZE_JOBS="3")
        # a shell without job control starts a background job with SIGINT ignored, and the child would inherit that
        self.process = subprocess.Popen(list(command), cwd=project.root, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                        text=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
        for _ in range(400):
            if len(self.pids()) == 3:
                break
            time.sleep(0.05)
        if len(self.pids()) != 3:
            self.clean()
            pytest.fail(f"{len(self.pids())} stand-in runs started, not 3")

    def pids(self):
        return [int(word) for word in self.notes.read_text().split()]

    def alive(self):
        living = []
        for pid in self.pids():
            try:
                os.kill(pid, 0)
                living.append(pid)
            except ProcessLookupError:
                pass
        return living

    def stop(self, number=signal.SIGINT):
        self.process.send_signal(number)
        out, err = self.process.communicate(timeout=60)
        return self.process.returncode, out, err

    def clean(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        for pid in self.alive():
            os.kill(pid, signal.SIGKILL)


@pytest.fixture
def sleeper(project):
    running = Sleeper(project)
    yield running
    running.clean()


def past_the_lock(project):
    """A characterisation whose stand-in ngspice prints nothing gets as far as its first run only if it took the lock."""
    done = project.sicdsize("characterise", "--kit", "sg13g2", tools="silent")
    return one_line_error(done) and "printed no ron_n" in done.stderr


# interrupts
@pytest.mark.parametrize("number, status", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_interrupt_cancels_the_batch(project, sleeper, number, status):
    code, out, err = sleeper.stop(number)
    assert code == status, err
    lines = err.strip().split("\n")
    assert len(lines) == 1 and "Traceback" not in err, err
    assert lines[0].startswith(f"sicdsize: interrupted by {number.name}; 0 of 31 ngspice runs had ended, 3 running were "
                               "killed and 28 queued were cancelled"), err
    assert len(sleeper.pids()) == 3 and not sleeper.alive()
    assert not list((project.root / "build/sg13g2/characterise").glob("tables.json*"))
    assert past_the_lock(project)


# one command at a time
def test_second_command_stops_at_once(project, sleeper):
    done = project.sicdsize("build", "--kit", "sg13g2")
    assert one_line_error(done), done.stderr
    assert f"build/sg13g2 is in use by process {sleeper.process.pid} (sicdsize characterise --kit sg13g2)" in done.stderr
    assert not (project.root / "build/sg13g2/classd_unit.spice").exists()

    made = project.make("run")
    assert made.returncode != 0
    assert f"sicdsize: build/sg13g2 is in use by process {sleeper.process.pid}" in made.stderr.split("\n")[0], made.stderr
    assert len(sleeper.pids()) == 3 and len(sleeper.alive()) == 3


def test_second_make_stops_at_once(project):
    first = Sleeper(project, ("make", "--no-print-directory", "size"))
    try:
        made = project.make("run")
        assert made.returncode != 0
        # the make that the first one becomes holds the lock, under the make that was started
        holder = re.match(r"sicdsize: build/sg13g2 is in use by process (\d+) \(make --no-print-directory size\)", made.stderr)
        assert holder and first.process.pid in lock.ancestors(int(holder.group(1))), made.stderr
        assert len(first.alive()) == 3
    finally:
        first.clean()


def test_lock_goes_with_a_killed_holder(project, sleeper):
    sleeper.stop(signal.SIGKILL)

    # the runs it started hold the lock as long as they live, because they may still write into the folder
    done = project.sicdsize("characterise", "--kit", "sg13g2", tools="silent")
    assert one_line_error(done), done.stderr
    assert f"process {sleeper.process.pid} has ended" in done.stderr
    for pid in sleeper.alive():
        os.kill(pid, signal.SIGKILL)
    for _ in range(400):
        if not sleeper.alive():
            break
        time.sleep(0.05)
    assert past_the_lock(project)


def test_nested_commands_pass(project):
    done = subprocess.run([sys.executable, "-m", "sicdsize.lock", "build/sg13g2", "--", sys.executable, "-m", "sicdsize",
                           "characterise", "--kit", "sg13g2"], cwd=project.root, capture_output=True, text=True,
                          env=project.environment("silent"))
    assert one_line_error(done) and "printed no ron_n" in done.stderr, done.stderr

    made = project.make("size", tools="silent")
    assert made.returncode != 0 and "printed no ron_n" in made.stderr and "in use" not in made.stderr, made.stderr


def test_lock_of_a_sibling_is_refused(tmp_path):
    holder = subprocess.Popen([sys.executable, "-m", "sicdsize.lock", str(tmp_path), "--", "sleep", "60"],
                              cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    try:
        for _ in range(400):
            if (tmp_path / lock.NAME).exists() and (tmp_path / lock.NAME).read_text():
                break
            time.sleep(0.05)
        with pytest.raises(lock.LockError, match=rf"is in use by process {holder.pid} \(sleep 60\)"):
            with lock.hold([tmp_path], "pytest"):
                pass
    finally:
        holder.kill()
        holder.wait()
    with lock.hold([tmp_path], "pytest"):
        assert lock.descriptors()


def test_stale_marker_is_not_trusted(tmp_path, monkeypatch):
    stranger = subprocess.Popen(["sleep", "60"])
    try:
        monkeypatch.setenv(lock.HELD, f"{stranger.pid} {tmp_path.resolve()}")
        assert not lock.inherited(tmp_path.resolve())
        monkeypatch.setenv(lock.HELD, f"{os.getppid()} {tmp_path.resolve()}")
        assert lock.inherited(tmp_path.resolve())
        monkeypatch.setenv(lock.HELD, f"1 {tmp_path.resolve()}")
        assert not lock.inherited(tmp_path.resolve())
    finally:
        stranger.kill()
        stranger.wait()


@pytest.mark.parametrize("words", [[], ["build/sg13g2"], ["build/sg13g2", "--"], ["--", "true"]])
def test_lock_command_needs_folders_and_a_command(tmp_path, words):
    done = subprocess.run([sys.executable, "-m", "sicdsize.lock", *words], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stderr.startswith("usage:"), done.stderr


def test_holder_names_itself_and_goes(tmp_path):
    before = os.environ.get(lock.HELD)
    with lock.hold([tmp_path], "pytest"):
        assert f"{os.getpid()} {tmp_path.resolve()}" in os.environ[lock.HELD].splitlines()
        assert (tmp_path / lock.NAME).read_text() == f"{os.getpid()} pytest\n"
    assert os.environ.get(lock.HELD) == before
    assert tmp_path.resolve() not in lock._held
