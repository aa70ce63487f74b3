"""Writes an enable sequence case into a folder: closed-form waveforms on an uneven grid."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from measure import spicedata  # noqa: E402

VDD = 2.2
PULSES = (50e-9, 80e-9, 150e-9)
AT = (1.5e-6, 6.5e-6, 11.5e-6)
FALL_AT = 16.5e-6
SLOW_EDGE = 10e-6
RISE_AT = 28e-6
GAP = 5e-6
STOP = 43e-6

OPERATING = 0.025
LEAKAGE = 2e-9
COL = 0.9
BASE = 0.85
GATE = 1.0
REP = 1.2
BASE_TAU = 0.25e-6
# the base dips this far in each pulse, so the units still conduct
PULSE_DIP = 0.03
# the units' collector peaks this far above REP after the 80 ns pulse
BUMP = 0.4
BUMP_AT = AT[1] + 0.2e-6
# a larger peak while powered down, which no conducting rule counts
OFF_BUMP = 1.0
OFF_BUMP_AT = RISE_AT - 0.7e-6


def grid():
    coarse = np.arange(0, STOP, 50e-9)
    edges = (*AT, BUMP_AT - 0.2e-6, OFF_BUMP_AT - 0.2e-6, FALL_AT, RISE_AT, RISE_AT + SLOW_EDGE)
    fine = [np.arange(edge - 0.1e-6, edge + 1e-6, 4e-9) for edge in edges]
    return np.unique(np.concatenate((coarse, *fine, [STOP])))


def awake(time):
    """1 while the amplifier is on, easing off over the slow fall and back over the slow rise."""
    middle_fall = FALL_AT + SLOW_EDGE / 2
    middle_rise = RISE_AT + SLOW_EDGE / 2
    off = np.clip((time - middle_fall) / BASE_TAU, 0, None)
    on = np.clip((time - middle_rise) / BASE_TAU, 0, None)
    return np.where(time < middle_rise, np.exp(-off), 1 - np.exp(-on))


def dips(time):
    dip = np.zeros_like(time)
    for at, width in zip(AT, PULSES):
        inside = (time >= at) & (time < at + width)
        after = time >= at + width
        depth = PULSE_DIP * (1 - np.exp(-width / BASE_TAU)) / (1 - np.exp(-50e-9 / BASE_TAU))
        dip += np.where(inside, depth * (time - at) / width, 0.0)
        dip += np.where(after, depth * np.exp(-(time - at - width) / BASE_TAU), 0.0)
    return dip


def columns(time):
    on = awake(time)
    base = BASE * on - dips(time)
    rep = REP * on + BUMP * np.exp(-((time - BUMP_AT) / 20e-9) ** 2)
    rep += OFF_BUMP * np.exp(-((time - OFF_BUMP_AT) / 50e-9) ** 2)
    en = np.full_like(time, VDD)
    for at, width in zip(AT, PULSES):
        en[(time >= at) & (time < at + width)] = 0.0
    en = np.where((time >= FALL_AT) & (time < RISE_AT + SLOW_EDGE),
                  VDD * np.clip(np.maximum(1 - (time - FALL_AT) / SLOW_EDGE,
                                           (time - RISE_AT) / SLOW_EDGE), 0, 1), en)
    return {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "v(en)": en,
        "i(vdd)": -(OPERATING * on + LEAKAGE),
        "vce_array": COL * on,
        "vbe_array": base,
        "vce_load_preset": rep,
        "vbe_load_preset": base,
        "v(col)": COL * on,
        "v(base)": base,
        "v(vg)": GATE + (VDD - GATE) * (1 - on),
        "v(start)": np.zeros_like(time),
    }


def run_values(temperature=27):
    values = {"at1": AT[0], "at2": AT[1], "at3": AT[2], "pulse1": PULSES[0], "pulse2": PULSES[1],
              "pulse3": PULSES[2], "fall_at": FALL_AT, "rise_at": RISE_AT, "slow_edge": SLOW_EDGE,
              "gap": GAP, "temperature": temperature}
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def write(folder):
    folder = Path(folder)
    spicedata.write(folder / "enable_sequence.txt", columns(grid()))
    (folder / "enable_sequence_run.txt").write_text(run_values())
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ".")
