"""npn13G2 VCE and col's return after a settled carrier is cut (carrier_cut.txt, carrier_cut_run.txt)."""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, idle, large_signal, spicedata, transient

WINDOW = large_signal.SETTLED_WINDOW

# col is back once it stays within this band around its value before the carrier
RECOVERY_BAND = 20e-3

# The carrier's own swing on col dies in a few collector time constants (Ctot times about
# 0.3 kohm, under 4 ns), so VCE after the cut is read from three carrier periods on. The row
# is about the load's surplus lifting col once the carrier has left, not the carrier's last cycle.
RINGDOWN_PERIODS = 3


def recovery_time(time, col, idle_value, cut):
    """Time from cut until col last leaves the band around idle_value, interpolated.

    Returns None when col is still outside the band at the end of the run.
    """
    after = time >= cut
    grid, values = time[after], col[after]
    error = np.abs(values - idle_value)
    outside = np.nonzero(error > RECOVERY_BAND)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(error):
        return None
    fraction = (error[last] - RECOVERY_BAND) / (error[last] - error[last + 1])
    return float(grid[last] + fraction * (grid[last + 1] - grid[last]) - cut)


def measure(folder):
    run = spicedata.read_values(
        folder / "carrier_cut_run.txt",
        ["carrier_frequency", "carrier_start", "carrier_cut", "after_cut", "temperature"])
    data = spicedata.read(folder / "carrier_cut.txt",
                          ["vdd", "i(vdd)", *large_signal.SETTLING_NODES, "v(start)"])
    time = spicedata.scale(data)
    large_signal.check_time(time)
    period = large_signal.frequency_period(run["carrier_frequency"])
    start, cut, stop = run["carrier_start"], run["carrier_cut"], time[-1]
    if abs(cut + run["after_cut"] - stop) > period:
        raise MeasureError(
            f"the run ends at {stop:.6g} s, not {run['after_cut'] * 1e6:.4g} us after the cut")
    if not (WINDOW <= start and start + WINDOW <= cut and cut + WINDOW <= stop):
        raise MeasureError(
            f"carrier from {start:.6g} to {cut:.6g} s leaves no settled window before, "
            "under or after it")
    temperature = idle.run_temperature(run)

    large_signal.require_operating_point(folder, time, data, start)
    large_signal.require_settled(time, data, period, start, "before the carrier")
    large_signal.require_settled(time, data, period, cut, "before the cut")
    large_signal.require_settled(time, data, period, stop, "at the end of the run")

    reference = (start - WINDOW / 2, start)
    col_idle = transient.window_mean(time, data["v(col)"], *reference)
    names = idle.groups([name for name in data if name.startswith(("vce_", "vbe_"))])
    vce_max, worst = idle.worst_vce(time, data, names, reference, temperature,
                                    window=(cut + RINGDOWN_PERIODS * period, stop))
    vce_carrier, _ = idle.worst_vce(time, data, names, reference, temperature,
                                    window=(cut - WINDOW, cut))
    notes = [f"vce_max_group: {worst}"]

    recovery = recovery_time(time, data["v(col)"], col_idle, cut)
    if recovery is None:
        # never back inside the band: the whole time after the cut is the figure
        recovery = stop - cut
        col_end = transient.window_mean(time, data["v(col)"], stop - WINDOW, stop)
        notes.append(f"col ends {(col_end - col_idle) * 1e3:.3g} mV from its value before the "
                     "carrier, outside the band")
    col_after = data["v(col)"][time >= cut]
    figures = {
        "vce_max_v": vce_max,
        "vce_carrier_v": vce_carrier,
        "recovery_us": recovery * 1e6,
        "col_idle_v": col_idle,
        "col_carrier_v": transient.window_mean(time, data["v(col)"], cut - WINDOW, cut),
        "col_after_cut_max_v": float(col_after.max()),
        "col_after_cut_min_v": float(col_after.min()),
    }
    return figures, notes


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_carrier_cut"))
