"""npn13G2 VCE and 1 GHz gain recovery through supply steps (supply_step.txt, supply_step_run.txt)."""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, idle, large_signal, spicedata, transient

SETTLING_NODES = ("v(col)", "v(vb2)")
SETTLED_WINDOW = 0.5e-6
SETTLED_DRIFT = 5e-3
GAIN_WINDOW = 10e-9
GAIN_BAND_DB = 0.5
# the settled gain is the mean of the last FINAL_WINDOW of a hold, which must not drift
FINAL_WINDOW = 0.2e-6
GAIN_DRIFT_DB = 0.05
NO_TONE = 1e-6


def window_gains(time, out, frequency, emf, start, stop):
    """End times and transducer gains (dB) of the tone in GAIN_WINDOW pieces from start to stop."""
    if emf <= 0 or frequency <= 0:
        raise MeasureError("the tone needs a positive frequency and EMF")
    count = int(np.floor((stop - start) / GAIN_WINDOW * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"no {GAIN_WINDOW * 1e9:g} ns gain window fits from {start:.6g} to {stop:.6g} s")
    ends = start + GAIN_WINDOW * np.arange(1, count + 1)
    amplitudes = np.array([transient.fundamental(time, out, frequency, end - GAIN_WINDOW, end)
                           for end in ends])
    if np.any(amplitudes < NO_TONE):
        raise MeasureError("the output holds no tone in some window")
    # the incident wave from a 50 ohm source is half its EMF
    return ends, 20 * np.log10(2 * amplitudes / emf)


def settled_gain(ends, gains, stop, label):
    """Mean gain over the FINAL_WINDOW before stop, refused while it still drifts."""
    inside = ends <= stop * (1 + 1e-12)
    last = inside & (ends > stop - FINAL_WINDOW * (1 + 1e-9))
    earlier = inside & (ends > stop - 2 * FINAL_WINDOW * (1 + 1e-9)) & ~last
    if not np.any(last) or not np.any(earlier):
        raise MeasureError(f"the hold {label} is too short for a settled gain")
    final, before = gains[last].mean(), gains[earlier].mean()
    if abs(final - before) > GAIN_DRIFT_DB:
        raise MeasureError(
            f"the gain {label} still moves {abs(final - before):.3g} dB between its last two "
            f"{FINAL_WINDOW * 1e6:g} us, so the run has not settled")
    return float(final)


def recovery(ends, gains, step, settled, hold_stop):
    """Time from step until the window gain stays within GAIN_BAND_DB of settled.

    A window that ends later than the step is judged; the answer is the end of the last
    window outside the band, or the first window's end when none is outside.
    """
    after = ends > step
    if not np.any(after):
        raise MeasureError(f"no gain window after the step at {step * 1e6:.4g} us")
    ends, gains = ends[after], gains[after]
    outside = np.nonzero(np.abs(gains - settled) > GAIN_BAND_DB)[0]
    end = ends[outside[-1]] if len(outside) else ends[0]
    if end > hold_stop - 2 * FINAL_WINDOW:
        raise MeasureError(
            f"the gain is still outside {GAIN_BAND_DB:g} dB at {end * 1e6:.4g} us, near the end "
            "of the hold, so it never recovers in this run")
    return float(end - step)


def measure(folder):
    run = spicedata.read_values(folder / "supply_step_run.txt",
                                ["step_down", "step_up", "tone_frequency", "tone_emf", "temperature"])
    data = spicedata.read(folder / "supply_step.txt",
                          ["vdd", "i(vdd)", "v(rfout)", "v(vg)", "v(start)", *SETTLING_NODES])
    time = spicedata.scale(data)
    spicedata.increasing(time, "time", strict=False)
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.6g} s, not at 0")
    down, up, stop = run["step_down"], run["step_up"], time[-1]
    if not SETTLED_WINDOW <= down < up - 2 * SETTLED_WINDOW < stop - 4 * SETTLED_WINDOW:
        raise MeasureError(
            f"steps at {down:.6g} and {up:.6g} s leave no settled window in a run to {stop:.6g} s")
    high = transient.window_mean(time, data["vdd"], down - SETTLED_WINDOW, down)
    low = transient.window_mean(time, data["vdd"], up - SETTLED_WINDOW, up)
    if low >= high:
        raise MeasureError(f"the supply does not step down at step_down ({high:.3f} V, then {low:.3f} V)")
    large_signal.require_operating_point(folder, time, data, down)
    temperature = idle.run_temperature(run)
    frequency, emf = run["tone_frequency"], run["tone_emf"]

    for moment, label in ((down, "before the step down"), (up, "before the step up"),
                          (stop, "at the end")):
        large_signal.require_settled(time, data, 1 / frequency, moment, label,
                                     window=SETTLED_WINDOW, limit=SETTLED_DRIFT,
                                     nodes=SETTLING_NODES)

    ends, gains = window_gains(time, data["v(rfout)"], frequency, emf, down - SETTLED_WINDOW, stop)
    gain_high = settled_gain(ends, gains, down, "before the step down")
    gain_low = settled_gain(ends, gains, up, "before the step up")
    gain_back = settled_gain(ends, gains, stop, "at the end")
    before_up = ends <= up
    recovery_down = recovery(ends[before_up], gains[before_up], down, gain_low, up)
    recovery_up = recovery(ends, gains, up, gain_back, stop)

    # each group's settled point is the one just before the step down
    reference = (down - SETTLED_WINDOW, down)
    names = idle.groups(list(data))
    vce_max, worst = idle.worst_vce(time, data, names, reference, temperature, window=(down, stop))
    figures = {
        "vce_max_v": vce_max,
        "gain_recovery_us": max(recovery_down, recovery_up) * 1e6,
        "recovery_down_us": recovery_down * 1e6,
        "recovery_up_us": recovery_up * 1e6,
        "gain_db": gain_high,
        "gain_low_db": gain_low,
    }
    return figures, [f"vce_max_group: {worst}"]


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_supply_step"))
