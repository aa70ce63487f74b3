"""Writes the enable bench case beside this script: closed-form waveforms on an uneven grid."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from measure import spicedata  # noqa: E402

WAKE = 0.5e-6
SLEEP = 2.5e-6
STOP = 4.0e-6
OPERATING = 0.02
LEAKAGE = 2e-9
SUPPLY_TAU = 0.1e-6
COLLECTOR_TAU = 0.2e-6
OFF_TAU = 20e-9


def grid():
    coarse = np.arange(0, STOP, 50e-9)
    fine = np.concatenate([np.arange(edge, edge + 0.6e-6, 4e-9) for edge in (WAKE, SLEEP)])
    return np.unique(np.concatenate((coarse, fine, [STOP])))


def rise(time, final, tau):
    on = (time > WAKE) & (time <= SLEEP)
    after = time > SLEEP
    value = np.where(on, final * (1 - np.exp(-(time - WAKE) / tau)), 0.0)
    at_sleep = final * (1 - np.exp(-(SLEEP - WAKE) / tau))
    return value + np.where(after, at_sleep * np.exp(-(time - SLEEP) / OFF_TAU), 0.0)


def columns(time):
    vbe_output = rise(time, 0.88, 30e-9)
    # a bump while stage 2 conducts on the way up, and a higher one before it conducts
    vce_output = rise(time, 1.18, 30e-9) + 0.12 * np.exp(-((time - 0.9e-6) / 20e-9) ** 2)
    vce_output += 1.8 * np.exp(-((time - 0.502e-6) / 1e-9) ** 2)
    return {
        "time": time,
        "i(vdd)": -(rise(time, OPERATING, SUPPLY_TAU) + LEAKAGE),
        "v(col)": rise(time, 0.9, COLLECTOR_TAU),
        "v(e2)": rise(time, 0.42, 50e-9),
        "v(in)": rise(time, 0.85, SUPPLY_TAU),
        "vce_array": rise(time, 0.9, COLLECTOR_TAU),
        "vbe_array": rise(time, 0.85, SUPPLY_TAU),
        "vce_output": vce_output,
        "vbe_output": vbe_output,
    }


def main():
    spicedata.write(HERE / "enable.txt", columns(grid()))
    (HERE / "enable_edges.txt").write_text(
        f"wake_at = {WAKE}\nsleep_at = {SLEEP}\ntemperature = 27\n")


if __name__ == "__main__":
    main()
