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
    Attenuator, Collector, Compression, InputNetwork, Model, Noise, OutputNetwork, Transfer)

CASES = ROOT / "tests/cases/model"
Z0 = 50.0
FREQUENCY = np.logspace(6, 10, 161)
NOISE_FREQUENCY = np.array([0.9e9, 1e9, 1.1e9])
TIME = np.arange(round((model.TONE_SETTLE + model.TONE_WINDOW) / model.TONE_STEP) + 1) * model.TONE_STEP
MODEL = Model(InputNetwork(c_in_pad=0.5e-12, c_in_series=22e-12, l_in=2.5e-9, r_in=12.0, g_in=21e-3, c_in=0.9e-12),
              Transfer(gm=0.27, f_high_pass=30e6, f_pole=5e9, q_pole=0.8),
              OutputNetwork(c_out_series=35e-12, g_out=17e-3, c_out=0.7e-12),
              Noise(noise_v=1.2e-18, noise_i=4e-23, noise_rho=-0.45),
              Compression(v_limit=0.07, knee=-0.3),
              Collector(c_col=7e-12, v_swing=0.8, swing_softness=model_fit.SWING_SOFTNESS),
              Attenuator(r_att=40.0, c_att=0.35e-12, g_att_in=7e-3, c_att_in=0.08e-12,
                         g_att_out=9.5e-3, c_att_out=0.05e-12))
LINEAR = replace(MODEL, noise=Noise(0.0, 0.0, 0.0), compression=Compression(1e3, 0.0),
                 collector=Collector(7e-12, 1e3, model_fit.SWING_SOFTNESS))
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def unilateral_s(amplifier, frequency=FREQUENCY, lg=0):
    y11 = Z0 * amplifier.input_admittance(frequency, lg)
    y22 = Z0 * amplifier.output.admittance(frequency)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = (1 - y11) / (1 + y11)
    s[:, 1, 0] = amplifier.s21(frequency, lg)
    s[:, 1, 1] = (1 - y22) / (1 + y22)
    return s


def collector_gain(amplifier, frequency=FREQUENCY):
    """col over V(p1) with port 1 driven, from the model's own equations."""
    transfer = amplifier.transfer
    return (transfer.gm * transfer.pole_pair(frequency)
            * amplifier.collector.impedance(frequency, transfer))


def db(value):
    return 20 * np.log10(np.abs(value))


def cubic(curve):
    return (curve.knee - 1 / 3) / curve.v_limit ** 2


def one_db_emf(amplifier, frequency=model.FREQUENCY, lg=0, small_dbm=None):
    """EMF at 1 dB of compression, against the small-signal gain or the gain at small_dbm."""
    reference = 1.0
    if small_dbm is not None:
        reference = amplifier.describing_function(float(model.emf_of(small_dbm)), frequency, lg)
    return brentq(lambda emf: amplifier.describing_function(emf, frequency, lg) / reference
                  - model_fit.ONE_DB, 1e-4, 10.0, xtol=1e-12)


def sweep_output(amplifier, pavs_dbm, frequency=model.FREQUENCY, lg=0):
    """Fundamental across the 50 ohm load, the linear S21 times the describing function."""
    emf = np.atleast_1d(model.emf_of(pavs_dbm))
    change = np.array([amplifier.describing_function(value, frequency, lg) for value in emf])
    return abs(amplifier.s21(frequency, lg)) / 2 * emf * change


def exact_search(amplifier, mhz, lg=0, small=False):
    """A search as the bench would end it: the small-signal steps and one step at 1 dB."""
    emf = one_db_emf(amplifier, mhz * 1e6, lg, model.SMALL_DBM[0])
    one_db = 10 * math.log10(emf ** 2 / (8 * Z0) / 1e-3)
    powers = [*(model.SMALL_DBM if small else model.SMALL_DBM[:1]), one_db]
    return model.Search(mhz, powers, list(sweep_output(amplifier, powers, mhz * 1e6, lg)))


def input_noise_low_gain(amplifier, resistance, frequency=1e9, temperature=TEMPERATURE):
    """Input noise EMF of the model in low gain, by nodal analysis of rfin and pad.

    Each source is solved for V(x), which alone drives the output, and referred back to
    the source EMF. The source resistor itself is silent.
    """
    s = 2j * np.pi * frequency
    att = amplifier.attenuator
    shunt_in = att.g_att_in + s * att.c_att_in
    series = 1 / att.r_att + s * att.c_att
    shunt_out = att.g_att_out + s * att.c_att_out
    behind = amplifier.input.admittance(frequency)
    matrix = np.array([[1 / resistance + shunt_in + series, -series],
                       [-series, series + shunt_out + behind]])

    def x_of(currents, en=0.0):
        # en from pad to x adds behind * en to the current into pad, and V(x) = V(pad) - en
        rfin, pad = np.linalg.solve(matrix, np.array(currents, dtype=complex) + [0, behind * en])
        return pad - en

    signal = x_of([1 / resistance, 0])
    noise = amplifier.noise
    sources = [
        x_of([1, -1]) * math.sqrt(4 * BOLTZMANN * temperature / att.r_att),
        x_of([1, 0]) * math.sqrt(4 * BOLTZMANN * temperature * att.g_att_in),
        x_of([0, 1]) * math.sqrt(4 * BOLTZMANN * temperature * att.g_att_out),
        x_of([0, -math.sqrt(noise.noise_i) * noise.noise_rho], math.sqrt(noise.noise_v)),
        x_of([0, -math.sqrt(noise.noise_i * (1 - noise.noise_rho ** 2))]),
    ]
    return math.sqrt(sum(abs(value) ** 2 for value in sources)) / abs(signal)


# files as the decks write them

def write_sp(folder, s, frequency=FREQUENCY, col=None):
    # port voltages with a 1 V EMF behind 50 ohm
    run1 = {"frequency": frequency, "v(p1)": (s[:, 0, 0] + 1) / 2, "v(p2)": s[:, 1, 0] / 2}
    if col is not None:
        run1["v(xdut.col)"] = col * run1["v(p1)"]
    spicedata.write(folder / "sp1.txt", run1)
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
    """The runs that fit() reads, and the searches it takes, from the model's equations."""
    write_sp(folder, unilateral_s(amplifier), col=collector_gain(amplifier))
    (folder / model.LOW_GAIN).mkdir(exist_ok=True)
    write_sp(folder / model.LOW_GAIN, unilateral_s(amplifier, lg=1))
    for resistance in model.RESISTANCES:
        inoise = math.sqrt(amplifier.noise.input_voltage_squared(resistance))
        write_noise(folder / f"noise_{resistance}.txt", np.full(3, inoise))
    return {(lg, mhz): exact_search(amplifier, mhz, lg, small=(lg, mhz) == (0, model.MAIN_MHZ))
            for lg in (0, 1) for mhz in model.SEARCH_MHZ}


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
    searches = write_transistor_runs(tmp_path, MODEL)
    with np.errstate(all="raise", under="ignore"):
        return model.fit(tmp_path, searches)


def test_fit_from_transistor_runs(fitted):
    amplifier, misses = fitted
    for part in ("input", "transfer", "output", "attenuator"):
        for name, value in vars(getattr(MODEL, part)).items():
            assert getattr(getattr(amplifier, part), name) == pytest.approx(value, rel=0.01), name
    for name, value in vars(MODEL.noise).items():
        assert getattr(amplifier.noise, name) == pytest.approx(value, rel=1e-6), name
    for name, value in vars(MODEL.collector).items():
        assert getattr(amplifier.collector, name) == pytest.approx(value, rel=0.01), name
    assert max(misses.values()) < 1e-4

    # Six small-signal steps leave v_limit and knee a little apart, but the cubic term and the
    # 1 dB points that set IIP3 and OP1dB come back.
    assert cubic(amplifier.compression) == pytest.approx(cubic(MODEL.compression), rel=0.01)
    for lg in (0, 1):
        for mhz in model.SEARCH_MHZ:
            miss = 20 * math.log10(one_db_emf(amplifier, mhz * 1e6, lg) / one_db_emf(MODEL, mhz * 1e6, lg))
            assert miss == pytest.approx(0, abs=0.05), (lg, mhz)


def test_fit_takes_the_attenuator_from_the_low_gain_run(tmp_path):
    # another worker's loss: the fit must follow the run, not a constant
    heavier = replace(MODEL, attenuator=replace(MODEL.attenuator, r_att=70.0, g_att_in=12e-3, g_att_out=14e-3))
    amplifier, _ = model.fit(tmp_path, write_transistor_runs(tmp_path, heavier))
    for name, value in vars(heavier.attenuator).items():
        assert getattr(amplifier.attenuator, name) == pytest.approx(value, rel=0.01), name
    assert db(amplifier.s21(1e9, 1)) == pytest.approx(db(heavier.s21(1e9, 1)), abs=0.01)


def test_model_card_holds_every_parameter_once_in_each_state(fitted):
    amplifier, _ = fitted
    card = model.model_card(amplifier)
    lines = [line for line in card.splitlines() if line.strip() and not line.startswith("*")]
    assert len(lines) == 2
    declared = re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", model.SOURCE.read_text())
    for lg, line in enumerate(lines):
        words = line.split()
        assert words[:3] == [".model", model.model_name(lg), "lna_model"]
        parameters = amplifier.parameters(lg)
        pairs = [word.split("=") for word in words[3:]]
        names = [name for name, _ in pairs]
        assert sorted(names) == sorted(set(names))
        assert sorted(names) == sorted(declared) == sorted(parameters)
        for name, text in pairs:
            assert float(text) == pytest.approx(float(parameters[name]), rel=1e-8), name
        assert dict(pairs)["lg"] == str(lg)


def test_fit_refuses_a_search_without_the_small_signal_steps(tmp_path):
    searches = write_transistor_runs(tmp_path, MODEL)
    searches[(0, model.MAIN_MHZ)] = exact_search(MODEL, model.MAIN_MHZ)
    with pytest.raises(MeasureError, match="has no step at -38 dBm"):
        model.fit(tmp_path, searches)


def test_fit_refuses_a_high_gain_run_without_the_collector(tmp_path):
    searches = write_transistor_runs(tmp_path, MODEL)
    write_sp(tmp_path, unilateral_s(MODEL))
    with pytest.raises(MeasureError, match="no column 'v\\(xdut.col\\)'"):
        model.fit(tmp_path, searches)


# the OP1dB search

def run_search(amplifier, mhz, lg, start):
    """The bench's rounds, with the describing function in place of ngspice."""
    search = model.Search(mhz)
    pending = [model.SMALL_DBM[0], start]
    for _ in range(model.SEARCH_STEPS):
        for power in pending:
            search.powers.append(power)
            search.vout.append(float(sweep_output(amplifier, power, mhz * 1e6, lg)[0]))
        if search.converged():
            return search
        pending = [search.next_power()]
    raise AssertionError(f"no convergence at {mhz} MHz from {start} dBm")


@pytest.mark.parametrize("offset", [-8.0, -3.0, 0.5, 4.0])
@pytest.mark.parametrize("lg", [0, 1])
@pytest.mark.parametrize("mhz", model.SEARCH_MHZ)
def test_search_finds_the_1db_point(mhz, lg, offset):
    exact = exact_search(MODEL, mhz, lg)
    search = run_search(MODEL, mhz, lg, exact.powers[-1] + offset)
    assert search.one_db_dbm() == pytest.approx(exact.powers[-1], abs=0.02)
    assert search.op1db_dbm() == pytest.approx(exact.op1db_dbm(), abs=0.02)
    assert len(search.powers) <= 6


def test_search_that_never_comes_near_1db():
    search = model.Search(1000, [-40.0, -20.0], [0.1, 0.1 * 10 ** (20 / 20) * 10 ** (-0.5 / 20)])
    assert not search.converged()
    with pytest.raises(MeasureError, match="no step within 0.03 dB of 1 dB compression"):
        search.one_db_dbm()


def test_search_refuses_a_small_signal_step_near_the_1db_point():
    search = model.Search(1000, [-40.0, -35.0], [0.1, 0.1 * 10 ** (5 / 20) * 10 ** (-1 / 20)])
    with pytest.raises(MeasureError, match="less than 10 dB below the 1 dB point"):
        search.one_db_dbm()


def test_read_search_refuses_other_steps(tmp_path):
    spicedata.write(tmp_path / "search.txt", {"point": np.arange(2), "megahertz": [150, 1000],
                                              "pavs_dbm": [-40, -20], "vout_peak": [0.01, 0.05]})
    assert np.allclose(model.read_search(tmp_path / "search.txt", [(150, -40), (1000, -20)]), [0.01, 0.05])
    with pytest.raises(MeasureError, match="not the ones the search asked for"):
        model.read_search(tmp_path / "search.txt", [(150, -40), (1000, -21)])
    with pytest.raises(MeasureError, match="not the ones the search asked for"):
        model.read_search(tmp_path / "search.txt", [(150, -40)])


# the compiled model in ngspice

def compiled(folder, amplifier, lg=0):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    model.compile_model(folder)
    assert (folder / "lna.osdi").is_file()
    card = folder / "lna_fit.model"
    card.write_text(model.model_card(amplifier))
    return model.model_lines(card, lg)


@pytest.mark.parametrize("lg", [0, 1])
def test_compiled_model_s21_at_1ghz(tmp_path, lg):
    compiled(tmp_path, LINEAR)
    deck = (CASES / "s21_1ghz.sp").read_text()
    (tmp_path / "s21_1ghz.sp").write_text(deck.replace("0 lna_fit\n", f"0 {model.model_name(lg)}\n"))
    result = subprocess.run(["ngspice", "-b", "s21_1ghz.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    ngspice.check_log(log, result.returncode, "s21_1ghz.sp")
    real = re.search(r"^real\(s21\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    imaginary = re.search(r"^imag\(s21\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    assert real and imaginary, log
    s21 = complex(float(real.group(1)), float(imaginary.group(1)))
    expected = LINEAR.s21(1e9, lg)
    assert db(s21) == pytest.approx(db(expected), abs=0.01)
    assert math.degrees(np.angle(s21 / expected)) == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("lg", [0, 1])
def test_compiled_model_s_parameters_over_the_band(tmp_path, lg):
    model.simulate(tmp_path, "sp", model.sp_deck("model", compiled(tmp_path, MODEL, lg)))
    frequency, s = sparam.read_runs(tmp_path)
    band = (frequency >= model_fit.FIT_LOW) & (frequency <= model_fit.FIT_HIGH)
    expected = unilateral_s(MODEL, frequency[band], lg)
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


@pytest.mark.parametrize("resistance", [25, 50, 200])
def test_compiled_model_noise_in_low_gain(tmp_path, resistance):
    dut = compiled(tmp_path, MODEL, lg=1)
    model.simulate(tmp_path, "noise", model.noise_deck("model", dut, resistance, "noise.txt"))
    inoise = model.read_input_noise(tmp_path / "noise.txt")
    assert inoise == pytest.approx(input_noise_low_gain(MODEL, resistance), rel=1e-5)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the sweep's 12-period transient reads the small-signal steps 0.005 dB below "
    "the describing function, and the steps from -20 dBm up lie further below it, by up to "
    "0.141 dB at -6 dBm, outside 0.02 dB, because the current limit's harmonics reach the "
    "collector's rounded swing limit and the describing function leaves them out; OP1dB lands "
    "0.069 dB off"))
def test_compiled_model_compresses_as_its_describing_function(tmp_path):
    model.simulate(tmp_path, "sweep", model.sweep_deck("model", compiled(tmp_path, MODEL), [1000]))
    pavs, vout = model.read_sweep(tmp_path / "sweep_1000.txt")
    expected = sweep_output(MODEL, pavs)
    assert np.max(np.abs(db(vout / expected))) < 0.02
    _, op1db, _ = compression.one_db_point(pavs, vout)
    _, expected_op1db, _ = compression.one_db_point(pavs, expected)
    assert op1db == pytest.approx(expected_op1db, abs=0.02)


@pytest.mark.parametrize("lg", [0, 1])
def test_compiled_model_search_against_its_describing_function(tmp_path, lg):
    """Both limits at the four frequencies; the harmonics that the cascade leaves out cost a little."""
    dut = compiled(tmp_path, MODEL, lg)
    exact = {mhz: exact_search(MODEL, mhz, lg) for mhz in model.SEARCH_MHZ}
    starts = {mhz: search.powers[-1] for mhz, search in exact.items()}
    found = model.search_one_db(tmp_path, "search", dut, starts)
    for mhz, search in found.items():
        assert search.op1db_dbm() == pytest.approx(exact[mhz].op1db_dbm(), abs=0.1), mhz


@pytest.mark.parametrize("lg", [0, 1])
def test_compiled_model_two_tone_intercept(tmp_path, lg):
    dut = compiled(tmp_path, MODEL, lg)
    powers = model.TONE_LG_DBM if lg else model.TONE_DBM
    model.simulate(tmp_path, "two_tone", model.two_tone_deck("model", dut, model.TONES, powers))
    points = [two_tone.point(power, model.read_two_tone(tmp_path / f"two_tone_{index}.txt"))
              for index, power in enumerate(powers)]
    iip3 = two_tone.intercept(*points)

    # intercept EMF of both limits' cubic at the compression input, referred back to the source
    scale = abs(MODEL.compression_gain(model.FREQUENCY, lg))
    emf = math.sqrt(4 / (3 * abs(MODEL.cubic(model.FREQUENCY)))) / scale
    assert iip3 == pytest.approx(10 * math.log10(emf ** 2 / (8 * Z0) / 1e-3), abs=0.05)


def test_compile_into_a_relative_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    folder = Path("model")
    folder.mkdir()
    model.compile_model(folder)
    assert (tmp_path / "model/lna.osdi").is_file()


def test_corner_temperature_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.option seed=1\n.temp -40\n.param vdd=1.8\n")
    assert model.corner_temperature(header) == -40
    header.write_text("* no temperature\n.param vdd=1.8\n")
    with pytest.raises(MeasureError, match="0 .temp lines"):
        model.corner_temperature(header)


def test_compiled_model_noise_in_low_gain_follows_the_temperature(tmp_path):
    dut = compiled(tmp_path, MODEL, lg=1)
    card = Path(dut[3].split()[1])
    cold = model.model_lines(card, 1, -40)
    model.simulate(tmp_path, "noise", model.noise_deck("model", cold, 50, "noise.txt"))
    inoise = model.read_input_noise(tmp_path / "noise.txt")
    assert inoise == pytest.approx(input_noise_low_gain(MODEL, 50, temperature=233.15), rel=1e-5)
