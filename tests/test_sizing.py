import subprocess
import sys
from pathlib import Path

from sicdsize import kits, record, topology

ROOT = Path(__file__).resolve().parent.parent


def test_committed_record_is_what_size_writes(tmp_path):
    kit = kits.kit("sg13g2")
    output = tmp_path / "classd_unit.toml"
    done = subprocess.run([sys.executable, "-m", "sicdsize", "size", "--kit", kit.name, "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert output.read_text() == kit.record.read_text()


def test_record_keeps_the_parking_rules():
    devices = {device.name: device for device in topology.devices(record.load(kits.kit("sg13g2").record))}
    stages = [name for name in devices if name.startswith("XD") and name.endswith("_P")]
    assert len(stages) % 2 == 1
    assert devices["XFP_H"].w <= 0.3 and devices["XFN_H"].w <= 0.3
    assert devices["XFN_C"].g == "ENL" and devices["XFP_C"].g == "ENLB"
