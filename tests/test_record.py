import re
import subprocess
import sys
from pathlib import Path

import pytest

from sicdsize import record, topology

ROOT = Path(__file__).resolve().parent.parent
VALID = ROOT / "tests/cases/records/valid.toml"
GARBLED = {
    "missing device": lambda text: re.sub(r"(?m)^MN = .*\n", "", text),
    "even chain": lambda text: re.sub(r"(?m)^XD3_[PN] = .*\n", "", text),
    "fractional fingers": lambda text: re.sub(r"(?m)^(MN = \{.*ng = )\d+", r"\g<1>16.5", text),
    "negative width": lambda text: re.sub(r"(?m)^(MN = \{w = )", r"\g<1>-", text),
    "unmatched keeper": lambda text: re.sub(r"(?m)^MBN3 = .*\n", "", text),
    "unknown device": lambda text: text.replace("[devices]\n", "[devices]\nMX = {w = 1.0, l = 0.13, ng = 1}\n"),
    "no header": lambda text: text.split("\n", 1)[1],
    "not toml": lambda text: text.replace("[devices]", "[devices"),
    "empty": lambda text: "",
}


def test_valid_record_reads():
    devices = topology.devices(record.load(VALID))
    names = {device.name for device in devices}
    assert {"MP", "MN", "MBP1", "MBN1", "XFP_C", "XFN_C", "XE1_P"} <= names
    keeper = [device for device in devices if device.name.startswith("MB")]
    assert all(device.g == device.d and device.b == device.s for device in keeper)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record_fails(case, tmp_path):
    path = tmp_path / "classd_unit.toml"
    path.write_text(GARBLED[case](VALID.read_text()))
    with pytest.raises(record.RecordError):
        record.load(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.load(tmp_path / "absent.toml")


def test_written_record_reads_back(tmp_path):
    found = record.load(VALID)
    path = tmp_path / "again.toml"
    record.write(path, found, "test")
    assert topology.devices(record.load(path)) == topology.devices(found)


def test_generator_refuses_garbled_record(tmp_path):
    python = ROOT / ".venvs/ihp/bin/python"
    path = tmp_path / "classd_unit.toml"
    path.write_text(GARBLED["even chain"](VALID.read_text()))
    netlist = tmp_path / "classd_unit.spice"
    done = subprocess.run([str(python), str(ROOT / "sicdsize/generators/classd_hdl21.py"), "--kit", "sg13g2", str(path), str(netlist)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "odd number of stages" in done.stderr
    assert not netlist.exists()
