"""Shared entry point of the post scripts."""

import math
import os
import sys
from pathlib import Path

import numpy as np


def folder():
    """Folder of the bench's output files: SIGNOFF_DIR, or the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def main(measure, program):
    """Run measure(folder) and print its figures, or one error line and exit 1."""
    try:
        # A division by zero or an invalid value anywhere raises instead of passing a NaN on.
        with np.errstate(all="raise", under="ignore"):
            figures, notes = measure(folder())
        lines = []
        for name, value in figures.items():
            value = float(value)
            if not math.isfinite(value):
                raise ValueError(f"figure {name} is not finite")
            lines.append(f"{name} = {value:.6g}")
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"{program}: {type(error).__name__}: {message}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{program}: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0
