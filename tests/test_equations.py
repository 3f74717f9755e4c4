import math

import pytest

from sicdsize import equations

VDD, FC, R = 1.5, 2.4e9, 77.5


def fourier_peak(wave, samples=20000):
    """Peak of the fundamental of one period, by a plain numerical series."""
    sine = sum(wave(k / samples) * math.sin(2 * math.pi * k / samples) for k in range(samples)) * 2 / samples
    cosine = sum(wave(k / samples) * math.cos(2 * math.pi * k / samples) for k in range(samples)) * 2 / samples
    return math.hypot(sine, cosine)


def trapezoid(rise):
    def wave(phase):
        if phase < rise:
            return VDD * phase / rise
        if phase < 0.5:
            return VDD
        if phase < 0.5 + rise:
            return VDD * (1 - (phase - 0.5) / rise)
        return 0.0
    return wave


def test_square_wave_fundamental_is_two_vdd_over_pi():
    assert equations.fundamental(VDD, R, 0.0) == pytest.approx(2 * VDD / math.pi)
    assert fourier_peak(trapezoid(1e-6)) == pytest.approx(2 * VDD / math.pi, rel=1e-3)


@pytest.mark.parametrize("rise_ps", [30, 60, 100])
def test_trapezoid_against_fourier_series(rise_ps):
    expected = fourier_peak(trapezoid(rise_ps * 1e-12 * FC))
    assert equations.fundamental(VDD, R, 0.0, FC, rise_ps * 1e-12) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("rise_ps", [30, 60, 100])
def test_edges_cost_power_as_the_square_of_the_edge_factor(rise_ps):
    ratio = fourier_peak(trapezoid(rise_ps * 1e-12 * FC)) / (2 * VDD / math.pi)
    assert equations.edge_factor(FC, rise_ps * 1e-12) == pytest.approx(ratio, rel=2e-3)
    assert equations.pout_ratio(VDD, R, 0.0, FC, rise_ps * 1e-12) == pytest.approx(ratio ** 2, rel=4e-3)


def test_on_resistance_divides_the_fundamental():
    assert equations.fundamental(VDD, R, 8.0) == pytest.approx(2 * VDD / math.pi * 77.5 / 85.5)
    assert equations.pout_ratio(VDD, R, 8.0) == pytest.approx((77.5 / 85.5) ** 2)
    assert equations.output_power(VDD, R, 0.0) * 1e3 == pytest.approx(5.883, abs=1e-3)


def test_on_resistance_for_inverts_pout_ratio():
    edge = equations.edge_factor(FC, 50e-12) ** 2
    r_on = equations.on_resistance_for(0.78, edge, R)
    assert equations.pout_ratio(VDD, R, r_on, FC, 50e-12) == pytest.approx(0.78)
    with pytest.raises(ValueError):
        equations.on_resistance_for(0.96, 0.95, R)


def test_switching_power_is_c_v_squared_f():
    assert equations.switching_power([100e-15 * VDD], VDD, FC) == pytest.approx(100e-15 * VDD ** 2 * FC)
    assert equations.switching_power([100e-15 * VDD], VDD, FC) * 1e3 == pytest.approx(0.54)
    assert equations.switching_power([100e-15 * VDD, 20e-15 * VDD, 5e-15], VDD, FC) == \
        pytest.approx((120e-15 * VDD + 5e-15) * VDD * FC)


def test_drain_efficiency_by_hand():
    # 4 mW out, 8 ohm in 77.5 ohm, 1 mW of drain loss, 3 mW of driver
    assert equations.drain_efficiency(4e-3, 8.0, 77.5, 1e-3, 3e-3) == pytest.approx(4 / (4 * 85.5 / 77.5 + 4))


@pytest.mark.parametrize("ratio", [4.0, 0.25])
def test_off_state_solve_in_both_senses(ratio):
    slope = 0.05
    up = lambda v: ratio * 1e-9 * math.exp(v / slope)
    down = lambda v: 1e-9 * math.exp(v / slope)
    expected = (VDD + slope * math.log(ratio)) / 2
    assert equations.solve_off(VDD, up, down) == pytest.approx(expected, abs=1e-6)


def test_recharge_time_of_an_rc():
    # 1 pF charged through 100 kohm from VDD: RC ln(VDD / (VDD - v)) to v
    current = lambda v: (VDD - v) / 100e3
    assert equations.recharge_time(1e-12, current, 0.0, 0.4 * VDD) == pytest.approx(100e3 * 1e-12 * math.log(1 / 0.6), rel=1e-4)
    assert equations.recharge_time(1e-12, lambda v: 1e-9, 0.3, 0.9) == pytest.approx(1e-12 * 0.6 / 1e-9)
    with pytest.raises(equations.SolveError):
        equations.recharge_time(1e-12, current, 0.0, 1.2 * VDD)


def test_off_state_solve_refuses_branches_that_do_not_cross():
    with pytest.raises(equations.SolveError):
        equations.solve_off(VDD, lambda v: -1.0, lambda v: 1.0)


def test_keeper_half_shares_its_voltage():
    volts = [0.0, 0.25, 0.5, 0.75]
    diode = [0.0, 1e-9, 1e-7, 1e-5]
    assert equations.keeper_half(volts, diode, 3, 0.75) == pytest.approx(1e-9)
    assert equations.keeper_half(volts, diode, 2, 0.75) == pytest.approx(1e-8, rel=1e-6)


def test_interpolate_refuses_a_garbled_table():
    with pytest.raises(equations.SolveError):
        equations.interpolate([], [], 0.1)
    with pytest.raises(equations.SolveError):
        equations.interpolate([0.0, 0.1], [1.0], 0.05)


def test_short_circuit_power_is_its_share_of_switching_power():
    assert equations.short_circuit_power(4e-3, 0.15) == pytest.approx(0.6e-3)
    assert equations.short_circuit_power(4e-3, 0.0) == 0.0
    assert equations.short_circuit_power(4e-3, -0.04) == pytest.approx(-0.16e-3)
    for share in (-0.06, float("nan"), float("inf")):
        with pytest.raises(equations.SolveError):
            equations.short_circuit_power(4e-3, share)


GUARDS = [(-20.0, 8e-15), (0.0, 1e-15), (20.0, 0.2e-15), (40.0, 0.1e-15)]


def test_crowbar_charge_against_guard_time():
    assert equations.crowbar_charge(GUARDS, -20.0) == pytest.approx(8e-15)
    assert 1e-15 < equations.crowbar_charge(GUARDS, -10.0) < 8e-15
    # the charge falls as the guard grows, and holds beyond the table's last guard
    assert equations.crowbar_charge(GUARDS, 10.0) < equations.crowbar_charge(GUARDS, -10.0)
    assert equations.crowbar_charge(GUARDS, 100.0) == pytest.approx(0.1e-15)


@pytest.mark.parametrize("guards, guard", [(GUARDS, -20.1), (GUARDS[:1], 0.0)])
def test_crowbar_charge_refuses_what_the_table_cannot_tell(guards, guard):
    with pytest.raises(equations.SolveError):
        equations.crowbar_charge(guards, guard)


def test_drain_efficiency_counts_short_circuit_once_and_crowbar_apart():
    # 4 mW out, 8 ohm in 77.5 ohm, 1 mW drain loss, 0.5 mW crowbar, 3 mW driver of which 0.4 mW short circuit
    p_driver = 2.6e-3 + equations.short_circuit_power(2.6e-3, 0.4 / 2.6)
    by_hand = 4 / (4 * 85.5 / 77.5 + 1 + 0.5 + 3)
    assert equations.drain_efficiency(4e-3, 8.0, 77.5, 1e-3, p_driver, 0.5e-3) == pytest.approx(by_hand)
    assert equations.drain_efficiency(4e-3, 8.0, 77.5, 1e-3, p_driver, 0.0) > by_hand
