"""Start-up settling and tone gain from the function bench (function.txt, function_tone.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, cli, idle, spicedata, transient

OUTPUT = "v(out)"
COLLECTOR = "v(col)"
BASE = "v(in)"
SATURATED_VCE = 0.3


def measure(folder):
    tone = spicedata.read_values(folder / "function_tone.txt",
                                 ["tone_start", "tone_frequency", "tone_emf", "temperature"])
    data = spicedata.read(folder / "function.txt", [OUTPUT, COLLECTOR, BASE])
    names = list(data)
    time = data[names[0]]
    spicedata.increasing(time, "time", strict=False)
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.6g} s, not at 0")
    if tone["tone_frequency"] <= 0 or tone["tone_emf"] <= 0:
        raise MeasureError("tone frequency and EMF must be positive")

    signals = [name for name in names[1:] if name != OUTPUT]
    if not signals:
        raise MeasureError("function.txt has no signal to settle besides v(out)")
    times = {}
    for name in signals:
        if np.iscomplexobj(data[name]):
            raise MeasureError(f"{name} is complex in a transient")
        times[name] = transient.settle_time(time, data[name], name, tone["tone_start"])
    latest = max(times, key=times.get)

    # Skip the first half of the tone window, where the tone's own start-up
    # through the coupling capacitors has not died out yet.
    stop = time[-1]
    start = tone["tone_start"] + (stop - tone["tone_start"]) / 2
    peak = transient.fundamental(time, data[OUTPUT], tone["tone_frequency"], start, stop)
    if peak <= 0:
        raise MeasureError("v(out) holds no tone")

    saturated, overshoot = start_up(time, data, tone["tone_start"], idle.run_temperature(tone))
    figures = {
        "settle_us": times[latest] * 1e6,
        "gain_db": 20 * np.log10(2 * peak / tone["tone_emf"]),
        "startup_saturation_us": saturated * 1e6,
        "startup_overshoot_v": overshoot,
    }
    return figures, [f"last to settle: {latest}"]


def start_up(time, data, tone_start, temperature):
    """Return (time the array spends saturated while it conducts, col's overshoot).

    The array conducts by the current rule against its settled point, the mean over
    the final window before the tone, and it counts as saturated while col (its VCE)
    is below SATURATED_VCE. The overshoot is col's highest point before the tone
    less that settled value.
    """
    final = (tone_start - transient.FINAL_WINDOW, tone_start)
    vbe_settled = transient.window_mean(time, data[BASE], *final)
    if vbe_settled < idle.OFF_VBE:
        raise MeasureError(f"the array is off at its settled point (VBE {vbe_settled:.3f} V)")
    before = time <= tone_start
    on = idle.conducting(data[BASE], vbe_settled, temperature) & before
    low = on & (data[COLLECTOR] < SATURATED_VCE)
    step = np.diff(time)
    saturated = float(np.sum(step * (low[1:] & low[:-1])))
    col_final = transient.window_mean(time, data[COLLECTOR], *final)
    overshoot = float(data[COLLECTOR][before].max() - col_final)
    return saturated, overshoot


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_function"))
