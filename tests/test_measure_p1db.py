import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, compression, post_p1db, spicedata  # noqa: E402

GAIN = 6.0
PAVS_DBM = np.arange(-50, 10.01, 0.5)


def rapp(pavs_dbm, saturation, smoothness, gain=GAIN):
    """Fundamental output amplitude of a Rapp limiter behind a matched 50 ohm input."""
    vin = np.sqrt(2 * 50 * 1e-3 * 10 ** (pavs_dbm / 10))
    linear = gain * vin
    return linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def rapp_op1db(saturation, smoothness):
    x = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    vout = 10 ** (-1 / 20) * x * saturation
    return 10 * np.log10(vout ** 2 / 100 / 1e-3)


@pytest.mark.parametrize("saturation, smoothness", [(0.5, 2), (0.3, 1), (1.0, 3)])
def test_rapp_limiter(saturation, smoothness):
    ip1db, op1db, small = compression.one_db_point(PAVS_DBM, rapp(PAVS_DBM, saturation, smoothness))
    expected = rapp_op1db(saturation, smoothness)
    assert small == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert op1db == pytest.approx(expected, abs=0.05)
    assert ip1db == pytest.approx(expected - 20 * np.log10(GAIN) + 1, abs=0.05)


def test_sweep_that_never_compresses():
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        compression.one_db_point(PAVS_DBM, rapp(PAVS_DBM, 50.0, 2))


def test_sweep_that_starts_compressed():
    pavs = np.arange(-5, 10.01, 0.5)
    with pytest.raises(MeasureError, match="does not start small-signal"):
        compression.one_db_point(pavs, rapp(pavs, 0.3, 1))


def test_power_must_rise():
    with pytest.raises(MeasureError, match="must rise"):
        compression.one_db_point(PAVS_DBM[::-1], rapp(PAVS_DBM[::-1], 0.5, 2))


def write_sweeps(folder, saturations):
    for mhz, saturation in saturations.items():
        spicedata.write(folder / f"p1db_{mhz}.txt", {
            "index": np.arange(len(PAVS_DBM)), "pavs_dbm": PAVS_DBM,
            "vout_peak": rapp(PAVS_DBM, saturation, 2)})


def test_each_frequency_gets_its_own_point(tmp_path):
    saturations = {150: 0.2, 500: 0.4, 1000: 0.5, 2000: 0.8}
    write_sweeps(tmp_path, saturations)
    figures, _ = post_p1db.measure(tmp_path)
    assert figures["op1db_dbm"] == pytest.approx(rapp_op1db(0.5, 2), abs=0.05)
    assert figures["op1db_150mhz_dbm"] == pytest.approx(rapp_op1db(0.2, 2), abs=0.05)
    assert figures["op1db_500mhz_dbm"] == pytest.approx(rapp_op1db(0.4, 2), abs=0.05)
    assert figures["op1db_2000mhz_dbm"] == pytest.approx(rapp_op1db(0.8, 2), abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(figures["op1db_dbm"] - 20 * np.log10(GAIN) + 1,
                                                 abs=1e-3)


def test_script_fails_on_a_missing_frequency(tmp_path):
    write_sweeps(tmp_path, {150: 0.2, 1000: 0.5, 2000: 0.8})
    result = subprocess.run([sys.executable, "-m", "measure.post_p1db"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "p1db_500.txt" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_a_missing_column(tmp_path):
    write_sweeps(tmp_path, {150: 0.2, 500: 0.4, 1000: 0.5, 2000: 0.8})
    spicedata.write(tmp_path / "p1db_2000.txt", {"index": np.arange(3), "pavs_dbm": PAVS_DBM[:3]})
    with pytest.raises(MeasureError, match="vout_peak"):
        post_p1db.measure(tmp_path)
