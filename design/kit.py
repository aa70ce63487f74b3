"""Kit header and ngspice runner for the design scripts, at the corners of the limits file."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
LIMITS = ROOT / "signoff/lna.limits.toml"


def corners():
    """Corners of the locked limits file, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, mismatch=False, seed=1):
    """Model lines for one corner, in the same sections that the sign-off run uses."""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    tail = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{tail}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout=900):
    """Write deck_text into folder and run ngspice on it there; returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = [f"osdi '{path}'" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^\s*(error|fatal)", log, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}/{name}.sp:\n{log[-2000:]}")
    return log
