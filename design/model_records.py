"""Model IIP3 and OP1dB from 0.15 to 2 GHz at every corner, written to doc/model_records.md."""

import os
import re
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model, two_tone  # noqa: E402
from measure.compression import one_db_point  # noqa: E402

CONFIG = "signoff/lna.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
MEGAHERTZ = [150, 200, 300, 500, 700, 1000, 1400, 2000]
SPACING = 4e6
OUT = ROOT / "build/model_records"
RECORD = ROOT / "doc/model_records.md"
PLOT = ROOT / "doc/img/model_records.png"
FIGURES = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
JOBS = int(os.environ.get("MODEL_RECORDS_JOBS", "4"))


def fit_every_corner():
    """One signoff run of the model bench at the four corners; its printed figures by corner.

    The figures are read from each corner's command log, because signoff's summary line
    shortens a long list.
    """
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(JOBS), "--out", str((OUT / "fit").relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "fit.log").write_text(result.stdout + result.stderr)
    printed = {}
    for corner in CORNERS:
        log = OUT / "fit/spec/model" / corner / "command.log"
        if log.is_file():
            figures = {name: float(value) for name, value in FIGURES.findall(log.read_text())}
            if figures:
                printed[corner] = figures
    missing = [corner for corner in CORNERS if corner not in printed]
    if missing:
        raise SystemExit(f"model_records: no model figures at {', '.join(missing)}; "
                         f"see {(OUT / 'fit.log').relative_to(ROOT)}")
    return " ".join(command), printed


def sweep(folder, dut):
    """OP1dB at each frequency, or the reason there is none."""
    results = {}
    text = model.sweep_deck("model records", dut, MEGAHERTZ)
    try:
        model.simulate(folder, "records_sweep", text)
    except MeasureError as error:
        return {mhz: f"sweep failed: {error}" for mhz in MEGAHERTZ}
    for mhz in MEGAHERTZ:
        try:
            _, op1db, _ = one_db_point(*model.read_sweep(folder / f"sweep_{mhz}.txt"))
            results[mhz] = op1db
        except MeasureError as error:
            results[mhz] = f"failed: {error}"
    return results


def intercepts(folder, dut):
    """IIP3 at each frequency from two tones SPACING apart, or the reason there is none."""
    results = {}
    for mhz in MEGAHERTZ:
        tones = (mhz * 1e6 - SPACING / 2, mhz * 1e6 + SPACING / 2)
        name = f"records_two_tone_{mhz}"
        text = model.two_tone_deck("model records", dut, tones, model.TONE_DBM, name)
        try:
            model.simulate(folder, name, text)
            points = [two_tone.point(power, model.read_two_tone(folder / f"{name}_{index}.txt", tones))
                      for index, power in enumerate(model.TONE_DBM)]
            results[mhz] = two_tone.intercept(*points)
        except MeasureError as error:
            results[mhz] = f"failed: {error}"
    return results


def cell(value):
    return f"{value:.1f}" if isinstance(value, float) else "failed"


def write_record(command, started, seconds, printed, records):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [
        "# Model records",
        "",
        "These figures come from the Verilog-A model (`model/lna.va`), fitted at each corner by "
        "the model bench of the sign-off configuration, and then run at frequencies that sign-off "
        "does not cover. They are written by `make model-records` "
        f"(`design/model_records.py`), run at {started} on commit {commit} in {seconds / 60:.1f} min. "
        f"The fit came from `{command}`.",
        "",
        "The model compresses on two limits in turn. The array's current limit is fitted to "
        "the transistors' compression at 1 GHz, and the collector's swing limit to their "
        "compression at 150 MHz, where the swing i/(w Ctot) clips first. Between and beyond "
        "those frequencies the model's OP1dB follows its own equations, and the sign-off bench "
        "compares it with the transistors at 0.15, 0.5, 1 and 2 GHz in both gain states. The "
        "tables below are for high gain.",
        "",
        f"IIP3 is taken from two tones {SPACING / 1e6:g} MHz apart at {model.TONE_DBM[0]} and "
        f"{model.TONE_DBM[1]} dBm per tone, and OP1dB from a single-tone sweep of available power.",
        "",
    ]
    for title, key, unit in (("IIP3", "iip3", "dBm"), ("OP1dB", "op1db", "dBm")):
        lines += [f"| {title} ({unit}), model | " + " | ".join(CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for mhz in MEGAHERTZ:
            lines.append(f"| {mhz / 1000:g} GHz | "
                         + " | ".join(cell(records[corner][key][mhz]) for corner in CORNERS) + " |")
        lines.append("")
    lines += ["At 1 GHz the sign-off bench itself printed:", "",
              "| figure at 1 GHz | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, name in (("IIP3, model (dBm)", "iip3_dbm"), ("OP1dB, model (dBm)", "op1db_dbm"),
                        ("OP1dB, transistors (dBm)", "transistor_op1db_dbm"),
                        ("S21 error, model against transistors (dB)", "s21_error_db"),
                        ("IIP3 in low gain, model (dBm)", "iip3_lg_dbm"),
                        ("OP1dB error at 0.15 to 2 GHz, both states, worst (dB)", "op1db_error_max_db")):
        lines.append(f"| {label} | " + " | ".join(f"{printed[corner][name]:.2f}" for corner in CORNERS)
                     + " |")
    failures = [(corner, key, mhz, value) for corner in CORNERS for key in ("iip3", "op1db")
                for mhz, value in records[corner][key].items() if not isinstance(value, float)]
    lines += ["", "## Failures", ""]
    if failures:
        lines += [f"- {corner}, {key} at {mhz} MHz: {value}" for corner, key, mhz, value in failures]
    else:
        lines.append("None in this run.")
    RECORD.write_text("\n".join(lines) + "\n")


def plot(records):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        for axis, key in zip(axes, ("iip3", "op1db")):
            points = [(mhz / 1000, value) for mhz, value in records[corner][key].items()
                      if isinstance(value, float)]
            axis.plot(*zip(*points), marker=".", label=corner)
    axes[0].set(xlabel="frequency (GHz)", ylabel="IIP3 (dBm), model")
    axes[1].set(xlabel="frequency (GHz)", ylabel="OP1dB (dBm), model")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=100)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    clock = time.monotonic()
    command, printed = fit_every_corner()

    records = {}
    for corner in CORNERS:
        folder = OUT / "fit/spec/model" / corner / "model"
        card = folder / "lna_fit.model"
        if not card.is_file() or not (folder / "lna.osdi").is_file():
            raise SystemExit(f"model_records: {folder.relative_to(ROOT)} holds no fitted model")
        dut = model.model_lines(card)
        records[corner] = {"op1db": sweep(folder, dut), "iip3": intercepts(folder, dut)}
        print(f"model_records: {corner} done")

    write_record(command, started, time.monotonic() - clock, printed, records)
    plot(records)
    print(f"model_records: wrote {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
