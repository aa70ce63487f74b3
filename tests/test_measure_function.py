import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_function, spicedata, transient  # noqa: E402

CASES = ROOT / "tests/cases/measure"
TONE_START = 5e-6
TONE_FREQUENCY = 1e9
TONE_EMF = 0.02
TONE_STOP = TONE_START + 40e-9


def time_grid(seed=7):
    # uneven steps, coarse during start-up and fine under the tone
    generator = np.random.default_rng(seed)
    ramp = np.cumsum(generator.uniform(0.5, 1.5, 4000)) * (TONE_START / 4000)
    ramp = ramp[ramp < TONE_START]
    tone = TONE_START + np.cumsum(generator.uniform(0.5, 1.5, 3000)) * (TONE_STOP - TONE_START) / 3000
    tone = tone[tone < TONE_STOP]
    return np.concatenate(([0.0], ramp, [TONE_START], tone, [TONE_STOP]))


def bench_files(folder, signals, amplitude=0.1, offset=0.3):
    time = time_grid()
    output = offset + np.where(
        time > TONE_START, amplitude * np.sin(2 * np.pi * TONE_FREQUENCY * (time - TONE_START)), 0)
    columns = {"time": time, "v(out)": output}
    for name, function in signals.items():
        columns[name] = function(time)
    spicedata.write(folder / "function.txt", columns)
    (folder / "function_tone.txt").write_text(
        f"tone_start = {TONE_START}\ntone_frequency = {TONE_FREQUENCY}\ntone_emf = {TONE_EMF}\n")


def rising(final, tau):
    return lambda time: final * (1 - np.exp(-time / tau))


@pytest.mark.parametrize("tau_col, tau_supply", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_latest_signal_sets_settling_in_both_orders(tmp_path, tau_col, tau_supply):
    bench_files(tmp_path, {"v(col)": rising(1.0, tau_col), "i(vdd)": rising(-0.02, tau_supply)})
    figures, notes = post_function.measure(tmp_path)
    assert figures["settle_us"] == pytest.approx(max(tau_col, tau_supply) * np.log(100) * 1e6,
                                                 rel=0.01)
    latest = "v(col)" if tau_col > tau_supply else "i(vdd)"
    assert notes == [f"last to settle: {latest}"]
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_band_floor_for_a_small_current(tmp_path):
    # 1% of 100 uA is below the 5 uA floor, so the band is 5 uA
    bench_files(tmp_path, {"i(ref)": rising(100e-6, 0.2e-6)})
    figures, _ = post_function.measure(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.2 * np.log(20), rel=0.01)


def test_tone_amplitude_and_offset(tmp_path):
    bench_files(tmp_path, {"v(col)": rising(1.0, 0.3e-6)}, amplitude=0.05, offset=1.2)
    figures, _ = post_function.measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2 * 0.05 / TONE_EMF), abs=0.01)


def test_fundamental_on_an_uneven_grid():
    time = time_grid(seed=3)
    values = 0.2 * np.cos(2 * np.pi * TONE_FREQUENCY * time + 0.7) + 0.05 * np.sin(
        2 * np.pi * 3 * TONE_FREQUENCY * time)
    peak = transient.fundamental(time, values, TONE_FREQUENCY, TONE_START, TONE_STOP)
    assert peak == pytest.approx(0.2, rel=1e-3)


def test_signal_still_moving_at_the_tone_raises(tmp_path):
    bench_files(tmp_path, {"v(col)": rising(1.0, 0.3e-6), "v(vg)": lambda time: 0.2e6 * time})
    with pytest.raises(MeasureError, match="v\\(vg\\).*never settles"):
        post_function.measure(tmp_path)


def test_signal_of_unknown_unit_raises(tmp_path):
    bench_files(tmp_path, {"vdd#branch": rising(-0.02, 0.3e-6)})
    with pytest.raises(MeasureError, match="voltage or a current"):
        post_function.measure(tmp_path)


def test_garbled_tone_file_raises(tmp_path):
    bench_files(tmp_path, {"v(col)": rising(1.0, 0.3e-6)})
    (tmp_path / "function_tone.txt").write_text((CASES / "tone_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="tone_emf"):
        post_function.measure(tmp_path)


def test_script_fails_without_output(tmp_path):
    bench_files(tmp_path, {"v(col)": rising(1.0, 0.3e-6)})
    data = spicedata.read(tmp_path / "function.txt")
    del data["v(out)"]
    spicedata.write(tmp_path / "function.txt", data)
    result = subprocess.run([sys.executable, "measure/post_function.py"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "v(out)" in result.stderr
    assert result.stdout == ""
