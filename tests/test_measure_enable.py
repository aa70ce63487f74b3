import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_enable, spicedata  # noqa: E402

CASE = ROOT / "tests/cases/enable"
sys.path.insert(0, str(CASE))

import make_case  # noqa: E402


@pytest.fixture
def case(tmp_path):
    for name in ("enable.txt", "enable_edges.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def edit(folder, **changes):
    data = spicedata.read(folder / "enable.txt")
    for name, function in changes.items():
        data[name] = function(data["time"], data[name])
    spicedata.write(folder / "enable.txt", data)


def test_committed_case_is_what_the_script_writes(tmp_path):
    written = make_case.columns(make_case.grid())
    stored = spicedata.read(CASE / "enable.txt")
    assert list(stored) == list(written)
    for name, values in written.items():
        assert stored[name] == pytest.approx(values, rel=1e-7, abs=1e-15)


def test_figures_of_the_case(case):
    figures, notes = post_enable.measure(case)
    assert figures["pd_current_ua"] == pytest.approx(make_case.LEAKAGE * 1e6, rel=1e-3)
    # col is last, 1% of 0.9 V being wider than the 5 mV floor
    assert figures["wake_settle_us"] == pytest.approx(make_case.COLLECTOR_TAU * np.log(100) * 1e6,
                                                      rel=1e-3)
    assert figures["off_time_us"] == pytest.approx(make_case.OFF_TAU * np.log(100) * 1e6, rel=1e-3)
    assert notes == ["last to settle: v(col)", "vce_max_group: output"]


def test_vce_counts_the_bump_while_conducting_only(case):
    # 1.18 V settled and a 0.12 V bump while on; the 1.8 V spike comes before stage 2 conducts
    figures, _ = post_enable.measure(case)
    assert figures["vce_max_v"] == pytest.approx(1.30, abs=1e-3)


def test_vce_on_the_falling_edge_counts(case):
    edit(case, vce_array=lambda time, vce: vce + 0.9 * np.exp(-((time - 2.5e-6) / 2e-9) ** 2))
    figures, notes = post_enable.measure(case)
    assert figures["vce_max_v"] == pytest.approx(1.8, abs=0.01)
    assert notes[1] == "vce_max_group: array"


def test_script_prints_figures(case):
    result = subprocess.run([sys.executable, "-m", "measure.post_enable"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(case)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["pd_current_ua", "wake_settle_us", "vce_max_v", "off_time_us"]


def test_script_fails_with_a_message(case):
    (case / "enable_edges.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.post_enable"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(case)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "enable_edges.txt" in result.stderr


def test_current_still_flowing_at_the_end_raises(case):
    edit(case, **{"i(vdd)": lambda time, current: np.where(time > 2.5e-6, -1e-3, current)})
    with pytest.raises(MeasureError, match="still above"):
        post_enable.measure(case)


def test_supply_current_of_the_wrong_sign_raises(case):
    edit(case, **{"i(vdd)": lambda time, current: -current})
    with pytest.raises(MeasureError, match="wrong sign"):
        post_enable.measure(case)


def test_power_down_current_that_is_no_current_raises(case):
    edit(case, **{"i(vdd)": lambda time, current: np.where(time > 3.4e-6, 1e-9, current)})
    with pytest.raises(MeasureError, match="power-down current"):
        post_enable.measure(case)


def test_run_too_short_after_en_falls_raises(case):
    (case / "enable_edges.txt").write_text("wake_at = 5e-07\nsleep_at = 3.0e-06\ntemperature = 27\n")
    with pytest.raises(MeasureError, match="short of"):
        post_enable.measure(case)


def test_amplifier_that_never_powered_down_raises(case):
    # every signal at its on value from the start, so nothing moves on en rising
    edit(case, **{name: (lambda time, values: np.where(time <= 2.5e-6, values[np.searchsorted(
        time, 2.4e-6)], values)) for name in ("i(vdd)", "v(col)", "v(e2)", "v(in)")})
    with pytest.raises(MeasureError, match="never powered down"):
        post_enable.measure(case)


def test_signal_still_moving_when_en_falls_raises(case):
    edit(case, **{"v(col)": lambda time, col: np.where(time <= 2.5e-6, col + 0.5 * time / 2.5e-6, col)})
    with pytest.raises(MeasureError, match="never settles"):
        post_enable.measure(case)


def test_edges_out_of_order_raise(case):
    (case / "enable_edges.txt").write_text("wake_at = 2.5e-06\nsleep_at = 5e-07\ntemperature = 27\n")
    with pytest.raises(MeasureError, match="no settled window"):
        post_enable.measure(case)


def test_missing_column_raises(case):
    data = spicedata.read(case / "enable.txt")
    del data["v(e2)"]
    spicedata.write(case / "enable.txt", data)
    with pytest.raises(MeasureError, match="no column 'v\\(e2\\)'"):
        post_enable.measure(case)
