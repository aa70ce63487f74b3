"""Servo phase margin from the loop bench (loop.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, loop, spicedata


def measure(folder):
    data = spicedata.read(folder / "loop.txt", ["loop_gain"])
    margin, unity, dc = loop.phase_margin(spicedata.scale(data), data["loop_gain"])
    figures = {
        "phase_margin_deg": margin,
        "unity_gain_hz": unity,
        "dc_loop_gain": dc,
    }
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_loop"))
