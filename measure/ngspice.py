"""Batch ngspice runs for command benches, and the checks on their logs."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError

# ngspice lines that void a run even when it exits with 0
# A fall-back to a transient operating point counts too, because it can leave the bias core's
# start-up in its off state.
FAILURES = re.compile(
    r"^\s*error\b|\berror:|timestep too small|aborted|iteration limit|no convergence"
    r"|no such vector|transient op|cannot open",
    re.IGNORECASE | re.MULTILINE)


def check_log(text, returncode, name):
    """Raise unless ngspice exited with 0 and printed no failure line."""
    if returncode != 0:
        raise MeasureError(f"ngspice exited with {returncode} on {name}")
    found = FAILURES.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise MeasureError(f"ngspice on {name}: '{line}'")


def run(deck_path, folder):
    """Run one deck in folder, its log beside it."""
    log_path = folder / (deck_path.stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    check_log(log_path.read_text(errors="replace"), result.returncode, deck_path.name)


def signoff_inputs():
    """The corner's model header and the cells' netlist that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run this bench through signoff")
    paths = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    return paths
