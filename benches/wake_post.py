#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

WAVEFORM = "wake.txt"
COLUMNS = ("time", "v(en)", "v(out)")
REFERENCE_PERIODS = 4
STEP_PERIODS = 4
DISABLE_WINDOW = 10e-9
WAKE_FRACTION = 0.9
MINIMUM_SWING = 0.8


class WaveformError(Exception):
    pass


def setting(name):
    text = os.environ.get(name)
    if not text:
        raise WaveformError(f"${name} is not set")
    return text


def positive(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise WaveformError(f"${name} must be a positive number, not {text!r}")
    return value


def read_waveform(path):
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)} in its header line {' '.join(lines[0])!r}")
    places = [header.index(name) for name in COLUMNS]

    columns = [[] for _ in COLUMNS]
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(fields[place]) for place in places]
        except ValueError:
            raise WaveformError(f"{path} line {number} holds something other than numbers") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path} line {number} holds a value that is not finite")
        if columns[0] and row[0] < columns[0][-1]:
            raise WaveformError(f"{path} line {number} goes back in time")
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    return columns


def crossing(times, values, level, rising, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (before < 0 <= now) if rising else (before > 0 >= now):
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - now)
    return None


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
        times, en, out = read_waveform(Path(setting("SIGNOFF_DIR")) / WAVEFORM)
        found = figures(times, en, out, vdd, fc)
    except WaveformError as error:
        sys.exit(f"wake_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
