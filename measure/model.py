"""The Verilog-A model's bench: transistor runs, fit, compile, model runs, comparison.

This is a short script that types out ngspice decks. The transistor decks include the corner's
header and the cells that sign-off supplies, and the model decks load model/lna.va as compiled
by OpenVAF in the run's own folder.
"""

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, model_fit, ngspice, noise, sparam, spicedata, two_tone
from measure.compression import output_dbm

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells/lna.spice"
SOURCE = ROOT / "model/lna.va"
MODEL_NAME = "lna_fit"

LOW_GAIN = "low_gain"

FREQUENCY = 1e9
MAIN_MHZ = 1000
LOW_BAND_MHZ = 150
RESISTANCES = (25, 50, 100, 200)
SWEEP_DBM = [-40 + 2 * step for step in range(18)]
TONES = (998e6, 1002e6)
TONE_DBM = (-50, -40)
TONE_LG_DBM = (-40, -30)
TONE_SETTLE = 100e-9
TONE_WINDOW = 500e-9
TONE_STEP = 5e-12

# OP1dB search, the p1db bench's 12-period step at a few powers found by secant
SEARCH_MHZ = (150, 500, 1000, 2000)
SEARCH_LABELS = {150: "0g15", 500: "0g5", 1000: "1g", 2000: "2g"}
SMALL_DBM = [-40, -38, -36, -34, -32, -30]
FIRST_OP1DB_DBM = -3.0
SEARCH_TOLERANCE_DB = 0.03
SEARCH_STEPS = 6
SEARCH_SLOPE = 0.17
SEARCH_STEP_DB = 8.0
SMALL_MARGIN_DB = 10.0


# decks

def transistor_lines(header, cells, lg=0):
    return [f".include {header}", f".include {cells}", f".include {TOP}",
            "vsup vdd 0 dc {vdd}", f".param en=1 lg={lg}", "ben en 0 v={en}*v(vdd)",
            "blg lg 0 v={lg}*v(vdd)", "xdut p1 p2 vdd 0 en lg lna"]


def model_name(lg=0):
    return f"{MODEL_NAME}_lg" if lg else MODEL_NAME


def model_lines(card, lg=0, temperature=None):
    """The compiled model from the card's folder, in the gain state lg.

    The attenuator's thermal noise follows the simulator's temperature, so the bench runs
    the model at its corner's.
    """
    card = Path(card).resolve()
    lines = [".control", f"pre_osdi {card.parent / 'lna.osdi'}", ".endc", f".include {card}",
             f"ndut p1 p2 0 {model_name(lg)}"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    return lines


def corner_temperature(header):
    """The .temp of the corner's header, in degrees Celsius."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{header}: {len(found)} .temp lines, where the model's runs need one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{header}: .temp {found[0]} is not a number") from None


# SPARSE 1.3 orders the amplifier's matrix with heavy fill-in at 85 C: at ss_hot each DC operating
# point took one to two minutes against seconds with KLU, and each power step of a sweep starts
# from one. KLU does not serve .noise, and at tt it lost the DC operating point of some of the sp
# bench's mismatch samples, so it runs above 50 C only, and never in a noise deck. A deck of the
# model alone may have no .temp, and then no temp variable either.
HOT_SOLVER = ["if $?temp", "  if $temp > 50", "    option klu", "  end", "end"]


def control(lines, hot_solver=True):
    return [".control", "set num_threads=1", *(HOT_SOLVER if hot_solver else []),
            "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def sp_deck(title, dut, probes=()):
    return "\n".join([
        f"horizon-lna {title}: two-port S-parameters, 50 ohm ports",
        *dut,
        "vport1 src1 0 dc 0 ac 1", "rport1 src1 p1 50",
        "vport2 src2 0 dc 0 ac 0", "rport2 src2 p2 50",
        *control(["ac dec 40 1meg 10g", " ".join(["wrdata sp1.txt v(p1) v(p2)", *probes]),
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
                  f"wrdata {output} inoise_spectrum"], hot_solver=False),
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


def search_deck(title, dut, points, output):
    """One 12-period step at each (MHz, available dBm), the fundamental of the last 4."""
    lines = ["setplot const"]
    for name in ("search_megahertz", "search_power", "search_peak"):
        lines.append(f"let {name} = vector({len(points)})")
    for index, (mhz, power) in enumerate(points):
        frequency = mhz * 1e6
        period = 1 / frequency
        step = period / 40
        # at 150 MHz the largest step is held at a hundredth of a period, as in the p1db bench
        largest = period / 100 if mhz <= 150 else step
        lines += [
            f"alter @vsrc[sin] = [ 0 {emf_of(power):.9g} {frequency:.9g} ]",
            f"tran {step:.9g} {12 * period:.9g} 0 {largest:.9g}",
            f"let phase = 2*pi*{frequency:.9g}*time",
            "let in_phase = v(p2)*cos(phase)",
            "let quadrature = v(p2)*sin(phase)",
            f"meas tran fourier_cos integ in_phase from={8 * period:.9g} to={12 * period:.9g}",
            f"meas tran fourier_sin integ quadrature from={8 * period:.9g} to={12 * period:.9g}",
            f"let const.search_peak[{index}] = {2 / (4 * period):.9g}*sqrt(fourier_cos^2 + fourier_sin^2)",
            f"let const.search_megahertz[{index}] = {mhz:g}",
            f"let const.search_power[{index}] = {power:.6f}",
            "destroy",
        ]
    lines += [
        "setplot new",
        f"let point = vector({len(points)})",
        "setscale point",
        "let megahertz = const.search_megahertz",
        "let pavs_dbm = const.search_power",
        "let vout_peak = const.search_peak",
        f"wrdata {output} megahertz pavs_dbm vout_peak",
    ]
    return "\n".join([
        f"horizon-lna {title}: output compression at a few available powers",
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


def model_card(model):
    """One card for each gain state."""
    lines = ["* fitted by measure/model.py"]
    for lg in (0, 1):
        values = " ".join(f"{name}={value:.9g}" for name, value in model.parameters(lg).items())
        lines.append(f".model {model_name(lg)} lna_model {values}")
    return "\n".join(lines) + "\n"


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


def read_search(path, points):
    """The fundamental at each of points, after checking that the file holds exactly them."""
    data = spicedata.read(path, ["megahertz", "pavs_dbm", "vout_peak"])
    expected = np.array(points, dtype=float).reshape(-1, 2)
    if len(data["megahertz"]) != len(expected) or not (
            np.allclose(data["megahertz"], expected[:, 0])
            and np.allclose(data["pavs_dbm"], expected[:, 1], atol=1e-5)):
        raise MeasureError(f"{path}: the steps are not the ones the search asked for")
    return data["vout_peak"]


def read_collector(folder):
    """col over V(p1) in the run that drives port 1."""
    data = spicedata.read(Path(folder) / "sp1.txt", ["v(p1)", "v(xdut.col)"])
    return spicedata.scale(data), data["v(xdut.col)"] / data["v(p1)"]


def emf_of(pavs_dbm):
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(pavs_dbm) / 10))


# OP1dB search

@dataclass
class Search:
    """Steps at one frequency: the first is small-signal, the rest close in on 1 dB."""
    megahertz: int
    powers: list = field(default_factory=list)
    vout: list = field(default_factory=list)

    def gains(self):
        return output_dbm(self.vout) - np.asarray(self.powers)

    def small_signal_db(self):
        return float(self.gains()[0])

    def changes(self):
        return self.gains()[1:] - self.gains()[0]

    def nearest(self):
        """Indices of the compression steps, nearest to 1 dB first."""
        return np.argsort(np.abs(np.log10(np.maximum(-self.changes(), 1e-4))))

    def converged(self):
        return len(self.powers) > 1 and np.min(np.abs(self.changes() + 1)) <= SEARCH_TOLERANCE_DB

    def next_power(self):
        """Secant on log10 of the gain drop against power, SEARCH_SLOPE until there are two."""
        powers = np.asarray(self.powers[1:], dtype=float)
        drops = np.log10(np.maximum(-self.changes(), 1e-4))
        order = self.nearest()
        best = order[0]
        slope = SEARCH_SLOPE
        if len(order) > 1:
            other = order[1]
            if powers[other] != powers[best]:
                secant = (drops[other] - drops[best]) / (powers[other] - powers[best])
                if secant > 0.2 * SEARCH_SLOPE:
                    slope = secant
        step = float(np.clip(-drops[best] / slope, -SEARCH_STEP_DB, SEARCH_STEP_DB))
        return float(powers[best] + step)

    def one_db_dbm(self):
        """Available power at 1 dB of compression, from the two steps nearest to it."""
        if not self.converged():
            raise MeasureError(f"the {self.megahertz} MHz search has no step within "
                               f"{SEARCH_TOLERANCE_DB} dB of 1 dB compression")
        if len(self.powers) > 2:
            answer = self.next_power()
        else:
            answer = self.powers[1] - np.log10(-self.changes()[0]) / SEARCH_SLOPE
        if answer - self.powers[0] < SMALL_MARGIN_DB:
            raise MeasureError(f"the {self.megahertz} MHz search's small-signal step at "
                               f"{self.powers[0]:g} dBm lies less than {SMALL_MARGIN_DB:g} dB "
                               f"below the 1 dB point ({answer:.2f} dBm)")
        return float(answer)

    def op1db_dbm(self):
        return self.one_db_dbm() + self.small_signal_db() - 1

    def steps_at(self, powers):
        """The fundamental at each of powers, which the search must have run."""
        found = []
        for power in powers:
            index = [i for i, value in enumerate(self.powers) if abs(value - power) < 1e-6]
            if not index:
                raise MeasureError(f"the {self.megahertz} MHz search has no step at {power:g} dBm")
            found.append(self.vout[index[0]])
        return np.array(found)


def search_one_db(folder, name, dut, starts, small=()):
    """A search at each frequency of starts (MHz to the first compression step's dBm).

    Every search begins with a small-signal step at SMALL_DBM[0], and the frequencies in
    small run every step of SMALL_DBM, for the fit's cubic term. Each round is one ngspice run.
    """
    searches = {mhz: Search(mhz) for mhz in starts}
    pending = {mhz: [*(SMALL_DBM if mhz in small else SMALL_DBM[:1]), start]
               for mhz, start in starts.items()}
    for round_index in range(SEARCH_STEPS):
        points = [(mhz, power) for mhz, powers in pending.items() for power in powers]
        output = f"{name}_{round_index}.txt"
        simulate(folder, f"{name}_{round_index}", search_deck(name, dut, points, output))
        for (mhz, power), vout in zip(points, read_search(folder / output, points)):
            searches[mhz].powers.append(power)
            searches[mhz].vout.append(float(vout))
        pending = {}
        for mhz, search in searches.items():
            if search.converged():
                continue
            power = search.next_power()
            if min(abs(power - value) for value in search.powers) < 1e-3:
                raise MeasureError(f"{name}: the {mhz} MHz search repeats {power:.3f} dBm")
            pending[mhz] = [power]
        if not pending:
            return searches
    raise MeasureError(f"{name}: the search at {', '.join(f'{mhz:g}' for mhz in pending)} MHz does "
                       f"not come within {SEARCH_TOLERANCE_DB} dB of 1 dB in {SEARCH_STEPS} rounds")


def transducer_gain_db(frequency, s, points):
    """|S21| in dB at each of points, interpolated in log frequency."""
    return np.interp(np.log(points), np.log(frequency), sparam.db(s[:, 1, 0]))


# bench

def fit(transistors, searches):
    """Model from the transistor runs' folder and their OP1dB searches, keyed (lg, MHz)."""
    frequency, s = sparam.read_runs(transistors)
    y = model_fit.y_from_s(s)
    input_network, input_miss = model_fit.fit_input(frequency, y[:, 0, 0])
    output_network, output_miss = model_fit.fit_output(frequency, y[:, 1, 1])
    transfer, transfer_miss = model_fit.fit_transfer(frequency, y[:, 1, 0], output_network)

    squared = [read_input_noise(transistors / f"noise_{resistance}.txt") ** 2
               for resistance in RESISTANCES]
    noise_sources = model_fit.fit_noise(RESISTANCES, squared)

    col_frequency, col_gain = read_collector(transistors)
    c_col = model_fit.fit_collector(col_frequency, col_gain, transfer)
    collector = model_fit.Collector(c_col, model_fit.SWING_RANGE[1], model_fit.SWING_SOFTNESS)
    partial = model_fit.Model(input_network, transfer, output_network, noise_sources, None, collector)

    low_frequency, low_s = sparam.read_runs(transistors / LOW_GAIN)
    attenuator, attenuator_miss = model_fit.fit_attenuator(low_frequency, model_fit.y_from_s(low_s),
                                                           partial)

    main = searches[(0, MAIN_MHZ)]
    _, cubic = model_fit.gain_change_db(emf_of(SMALL_DBM), main.steps_at(SMALL_DBM))
    low_band = searches[(0, LOW_BAND_MHZ)]
    compression, collector = model_fit.fit_limits(
        partial, cubic, (FREQUENCY, float(emf_of(main.one_db_dbm()))),
        (LOW_BAND_MHZ * 1e6, float(emf_of(low_band.one_db_dbm()))), float(emf_of(SMALL_DBM[0])))

    model = model_fit.Model(input_network, transfer, output_network, noise_sources, compression,
                            collector, attenuator)
    misses = {"input_fit_miss_pct": 100 * input_miss, "transfer_fit_miss_pct": 100 * transfer_miss,
              "output_fit_miss_pct": 100 * output_miss,
              "attenuator_fit_miss_pct": 100 * attenuator_miss}
    return model, misses


def measure(folder):
    header, cells = ngspice.signoff_inputs()
    for path in (TOP, SOURCE):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")

    transistors = folder / "transistors"
    behavioural = folder / "model"
    places = {"transistor": transistors, "model": behavioural}
    for place in (transistors, behavioural):
        for state in (place, place / LOW_GAIN):
            state.mkdir(parents=True, exist_ok=True)
            for old in state.glob("*.txt"):
                old.unlink()

    # transistors
    dut = {lg: transistor_lines(header, cells, lg) for lg in (0, 1)}
    simulate(transistors, "sp", sp_deck("transistors", dut[0], ["v(xdut.col)"]))
    simulate(transistors / LOW_GAIN, "sp", sp_deck("transistors, low gain", dut[1]))
    for resistance in RESISTANCES:
        simulate(transistors, f"noise_{resistance}",
                 noise_deck("transistors", dut[0], resistance, f"noise_{resistance}.txt"))
    simulate(transistors / LOW_GAIN, "noise_50",
             noise_deck("transistors, low gain", dut[1], 50, "noise_50.txt"))

    # transistors' OP1dB, low gain started from high gain's answer
    megahertz = np.array(SEARCH_MHZ, dtype=float)
    gain = {lg: transducer_gain_db(*sparam.read_runs(place), megahertz * 1e6)
            for lg, place in ((0, transistors), (1, transistors / LOW_GAIN))}
    starts = {mhz: FIRST_OP1DB_DBM + 1 - value for mhz, value in zip(SEARCH_MHZ, gain[0])}
    searches = {"transistor": {}, "model": {}}
    found = search_one_db(transistors, "search", dut[0], starts, [MAIN_MHZ])
    searches["transistor"].update({(0, mhz): search for mhz, search in found.items()})
    starts = {mhz: found[mhz].one_db_dbm() + high - low
              for mhz, high, low in zip(SEARCH_MHZ, gain[0], gain[1])}
    found = search_one_db(transistors / LOW_GAIN, "search", dut[1], starts)
    searches["transistor"].update({(1, mhz): search for mhz, search in found.items()})

    # fit and compile
    model, figures = fit(transistors, searches["transistor"])
    card = behavioural / "lna_fit.model"
    card.write_text(model_card(model))
    compile_model(behavioural)

    # model
    temperature = corner_temperature(header)
    dut = {lg: model_lines(card, lg, temperature) for lg in (0, 1)}
    for lg, place in ((0, behavioural), (1, behavioural / LOW_GAIN)):
        title = "model, low gain" if lg else "model"
        simulate(place, "sp", sp_deck(title, dut[lg]))
        simulate(place, "noise", noise_deck(title, dut[lg], 50, "noise_50.txt"))
        tones = TONE_LG_DBM if lg else TONE_DBM
        simulate(place, "two_tone", two_tone_deck(title, dut[lg], TONES, tones))
        starts = {mhz: searches["transistor"][(lg, mhz)].one_db_dbm() for mhz in SEARCH_MHZ}
        found = search_one_db(place, "search", dut[lg], starts)
        searches["model"].update({(lg, mhz): search for mhz, search in found.items()})

    # comparison at 1 GHz
    results = {}
    for name, place in places.items():
        for lg, state in ((0, place), (1, place / LOW_GAIN)):
            frequency, s = sparam.read_runs(state)
            nf = noise.figure_db(noise.noise_factor(read_input_noise(state / "noise_50.txt")))
            results[(name, lg)] = {
                "s21": model_fit.at(frequency, s[:, 1, 0], FREQUENCY),
                "s11_db": float(sparam.db(model_fit.at(frequency, s[:, 0, 0], FREQUENCY))),
                "nf_db": float(nf)}

    intercepts = {}
    for lg, place in ((0, behavioural), (1, behavioural / LOW_GAIN)):
        tones = TONE_LG_DBM if lg else TONE_DBM
        points = [two_tone.point(power, read_two_tone(place / f"two_tone_{index}.txt"))
                  for index, power in enumerate(tones)]
        intercepts[lg] = two_tone.intercept(*points)

    for lg, state in ((0, ""), (1, "_lg")):
        model_s21, transistor_s21 = results[("model", lg)]["s21"], results[("transistor", lg)]["s21"]
        figures.update({
            f"s21{state}_error_db": abs(float(sparam.db(model_s21) - sparam.db(transistor_s21))),
            f"s21{state}_phase_error_deg": float(np.degrees(np.angle(model_s21 / transistor_s21))),
            f"s21{state}_db": float(sparam.db(model_s21)),
            f"transistor_s21{state}_db": float(sparam.db(transistor_s21)),
            f"iip3{state}_dbm": intercepts[lg],
            f"oip3{state}_dbm": intercepts[lg] + float(sparam.db(model_s21)),
        })
        for key in ("s11", "nf"):
            figures[f"{key}{state}_db"] = results[("model", lg)][f"{key}_db"]
            figures[f"transistor_{key}{state}_db"] = results[("transistor", lg)][f"{key}_db"]
    figures["gain_step_db"] = figures["s21_db"] - figures["s21_lg_db"]
    figures["transistor_gain_step_db"] = figures["transistor_s21_db"] - figures["transistor_s21_lg_db"]

    # OP1dB in both states
    figures["op1db_dbm"] = searches["model"][(0, MAIN_MHZ)].op1db_dbm()
    figures["transistor_op1db_dbm"] = searches["transistor"][(0, MAIN_MHZ)].op1db_dbm()
    errors = []
    for lg, state in ((0, ""), (1, "lg_")):
        for mhz in SEARCH_MHZ:
            label = f"{state}{SEARCH_LABELS[mhz]}"
            model_op1db = searches["model"][(lg, mhz)].op1db_dbm()
            transistor_op1db = searches["transistor"][(lg, mhz)].op1db_dbm()
            figures[f"op1db_{label}_dbm"] = model_op1db
            figures[f"transistor_op1db_{label}_dbm"] = transistor_op1db
            figures[f"op1db_error_{label}_db"] = model_op1db - transistor_op1db
            errors.append(abs(model_op1db - transistor_op1db))
    figures["op1db_error_max_db"] = max(errors)
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "model"))
