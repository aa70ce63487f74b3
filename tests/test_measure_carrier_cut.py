import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post_carrier_cut, spicedata  # noqa: E402

FREQUENCY = 150e6
START = 1e-6
CUT = 4e-6
AFTER = 3e-6
TIME = np.linspace(0, CUT + AFTER, 126001)
UNDER = (TIME > START) & (TIME <= CUT)
AFTER_CUT = TIME > CUT
CARRIER = np.where(UNDER, np.sin(2 * np.pi * FREQUENCY * (TIME - START)), 0)
OP_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def collector(carrier_tau=0.2e-6, kick=0.4, recovery_tau=0.3e-6, offset=0.0):
    mean = np.where(UNDER, 1.05 - 0.15 * np.exp(-(TIME - START) / carrier_tau), 0.9)
    decay = 0.9 + offset + kick * np.exp(-(TIME - CUT) / recovery_tau)
    return np.where(AFTER_CUT, decay, mean + 0.3 * CARRIER)


def write_run(folder, col=None, groups=None, log=OP_LOG):
    col = collector() if col is None else col
    base = 0.85 + 0.01 * CARRIER
    columns = {"time": TIME, "vdd": np.full_like(TIME, 2.2), "i(vdd)": np.full_like(TIME, -0.02)}
    for name, (vce, vbe) in (groups or {"array": (col, base)}).items():
        columns[f"vce_{name}"] = vce
        columns[f"vbe_{name}"] = vbe
    columns["v(col)"] = col
    columns["v(base)"] = base
    columns["v(vg)"] = np.full_like(TIME, 1.0)
    columns["v(start)"] = np.full_like(TIME, 0.03)
    spicedata.write(folder / "carrier_cut.txt", columns)
    (folder / "carrier_cut_run.txt").write_text(
        f"carrier_dbm = -27\ncarrier_frequency = {FREQUENCY}\ncarrier_start = {START}\n"
        f"carrier_cut = {CUT}\nafter_cut = {AFTER}\ntemperature = -40\n")
    (folder / "run.log").write_text(log)


# VCE after the cut is read from three carrier periods on
KICK_READ = np.exp(-post_carrier_cut.RINGDOWN_PERIODS / FREQUENCY / 0.3e-6)


def test_known_figures(tmp_path):
    # col kicks 0.4 V above its idle 0.9 V at the cut and decays with 0.3 us,
    # so it is back within 20 mV after 0.3 us ln(20)
    write_run(tmp_path)
    figures, notes = post_carrier_cut.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(0.9 + 0.4 * KICK_READ, abs=2e-3)
    assert figures["vce_carrier_v"] == pytest.approx(1.35, abs=2e-3)
    assert figures["recovery_us"] == pytest.approx(0.3 * np.log(20), abs=2e-3)
    assert figures["col_idle_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["col_after_cut_min_v"] == pytest.approx(0.9, abs=1e-4)
    assert notes == ["vce_max_group: array"]


def test_dip_below_idle_counts_too(tmp_path):
    write_run(tmp_path, col=collector(kick=-0.1, recovery_tau=0.5e-6))
    figures, _ = post_carrier_cut.measure(tmp_path)
    assert figures["recovery_us"] == pytest.approx(0.5 * np.log(5), abs=2e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_group_in_both_orders(tmp_path, order):
    col = collector()
    base = 0.85 + 0.01 * CARRIER
    high, low = (col + 0.1, base), (col, base)
    first, second = (high, low) if order == 0 else (low, high)
    write_run(tmp_path, col=col, groups={"array": first, "output": second})
    figures, notes = post_carrier_cut.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.0 + 0.4 * KICK_READ, abs=2e-3)
    assert notes == [f"vce_max_group: {'array' if order == 0 else 'output'}"]


def test_carrier_ringdown_is_not_read_but_a_late_rise_is(tmp_path):
    # the carrier's swing goes on for two periods after the cut, 0.6 V above idle,
    # and col rises to 1.2 V at 0.8 us after the cut
    ringdown = AFTER_CUT & (TIME < CUT + 2 / FREQUENCY)
    col = np.where(ringdown, 0.9 + 0.6 * np.abs(np.sin(2 * np.pi * FREQUENCY * (TIME - CUT))),
                   collector(kick=0.0))
    late = np.exp(-((TIME - CUT - 0.8e-6) / 0.1e-6) ** 2)
    col = col + np.where(AFTER_CUT, 0.3 * late, 0)
    write_run(tmp_path, col=col)
    figures, _ = post_carrier_cut.measure(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["col_after_cut_max_v"] == pytest.approx(1.5, abs=2e-3)


def test_col_that_never_returns_gives_the_whole_window(tmp_path):
    write_run(tmp_path, col=collector(offset=0.03))
    figures, notes = post_carrier_cut.measure(tmp_path)
    assert figures["recovery_us"] == pytest.approx(AFTER * 1e6)
    assert "outside the band" in notes[-1]


def test_unsettled_carrier_is_refused(tmp_path):
    write_run(tmp_path, col=collector(carrier_tau=2e-6))
    with pytest.raises(MeasureError, match="before the cut, .* not settled"):
        post_carrier_cut.measure(tmp_path)


def test_unsettled_end_is_refused(tmp_path):
    write_run(tmp_path, col=collector(recovery_tau=2e-6))
    with pytest.raises(MeasureError, match="end of the run, .* not settled"):
        post_carrier_cut.measure(tmp_path)


def test_transient_operating_point_is_refused(tmp_path):
    write_run(tmp_path, log=OP_LOG + "Transient op started\n")
    with pytest.raises(MeasureError, match="transient one"):
        post_carrier_cut.measure(tmp_path)


def test_script_refuses_missing_and_garbled_input(tmp_path):
    write_run(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_TEMP", None)

    def run():
        return subprocess.run([sys.executable, "-m", "measure.post_carrier_cut"], cwd=ROOT,
                              env=env, capture_output=True, text=True, timeout=60)

    result = run()
    assert result.returncode == 0, result.stderr
    assert "recovery_us = " in result.stdout
    table = tmp_path / "carrier_cut.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:5000] + [lines[5000].replace("e", "x", 1)] + lines[5001:]))
    result = run()
    assert result.returncode != 0 and result.stdout == ""
    table.unlink()
    result = run()
    assert result.returncode != 0 and "carrier_cut.txt" in result.stderr
