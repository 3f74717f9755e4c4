"""Evaluation points: the conditions at which signoff judges each row of the specification."""

import dataclasses
import itertools
import tomllib


class PointsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()
    changes: tuple = ()
    seed: int = None

    @property
    def name(self):
        words = [self.corner, *(f"{key}={value:g}" for key, value in self.changes)]
        return " ".join(words + [f"sample {self.seed}"] * bool(self.seed))

    @property
    def condition(self):
        """What the models see: points that differ only in their name simulate alike."""
        return self.process, self.vdd, self.temp, self.seed

    def param(self, key):
        return dict(self.params)[key]


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False
    points: tuple = ()

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None], default=0.0)


def read_limits(path):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise PointsError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise PointsError(f"{path}: {error}") from None
    corners = table.get("corner")
    rows = table.get("spec")
    if not corners or not rows:
        raise PointsError(f"{path}: needs [[corner]] and [[spec]] entries")
    return corners, rows


def _corner(entry, path):
    try:
        return Point(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                     tuple(sorted(entry.get("params", {}).items())))
    except (KeyError, TypeError, ValueError) as error:
        raise PointsError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None


def rows(path):
    """Every row with the points at which it is judged, expanded as signoff does."""
    corners, entries = read_limits(path)
    corners = [_corner(entry, path) for entry in corners]
    found = []
    for entry in entries:
        if "name" not in entry or "figure" not in entry:
            raise PointsError(f"{path}: a [[spec]] row lacks its name or figure")
        samples = int(entry.get("samples", 0))
        if samples:
            typical = next((corner for corner in corners if corner.process == "tt"), None)
            if typical is None:
                raise PointsError(f"{path}: row {entry['name']} draws mismatch samples, and no corner is typical")
            points = [dataclasses.replace(typical, seed=sample + 1) for sample in range(samples)]
        else:
            at = {key: value if isinstance(value, list) else [value] for key, value in sorted(entry.get("at", {}).items())}
            points = []
            for corner in corners:
                for values in itertools.product(*at.values()):
                    changes = tuple(zip(at, map(float, values)))
                    moved = dict(changes)
                    points.append(dataclasses.replace(corner, vdd=moved.get("vdd", corner.vdd), temp=moved.get("temp", corner.temp),
                                                      changes=changes))
        found.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), bool(entry.get("stretch")), tuple(points)))
    return found


def points(path):
    """Each distinct point once, in the order of the rows."""
    return list(dict.fromkeys(point for row in rows(path) for point in row.points))


def conditions(path):
    """One point for each distinct simulated condition."""
    found = {}
    for point in points(path):
        found.setdefault(point.condition, point)
    return list(found.values())


def worst(row, values):
    """(value, point) with the least margin against the row's limits, from {point: value}."""
    if not values:
        raise PointsError(f"row {row.name} has no value to judge")
    return min(((value, point) for point, value in values.items()), key=lambda pair: row.margin(pair[0]))
