import math

import pytest

from sicdsize import equations, predict

VOLTS = [0.0, 0.75, 1.5]


def table():
    """Leakage per um: doubling with each step of drain voltage, falling with length, rising with finger width."""
    leak = {}
    for kind in "np":
        for length, scale in ((0.13, 1.0), (0.18, 0.25)):
            leak[f"{kind}_{length:g}"] = {f"{finger:g}": [scale * grow * value for value in (1e-12, 2e-12, 4e-12)]
                                          for finger, grow in ((0.15, 0.5), (5.0, 1.0))}
    return {"volts": VOLTS, "leak": leak}


def test_leak_at_a_point_of_the_table():
    assert predict.leak(table(), "n", 0.13, 1.5, 5.0) == pytest.approx(4e-12)
    assert predict.leak(table(), "p", 0.18, 0.75, 0.15) == pytest.approx(0.25 * 0.5 * 2e-12)


def test_leak_between_lengths_and_fingers_lies_between():
    middle = predict.leak(table(), "n", 0.155, 1.5, 5.0)
    assert 1e-12 < middle < 4e-12
    assert middle == pytest.approx(math.sqrt(4e-12 * 1e-12), rel=1e-6)
    assert 2e-12 < predict.leak(table(), "n", 0.13, 1.5, 1.0) < 4e-12


def test_leak_of_a_narrow_finger_is_its_own():
    assert predict.leak(table(), "n", 0.13, 1.5, 0.15) == pytest.approx(0.5 * predict.leak(table(), "n", 0.13, 1.5, 5.0))


@pytest.mark.parametrize("length", [0.12, 0.19])
def test_leak_outside_the_lengths_of_the_table_fails(length):
    with pytest.raises(equations.SolveError):
        predict.leak(table(), "n", length, 1.5, 5.0)


def test_leak_of_a_missing_flavour_fails():
    found = table()
    del found["leak"]["p_0.13"], found["leak"]["p_0.18"]
    with pytest.raises(equations.SolveError):
        predict.leak(found, "p", 0.13, 1.5, 5.0)
