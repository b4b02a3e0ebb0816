# ==============================================================================
# worst.py : worst corner of a figure and its margin to a row
# ==============================================================================

import math


class WorstError(ValueError):
    pass


def bound(row):
    """(sense, limit) of a row: 'min' rows fail low, 'max' rows fail high."""
    senses = [sense for sense in ("min", "max") if sense in row]
    if len(senses) != 1:
        raise WorstError(f"row {row.get('name', '?')} needs exactly one of min and max, not {senses or 'none'}")
    limit = row[senses[0]]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise WorstError(f"row {row.get('name', '?')} has a limit that is not a number: {limit!r}")
    return senses[0], float(limit)


def worst(values, sense):
    """(point, value) that is worst for the sense: the least for 'min', the greatest for 'max'."""
    if sense not in ("min", "max"):
        raise WorstError(f"unknown sense {sense!r}")
    if not values:
        raise WorstError("no value to pick a worst from")
    for point, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WorstError(f"value at {point} is not a number: {value!r}")
    pick = min if sense == "min" else max
    point = pick(values, key=values.get)
    return point, values[point]


def margin(value, sense, limit):
    """Distance to the limit, as a fraction of it, positive when the row is met."""
    if limit == 0:
        raise WorstError("a margin in parts of the limit needs a limit other than 0")
    distance = value - limit if sense == "min" else limit - value
    return distance / abs(limit)


def judge(row, values):
    """Worst point, its value and the margin of a row over every point measured."""
    sense, limit = bound(row)
    point, value = worst(values, sense)
    return point, value, margin(value, sense, limit)
