#!/usr/bin/env python3
import math
import sys
from pathlib import Path

from waveform import WaveformError, crossing, positive, read_waveform, setting

WAVEFORM = "wake.txt"
COLUMNS = ("time", "v(en)", "v(out)")
REFERENCE_PERIODS = 4
STEP_PERIODS = 4
DISABLE_WINDOW = 10e-9
WAKE_FRACTION = 0.9
MINIMUM_SWING = 0.8


def window(times, values, start, end):
    found = [value for time, value in zip(times, values) if start <= time <= end]
    if not found:
        raise WaveformError(f"no sample between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
    return found


def swing(times, out, start, end):
    found = window(times, out, start, end)
    return max(found) - min(found)


def figures(times, en, out, vdd, fc):
    period = 1 / fc

    # en edges at half supply
    enabled = crossing(times, en, vdd / 2, True, -math.inf)
    if enabled is None:
        raise WaveformError("EN never rises through half supply")
    disabled = crossing(times, en, vdd / 2, False, enabled)
    if disabled is None:
        raise WaveformError("EN never falls through half supply after it rises")
    reference_start = disabled - REFERENCE_PERIODS * period
    if reference_start < enabled:
        raise WaveformError(f"EN falls {(disabled - enabled) * 1e9:.3f} ns after it rises, "
                            f"less than the {REFERENCE_PERIODS} reference periods")
    # the deck stops at the requested time, which can land a rounding error short of it
    if times[-1] < disabled + DISABLE_WINDOW - 1e-3 * period:
        raise WaveformError(f"the waveform ends {(times[-1] - disabled) * 1e9:.3f} ns after EN falls, "
                            f"short of the {DISABLE_WINDOW * 1e9:g} ns window")

    # settled swing and device voltage
    reference = sum(swing(times, out, disabled - (index + 1) * period, disabled - index * period)
                    for index in range(REFERENCE_PERIODS)) / REFERENCE_PERIODS
    device = [max(abs(value), abs(vdd - value)) for value in out]
    settled_peak = max(window(times, device, reference_start, disabled))

    # a cell that never wakes has no settled peak to compare with, so it gets no figure at all
    if reference < MINIMUM_SWING * vdd:
        print(f"note: no figure is printed because the settled swing of {reference:.4g} V "
              f"is below {MINIMUM_SWING:.0%} of the {vdd:g} V supply", file=sys.stderr)
        return {}

    found = {}
    index = 0
    while enabled + (index + 1) * period <= disabled:
        if swing(times, out, enabled + index * period, enabled + (index + 1) * period) >= WAKE_FRACTION * reference:
            found["t90_ns"] = (index + 1) * period * 1e9
            break
        index += 1

    found["vpeak_ratio"] = max(window(times, device, enabled, enabled + STEP_PERIODS * period)) / settled_peak
    found["vpeak_dis_ratio"] = max(window(times, device, disabled, disabled + DISABLE_WINDOW)) / settled_peak
    return found


def main():
    try:
        vdd = positive("SIGNOFF_VDD")
        fc = positive("SIGNOFF_FC")
        times, en, out = read_waveform(Path(setting("SIGNOFF_DIR")) / WAVEFORM, COLUMNS)
        found = figures(times, en, out, vdd, fc)
    except WaveformError as error:
        sys.exit(f"wake_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
