"""Power-down current, wake-up settling, VCE and turn-off time from the enable bench."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, cli, idle, spicedata, transient

SUPPLY = "i(vdd)"
SETTLING = ("i(vdd)", "v(col)", "v(e2)", "v(in)")
# the power-down current is read no sooner than this after en falls
PD_DELAY = 1e-6
PD_WINDOW = 0.5e-6
OFF_SHARE = 0.01


def measure(folder):
    edges = spicedata.read_values(folder / "enable_edges.txt",
                                  ["wake_at", "sleep_at", "temperature"])
    data = spicedata.read(folder / "enable.txt", SETTLING)
    time = spicedata.scale(data)
    spicedata.increasing(time, "time", strict=False)
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.6g} s, not at 0")
    wake, sleep = edges["wake_at"], edges["sleep_at"]
    if not 0 < wake < sleep - transient.FINAL_WINDOW:
        raise MeasureError(f"en rises at {wake:.6g} s and falls at {sleep:.6g} s, "
                           "which leaves no settled window between them")
    if time[-1] - sleep < (PD_DELAY + PD_WINDOW) * (1 - 1e-9):
        raise MeasureError(
            f"the run ends {(time[-1] - sleep) * 1e6:.4g} us after en falls, short of the "
            f"{(PD_DELAY + PD_WINDOW) * 1e6:.3g} us that the power-down current needs")
    temperature = idle.run_temperature(edges)

    settled = (sleep - transient.FINAL_WINDOW, sleep)
    wake_settle, latest = wake_settling(time, data, wake, sleep)
    names = idle.groups(list(data))
    vce_max, worst = idle.worst_vce(time, data, names, settled, temperature, window=(wake, time[-1]))

    # ngspice gives the delivered supply current as negative
    supply = -data[SUPPLY]
    operating = transient.window_mean(time, supply, *settled)
    if operating <= 0:
        raise MeasureError(f"the supply delivers {operating * 1e3:.4g} mA while on, "
                           f"so {SUPPLY} has the wrong sign or is zero")
    powered_down = transient.window_mean(time, supply, sleep + PD_DELAY, time[-1])
    if powered_down <= 0:
        raise MeasureError(f"the power-down current is {powered_down * 1e6:.4g} uA, "
                           "not a current drawn from the supply")
    figures = {
        "pd_current_ua": powered_down * 1e6,
        "wake_settle_us": wake_settle * 1e6,
        "vce_max_v": vce_max,
        "off_time_us": off_time(time, supply, operating, sleep) * 1e6,
    }
    return figures, [f"last to settle: {latest}", f"vce_max_group: {worst}"]


def wake_settling(time, data, wake, sleep):
    """Return (time from wake until the last signal settles, that signal's name).

    Each signal is settled by the start-up row's rule against its mean over the final
    window before en falls. A signal already inside its band before en rises means
    that the amplifier never powered down.
    """
    times = {}
    for name in SETTLING:
        times[name] = transient.settle_time(time, data[name], name, sleep)
    latest = max(times, key=times.get)
    if times[latest] <= wake:
        raise MeasureError(f"every signal is settled before en rises at {wake * 1e6:.4g} us, "
                           "so the amplifier was never powered down")
    return times[latest] - wake, latest


def off_time(time, supply, operating, sleep):
    """Time from sleep until the supply current stays below OFF_SHARE of operating."""
    limit = OFF_SHARE * operating
    after = time >= sleep
    above = np.nonzero(after & (supply > limit))[0]
    if len(above) == 0:
        raise MeasureError("the supply current is below 1% of its operating value "
                           "already when en falls")
    last = above[-1]
    if last + 1 >= len(time):
        raise MeasureError(f"the supply current is still above {limit * 1e6:.4g} uA "
                           "at the end of the run")
    fraction = (supply[last] - limit) / (supply[last] - supply[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - sleep)


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_enable"))
