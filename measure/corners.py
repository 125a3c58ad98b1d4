"""Worst corner pick"""

import math

from measure.errors import MeasurementError


def worst_corner(values, kind):
    """Return (corner, value) of the worst corner in {corner: value}.

    For a limit of kind "max" the largest value is the worst, and for "min"
    the smallest. A tie goes to the corner listed first.
    """
    if kind not in ("max", "min"):
        raise MeasurementError(f"limit kind must be 'max' or 'min', not {kind!r}")
    if not values:
        raise MeasurementError("no corner values given")

    # Check every value
    checked = {}
    for corner, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"corner {corner}: value {value!r} is not a number") from None
        if not math.isfinite(number):
            raise MeasurementError(f"corner {corner}: value {value!r} is not finite")
        checked[corner] = number

    pick = max if kind == "max" else min
    corner = pick(checked, key=checked.get)
    return corner, checked[corner]
