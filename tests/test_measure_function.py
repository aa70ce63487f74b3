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


def bench_files(folder, signals, amplitude=0.1, offset=0.3, temperature=27):
    time = time_grid()
    output = offset + np.where(
        time > TONE_START, amplitude * np.sin(2 * np.pi * TONE_FREQUENCY * (time - TONE_START)), 0)
    columns = {"time": time, "v(out)": output}
    signals = {"v(col)": rising(1.0, 0.1e-6), "v(in)": rising(0.85, 0.1e-6)} | signals
    for name, function in signals.items():
        columns[name] = function(time)
    spicedata.write(folder / "function.txt", columns)
    (folder / "function_tone.txt").write_text(
        f"tone_start = {TONE_START}\ntone_frequency = {TONE_FREQUENCY}\ntone_emf = {TONE_EMF}\n"
        f"temperature = {temperature}\n")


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


def saturating_start(hold, peak):
    # the array's base is up from 1 us; col sits at 20 mV for hold, then rises past 0.9 V
    # to peak and settles at 0.9 V by 3 us
    def base(time):
        return np.where(time < 1e-6, 0.0, 0.85)

    def col(time):
        rise = np.clip((time - 1e-6 - hold) / 0.2e-6, 0, 1)
        bump = (peak - 0.9) * np.exp(-((time - 1.6e-6 - hold) / 0.2e-6) ** 2)
        return 0.02 + 0.88 * rise + bump
    return {"v(in)": base, "v(col)": col}


@pytest.mark.parametrize("hold, peak", [(0.3e-6, 1.2), (0.6e-6, 1.0)])
def test_start_up_saturation_and_overshoot(tmp_path, hold, peak):
    bench_files(tmp_path, saturating_start(hold, peak))
    figures, _ = post_function.measure(tmp_path)
    # col crosses 0.3 V a third of the way up its 0.2 us rise
    assert figures["startup_saturation_us"] == pytest.approx((hold + 0.2e-6 * 0.28 / 0.88) * 1e6,
                                                             abs=0.01)
    assert figures["startup_overshoot_v"] == pytest.approx(peak - 0.9, abs=0.01)


@pytest.mark.parametrize("temperature", [-40, 85])
def test_saturation_counts_only_while_conducting(tmp_path, temperature):
    # the base creeps up 1 mV/ns to 0.85 V, so the array conducts from Vt ln 100 before
    vt = 8.617333262e-5 * (temperature + 273.15)

    def base(time):
        return np.clip((time - 1e-6) * 1e6 + 0.85, 0, 0.85)

    def col(time):
        return np.where(time < 1.2e-6, 0.02, 0.9)
    bench_files(tmp_path, {"v(in)": base, "v(col)": col}, temperature=temperature)
    figures, _ = post_function.measure(tmp_path)
    assert figures["startup_saturation_us"] == pytest.approx(0.2 + vt * np.log(100) / 1e6 * 1e6,
                                                             abs=0.005)


def test_missing_base_raises(tmp_path):
    bench_files(tmp_path, {"v(col)": rising(1.0, 0.3e-6)})
    data = spicedata.read(tmp_path / "function.txt")
    del data["v(in)"]
    spicedata.write(tmp_path / "function.txt", data)
    with pytest.raises(MeasureError, match="v\\(in\\)"):
        post_function.measure(tmp_path)
