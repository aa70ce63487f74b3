"""Touchstone files of the whole amplifier in both gain states at each sign-off corner, from the sp bench."""

import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, sparam  # noqa: E402

CONFIG = "signoff/lna.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
# file suffix and the lg level of each gain state
STATES = {"high_gain": 0, "low_gain": 1}
OUT = ROOT / "build/s2p"
FIGURE = re.compile(r"^(\w+)=(\S+)$")
EXTRACTED_CORE = "* lna_core, extracted by the project"


def load_corners(config=CONFIG):
    """Corners of the configuration and the files it includes, by name."""
    corners = {}
    pending = [config]
    while pending:
        name = pending.pop()
        with open(ROOT / name, "rb") as handle:
            table = tomllib.load(handle)
        include = table.get("include", [])
        pending += [include] if isinstance(include, str) else include
        corners.update({corner["name"]: corner for corner in table.get("corner", [])})
    return corners


def comment(corner, state="high_gain"):
    words = state.replace("_", " ")
    return (f"horizon-lna in {words} (lg {STATES[state]}) at corner {corner['name']} ({corner['process']}, "
            f"{corner['vdd']:g} V supply, {corner['temp']:g} C), lna_core from its extracted netlist and "
            "the other blocks from their schematics, 50 ohm ports")


def write(folder, corner, path, state="high_gain"):
    """Read one sp run's sp1.txt and sp2.txt and write its Touchstone file; return the network."""
    folder = Path(folder)
    frequency, s = sparam.read_runs(folder)
    if frequency[0] <= 0:
        raise MeasureError(f"{folder / 'sp1.txt'}: frequency starts at {frequency[0]:g} Hz")

    network = sparam.network(frequency, s, name=f"horizon_lna_{corner['name']}_{state}")
    network.comments = comment(corner, state)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(path, skrf_comment=False)
    return network


def check_printed(corner, output, returncode, state="high_gain"):
    """Stop unless signoff printed the sp figures; a missed row alone may set its exit code."""
    name = corner["name"]
    label = f"sp {name}: " if STATES[state] == 0 else f"sp {name} lg={STATES[state]:.1f}: "
    line = next((line for line in output.splitlines() if line.startswith(label)), None)
    if line is None:
        raise SystemExit(f"s2p: signoff printed no sp figures at {name}")
    figures = line.partition(": ")[2].strip()
    if not all(FIGURE.match(part.strip()) for part in figures.split(",")):
        raise SystemExit(f"s2p: sp at {name}: {figures}")
    missed = [line for line in output.splitlines() if line.startswith("row ") and ", missed " in line]
    if returncode != 0 and not (returncode == 1 and missed):
        raise SystemExit(f"s2p: signoff sim exited with {returncode} at {name}")


def simulate(corner, state="high_gain"):
    """Run the sp bench at one corner in one gain state and return the folder that holds its files."""
    name = corner["name"]
    out = OUT / "runs" / f"{name}_{state}"
    log = OUT / f"sim_{name}_{state}.log"
    command = ["signoff", "sim", CONFIG, "sp", "--corner", name, "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    if STATES[state]:
        command += ["--at", f"lg={STATES[state]}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    check_printed(corner, result.stdout, result.returncode, state)

    runs = [path for path in (out / "spec/sp").glob(f"{name}*") if path.is_dir()]
    if len(runs) != 1:
        raise SystemExit(f"s2p: expected one sp run folder at {name} in {state}, found {len(runs)}")
    folder = runs[0]
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"s2p: {cells.relative_to(ROOT)} is missing")
    # the comment line claims the extracted core, so the run must have simulated it
    if EXTRACTED_CORE not in cells.read_text().splitlines():
        raise SystemExit(f"s2p: the sp run at {name} did not simulate the extracted lna_core")
    return folder


def read_back(path, network):
    copy = skrf.Network(str(path))
    if copy.frequency.unit.lower() != "hz" or not np.allclose(copy.z0, sparam.Z0):
        raise SystemExit(f"s2p: {path.name} reads back with {copy.frequency.unit} or z0 other than 50 ohm")
    if not (np.allclose(copy.f, network.f, rtol=1e-12, atol=0)
            and np.allclose(copy.s, network.s, rtol=1e-9, atol=1e-15)):
        raise SystemExit(f"s2p: {path.name} does not read back as written")


def main():
    corners = load_corners()
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SystemExit(f"s2p: {CONFIG} has no corner {', '.join(missing)}")

    OUT.mkdir(parents=True, exist_ok=True)
    for name in CORNERS:
        for state in STATES:
            started = time.monotonic()
            folder = simulate(corners[name], state)
            path = OUT / f"horizon_lna_{name}_{state}.s2p"
            try:
                network = write(folder, corners[name], path, state)
            except MeasureError as error:
                raise SystemExit(f"s2p: {error}") from None
            read_back(path, network)
            s21_1g = sparam.db(network.s[np.argmin(abs(network.f - 1e9)), 1, 0])
            print(f"s2p: wrote {path.relative_to(ROOT)}, {len(network.f)} points from "
                  f"{network.f[0]:g} to {network.f[-1]:g} Hz, S21 {s21_1g:.2f} dB near 1 GHz, "
                  f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
