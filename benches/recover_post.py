#!/usr/bin/env python3
import sys
from pathlib import Path

from waveform import WaveformError, crossing, positive, read_waveform, setting

WAVEFORM = "recover.txt"
COLUMNS = ("time", "v(en)", "v(out)")
BAND = (0.4, 0.6)
SHARE_AT = 1e-6


def at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            weight = (when - times[index - 1]) / span if span else 1.0
            return values[index - 1] + (values[index] - values[index - 1]) * weight
    raise WaveformError(f"the waveform ends at {times[-1] * 1e6:.4g} us, before {when * 1e6:.4g} us")


def figures(times, en, out, vdd):
    # EN's fall at half supply
    fall = crossing(times, en, vdd / 2, False, -float("inf"))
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
        times, en, out = read_waveform(Path(setting("SIGNOFF_DIR")) / WAVEFORM, COLUMNS)
        found = figures(times, en, out, vdd)
    except WaveformError as error:
        sys.exit(f"recover_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
