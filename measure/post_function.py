"""Start-up settling and tone gain from the function bench (function.txt, function_tone.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, cli, spicedata, transient

OUTPUT = "v(out)"


def measure(folder):
    tone = spicedata.read_values(folder / "function_tone.txt",
                                 ["tone_start", "tone_frequency", "tone_emf"])
    data = spicedata.read(folder / "function.txt", [OUTPUT])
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

    figures = {
        "settle_us": times[latest] * 1e6,
        "gain_db": 20 * np.log10(2 * peak / tone["tone_emf"]),
    }
    return figures, [f"last to settle: {latest}"]


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_function"))
