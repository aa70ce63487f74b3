import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, noise, post_gain_states_p1db, post_low_gain, post_two_tone  # noqa: E402
from measure import spicedata, two_tone  # noqa: E402


def db(value):
    return 20 * np.log10(value)


def gain(value_db):
    return 10 ** (value_db / 20)


# low_gain bench

AC = np.logspace(5, np.log10(20e9), 200)
NOISE = np.logspace(8, np.log10(2.5e9), 56)


def port_voltages(s11, s21, s12, s22):
    """Port voltages of the two driven runs for an S-matrix, 1 V EMF behind 50 ohm."""
    first = {"v(p1)": (1 + s11) / 2, "v(p2)": s21 / 2}
    second = {"v(p1)": s12 / 2, "v(p2)": (1 + s22) / 2}
    return first, second


def inoise_for(nf_db):
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * noise.BOLTZMANN * noise.T0 * 50)


def write_low_gain(folder, step_db=7.0, low_s11=0.1, high_s11=0.2, reference_s11=0.18,
                   nf_high=1.5, nf_reference=1.0, nf_low=8.5, skip=()):
    ones = np.ones_like(AC)
    high = port_voltages(high_s11 * ones, gain(17) * ones, 0.01 * ones, 0.25 * ones)
    reference = port_voltages(reference_s11 * ones, gain(17.5) * ones, 0.01 * ones, 0.25 * ones)
    low = port_voltages(low_s11 * ones, gain(17 - step_db) * ones, 0.005 * ones, 0.25 * ones)
    for index, name in enumerate(("high1.txt", "high2.txt")):
        columns = {"frequency": AC, **high[index],
                   "v(r1)": reference[index]["v(p1)"], "v(r2)": reference[index]["v(p2)"]}
        if name not in skip:
            spicedata.write(folder / name, {key: np.asarray(value, dtype=complex)
                                            if key != "frequency" else value
                                            for key, value in columns.items()})
    for index, name in enumerate(("low1.txt", "low2.txt")):
        if name not in skip:
            spicedata.write(folder / name, {"frequency": AC,
                                            **{key: np.asarray(value, dtype=complex)
                                               for key, value in low[index].items()}})
    for name, nf in (("high_noise.txt", nf_high), ("reference_noise.txt", nf_reference),
                     ("low_noise.txt", nf_low)):
        if name not in skip:
            spicedata.write(folder / name, {"frequency": NOISE,
                                            "inoise_spectrum": inoise_for(nf * np.ones_like(NOISE))})


def test_low_gain_figures(tmp_path):
    write_low_gain(tmp_path)
    figures, _ = post_low_gain.measure(tmp_path)
    assert figures["gain_step_min_db"] == pytest.approx(7.0, abs=1e-6)
    assert figures["lg_s21_min_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["lg_match_worst_db"] == pytest.approx(db(0.25), abs=1e-6)
    assert figures["lg_nf_over_step_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["hg_nf_loss_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["hg_match_loss_db"] == pytest.approx(0.0, abs=1e-6)


def test_low_gain_match_loss_from_the_input(tmp_path):
    write_low_gain(tmp_path, high_s11=0.4, reference_s11=0.3)
    figures, _ = post_low_gain.measure(tmp_path)
    assert figures["hg_match_loss_db"] == pytest.approx(db(0.4) - db(0.3), abs=1e-6)


@pytest.mark.parametrize("missing", ["low2.txt", "reference_noise.txt", "high1.txt"])
def test_low_gain_refuses_a_missing_run(tmp_path, missing):
    write_low_gain(tmp_path, skip=(missing,))
    with pytest.raises(MeasureError, match="no such file"):
        post_low_gain.measure(tmp_path)


# compression in both states

POWERS = np.arange(18) * 2.0 - 40


def compressing_output(powers, gain_db, saturation):
    """Peak output voltage of a soft limiter driven from 50 ohm into 50 ohm."""
    linear = np.sqrt(2 * 50 * 1e-3 * 10 ** (powers / 10)) * gain(gain_db)
    return linear / np.sqrt(1 + (linear / saturation) ** 2)


def write_p1db(folder, attenuation_db=7.0):
    for state, shift in ((0, 0.0), (1, 6.0)):
        powers = POWERS + shift
        effective = powers - attenuation_db * state
        peak = compressing_output(effective, 17.0, 0.35)
        spicedata.write(folder / f"p1db_state_{state}.txt",
                        {"step": np.arange(len(powers)), "pavs_dbm": powers, "vout_peak": peak})


def test_attenuator_ahead_raises_the_input_point_by_its_loss(tmp_path):
    # with the loss equal to the low-gain sweep's 6 dB offset both states land on the same points
    write_p1db(tmp_path, attenuation_db=6.0)
    figures, _ = post_gain_states_p1db.measure(tmp_path)
    assert figures["gain_step_db"] == pytest.approx(6.0, abs=0.01)
    assert figures["ip1db_rise_db"] == pytest.approx(6.0, abs=1e-6)
    assert figures["op1db_lg_dbm"] == pytest.approx(figures["op1db_hg_dbm"], abs=0.01)


def test_input_point_between_sweep_steps(tmp_path):
    # a 7 dB loss puts the two states' points 1 dB apart on the curve, and linear
    # interpolation between 2 dB steps then reads the rise about 0.1 dB low
    write_p1db(tmp_path, attenuation_db=7.0)
    figures, _ = post_gain_states_p1db.measure(tmp_path)
    assert figures["ip1db_rise_db"] == pytest.approx(7.0, abs=0.15)


def test_a_state_that_never_compresses_fails(tmp_path):
    write_p1db(tmp_path, attenuation_db=40.0)
    with pytest.raises(MeasureError, match="p1db_state_1.txt"):
        post_gain_states_p1db.measure(tmp_path)


# two tones in both states

LOW, HIGH = 995e6, 1005e6
SETTLE, WINDOW, STEP = 100e-9, 200e-9, 10e-12


def write_two_tone(folder, attenuation_db=7.0, a3=-40.0, powers=((-35, -30), (-28, -23))):
    time = np.arange(0, SETTLE + WINDOW + STEP / 2, STEP)
    (folder / "two_tone_run.txt").write_text(
        f"low_tone = {LOW}\nhigh_tone = {HIGH}\nsettle = {SETTLE}\nwindow = {WINDOW}\n")
    for state, pair in enumerate(powers):
        for index, power in enumerate(pair):
            # the port voltage of a matched input is half the EMF
            amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)) * gain(-attenuation_db * state)
            x = amplitude * (np.sin(2 * np.pi * LOW * time) + np.sin(2 * np.pi * HIGH * time))
            out = 7.0 * (x + a3 * x ** 3)
            spicedata.write(folder / f"two_tone_{state}_{index}.txt", {"time": time, "v(out)": out})
            (folder / f"two_tone_{state}_{index}.power").write_text(f"available_dbm = {power}\n")


def test_intercept_rises_by_the_attenuator_loss(tmp_path):
    write_two_tone(tmp_path)
    figures, _ = post_two_tone.measure(tmp_path)
    # x + a3 x^3 has its input intercept at an amplitude of sqrt(4 / (3 |a3|))
    expected = 10 * np.log10((4 / (3 * 40)) / (2 * 50) / 1e-3)
    assert figures["iip3_hg_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["iip3_rise_db"] == pytest.approx(7.0, abs=0.05)


def test_two_tone_outside_small_signal_fails(tmp_path):
    write_two_tone(tmp_path, powers=((-35, -30), (0, 5)))
    with pytest.raises(MeasureError):
        post_two_tone.measure(tmp_path)


def test_two_tone_products_are_the_ones_read():
    assert two_tone.products(LOW, HIGH) == (LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW)
