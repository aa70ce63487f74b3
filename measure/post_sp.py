"""S-parameter figures from the sp bench (sp1.txt, sp2.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import band, cli, sparam

GAIN_BAND = (150e6, 2e9)
MATCH_BAND = (200e6, 2e9)
STABILITY_BAND = (10e6, 10e9)
WIDE_STABILITY_BAND = (100e3, 20e9)
# where the servo makes col inductive and R_col must keep the input resistive
DAMPING_BAND = (0.5e6, 10e6)


def least_mu(frequency, mu, mu_prime, edges):
    return min(band.within(frequency, mu, *edges).min(), band.within(frequency, mu_prime, *edges).min())


def measure(folder):
    frequency, s = sparam.read_runs(folder)
    dut = sparam.network(frequency, s)

    s21_db = sparam.db(dut.s[:, 1, 0])
    s11_db = sparam.db(dut.s[:, 0, 0])
    s22_db = sparam.db(dut.s[:, 1, 1])
    mu, mu_prime = sparam.mu_factors(dut.s)
    input_resistance = (dut.z0[:, 0] * (1 + dut.s[:, 0, 0]) / (1 - dut.s[:, 0, 0])).real

    s11_max = band.within(frequency, s11_db, *MATCH_BAND).max()
    s22_max = band.within(frequency, s22_db, *MATCH_BAND).max()
    figures = {
        "s21_min_db": band.within(frequency, s21_db, *GAIN_BAND).min(),
        "match_worst_db": max(s11_max, s22_max),
        "mu_min": least_mu(frequency, mu, mu_prime, STABILITY_BAND),
        "mu_wide_min": least_mu(frequency, mu, mu_prime, WIDE_STABILITY_BAND),
        "mu_damping_min": least_mu(frequency, mu, mu_prime, DAMPING_BAND),
        "rin_damping_min_ohm": band.within(frequency, input_resistance, *DAMPING_BAND).min(),
        "s21_1g_db": band.at(frequency, s21_db, 1e9),
        "s11_max_db": s11_max,
        "s22_max_db": s22_max,
    }
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_sp"))
