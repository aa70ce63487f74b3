"""Datasheet curves from a sign-off run's typical-corner benches (schematic)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import compression, noise, sparam, spicedata  # noqa: E402

RUN = ROOT / "build/signoff/lna/spec"
OUT = ROOT / "doc/img"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def folder(bench, corner):
    path = RUN / bench / corner
    if not path.is_dir():
        raise SystemExit(f"plots: {path} is missing; run `signoff run signoff/lna.toml` first")
    return path


def s_parameters():
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        path = folder("sp", corner)
        frequency, s = sparam.from_runs(spicedata.read(path / "sp1.txt"), spicedata.read(path / "sp2.txt"))
        style = "-" if corner == "tt" else ":"
        axis.semilogx(frequency / 1e9, sparam.db(s[:, 1, 0]), style, label=f"S21 {corner}")
        if corner == "tt":
            axis.semilogx(frequency / 1e9, sparam.db(s[:, 0, 0]), label="S11 tt")
            axis.semilogx(frequency / 1e9, sparam.db(s[:, 1, 1]), label="S22 tt")
    axis.axvspan(0.15, 2, color="0.93")
    axis.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(0.01, 10), ylim=(-30, 20))
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "s_parameters.png", dpi=100)


def noise_figure():
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        data = spicedata.read(folder("noise", corner) / "noise.txt", ["inoise_spectrum"])
        frequency = spicedata.scale(data)
        band = (frequency >= 0.15e9) & (frequency <= 2e9)
        value = noise.figure_db(noise.noise_factor(data["inoise_spectrum"]))
        axis.plot(frequency[band] / 1e9, value[band], label=corner)
    axis.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", ylim=(0, 2))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "noise_figure.png", dpi=100)


def compression_curves():
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for mhz in (150, 500, 1000, 2000):
        data = spicedata.read(folder("p1db", "tt") / f"p1db_{mhz}.txt", ["pavs_dbm", "vout_peak"])
        output = compression.output_dbm(data["vout_peak"])
        _, op1db, _ = compression.one_db_point(data["pavs_dbm"], data["vout_peak"])
        axis.plot(data["pavs_dbm"], output, marker=".", label=f"{mhz} MHz, OP1dB {op1db:.1f} dBm")
    axis.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "compression.png", dpi=100)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    s_parameters()
    noise_figure()
    compression_curves()
