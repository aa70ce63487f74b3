import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, bias_loops, ngspice, spicedata  # noqa: E402

CASES = ROOT / "tests/cases/bias_loops"
FOLLOWER = (CASES / "follower.spice").read_text()
ADDED = bias_loops.break_elements("k", "k_break")
LOOP = bias_loops.Loop("vbe_r", "xmn3", "k")


def changed_lines(before, after):
    before, after = before.splitlines(), after.splitlines()
    assert len(after) == len(before) + len(ADDED)
    ends = before.index(".ends lna_bias")
    assert after[ends:ends + len(ADDED)] == ADDED
    kept = after[:ends] + after[ends + len(ADDED):]
    return [(old, new) for old, new in zip(before, kept) if old != new]


# netlist rewrite

def test_only_the_named_gate_moves():
    result = bias_loops.break_gate(FOLLOWER, "lna_bias", "xmn3", "k", "k_break", ADDED)
    assert changed_lines(FOLLOWER, result) == [(
        "xmn3 y3 k s3 vss sg13_hv_nmos w=10u l=1u ng=1",
        "xmn3 y3 k_break s3 vss sg13_hv_nmos w=10u l=1u ng=1")]
    assert "xmn9 a k b vss" in result


def test_gate_on_a_continuation_line():
    result = bias_loops.break_gate(FOLLOWER, "lna_bias", "xmsplit", "k", "k_break", ADDED)
    assert changed_lines(FOLLOWER, result) == [(
        "+ k vss vss sg13_hv_nmos w=1u l=1u",
        "+ k_break vss vss sg13_hv_nmos w=1u l=1u")]


def test_m_device_and_case():
    result = bias_loops.break_gate(FOLLOWER, "LNA_BIAS", "MMK", "VDD", "vdd_break", ADDED)
    assert changed_lines(FOLLOWER, result) == [(
        "mmk k vdd vdd vdd sg13_lv_pmos w=1u l=1u",
        "mmk k vdd_break vdd vdd sg13_lv_pmos w=1u l=1u")]


@pytest.mark.parametrize("cell, device, net, node, message", [
    ("lna_bias", "xmn9", "k", "k_break", "no device xmn9 in lna_bias"),
    ("lna_bias", "xmn3", "y3", "y3_break", "the gate of xmn3 in lna_bias is 'k', not 'y3'"),
    ("lna_bias", "xqa", "p", "p_break", "not a four-terminal MOS"),
    ("lna_bias", "xrc", "vss", "vss_break", "not a four-terminal MOS"),
    ("lna_bias", "xmalone", "lone", "lone_break", "no connection in lna_bias other than"),
    ("lna_bias", "xmn3", "k", "p", "net p already exists"),
    ("lna_bias", "xmn3", "k", "s3", "net s3 already exists"),
    ("lna_missing", "xmn3", "k", "k_break", "no subcircuit lna_missing"),
])
def test_rewrite_refuses(cell, device, net, node, message):
    with pytest.raises(MeasureError, match=message):
        bias_loops.break_gate(FOLLOWER, cell, device, net, node, ADDED)


def test_added_device_must_be_new():
    with pytest.raises(MeasureError, match="device xcc3 already exists"):
        bias_loops.break_gate(FOLLOWER, "lna_bias", "xmn3", "k", "k_break", ["xcc3 k 0 1p"])


def test_cell_defined_twice_is_refused():
    with pytest.raises(MeasureError, match="defined 2 times"):
        bias_loops.break_gate(FOLLOWER + FOLLOWER, "lna_bias", "xmn3", "k", "k_break", ADDED)


@pytest.mark.parametrize("case", bias_loops.LOOPS, ids=lambda case: case.name)
def test_every_loop_breaks_in_the_bias_cell(case):
    cell = (ROOT / "cells/lna_bias.spice").read_text()
    node = f"{case.net}_break"
    added = bias_loops.break_elements(case.net, node)
    result = bias_loops.break_gate(cell, bias_loops.CELL, case.device, case.net, node, added)
    before, after = cell.splitlines(), result.splitlines()
    ends = before.index(".ends lna_bias")
    kept = after[:ends] + after[ends + len(added):]
    changed = [new for old, new in zip(before, kept) if old != new]
    assert len(changed) == 1
    assert changed[0].split()[:3] == [case.device, changed[0].split()[1], node]


# ngspice output

def two_pole(frequency, dc_gain=1000.0, pole1=1e3, pole2=1e7):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def write_outputs(folder, loop_gain=None):
    frequency = np.logspace(0, 10, 401)
    spicedata.write(folder / "vbe_r.txt", {
        "frequency": frequency,
        "loop_gain": two_pole(frequency) if loop_gain is None else loop_gain(frequency)})


def test_margin_from_the_output_files(tmp_path):
    write_outputs(tmp_path)
    figures, notes = bias_loops.margins(tmp_path, LOOP)
    unity = 1e3 * np.sqrt(1000 ** 2 - 1)
    unity = unity / np.sqrt(1 + (unity / 1e7) ** 2)
    assert figures["vbe_r_unity_gain_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["vbe_r_margin_deg"] == pytest.approx(
        180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e7)), abs=0.3)
    assert figures["vbe_r_dc_loop_gain"] == pytest.approx(1000, rel=1e-3)
    assert notes == []


def test_inverted_loop_is_noted(tmp_path):
    write_outputs(tmp_path, lambda frequency: -two_pole(frequency, pole1=-1e3))
    _, notes = bias_loops.margins(tmp_path, LOOP)
    assert "inverted at DC" in notes[0]


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bias_loops.margins(tmp_path, LOOP)


@pytest.mark.parametrize("case, message", [
    ("loop_garbled.txt", "not a number"),
    ("loop_wrong_column.txt", "no column 'loop_gain'"),
    ("loop_empty.txt", "file is empty"),
])
def test_garbled_output_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "vbe_r.txt")
    with pytest.raises(MeasureError, match=message):
        bias_loops.margins(tmp_path, LOOP)


def test_loop_without_a_crossing_fails(tmp_path):
    write_outputs(tmp_path, lambda frequency: two_pole(frequency, dc_gain=0.5))
    with pytest.raises(MeasureError, match="not above 1"):
        bias_loops.margins(tmp_path, LOOP)


@pytest.mark.parametrize("text, returncode, message", [
    ("No. of Data Rows : 401\n", 1, "exited with 1"),
    ("Error: unknown subckt: xdut.xbias\n", 0, "unknown subckt"),
    ("Note: Transient op started\n", 0, "Transient op started"),
    ("doAnalyses: iteration limit reached\n", 0, "iteration limit"),
    ("Warning: timestep too small\n", 0, "timestep too small"),
    ("ac simulation(s) aborted\n", 0, "aborted"),
])
def test_failed_run_is_caught(text, returncode, message):
    with pytest.raises(MeasureError, match=message):
        ngspice.check_log(text, returncode, "vbe_r.sp")


def test_run_that_needed_true_gmin_stepping_passes():
    ngspice.check_log("Note: Starting dynamic gmin stepping\n"
                         "Warning: Dynamic gmin stepping failed\n"
                         "Note: Starting true gmin stepping\n"
                         "Note: True gmin stepping completed\n"
                         "No. of Data Rows : 401\n", 0, "vbe_r.sp")


def test_bench_refuses_to_run_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        bias_loops.measure(tmp_path)


# start from the closed amplifier

def test_node_voltages_from_the_rawfile():
    voltages = bias_loops.node_voltages(CASES / "closed_op_raw.txt")
    assert voltages == {"xdut.xbias.k": 1.25, "xdut.xbias.x1": 0.98, "xdut.col": 0.91}


def test_break_node_starts_at_its_net():
    voltages = bias_loops.node_voltages(CASES / "closed_op_raw.txt")
    lines = bias_loops.nodeset(voltages, LOOP).splitlines()
    assert ".nodeset v(xdut.xbias.k_break)=1.25" in lines
    assert ".nodeset v(xdut.xbias.x1)=0.98" in lines
    assert len(lines) == 4
    other = bias_loops.nodeset(voltages, bias_loops.Loop("reference", "xmn1", "x1")).splitlines()
    assert ".nodeset v(xdut.xbias.x1_break)=0.98" in other


def test_every_loop_deck_gets_the_start():
    voltages = bias_loops.node_voltages(CASES / "closed_op_raw.txt")
    for case in bias_loops.LOOPS[:2]:
        text = bias_loops.deck(case, "header.spice", "cells.spice", "lna.spice",
                               bias_loops.nodeset(voltages, case))
        assert text.index(".nodeset v(xdut.col)=0.91") < text.index(".control")


def test_break_net_missing_from_the_closed_amplifier_fails():
    with pytest.raises(MeasureError, match="no node xdut.xbias.x2"):
        bias_loops.nodeset({"xdut.xbias.k": 1.0}, bias_loops.Loop("replica", "xmn2", "x2"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("No. Variables: 5", "No. Variables: 6"), "fewer than"),
    (lambda text: text.replace("Values:", "Numbers:"), "not an ngspice rawfile"),
    (lambda text: text.replace("9.800000000000000e-01", "nine"), "unreadable value"),
    (lambda text: text.replace(" 0\t1.25", " 1\t1.25"), "more than one point"),
    (lambda text: "", "not an ngspice rawfile"),
])
def test_garbled_rawfile_fails(tmp_path, edit, message):
    path = tmp_path / "closed_op.raw"
    path.write_text(edit((CASES / "closed_op_raw.txt").read_text()))
    with pytest.raises(MeasureError, match=message):
        bias_loops.node_voltages(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bias_loops.node_voltages(tmp_path / "closed_op.raw")


def test_replica_vce_from_its_collector_and_emitter():
    assert bias_loops.replica_vce({"xdut.xbias.c2r": 0.75, "xdut.xbias.e2r": 0.3}) == pytest.approx(0.45)
    assert bias_loops.replica_vce({"xdut.xbias.c2r": 0.3, "xdut.xbias.e2r": 0.75}) == pytest.approx(-0.45)
    with pytest.raises(MeasureError, match="no node xdut.xbias.e2r"):
        bias_loops.replica_vce({"xdut.xbias.c2r": 0.75})
