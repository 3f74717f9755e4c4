"""Agreement of predicted and measured figures: the error of each pair, the misses and the largest error."""

import dataclasses
import math

# a pair is a miss when the prediction is further than this share of the measurement from it
LIMIT = 0.25


class AgreementError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Quantity:
    key: str
    title: str
    unit: str


@dataclasses.dataclass(frozen=True)
class Pair:
    key: str
    point: str
    predicted: float
    measured: float

    @property
    def error(self):
        """(predicted - measured) / measured."""
        return (self.predicted - self.measured) / self.measured

    @property
    def miss(self):
        return abs(self.error) > LIMIT


def _figure(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AgreementError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise AgreementError(f"{what} is {value!r}; it must be finite and positive")
    return float(value)


def pairs(key, predicted, measured):
    """One pair for each point of predicted that carries key, in that order. predicted and measured are
    {point: {key: value}}; every predicted point must have a measurement and every measurement a prediction."""
    chosen = [point for point, figures in predicted.items() if key in figures]
    if not chosen:
        raise AgreementError(f"no point has a predicted {key}")
    missing = [point for point in chosen if key not in measured.get(point, {})]
    if missing:
        raise AgreementError(f"no measured {key} at {', '.join(missing)}, where {key} is predicted")
    unpredicted = [point for point, figures in measured.items() if key in figures and point not in chosen]
    if unpredicted:
        raise AgreementError(f"a measured {key} at {', '.join(unpredicted)}, where no {key} is predicted")
    return [Pair(key, point, _figure(predicted[point][key], f"predicted {key} at {point}"),
                 _figure(measured[point][key], f"measured {key} at {point}")) for point in chosen]


def largest(found):
    """The pair whose error is the largest in magnitude; the first of equal ones."""
    if not found:
        raise AgreementError("no pair to pick the largest error from")
    return max(found, key=lambda pair: abs(pair.error))


def misses(found):
    return [pair for pair in found if pair.miss]
