"""Phase margin of a return ratio swept in frequency."""

import numpy as np

from measure import MeasureError


def phase_margin(frequency, loop_gain):
    """Return (phase_margin_deg, unity_gain_hz, dc_loop_gain).

    The loop gain must be large and in phase at the lowest frequency (a negative
    feedback loop broken so that L is positive). The crossing is the first fall of
    |L| through 1, interpolated in log frequency.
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
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"L has a phase of {phase[0]:.1f} deg at the lowest frequency, so its sign is "
            f"that of positive feedback or the loop is broken the wrong way round")

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"|L| never falls through 1 up to {frequency[-1]:.6g} Hz")
    index = below[0]
    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    log_unity = log_f[0] + fraction * (log_f[1] - log_f[0])
    phase_unity = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + phase_unity, float(np.exp(log_unity)), float(magnitude[0])
