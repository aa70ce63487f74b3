"""Noise figure from the input-referred noise of a .noise run."""

import numpy as np

from measure import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise, source_resistance=50.0):
    """F from input-referred noise (V/sqrt(Hz)) that holds only the amplifier's own noise.

    The source's share is 4 k T0 Rs at 290 K at every corner, because the source
    resistor in the bench is silenced and its noise is added here.
    """
    inoise = np.asarray(inoise)
    if np.iscomplexobj(inoise) or np.any(inoise < 0):
        raise MeasureError("input noise must be a real, non-negative spectrum")
    return 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * source_resistance)


def figure_db(factor):
    return 10 * np.log10(factor)
