import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, idle, post_idle, spicedata  # noqa: E402

TIME = np.linspace(0, 4e-6, 4001)
RAMP = np.clip(TIME / 1e-6, 0, 1)


def write_idle(folder, groups, vdd=2.0, current=0.023, settled_from=3e-6, temperature=27):
    columns = {"time": TIME, "vdd": vdd * RAMP, "i(vdd)": -current * RAMP}
    for name, (vce, vbe) in groups.items():
        columns[f"vce_{name}"] = vce
        columns[f"vbe_{name}"] = vbe
    spicedata.write(folder / "idle.txt", columns)
    (folder / "idle_window.txt").write_text(
        f"settled_from = {settled_from}\ntemperature = {temperature}\n")


def overshoot(peak, final):
    # peaks at 1.5 us, then settles to final by 2.5 us
    return final + (peak - final) * np.exp(-((TIME - 1.5e-6) / 0.3e-6) ** 2)


CONDUCTING = 0.8 * RAMP
# high vce while the device is still off must not count
OFF_EARLY = np.where(TIME < 1.2e-6, 0.3, 0.8)


def groups_in_order(first, second):
    return {"array": first, "cascode": second}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_group_in_both_orders(tmp_path, order):
    hot = (overshoot(1.4, 1.0), CONDUCTING)
    cool = (overshoot(1.1, 1.05), CONDUCTING)
    first, second = (hot, cool) if order == 0 else (cool, hot)
    write_idle(tmp_path, groups_in_order(first, second))
    figures, notes = post_idle.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["vce_settled_v"] == pytest.approx(1.05, abs=1e-3)
    assert notes == [f"vce_max_group: {'array' if order == 0 else 'cascode'}"]
    assert figures["power_mw"] == pytest.approx(46.0, rel=1e-6)


def test_device_that_is_off_is_not_counted(tmp_path):
    vce = np.where(TIME < 1.1e-6, 1.9, 1.0)
    write_idle(tmp_path, {"output": (vce, OFF_EARLY)})
    figures, _ = post_idle.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.0, abs=1e-9)


def test_supply_sign_is_checked(tmp_path):
    write_idle(tmp_path, {"array": (overshoot(1.4, 1.0), CONDUCTING)}, current=-0.023)
    with pytest.raises(MeasureError, match="wrong sign"):
        post_idle.measure(tmp_path)


def test_group_without_its_pair_raises(tmp_path):
    write_idle(tmp_path, {"array": (overshoot(1.4, 1.0), CONDUCTING)})
    data = spicedata.read(tmp_path / "idle.txt")
    data["vce_extra"] = data["vce_array"]
    spicedata.write(tmp_path / "idle.txt", data)
    with pytest.raises(MeasureError, match="not paired for extra"):
        post_idle.measure(tmp_path)


def test_group_off_at_its_settled_point_raises(tmp_path):
    write_idle(tmp_path, {"array": (overshoot(1.4, 1.0), CONDUCTING),
                          "spare": (overshoot(1.9, 1.9), 0.02 * RAMP)})
    with pytest.raises(MeasureError, match="spare is off"):
        post_idle.measure(tmp_path)


@pytest.mark.parametrize("temperature", [-40, 85])
def test_conduction_edge_follows_temperature(tmp_path, temperature):
    # VBE rises 1 mV/ns to its settled 0.8 V at 2 us, so the 1% edge lies Vt ln 100 earlier
    vt = 8.617333262e-5 * (temperature + 273.15)
    vbe = np.minimum(0.8, 0.8 + (TIME - 2e-6) * 1e6)
    vce = 1.0 + 0.5 * (TIME < 2e-6) * (TIME / 2e-6)
    write_idle(tmp_path, {"array": (vce, vbe)}, temperature=temperature)
    figures, _ = post_idle.measure(tmp_path)
    edge = 2e-6 - vt * np.log(100) / 1e6
    assert figures["vce_max_v"] == pytest.approx(1.0 + 0.5 * 2e-6 / 2e-6, abs=2e-3)
    on = idle.conducting(vbe, 0.8, temperature)
    assert TIME[np.argmax(on)] == pytest.approx(edge, abs=2e-9)


def test_known_exponential_share():
    vbe = 0.75 + np.array([-0.2, -0.12, -0.118, 0.0])
    vt = 8.617333262e-5 * 300.15
    share = np.exp((vbe - 0.75) / vt)
    assert list(idle.conducting(vbe, 0.75, 27)) == list(share > 0.01)
    assert list(idle.conducting(vbe, 0.75, 27)) == [False, False, True, True]


def test_missing_temperature_raises(tmp_path):
    write_idle(tmp_path, {"array": (overshoot(1.4, 1.0), CONDUCTING)})
    (tmp_path / "idle_window.txt").write_text("settled_from = 3e-6\n")
    with pytest.raises(MeasureError, match="temperature"):
        post_idle.measure(tmp_path)


def test_temperature_against_signoff(tmp_path, monkeypatch):
    write_idle(tmp_path, {"array": (overshoot(1.4, 1.0), CONDUCTING)}, temperature=85)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(MeasureError, match="signoff asked for -40"):
        post_idle.measure(tmp_path)


def test_window_outside_the_run_raises(tmp_path):
    write_idle(tmp_path, {"array": (overshoot(1.4, 1.0), CONDUCTING)}, settled_from=5e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        post_idle.measure(tmp_path)


def test_script_output(tmp_path):
    write_idle(tmp_path, {"array": (overshoot(1.4, 1.0), CONDUCTING)})
    result = subprocess.run([sys.executable, "-m", "measure.post_idle"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["power_mw = 46", "vce_max_v = 1.4", "vce_settled_v = 1"]
    assert "vce_max_group: array" in result.stderr
    (tmp_path / "idle_window.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.post_idle"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "idle_window.txt" in result.stderr
