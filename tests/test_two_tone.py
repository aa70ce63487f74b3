import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, two_tone  # noqa: E402
from measure.two_tone import Point  # noqa: E402

LOW, HIGH = 998e6, 1002e6
STEP = 5e-12
SETTLE = 100e-9
WINDOW = 500e-9
TIME = np.arange(round((SETTLE + WINDOW) / STEP) + 1) * STEP
LOAD = 50.0
PRODUCTS = two_tone.products(LOW, HIGH)


def emf_of(dbm):
    """Peak EMF of one tone whose available power from 50 ohm is dbm."""
    return math.sqrt(8 * LOAD * 1e-3 * 10 ** (dbm / 10))


def dbm_of(emf):
    return 10 * math.log10(emf ** 2 / (8 * LOAD) / 1e-3)


def spectrum(amplitudes, time=TIME, phases=(0.3, -1.1, 2.0, 0.7)):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
               for amplitude, frequency, phase in zip(amplitudes, PRODUCTS, phases))


def measure(values, time=TIME, frequencies=PRODUCTS, start=SETTLE, length=WINDOW):
    return two_tone.tone_amplitudes(time, values, frequencies, start, length)


# tone amplitudes

def test_products_are_in_order():
    assert PRODUCTS == (LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW)
    assert PRODUCTS[2] == pytest.approx(994e6) and PRODUCTS[3] == pytest.approx(1006e6)


@pytest.mark.parametrize("low, high", [(1002e6, 998e6), (1e9, 1e9), (-1e6, 1e9)])
def test_products_refuse_tones_out_of_order(low, high):
    with pytest.raises(MeasureError, match="positive and rising"):
        two_tone.products(low, high)


def test_each_tone_lands_in_its_own_slot():
    amplitudes = np.array([0.5, 0.25, 3e-4, 7e-6])
    others = (0.2 + 0.1 * np.cos(2 * np.pi * 2 * LOW * TIME) + 0.05 * np.cos(2 * np.pi * (LOW + HIGH) * TIME)
              + 0.02 * np.cos(2 * np.pi * 3 * HIGH * TIME) + 0.01 * np.cos(2 * np.pi * (HIGH - LOW) * TIME))
    result = measure(spectrum(amplitudes) + others)
    assert np.allclose(result, amplitudes, rtol=1e-9, atol=1e-12)


def test_one_intermodulation_side_alone():
    result = measure(spectrum([0, 0, 1e-3, 0]))
    assert result[2] == pytest.approx(1e-3, rel=1e-9)
    assert np.all(np.delete(result, 2) < 1e-12)


def test_settling_before_the_window_is_ignored():
    transient = np.where(TIME < SETTLE, 5 * np.exp(-TIME / 10e-9), 0)
    result = measure(spectrum([0.5, 0.25, 3e-4, 7e-6]) + transient)
    assert np.allclose(result, [0.5, 0.25, 3e-4, 7e-6], rtol=1e-9, atol=1e-12)


def test_dbm_of_a_peak_amplitude():
    assert two_tone.dbm(1.0) == pytest.approx(10.0)
    assert two_tone.dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="must be positive"):
        two_tone.dbm([1.0, 0.0])


# intercept of a memoryless cubic

def cubic_point(a1, a3, available_dbm):
    emf = emf_of(available_dbm)
    x = emf * (np.cos(2 * np.pi * LOW * TIME) + np.cos(2 * np.pi * HIGH * TIME))
    amplitudes = measure(a1 * x + a3 * x ** 3)
    fundamental = a1 * emf + 9 / 4 * a3 * emf ** 3
    intermod = 3 / 4 * abs(a3) * emf ** 3
    assert np.allclose(amplitudes, [fundamental, fundamental, intermod, intermod], rtol=1e-9)
    return two_tone.point(available_dbm, amplitudes)


@pytest.mark.parametrize("a1, a3", [(5.0, -20.0), (5.0, 20.0), (0.8, -0.05)])
def test_intercept_of_a_cubic(a1, a3):
    expected = dbm_of(math.sqrt(4 * a1 / (3 * abs(a3))))
    low = cubic_point(a1, a3, expected - 30)
    high = cubic_point(a1, a3, expected - 20)
    iip3 = two_tone.intercept(low, high)
    assert iip3 == pytest.approx(expected, abs=0.05)
    assert iip3 > low.available_dbm + 20


def hand_point(available_dbm, gains, intermods):
    emf = emf_of(available_dbm)
    return two_tone.point(available_dbm, [gains[0] * emf, gains[1] * emf,
                                          intermods[0] * emf ** 3, intermods[1] * emf ** 3])


@pytest.mark.parametrize("intermods, worse", [((60.0, 15.0), 0), ((15.0, 60.0), 1)])
def test_the_worse_side_is_returned(intermods, worse):
    gains = (5.0, 4.0)
    low, high = hand_point(-40, gains, intermods), hand_point(-30, gains, intermods)
    assert low.fundamental_dbm == pytest.approx(tuple(two_tone.dbm(gain * emf_of(-40)) for gain in gains))
    assert low.intermod_dbm == pytest.approx(
        tuple(two_tone.dbm(intermod * emf_of(-40) ** 3) for intermod in intermods))

    # each side has slopes of exactly 1 and 3 and keeps its intercept at both powers
    sides = [dbm_of(math.sqrt(gain / intermod)) for gain, intermod in zip(gains, intermods)]
    assert low.iip3_dbm() == pytest.approx(tuple(sides), abs=1e-9)
    assert two_tone.intercept(low, high) == pytest.approx(sides[worse], abs=1e-9)
    assert sides[worse] < sides[1 - worse]


@pytest.mark.parametrize("high, message", [
    (Point(-30, (0, -10), (-50, -50)), "fundamental slope 2.000"),
    (Point(-30, (-10, 0), (-50, -50)), "fundamental slope 2.000"),
    (Point(-30, (-10, -10), (-70, -50)), "third-order slope 1.000"),
    (Point(-30, (-10, -10), (-50, -70)), "third-order slope 1.000"),
    (Point(-30, (-9, -9), (-53, -53)), "IIP3 is -10.00 dBm at the lower power and -8.00 dBm"),
    (Point(-40, (-20, -20), (-80, -80)), "must be the higher"),
], ids=["fundamental_low_side", "fundamental_high_side", "intermod_low_side",
        "intermod_high_side", "powers_disagree", "same_power"])
def test_intercept_refuses(high, message):
    low = Point(-40, (-20, -20), (-80, -80))
    with pytest.raises(MeasureError, match=message):
        two_tone.intercept(low, high)


def test_powers_that_agree_within_1_db():
    low = Point(-40, (-20, -20), (-80, -80))
    high = Point(-30, (-9.8, -9.8), (-50.6, -50.6))
    assert two_tone.intercept(low, high) == pytest.approx(-10.0)


# sampling

def test_window_of_partial_cycles():
    with pytest.raises(MeasureError, match="not a whole number"):
        measure(spectrum([1, 1, 0, 0]), frequencies=(LOW, 998.5e6))
    with pytest.raises(MeasureError, match="not a whole number"):
        measure(spectrum([1, 1, 0, 0]), start=50e-9, length=WINDOW + 0.5e-9)


def test_uneven_samples():
    time = TIME.copy()
    time[5000] += 0.1 * STEP
    with pytest.raises(MeasureError, match="uniform in time"):
        measure(spectrum([1, 1, 0, 0], time), time=time)


@pytest.mark.parametrize("frequency", [100e9, 102e9])
def test_frequency_above_half_the_sample_rate(frequency):
    with pytest.raises(MeasureError, match="above half the sample rate"):
        measure(spectrum([1, 1, 0, 0]), frequencies=(LOW, frequency))


@pytest.mark.parametrize("start, length", [(200e-9, WINDOW), (-10e-9, WINDOW), (SETTLE + 0.5 * STEP, 400e-9)])
def test_window_outside_the_samples(start, length):
    with pytest.raises(MeasureError, match="is not in the samples"):
        measure(spectrum([1, 1, 0, 0]), start=start, length=length)


def test_time_and_values_of_different_lengths():
    with pytest.raises(MeasureError, match="same length"):
        measure(spectrum([1, 1, 0, 0])[:-1])
