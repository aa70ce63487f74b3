import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import s2p  # noqa: E402
from measure import MeasureError, spicedata  # noqa: E402

CORNER = {"name": "ss_cold", "process": "ss", "vdd": 1.8, "temp": -40}
FREQUENCY = np.array([1e7, 1.5e8, 1e9, 2e9, 1e10])


def known_s():
    s = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 - 0.2j * FREQUENCY / 1e10
    s[:, 1, 0] = 6 * np.exp(-1j * FREQUENCY / 1e9)
    s[:, 0, 1] = 0.01j
    s[:, 1, 1] = -0.3 + 0.05j
    return s


def write_runs(folder, s):
    # port voltages with a 1 V EMF behind 50 ohm, as the sp bench drives them
    spicedata.write(folder / "sp1.txt", {"frequency": FREQUENCY,
                                         "v(p1)": (s[:, 0, 0] + 1) / 2, "v(p2)": s[:, 1, 0] / 2})
    spicedata.write(folder / "sp2.txt", {"frequency": FREQUENCY,
                                         "v(p1)": s[:, 0, 1] / 2, "v(p2)": (s[:, 1, 1] + 1) / 2})


def test_touchstone_reads_back(tmp_path):
    s = known_s()
    write_runs(tmp_path, s)
    path = tmp_path / "out/horizon_lna_ss_cold.s2p"
    s2p.write(tmp_path, CORNER, path)

    network = skrf.Network(str(path))
    assert network.frequency.unit.lower() == "hz"
    assert np.allclose(network.f, FREQUENCY, rtol=1e-8, atol=0)
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.s, s, rtol=1e-7, atol=1e-8)
    assert "ss_cold" in network.comments
    assert "1.8 V" in network.comments and "-40 C" in network.comments
    assert "extracted" in network.comments


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, known_s())
    (tmp_path / "sp2.txt").unlink()
    path = tmp_path / "horizon_lna_ss_cold.s2p"
    with pytest.raises(MeasureError, match="sp2.txt: no such file"):
        s2p.write(tmp_path, CORNER, path)
    assert not path.exists()


FIGURES = "sp ss_cold: s21_min_db=16.595, mu_wide_min=-1.1069"
MISSED = "row mu_wide, missed on the schematic: -1.10689 (at least 1) at ss_cold"


@pytest.mark.parametrize("output, returncode, fails", [
    (FIGURES, 0, False),
    (FIGURES + "\n" + MISSED, 1, False),
    (FIGURES, 1, True),
    (FIGURES + "\n" + MISSED, 2, True),
    ("sp ss_cold: ngspice exited with 1", 1, True),
    (MISSED, 1, True),
    ("", 0, True),
])
def test_signoff_output(output, returncode, fails):
    if fails:
        with pytest.raises(SystemExit):
            s2p.check_printed(CORNER, output, returncode)
    else:
        s2p.check_printed(CORNER, output, returncode)


def test_low_gain_run_is_read_from_its_own_line():
    output = "sp ss_cold lg=1.0: s21_min_db=9.5, mu_wide_min=1.00003"
    s2p.check_printed(CORNER, output, 0, "low_gain")
    with pytest.raises(SystemExit):
        s2p.check_printed(CORNER, output, 0, "high_gain")


def test_state_named_in_the_comment(tmp_path):
    write_runs(tmp_path, known_s())
    network = s2p.write(tmp_path, CORNER, tmp_path / "low.s2p", "low_gain")
    assert "low gain (lg 1)" in network.comments
