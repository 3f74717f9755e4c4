import array
import math
import os
import sys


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


def read_raw(path, names):
    """The scale and the named vectors of an ngspice binary raw file of one real plot, as lists."""
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path} is not an ngspice binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    variables = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables = [entry.split() for entry in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if fields.get("flags", "").split()[:1] != ["real"]:
        raise WaveformError(f"{path} holds a plot with flags {fields.get('flags')!r}, not a real one")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path} does not give its number of variables and points") from None
    if len(variables) != count or any(len(entry) < 2 or entry[0] != str(place) for place, entry in enumerate(variables)):
        raise WaveformError(f"{path} lists {len(variables)} variables in a garbled table, not {count}")
    if points < 2:
        raise WaveformError(f"{path} holds fewer than two samples")

    values = array.array("d")
    body = data[marker + len("Binary:\n"):]
    if len(body) != count * points * values.itemsize:
        raise WaveformError(f"{path} holds {len(body)} bytes of samples, not {count * points * values.itemsize}")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()

    places = {entry[1].lower(): place for place, entry in enumerate(variables)}
    missing = [name for name in names if name.lower() not in places]
    if missing:
        raise WaveformError(f"{path} has no vector {', '.join(missing)}")
    times = values[0::count].tolist()
    if not all(map(math.isfinite, values)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path} goes back in time")
    return times, {name: values[places[name.lower()]::count].tolist() for name in names}
