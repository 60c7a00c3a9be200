"""Table index of slew and load."""

import math

from corvane.tables import STATED_LOAD, STATED_SLEW

# the kit's range, and its middle point where every reader states a cell's figures
FASTEST = 0.0186e-9
MIDDLE_SLEW = STATED_SLEW * 1e-9
SLOWEST = 2.5074e-9
LIGHTEST = 0.001e-12
MIDDLE_LOAD = STATED_LOAD * 1e-12  # per unit of drive
HEAVIEST = 0.3e-12  # per unit of drive
POINTS = 11


class GridError(ValueError):
    pass


def rounded(value, digits=4):
    return float(f"{value:.{digits - 1}e}")


def geometric(low, middle, high, points):
    """Values from low to high that hold middle, each side a geometric series.

    The middle's position is the one that keeps the coarser of the two ratios least. Inner points are
    rounded to four digits, so the Liberty prints exactly the point that was simulated."""
    if not 0 < low < middle < high:
        raise GridError(f"need 0 < {low} < {middle} < {high}")
    if points < 3:
        raise GridError(f"{points} points cannot hold both ends and the middle")
    below, above = math.log(middle / low), math.log(high / middle)
    steps = min(range(1, points - 1), key=lambda k: max(below / k, above / (points - 1 - k)))
    lower = [low * (middle / low) ** (at / steps) for at in range(steps)]
    upper = [middle * (high / middle) ** (at / (points - 1 - steps)) for at in range(1, points - 1 - steps)]
    return (low, *(rounded(value) for value in lower[1:]), middle, *(rounded(value) for value in upper), high)


def slews(points=POINTS):
    return geometric(FASTEST, MIDDLE_SLEW, SLOWEST, points)


def loads(drive, points=POINTS):
    return geometric(LIGHTEST, drive * MIDDLE_LOAD, drive * HEAVIEST, points)


def centres(index):
    """Midpoint of each step, where bilinear interpolation strays furthest."""
    return tuple((low + high) / 2 for low, high in zip(index, index[1:]))
