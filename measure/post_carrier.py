"""npn13G2 VCE under a steady carrier, read once settled (carrier.txt, carrier_run.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, idle, spicedata, transient

# The run is refused when the one-period mean of any of these nodes moves by more
# than SETTLED_DRIFT over the last SETTLED_WINDOW, before the carrier or at the end.
SETTLING_NODES = ("v(col)", "v(base)", "v(vg)")
SETTLED_WINDOW = 1e-6
SETTLED_DRIFT = 5e-3


def require_settled(time, data, period, stop, label):
    for name in SETTLING_NODES:
        moved = transient.drift(time, data[name], period, stop - SETTLED_WINDOW, stop)
        if moved > SETTLED_DRIFT:
            raise MeasureError(
                f"{name} moves {moved * 1e3:.3g} mV over the microsecond {label}, more than "
                f"{SETTLED_DRIFT * 1e3:g} mV, so the run has not settled")


def measure(folder):
    run = spicedata.read_values(folder / "carrier_run.txt",
                                ["carrier_frequency", "carrier_start", "temperature"])
    data = spicedata.read(folder / "carrier.txt", ["vdd", "i(vdd)", *SETTLING_NODES])
    time = spicedata.scale(data)
    spicedata.increasing(time, "time", strict=False)
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.6g} s, not at 0")
    if run["carrier_frequency"] <= 0:
        raise MeasureError("the carrier frequency must be positive")
    period = 1 / run["carrier_frequency"]
    start, stop = run["carrier_start"], time[-1]
    if not SETTLED_WINDOW <= start <= stop - 2 * SETTLED_WINDOW:
        raise MeasureError(f"carrier start {start:.6g} s leaves no settled window before or after it")
    temperature = idle.run_temperature(run)

    require_settled(time, data, period, start, "before the carrier")
    require_settled(time, data, period, stop, "at the end of the carrier")

    # each group's settled point is its idle one, just before the carrier
    reference = (start - SETTLED_WINDOW / 2, start)
    names = idle.groups(list(data))
    vce_max, worst = idle.worst_vce(time, data, names, reference, temperature)
    vce_settled, _ = idle.worst_vce(time, data, names, reference, temperature,
                                    window=(stop - SETTLED_WINDOW, stop))
    figures = {
        "vce_max_v": vce_max,
        "vce_settled_v": vce_settled,
        "col_mean_v": transient.window_mean(time, data["v(col)"], stop - SETTLED_WINDOW, stop),
        "col_idle_v": transient.window_mean(time, data["v(col)"], *reference),
    }
    return figures, [f"vce_max_group: {worst}"]


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_carrier"))
