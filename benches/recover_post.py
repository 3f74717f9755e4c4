#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

WAVEFORM = "recover.txt"
COLUMNS = ("time", "v(en)", "v(out)")
BAND = (0.4, 0.6)
SHARE_AT = 1e-6


class WaveformError(Exception):
    pass


def positive(name):
    text = os.environ.get(name)
    if not text:
        raise WaveformError(f"${name} is not set")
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


def at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            weight = (when - times[index - 1]) / span if span else 1.0
            return values[index - 1] + (values[index] - values[index - 1]) * weight
    raise WaveformError(f"the waveform ends at {times[-1] * 1e6:.4g} us, before {when * 1e6:.4g} us")


def figures(times, en, out, vdd):
    # EN's fall at half supply
    fall = next((times[index - 1] + (times[index] - times[index - 1]) * (en[index - 1] - vdd / 2) / (en[index - 1] - en[index])
                 for index in range(1, len(times)) if en[index - 1] > vdd / 2 >= en[index]), None)
    if fall is None:
        raise WaveformError("EN never falls through half supply")

    # share of the supply held by MP, and the last sample outside the band
    share = [(vdd - value) / vdd for value in out]
    low, high = BAND
    outside = [index for index in range(len(times)) if times[index] >= fall and not low <= share[index] <= high]
    if not outside:
        raise WaveformError("the share never leaves the band after EN falls, so the disable did not happen")
    last = outside[-1]
    if last == len(times) - 1:
        print(f"note: no figure is printed because MP still holds {share[-1]:.3f} of the supply when the waveform ends "
              f"{(times[-1] - fall) * 1e6:.4g} us after EN falls", file=sys.stderr)
        return {}

    # interpolated entry into the band after that sample
    edge = high if share[last] > high else low
    entry = times[last] + (times[last + 1] - times[last]) * (share[last] - edge) / (share[last] - share[last + 1])
    return {"recover_us": (entry - fall) * 1e6, "share_p_1us": at(times, share, fall + SHARE_AT)}


def main():
    try:
        vdd = positive("SIGNOFF_VDD")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveformError("$SIGNOFF_DIR is not set")
        times, en, out = read_waveform(Path(folder) / WAVEFORM)
        found = figures(times, en, out, vdd)
    except WaveformError as error:
        sys.exit(f"recover_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
