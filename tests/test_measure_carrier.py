import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_carrier, spicedata  # noqa: E402

FREQUENCY = 150e6
START = 2e-6
STOP = 5e-6
TIME = np.linspace(0, STOP, 60001)
CARRIER = np.where(TIME > START, np.sin(2 * np.pi * FREQUENCY * (TIME - START)), 0)
ON = TIME > START


def settling(before, after, tau):
    return np.where(ON, after + (before - after) * np.exp(-(TIME - START) / tau), before)


OP_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def write_carrier(folder, col_tau=0.2e-6, vg_tau=0.2e-6, groups=None, temperature=-40,
                  overrides=None, log=OP_LOG):
    col = settling(0.9, 1.05, col_tau) + 0.3 * CARRIER
    columns = {"time": TIME, "vdd": np.full_like(TIME, 2.2), "i(vdd)": np.full_like(TIME, -0.02)}
    groups = groups or {"array": (col, 0.85 + 0.01 * CARRIER)}
    for name, (vce, vbe) in groups.items():
        columns[f"vce_{name}"] = vce
        columns[f"vbe_{name}"] = vbe
    columns["v(col)"] = col
    columns["v(base)"] = 0.85 + 0.01 * CARRIER
    columns["v(vg)"] = settling(1.1, 0.95, vg_tau)
    columns["v(start)"] = np.full_like(TIME, 0.03)
    columns.update(overrides or {})
    spicedata.write(folder / "carrier.txt", columns)
    (folder / "carrier_run.txt").write_text(
        f"carrier_dbm = -35\ncarrier_frequency = {FREQUENCY}\ncarrier_start = {START}\n"
        f"carrier_hold = {STOP - START}\ntemperature = {temperature}\n")
    (folder / "run.log").write_text(log)


def test_settled_figures(tmp_path):
    write_carrier(tmp_path)
    figures, notes = post_carrier.measure(tmp_path)
    assert figures["vce_settled_v"] == pytest.approx(1.35, abs=2e-3)
    assert figures["col_mean_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["col_idle_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["carrier_hold_us"] == pytest.approx(3.0)
    assert notes == ["vce_max_group: array"]


def test_drift_before_the_carrier_is_refused(tmp_path):
    # an operating point that still walks 20 mV in the microsecond before the carrier
    vg = np.where(ON, 0.95, 1.1 - 0.02 * TIME / START)
    write_carrier(tmp_path, overrides={"v(vg)": vg})
    with pytest.raises(MeasureError, match="v\\(vg\\) moves .* before the carrier"):
        post_carrier.measure(tmp_path)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_group_in_both_orders(tmp_path, order):
    col = settling(0.9, 1.05, 0.2e-6) + 0.3 * CARRIER
    base = 0.85 + 0.01 * CARRIER
    high = (col + 0.1, base)
    low = (col, base)
    first, second = (high, low) if order == 0 else (low, high)
    write_carrier(tmp_path, groups={"array": first, "output": second})
    figures, notes = post_carrier.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.45, abs=2e-3)
    assert notes == [f"vce_max_group: {'array' if order == 0 else 'output'}"]


@pytest.mark.parametrize("node, kwargs", [("v\\(col\\)", {"col_tau": 2e-6}),
                                          ("v\\(vg\\)", {"vg_tau": 2e-6})])
def test_unsettled_run_is_refused(tmp_path, node, kwargs):
    # a 2 us tail still moves about 16 mV over the last microsecond
    write_carrier(tmp_path, **kwargs)
    with pytest.raises(MeasureError, match=f"{node} moves .* not settled"):
        post_carrier.measure(tmp_path)


def test_drift_just_inside_is_accepted(tmp_path):
    # a 0.5 us tail moves about 2 mV over the last microsecond
    write_carrier(tmp_path, col_tau=0.5e-6)
    post_carrier.measure(tmp_path)


def test_script_refuses_missing_and_garbled_input(tmp_path):
    write_carrier(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_TEMP", None)
    result = subprocess.run([sys.executable, "-m", "measure.post_carrier"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    (tmp_path / "carrier_run.txt").write_text("carrier_frequency = 150meg\n")
    result = subprocess.run([sys.executable, "-m", "measure.post_carrier"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    (tmp_path / "carrier_run.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.post_carrier"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "carrier_run.txt" in result.stderr


def test_transient_operating_point_is_refused(tmp_path):
    write_carrier(tmp_path, log=OP_LOG + "Transient op started\nTransient op finished successfully\n")
    with pytest.raises(MeasureError, match="transient one"):
        post_carrier.measure(tmp_path)


def test_missing_log_is_refused(tmp_path):
    write_carrier(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log"):
        post_carrier.measure(tmp_path)


@pytest.mark.parametrize("node, level, message", [
    ("v(start)", 1.5, "start flag"),
    ("v(col)", 0.1, "col spans"),
    ("v(vg)", 2.15, "vg spans"),
])
def test_operating_point_in_wrong_state_is_refused(tmp_path, node, level, message):
    # held flat, so only the state check can catch it
    write_carrier(tmp_path, overrides={node: np.full_like(TIME, level)})
    with pytest.raises(MeasureError, match=message):
        post_carrier.measure(tmp_path)


def test_run_shorter_than_its_hold_is_refused(tmp_path):
    write_carrier(tmp_path)
    run = tmp_path / "carrier_run.txt"
    run.write_text(run.read_text().replace(f"carrier_hold = {STOP - START}", "carrier_hold = 5e-6"))
    with pytest.raises(MeasureError, match="hold"):
        post_carrier.measure(tmp_path)
