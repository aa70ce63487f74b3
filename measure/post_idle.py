"""Supply power and npn13G2 VCE from the idle bench (idle.txt, idle_window.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, idle, spicedata


def measure(folder):
    window = spicedata.read_values(folder / "idle_window.txt", ["settled_from", "temperature"])
    data = spicedata.read(folder / "idle.txt", ["vdd", "i(vdd)"])
    time = spicedata.scale(data)
    spicedata.increasing(time, "time", strict=False)
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.6g} s, not at 0")
    settled_from = window["settled_from"]
    if not time[0] <= settled_from < time[-1]:
        raise MeasureError(
            f"settled_from {settled_from:.6g} s is outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    temperature = idle.run_temperature(window)

    names = idle.groups(list(data))
    settled = (settled_from, time[-1])
    vce_max, worst = idle.worst_vce(time, data, names, settled, temperature)
    vce_settled, _ = idle.worst_vce(time, data, names, settled, temperature, window=settled)
    figures = {
        "power_mw": idle.supply_power(time, data["vdd"], data["i(vdd)"], settled_from) * 1e3,
        "vce_max_v": vce_max,
        "vce_settled_v": vce_settled,
    }
    return figures, [f"vce_max_group: {worst}"]


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_idle"))
