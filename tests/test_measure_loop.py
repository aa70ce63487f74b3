import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, loop, post_loop, spicedata  # noqa: E402

FREQUENCY = np.logspace(1, 9, 8 * 20 + 1)


def two_pole(dc_gain, pole1, pole2, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_answer(dc_gain, pole1, pole2):
    # |L| = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))
    return margin, unity


@pytest.mark.parametrize("dc_gain, pole1, pole2", [
    (10.0, 1e4, 1e6),
    (100.0, 1e3, 1e5),
    (1000.0, 1e2, 1e7),
])
def test_two_pole_loop(dc_gain, pole1, pole2):
    margin, unity, dc, sign = loop.phase_margin(FREQUENCY, two_pole(dc_gain, pole1, pole2))
    assert sign == 1
    expected_margin, expected_unity = two_pole_answer(dc_gain, pole1, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert dc == pytest.approx(abs(two_pole(dc_gain, pole1, pole2, FREQUENCY[0])), rel=1e-6)


def test_phase_is_unwrapped_past_180():
    # three poles take the phase below -180 before |L| reaches 1, so the margin is negative
    frequency = FREQUENCY
    gain = 1000 / (1 + 1j * frequency / 1e4) ** 3
    margin, unity, _, _ = loop.phase_margin(frequency, gain)
    expected_unity = 1e4 * np.sqrt(1000 ** (2 / 3) - 1)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(expected_unity / 1e4)), abs=0.5)
    assert margin < 0


def test_loop_broken_the_wrong_way_round_gets_a_negative_margin():
    margin, _, _, sign = loop.phase_margin(FREQUENCY, -two_pole(10, 1e4, 1e6))
    assert sign == -1
    assert margin == pytest.approx(two_pole_answer(10, 1e4, 1e6)[0] - 180, abs=0.3)
    assert margin < 0


def electrothermal(frequency):
    # integrator into a collector whose slow thermal conductance makes its DC conductance negative
    s = 2j * np.pi * frequency
    integrator = 2000 / (1 + frequency / 1e3 * 1j)
    conductance = 1e-3 - 1.5e-3 / (1 + frequency / 1e4 * 1j) + s * 5e-12
    return integrator * 0.05 / conductance / 1e3


def test_inverted_plant_is_unwrapped_from_minus_180():
    dense = np.logspace(1, 9, 400001)
    reference = electrothermal(dense)
    phase = np.degrees(np.unwrap(np.angle(reference)))
    phase = phase - 360 if phase[0] > 90 else phase
    unity = np.nonzero(np.abs(reference) < 1)[0][0]
    margin, crossing, _, sign = loop.phase_margin(FREQUENCY, electrothermal(FREQUENCY))
    assert phase[0] == pytest.approx(-180, abs=2)
    assert sign == -1
    assert crossing == pytest.approx(dense[unity], rel=0.01)
    assert margin == pytest.approx(180 + phase[unity], abs=0.5)
    assert 0 < margin < 180


def test_loop_without_gain_raises():
    with pytest.raises(MeasureError, match="not above 1"):
        loop.phase_margin(FREQUENCY, two_pole(0.5, 1e4, 1e6))


def test_loop_that_never_crosses_raises():
    with pytest.raises(MeasureError, match="never falls"):
        loop.phase_margin(FREQUENCY, two_pole(1e9, 1e8, 1e9))


def test_script_reads_complex_loop_gain(tmp_path):
    spicedata.write(tmp_path / "loop.txt", {"frequency": FREQUENCY,
                                            "loop_gain": two_pole(10, 1e4, 1e6)})
    figures, _ = post_loop.measure(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(two_pole_answer(10, 1e4, 1e6)[0], abs=0.3)
    spicedata.write(tmp_path / "loop.txt", {"frequency": FREQUENCY,
                                            "loop_gain": np.abs(two_pole(10, 1e4, 1e6))})
    with pytest.raises(MeasureError, match="complex"):
        post_loop.measure(tmp_path)
