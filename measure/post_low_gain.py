"""Gain step, low-gain match, noise and stability, and the attenuator's high-gain cost, from the low_gain bench."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError, band, cli, noise, sparam, spicedata
from measure.post_sp import GAIN_BAND, MATCH_BAND, WIDE_STABILITY_BAND, least_mu
from measure.post_noise import BAND as NOISE_BAND


def two_port(folder, first, second, ports):
    """Frequency and S-matrices of one amplifier from the bench's two driven AC runs."""
    names = [f"v({port})" for port in ports]
    runs = []
    for name in (first, second):
        data = spicedata.read(folder / name, names)
        # the scale stays first, as sparam.from_runs reads it
        runs.append({"frequency": spicedata.scale(data), "v(p1)": data[names[0]], "v(p2)": data[names[1]]})
    frequency, s = sparam.from_runs(*runs)
    spicedata.increasing(frequency, f"{folder / first}: frequency")
    return frequency, s


def noise_figure(folder, name):
    data = spicedata.read(folder / name, ["inoise_spectrum"])
    frequency = spicedata.scale(data)
    spicedata.increasing(frequency, f"{folder / name}: frequency")
    return frequency, noise.figure_db(noise.noise_factor(data["inoise_spectrum"]))


def match_worst(frequency, s):
    return max(band.within(frequency, sparam.db(s[:, 0, 0]), *MATCH_BAND).max(),
               band.within(frequency, sparam.db(s[:, 1, 1]), *MATCH_BAND).max())


def measure(folder):
    frequency, high = two_port(folder, "high1.txt", "high2.txt", ("p1", "p2"))
    reference_frequency, reference = two_port(folder, "high1.txt", "high2.txt", ("r1", "r2"))
    low_frequency, low = two_port(folder, "low1.txt", "low2.txt", ("p1", "p2"))
    if len(low_frequency) != len(frequency) or not np.allclose(low_frequency, frequency, rtol=1e-9, atol=0):
        raise MeasureError("the two states were swept at different frequencies")

    # gain step
    step_db = sparam.db(high[:, 1, 0]) - sparam.db(low[:, 1, 0])
    step_min = band.within(frequency, step_db, *GAIN_BAND).min()

    # noise in both states, and without the attenuator
    noise_frequency, nf_high = noise_figure(folder, "high_noise.txt")
    reference_noise_frequency, nf_reference = noise_figure(folder, "reference_noise.txt")
    low_noise_frequency, nf_low = noise_figure(folder, "low_noise.txt")
    for other in (reference_noise_frequency, low_noise_frequency):
        if len(other) != len(noise_frequency) or not np.allclose(other, noise_frequency):
            raise MeasureError("the noise runs were swept at different frequencies")
    step_at_noise = np.interp(np.log(noise_frequency), np.log(frequency), step_db)
    nf_over_step = band.within(noise_frequency, nf_low - step_at_noise, *NOISE_BAND).max()

    nf_high_max = band.within(noise_frequency, nf_high, *NOISE_BAND).max()
    nf_reference_max = band.within(noise_frequency, nf_reference, *NOISE_BAND).max()

    mu, mu_prime = sparam.mu_factors(low)
    high_match = match_worst(frequency, high)
    reference_match = match_worst(reference_frequency, reference)
    figures = {
        "gain_step_min_db": step_min,
        "lg_s21_min_db": band.within(frequency, sparam.db(low[:, 1, 0]), *GAIN_BAND).min(),
        "lg_match_worst_db": match_worst(frequency, low),
        "lg_nf_max_db": band.within(noise_frequency, nf_low, *NOISE_BAND).max(),
        "lg_nf_over_step_db": nf_over_step,
        "lg_mu_wide_min": least_mu(frequency, mu, mu_prime, WIDE_STABILITY_BAND),
        "hg_nf_max_db": nf_high_max,
        "hg_nf_without_attenuator_db": nf_reference_max,
        "hg_nf_loss_db": nf_high_max - nf_reference_max,
        "hg_match_worst_db": high_match,
        "hg_match_without_attenuator_db": reference_match,
        "hg_match_loss_db": high_match - reference_match,
    }
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_low_gain"))
