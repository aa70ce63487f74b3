"""Two-port S-parameters from two driven AC runs, and the mu-factor."""

from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError, spicedata

Z0 = 50.0


def from_runs(run1, run2, emf=1.0):
    """S-matrix (n, 2, 2) and frequency from the port voltages of the two runs.

    Run 1 drives port 1 with emf behind Z0 and ends port 2 in Z0, run 2 is the mirror.
    """
    frequency = spicedata.scale(run1)
    if len(frequency) != len(spicedata.scale(run2)) or not np.allclose(
            frequency, spicedata.scale(run2), rtol=1e-9, atol=0):
        raise MeasureError("the two AC runs have different frequencies")
    for run in (run1, run2):
        for name in ("v(p1)", "v(p2)"):
            if not np.iscomplexobj(run[name]):
                raise MeasureError(f"{name} must be complex (real and imaginary columns)")

    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * run1["v(p1)"] / emf - 1
    s[:, 1, 0] = 2 * run1["v(p2)"] / emf
    s[:, 0, 1] = 2 * run2["v(p1)"] / emf
    s[:, 1, 1] = 2 * run2["v(p2)"] / emf - 1
    return frequency, s


def read_runs(folder):
    """Frequency and S-matrices of an sp run's sp1.txt and sp2.txt in folder."""
    folder = Path(folder)
    frequency, s = from_runs(spicedata.read(folder / "sp1.txt", ["v(p1)", "v(p2)"]),
                             spicedata.read(folder / "sp2.txt", ["v(p1)", "v(p2)"]))
    spicedata.increasing(frequency, f"{folder / 'sp1.txt'}: frequency")
    return frequency, s


def network(frequency, s, name="dut"):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s, z0=Z0, name=name)


def mu_factors(s):
    """Edwards and Sinsky's mu (load side) and mu' (source side) for each frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + product)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - np.conj(s22) * delta) + product)
    return mu, mu_prime


def db(values):
    # An ideal match gives exactly zero, so clip at -300 dB rather than -inf.
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))
