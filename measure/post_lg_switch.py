"""npn13G2 VCE, 1 GHz gain and col through a gain-state change and back (lg_switch.txt, lg_switch_run.txt)."""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, idle, large_signal, spicedata, transient
from measure.post_supply_step import (SETTLED_DRIFT, SETTLED_WINDOW, SETTLING_NODES, recovery,
                                      settled_gain, window_gains)

# col counts as settled within this of its value at the end of the hold
COL_BAND = 10e-3


def col_recovery(time, col, period, step, settled, hold_stop):
    """Time from step until col's one-period mean stays within COL_BAND of settled."""
    count = int(np.floor((hold_stop - step) / period * (1 + 1e-9)))
    ends = np.minimum(step + period * np.arange(1, count + 1), hold_stop)
    means = np.array([transient.window_mean(time, col, end - period, end) for end in ends])
    outside = np.nonzero(np.abs(means - settled) > COL_BAND)[0]
    end = ends[outside[-1]] if len(outside) else ends[0]
    if end > hold_stop - SETTLED_WINDOW:
        raise MeasureError(f"col is still {COL_BAND * 1e3:g} mV from its settled value at "
                           f"{end * 1e6:.4g} us, near the end of the hold")
    excursion = float(np.abs(means - settled).max())
    return float(end - step), excursion


def measure(folder):
    run = spicedata.read_values(folder / "lg_switch_run.txt",
                                ["lg_up", "lg_down", "tone_frequency", "tone_emf", "temperature"])
    data = spicedata.read(folder / "lg_switch.txt",
                          ["vdd", "i(vdd)", "v(rfout)", "v(vg)", "v(start)", *SETTLING_NODES])
    time = spicedata.scale(data)
    spicedata.increasing(time, "time", strict=False)
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.6g} s, not at 0")
    up, down, stop = run["lg_up"], run["lg_down"], time[-1]
    if not SETTLED_WINDOW <= up < down - 2 * SETTLED_WINDOW < stop - 4 * SETTLED_WINDOW:
        raise MeasureError(
            f"edges at {up:.6g} and {down:.6g} s leave no settled window in a run to {stop:.6g} s")
    large_signal.require_operating_point(folder, time, data, up)
    temperature = idle.run_temperature(run)
    frequency, emf = run["tone_frequency"], run["tone_emf"]
    period = 1 / frequency

    for moment, label in ((up, "before lg rises"), (down, "before lg falls"), (stop, "at the end")):
        large_signal.require_settled(time, data, period, moment, label,
                                     window=SETTLED_WINDOW, limit=SETTLED_DRIFT,
                                     nodes=SETTLING_NODES)

    # gain in each state, and how soon it is back within its band after each edge
    ends, gains = window_gains(time, data["v(rfout)"], frequency, emf, up - SETTLED_WINDOW, stop)
    gain_high = settled_gain(ends, gains, up, "before lg rises")
    gain_low = settled_gain(ends, gains, down, "in low gain")
    gain_back = settled_gain(ends, gains, stop, "at the end")
    before_down = ends <= down
    gain_rise = recovery(ends[before_down], gains[before_down], up, gain_low, down)
    gain_fall = recovery(ends, gains, down, gain_back, stop)

    # col after each edge
    col = data["v(col)"]
    col_low = transient.window_mean(time, col, down - period, down)
    col_back = transient.window_mean(time, col, stop - period, stop)
    col_rise, excursion_rise = col_recovery(time, col, period, up, col_low, down)
    col_fall, excursion_fall = col_recovery(time, col, period, down, col_back, stop)

    reference = (up - SETTLED_WINDOW, up)
    names = idle.groups(list(data))
    vce_max, worst = idle.worst_vce(time, data, names, reference, temperature, window=(up, stop))
    figures = {
        "vce_max_v": vce_max,
        "settle_us": max(gain_rise, gain_fall, col_rise, col_fall) * 1e6,
        "gain_settle_us": max(gain_rise, gain_fall) * 1e6,
        "col_settle_us": max(col_rise, col_fall) * 1e6,
        "col_excursion_v": max(excursion_rise, excursion_fall),
        "gain_step_db": gain_high - gain_low,
        "gain_db": gain_high,
        "gain_lg_db": gain_low,
    }
    return figures, [f"vce_max_group: {worst}"]


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_lg_switch"))
