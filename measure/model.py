"""The Verilog-A model's bench: transistor runs, fit, compile, model runs, comparison.

This is a short script that types out ngspice decks. The transistor decks include the corner's
header and the cells that sign-off supplies, and the model decks load model/lna.va as compiled
by OpenVAF in the run's own folder.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, model_fit, ngspice, noise, sparam, spicedata, two_tone
from measure.compression import one_db_point

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells/lna.spice"
SOURCE = ROOT / "model/lna.va"
MODEL_NAME = "lna_fit"

FREQUENCY = 1e9
RESISTANCES = (25, 50, 100, 200)
SWEEP_DBM = [-40 + 2 * step for step in range(18)]
TONES = (998e6, 1002e6)
TONE_DBM = (-50, -40)
TONE_SETTLE = 100e-9
TONE_WINDOW = 500e-9
TONE_STEP = 5e-12


# decks

def transistor_lines(header, cells):
    return [f".include {header}", f".include {cells}", f".include {TOP}",
            "vsup vdd 0 dc {vdd}", "xdut p1 p2 vdd 0 vdd 0 lna"]


def model_lines(card):
    return [".control", "pre_osdi lna.osdi", ".endc", f".include {Path(card).resolve()}",
            f"ndut p1 p2 0 {MODEL_NAME}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, ".endc", ".end"]


def sp_deck(title, dut):
    return "\n".join([
        f"horizon-lna {title}: two-port S-parameters, 50 ohm ports",
        *dut,
        "vport1 src1 0 dc 0 ac 1", "rport1 src1 p1 50",
        "vport2 src2 0 dc 0 ac 0", "rport2 src2 p2 50",
        *control(["ac dec 40 1meg 10g", "wrdata sp1.txt v(p1) v(p2)",
                  "alter vport1 acmag=0", "alter vport2 acmag=1",
                  "ac dec 40 1meg 10g", "wrdata sp2.txt v(p1) v(p2)"]),
    ]) + "\n"


def noise_deck(title, dut, resistance, output):
    """Noise of the amplifier alone: both port resistors are silent."""
    return "\n".join([
        f"horizon-lna {title}: input noise from a {resistance} ohm source",
        *dut,
        "vsrc src 0 dc 0 ac 1", f"rsrc src p1 {resistance} noisy=0",
        "rload p2 0 50 noisy=0",
        *control(["noise v(p2) vsrc lin 3 0.9g 1.1g", "setplot noise1",
                  f"wrdata {output} inoise_spectrum"]),
    ]) + "\n"


def sweep_deck(title, dut, megahertz):
    """Available power swept at each frequency, 12 periods a step, fundamental of the last 4."""
    lines = []
    for mhz in megahertz:
        lines += [
            "setplot const",
            f"let sweep_power = vector({len(SWEEP_DBM)})*2 + {SWEEP_DBM[0]}",
            f"let sweep_peak = vector({len(SWEEP_DBM)})",
            "let sweep_index = 0",
            f"let frequency = {mhz}e6",
            "let period = 1/frequency",
            f"while sweep_index < {len(SWEEP_DBM)}",
            "  let emf = 2*sqrt(2*50*1e-3*10^(const.sweep_power[const.sweep_index]/10))",
            "  alter @vsrc[sin] = [ 0 $&emf $&frequency ]",
            "  let tstep = const.period/40",
            "  let tstop = 12*const.period",
            "  tran $&tstep $&tstop",
            "  let phase = 2*pi*const.frequency*time",
            "  let in_phase = v(p2)*cos(phase)",
            "  let quadrature = v(p2)*sin(phase)",
            "  let window_start = 8*const.period",
            "  meas tran fourier_cos integ in_phase from=$&window_start to=$&tstop",
            "  meas tran fourier_sin integ quadrature from=$&window_start to=$&tstop",
            "  let const.sweep_peak[const.sweep_index] = 2/(4*const.period)*sqrt(fourier_cos^2 + fourier_sin^2)",
            "  let const.sweep_index = const.sweep_index + 1",
            "  destroy",
            "end",
            "setplot new",
            f"let step = vector({len(SWEEP_DBM)})",
            "setscale step",
            "let pavs_dbm = const.sweep_power",
            "let vout_peak = const.sweep_peak",
            f"wrdata sweep_{mhz}.txt pavs_dbm vout_peak",
            "destroy",
        ]
    return "\n".join([
        f"horizon-lna {title}: output compression, swept available power",
        *dut,
        "vsrc src 0 dc 0 sin(0 1m 1g)", "rsrc src p1 50", "rload p2 0 50",
        *control(lines),
    ]) + "\n"


def two_tone_deck(title, dut, tones, powers_dbm, output="two_tone"):
    """Two equal tones from 50 ohm, written on a uniform time grid for the tone DFT."""
    low, high = tones
    lines = []
    for index, power in enumerate(powers_dbm):
        emf = emf_of(power)
        lines += [
            f"alter @vtone1[sin] = [ 0 {emf:.9g} {low:.9g} ]",
            f"alter @vtone2[sin] = [ 0 {emf:.9g} {high:.9g} ]",
            f"tran {TONE_STEP:g} {TONE_SETTLE + TONE_WINDOW:g} 0 {TONE_STEP:g}",
            "linearize v(p2)",
            f"wrdata {output}_{index}.txt v(p2)",
        ]
    return "\n".join([
        f"horizon-lna {title}: two tones at {low / 1e6:g} and {high / 1e6:g} MHz",
        *dut,
        ".options reltol=1e-9 abstol=1e-15 vntol=1e-12",
        f"vtone1 src mid dc 0 sin(0 1m {low:g})", f"vtone2 mid 0 dc 0 sin(0 1m {high:g})",
        "rsrc src p1 50", "rload p2 0 50",
        *control(lines),
    ]) + "\n"


def model_card(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"* fitted by measure/model.py\n.model {MODEL_NAME} lna_model {values}\n"


def compile_model(folder):
    folder = Path(folder).resolve()
    target = folder / "lna.osdi"
    target.unlink(missing_ok=True)
    log_path = folder / "openvaf.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name} (exit {result.returncode}), "
                           f"see {log_path}")


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    ngspice.run(deck, folder)


# readers

def read_input_noise(path, frequency=FREQUENCY):
    data = spicedata.read(path, ["inoise_spectrum"])
    points = spicedata.scale(data)
    index = int(np.argmin(np.abs(points - frequency)))
    if abs(points[index] / frequency - 1) > 1e-6:
        raise MeasureError(f"{path}: no noise point at {frequency:.6g} Hz")
    return float(data["inoise_spectrum"][index])


def read_sweep(path):
    data = spicedata.read(path, ["pavs_dbm", "vout_peak"])
    if len(data["pavs_dbm"]) != len(SWEEP_DBM) or not np.allclose(data["pavs_dbm"], SWEEP_DBM):
        raise MeasureError(f"{path}: the sweep's powers are not {SWEEP_DBM[0]} to {SWEEP_DBM[-1]} dBm")
    return data["pavs_dbm"], data["vout_peak"]


def read_two_tone(path, tones=TONES):
    data = spicedata.read(path, ["v(p2)"])
    time = spicedata.scale(data)
    amplitudes = two_tone.tone_amplitudes(time, data["v(p2)"], two_tone.products(*tones),
                                          TONE_SETTLE, TONE_WINDOW)
    return amplitudes


def emf_of(pavs_dbm):
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(pavs_dbm) / 10))


# bench

def fit(transistors):
    """Model from the transistor runs' folder."""
    frequency, s = sparam.read_runs(transistors)
    y = model_fit.y_from_s(s)
    input_network, input_miss = model_fit.fit_input(frequency, y[:, 0, 0])
    output_network, output_miss = model_fit.fit_output(frequency, y[:, 1, 1])
    transfer, transfer_miss = model_fit.fit_transfer(frequency, y[:, 1, 0], output_network)

    squared = [read_input_noise(transistors / f"noise_{resistance}.txt") ** 2
               for resistance in RESISTANCES]
    noise_sources = model_fit.fit_noise(RESISTANCES, squared)

    pavs, vout = read_sweep(transistors / "sweep_1000.txt")
    emf = emf_of(pavs)
    change, cubic = model_fit.gain_change_db(emf, vout)
    one_db = model_fit.one_db_emf(emf, change)
    partial = model_fit.Model(input_network, transfer, output_network, noise_sources, None)
    scale = abs(partial.compression_gain(FREQUENCY))
    compression = model_fit.fit_compression(cubic, one_db, scale)

    model = model_fit.Model(input_network, transfer, output_network, noise_sources, compression)
    misses = {"input_fit_miss_pct": 100 * input_miss, "transfer_fit_miss_pct": 100 * transfer_miss,
              "output_fit_miss_pct": 100 * output_miss}
    return model, misses


def measure(folder):
    header, cells = ngspice.signoff_inputs()
    for path in (TOP, SOURCE):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")

    transistors = folder / "transistors"
    behavioural = folder / "model"
    for place in (transistors, behavioural):
        place.mkdir(exist_ok=True)
        for old in place.glob("*.txt"):
            old.unlink()

    # transistors
    dut = transistor_lines(header, cells)
    simulate(transistors, "sp", sp_deck("transistors", dut))
    for resistance in RESISTANCES:
        simulate(transistors, f"noise_{resistance}",
                 noise_deck("transistors", dut, resistance, f"noise_{resistance}.txt"))
    simulate(transistors, "sweep", sweep_deck("transistors", dut, [1000]))

    # fit and compile
    model, figures = fit(transistors)
    card = behavioural / "lna_fit.model"
    card.write_text(model_card(model.parameters()))
    compile_model(behavioural)

    # model
    dut = model_lines(card)
    simulate(behavioural, "sp", sp_deck("model", dut))
    simulate(behavioural, "noise", noise_deck("model", dut, 50, "noise_50.txt"))
    simulate(behavioural, "sweep", sweep_deck("model", dut, [1000]))
    simulate(behavioural, "two_tone", two_tone_deck("model", dut, TONES, TONE_DBM))

    # comparison at 1 GHz
    results = {}
    for name, place in (("transistor", transistors), ("model", behavioural)):
        frequency, s = sparam.read_runs(place)
        s21 = model_fit.at(frequency, s[:, 1, 0], FREQUENCY)
        nf = noise.figure_db(noise.noise_factor(read_input_noise(place / "noise_50.txt")))
        _, op1db, _ = one_db_point(*read_sweep(place / "sweep_1000.txt"))
        results[name] = {"s21": s21, "s11_db": float(sparam.db(model_fit.at(frequency, s[:, 0, 0], FREQUENCY))),
                         "nf_db": float(nf), "op1db_dbm": float(op1db)}

    points = [two_tone.point(power, read_two_tone(behavioural / f"two_tone_{index}.txt"))
              for index, power in enumerate(TONE_DBM)]
    iip3 = two_tone.intercept(*points)

    model_s21, transistor_s21 = results["model"]["s21"], results["transistor"]["s21"]
    figures.update({
        "s21_error_db": abs(float(sparam.db(model_s21) - sparam.db(transistor_s21))),
        "s21_phase_error_deg": float(np.degrees(np.angle(model_s21 / transistor_s21))),
        "s21_db": float(sparam.db(model_s21)),
        "transistor_s21_db": float(sparam.db(transistor_s21)),
        "iip3_dbm": iip3,
        "oip3_dbm": iip3 + float(sparam.db(model_s21)),
    })
    for key in ("s11_db", "nf_db", "op1db_dbm"):
        figures[key] = results["model"][key]
        figures[f"transistor_{key}"] = results["transistor"][key]
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "model"))
