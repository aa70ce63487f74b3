"""Datasheet curves from a whole sign-off run's bench folders."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, compression, model, noise, sparam, spicedata, two_tone  # noqa: E402

RUN = ROOT / "build/signoff/lna/spec"
OUT = ROOT / "doc/img"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLORS = {corner: f"C{index}" for index, corner in enumerate(CORNERS)}
BAND_GHZ = (0.15, 2)
P1DB_MHZ = (150, 500, 1000, 2000)
STARTUP_CORNERS = ["tt", "ss_cold"]
TONE_START = 6e-6
STARTUP_POINTS = 2000


def folder(run, bench, corner):
    path = run / bench / corner
    if not path.is_dir():
        raise SystemExit(f"plots: {path} is missing; run `signoff run signoff/lna.toml` first")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100)
    plt.close(figure)


def s_parameters(run):
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.2), sharex=True)
    panels = [("S11", (0, 0), (-30, 0)), ("S21", (1, 0), (-10, 25)), ("S22", (1, 1), (-30, 0))]
    for corner in CORNERS:
        path = folder(run, "sp", corner)
        frequency, s = sparam.read_runs(path)
        for axis, (_, (row, column), _) in zip(axes, panels):
            axis.semilogx(frequency / 1e9, sparam.db(s[:, row, column]), color=COLORS[corner],
                          linewidth=1, label=corner)
    for axis, (title, _, limits) in zip(axes, panels):
        axis.axvspan(*BAND_GHZ, color="0.93")
        axis.set(title=title, xlabel="frequency (GHz)", xlim=(0.01, 10), ylim=limits)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("dB")
    axes[1].legend(fontsize=7)
    save(figure, "s_parameters.png")


def noise_figure(run):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        data = spicedata.read(folder(run, "noise", corner) / "noise.txt", ["inoise_spectrum"])
        frequency = spicedata.scale(data)
        band = (frequency >= BAND_GHZ[0] * 1e9) & (frequency <= BAND_GHZ[1] * 1e9)
        value = noise.figure_db(noise.noise_factor(data["inoise_spectrum"]))
        axis.plot(frequency[band] / 1e9, value[band], color=COLORS[corner], label=corner)
    axis.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", ylim=(0, 2))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "noise_figure.png")


def sweep(run, corner, mhz):
    return spicedata.read(folder(run, "p1db", corner) / f"p1db_{mhz}.txt", ["pavs_dbm", "vout_peak"])


def compression_curves(run):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for mhz in P1DB_MHZ:
        data = sweep(run, "tt", mhz)
        output = compression.output_dbm(data["vout_peak"])
        _, op1db, _ = compression.one_db_point(data["pavs_dbm"], data["vout_peak"])
        axis.plot(data["pavs_dbm"], output, marker=".", label=f"{mhz} MHz, OP1dB {op1db:.1f} dBm")
    axis.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "compression.png")


def op1db_frequency(run):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        points = []
        for mhz in P1DB_MHZ:
            data = sweep(run, corner, mhz)
            points.append(compression.one_db_point(data["pavs_dbm"], data["vout_peak"])[1])
        axis.plot(np.array(P1DB_MHZ) / 1e3, points, marker="o", color=COLORS[corner], label=corner)
    axis.axvspan(*BAND_GHZ, color="0.93")
    axis.set(xlabel="frequency (GHz)", ylabel="OP1dB (dBm)", xlim=(0, 2.1))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "op1db_frequency.png")


def startup(run):
    figure, axes = plt.subplots(2, len(STARTUP_CORNERS), figsize=(8, 4.8), sharex=True, sharey="row")
    for column, corner in enumerate(STARTUP_CORNERS):
        data = spicedata.read(folder(run, "function", corner) / "function.txt",
                              ["i(vsup)", "v(col)", "v(e2)", "v(in)"])
        time = spicedata.scale(data)
        spicedata.increasing(time, f"{corner} function.txt time", strict=False)
        before_tone = np.nonzero(time <= TONE_START)[0]
        if len(before_tone) < 2:
            raise MeasureError(f"{corner} function.txt ends before {TONE_START * 1e6:g} us")
        # thin the ramp to about STARTUP_POINTS points to keep the picture small
        keep = before_tone[::max(1, len(before_tone) // STARTUP_POINTS)]
        microseconds = time[keep] * 1e6

        current, voltages = axes[0, column], axes[1, column]
        current.plot(microseconds, -1e3 * data["i(vsup)"][keep], color="k", linewidth=1)
        for name in ("v(col)", "v(e2)", "v(in)"):
            voltages.plot(microseconds, data[name][keep], linewidth=1, label=name)
        current.set_title(corner)
        current.grid(True, linewidth=0.3)
        voltages.grid(True, linewidth=0.3)
        voltages.set(xlabel="time (us)", xlim=(0, TONE_START * 1e6))
    axes[0, 0].set_ylabel("supply current (mA)")
    axes[1, 0].set_ylabel("V")
    axes[1, 0].legend(fontsize=7)
    save(figure, "startup.png")


def model_s21(run):
    """The fitted model's S21 beside the transistors' at every corner."""
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        base = folder(run, "model", corner)
        for part, style, label in (("transistors", "-", f"{corner} transistors"),
                                   ("model", "--", f"{corner} model")):
            frequency, s = sparam.read_runs(base / part)
            axis.semilogx(frequency / 1e9, sparam.db(s[:, 1, 0]), style, color=COLORS[corner],
                          linewidth=1, label=label)
    axis.axvspan(*BAND_GHZ, color="0.93")
    axis.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(0.01, 10), ylim=(0, 20))
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, "model_s21.png")


def model_two_tone(run, corner="tt"):
    """Spectrum of the model's output for two tones at the higher test power."""
    index = len(model.TONE_DBM) - 1
    data = spicedata.read(folder(run, "model", corner) / "model" / f"two_tone_{index}.txt", ["v(p2)"])
    samples, step = two_tone.window(spicedata.scale(data), data["v(p2)"], model.TONE_SETTLE,
                                    model.TONE_WINDOW)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.fft.rfftfreq(len(samples), step)
    near = (frequency >= 0.98e9) & (frequency <= 1.02e9)
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    level = two_tone.dbm(np.maximum(spectrum[near], 1e-12))
    axis.vlines(frequency[near] / 1e6, -200, level, linewidth=1)
    axis.set(xlabel="frequency (MHz)", ylabel="output power (dBm)", ylim=(-160, 0),
             title=f"model at {corner}, two tones of {model.TONE_DBM[index]} dBm each")
    axis.grid(True, linewidth=0.3)
    save(figure, "model_two_tone.png")


def mode_changes(run, corner="tt"):
    """en stepped at the corner's own supply, and lg stepped at 2.2 V, both at one corner."""
    from measure import post_supply_step
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.8), sharex="col")

    enable = spicedata.read(folder(run, "enable", corner) / "enable.txt", ["i(vdd)", "v(col)", "v(e2)", "v(in)"])
    time = spicedata.scale(enable)
    keep = np.arange(0, len(time), max(1, len(time) // STARTUP_POINTS))
    axes[0, 0].plot(time[keep] * 1e6, -1e3 * enable["i(vdd)"][keep], color="k", linewidth=1)
    for name in ("v(col)", "v(e2)", "v(in)"):
        axes[1, 0].plot(time[keep] * 1e6, enable[name][keep], linewidth=1, label=name)
    axes[0, 0].set(title=f"en stepped, {corner}", ylabel="supply current (mA)")
    axes[1, 0].set(xlabel="time (us)", ylabel="V")
    axes[1, 0].legend(fontsize=7)

    runs = sorted((run / "lg_switch").glob(f"{corner}_*vdd_2.2"))
    if len(runs) != 1:
        raise SystemExit(f"plots: expected one lg_switch run at {corner} and 2.2 V, found {len(runs)}")
    switch = spicedata.read(runs[0] / "lg_switch.txt", ["v(rfout)", "v(col)"])
    values = spicedata.read_values(runs[0] / "lg_switch_run.txt", ["tone_frequency", "tone_emf"])
    time = spicedata.scale(switch)
    ends, gains = post_supply_step.window_gains(time, switch["v(rfout)"], values["tone_frequency"],
                                                values["tone_emf"], 0.2e-6, time[-1])
    axes[0, 1].plot(ends * 1e6, gains, color="k", linewidth=1)
    keep = np.arange(0, len(time), max(1, len(time) // STARTUP_POINTS))
    means = [transient_mean(time, switch["v(col)"], 1 / values["tone_frequency"], end) for end in ends]
    axes[1, 1].plot(ends * 1e6, means, linewidth=1, label="v(col), 10 ns mean")
    axes[0, 1].set(title=f"lg stepped under a -30 dBm tone, {corner}, 2.2 V", ylabel="gain at 1 GHz (dB)")
    axes[1, 1].set(xlabel="time (us)", ylabel="V")
    axes[1, 1].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    save(figure, "mode_changes.png")


def transient_mean(time, values, period, end):
    from measure import transient
    return transient.window_mean(time, values, end - 10 * period, end)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN,
                        help="a sign-off run's spec folder (default build/signoff/lna/spec)")
    run = parser.parse_args().run.resolve()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        s_parameters(run)
        noise_figure(run)
        compression_curves(run)
        op1db_frequency(run)
        startup(run)
        mode_changes(run)
        model_s21(run)
        model_two_tone(run)
    except MeasureError as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main()
