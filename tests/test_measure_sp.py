import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import kit  # noqa: E402
from measure import MeasureError, post_sp, sparam, spicedata  # noqa: E402

CASES = ROOT / "tests/cases/measure"
Z0 = 50.0


def simulate(tmp_path, dut, mirrored=False):
    """Run the two-port testbench on a DUT file and return (frequency, S)."""
    text = (CASES / dut).read_text()
    if mirrored:
        text = text.replace(".subckt dut ", ".subckt inner ")
        text += ".subckt dut p1 p2\nxinner p2 p1 inner\n.ends\n"
    folder = tmp_path / (dut + ("_mirrored" if mirrored else ""))
    folder.mkdir()
    (folder / "dut.cir").write_text(text)
    kit.run((CASES / "sp_twoport.sp").read_text(), folder, name="sp")
    run1 = spicedata.read(folder / "sp1.txt", ["v(p1)", "v(p2)"])
    run2 = spicedata.read(folder / "sp2.txt", ["v(p1)", "v(p2)"])
    return sparam.from_runs(run1, run2)


def from_abcd(a, b, c, d):
    """Closed-form S-parameters of an ABCD matrix in Z0."""
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return s11, s12, s21, s22


def from_y(y):
    identity = np.eye(2)
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def check(s, expected):
    s11, s12, s21, s22 = (np.broadcast_to(value, s.shape[:1]) for value in expected)
    assert np.allclose(s[:, 0, 0], s11, atol=1e-6)
    assert np.allclose(s[:, 0, 1], s12, atol=1e-6)
    assert np.allclose(s[:, 1, 0], s21, atol=1e-6)
    assert np.allclose(s[:, 1, 1], s22, atol=1e-6)


def test_matched_attenuator(tmp_path):
    frequency, s = simulate(tmp_path, "dut_tpad6.cir")
    check(s, (0, 0.5, 0.5, 0))
    assert np.all(np.minimum(*sparam.mu_factors(s)) >= 1)


def test_series_resistor(tmp_path):
    _, s = simulate(tmp_path, "dut_series.cir")
    check(s, from_abcd(1, 30.0, 0, 1))


def test_shunt_capacitor(tmp_path):
    frequency, s = simulate(tmp_path, "dut_shunt.cir")
    check(s, from_abcd(1, 0, 2j * np.pi * frequency * 2e-12, 1))
    assert np.all(np.minimum(*sparam.mu_factors(s)) >= 1 - 1e-6)


def test_asymmetric_network_both_ways(tmp_path):
    _, s = simulate(tmp_path, "dut_lsection.cir")
    _, mirrored = simulate(tmp_path, "dut_lsection.cir", mirrored=True)
    a, b, c, d = 1 + 30.0 / 100.0, 30.0, 1 / 100.0, 1
    check(s, from_abcd(a, b, c, d))
    assert abs(s[0, 0, 0] - s[0, 1, 1]) > 0.1
    check(mirrored, (s[:, 1, 1], s[:, 1, 0], s[:, 0, 1], s[:, 0, 0]))


def test_active_network_is_potentially_unstable(tmp_path):
    _, s = simulate(tmp_path, "dut_active.cir")
    expected = from_y(np.array([[1 / 50, 0.05], [0.2, 1 / 50]]))
    check(s, (expected[0, 0], expected[0, 1], expected[1, 0], expected[1, 1]))
    assert abs(s[0, 1, 0]) > 2 * abs(s[0, 0, 1])
    assert np.all(np.minimum(*sparam.mu_factors(s)) < 1)


def test_mu_of_matched_two_port():
    s = np.array([[[0, 0.3], [2.0, 0]]], dtype=complex)
    mu, mu_prime = sparam.mu_factors(s)
    assert mu[0] == pytest.approx(1 / 0.6)
    assert mu_prime[0] == pytest.approx(1 / 0.6)


def write_runs(folder, frequency, s):
    """sp1.txt and sp2.txt whose port voltages give S with a 1 V EMF."""
    folder.mkdir(exist_ok=True)
    spicedata.write(folder / "sp1.txt", {"frequency": frequency,
                                         "v(p1)": (s[:, 0, 0] + 1) / 2, "v(p2)": s[:, 1, 0] / 2})
    spicedata.write(folder / "sp2.txt", {"frequency": frequency,
                                         "v(p1)": s[:, 0, 1] / 2, "v(p2)": (s[:, 1, 1] + 1) / 2})


def synthetic(frequency, s11, s12, s21, s22):
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def swap(s):
    return s[:, ::-1, ::-1]


FREQUENCY = np.logspace(5, np.log10(2e10), 106)


def test_worst_picks_in_both_orders(tmp_path):
    # S11 -6 dB, S22 -26 dB, mu = 0.75/0.3375 and mu' = 0.9975/0.70875 at every frequency
    s = synthetic(FREQUENCY, 0.5, 0.1, 2.0, 0.05)
    for label, network in (("forward", s), ("reverse", swap(s))):
        write_runs(tmp_path / label, FREQUENCY, network)
        figures, _ = post_sp.measure(tmp_path / label)
        assert figures["match_worst_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
        assert figures["mu_min"] == pytest.approx(0.9975 / 0.70875, rel=1e-6)
    forward, _ = post_sp.measure(tmp_path / "forward")
    reverse, _ = post_sp.measure(tmp_path / "reverse")
    assert forward["s11_max_db"] == pytest.approx(reverse["s22_max_db"])
    assert forward["s21_min_db"] == pytest.approx(6.0206, abs=1e-3)
    assert reverse["s21_min_db"] == pytest.approx(-20, abs=1e-3)


def test_band_edges_are_interpolated(tmp_path):
    # S21 rises as f, so its least in-band value sits exactly on the 150 MHz edge
    s21 = 10 * FREQUENCY / 1e9
    # S11 is poor only below the 200 MHz edge, where it must not count
    s11 = np.where(FREQUENCY < 1.9e8, 0.9, 0.1) + 0.1 * FREQUENCY / 2e9
    write_runs(tmp_path, FREQUENCY, synthetic(FREQUENCY, s11, 0.01, s21, 0.05))
    figures, _ = post_sp.measure(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(1.5), abs=1e-4)
    assert figures["s21_1g_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.2), abs=0.05)


def test_wide_mu_sees_a_dip_outside_the_mu_band(tmp_path):
    # |S11| of 1.1 at 2 to 5 MHz, below the 10 MHz edge of mu_min but inside the wide band,
    # and again at 15 GHz, above the 10 GHz edge; both orders of the ports
    dip = ((FREQUENCY > 2e6) & (FREQUENCY < 5e6)) | ((FREQUENCY > 1.2e10) & (FREQUENCY < 1.8e10))
    s11 = np.where(dip, 1.1, 0.2)
    s = synthetic(FREQUENCY, s11, 0.01, 5, 0.3)
    for label, network in (("forward", s), ("reverse", swap(s))):
        write_runs(tmp_path / label, FREQUENCY, network)
        figures, _ = post_sp.measure(tmp_path / label)
        assert figures["mu_min"] > 1
        assert figures["mu_wide_min"] < 0


def test_input_resistance_in_the_damping_band(tmp_path):
    # S11 of -0.2 (Rin 33.3 ohm) but 1.5 (Rin -250 ohm) from 2 to 5 MHz, and 3.0 (Rin -100 ohm)
    # from 15 to 30 MHz, which lies above the band and must not be picked
    s11 = np.full(FREQUENCY.shape, -0.2, dtype=complex)
    s11[(FREQUENCY > 2e6) & (FREQUENCY < 5e6)] = 1.5
    s11[(FREQUENCY > 15e6) & (FREQUENCY < 30e6)] = 3.0
    write_runs(tmp_path, FREQUENCY, synthetic(FREQUENCY, s11, 0.01, 5, 0.3))
    figures, _ = post_sp.measure(tmp_path)
    assert figures["rin_damping_min_ohm"] == pytest.approx(Z0 * 2.5 / -0.5, rel=1e-6)
    assert figures["mu_damping_min"] < 0

    s11[(FREQUENCY > 2e6) & (FREQUENCY < 5e6)] = -0.2
    write_runs(tmp_path, FREQUENCY, synthetic(FREQUENCY, s11, 0.01, 5, 0.3))
    figures, _ = post_sp.measure(tmp_path)
    assert figures["rin_damping_min_ohm"] == pytest.approx(Z0 * 0.8 / 1.2, rel=1e-6)


def test_sweep_short_of_the_wide_band_raises(tmp_path):
    frequency = np.logspace(7, 10, 61)
    write_runs(tmp_path, frequency, synthetic(frequency, 0.1, 0.01, 5, 0.1))
    with pytest.raises(MeasureError, match="does not reach"):
        post_sp.measure(tmp_path)


def test_sweep_short_of_band_raises(tmp_path):
    frequency = np.logspace(7, np.log10(1.9e9), 40)
    write_runs(tmp_path, frequency, synthetic(frequency, 0.1, 0.01, 5, 0.1))
    with pytest.raises(MeasureError, match="does not reach"):
        post_sp.measure(tmp_path)


def run_script(folder, *command):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, *command], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_figures(tmp_path):
    write_runs(tmp_path, FREQUENCY, synthetic(FREQUENCY, 0.2, 0.05, 6, 0.3))
    for command in (["-m", "measure.post_sp"], ["measure/post_sp.py"]):
        result = run_script(tmp_path, *command)
        assert result.returncode == 0, result.stderr
        lines = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert set(lines) == {"s21_min_db", "match_worst_db", "mu_min", "mu_wide_min",
                              "mu_damping_min", "rin_damping_min_ohm",
                              "s21_1g_db", "s11_max_db", "s22_max_db"}
        assert float(lines["s21_min_db"]) == pytest.approx(20 * np.log10(6), abs=1e-4)


def test_script_fails_on_missing_run(tmp_path):
    write_runs(tmp_path, FREQUENCY, synthetic(FREQUENCY, 0.2, 0.05, 6, 0.3))
    (tmp_path / "sp2.txt").unlink()
    result = run_script(tmp_path, "-m", "measure.post_sp")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "sp2.txt" in result.stderr


@pytest.mark.parametrize("case", ["truncated.txt", "nan.txt", "garbled.txt", "wrong_column.txt",
                                  "header_only.txt", "empty.txt"])
def test_script_fails_on_a_bad_run(tmp_path, case):
    write_runs(tmp_path, FREQUENCY, synthetic(FREQUENCY, 0.2, 0.05, 6, 0.3))
    (tmp_path / "sp1.txt").write_text((CASES / case).read_text())
    result = run_script(tmp_path, "measure/post_sp.py")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
