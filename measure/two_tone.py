"""Tone amplitudes of a two-tone transient, and the third-order intercept."""

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

LOAD = 50.0

# a small-signal point has slopes of 1 and 3 within these, and both powers agree on IIP3
FUNDAMENTAL_SLOPE = (0.9, 1.1)
INTERMOD_SLOPE = (2.7, 3.3)
AGREEMENT_DB = 1.0


def window(time, values, start, length):
    """The uniform samples over [start, start + length), and their time step."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 3:
        raise MeasureError("time and values must be the same length, three or more")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("two-tone samples must be uniform in time")
    step = step.mean()
    first = int(round((start - time[0]) / step))
    count = int(round(length / step))
    if first < 0 or first + count > len(time) or abs(time[first] - start) > 0.01 * step:
        raise MeasureError(f"the window {start:.6g} s + {length:.6g} s is not in the samples")
    return values[first:first + count], step


def tone_amplitudes(time, values, frequencies, start, length):
    """Peak amplitude at each frequency over [start, start + length).

    The samples must be uniform and every frequency must fit a whole number of cycles in
    the window, so each tone falls on one bin and no window function is needed.
    """
    samples, step = window(time, values, start, length)
    count = len(samples)
    sample_time = np.arange(count) * step

    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * count * step
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"{frequency:.6g} Hz has {cycles:.6f} cycles in the window, "
                               "not a whole number")
        if frequency >= 0.5 / step:
            raise MeasureError(f"{frequency:.6g} Hz is above half the sample rate")
        product = np.exp(-2j * np.pi * frequency * sample_time)
        amplitudes.append(2 * abs(np.dot(samples, product)) / count)
    return np.array(amplitudes)


def products(low, high):
    """Tones and third-order products of a pair: (f1, f2, 2 f1 - f2, 2 f2 - f1)."""
    if not 0 < low < high:
        raise MeasureError("two-tone frequencies must be positive and rising")
    return low, high, 2 * low - high, 2 * high - low


def dbm(amplitude, load=LOAD):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise MeasureError("a tone amplitude must be positive")
    return 10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3)


@dataclass
class Point:
    available_dbm: float        # per tone, from the source
    fundamental_dbm: tuple      # at f1 and f2, into the load
    intermod_dbm: tuple         # at 2 f1 - f2 and 2 f2 - f1

    def iip3_dbm(self):
        """Per side, from slopes of 1 and 3: Pin + (Pfund - Pim3)/2."""
        return tuple(self.available_dbm + (fundamental - intermod) / 2
                     for fundamental, intermod in zip(self.fundamental_dbm, self.intermod_dbm))


def point(available_dbm, amplitudes):
    """A Point from the four amplitudes in the order of products()."""
    levels = dbm(amplitudes)
    return Point(float(available_dbm), (levels[0], levels[1]), (levels[2], levels[3]))


def intercept(low, high):
    """IIP3 at the lower power, the worse side, after checking both points.

    Between the two powers each fundamental must rise with a slope near 1 and each product
    near 3, and the two powers must give IIP3 within AGREEMENT_DB, so the lower one lies in
    the small-signal region.
    """
    step = high.available_dbm - low.available_dbm
    if step <= 0:
        raise MeasureError("the second two-tone power must be the higher")
    for side in (0, 1):
        slope = (high.fundamental_dbm[side] - low.fundamental_dbm[side]) / step
        if not FUNDAMENTAL_SLOPE[0] <= slope <= FUNDAMENTAL_SLOPE[1]:
            raise MeasureError(f"fundamental slope {slope:.3f} is not near 1")
        slope = (high.intermod_dbm[side] - low.intermod_dbm[side]) / step
        if not INTERMOD_SLOPE[0] <= slope <= INTERMOD_SLOPE[1]:
            raise MeasureError(f"third-order slope {slope:.3f} is not near 3")
    first, second = min(low.iip3_dbm()), min(high.iip3_dbm())
    if not math.isclose(first, second, abs_tol=AGREEMENT_DB):
        raise MeasureError(f"IIP3 is {first:.2f} dBm at the lower power and {second:.2f} dBm "
                           "at the higher one")
    return first
