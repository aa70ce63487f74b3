"""Input and output 1 dB compression points of a swept-power run."""

import numpy as np

from measure import MeasureError

LOAD = 50.0
FLAT_STEPS = 3
FLATNESS_DB = 0.2


def output_dbm(vout_peak, load=LOAD):
    vout_peak = np.asarray(vout_peak)
    if np.any(vout_peak <= 0):
        raise MeasureError("output amplitude must be positive at every step")
    return 10 * np.log10(vout_peak ** 2 / (2 * load) / 1e-3)


def one_db_point(pavs_dbm, vout_peak, load=LOAD):
    """Return (ip1db_dbm, op1db_dbm, small_signal_gain_db).

    The small-signal gain is the mean over the first steps, which must agree within
    FLATNESS_DB. The point is interpolated between the two steps around the first
    gain that lies 1 dB below it.
    """
    pavs_dbm = np.asarray(pavs_dbm, dtype=float)
    if len(pavs_dbm) < FLAT_STEPS + 2:
        raise MeasureError(f"a power sweep needs at least {FLAT_STEPS + 2} steps")
    if np.any(np.diff(pavs_dbm) <= 0):
        raise MeasureError("available power must rise from step to step")
    gain = output_dbm(vout_peak, load) - pavs_dbm

    first = gain[:FLAT_STEPS]
    if first.max() - first.min() > FLATNESS_DB:
        raise MeasureError(
            f"gain over the first {FLAT_STEPS} steps spans {first.max() - first.min():.3f} dB, "
            f"more than {FLATNESS_DB} dB, so the sweep does not start small-signal")
    small_signal = first.mean()

    ip1db = gain_one_db_down(pavs_dbm, gain, small_signal)
    return ip1db, ip1db + small_signal - 1, small_signal


def gain_one_db_down(powers, gains, small_signal):
    """Input power where the gain first falls 1 dB below small_signal, interpolated."""
    target = small_signal - 1
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise MeasureError(
            f"gain never falls 1 dB below {small_signal:.2f} dB up to {powers[-1]:.2f} dBm")
    index = below[0]
    if index == 0:
        raise MeasureError(
            f"gain is already {small_signal - gains[0]:.2f} dB down at the first step "
            f"({powers[0]:.2f} dBm), so the point lies below the steps")
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return powers[index - 1] + fraction * (powers[index] - powers[index - 1])
