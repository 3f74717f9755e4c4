"""Batch ngspice runs, each in its own folder with its own start-up file and one thread."""

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from . import lock

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# print gives "name = value", a measure adds its window; ngspice's own notes such as "Stack = 0 bytes." are neither
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|failed)(?=\s*$|\s+(?:from|at|targ|trig)\s*=)", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Undefined parameter|Unable to open|could not find a valid modelname|Too (few|many) parameters", re.I | re.M)


class RunError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    name: str
    deck: str
    figures: tuple = ()
    folder: Path = None
    values: dict = dataclasses.field(default_factory=dict)
    tables: dict = dataclasses.field(default_factory=dict)
    log: str = ""


def spare_cores():
    if os.environ.get("SICDSIZE_JOBS"):
        return max(1, int(os.environ["SICDSIZE_JOBS"]))
    return max(1, len(os.sched_getaffinity(0)) - 1)


def parse(text):
    """{name: last value} of the 'name = value' lines. A failed measure is an error."""
    values = {}
    for name, word in VALUE.findall(text):
        if word == "failed":
            raise RunError(f"the measure {name} failed")
        values[name.lower()] = float(word)
    return values


def read_table(path):
    """Rows of numbers from a file that wrdata or echo wrote."""
    if not Path(path).is_file():
        raise RunError(f"{path} was not written")
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise RunError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if not all(map(math.isfinite, rows[-1])) or len(rows[-1]) != len(rows[0]):
            raise RunError(f"{path}:{number}: a garbled row")
    if not rows:
        raise RunError(f"{path} is empty")
    return rows


class Interrupted(KeyboardInterrupt):
    """A batch stopped by a signal, after its queued runs were cancelled and its running ones ended."""


class Cancelled(Exception):
    pass


class Batch:
    """The ngspice processes of one batch, so that an interrupt can end them by their process ids."""

    def __init__(self):
        self.guard = threading.Lock()
        self.processes = set()
        self.stopping = False
        self.started = 0

    def start(self, command, **options):
        with self.guard:
            if self.stopping:
                raise Cancelled()
            process = subprocess.Popen(command, **options)
            self.processes.add(process)
            self.started += 1
        return process

    def finish(self, process):
        with self.guard:
            self.processes.discard(process)

    def stop(self):
        """Starts nothing more and kills what runs; the number of runs killed."""
        with self.guard:
            self.stopping = True
            running = list(self.processes)
        for process in running:
            process.kill()
        for process in running:
            process.wait()
        return len(running)


def _prepare(kit, run):
    # a file left by an earlier run must never pass for one of this run
    try:
        if run.folder.exists():
            shutil.rmtree(run.folder)
        run.folder.mkdir(parents=True)
        (run.folder / ".spiceinit").write_text(kit.spiceinit())
        (run.folder / "deck.sp").write_text(run.deck)
    except OSError as error:
        # rmtree names a file by its bare name inside the folder that it empties
        name = error.filename or run.folder
        path = name if os.path.isabs(name) else run.folder / name
        raise RunError(f"{path}: {error.strerror or error}; the run folder of {run.name} cannot be prepared") from None


def run_one(kit, run, tables=(), batch=None):
    _prepare(kit, run)
    environment = {key: value for key, value in os.environ.items() if key not in ("HOME", "SPICE_USERINIT_DIR")}
    environment |= {"SPICE_USERINIT_DIR": str(run.folder), "HOME": str(run.folder), "OMP_NUM_THREADS": "1"}
    batch = batch or Batch()
    process = batch.start(["ngspice", "-b", "deck.sp"], cwd=run.folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True, pass_fds=lock.descriptors())
    try:
        stdout, stderr = process.communicate()
    finally:
        batch.finish(process)
    if batch.stopping:
        raise Cancelled()
    run.log = str(run.folder / "run.log")
    Path(run.log).write_text(stdout + stderr)
    if process.returncode or (bad := ERROR.search(stdout + stderr)):
        why = f"exit code {process.returncode}" if process.returncode else bad.group(0).strip()
        raise RunError(f"ngspice failed in {run.name} ({why}); see {run.log}")
    try:
        run.values = parse(stdout)
        if missing := [name for name in run.figures if name not in run.values]:
            raise RunError(f"ngspice printed no {', '.join(missing)}")
        run.tables = {name: read_table(run.folder / name) for name in tables}
    except RunError as error:
        raise RunError(f"{run.name}: {error}; see {run.log}") from None
    return run


def run_all(kit, runs, folder, tables=(), say=None):
    """Run every deck, as many at once as there are cores to spare. Any failure stops the batch, and so does an
    interrupt, which cancels the queued runs and kills the running ones before it goes on as Interrupted."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    for number, run in enumerate(runs):
        tag = re.sub(r"[^\w.+-]", "_", run.name)
        run.folder = folder / f"{number:03d}_{tag}"
    say = say or (lambda text: print(text, file=sys.stderr, flush=True))
    batch, done = Batch(), 0
    pool = concurrent.futures.ThreadPoolExecutor(spare_cores())
    try:
        futures = [pool.submit(run_one, kit, run, tables, batch) for run in runs]
        for future in concurrent.futures.as_completed(futures):
            if future.exception():
                raise future.exception()
            done += 1
            if len(runs) > 4 and (done % max(1, len(runs) // 10) == 0 or done == len(runs)):
                say(f"  {done}/{len(runs)} ngspice runs done")
    except KeyboardInterrupt as interrupt:
        killed = batch.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        raise Interrupted(f"{batch.started - killed} of {len(runs)} ngspice runs had ended, {killed} running were killed "
                          f"and {len(runs) - batch.started} queued were cancelled") from interrupt
    except BaseException:
        batch.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return runs
