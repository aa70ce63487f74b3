"""Settling time and tone amplitude from a transient on ngspice's uneven time grid."""

import numpy as np

from measure import MeasureError

FINAL_WINDOW = 0.2e-6
BAND_FRACTION = 0.01
VOLTAGE_FLOOR = 5e-3
CURRENT_FLOOR = 5e-6
MIN_SAMPLES_PER_PERIOD = 10


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    grid, samples = _window(time, values, start, stop)
    return np.trapezoid(samples, grid) / (stop - start)


def band_floor(name):
    if name.startswith("v("):
        return VOLTAGE_FLOOR
    if name.startswith("i("):
        return CURRENT_FLOOR
    raise MeasureError(f"cannot tell whether '{name}' is a voltage or a current")


def settle_time(time, values, name, tone_start):
    """Last time before tone_start that values lie outside their settling band.

    The final value is the mean over the FINAL_WINDOW before the tone, and the band
    is BAND_FRACTION of it, no narrower than the floor for the signal's unit. The
    exit from the band is interpolated between samples.
    """
    if tone_start - FINAL_WINDOW < time[0] or tone_start > time[-1]:
        raise MeasureError(f"tone start {tone_start:.6g} s leaves no settling window")
    final = window_mean(time, values, tone_start - FINAL_WINDOW, tone_start)
    width = max(BAND_FRACTION * abs(final), band_floor(name))

    before = time <= tone_start
    error = np.abs(values[before] - final)
    outside = np.nonzero(error > width)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= len(error):
        raise MeasureError(f"{name} never settles, it is outside its band at the tone start")
    fraction = (error[last] - width) / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if settled >= tone_start - FINAL_WINDOW:
        raise MeasureError(
            f"{name} leaves its band at {settled * 1e6:.4g} us, inside the final "
            f"{FINAL_WINDOW * 1e6:.3g} us before the tone, so it never settles")
    return float(settled)


def fundamental(time, values, frequency, start, stop):
    """Peak amplitude of the component at frequency over whole periods ending at stop.

    The window holds as many whole periods as fit between start and stop. The samples
    are joined by straight lines and each segment is integrated against the tone in
    closed form, so an offset or an uneven time step does not leak into the result.
    """
    period = 1 / frequency
    periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError("the tone window holds less than one period")
    begin = stop - periods * period
    grid, samples = _window(time, values, begin, stop)
    if len(grid) < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(
            f"{len(grid)} samples over {periods} periods is too coarse for the tone")

    omega = 2 * np.pi * frequency
    step = np.diff(grid)
    keep = step > 0
    rotation = np.exp(-1j * omega * grid)
    slope = np.diff(samples)[keep] / step[keep]
    ends = 1j / omega * (samples[-1] * rotation[-1] - samples[0] * rotation[0])
    segments = np.sum(slope * np.diff(rotation)[keep]) / omega ** 2
    return float(abs(2 / (stop - begin) * (ends + segments)))


def _window(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return grid, samples


def period_means(time, values, period, start, stop):
    """Mean over each whole period that fits between start and stop, ending at stop."""
    periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if periods < 2:
        raise MeasureError("the window holds fewer than two periods")
    edges = stop - period * np.arange(periods, -1, -1)
    if edges[0] < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the run")
    step = np.diff(time)
    integral = np.concatenate(([0.0], np.cumsum(step * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    into = edges - time[index]
    slope = np.divide(values[index + 1] - values[index], step[index],
                      out=np.zeros_like(into), where=step[index] > 0)
    at_edges = integral[index] + values[index] * into + slope * into ** 2 / 2
    return np.diff(at_edges) / period


def drift(time, values, period, start, stop):
    """How far the one-period mean moves from start to stop (largest minus least)."""
    means = period_means(time, values, period, start, stop)
    return float(means.max() - means.min())
