"""npn13G2 VCE over short en-low pulses and slow en edges (enable_sequence.txt, enable_sequence_run.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, cli, idle, large_signal, spicedata, transient

WINDOW = large_signal.SETTLED_WINDOW

# one-period means of a run with no signal, taken over a tenth of a microsecond
QUIET_PERIOD = 0.1e-6

# col must come back to its first operating point after every wake
RETURN_BAND = 10e-3

# while en is held low the supply current must be below this share of its operating value
OFF_SHARE = 0.01

# en at the pin against vdd, read this long before a step and inside it
EN_LEAD = 20e-9
EN_HIGH = 0.9
EN_LOW = 0.1

FALL = "slow_fall"
RISE = "slow_rise"

RUN_KEYS = ["at1", "at2", "at3", "pulse1", "pulse2", "pulse3", "fall_at", "rise_at",
            "slow_edge", "gap", "temperature"]


def measure(folder):
    run = spicedata.read_values(folder / "enable_sequence_run.txt", RUN_KEYS)
    data = spicedata.read(folder / "enable_sequence.txt",
                          ["vdd", "v(en)", "i(vdd)", *large_signal.SETTLING_NODES, "v(start)"])
    time = spicedata.scale(data)
    large_signal.check_time(time)
    temperature = idle.run_temperature(run)
    steps = sequence(run, time[-1])

    require_en(time, data, run)
    large_signal.require_operating_point(folder, time, data, run["at1"])
    reference = (run["at1"] - WINDOW / 2, run["at1"])
    col_first = transient.window_mean(time, data["v(col)"], *reference)
    supply_on = -transient.window_mean(time, data["i(vdd)"], *reference)
    if supply_on <= 0:
        raise MeasureError(f"the supply delivers {supply_on * 1e3:.4g} mA while on, "
                           "so i(vdd) has the wrong sign or is zero")

    for label, _, settled_by in steps:
        if label == FALL:
            continue
        large_signal.require_settled(time, data, QUIET_PERIOD, settled_by, f"before {label} ends")
        col = transient.window_mean(time, data["v(col)"], settled_by - transient.FINAL_WINDOW,
                                    settled_by)
        if abs(col - col_first) > RETURN_BAND:
            raise MeasureError(
                f"col sits at {col:.4f} V at the end of {label}, not back at its first "
                f"operating point {col_first:.4f} V, so the amplifier has not woken as it was")

    # the slow falling edge must really power the amplifier down
    supply_low = -transient.window_mean(time, data["i(vdd)"], run["rise_at"] - WINDOW / 2,
                                        run["rise_at"])
    if supply_low > OFF_SHARE * supply_on:
        raise MeasureError(
            f"the supply still delivers {supply_low * 1e6:.4g} uA while en is held low after "
            f"the slow edge, more than {OFF_SHARE:.0%} of its {supply_on * 1e3:.4g} mA")

    names = idle.groups([name for name in data if name.startswith(("vce_", "vbe_"))])
    figures, notes = {}, []
    largest, worst_step = None, None
    for label, start, stop in steps:
        vce, group = idle.worst_vce(time, data, names, reference, temperature, window=(start, stop))
        figures[f"vce_{label}_v"] = vce
        notes.append(f"{label}: {vce:.4f} V in group {group}")
        if largest is None or vce > largest:
            largest, worst_step = vce, f"{label} ({group})"
    figures = {"vce_max_v": largest, **figures}
    return figures, [*notes, f"vce_max_step: {worst_step}"]


def require_en(time, data, run):
    """Raise unless en at the pin is high before each step and low inside it.

    This ties the waveform to the run file, so that a deck whose edges moved, or whose pin was
    never driven, is refused rather than read at the wrong times.
    """
    vdd = data["vdd"]
    checks = []
    for index in (1, 2, 3):
        at, width = run[f"at{index}"], run[f"pulse{index}"]
        checks += [(at - EN_LEAD, True), (at + width / 2, False)]
    checks += [(run["fall_at"] - EN_LEAD, True), (run["rise_at"] - EN_LEAD, False),
               (run["rise_at"] + run["slow_edge"] + EN_LEAD, True)]
    for when, high in checks:
        en = float(np.interp(when, time, data["v(en)"]))
        supply = float(np.interp(when, time, vdd))
        if high != (en > EN_HIGH * supply) or (not high and en > EN_LOW * supply):
            state = "high" if high else "low"
            raise MeasureError(f"en is {en:.3f} V at {when * 1e6:.4g} us where the run file "
                               f"has it {state}")


def sequence(run, stop):
    """The en steps as (label, start, end), each ending where the next begins.

    Every step but the slow falling edge ends on a settled, awake amplifier. The falling
    edge ends powered down, so the supply current is its check.
    """
    starts = [run["at1"], run["at2"], run["at3"], run["fall_at"], run["rise_at"]]
    labels = [f"pulse_{round(run[f'pulse{index}'] * 1e9):d}ns" for index in (1, 2, 3)]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError(f"the en steps at {starts} s are not in order")
    if starts[0] < WINDOW:
        raise MeasureError(f"the first pulse at {starts[0]:.6g} s leaves no settled window before it")
    for index in (1, 2, 3):
        if not 0 < run[f"pulse{index}"] < run["gap"] - WINDOW:
            raise MeasureError(f"pulse{index} of {run[f'pulse{index}']:.6g} s leaves no settled "
                               f"window in its {run['gap']:.6g} s gap")
    if run["fall_at"] + run["slow_edge"] + WINDOW / 2 > run["rise_at"]:
        raise MeasureError("en rises again before the slow falling edge has ended and settled low")
    if stop < run["rise_at"] + run["slow_edge"] + WINDOW:
        raise MeasureError(f"the run ends at {stop:.6g} s, leaving no settled window after the "
                           "slow rising edge")
    ends = starts[1:] + [stop]
    return list(zip(labels + [FALL, RISE], starts, ends))


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_enable_sequence"))
