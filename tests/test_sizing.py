import subprocess
import sys
from pathlib import Path

import pytest

from sicdsize import kits, record, topology

ROOT = Path(__file__).resolve().parent.parent


def test_committed_record_is_what_size_writes(tmp_path):
    kit = kits.kit("sg13g2")
    output = tmp_path.resolve() / "classd_unit.toml"
    done = subprocess.run([sys.executable, "-m", "sicdsize", "size", "--kit", kit.name, "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # the header names the --output of this run, which the committed record's does not
    written_first, written_rest = output.read_text().split("\n", 1)
    first, rest = kit.record.read_text().split("\n", 1)
    assert written_rest == rest
    assert written_first == first.replace(f"--kit {kit.name}`", f"--kit {kit.name} --output {output}`")


def test_record_keeps_the_parking_rules():
    devices = {device.name: device for device in topology.devices(record.load(kits.kit("sg13g2").record))}
    stages = [name for name in devices if name.startswith("XD") and name.endswith("_P")]
    assert len(stages) % 2 == 1
    assert devices["XFP_H"].w <= 0.3 and devices["XFN_H"].w <= 0.3
    assert devices["XFN_C"].g == "ENL" and devices["XFP_C"].g == "ENLB"


def test_record_holds_the_in_limit():
    targets = record.load(kits.kit("sg13g2").record)["targets"]
    assert 0 < targets["in_ff"] <= targets["cin_max_ff"]


def test_chain_fits_the_budget_or_fails():
    from sicdsize import sizing

    kit = kits.kit("sg13g2")
    stages, inputs = sizing._chain(kit, 200.0, kit.cin_max_ff)
    assert sizing._chain(kit, 200.0, inputs[0]) == (stages, inputs)
    smaller, _ = sizing._chain(kit, 200.0, inputs[0] * 0.999)
    assert smaller > stages
    with pytest.raises(sizing.SizingError, match="IN limit"):
        sizing._chain(kit, 200.0, 0.01)
