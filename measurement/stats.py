"""Worst case over samples."""

import math

from .errors import MeasurementError


def worst(values, sense):
    """The lowest value where sense is 'min' (a lower bound), the highest for 'max'."""
    values = list(values)
    if sense not in ("min", "max"):
        raise MeasurementError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise MeasurementError("no samples")
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"a sample is missing or not finite: {value!r}")
    return min(values) if sense == "min" else max(values)
