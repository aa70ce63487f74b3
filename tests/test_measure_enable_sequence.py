import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_enable_sequence, spicedata  # noqa: E402

# loaded under its own name, because the enable bench's case generator is also make_case
_spec = importlib.util.spec_from_file_location("enable_sequence_case",
                                               ROOT / "tests/cases/enable_sequence/make_case.py")
make_case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_case)


@pytest.fixture
def case(tmp_path):
    make_case.write(tmp_path)
    return tmp_path


def edit(folder, **changes):
    data = spicedata.read(folder / "enable_sequence.txt")
    for name, function in changes.items():
        data[name] = function(data["time"], data[name])
    spicedata.write(folder / "enable_sequence.txt", data)


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "measure.post_enable_sequence"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=60)


def test_figures_of_the_case(case):
    figures, notes = post_enable_sequence.measure(case)
    peak = make_case.REP + make_case.BUMP
    assert figures["vce_max_v"] == pytest.approx(peak, abs=1e-3)
    assert figures["vce_pulse_80ns_v"] == pytest.approx(peak, abs=1e-3)
    for step in ("pulse_50ns", "pulse_150ns", "slow_fall", "slow_rise"):
        assert figures[f"vce_{step}_v"] == pytest.approx(make_case.REP, abs=1e-3)
    assert notes[-1] == "vce_max_step: pulse_80ns (load_preset)"


def test_a_peak_while_powered_down_is_not_counted(case):
    # the case's 2.2 V peak during the low hold comes with the base at 0 V
    figures, _ = post_enable_sequence.measure(case)
    assert figures["vce_max_v"] < make_case.REP + make_case.OFF_BUMP - 0.1


def test_a_peak_in_another_group_and_step_wins(case):
    edit(case, vce_array=lambda time, vce: vce + 0.8 * np.exp(-((time - 12.0e-6) / 10e-9) ** 2))
    figures, notes = post_enable_sequence.measure(case)
    assert figures["vce_max_v"] == pytest.approx(make_case.COL + 0.8, abs=2e-3)
    assert figures["vce_pulse_150ns_v"] == pytest.approx(make_case.COL + 0.8, abs=2e-3)
    assert notes[-1] == "vce_max_step: pulse_150ns (array)"


def test_script_prints_figures(case):
    result = run_script(case)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["vce_max_v", "vce_pulse_50ns_v", "vce_pulse_80ns_v", "vce_pulse_150ns_v",
                     "vce_slow_fall_v", "vce_slow_rise_v"]


def test_script_fails_with_a_message(case):
    (case / "enable_sequence_run.txt").unlink()
    result = run_script(case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "enable_sequence_run.txt" in result.stderr


def test_col_not_back_after_a_pulse_raises(case):
    edit(case, **{"v(col)": lambda time, col: np.where(time > 3.0e-6, col - 0.05, col)})
    with pytest.raises(MeasureError, match="not back at its first operating point"):
        post_enable_sequence.measure(case)


def test_col_still_moving_at_the_end_raises(case):
    edit(case, **{"v(col)": lambda time, col: col + np.where(time > 42e-6, (time - 42e-6) * 2e4, 0)})
    with pytest.raises(MeasureError, match="has not settled"):
        post_enable_sequence.measure(case)


def test_amplifier_still_on_after_the_slow_fall_raises(case):
    edit(case, **{"i(vdd)": lambda time, current: np.minimum(current, -1e-3)})
    with pytest.raises(MeasureError, match="while en is held low"):
        post_enable_sequence.measure(case)


def test_supply_current_of_the_wrong_sign_raises(case):
    edit(case, **{"i(vdd)": lambda time, current: -current})
    with pytest.raises(MeasureError, match="wrong sign"):
        post_enable_sequence.measure(case)


def test_transient_operating_point_raises(case):
    (case / "run.log").write_text("Transient op started\n")
    with pytest.raises(MeasureError, match="fell back to a transient one"):
        post_enable_sequence.measure(case)


def test_steps_out_of_order_raise(case):
    text = (case / "enable_sequence_run.txt").read_text().replace("at2 = 6.5e-06", "at2 = 1e-06")
    (case / "enable_sequence_run.txt").write_text(text)
    with pytest.raises(MeasureError, match="not in order"):
        post_enable_sequence.measure(case)


def test_run_cut_short_raises(case):
    data = spicedata.read(case / "enable_sequence.txt")
    keep = data["time"] <= 38e-6
    spicedata.write(case / "enable_sequence.txt", {name: values[keep] for name, values in data.items()})
    with pytest.raises(MeasureError, match="no settled window after the slow rising edge"):
        post_enable_sequence.measure(case)


def test_missing_group_half_raises(case):
    data = spicedata.read(case / "enable_sequence.txt")
    del data["vbe_load_preset"]
    spicedata.write(case / "enable_sequence.txt", data)
    with pytest.raises(MeasureError, match="not paired for load_preset"):
        post_enable_sequence.measure(case)


def test_missing_column_raises(case):
    data = spicedata.read(case / "enable_sequence.txt")
    del data["v(vg)"]
    spicedata.write(case / "enable_sequence.txt", data)
    with pytest.raises(MeasureError, match="no column 'v\\(vg\\)'"):
        post_enable_sequence.measure(case)


def test_en_that_never_drops_in_a_pulse_raises(case):
    edit(case, **{"v(en)": lambda time, en: np.full_like(en, make_case.VDD)})
    with pytest.raises(MeasureError, match="where the run file has it low"):
        post_enable_sequence.measure(case)


def test_edges_moved_against_the_run_file_raise(case):
    text = (case / "enable_sequence_run.txt").read_text().replace("at3 = 1.15e-05", "at3 = 1.2e-05")
    (case / "enable_sequence_run.txt").write_text(text)
    with pytest.raises(MeasureError, match="en is"):
        post_enable_sequence.measure(case)
