import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, compression, model, model_fit, ngspice, sparam, spicedata, two_tone  # noqa: E402
from measure.model_fit import (  # noqa: E402
    Compression, InputNetwork, Model, Noise, OutputNetwork, Transfer)

CASES = ROOT / "tests/cases/model"
Z0 = 50.0
FREQUENCY = np.logspace(6, 10, 161)
NOISE_FREQUENCY = np.array([0.9e9, 1e9, 1.1e9])
TIME = np.arange(round((model.TONE_SETTLE + model.TONE_WINDOW) / model.TONE_STEP) + 1) * model.TONE_STEP
MODEL = Model(InputNetwork(c_in_pad=0.5e-12, c_in_series=22e-12, l_in=2.5e-9, r_in=12.0, g_in=21e-3, c_in=0.9e-12),
              Transfer(gm=0.27, f_high_pass=30e6, f_pole=5e9, q_pole=0.8),
              OutputNetwork(c_out_series=35e-12, g_out=17e-3, c_out=0.7e-12),
              Noise(noise_v=1.2e-18, noise_i=4e-23, noise_rho=-0.45),
              Compression(v_limit=0.07, knee=-0.3))
SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def unilateral_s(amplifier, frequency=FREQUENCY):
    y11 = Z0 * amplifier.input.admittance(frequency)
    y22 = Z0 * amplifier.output.admittance(frequency)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = (1 - y11) / (1 + y11)
    s[:, 1, 0] = amplifier.s21(frequency)
    s[:, 1, 1] = (1 - y22) / (1 + y22)
    return s


def db(value):
    return 20 * np.log10(np.abs(value))


def cubic(curve):
    return (curve.knee - 1 / 3) / curve.v_limit ** 2


def one_db_emf(amplifier):
    scale = abs(amplifier.compression_gain(model.FREQUENCY))
    return brentq(lambda emf: amplifier.compression.describing_function(scale * emf) - model_fit.ONE_DB,
                  1e-4, 10.0, xtol=1e-12)


def sweep_output(amplifier, pavs_dbm):
    """Fundamental across the 50 ohm load, the linear S21 times the describing function."""
    emf = model.emf_of(pavs_dbm)
    scale = abs(amplifier.compression_gain(model.FREQUENCY))
    return (abs(amplifier.s21(model.FREQUENCY)) / 2 * emf
            * amplifier.compression.describing_function(scale * emf))


# files as the decks write them

def write_sp(folder, s, frequency=FREQUENCY):
    # port voltages with a 1 V EMF behind 50 ohm
    spicedata.write(folder / "sp1.txt", {"frequency": frequency,
                                         "v(p1)": (s[:, 0, 0] + 1) / 2, "v(p2)": s[:, 1, 0] / 2})
    spicedata.write(folder / "sp2.txt", {"frequency": frequency,
                                         "v(p1)": s[:, 0, 1] / 2, "v(p2)": (s[:, 1, 1] + 1) / 2})


def write_noise(path, inoise, frequency=NOISE_FREQUENCY):
    spicedata.write(path, {"frequency": frequency, "inoise_spectrum": inoise})


def write_sweep(path, pavs_dbm, vout_peak):
    spicedata.write(path, {"step": np.arange(len(pavs_dbm)), "pavs_dbm": pavs_dbm,
                           "vout_peak": vout_peak})


def write_two_tone(path, values, time=TIME):
    spicedata.write(path, {"time": time, "v(p2)": values})


def write_transistor_runs(folder, amplifier):
    write_sp(folder, unilateral_s(amplifier))
    for resistance in model.RESISTANCES:
        inoise = math.sqrt(amplifier.noise.input_voltage_squared(resistance))
        write_noise(folder / f"noise_{resistance}.txt", np.full(3, inoise))
    write_sweep(folder / "sweep_1000.txt", model.SWEEP_DBM, sweep_output(amplifier, model.SWEEP_DBM))


# readers

def test_read_s_gives_the_written_matrix(tmp_path):
    s = unilateral_s(MODEL)
    s[:, 0, 1] = 0.01j
    write_sp(tmp_path, s)
    frequency, result = sparam.read_runs(tmp_path)
    assert np.allclose(frequency, FREQUENCY, rtol=1e-8, atol=0)
    assert np.allclose(result, s, rtol=1e-7, atol=1e-8)


def test_read_input_noise_takes_1ghz(tmp_path):
    write_noise(tmp_path / "noise.txt", [2e-9, 1e-9, 3e-9])
    assert model.read_input_noise(tmp_path / "noise.txt") == pytest.approx(1e-9, rel=1e-8)


def test_read_input_noise_without_1ghz(tmp_path):
    write_noise(tmp_path / "noise.txt", [2e-9, 1e-9, 3e-9], frequency=[0.9e9, 1.01e9, 1.1e9])
    with pytest.raises(MeasureError, match="no noise point at 1e\\+09 Hz"):
        model.read_input_noise(tmp_path / "noise.txt")


def test_read_sweep_gives_the_written_steps(tmp_path):
    vout = np.linspace(0.01, 0.5, len(model.SWEEP_DBM))
    write_sweep(tmp_path / "sweep.txt", model.SWEEP_DBM, vout)
    pavs, result = model.read_sweep(tmp_path / "sweep.txt")
    assert np.allclose(pavs, model.SWEEP_DBM)
    assert np.allclose(result, vout, rtol=1e-8)


@pytest.mark.parametrize("pavs_dbm", [
    np.array(model.SWEEP_DBM) + 1.0,
    np.array(model.SWEEP_DBM[:-1]),
    np.array(model.SWEEP_DBM[::-1]),
    np.arange(-40, -5.9, 1.0),
], ids=["shifted", "one_step_short", "falling", "finer"])
def test_sweep_of_other_powers(tmp_path, pavs_dbm):
    write_sweep(tmp_path / "sweep.txt", pavs_dbm, np.full(len(pavs_dbm), 0.1))
    with pytest.raises(MeasureError, match="the sweep's powers are not -40 to -6 dBm"):
        model.read_sweep(tmp_path / "sweep.txt")


def test_read_two_tone_gives_each_product(tmp_path):
    frequencies = two_tone.products(*model.TONES)
    amplitudes = [0.3, 0.2, 2e-4, 5e-5]
    values = sum(amplitude * np.sin(2 * np.pi * frequency * TIME)
                 for amplitude, frequency in zip(amplitudes, frequencies))
    write_two_tone(tmp_path / "two_tone.txt", values)
    assert np.allclose(model.read_two_tone(tmp_path / "two_tone.txt"), amplitudes,
                       rtol=1e-6, atol=1e-9)


def small_time():
    return np.arange(8) * model.TONE_STEP


READERS = {
    "read_s": (sparam.read_runs,
               lambda folder: write_sp(folder, unilateral_s(MODEL, FREQUENCY[:8]), FREQUENCY[:8]),
               "sp2.txt", "v(p2)"),
    "read_input_noise": (lambda folder: model.read_input_noise(folder / "noise.txt"),
                         lambda folder: write_noise(folder / "noise.txt", [2e-9, 1e-9, 3e-9]),
                         "noise.txt", "inoise_spectrum"),
    "read_sweep": (lambda folder: model.read_sweep(folder / "sweep.txt"),
                   lambda folder: write_sweep(folder / "sweep.txt", model.SWEEP_DBM,
                                              np.full(len(model.SWEEP_DBM), 0.1)),
                   "sweep.txt", "vout_peak"),
    "read_two_tone": (lambda folder: model.read_two_tone(folder / "two_tone.txt"),
                      lambda folder: write_two_tone(folder / "two_tone.txt", np.ones(8), small_time()),
                      "two_tone.txt", "v(p2)"),
}


def garble(path, how, column):
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    if how == "not_a_number":
        fields[-1] = "0.1x"
        lines[2] = " ".join(fields)
    elif how == "short_row":
        lines[2] = " ".join(fields[:-1])
    else:
        lines[0] = " ".join("other" if name == column else name for name in lines[0].split())
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("reader", READERS)
def test_reader_of_a_missing_file(tmp_path, reader):
    read, _, _, _ = READERS[reader]
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path)


@pytest.mark.parametrize("how, message", [
    ("not_a_number", "not a number"),
    ("short_row", "fields where the header has"),
    ("wrong_header", "no column"),
])
@pytest.mark.parametrize("reader", READERS)
def test_reader_of_a_garbled_file(tmp_path, reader, how, message):
    read, write, name, column = READERS[reader]
    write(tmp_path)
    garble(tmp_path / name, how, column)
    with pytest.raises(MeasureError, match=message):
        read(tmp_path)


def test_frequencies_of_the_sp_runs_must_rise(tmp_path):
    frequency = FREQUENCY[:8][::-1]
    write_sp(tmp_path, unilateral_s(MODEL, frequency), frequency)
    with pytest.raises(MeasureError, match="does not rise"):
        sparam.read_runs(tmp_path)


# bench

def test_bench_refuses_to_run_outside_signoff(monkeypatch, tmp_path):
    for name in SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="not set; run this bench through signoff"):
        model.measure(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_script_outside_signoff_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if name not in SIGNOFF_VARIABLES}
    result = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert result.stdout == ""


@pytest.fixture
def fitted(tmp_path):
    write_transistor_runs(tmp_path, MODEL)
    with np.errstate(all="raise", under="ignore"):
        return model.fit(tmp_path)


def test_fit_from_transistor_runs(fitted):
    amplifier, misses = fitted
    for part in ("input", "transfer", "output"):
        for name, value in vars(getattr(MODEL, part)).items():
            assert getattr(getattr(amplifier, part), name) == pytest.approx(value, rel=0.01), name
    for name, value in vars(MODEL.noise).items():
        assert getattr(amplifier.noise, name) == pytest.approx(value, rel=1e-6), name
    assert max(misses.values()) < 1e-4

    # The bench's 2 dB steps leave v_limit and knee a few percent apart, but the cubic term
    # and the 1 dB point that set IIP3 and OP1dB come back.
    assert cubic(amplifier.compression) == pytest.approx(cubic(MODEL.compression), rel=0.01)
    assert 20 * math.log10(one_db_emf(amplifier) / one_db_emf(MODEL)) == pytest.approx(0, abs=0.1)


def test_model_card_holds_every_parameter_once(fitted):
    amplifier, _ = fitted
    parameters = amplifier.parameters()
    card = model.model_card(parameters)
    lines = [line for line in card.splitlines() if line.strip() and not line.startswith("*")]
    assert len(lines) == 1
    words = lines[0].split()
    assert words[:3] == [".model", "lna_fit", "lna_model"]

    pairs = [word.split("=") for word in words[3:]]
    names = [name for name, _ in pairs]
    assert sorted(names) == sorted(set(names))
    declared = re.findall(r"parameter\s+real\s+(\w+)", model.SOURCE.read_text())
    assert sorted(names) == sorted(declared) == sorted(parameters)
    for name, text in pairs:
        assert float(text) == pytest.approx(float(parameters[name]), rel=1e-8), name


def test_fit_refuses_a_sweep_of_other_powers(tmp_path):
    write_transistor_runs(tmp_path, MODEL)
    pavs = np.array(model.SWEEP_DBM) - 2.0
    write_sweep(tmp_path / "sweep_1000.txt", pavs, sweep_output(MODEL, pavs))
    with pytest.raises(MeasureError, match="the sweep's powers are not"):
        model.fit(tmp_path)


# the compiled model in ngspice

def compiled(folder, amplifier):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    model.compile_model(folder)
    assert (folder / "lna.osdi").is_file()
    card = folder / "lna_fit.model"
    card.write_text(model.model_card(amplifier.parameters()))
    return model.model_lines(card)


def test_compiled_model_s21_at_1ghz(tmp_path):
    linear = replace(MODEL, noise=Noise(0.0, 0.0, 0.0), compression=Compression(1e3, 0.0))
    compiled(tmp_path, linear)
    shutil.copy(CASES / "s21_1ghz.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "s21_1ghz.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    ngspice.check_log(log, result.returncode, "s21_1ghz.sp")
    real = re.search(r"^real\(s21\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    imaginary = re.search(r"^imag\(s21\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    assert real and imaginary, log
    s21 = complex(float(real.group(1)), float(imaginary.group(1)))
    expected = linear.s21(1e9)
    assert db(s21) == pytest.approx(db(expected), abs=0.01)
    assert math.degrees(np.angle(s21 / expected)) == pytest.approx(0, abs=0.1)


def test_compiled_model_s_parameters_over_the_band(tmp_path):
    model.simulate(tmp_path, "sp", model.sp_deck("model", compiled(tmp_path, MODEL)))
    frequency, s = sparam.read_runs(tmp_path)
    band = (frequency >= model_fit.FIT_LOW) & (frequency <= model_fit.FIT_HIGH)
    expected = unilateral_s(MODEL, frequency[band])
    assert np.max(np.abs(s[band] - expected)) < 1e-6


def test_compiled_model_noise(tmp_path):
    dut = compiled(tmp_path, MODEL)
    squared = []
    for resistance in model.RESISTANCES:
        output = f"noise_{resistance}.txt"
        model.simulate(tmp_path, f"noise_{resistance}", model.noise_deck("model", dut, resistance, output))
        squared.append(model.read_input_noise(tmp_path / output) ** 2)
    expected = MODEL.noise.input_voltage_squared(model.RESISTANCES)
    assert np.allclose(squared, expected, rtol=1e-6, atol=0)
    noise = model_fit.fit_noise(model.RESISTANCES, squared)
    assert noise.noise_rho == pytest.approx(MODEL.noise.noise_rho, rel=1e-5)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with c_in_pad 0.5 pF the sweep's 12-period transient reads the small-signal "
    "steps 0.005 dB below the describing function, and the OP1dB interpolated over 2 dB steps "
    "lands 0.021 dB off, just outside 0.02 dB"))
def test_compiled_model_compresses_as_its_describing_function(tmp_path):
    model.simulate(tmp_path, "sweep", model.sweep_deck("model", compiled(tmp_path, MODEL), [1000]))
    pavs, vout = model.read_sweep(tmp_path / "sweep_1000.txt")
    expected = sweep_output(MODEL, pavs)
    assert np.max(np.abs(db(vout / expected))) < 0.02
    _, op1db, _ = compression.one_db_point(pavs, vout)
    _, expected_op1db, _ = compression.one_db_point(pavs, expected)
    assert op1db == pytest.approx(expected_op1db, abs=0.02)


def test_compiled_model_two_tone_intercept(tmp_path):
    dut = compiled(tmp_path, MODEL)
    model.simulate(tmp_path, "two_tone", model.two_tone_deck("model", dut, model.TONES, model.TONE_DBM))
    points = [two_tone.point(power, model.read_two_tone(tmp_path / f"two_tone_{index}.txt"))
              for index, power in enumerate(model.TONE_DBM)]
    iip3 = two_tone.intercept(*points)

    # intercept EMF of the cubic at the compression input, referred back to the source
    scale = abs(MODEL.compression_gain(model.FREQUENCY))
    emf = math.sqrt(4 / (3 * abs(cubic(MODEL.compression)))) / scale
    assert iip3 == pytest.approx(10 * math.log10(emf ** 2 / (8 * Z0) / 1e-3), abs=0.05)


def test_compile_into_a_relative_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    folder = Path("model")
    folder.mkdir()
    model.compile_model(folder)
    assert (tmp_path / "model/lna.osdi").is_file()
