"""The sizing record's off-state and recovery predictions against a second simulation. On-resistance and driver power
are held to the report's decks in tests/test_report.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import bench_deck

from sicdsize import characterise, kits, points, predict, record, runner

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests/cases/decks"
KIT = kits.kit("sg13g2")
NETLIST = KIT.build / "classd_unit.spice"


def simulate(tmp_path, name, corner="tt"):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: make build first")
    point = next(point for point in points.points(KIT.limits) if point.name == corner)
    params = "".join(f".param {key}={value}\n" for key, value in point.params)
    text = (DECKS / name).read_text().replace("CELL", str(NETLIST)).replace("VDDV", f"{point.vdd}")
    title, body = text.split("\n", 1)
    deck = "\n".join([title, *KIT.model_lines(point.process), f".temp {point.temp}", f".param vdd={point.vdd}", params + body])
    run = runner.run_all(KIT, [runner.Run(name, deck)], tmp_path)[0]
    return run.values, record.load(KIT.record)["predicted"][corner]


@pytest.mark.parametrize("corner", ["tt", "fast_cold temp=27"])
def test_off_state(tmp_path, corner):
    values, predicted = simulate(tmp_path, "off.sp", corner)
    assert values["leak_na"] == pytest.approx(predicted["leak_na"], rel=0.25)
    assert values["split_n"] == pytest.approx(predicted["split_n"], abs=0.02)


def test_split_recovery(tmp_path):
    # the keeper and the pair's leakage recharge the series capacitor and OUT's drain capacitance; the schematic
    # has no wiring, so the hand calculation leaves the wiring allowance out
    point = next(point for point in points.points(KIT.limits) if point.name == "tt")
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: make build first")
    run = runner.run_all(KIT, [runner.Run("recover", bench_deck(ROOT / "benches/recover.sp", NETLIST, point))], tmp_path)[0]
    environment = dict(os.environ, SIGNOFF_DIR=str(run.folder), SIGNOFF_VDD=str(point.vdd))
    done = subprocess.run([sys.executable, str(ROOT / "benches/recover_post.py")], capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    measured = runner.parse(done.stdout)["recover_us"]

    found = record.load(KIT.record)
    params = dict(point.params)
    c_load = 1 / (2 * math.pi * params["fc"] * params["q_load"] * params["r_unit"])
    table = characterise.characterise(KIT, say=lambda text: None)["tt"]
    expected = predict.recovery(predict.bare(KIT), found, table, c_load, 0.4) * 1e6
    assert measured == pytest.approx(expected, rel=0.2)
