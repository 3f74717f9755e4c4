"""Command line of sicdsize."""

import argparse
import dataclasses
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from . import agreement, characterise, equations, kits, lock, offstate, placement, points, record, report, runner, sizing

EXPECTED = (lock.LockError, kits.KitError, points.PointsError, record.RecordError, runner.RunError, sizing.SizingError,
            offstate.TableError, equations.SolveError, report.ReportError, agreement.AgreementError, placement.PlaceError)


class ToolError(RuntimeError):
    pass


def _say(text):
    print(text, flush=True)


def cmd_characterise(kit, args):
    started = time.monotonic()
    tables = characterise.characterise(kit, say=_say)
    _say(f"{len(tables)} points characterised in {time.monotonic() - started:.0f} s; tables in {kit.build / 'characterise'}")


def cmd_size(kit, args):
    tables = characterise.characterise(kit, say=_say)
    found = sizing.size(kit, tables, say=_say)
    target = Path(args.output) if args.output else kit.record
    words = [f"--limits {report.shown(kit.limits)}"] if args.limits else []
    words += [f"--output {report.shown(target)}"] if args.output else []
    words += [f"--set {name}={value:g}" for name, value in args.given.items()]
    record.write(target, found, "equation set", " ".join(words))
    devices = found["devices"]
    _say(f"wrote {target}: MN {devices['MN']['w']} um, MP {devices['MP']['w']} um, "
         f"{found['targets']['chain_stages']} chain stages, IN {found['targets']['in_ff']} fF")


def cmd_build(kit, args):
    path = kit.record
    record.load(path)
    folder = kit.views
    python = kits.ROOT / kit.venv / "bin" / "python"
    if not python.exists():
        raise kits.KitError(f"{kit.venv} is missing: run make setup")
    kit.pdk_root()  # the kit is checked before the staging folder is made

    # both views are made aside and put in place together, so a failed build leaves no mixed pair
    staging = folder / "staging"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    try:
        _views(kit, path, folder, staging, python)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def _views(kit, path, folder, staging, python):
    views = {"netlist": "classd_unit.spice", "layout": "classd_unit.gds"}
    made = {view: staging / name for view, name in views.items()}

    # the layout first: a record that it cannot place stops the build in one line before any view is written
    _say(f"layout: {report.shown(folder / views['layout'])}")
    _say(placement.place(kit, path.read_text(), gds=made["layout"]).report.rstrip())
    _say(f"netlist: {report.shown(folder / views['netlist'])}")
    _tool("the netlist writer sicdsize/generators/classd_hdl21.py",
          [str(python), "sicdsize/generators/classd_hdl21.py", "--kit", kit.name, str(report.shown(path)), str(made["netlist"])])
    for view, name in views.items():
        if not made[view].is_file() or not made[view].stat().st_size:
            raise kits.KitError(f"the {view} was not written: {report.shown(made[view])} is missing or empty")
    for name in views.values():
        (folder / name).unlink(missing_ok=True)
    for name in views.values():
        os.replace(staging / name, folder / name)


def _tool(what, command):
    """Runs a generator from the project's root; its own messages go straight through."""
    done = subprocess.run(command, cwd=kits.ROOT, pass_fds=lock.descriptors())
    if done.returncode:
        raise ToolError(f"{what} failed with exit code {done.returncode}")


def cmd_place(kit, args):
    found = record.load(kit.record)
    placed = placement.place(kit, found)
    _say(placed.report.rstrip())
    _say(f"{report.shown(kit.record)} places in {placed.width_um:.2f} um by {placed.height_um:.2f} um "
         f"({placed.area_um2:.0f} um2); no file was written")


def cmd_offstate(kit, args):
    _say(f"wrote {offstate.write(kit).relative_to(kits.ROOT)}")


def cmd_report(kit, args):
    started = time.monotonic()
    path = report.report(kit, args.output, say=_say)
    _say(f"report: {report.shown(path)} ({time.monotonic() - started:.0f} s)")


COMMANDS = {"characterise": cmd_characterise, "size": cmd_size, "build": cmd_build, "place": cmd_place, "offstate": cmd_offstate,
            "report": cmd_report}


def _interrupt(number, frame):
    # a second signal must not break off the cleanup of the first
    for other in (signal.SIGINT, signal.SIGTERM):
        signal.signal(other, signal.SIG_IGN)
    raise KeyboardInterrupt(signal.Signals(number))


def _catch_signals():
    """SIGINT and SIGTERM end a command the same way. A SIGINT that the shell ignores for a background job stays ignored."""
    if signal.getsignal(signal.SIGINT) is signal.default_int_handler:
        signal.signal(signal.SIGINT, _interrupt)
    if signal.getsignal(signal.SIGTERM) is signal.SIG_DFL:
        signal.signal(signal.SIGTERM, _interrupt)


# the options that each command takes beside --kit
OPTIONS = {"characterise": {"limits"}, "size": {"limits", "output", "set"}, "build": {"record", "to"}, "place": {"record"},
           "offstate": set(), "report": {"limits", "record", "to", "output"}}


def _given(kit, args):
    """The kit with the paths of --limits, --record and --to, each checked before anything is written; a bad one ends
    in one line."""
    command = args.command
    for option in ("limits", "record", "to", "output", "set"):
        if getattr(args, option) and option not in OPTIONS[command]:
            takes = ", ".join(f"--{name}" for name in sorted(OPTIONS[command])) or "no option beside --kit"
            raise ToolError(f"{command} takes no --{option}; it takes {takes}")
    changes = {}
    if args.limits:
        path = Path(args.limits).resolve()
        if path.is_dir():
            raise points.PointsError(f"{args.limits}: is a folder, not a limits file")
        points.rows(path)
        changes["limits_file"] = path
    if args.record:
        path = Path(args.record).resolve()
        record.load(path)
        changes["record_file"] = path
    if args.to:
        path = Path(args.to).resolve()
        if path.exists() and not path.is_dir():
            raise ToolError(f"{args.to}: is a file, not a folder for the views")
        if path == kits.ROOT or path in [kits.ROOT / name for name in ("designs", "signoff", "doc", "views", "tests")]:
            raise ToolError(f"{args.to}: the views go in a folder of their own, not in {report.shown(path)}")
        changes["views_folder"] = path
    args.given = sizing.given(kit, args.set or [])
    return dataclasses.replace(kit, **changes, **args.given)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sicdsize", description="Sizes the power-gated class-D unit cell and its driver.")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--kit", required=True, help=f"one of: {', '.join(sorted(kits.KITS))}")
    parser.add_argument("--limits", metavar="PATH",
                        help="characterise, size, report: the operating condition and rows from this file, of the form of "
                             "signoff/classd_KIT.limits.toml, in place of the specification's")
    parser.add_argument("--record", metavar="PATH", help="build, place, report: this sizing record in place of designs/KIT/classd_unit.toml")
    parser.add_argument("--to", metavar="FOLDER",
                        help="build: write the netlist and the layout here in place of build/KIT; report: the netlist that "
                             "the report runs is read from here")
    parser.add_argument("--output", help="size: write the record here in place of designs/KIT/classd_unit.toml; "
                        "report: write the report here in place of doc/agreement_KIT.md")
    parser.add_argument("--set", action="append", metavar="NAME=VALUE",
                        help="size: hold one of the kit's searched variables at this value (repeat for more); "
                             "NAME is one of the kit's searched variables, such as keeper_count or mp_length")
    args = parser.parse_args(argv)
    _catch_signals()
    try:
        kit = _given(kits.kit(args.kit), args)
        folders = [kit.build] + ([kit.views] if not kit.views.is_relative_to(kit.build) else [])
        with lock.hold(folders, " ".join(["sicdsize", *(sys.argv[1:] if argv is None else argv)])):
            COMMANDS[args.command](kit, args)
    except EXPECTED + (ToolError,) as error:
        print(f"sicdsize: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"sicdsize: {error.filename or 'a file'}: {error.strerror or error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as error:
        cause = error.__cause__ if isinstance(error, runner.Interrupted) else error
        number = cause.args[0] if cause.args and isinstance(cause.args[0], signal.Signals) else signal.SIGINT
        details = f"; {error}" if isinstance(error, runner.Interrupted) else ""
        print(f"sicdsize: interrupted by {number.name}{details}; nothing that a later run reads was written", file=sys.stderr)
        return 128 + number
    return 0
