import math
import os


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


def read_waveform(path, names):
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)} in its header line {' '.join(lines[0])!r}")
    places = [header.index(name) for name in names]

    columns = [[] for _ in names]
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
