import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import kit  # noqa: E402
from measure import MeasureError, noise, post_noise, spicedata  # noqa: E402

CASES = ROOT / "tests/cases/measure"


def simulate(tmp_path, dut, celsius):
    folder = tmp_path / f"{dut}_{celsius}"
    folder.mkdir()
    (folder / "dut.cir").write_text((CASES / dut).read_text())
    (folder / "temperature.cir").write_text(f".temp {celsius}\n")
    kit.run((CASES / "noise_pad.sp").read_text(), folder, name="noise")
    return folder


@pytest.mark.parametrize("dut, loss", [("dut_tpad6.cir", 2.0), ("dut_tpad3.cir", np.sqrt(2))])
def test_matched_pad_at_290_kelvin(tmp_path, dut, loss):
    # a matched pad at 290 K has a noise factor equal to its power loss
    folder = simulate(tmp_path, dut, 16.85)
    figures, _ = post_noise.measure(folder)
    assert figures["nf_1g_db"] == pytest.approx(20 * np.log10(loss), abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(20 * np.log10(loss), abs=0.01)


def test_source_stays_at_290_kelvin_at_a_hot_corner(tmp_path):
    # F = 1 + (L - 1) T / T0 for a pad at T fed from a source at T0
    folder = simulate(tmp_path, "dut_tpad6.cir", 85)
    figures, _ = post_noise.measure(folder)
    expected = 10 * np.log10(1 + 3 * (85 + 273.15) / 290)
    assert figures["nf_1g_db"] == pytest.approx(expected, abs=0.01)


def test_noise_factor_closed_form():
    reference = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.figure_db(noise.noise_factor(reference)) == pytest.approx(10 * np.log10(2))
    assert noise.noise_factor(0.0) == 1.0
    with pytest.raises(MeasureError):
        noise.noise_factor([-1e-9])


def write_noise(folder, frequency, nf_db):
    inoise = np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * noise.BOLTZMANN * noise.T0 * 50)
    spicedata.write(folder / "noise.txt", {"frequency": frequency, "inoise_spectrum": inoise,
                                           "onoise_spectrum": 5 * inoise})


def test_worst_in_band_and_edges(tmp_path):
    frequency = np.logspace(8, 10, 41)
    nf_db = np.where(frequency > 2.1e9, 9.0, 1.0 + frequency / 1e9)
    nf_db = np.where(frequency < 1.4e8, 9.0, nf_db)
    write_noise(tmp_path, frequency, nf_db)
    figures, _ = post_noise.measure(tmp_path)
    assert figures["nf_1g_db"] == pytest.approx(2.0, abs=1e-6)
    assert 2.9 < figures["nf_max_db"] < 3.2


def test_sweep_short_of_band_raises(tmp_path):
    frequency = np.logspace(np.log10(2e8), np.log10(2e9), 21)
    write_noise(tmp_path, frequency, np.full(21, 2.0))
    with pytest.raises(MeasureError, match="does not reach"):
        post_noise.measure(tmp_path)


def test_script_fails_without_inoise(tmp_path):
    frequency = np.logspace(8, 10, 11)
    spicedata.write(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": frequency * 0})
    result = subprocess.run([sys.executable, "measure/post_noise.py"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "inoise_spectrum" in result.stderr
    assert " = " not in result.stdout
