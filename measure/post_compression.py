"""Settled 1 dB compression point from the stepped carrier (compression.txt, compression_run.txt)."""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, compression, large_signal, spicedata, transient

# Each step is read over its last WINDOW. The nodes' one-period means must move less
# than DRIFT there, the carrier bench's 5 mV a microsecond.
WINDOW = 0.5e-6
DRIFT = large_signal.SETTLED_DRIFT * WINDOW / large_signal.SETTLED_WINDOW


def steps(run):
    """Return (start, stop, available power in dBm) of the reference and each step.

    Every step is held step_hold except the last, which is held last_hold.
    """
    count = run["steps"]
    if count < 2 or count != int(count):
        raise MeasureError(f"steps = {count:g}, where at least two whole steps are needed")
    if run["step_db"] <= 0:
        raise MeasureError("the steps must rise in power")
    if run["first_dbm"] <= run["reference_dbm"]:
        raise MeasureError("the first step must lie above the small-signal reference")
    if min(run["reference_hold"], run["step_hold"], run["last_hold"]) < 2 * WINDOW:
        raise MeasureError(
            f"a hold shorter than {2 * WINDOW * 1e6:g} us leaves no settled window")
    count = int(count)
    holds = [run["step_hold"]] * (count - 1) + [run["last_hold"]]
    edges = [run["quiet"], run["quiet"] + run["reference_hold"]]
    powers = [run["reference_dbm"]]
    for index, hold in enumerate(holds):
        edges.append(edges[-1] + hold)
        powers.append(run["first_dbm"] + index * run["step_db"])
    return [(edges[index], edges[index + 1], powers[index]) for index in range(len(powers))]


def measure(folder):
    run = spicedata.read_values(
        folder / "compression_run.txt",
        ["frequency", "quiet", "reference_hold", "step_hold", "last_hold", "reference_dbm",
         "first_dbm", "step_db", "steps"])
    data = spicedata.read(folder / "compression.txt",
                          ["vdd", "v(out)", *large_signal.SETTLING_NODES, "v(start)"])
    time = spicedata.scale(data)
    large_signal.check_time(time)
    period = large_signal.frequency_period(run["frequency"])
    plan = steps(run)
    if abs(plan[-1][1] - time[-1]) > period:
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, not after its last step "
                           f"at {plan[-1][1]:.6g} s")
    if run["quiet"] < WINDOW:
        raise MeasureError("the quiet start leaves no settled window before the carrier")

    large_signal.require_operating_point(folder, time, data, run["quiet"])
    large_signal.require_settled(time, data, period, run["quiet"], "before the carrier",
                                 window=WINDOW, limit=DRIFT)

    # Steps are read in turn up to the first one 1 dB down; the later ones cannot move
    # the point, so they are neither read nor held to the settling check.
    gains, powers = [], []
    for start, stop, power in plan:
        # the last edge is a sum of holds and may overshoot the run's end by a rounding
        stop = min(stop, time[-1])
        large_signal.require_settled(time, data, period, stop, f"ending the {power:g} dBm step",
                                     window=WINDOW, limit=DRIFT)
        peak = transient.fundamental(time, data["v(out)"], run["frequency"], stop - WINDOW, stop)
        gains.append(float(compression.output_dbm(peak)) - power)
        powers.append(power)
        if len(gains) > 1 and gains[-1] <= gains[0] - 1:
            break
    gains, powers = np.array(gains), np.array(powers)

    small_signal = gains[0]
    ip1db = compression.gain_one_db_down(powers[1:], gains[1:], small_signal)
    figures = {
        "op1db_dbm": ip1db + small_signal - 1,
        "ip1db_dbm": ip1db,
        "gain_db": small_signal,
    }
    notes = [f"gain at {power:g} dBm: {gain:.3f} dB" for power, gain in zip(powers, gains)]
    return figures, notes


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_compression"))
