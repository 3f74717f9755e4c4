import tomllib
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "recover_post.py"
CASES = ROOT / "tests" / "cases" / "recover"
CONFIG = ROOT / "signoff" / "classd_sg13g2.toml"

# the cases are drawn from 1.5 V, with EN falling through half supply at 10 ns
VDD = 1.5


def run_post(tmp_path, case):
    return conftest.run_post(tmp_path, SCRIPT, "recover.txt", None if case == "missing" else CASES / f"{case}.txt", vdd=VDD)


def recovery_limit():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "recover.recover_us")


@pytest.mark.parametrize("case, expected", [("from_above", 4.0), ("from_below", 7.0)])
def test_entry_from_either_side(tmp_path, case, expected):
    done, figures = run_post(tmp_path, case)
    assert done.returncode == 0, done.stderr
    assert figures["recover_us"] == pytest.approx(expected, rel=1e-3)


def test_share_at_one_microsecond(tmp_path):
    # MP's share falls linearly from 1.0 at 5 ns to 0.6 at 4 us after EN falls
    done, figures = run_post(tmp_path, "from_above")
    assert figures["share_p_1us"] == pytest.approx(1.0 - 0.4 * (1e-6 - 5e-9) / (4e-6 - 5e-9), rel=1e-3)


def test_a_second_exit_counts_and_fails_the_row(tmp_path):
    # in the band from 2 us, out again at 3 us, back for good just past the limit
    done, figures = run_post(tmp_path, "leaves_again")
    assert done.returncode == 0, done.stderr
    assert figures["recover_us"] == pytest.approx(15.01, rel=1e-4)
    assert figures["recover_us"] > recovery_limit()


def test_never_recovers(tmp_path):
    done, figures = run_post(tmp_path, "never_recovers")
    assert done.returncode == 0, done.stderr
    assert figures == {}
    assert "no figure is printed" in done.stderr


@pytest.mark.parametrize("case", ["garbled", "empty", "short", "missing"])
def test_bad_waveform_gives_no_figure(tmp_path, case):
    done, figures = run_post(tmp_path, case)
    assert done.returncode != 0
    assert figures == {}
    assert "recover_post:" in done.stderr
