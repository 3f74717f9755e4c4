"""Command line of sicdsize."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from . import characterise, kits, offstate, record, runner, sizing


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
    record.write(target, found, "first equation set")
    devices = found["devices"]
    _say(f"wrote {target}: MN {devices['MN']['w']} um, MP {devices['MP']['w']} um, "
         f"{found['targets']['chain_stages']} chain stages, IN {found['targets']['in_ff']} fF")


def cmd_build(kit, args):
    path = kit.record
    record.load(path)
    netlist = kit.build / "classd_unit.spice"
    gds = kit.build / "classd_unit.gds"
    python = kits.ROOT / kit.venv / "bin" / "python"
    if not python.exists():
        raise kits.KitError(f"{kit.venv} is missing: run make setup")
    _say(f"netlist: {netlist.relative_to(kits.ROOT)}")
    subprocess.run([str(python), "sicdsize/generators/classd_hdl21.py", "--kit", kit.name, str(path.relative_to(kits.ROOT)),
                    str(netlist.relative_to(kits.ROOT))], cwd=kits.ROOT, check=True)
    _say(f"layout: {gds.relative_to(kits.ROOT)}")
    environment = os.environ | {"KLAYOUT_PATH": str(kit.pdk_root() / kit.pdk / "libs.tech/klayout")}
    subprocess.run(["klayout", "-zz", "-r", f"layout/{kit.name}/classd_unit.py", "-rd", f"record={path.relative_to(kits.ROOT)}",
                    "-rd", f"gds={gds.relative_to(kits.ROOT)}"], cwd=kits.ROOT, env=environment, check=True)


def cmd_offstate(kit, args):
    _say(f"wrote {offstate.write(kit).relative_to(kits.ROOT)}")


COMMANDS = {"characterise": cmd_characterise, "size": cmd_size, "build": cmd_build, "offstate": cmd_offstate}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sicdsize", description="Sizes the power-gated class-D unit cell and its driver.")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--kit", required=True, help=f"one of: {', '.join(sorted(kits.KITS))}")
    parser.add_argument("--output", help="size: write the record here in place of designs/KIT/classd_unit.toml")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        COMMANDS[args.command](kit, args)
    except (kits.KitError, record.RecordError, runner.RunError, sizing.SizingError, offstate.TableError) as error:
        print(f"sicdsize: {error}", file=sys.stderr)
        return 2
    except subprocess.CalledProcessError as error:
        print(f"sicdsize: {error.cmd[0]} failed with exit code {error.returncode}", file=sys.stderr)
        return 1
    return 0
