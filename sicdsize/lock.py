"""One command at a time in a build folder, by a flock on FOLDER/.lock that the kernel drops with its last holder."""

import contextlib
import fcntl
import os
import sys
from pathlib import Path

NAME = ".lock"
HELD = "SICDSIZE_HELD"

# descriptors of the locks this process holds, passed on to the runs it starts
_held = {}


class LockError(RuntimeError):
    pass


def _shown(folder):
    return os.path.relpath(folder) if folder.is_relative_to(Path.cwd()) else str(folder)


def ancestors(pid=None):
    """This process and its parents up to init, which holds no lock, as /proc gives them."""
    found, pid = [], pid or os.getpid()
    while pid > 1 and pid not in found:
        found.append(pid)
        try:
            stat = Path(f"/proc/{pid}/stat").read_text()
        except OSError:
            break
        # the command name in parentheses may hold spaces and parentheses of its own
        pid = int(stat.rsplit(")", 1)[1].split()[1])
    return found


def inherited(folder):
    """True when this process or an ancestor holds the folder's lock, as SICDSIZE_HELD says."""
    family = set(ancestors())
    for entry in os.environ.get(HELD, "").splitlines():
        pid, _, path = entry.partition(" ")
        if pid.isdigit() and int(pid) in family and path == str(folder):
            return True
    return False


def _holder(fd):
    text = os.pread(fd, 4096, 0).decode(errors="replace").strip()
    pid, _, command = text.partition(" ")
    return (int(pid), command) if pid.isdigit() else (None, "")


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def take(folder, command):
    """The descriptor that holds the folder's lock. A lock held elsewhere is an error at once; nothing waits."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NAME
    try:
        fd, writable = os.open(path, os.O_RDWR | os.O_CREAT, 0o644), True
    except PermissionError as refused:
        # a read-only build folder can still be locked, only not labelled
        try:
            fd, writable = os.open(path, os.O_RDONLY), False
        except FileNotFoundError:
            raise refused from None
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        pid, holder = _holder(fd)
        os.close(fd)
        if pid is None:
            raise LockError(f"{_shown(folder)} is in use by another command; this command stops here rather than wait") from None
        if not _alive(pid):
            raise LockError(f"{_shown(folder)} is in use by runs that process {pid} ({holder}) started; process {pid} has "
                            "ended, and the lock goes when they end") from None
        raise LockError(f"{_shown(folder)} is in use by process {pid} ({holder}); this command stops here rather "
                        "than wait") from None
    if writable:
        os.ftruncate(fd, 0)
        os.pwrite(fd, f"{os.getpid()} {command}\n".encode(), 0)
    return fd


def acquire(folders, command):
    """Takes the lock of every folder that this process and its ancestors do not hold yet, and names this process
    as their holder to the processes it starts. The folders taken."""
    taken = []
    try:
        for folder in dict.fromkeys(Path(folder).resolve() for folder in folders):
            if folder in _held or inherited(folder):
                continue
            _held[folder] = take(folder, command)
            taken.append(folder)
    except BaseException:
        release(taken)
        raise
    if taken:
        os.environ[HELD] = "\n".join(filter(None, [os.environ.get(HELD), *(f"{os.getpid()} {folder}" for folder in taken)]))
    return taken


def release(folders):
    for folder in folders:
        os.close(_held.pop(folder))
    mine = {f"{os.getpid()} {folder}" for folder in folders}
    entries = [entry for entry in os.environ.get(HELD, "").splitlines() if entry not in mine]
    if entries:
        os.environ[HELD] = "\n".join(entries)
    else:
        os.environ.pop(HELD, None)


def descriptors():
    """The lock descriptors of this process, for pass_fds, so that a run it starts holds them as long as it lives."""
    return tuple(_held.values())


@contextlib.contextmanager
def hold(folders, command):
    taken = acquire(folders, command)
    try:
        yield
    finally:
        release(taken)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    split = argv.index("--") if "--" in argv else 0
    folders, command = argv[:split], argv[split + 1:]
    if not folders or not command:
        print("usage: python -m sicdsize.lock FOLDER ... -- COMMAND ...", file=sys.stderr)
        return 2
    try:
        acquire(folders, " ".join([Path(command[0]).name, *command[1:]]))
    except LockError as error:
        print(f"sicdsize: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"sicdsize: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2

    # the command takes this process's place and keeps its locks
    for fd in descriptors():
        os.set_inheritable(fd, True)
    try:
        os.execvp(command[0], command)
    except OSError as error:
        print(f"sicdsize: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        return 127


if __name__ == "__main__":
    sys.exit(main())
