from collections.abc import Mapping
from typing import Any, NamedTuple

import numpy as np

from toddle_rail.checks import MeasurementError


class Pick(NamedTuple):
    value: float
    index: int
    label: Any


def largest_magnitude(values, labels=None):
    """The value farthest from zero, with its sign kept."""
    return _pick(values, labels, lambda array: np.argmax(np.abs(array)))


def lowest(values, labels=None):
    return _pick(values, labels, np.argmin)


def highest(values, labels=None):
    return _pick(values, labels, np.argmax)


PICKS = {"magnitude": largest_magnitude, "lowest": lowest, "highest": highest}


def worst(values, key, labels=None):
    """Pick the worst of values by key: 'magnitude', 'lowest' or 'highest'.

    values may be a sequence, with optional labels beside it, or a mapping
    from label to value. The first of equal values wins.
    """
    if key not in PICKS:
        raise MeasurementError(f"no worst-case pick {key!r}, only {', '.join(PICKS)}")
    return PICKS[key](values, labels)


def _pick(values, labels, choose):
    if isinstance(values, Mapping):
        labels, values = list(values.keys()), list(values.values())
    array = np.asarray(values, dtype=float)

    if array.size == 0:
        raise MeasurementError("no values to pick from")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"values hold NaN or infinity at index {int(np.argmin(np.isfinite(array)))}")
    if labels is not None and len(labels) != array.size:
        raise MeasurementError(f"{len(labels)} labels for {array.size} values")

    index = int(choose(array))
    label = None if labels is None else labels[index]
    return Pick(float(array[index]), index, label)
