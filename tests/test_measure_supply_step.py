import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_supply_step, spicedata  # noqa: E402

FREQUENCY = 200e6
EMF = 6.32456e-3
DOWN, UP, STOP = 1.5e-6, 3.0e-6, 4.5e-6
GAIN = 17.0


def write_run(folder, tau_down=0.1e-6, tau_up=0.05e-6, dip_down=-3.0, kick_up=2.0,
              vce_bump=None, drift=0.0, tone=True, skip=(),
              log="Dynamic gmin stepping completed\n", start=0.02):
    time = np.arange(0, STOP + 1e-13, 0.125e-9)
    gain = np.full_like(time, GAIN)
    after_down = (time >= DOWN) & (time < UP)
    gain[after_down] += dip_down * np.exp(-(time[after_down] - DOWN) / tau_down)
    after_up = time >= UP
    gain[after_up] += kick_up * np.exp(-(time[after_up] - UP) / tau_up)
    amplitude = EMF / 2 * 10 ** (gain / 20) if tone else 0 * gain
    out = amplitude * np.sin(2 * np.pi * FREQUENCY * time)

    vdd = np.where(after_down, 1.8, 2.2)
    vce = {"output": np.full_like(time, 1.2), "array": np.full_like(time, 0.9)}
    # a high VCE during the ramp lies before the steps and is not this bench's figure
    vce["array"][time < 0.2e-6] = 1.9
    for name, (at, value) in (vce_bump or {}).items():
        vce[name][np.abs(time - at) < 5e-9] = value
    columns = {"time": time, "vdd": vdd, "i(vdd)": np.full_like(time, -0.02)}
    for name in vce:
        columns[f"vce_{name}"] = vce[name]
        columns[f"vbe_{name}"] = np.full_like(time, 0.85)
    columns["v(rfout)"] = out
    columns["v(col)"] = np.full_like(time, 0.9)
    columns["v(vb2)"] = 1.3 + drift * np.clip((time - (STOP - 0.5e-6)) / 0.5e-6, 0, 1)
    columns["v(vg)"] = np.full_like(time, 0.8)
    columns["v(start)"] = np.full_like(time, start)
    for name in skip:
        columns.pop(name)
    spicedata.write(folder / "supply_step.txt", columns)
    (folder / "supply_step_run.txt").write_text(
        f"step_down = {DOWN}\nstep_up = {UP}\ntone_frequency = {FREQUENCY}\n"
        f"tone_emf = {EMF}\ntemperature = 27\n")
    (folder / "run.log").write_text(log)


@pytest.fixture(autouse=True)
def no_signoff_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)


def test_known_gain_and_recovery(tmp_path):
    write_run(tmp_path)
    figures, _ = post_supply_step.measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(GAIN, abs=0.03)
    assert figures["gain_low_db"] == pytest.approx(GAIN, abs=0.03)
    # a 3 dB dip decaying with 0.1 us leaves the 0.5 dB band after 0.1 us ln 6
    assert figures["recovery_down_us"] == pytest.approx(0.1 * np.log(6), abs=0.015)
    assert figures["recovery_up_us"] == pytest.approx(0.05 * np.log(4), abs=0.015)
    assert figures["gain_recovery_us"] == figures["recovery_down_us"]


def test_slower_recovery_is_taken_from_either_step(tmp_path):
    write_run(tmp_path, tau_down=0.05e-6, tau_up=0.2e-6)
    figures, _ = post_supply_step.measure(tmp_path)
    assert figures["gain_recovery_us"] == pytest.approx(0.2 * np.log(4), abs=0.015)
    assert figures["gain_recovery_us"] == figures["recovery_up_us"]


def test_vce_from_the_first_step_and_the_worst_group(tmp_path):
    write_run(tmp_path, vce_bump={"output": (DOWN + 20e-9, 1.45), "array": (UP + 20e-9, 1.35)})
    figures, notes = post_supply_step.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.45)
    assert notes == ["vce_max_group: output"]
    write_run(tmp_path, vce_bump={"output": (DOWN + 20e-9, 1.35), "array": (UP + 20e-9, 1.45)})
    figures, notes = post_supply_step.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.45)
    assert notes == ["vce_max_group: array"]


def test_gain_that_never_recovers_is_refused(tmp_path):
    write_run(tmp_path, tau_up=2e-6)
    with pytest.raises(MeasureError, match="not settled|never recovers"):
        post_supply_step.measure(tmp_path)


def test_unsettled_bias_is_refused(tmp_path):
    write_run(tmp_path, drift=0.02)
    with pytest.raises(MeasureError, match="v\\(vb2\\) moves"):
        post_supply_step.measure(tmp_path)


def test_missing_tone_is_refused(tmp_path):
    write_run(tmp_path, tone=False)
    with pytest.raises(MeasureError, match="no tone"):
        post_supply_step.measure(tmp_path)


def test_missing_files_and_columns_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post_supply_step.measure(tmp_path)
    write_run(tmp_path, skip=("v(rfout)",))
    with pytest.raises(MeasureError, match="no column 'v\\(rfout\\)'"):
        post_supply_step.measure(tmp_path)


def test_garbled_run_values_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "supply_step_run.txt").write_text("step_down = soon\n")
    with pytest.raises(MeasureError, match="expected 'name = number'"):
        post_supply_step.measure(tmp_path)


def test_steps_in_the_wrong_order_are_refused(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "supply_step_run.txt").read_text()
    (tmp_path / "supply_step_run.txt").write_text(
        text.replace(f"step_down = {DOWN}", f"step_down = {UP}").replace(
            f"step_up = {UP}", f"step_up = {DOWN}"))
    with pytest.raises(MeasureError, match="no settled window"):
        post_supply_step.measure(tmp_path)


def test_transient_operating_point_is_refused(tmp_path):
    write_run(tmp_path, log="Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError, match="transient one"):
        post_supply_step.measure(tmp_path)


def test_bias_still_starting_is_refused(tmp_path):
    write_run(tmp_path, start=1.5)
    with pytest.raises(MeasureError, match="start flag"):
        post_supply_step.measure(tmp_path)
