"""The layout generator's placement of a record, run without writing a file, for the refinement and the place command."""

import dataclasses
import os
import re
import shutil
import subprocess
import tempfile

from . import kits, lock, record

AREA = re.compile(r"^classd_unit: (\S+) um by (\S+) um", re.M)


class PlaceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Placement:
    width_um: float
    height_um: float
    report: str

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def place(kit, found, command="sicdsize place", gds=None):
    """Places and draws the record in memory with the kit's layout generator, and writes the layout to gds when one is
    given. A record that cannot be placed raises PlaceError with the generator's one line, which names the device and
    the reason, and no file is written."""
    if shutil.which("klayout") is None:
        raise PlaceError("klayout is not on PATH")
    text = record.dumps(found, command) if isinstance(found, dict) else found
    # the kit's PCell library writes its preprocessed modules under fixed names into the temporary folder and removes
    # them again, so two runs that share one lose the library; each run gets a folder of its own, as its KLayout home
    # too, so that nothing depends on HOME
    with tempfile.TemporaryDirectory(prefix="klayout-") as folder:
        environment = os.environ | {"KLAYOUT_PATH": str(kit.pdk_root() / kit.pdk / "libs.tech/klayout"),
                                    "KLAYOUT_HOME": folder, "TMPDIR": folder}
        done = subprocess.run(["klayout", "-zz", "-r", f"layout/{kit.name}/classd_unit.py", "-rd", "record=-",
                               "-rd", f"gds={gds}" if gds else "place=1"],
                              cwd=kits.ROOT, env=environment, input=text, capture_output=True, text=True,
                              pass_fds=lock.descriptors())
    said = [line for line in done.stderr.splitlines() if line.startswith("error: ")]
    if said:
        raise PlaceError(f"the record cannot be placed: {said[-1][len('error: '):]}")
    if done.returncode:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise PlaceError(f"the layout generator layout/{kit.name}/classd_unit.py failed while placing the record "
                         f"(exit code {done.returncode}): {last}")
    size = AREA.search(done.stdout)
    if not size:
        raise PlaceError(f"the layout generator printed no size of the cell: {done.stdout.strip()[-200:]}")
    return Placement(float(size[1]), float(size[2]), done.stdout)
