import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model_fit  # noqa: E402
from measure.model_fit import (  # noqa: E402
    Attenuator, Collector, Compression, InputNetwork, Model, Noise, OutputNetwork, Transfer)

Z0 = 50.0
FREQUENCY = np.logspace(6, 10, 161)
INPUT = InputNetwork(c_in_pad=0.5e-12, c_in_series=22e-12, l_in=2.5e-9, r_in=12.0, g_in=21e-3, c_in=0.9e-12)
TRANSFER = Transfer(gm=0.27, f_high_pass=30e6, f_pole=5e9, q_pole=0.8)
OUTPUT = OutputNetwork(c_out_series=35e-12, g_out=17e-3, c_out=0.7e-12)
OTHER_INPUT = InputNetwork(c_in_pad=0.2e-12, c_in_series=60e-12, l_in=0.8e-9, r_in=30.0, g_in=8e-3, c_in=2.5e-12)
OTHER_TRANSFER = Transfer(gm=-0.12, f_high_pass=80e6, f_pole=3e9, q_pole=1.4)
OTHER_OUTPUT = OutputNetwork(c_out_series=12e-12, g_out=25e-3, c_out=1.6e-12)
COLLECTOR = Collector(c_col=7e-12, v_swing=0.8, swing_softness=0.1)
ATTENUATOR = Attenuator(r_att=40.0, c_att=0.35e-12, g_att_in=7e-3, c_att_in=0.08e-12,
                        g_att_out=9.5e-3, c_att_out=0.05e-12)


def s_from_y(y, z0=Z0):
    """Closed-form S of a two-port's Y, both ports in z0."""
    y11, y12, y21, y22 = (z0 * y[:, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
    determinant = (1 + y11) * (1 + y22) - y12 * y21
    s = np.empty_like(y)
    s[:, 0, 0] = ((1 - y11) * (1 + y22) + y12 * y21) / determinant
    s[:, 0, 1] = -2 * y12 / determinant
    s[:, 1, 0] = -2 * y21 / determinant
    s[:, 1, 1] = ((1 + y11) * (1 - y22) + y12 * y21) / determinant
    return s


def known_y(input_network, transfer, output, feedback=5e-15):
    y = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    y[:, 0, 0] = input_network.admittance(FREQUENCY)
    y[:, 0, 1] = -2j * np.pi * FREQUENCY * feedback
    y[:, 1, 0] = transfer.y21(FREQUENCY, output)
    y[:, 1, 1] = output.admittance(FREQUENCY)
    return y


def db(value):
    return 20 * np.log10(np.abs(value))


def check_fields(fitted, expected, rel):
    for name, value in vars(expected).items():
        assert getattr(fitted, name) == pytest.approx(value, rel=rel), name


# conversions

def test_closed_form_of_a_series_resistor():
    resistance = 30.0
    y = np.array([[[1, -1], [-1, 1]]], dtype=complex) / resistance
    s = s_from_y(y)
    assert s[0, 0, 0] == pytest.approx(resistance / (resistance + 2 * Z0))
    assert s[0, 1, 0] == pytest.approx(2 * Z0 / (resistance + 2 * Z0))
    assert s[0, 0, 1] == pytest.approx(2 * Z0 / (resistance + 2 * Z0))
    assert s[0, 1, 1] == pytest.approx(resistance / (resistance + 2 * Z0))


def test_y_from_s_keeps_every_element_in_place():
    # y12 and y21 differ by orders of magnitude, so a transpose shows
    y = known_y(INPUT, TRANSFER, OUTPUT)
    back = model_fit.y_from_s(s_from_y(y))
    for row in (0, 1):
        for column in (0, 1):
            error = np.abs(back[:, row, column] - y[:, row, column]) / np.abs(y[:, row, column])
            assert np.max(error) < 1e-9, (row, column)


def test_unilateral_s21_against_the_full_conversion():
    y = known_y(INPUT, TRANSFER, OUTPUT, feedback=0)
    expected = s_from_y(y)[:, 1, 0]
    result = model_fit.unilateral_s21(y[:, 0, 0], y[:, 1, 0], y[:, 1, 1])
    assert np.max(np.abs(result / expected - 1)) < 1e-12


def test_unilateral_s21_inverts():
    # matched ports and 0.1 S forward give S21 = -2 y21 Z0 / 4
    assert model_fit.unilateral_s21(1 / Z0, 0.1, 1 / Z0) == pytest.approx(-2.5)
    assert model_fit.unilateral_s21(1 / 75, 0.1, 1 / 75, z0=75) == pytest.approx(-3.75)
    model = Model(INPUT, TRANSFER, OUTPUT, None, None)
    assert model.s21(1e9).real < 0


# small-signal fits

@pytest.mark.parametrize("input_network, transfer, output", [
    (INPUT, TRANSFER, OUTPUT),
    (OTHER_INPUT, OTHER_TRANSFER, OTHER_OUTPUT),
], ids=["inverting", "non_inverting"])
def test_known_two_port_fits_back(input_network, transfer, output):
    y = model_fit.y_from_s(s_from_y(known_y(input_network, transfer, output)))
    with np.errstate(all="raise", under="ignore"):
        fitted_input, input_miss = model_fit.fit_input(FREQUENCY, y[:, 0, 0])
        fitted_output, output_miss = model_fit.fit_output(FREQUENCY, y[:, 1, 1])
        fitted_transfer, transfer_miss = model_fit.fit_transfer(FREQUENCY, y[:, 1, 0], fitted_output)

    check_fields(fitted_input, input_network, 0.01)
    check_fields(fitted_output, output, 0.01)
    check_fields(fitted_transfer, transfer, 0.01)
    assert max(input_miss, output_miss, transfer_miss) < 1e-6

    fitted = Model(fitted_input, fitted_transfer, fitted_output, None, None)
    expected = Model(input_network, transfer, output, None, None)
    assert db(fitted.s21(1e9)) == pytest.approx(db(expected.s21(1e9)), abs=0.01)
    assert np.angle(fitted.s21(1e9) / expected.s21(1e9)) == pytest.approx(0, abs=1e-3)


def test_gm_sign_when_the_pole_pair_turns_y21_past_90_degrees():
    transfer = Transfer(gm=0.27, f_high_pass=30e6, f_pole=0.9e9, q_pole=1.0)
    y21 = transfer.y21(FREQUENCY, OUTPUT)
    assert y21[np.argmin(np.abs(FREQUENCY - 1e9))].real < 0
    fitted, _ = model_fit.fit_transfer(FREQUENCY, y21, OUTPUT)
    check_fields(fitted, transfer, 0.01)


@pytest.mark.parametrize("fit, values, message", [
    (model_fit.fit_input, -20e-3 + 2j * np.pi * FREQUENCY * 1e-12, "input admittance fit misses"),
    (model_fit.fit_output, -17e-3 + 2j * np.pi * FREQUENCY * 1e-12, "output admittance fit misses"),
    (lambda frequency, y21: model_fit.fit_transfer(frequency, y21, OUTPUT),
     0.2 * (FREQUENCY / 1e9) ** 2 + 0j, "transconductance fit misses"),
], ids=["negative_input_conductance", "negative_output_conductance", "rising_y21"])
def test_shape_the_network_cannot_take(fit, values, message):
    with pytest.raises(MeasureError, match=message):
        fit(FREQUENCY, values)


def test_band_needs_ten_points():
    frequency = np.logspace(6, 10, 9)
    with pytest.raises(MeasureError, match="fewer than 10 frequencies"):
        model_fit.fit_input(frequency, INPUT.admittance(frequency))


def test_band_needs_a_point_at_1ghz():
    frequency = np.linspace(0.1e9, 2.5e9, 51)
    with pytest.raises(MeasureError, match="no point at 1e\\+09 Hz"):
        model_fit.fit_output(frequency, OUTPUT.admittance(frequency))


# noise

def correlated_emf_squared(noise_v, noise_i, noise_rho, resistance):
    """|en + Rs in|^2 with in split into a part along en and an independent part."""
    resistance = np.asarray(resistance, dtype=float)
    along = math.sqrt(noise_v) + resistance * math.sqrt(noise_i) * noise_rho
    across = resistance * math.sqrt(noise_i) * math.sqrt(1 - noise_rho ** 2)
    return along ** 2 + across ** 2


@pytest.mark.parametrize("noise_rho", [-0.6, 0.0, 0.35])
@pytest.mark.parametrize("resistances", [(25, 50, 100, 200), (25, 50, 100), (10, 300, 1000)])
def test_noise_fits_back(noise_rho, resistances):
    noise_v, noise_i = 1.2e-18, 4e-23
    values = correlated_emf_squared(noise_v, noise_i, noise_rho, resistances)
    fitted = model_fit.fit_noise(resistances, values)
    assert fitted.noise_v == pytest.approx(noise_v, rel=1e-6)
    assert fitted.noise_i == pytest.approx(noise_i, rel=1e-6)
    assert fitted.noise_rho == pytest.approx(noise_rho, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("noise_rho", [-0.6, 0.35])
def test_noise_equation_against_correlated_sources(noise_rho):
    resistances = np.array([25.0, 50.0, 100.0, 200.0])
    noise = Noise(1.2e-18, 4e-23, noise_rho)
    expected = correlated_emf_squared(1.2e-18, 4e-23, noise_rho, resistances)
    assert np.allclose(noise.input_voltage_squared(resistances), expected, rtol=1e-12, atol=0)


def quadratic(constant, linear, square, resistances=(25, 50, 100, 200)):
    resistances = np.array(resistances, dtype=float)
    return constant + linear * resistances + square * resistances ** 2


@pytest.mark.parametrize("resistances, values, message", [
    ((25, 50, 100, 200), quadratic(1e-18, 0, 4e-23) * np.array([1, 1.1, 1, 1.1]), "not quadratic"),
    ((25, 50, 100, 200), quadratic(1e-18, 0, 4e-23) * np.array([1, -1, 1, 1]), "must be positive"),
    ((25, 50, 100, 200), quadratic(1e-18, 0, 4e-23) * np.array([1, 0, 1, 1]), "must be positive"),
    ((25, 50), quadratic(1e-18, 0, 4e-23, (25, 50)), "three or more"),
    ((25, 50, 100), quadratic(1e-18, 0, 4e-23, (25, 50, 100, 200)), "three or more"),
    ((25, 50, 50, 200), quadratic(1e-18, 0, 4e-23, (25, 50, 50, 200)), "positive and different"),
    ((-25, 50, 100, 200), quadratic(1e-18, 0, 4e-23), "positive and different"),
    ((25, 50, 100, 200), quadratic(-1e-19, 2e-20, 4e-23), "negative source"),
    ((25, 50, 100, 200), quadratic(1e-18, 3e-20, 1e-22), "outside -1 to 1"),
], ids=["not_quadratic", "negative_noise", "zero_noise", "two_points", "unequal_lengths",
        "repeated_resistance", "negative_resistance", "negative_source", "correlation_above_one"])
def test_noise_fit_refuses(resistances, values, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_noise(resistances, values)


# compression

SCALE = 0.5
FINE_DBM = np.arange(-40, -5.99, 0.25)


def emf_of(dbm):
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def sweep(compression, dbm, scale=SCALE, gain=7.0):
    emf = emf_of(dbm)
    return emf, gain * emf * scale * compression.describing_function(scale * emf)


def cubic(compression):
    return (compression.knee - 1 / 3) / compression.v_limit ** 2


@pytest.mark.parametrize("knee", [-0.6, 0.0, 0.2, 0.6])
def test_describing_function_of_a_small_amplitude(knee):
    compression = Compression(0.07, knee)
    amplitude = 1e-3 * compression.v_limit
    change = compression.describing_function(amplitude) - 1
    assert change / amplitude ** 2 == pytest.approx(0.75 * cubic(compression), rel=1e-3)
    assert (change > 0) == (knee > 1 / 3)


@pytest.mark.parametrize("knee, ratio", [(0.0, 0.5), (-0.5, 1.2), (0.6, 2.0)])
def test_describing_function_against_quadrature(knee, ratio):
    compression = Compression(0.07, knee)
    amplitude = ratio * compression.v_limit

    def integrand(angle):
        return float(compression.current(amplitude * math.cos(angle))) * math.cos(angle)

    fundamental = quad(integrand, 0, 2 * math.pi, limit=200)[0] / math.pi
    assert compression.describing_function(amplitude) == pytest.approx(
        fundamental / amplitude, rel=1e-9)


def test_gain_change_of_an_exact_quadratic():
    emf = emf_of(np.arange(-40, -5.99, 2.0))
    gain_db = 17.0 - 4.0 * emf ** 2
    change, k = model_fit.gain_change_db(emf, emf * 10 ** (gain_db / 20))
    assert k == pytest.approx(-4.0, rel=1e-6)
    assert np.allclose(change, gain_db - 17.0, atol=1e-9)


def test_one_db_emf_interpolates_in_log_emf():
    emf = np.geomspace(0.01, 1.0, 9)
    change = -np.log10(emf / 0.01) / 1.3
    assert model_fit.one_db_emf(emf, change) == pytest.approx(0.01 * 10 ** 1.3, rel=1e-12)


@pytest.mark.parametrize("v_limit, knee", [(0.08, 0.0), (0.07, 0.1), (0.07, 0.2), (0.05, -0.6)])
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_compression_fits_back(v_limit, knee, scale):
    # v_limit follows the scale so that every case spans the same part of the curve. Knee is
    # held to 0.01 absolute because 1% of a knee near zero is no tolerance at all.
    v_limit *= scale / SCALE
    compression = Compression(v_limit, knee)
    emf, vout = sweep(compression, FINE_DBM, scale)
    with np.errstate(all="raise", under="ignore"):
        change, k = model_fit.gain_change_db(emf, vout)
        one_db = model_fit.one_db_emf(emf, change)
        fitted = model_fit.fit_compression(k, one_db, scale)
    assert k == pytest.approx(20 / math.log(10) * 0.75 * cubic(compression) * scale ** 2, rel=0.03)
    assert fitted.v_limit == pytest.approx(v_limit, rel=0.01)
    assert fitted.knee == pytest.approx(knee, abs=0.01)
    amplitude = one_db * scale
    assert compression.describing_function(amplitude) == pytest.approx(model_fit.ONE_DB, abs=1e-4)


def test_cubic_term_of_a_sweep_that_expands_first():
    compression = Compression(0.07, 0.5)
    emf, vout = sweep(compression, FINE_DBM)
    change, k = model_fit.gain_change_db(emf, vout)
    fitted = model_fit.fit_compression(k, model_fit.one_db_emf(emf, change), SCALE)
    assert cubic(fitted) == pytest.approx(cubic(compression), rel=0.02)
    assert fitted.v_limit == pytest.approx(0.07, rel=0.01)


def test_sweep_that_never_compresses():
    emf, vout = sweep(Compression(5.0, 0.0), FINE_DBM)
    change, _ = model_fit.gain_change_db(emf, vout)
    with pytest.raises(MeasureError, match="does not cross 1 dB"):
        model_fit.one_db_emf(emf, change)


def test_sweep_that_starts_compressed():
    emf, vout = sweep(Compression(0.005, 0.0), np.arange(-40, -5.99, 2.0))
    with pytest.raises(MeasureError, match="fewer than four steps"):
        model_fit.gain_change_db(emf, vout)


@pytest.mark.parametrize("steps, message", [
    (slice(0, 4), "five or more steps"),
    (slice(None, None, -1), "rising positive drive"),
])
def test_sweep_shape_refused(steps, message):
    emf, vout = sweep(Compression(0.07, 0.0), FINE_DBM)
    with pytest.raises(MeasureError, match=message):
        model_fit.gain_change_db(emf[steps], vout[steps])


@pytest.mark.parametrize("cubic_db, amplitude, scale, message", [
    (-100.0, 0.1, 0.0, "must be positive"),
    (-100.0, 0.0, 0.5, "must be positive"),
    (-651.0, 1.0, 1.0, "no compression curve"),
])
def test_compression_fit_refuses(cubic_db, amplitude, scale, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_compression(cubic_db, amplitude, scale)


# collector swing

def test_swing_is_odd_linear_and_clips_at_its_limit():
    v = np.linspace(-0.3, 0.3, 7)
    assert np.allclose(COLLECTOR.swing(v), v, rtol=1e-3)
    assert np.allclose(COLLECTOR.swing(-v), -COLLECTOR.swing(v), rtol=0, atol=1e-15)
    # the slope's scaling lifts the limit by 1e-4
    assert COLLECTOR.swing(5.0) == pytest.approx(0.8, rel=1e-4)
    assert COLLECTOR.swing(-50.0) == pytest.approx(-0.8, rel=1e-4)


def test_swing_describing_function_against_quadrature():
    amplitude = 1.1 * COLLECTOR.v_swing

    def integrand(angle):
        return float(COLLECTOR.swing(amplitude * math.cos(angle))) * math.cos(angle)

    fundamental = quad(integrand, 0, 2 * math.pi, limit=200)[0] / math.pi
    assert COLLECTOR.describing_function(amplitude) == pytest.approx(fundamental / amplitude, rel=1e-6)


def test_swing_cubic_term_against_a_small_amplitude():
    collector = replace(COLLECTOR, swing_softness=0.2)
    amplitude = 0.02 * collector.v_swing
    change = collector.describing_function(amplitude) - 1
    assert change / amplitude ** 2 == pytest.approx(0.75 * collector.cubic(), rel=1e-3)


def test_swing_rounding_of_the_fit():
    # a few tenths of a dB at half the limit, about 0.8 dB at the limit
    collector = replace(COLLECTOR, swing_softness=model_fit.SWING_SOFTNESS)
    assert -0.2 < db(collector.describing_function(0.5 * collector.v_swing)) < -0.05
    assert -0.9 < db(collector.describing_function(collector.v_swing)) < -0.7


def test_collector_capacitance_fits_back():
    transfer = Transfer(gm=0.27, f_high_pass=80e6, f_pole=2.6e9, q_pole=1.2)
    col = transfer.gm * transfer.pole_pair(FREQUENCY) * COLLECTOR.impedance(FREQUENCY, transfer)
    assert model_fit.fit_collector(FREQUENCY, col, transfer) == pytest.approx(COLLECTOR.c_col, rel=1e-9)


def test_collector_needs_the_low_band():
    frequency = np.logspace(9, 10, 20)
    with pytest.raises(MeasureError, match="fewer than 3 frequencies"):
        model_fit.fit_collector(frequency, np.ones(20), TRANSFER)


# attenuator

def abcd_pi(attenuator, frequency):
    s = 2j * np.pi * frequency
    shunt_in = attenuator.g_att_in + s * attenuator.c_att_in
    series = 1 / (1 / attenuator.r_att + s * attenuator.c_att)
    shunt_out = attenuator.g_att_out + s * attenuator.c_att_out
    return (np.array([[1, 0], [shunt_in, 1]]) @ np.array([[1, series], [0, 1]])
            @ np.array([[1, 0], [shunt_out, 1]]))


def test_attenuator_against_its_chain_matrix():
    frequency = 1.3e9
    behind = INPUT.admittance(frequency)
    (a, b), (c, d) = abcd_pi(ATTENUATOR, frequency)
    assert ATTENUATOR.admittance(frequency, behind) == pytest.approx((c + d * behind) / (a + b * behind), rel=1e-12)
    assert ATTENUATOR.ratio(frequency, behind) == pytest.approx(1 / (a + b * behind), rel=1e-12)


def low_gain_y(amplifier):
    y = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    y[:, 0, 0] = amplifier.input_admittance(FREQUENCY, 1)
    y[:, 1, 0] = amplifier.transfer.y21(FREQUENCY, amplifier.output) * amplifier.input_ratio(FREQUENCY, 1)
    y[:, 1, 1] = amplifier.output.admittance(FREQUENCY)
    return y


def test_attenuator_fits_back():
    amplifier = Model(INPUT, TRANSFER, OUTPUT, None, None, COLLECTOR, ATTENUATOR)
    with np.errstate(all="raise", under="ignore"):
        fitted, miss = model_fit.fit_attenuator(FREQUENCY, low_gain_y(amplifier), amplifier)
    check_fields(fitted, ATTENUATOR, 0.01)
    assert miss < 1e-6


def test_attenuator_fit_refuses_a_gain_that_rises():
    amplifier = Model(INPUT, TRANSFER, OUTPUT, None, None, COLLECTOR, ATTENUATOR)
    y = low_gain_y(amplifier)
    y[:, 1, 0] = 3 * amplifier.transfer.y21(FREQUENCY, amplifier.output)
    with pytest.raises(MeasureError, match="low-gain attenuator fit misses"):
        model_fit.fit_attenuator(FREQUENCY, y, amplifier)


# both limits

def amplifier_with(compression, collector=COLLECTOR):
    transfer = Transfer(gm=0.27, f_high_pass=80e6, f_pole=2.6e9, q_pole=1.2)
    return Model(INPUT, transfer, OUTPUT, None, compression, collector, ATTENUATOR)


def one_db_of(amplifier, frequency, lg=0):
    return brentq(lambda emf: amplifier.describing_function(emf, frequency, lg) - model_fit.ONE_DB,
                  1e-4, 10.0, xtol=1e-12)


def test_limits_fit_back():
    amplifier = amplifier_with(Compression(0.05, 0.17))
    high, low = one_db_of(amplifier, 1e9), one_db_of(amplifier, 150e6)
    scale = abs(amplifier.compression_gain(1e9))
    cubic_db = 20 / math.log(10) * 0.75 * amplifier.cubic(1e9) * scale ** 2
    start = replace(amplifier, compression=None, collector=replace(COLLECTOR, v_swing=3.0))
    with np.errstate(all="raise", under="ignore"):
        compression, collector = model_fit.fit_limits(start, cubic_db, (1e9, high), (150e6, low))
    assert compression.v_limit == pytest.approx(0.05, rel=1e-4)
    assert compression.knee == pytest.approx(0.17, abs=1e-4)
    assert collector.v_swing == pytest.approx(0.8, rel=1e-4)


def test_swing_limit_is_left_open_where_the_current_limit_compresses_first():
    amplifier = amplifier_with(Compression(0.05, 0.17), replace(COLLECTOR, v_swing=10.0))
    low = one_db_of(amplifier, 150e6)
    assert model_fit.fit_swing(amplifier, 1.05 * low, 150e6) == model_fit.SWING_RANGE[1]


def test_low_gain_compresses_at_the_same_output_as_high_gain():
    # the attenuator sits ahead of both limits and is linear
    amplifier = amplifier_with(Compression(0.05, 0.17))
    for frequency in (150e6, 0.5e9, 1e9, 2e9):
        outputs = [abs(amplifier.s21(frequency, lg)) * one_db_of(amplifier, frequency, lg) for lg in (0, 1)]
        assert outputs[1] == pytest.approx(outputs[0], rel=1e-6), frequency
