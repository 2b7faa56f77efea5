"""The worst corner of a figure against its limits."""

import math


def margin(value, limit_min=None, limit_max=None):
    """Distance of value inside its limits, in its own unit; negative when outside."""
    if limit_min is None and limit_max is None:
        raise ValueError("a margin needs limit_min or limit_max")
    sides = []
    if limit_min is not None:
        sides.append(value - limit_min)
    if limit_max is not None:
        sides.append(limit_max - value)
    return min(sides)


def worst(values, limit_min=None, limit_max=None):
    """(name, value) of the entry of {corner name: value} with the least margin: against a lone
    max the largest, against a lone min the smallest, against both the one nearest either bound
    (ties go to the first). Raises ValueError on an empty mapping, a NaN or no limit at all."""
    if not values:
        raise ValueError("no values to pick the worst from")
    bad = [name for name, value in values.items() if math.isnan(value)]
    if bad:
        raise ValueError(f"NaN at {', '.join(map(str, bad))}")
    return min(values.items(), key=lambda item: margin(item[1], limit_min, limit_max))
