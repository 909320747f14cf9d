"""Common-centroid arrangement of the input pair."""
import math

from . import LayoutError

DUMMY = "D"
GRID = 0.01


def units(count, width, minimum=0.42):
    """Split `count` fingers of `width` into a multiple of four equal units of the same total width."""
    if count % 4 == 0:
        return count, width
    number = 4 * math.ceil(count / 4)
    unit = round(width * count / number / GRID) * GRID
    if unit < minimum:
        raise LayoutError(f"the pair's {count} fingers of {width} um cannot be split into {number} units of at least {minimum} um")
    if abs(unit * number - width * count) > 0.005 * width * count:
        raise LayoutError(f"the pair's total width {width * count:g} um is not {number} units on the {GRID} um grid")
    return number, round(unit, 6)


def pattern(number):
    """Two rows, ABBA repeated over BAAB repeated, with a dummy at each end of each row."""
    if number < 4 or number % 4:
        raise LayoutError(f"a common-centroid pair needs a multiple of four units per side, not {number}")
    repeats = number // 4
    return [
        [DUMMY] + list("ABBA" * repeats) + [DUMMY],
        [DUMMY] + list("BAAB" * repeats) + [DUMMY],
    ]


def centroids(rows):
    """Mean (column, row) of each device's units, in unit steps."""
    places = {}
    for row, labels in enumerate(rows):
        for column, label in enumerate(labels):
            places.setdefault(label, []).append((column, row))
    return {label: (sum(c for c, _ in spots) / len(spots), sum(r for _, r in spots) / len(spots))
            for label, spots in places.items()}
