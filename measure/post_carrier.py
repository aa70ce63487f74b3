"""npn13G2 VCE under a steady carrier, read once settled (carrier.txt, carrier_run.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, idle, large_signal, spicedata, transient

WINDOW = large_signal.SETTLED_WINDOW


def measure(folder):
    run = spicedata.read_values(folder / "carrier_run.txt",
                                ["carrier_frequency", "carrier_start", "carrier_hold", "temperature"])
    data = spicedata.read(folder / "carrier.txt",
                          ["vdd", "i(vdd)", *large_signal.SETTLING_NODES, "v(start)"])
    time = spicedata.scale(data)
    large_signal.check_time(time)
    period = large_signal.frequency_period(run["carrier_frequency"])
    start, stop = run["carrier_start"], time[-1]
    if abs(start + run["carrier_hold"] - stop) > period:
        raise MeasureError(
            f"the run ends at {stop:.6g} s, not after the carrier's "
            f"{run['carrier_hold'] * 1e6:.4g} us hold from {start:.6g} s")
    if not WINDOW <= start <= stop - 2 * WINDOW:
        raise MeasureError(f"carrier start {start:.6g} s leaves no settled window before or after it")
    temperature = idle.run_temperature(run)

    large_signal.require_operating_point(folder, time, data, start)
    large_signal.require_settled(time, data, period, start, "before the carrier")
    large_signal.require_settled(time, data, period, stop, "at the end of the carrier")

    # each group's settled point is its idle one, just before the carrier
    reference = (start - WINDOW / 2, start)
    names = idle.groups([name for name in data if name.startswith(("vce_", "vbe_"))])
    vce_max, worst = idle.worst_vce(time, data, names, reference, temperature)
    vce_settled, _ = idle.worst_vce(time, data, names, reference, temperature,
                                    window=(stop - WINDOW, stop))
    figures = {
        "vce_max_v": vce_max,
        "vce_settled_v": vce_settled,
        "col_mean_v": transient.window_mean(time, data["v(col)"], stop - WINDOW, stop),
        "col_idle_v": transient.window_mean(time, data["v(col)"], *reference),
        "carrier_hold_us": run["carrier_hold"] * 1e6,
    }
    return figures, [f"vce_max_group: {worst}"]


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_carrier"))
