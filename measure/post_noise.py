"""Noise figure from the noise bench (noise.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import band, cli, noise, spicedata

BAND = (150e6, 2e9)


def measure(folder):
    data = spicedata.read(folder / "noise.txt", ["inoise_spectrum"])
    frequency = spicedata.scale(data)
    nf_db = noise.figure_db(noise.noise_factor(data["inoise_spectrum"]))
    figures = {
        "nf_max_db": band.within(frequency, nf_db, *BAND).max(),
        "nf_1g_db": band.at(frequency, nf_db, 1e9),
    }
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_noise"))
