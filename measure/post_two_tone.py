"""IIP3 at 1 GHz in both gain states from the transistor two-tone bench."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, spicedata, two_tone

STATES = {0: "hg", 1: "lg"}


def read_point(folder, state, index, parameters):
    stem = f"two_tone_{state}_{index}"
    data = spicedata.read(folder / f"{stem}.txt", ["v(out)"])
    available = spicedata.read_values(folder / f"{stem}.power", ["available_dbm"])["available_dbm"]
    tones = two_tone.products(parameters["low_tone"], parameters["high_tone"])
    amplitudes = two_tone.tone_amplitudes(spicedata.scale(data), data["v(out)"], tones,
                                          parameters["settle"], parameters["window"])
    return two_tone.point(available, amplitudes)


def measure(folder):
    parameters = spicedata.read_values(folder / "two_tone_run.txt",
                                       ["low_tone", "high_tone", "settle", "window"])
    figures = {}
    for state, name in STATES.items():
        low, high = (read_point(folder, state, index, parameters) for index in (0, 1))
        figures[f"iip3_{name}_dbm"] = two_tone.intercept(low, high)
    figures["iip3_rise_db"] = figures["iip3_lg_dbm"] - figures["iip3_hg_dbm"]
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_two_tone"))
