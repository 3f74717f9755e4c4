"""Command line of sicdsize."""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from . import agreement, characterise, equations, kits, lock, offstate, points, record, report, runner, sizing

EXPECTED = (lock.LockError, kits.KitError, points.PointsError, record.RecordError, runner.RunError, sizing.SizingError,
            offstate.TableError, equations.SolveError, report.ReportError, agreement.AgreementError)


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
    record.write(target, found, "equation set")
    devices = found["devices"]
    _say(f"wrote {target}: MN {devices['MN']['w']} um, MP {devices['MP']['w']} um, "
         f"{found['targets']['chain_stages']} chain stages, IN {found['targets']['in_ff']} fF")


def cmd_build(kit, args):
    path = kit.record
    record.load(path)
    python = kits.ROOT / kit.venv / "bin" / "python"
    if not python.exists():
        raise kits.KitError(f"{kit.venv} is missing: run make setup")
    if shutil.which("klayout") is None:
        raise kits.KitError("klayout is not on PATH")
    environment = os.environ | {"KLAYOUT_PATH": str(kit.pdk_root() / kit.pdk / "libs.tech/klayout")}

    # both views are made aside and put in place together, so a failed build leaves no mixed pair
    staging = kit.build / "staging"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    views = {"netlist": "classd_unit.spice", "layout": "classd_unit.gds"}
    made = {view: (staging / name).relative_to(kits.ROOT) for view, name in views.items()}
    _say(f"netlist: {kit.build.relative_to(kits.ROOT) / views['netlist']}")
    _tool("the netlist writer sicdsize/generators/classd_hdl21.py",
          [str(python), "sicdsize/generators/classd_hdl21.py", "--kit", kit.name, str(path.relative_to(kits.ROOT)), str(made["netlist"])])
    _say(f"layout: {kit.build.relative_to(kits.ROOT) / views['layout']}")
    _tool(f"the layout generator layout/{kit.name}/classd_unit.py",
          ["klayout", "-zz", "-r", f"layout/{kit.name}/classd_unit.py", "-rd", f"record={path.relative_to(kits.ROOT)}",
           "-rd", f"gds={made['layout']}"], environment)
    for view, name in views.items():
        if not (kits.ROOT / made[view]).is_file() or not (kits.ROOT / made[view]).stat().st_size:
            raise kits.KitError(f"the {view} was not written: {made[view]} is missing or empty")
    for name in views.values():
        (kit.build / name).unlink(missing_ok=True)
    for name in views.values():
        os.replace(staging / name, kit.build / name)
    staging.rmdir()


def _tool(what, command, environment=None):
    """Runs a generator from the project's root; its own messages go straight through."""
    done = subprocess.run(command, cwd=kits.ROOT, env=environment, pass_fds=lock.descriptors())
    if done.returncode:
        raise ToolError(f"{what} failed with exit code {done.returncode}")


def cmd_offstate(kit, args):
    _say(f"wrote {offstate.write(kit).relative_to(kits.ROOT)}")


def cmd_report(kit, args):
    started = time.monotonic()
    path = report.report(kit, args.output, say=_say)
    _say(f"report: {report.shown(path)} ({time.monotonic() - started:.0f} s)")


COMMANDS = {"characterise": cmd_characterise, "size": cmd_size, "build": cmd_build, "offstate": cmd_offstate, "report": cmd_report}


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sicdsize", description="Sizes the power-gated class-D unit cell and its driver.")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--kit", required=True, help=f"one of: {', '.join(sorted(kits.KITS))}")
    parser.add_argument("--output", help="size: write the record here in place of designs/KIT/classd_unit.toml; "
                        "report: write the report here in place of doc/agreement_KIT.md")
    args = parser.parse_args(argv)
    _catch_signals()
    try:
        kit = kits.kit(args.kit)
        with lock.hold([kit.build], " ".join(["sicdsize", *(sys.argv[1:] if argv is None else argv)])):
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
