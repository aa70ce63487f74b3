import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_compression, spicedata  # noqa: E402

FREQUENCY = 150e6
QUIET = 0.5e-6
REFERENCE_HOLD = 1e-6
STEP_HOLD = 1e-6
LAST_HOLD = 2e-6
POWERS = [-40, -33, -31, -29, -27, -25]
# 1 dB below the reference (16.0 dB) falls a third of the way from -29 to -27 dBm
GAINS = [17.0, 16.9, 16.6, 16.2, 15.6, 15.0]
OP_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def peak(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_run(folder, gains=GAINS, col_tau=0.1e-6, log=OP_LOG, last_tau=None,
              last_hold=LAST_HOLD):
    holds = [REFERENCE_HOLD] + [STEP_HOLD] * (len(POWERS) - 2) + [last_hold]
    edges = QUIET + np.concatenate(([0], np.cumsum(holds)))
    time = np.linspace(0, edges[-1], int(edges[-1] * FREQUENCY * 40) + 1)
    amplitude = np.zeros_like(time)
    col = np.full_like(time, 0.9)
    for index, (power, gain) in enumerate(zip(POWERS, gains)):
        on = (time > edges[index]) & (time <= edges[index + 1])
        amplitude[on] = peak(power + gain)
        # each step walks col's mean up by 20 mV
        tau = last_tau if last_tau and index == len(POWERS) - 1 else col_tau
        later = time > edges[index]
        col[later] += 0.02 * (1 - np.exp(-(time[later] - edges[index]) / tau))
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    columns = {
        "time": time,
        "vdd": np.full_like(time, 2.0),
        "v(out)": 0.001 + amplitude * carrier,
        "v(col)": col + 0.3 * carrier * (amplitude > 0),
        "v(base)": np.full_like(time, 0.85),
        "v(vg)": np.full_like(time, 1.0),
        "v(start)": np.full_like(time, 0.02),
    }
    spicedata.write(folder / "compression.txt", columns)
    (folder / "compression_run.txt").write_text(
        f"frequency = {FREQUENCY}\nquiet = {QUIET}\nreference_hold = {REFERENCE_HOLD}\n"
        f"step_hold = {STEP_HOLD}\nlast_hold = {last_hold}\nreference_dbm = -40\n"
        "first_dbm = -33\nstep_db = 2\nsteps = 5\n")
    (folder / "run.log").write_text(log)


def test_known_compression_point(tmp_path):
    write_run(tmp_path)
    figures, notes = post_compression.measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(17.0, abs=0.03)
    assert figures["ip1db_dbm"] == pytest.approx(-29 + 2 / 3, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(-29 + 2 / 3 + 16.0, abs=0.02)
    # straight lines between 40 samples a period read the tone about 0.02 dB low
    assert notes[0].startswith("gain at -40 dBm: 16.9")
    assert len(notes) == len(POWERS) - 1


def test_gain_that_recovers_later_still_takes_the_first_crossing(tmp_path):
    gains = [17.0, 16.9, 15.8, 16.2, 15.6, 15.0]
    write_run(tmp_path, gains=gains)
    figures, _ = post_compression.measure(tmp_path)
    # between -33 (16.9) and -31 dBm (15.8)
    assert figures["ip1db_dbm"] == pytest.approx(-33 + 2 * 0.9 / 1.1, abs=0.02)


def test_no_compression_is_refused(tmp_path):
    write_run(tmp_path, gains=[17.0, 17.0, 16.9, 16.8, 16.6, 16.4])
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        post_compression.measure(tmp_path)


def test_compression_below_the_first_step_is_refused(tmp_path):
    write_run(tmp_path, gains=[17.0, 15.5, 15.0, 14.5, 14.0, 13.5])
    with pytest.raises(MeasureError, match="below the steps"):
        post_compression.measure(tmp_path)


def test_unsettled_step_is_refused(tmp_path):
    # a 1 us walk still moves about 7 mV over the last half microsecond of a step
    write_run(tmp_path, col_tau=1e-6)
    with pytest.raises(MeasureError, match="v\\(col\\) moves .* step, .* not settled"):
        post_compression.measure(tmp_path)


def test_step_past_the_point_is_not_read(tmp_path):
    # the -25 dBm step still walks, but the point lies between -29 and -27 dBm
    write_run(tmp_path, last_tau=1e-6)
    figures, notes = post_compression.measure(tmp_path)
    assert figures["ip1db_dbm"] == pytest.approx(-29 + 2 / 3, abs=0.02)
    assert len(notes) == len(POWERS) - 1


def test_unsettled_step_before_the_point_is_refused(tmp_path):
    write_run(tmp_path, gains=[17.0, 16.9, 16.6, 16.2, 16.1, 15.0], last_tau=1e-6,
              last_hold=STEP_HOLD)
    with pytest.raises(MeasureError, match="-25 dBm step, .* not settled"):
        post_compression.measure(tmp_path)


def test_last_step_held_longer_settles_and_is_read(tmp_path):
    # the -25 dBm step walks with a 1 us time constant; held 5 us it has settled
    gains = [17.0, 16.9, 16.6, 16.2, 16.1, 15.0]
    write_run(tmp_path, gains=gains, last_tau=1e-6, last_hold=5e-6)
    figures, notes = post_compression.measure(tmp_path)
    # between -27 (16.1) and -25 dBm (15.0)
    assert figures["ip1db_dbm"] == pytest.approx(-27 + 2 * 0.1 / 1.1, abs=0.02)
    assert notes[-1].startswith("gain at -25 dBm: 14.9")


def test_hold_of_the_last_step_must_match_the_run(tmp_path):
    # the run holds its last step 2 us, but the file claims 5 us
    write_run(tmp_path)
    run_file = tmp_path / "compression_run.txt"
    run_file.write_text(run_file.read_text().replace(f"last_hold = {LAST_HOLD}", "last_hold = 5e-06"))
    with pytest.raises(MeasureError, match="not after its last step"):
        post_compression.measure(tmp_path)


def test_run_without_the_last_hold_is_refused(tmp_path):
    write_run(tmp_path)
    run_file = tmp_path / "compression_run.txt"
    run_file.write_text(run_file.read_text().replace(f"last_hold = {LAST_HOLD}\n", ""))
    with pytest.raises(MeasureError, match="last_hold"):
        post_compression.measure(tmp_path)


def test_transient_operating_point_is_refused(tmp_path):
    write_run(tmp_path, log=OP_LOG + "Transient op started\n")
    with pytest.raises(MeasureError, match="transient one"):
        post_compression.measure(tmp_path)


def test_script_refuses_missing_and_garbled_input(tmp_path):
    write_run(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    def run():
        return subprocess.run([sys.executable, "-m", "measure.post_compression"], cwd=ROOT,
                              env=env, capture_output=True, text=True, timeout=60)

    result = run()
    assert result.returncode == 0, result.stderr
    assert "op1db_dbm = " in result.stdout
    (tmp_path / "compression_run.txt").write_text("frequency = 150meg\n")
    result = run()
    assert result.returncode != 0 and result.stdout == ""
    (tmp_path / "compression.txt").unlink()
    result = run()
    assert result.returncode != 0 and "compression" in result.stderr
