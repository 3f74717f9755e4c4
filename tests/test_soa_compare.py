import importlib.machinery
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
loader = importlib.machinery.SourceFileLoader("soa_compare", str(ROOT / "scripts" / "soa-compare"))
spec = importlib.util.spec_from_loader("soa_compare", loader)
soa = importlib.util.module_from_spec(spec)
loader.exec_module(soa)

OPERATING = "OSDI(debug) n.xdut.x7.nsg13_lv_nmos: PSP103VA: Vds=-1.26602e+06 has exceeded Vds_max=1.6"


def log(*lines):
    return "\n".join(["Circuit: * stress", OPERATING, "Initial Transient Solution", "--------", *lines, "done"])


def test_warnings_of_the_operating_point_are_not_read():
    found = soa.flagged(log("OSDI(debug) n.xdut.x3.nsg13_lv_pmos: PSP103VA: Vgs=-1.61 has exceeded Vgs_max=1.6",
                            "OSDI(debug) n.xdut.x3.nsg13_lv_pmos: PSP103VA: Vds=1.64 has exceeded Vds_max=1.6",
                            "OSDI(debug) n.xdut.xxdrv.xxfp_n.nsg13_lv_nmos: PSP103VA: Vds=1.62 has exceeded Vds_max=1.6"),
                        "xdut")
    assert found == {"x3": pytest.approx(1.64), "xxdrv/xxfp_n": pytest.approx(1.62)}


def test_largest_value_of_a_device_in_both_orders():
    first = "OSDI(debug) n.xdut.x3.nsg13_lv_pmos: PSP103VA: Vds=1.70 has exceeded Vds_max=1.6"
    second = "OSDI(debug) n.xdut.x3.nsg13_lv_pmos: PSP103VA: Vgs=-1.65 has exceeded Vgs_max=1.6"
    assert soa.flagged(log(first, second), "xdut") == soa.flagged(log(second, first), "xdut") == {"x3": pytest.approx(1.7)}


@pytest.mark.parametrize("text, says", [
    (log("OSDI(debug) n.xdut.x3.nsg13_lv_pmos: PSP103VA: Vds=1.7e has exceeded"), "unparsed warning"),
    (log("OSDI(debug) n.xdut.x3.nsg13_lv_pmos: PSP103VA: Vds=1.7.1 has exceeded Vds_max=1.6"), "unparsed warning"),
    (log("OSDI(debug) n.other.x3.nsg13_lv_pmos: PSP103VA: Vds=1.7 has exceeded Vds_max=1.6"), "unparsed warning"),
    ("Circuit: * stress\n" + OPERATING, "no transient"),
])
def test_garbled_or_missing_transient_fails(text, says):
    with pytest.raises(soa.WaveformError, match=says):
        soa.flagged(text, "xdut")


def test_missing_run_folder_fails_in_one_line(tmp_path):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "soa-compare"), "--kit", "sg13g2", "--folder",
                           str(tmp_path / "none"), "--reference", str(ROOT / "views/sg13g2/classd_unit.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("soa-compare: ") and "Traceback" not in done.stderr
