"""Servo phase margin from the loop bench (loop.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, loop, spicedata


def measure(folder):
    data = spicedata.read(folder / "loop.txt", ["loop_gain"])
    margin, unity, dc, sign = loop.phase_margin(spicedata.scale(data), data["loop_gain"])
    figures = {
        "phase_margin_deg": margin,
        "unity_gain_hz": unity,
        "dc_loop_gain": dc,
        "dc_loop_sign": sign,
    }
    notes = []
    if sign < 0:
        notes.append("the loop gain is inverted at DC: the open-loop plant has a right-half-plane pole, "
                     "which the loop holds with one counter-clockwise encirclement of -1")
    return figures, notes


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_loop"))
