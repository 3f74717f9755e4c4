import re
import tomllib
from pathlib import Path

import pytest
from conftest import ROOT, bench_deck

from sicdsize import kits, points, runner

BENCH = ROOT / "benches/burst.sp"
STANDIN = ROOT / "tests/cases/burst/standin.sp"
CONFIG = ROOT / "signoff/classd_sg13g2.toml"
KIT = kits.kit("sg13g2")
TYPICAL = next(point for point in points.points(KIT.limits) if point.name == "tt")
CASE = re.compile(r"^case (\d+) time off (\S+) ratio (\S+)$", re.M)


def burst(tmp_path, cell, name="burst", **params):
    run = runner.Run(name, bench_deck(BENCH, cell, TYPICAL, **params), ("reenable_ratio",))
    run = runner.run_all(KIT, [run], tmp_path, say=lambda text: None)[0]
    cases = [(float(off), float(ratio)) for _, off, ratio in CASE.findall(Path(run.log).read_text())]
    return run.values["reenable_ratio"], cases


def standin(tmp_path, short, long):
    text = STANDIN.read_text().replace(".param spike_short=0.3", f".param spike_short={short}")
    cell = tmp_path / "standin.sp"
    cell.write_text(text.replace(".param spike_long=0.15", f".param spike_long={long}"))
    return cell


def reenable_limit():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "reenable_overshoot")


# the stand-in's steady peak is exactly the 1.5 V supply, so a spike of s past a rail reads (1.5 + |s|) / 1.5
@pytest.mark.parametrize("short, long", [(0.3, 0.15), (0.15, 0.3), (-0.3, -0.15), (-0.15, -0.3)])
def test_largest_of_the_sweep_in_either_order_and_device(tmp_path, short, long):
    worst, cases = burst(tmp_path, standin(tmp_path, short, long), en_shift=0.25)
    assert worst == pytest.approx(1.2, rel=1e-4)
    assert [off for off, _ in cases] == pytest.approx([0.2e-9, 0.5e-9, 1e-9, 2e-9, 3e-9, 5e-9, 10e-9, 30e-9])
    # EN low for less than 1 ns takes the short spike
    expected = [(1.5 + abs(short if off < 1e-9 else long)) / 1.5 for off, _ in cases]
    assert [ratio for _, ratio in cases] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("spike", [0.149, 0.151])
def test_just_either_side_of_the_limit(tmp_path, spike):
    worst, _ = burst(tmp_path, standin(tmp_path, spike, 0.0), en_shift=0)
    assert worst == pytest.approx((1.5 + spike) / 1.5, rel=1e-5)
    assert (worst > reenable_limit()) == (spike > 0.15)


@pytest.mark.parametrize("case, off, ratio", [(2, 0.5e-9, 1.2), (8, 30e-9, 1.1), (26, 0.5e-9, 1.2)])
def test_one_case_alone(tmp_path, case, off, ratio):
    worst, cases = burst(tmp_path, standin(tmp_path, 0.3, 0.15), burst=case)
    assert [found for found, _ in cases] == pytest.approx([off])
    assert worst == pytest.approx(ratio, rel=1e-4)


def test_three_chosen_cases_in_one_run(tmp_path):
    worst, cases = burst(tmp_path, standin(tmp_path, 0.15, 0.3), burst=2, burst2=8, burst3=26)
    assert [off for off, _ in cases] == pytest.approx([0.5e-9, 30e-9, 0.5e-9])
    assert [ratio for _, ratio in cases] == pytest.approx([1.1, 1.2, 1.1], rel=1e-4)
    assert worst == pytest.approx(1.2, rel=1e-4)


def test_a_case_in_the_sweep_equals_the_case_alone(tmp_path):
    # second simulation on the schematic: the sweep runs its cases one after another, each 8 periods after
    # the cell is back on, so the fourth case must read as it does when it is run alone
    netlist = KIT.build / "classd_unit.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: make build first")
    _, swept = burst(tmp_path / "sweep", netlist, en_shift=0.75)
    alone, single = burst(tmp_path / "alone", netlist, burst=3 * 8 + 4)
    assert single[0][0] == swept[3][0] == 2e-9
    assert swept[3][1] == pytest.approx(alone, abs=2e-3)
