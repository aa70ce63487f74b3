"""Band edges and point values on a swept frequency scale."""

import numpy as np

from measure import MeasureError

# Written frequencies carry nine digits, so an edge may sit a few ppb inside the sweep.
EDGE_TOLERANCE = 1e-6


def at(frequency, values, point):
    """Value at one frequency, interpolated linearly in log frequency."""
    _reach(frequency, point, point)
    return float(np.interp(np.log(point), np.log(frequency), values))


def within(frequency, values, low, high):
    """Values from low to high, both edges included by interpolation in log frequency."""
    _reach(frequency, low, high)
    inside = (frequency > low) & (frequency < high)
    edges = np.interp(np.log([low, high]), np.log(frequency), values)
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


def _reach(frequency, low, high):
    if len(frequency) < 2:
        raise MeasureError("a sweep needs at least two frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise monotonically")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not reach "
            f"{low:.6g} to {high:.6g} Hz")
