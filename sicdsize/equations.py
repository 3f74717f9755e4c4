"""The equation set: on-resistance, output power, driver power, the loss terms, the off-state solve and recharge time."""

import bisect
import math


class SolveError(ValueError):
    pass


class StopsShort(SolveError):
    """A recharge whose current ends before the voltage reaches its goal."""


def on_resistance(ron_per_um, width):
    if width <= 0:
        raise ValueError("a width must be positive")
    return ron_per_um / width


def edge_factor(fc, t_rise):
    """Fundamental of a trapezoid over that of a square wave of the same swing."""
    x = math.pi * fc * t_rise
    return 1.0 if x == 0 else math.sin(x) / x


def fundamental(vdd, r_load, r_on, fc=0.0, t_rise=0.0):
    """Peak fundamental voltage across the load of a series-tuned class-D stage."""
    return 2 * vdd / math.pi * edge_factor(fc, t_rise) * r_load / (r_load + r_on)


def output_power(vdd, r_load, r_on, fc=0.0, t_rise=0.0):
    return fundamental(vdd, r_load, r_on, fc, t_rise) ** 2 / (2 * r_load)


def pout_ratio(vdd, r_load, r_on, fc=0.0, t_rise=0.0):
    return output_power(vdd, r_load, r_on, fc, t_rise) / output_power(vdd, r_load, 0.0)


def on_resistance_for(pout, edge, r_load):
    """The on-resistance that leaves pout_ratio at pout when the edges alone cost edge."""
    if not 0 < pout < edge <= 1:
        raise ValueError(f"pout {pout} must lie between 0 and the edge factor {edge}")
    return r_load * (math.sqrt(edge / pout) - 1)


def switching_power(charges, vdd, fc):
    """CV^2 f of every switched node: each charge is taken from the supply once a period."""
    return fc * vdd * sum(charges)


# a short-circuit share this far below zero is a failed fit, not a measurement
SHORT_FLOOR = 0.05


def short_circuit_power(p_switch, share):
    """The driver's short-circuit power, as the fitted share of its switching power."""
    if not (math.isfinite(share) and share > -SHORT_FLOOR):
        raise SolveError(f"a short-circuit share of {share} is not a fitted share")
    return p_switch * share


def crowbar_charge(guards, guard_ps):
    """Crowbar charge per um of the NMOS power device and per period at a guard time, from (guard, charge) pairs.
    Beyond the largest guard of the table the pair no longer overlaps, so the charge there holds."""
    if len(guards) < 2:
        raise SolveError("a crowbar table needs at least two guard times")
    if guard_ps < guards[0][0]:
        raise SolveError(f"a guard time of {guard_ps:.1f} ps lies below the crowbar table, which starts at {guards[0][0]:g} ps")
    return interpolate([guard for guard, _ in guards], [charge for _, charge in guards], guard_ps)


def drain_efficiency(p_out, r_on, r_load, p_drain, p_driver, p_crowbar=0.0):
    """Output power over all supply power. The driver's short-circuit power is part of p_driver, and the output
    pair's crowbar is its own term."""
    return p_out / (p_out * (1 + r_on / r_load) + p_drain + p_crowbar + p_driver)


def interpolate(xs, ys, x):
    """Linear in the logarithm of the current, which leakage and diode currents follow."""
    if not xs or len(xs) != len(ys):
        raise SolveError("an empty or ragged table")
    if x <= xs[0]:
        return ys[0] * max(x, 0) / xs[1] if xs[0] == 0 and len(xs) > 1 else ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    if y0 <= 0 or y1 <= 0:
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return math.exp(math.log(y0) + (math.log(y1) - math.log(y0)) * (x - x0) / (x1 - x0))


def keeper_half(volts, diode, count, v):
    """Current of count matched diodes in series across v; each holds v / count."""
    return interpolate(volts, diode, v / count)


def recharge_time(capacitance, current, v_from, v_to, steps=400):
    """Time for current(v) to carry a capacitance from v_from to v_to: the sum of C dv / i over the way."""
    if capacitance <= 0 or v_to <= v_from:
        raise SolveError("a recharge needs a positive capacitance and a rising voltage")
    step = (v_to - v_from) / steps
    total = 0.0
    for index in range(steps):
        flow = current(v_from + (index + 0.5) * step)
        if not flow > 0:
            raise StopsShort(f"the charging current stops at {v_from + (index + 0.5) * step:.3f} V, short of {v_to:.3f} V")
        total += capacitance * step / flow
    return total


def solve_off(vdd, pull_up, pull_down, steps=80):
    """The output voltage where the current from VDD equals the current to VSS.

    pull_up(v) is the current through the upper branch with v across it, pull_down(v) the same
    for the lower branch; both must rise with v.
    """
    low, high = 0.0, vdd
    balance = lambda v: pull_up(vdd - v) - pull_down(v)
    if balance(low) < 0 or balance(high) > 0:
        raise SolveError("the branches do not cross between the rails")
    for _ in range(steps):
        middle = (low + high) / 2
        if balance(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
