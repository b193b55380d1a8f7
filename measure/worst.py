"""Worst value among named results (corners, mismatch samples)."""

import math
from collections.abc import Mapping
from typing import NamedTuple

from .errors import MeasureError

SCORES = {"max": lambda value: value, "min": lambda value: -value, "abs": abs}
DIRECTIONS = tuple(SCORES)


class Worst(NamedTuple):
    value: float
    name: str


def pick_worst(values, direction):
    """Worst of `values`, a mapping or (name, value) pairs.

    `direction` is "max" (largest is worst), "min" (smallest is worst) or
    "abs" (largest magnitude is worst, returned with its sign). On a tie the
    first name in order wins.
    """
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction must be one of {', '.join(DIRECTIONS)}, got {direction!r}")
    items = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not items:
        raise MeasureError("no values to pick from")

    for name, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"{name}: value {value!r} is not finite")

    score = SCORES[direction]
    name, value = max(items, key=lambda item: score(item[1]))
    return Worst(float(value), name)
