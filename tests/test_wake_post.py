import tomllib
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wake_post.py"
CASES = ROOT / "tests" / "cases" / "wake"
LIMITS = ROOT / "signoff" / "classd_sg13g2.limits.toml"

# the cases are drawn at 1 GHz from 1.5 V, with EN rising through half supply at 2 ns and falling at 22 ns
VDD = 1.5
FC = 1e9


def run_post(tmp_path, case):
    return conftest.run_post(tmp_path, SCRIPT, "wake.txt", None if case == "missing" else CASES / f"{case}.txt", vdd=VDD, fc=FC)


def t90_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "wake.t90_ns")


def test_good_waveform(tmp_path):
    done, figures = run_post(tmp_path, "good")
    assert done.returncode == 0, done.stderr

    # swings of the periods after EN rises are 0.6, 1.2 and 1.44 V against a settled 1.5 V,
    # so the third period is the first at 90% (1.35 V) and it ends 3 ns after EN rises
    assert figures["t90_ns"] == pytest.approx(3.0)

    # settled device voltage 1.5 V; OUT dips to -0.3 V after the rise and reaches 1.95 V after the fall
    assert figures["vpeak_ratio"] == pytest.approx((VDD + 0.3) / 1.5)
    assert figures["vpeak_dis_ratio"] == pytest.approx(1.95 / 1.5)


def test_never_wakes(tmp_path):
    # no settled swing, so no peak ratio either
    done, figures = run_post(tmp_path, "never_wakes")
    assert done.returncode == 0, done.stderr
    assert figures == {}
    assert "no figure is printed" in done.stderr


def test_late_wake_fails_the_row(tmp_path):
    done, figures = run_post(tmp_path, "late")
    assert done.returncode == 0, done.stderr

    # 90% is reached 10.1 ns after EN rises, inside the eleventh period
    assert figures["t90_ns"] == pytest.approx(11.0)
    assert figures["t90_ns"] > t90_limit()


@pytest.mark.parametrize("case", ["garbled", "empty", "short", "missing"])
def test_bad_waveform_gives_no_figure(tmp_path, case):
    done, figures = run_post(tmp_path, case)
    assert done.returncode != 0
    assert figures == {}
    assert "wake_post:" in done.stderr


@pytest.mark.parametrize("first", ["mp", "mn"])
@pytest.mark.parametrize("larger", ["mp", "mn"])
def test_largest_device_voltage(tmp_path, larger, first):
    done, figures = run_post(tmp_path, f"{larger}_larger_{first}_first")
    assert done.returncode == 0, done.stderr

    # the larger overshoot is 1.8 V after the rise and 1.95 V after the fall, the smaller 1.65 and 1.7 V
    assert figures["vpeak_ratio"] == pytest.approx(1.8 / 1.5)
    assert figures["vpeak_dis_ratio"] == pytest.approx(1.95 / 1.5)
