"""Phase margin of a return ratio swept in frequency."""

import numpy as np

from measure import MeasureError


def phase_margin(frequency, loop_gain):
    """Return (phase_margin_deg, unity_gain_hz, dc_loop_gain, dc_sign).

    The loop gain must be large at the lowest frequency. The crossing is the first
    fall of |L| through 1, interpolated in log frequency, and the margin is 180 deg
    plus the phase there, unwrapped from the lowest frequency.

    L starting near -180 deg is the signature of a plant whose own DC gain is
    inverted (a collector whose electrothermal output conductance is negative), and
    dc_sign is then -1. Its phase is unwrapped from -180 deg, so such a plant that
    recovers before the crossing gets its true margin, while an ordinary loop broken
    the wrong way round falls below -180 deg and gets a negative margin.
    """
    frequency = np.asarray(frequency)
    loop_gain = np.asarray(loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("loop gain must be complex (real and imaginary columns)")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise monotonically")

    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"|L| is {magnitude[0]:.4g} at the lowest frequency, not above 1")
    if phase[0] > 90:
        phase = phase - 360
    dc_sign = 1 if phase[0] > -90 else -1

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"|L| never falls through 1 up to {frequency[-1]:.6g} Hz")
    index = below[0]
    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    log_unity = log_f[0] + fraction * (log_f[1] - log_f[0])
    phase_unity = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + phase_unity, float(np.exp(log_unity)), float(magnitude[0]), dc_sign
