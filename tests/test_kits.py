import subprocess
import sys
from pathlib import Path

import pytest

from sicdsize import kits

ROOT = Path(__file__).resolve().parent.parent


def test_unknown_kit_is_refused_with_the_known_names():
    with pytest.raises(kits.KitError) as error:
        kits.kit("nokit")
    assert "nokit" in str(error.value) and "sg13g2" in str(error.value)


@pytest.mark.parametrize("command", ["characterise", "size", "build"])
def test_cli_refuses_unknown_kit_before_writing(command, tmp_path):
    output = tmp_path / "classd_unit.toml"
    done = subprocess.run([sys.executable, "-m", "sicdsize", command, "--kit", "nokit", "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr and "sg13g2" in done.stderr
    assert not output.exists() and not (ROOT / "build/nokit").exists() and not (ROOT / "designs/nokit").exists()


def test_generator_refuses_unknown_kit(tmp_path):
    python = ROOT / ".venvs/ihp/bin/python"
    netlist = tmp_path / "classd_unit.spice"
    done = subprocess.run([str(python), str(ROOT / "sicdsize/generators/classd_hdl21.py"), "--kit", "nokit",
                           str(ROOT / "tests/cases/records/valid.toml"), str(netlist)], capture_output=True, text=True)
    assert done.returncode != 0 and "nokit" in done.stderr
    assert not netlist.exists()


def test_model_lines_follow_signoff_sections():
    kit = kits.kit("sg13g2")
    lines = kit.model_lines("ff")
    assert any(line.endswith("cornerMOSlv.lib mos_ff") for line in lines)
    assert any(line.endswith("cornerMOSlv.lib mos_tt_mismatch") for line in kit.model_lines("tt", mismatch=True))
    assert all("osdi" in line for line in kit.spiceinit().split("\n") if "psp103" in line)
