"""Touchstone files of the whole amplifier at each sign-off corner, from the sp bench."""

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
OUT = ROOT / "build/s2p"
FIGURE = re.compile(r"^(\w+)=(\S+)$")
EXTRACTED_CORE = "* lna_core, extracted by Magic"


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


def comment(corner):
    return (f"horizon-lna at corner {corner['name']} ({corner['process']}, {corner['vdd']:g} V supply, "
            f"{corner['temp']:g} C), lna_core from its extracted netlist and the other blocks from "
            "their schematics, 50 ohm ports")


def write(folder, corner, path):
    """Read one sp run's sp1.txt and sp2.txt and write its Touchstone file; return the network."""
    folder = Path(folder)
    frequency, s = sparam.read_runs(folder)
    if frequency[0] <= 0:
        raise MeasureError(f"{folder / 'sp1.txt'}: frequency starts at {frequency[0]:g} Hz")

    network = sparam.network(frequency, s, name=f"horizon_lna_{corner['name']}")
    network.comments = comment(corner)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(path, skrf_comment=False)
    return network


def check_printed(corner, output, returncode):
    """Stop unless signoff printed the sp figures; a missed row alone may set its exit code."""
    name = corner["name"]
    line = next((line for line in output.splitlines() if line.startswith(f"sp {name}: ")), None)
    if line is None:
        raise SystemExit(f"s2p: signoff printed no sp figures at {name}")
    figures = line.partition(": ")[2].strip()
    if not all(FIGURE.match(part.strip()) for part in figures.split(",")):
        raise SystemExit(f"s2p: sp at {name}: {figures}")
    missed = [line for line in output.splitlines() if line.startswith("row ") and ", missed " in line]
    if returncode != 0 and not (returncode == 1 and missed):
        raise SystemExit(f"s2p: signoff sim exited with {returncode} at {name}")


def simulate(corner):
    """Run the sp bench at one corner and return the folder that holds its files."""
    name = corner["name"]
    out = OUT / "runs" / name
    log = OUT / f"sim_{name}.log"
    command = ["signoff", "sim", CONFIG, "sp", "--corner", name, "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    check_printed(corner, result.stdout, result.returncode)

    folder = out / "spec/sp" / name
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
        started = time.monotonic()
        folder = simulate(corners[name])
        path = OUT / f"horizon_lna_{name}.s2p"
        try:
            network = write(folder, corners[name], path)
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
