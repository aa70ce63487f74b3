import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_lg_switch, spicedata  # noqa: E402

FREQUENCY = 200e6
EMF = 2e-2
UP, DOWN, STOP = 1.2e-6, 2.7e-6, 4.2e-6
HIGH, LOW = 17.0, 10.4


def write_run(folder, tau=0.05e-6, col_kick=0.05, col_tau=0.1e-6, vce_bump=None, drift=0.0,
              log="Dynamic gmin stepping completed\n"):
    time = np.arange(0, STOP + 1e-13, 0.125e-9)
    low = (time >= UP) & (time < DOWN)
    after_up = np.clip(time - UP, 0, None)
    after_down = np.clip(time - DOWN, 0, None)
    gain = np.where(time < UP, HIGH, LOW + (HIGH - LOW) * np.exp(-after_up / tau))
    gain = np.where(time >= DOWN, HIGH + (LOW - HIGH) * np.exp(-after_down / tau), gain)
    out = EMF / 2 * 10 ** (gain / 20) * np.sin(2 * np.pi * FREQUENCY * time)

    col = np.full_like(time, 0.88)
    col[low] += col_kick * np.exp(-after_up[low] / col_tau)
    col[time >= DOWN] -= col_kick * np.exp(-after_down[time >= DOWN] / col_tau)
    col += drift * np.clip((time - (STOP - 0.5e-6)) / 0.5e-6, 0, 1)
    vce = {"output": np.full_like(time, 1.2), "array": col.copy()}
    for name, (at, value) in (vce_bump or {}).items():
        vce[name][np.abs(time - at) < 5e-9] = value
    columns = {"time": time, "vdd": np.full_like(time, 2.2), "i(vdd)": np.full_like(time, -0.02)}
    for name in vce:
        columns[f"vce_{name}"] = vce[name]
        columns[f"vbe_{name}"] = np.full_like(time, 0.85)
    columns["v(rfout)"] = out
    columns["v(col)"] = col
    columns["v(vb2)"] = np.full_like(time, 1.3)
    columns["v(vg)"] = np.full_like(time, 0.8)
    columns["v(start)"] = np.full_like(time, 0.02)
    spicedata.write(folder / "lg_switch.txt", columns)
    (folder / "lg_switch_run.txt").write_text(
        f"lg_up = {UP}\nlg_down = {DOWN}\ntone_frequency = {FREQUENCY}\n"
        f"tone_emf = {EMF}\ntemperature = 27\n")
    (folder / "run.log").write_text(log)


@pytest.fixture(autouse=True)
def no_signoff_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)


def test_known_step_and_settling(tmp_path):
    write_run(tmp_path)
    figures, _ = post_lg_switch.measure(tmp_path)
    assert figures["gain_step_db"] == pytest.approx(HIGH - LOW, abs=0.03)
    # 6.6 dB decaying with 0.05 us enters the 0.5 dB band after 0.05 us ln(6.6 / 0.5)
    assert figures["gain_settle_us"] == pytest.approx(0.05 * np.log(6.6 / 0.5), abs=0.015)
    # a 50 mV kick decaying with 0.1 us is inside 10 mV after 0.1 us ln 5
    assert figures["col_settle_us"] == pytest.approx(0.1 * np.log(5), abs=0.01)
    assert figures["col_excursion_v"] == pytest.approx(0.05, abs=0.002)
    assert figures["settle_us"] == max(figures["gain_settle_us"], figures["col_settle_us"])


def test_vce_is_read_over_both_edges(tmp_path):
    write_run(tmp_path, vce_bump={"output": (DOWN + 30e-9, 1.55)})
    figures, notes = post_lg_switch.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.55)
    assert notes == ["vce_max_group: output"]


def test_col_that_never_settles_is_refused(tmp_path):
    write_run(tmp_path, col_tau=1.5e-6)
    with pytest.raises(MeasureError, match="not settled|near the end"):
        post_lg_switch.measure(tmp_path)


def test_drift_at_the_end_is_refused(tmp_path):
    write_run(tmp_path, drift=0.02)
    with pytest.raises(MeasureError, match="moves"):
        post_lg_switch.measure(tmp_path)


def test_transient_operating_point_is_refused(tmp_path):
    write_run(tmp_path, log="Note: Transient op started\n")
    with pytest.raises(MeasureError, match="transient one"):
        post_lg_switch.measure(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post_lg_switch.measure(tmp_path)
