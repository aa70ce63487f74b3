"""Parameters of the Verilog-A model (model/lna.va) from transistor runs, and its equations."""

import math
from dataclasses import asdict, dataclass, replace

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from measure import MeasureError

Z0 = 50.0
FIT_LOW = 0.1e9
FIT_HIGH = 2.5e9

# worst relative error of a fitted admittance over FIT_LOW to FIT_HIGH
FIT_TOLERANCE = 0.1
NOISE_TOLERANCE = 0.01
SMALL_SIGNAL_SPAN_DB = 10
ONE_DB = 10 ** (-1 / 20)
TANGENT_DB = 0.02

# the collector's capacitance is read below this, where its swing clips first
COLLECTOR_HIGH = 0.3e9

# The swing's rounding is a fifth of its limit, because the transistors' collector already
# costs a few tenths of a dB at 0.5 GHz, where it swings about half as far as at 150 MHz.
# A tenth left the model up to 0.6 dB optimistic there at ff_cold.
SWING_SOFTNESS = 0.2
SWING_RANGE = (0.01, 10.0)


@dataclass
class InputNetwork:
    c_in_pad: float
    c_in_series: float
    l_in: float
    r_in: float
    g_in: float
    c_in: float

    def admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        shunt = self.g_in + s * self.c_in
        return s * self.c_in_pad + 1 / (1 / (s * self.c_in_series) + s * self.l_in + self.r_in
                                        + 1 / shunt)


@dataclass
class OutputNetwork:
    c_out_series: float
    g_out: float
    c_out: float

    def admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return 1 / (1 / (s * self.c_out_series) + 1 / (self.g_out + s * self.c_out))

    def divider(self, frequency):
        """Share of the internal output current that reaches a shorted rfout."""
        s = 2j * np.pi * np.asarray(frequency)
        return s * self.c_out_series / (s * (self.c_out_series + self.c_out) + self.g_out)


@dataclass
class Transfer:
    gm: float
    f_high_pass: float
    f_pole: float
    q_pole: float

    def pole_pair(self, frequency):
        """From V(x) to the compression's input."""
        s = 2j * np.pi * np.asarray(frequency)
        w_pole = 2 * np.pi * self.f_pole
        return w_pole ** 2 / (s ** 2 + s * w_pole / self.q_pole + w_pole ** 2)

    def high_pass(self, frequency):
        """Share of the array's current that leaves the collector through C1."""
        s = 2j * np.pi * np.asarray(frequency)
        return s / (s + 2 * np.pi * self.f_high_pass)

    def shape(self, frequency):
        return self.pole_pair(frequency) * self.high_pass(frequency)

    def y21(self, frequency, output):
        return self.gm * self.shape(frequency) * output.divider(frequency)


@dataclass
class Noise:
    noise_v: float
    noise_i: float
    noise_rho: float

    def input_voltage_squared(self, resistance):
        """Noise EMF in series with a source of resistance, V^2/Hz."""
        resistance = np.asarray(resistance, dtype=float)
        return (self.noise_v + 2 * resistance * self.noise_rho * math.sqrt(self.noise_v * self.noise_i)
                + resistance ** 2 * self.noise_i)


@dataclass
class Compression:
    v_limit: float
    knee: float

    def current(self, x):
        """Output current per unit gm at a compression input x (volts)."""
        z = np.asarray(x, dtype=float) / self.v_limit
        return self.v_limit * np.tanh(z + self.knee * z ** 3 / (1 + z ** 2))

    def describing_function(self, amplitude, points=512):
        """Fundamental of current(amplitude cos t) over amplitude."""
        return _describing_function(self.current, amplitude, points)


def _describing_function(function, amplitude, points=512):
    theta = 2 * np.pi * np.arange(points) / points
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    values = function(amplitude[:, None] * np.cos(theta)[None, :])
    fundamental = 2 * np.mean(values * np.cos(theta)[None, :], axis=1)
    result = fundamental / amplitude
    return result if len(result) > 1 else float(result[0])


@dataclass
class Collector:
    c_col: float
    v_swing: float
    swing_softness: float

    def swing(self, v):
        """The collector's voltage clipped smoothly at +-v_swing, with a slope of 1 at 0."""
        v = np.asarray(v, dtype=float)
        width = self.swing_softness * self.v_swing
        slope = 1 - 2 / (1 + math.exp(1 / self.swing_softness))
        return (v - width * (np.logaddexp(0, (v - self.v_swing) / width)
                             - np.logaddexp(0, (-v - self.v_swing) / width))) / slope

    def describing_function(self, amplitude, points=512):
        return _describing_function(self.swing, amplitude, points)

    def cubic(self):
        """c3 of swing(v) = v + c3 v^3 + ..., from the softplus's third derivative."""
        width = self.swing_softness * self.v_swing
        sigma = 1 / (1 + math.exp(1 / self.swing_softness))
        slope = 1 - 2 * sigma
        return -sigma * (1 - sigma) * (1 - 2 * sigma) / (3 * width ** 2 * slope)

    def impedance(self, frequency, transfer):
        """Collector voltage per ampere of array current."""
        s = 2j * np.pi * np.asarray(frequency)
        return 1 / (self.c_col * (s + 2 * np.pi * transfer.f_high_pass))


@dataclass
class Attenuator:
    r_att: float
    c_att: float
    g_att_in: float
    c_att_in: float
    g_att_out: float
    c_att_out: float

    def _arms(self, frequency, behind):
        s = 2j * np.pi * np.asarray(frequency)
        series = 1 / (1 / self.r_att + s * self.c_att)
        return s, series, self.g_att_out + s * self.c_att_out + behind

    def admittance(self, frequency, behind):
        """Input admittance with the amplifier's admittance behind the attenuator."""
        s, series, node = self._arms(frequency, behind)
        return self.g_att_in + s * self.c_att_in + 1 / (series + 1 / node)

    def ratio(self, frequency, behind):
        """V(pad) over V(rfin)."""
        _, series, node = self._arms(frequency, behind)
        return 1 / (1 + series * node)


@dataclass
class Model:
    input: InputNetwork
    transfer: Transfer
    output: OutputNetwork
    noise: Noise
    compression: Compression
    collector: Collector = None
    attenuator: Attenuator = None

    def parameters(self, lg=0):
        values = {"lg": int(lg)}
        for part in (self.attenuator, self.input, self.transfer, self.compression,
                     self.collector, self.output, self.noise):
            values.update(asdict(part))
        return values

    def input_admittance(self, frequency, lg=0):
        behind = self.input.admittance(frequency)
        return self.attenuator.admittance(frequency, behind) if lg else behind

    def input_ratio(self, frequency, lg=0):
        """V(x) over V(rfin), noise aside."""
        if not lg:
            return np.ones_like(np.asarray(frequency, dtype=complex))
        return self.attenuator.ratio(frequency, self.input.admittance(frequency))

    def s21(self, frequency, lg=0):
        return unilateral_s21(self.input_admittance(frequency, lg),
                              self.transfer.y21(frequency, self.output) * self.input_ratio(frequency, lg),
                              self.output.admittance(frequency))

    def compression_gain(self, frequency, lg=0):
        """From the source EMF behind Z0 to the compression's input."""
        return (self.transfer.pole_pair(frequency) * self.input_ratio(frequency, lg)
                / (1 + Z0 * self.input_admittance(frequency, lg)))

    def collector_gain(self, frequency):
        """From the compression's input, per unit of its describing function, to col."""
        return abs(self.transfer.gm * self.collector.impedance(frequency, self.transfer))

    def cubic(self, frequency):
        """Small-signal c3 of both limits together, referred to the compression's input."""
        current = (self.compression.knee - 1 / 3) / self.compression.v_limit ** 2
        return current + self.collector.cubic() * self.collector_gain(frequency) ** 2

    def describing_function(self, emf, frequency, lg=0):
        """Fundamental gain at a source EMF over its small-signal value, both limits in turn.

        The array's current limit drives the collector, so the swing limit sees the
        current limit's fundamental. Their harmonics are left out.
        """
        current_input = np.asarray(emf, dtype=float) * abs(self.compression_gain(frequency, lg))
        current = self.compression.describing_function(current_input)
        swing = current_input * current * self.collector_gain(frequency)
        return current * self.collector.describing_function(swing)


def unilateral_s21(y11, y21, y22, z0=Z0):
    return -2 * y21 * z0 / ((1 + y11 * z0) * (1 + y22 * z0))


# small-signal fits

def _band(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 frequencies from {FIT_LOW:.3g} to {FIT_HIGH:.3g} Hz")
    return frequency[inside], np.asarray(values)[inside]


def _fit(function, starts, low, high, frequency, target, name):
    """Least squares on the relative complex error, parameters in log scale, best of starts."""
    low, high = np.log(np.asarray(low, dtype=float)), np.log(np.asarray(high, dtype=float))

    def residual(logs):
        error = (function(np.exp(logs), frequency) - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    best = None
    for start in starts:
        guess = np.clip(np.log(np.asarray(start, dtype=float)), low + 1e-9, high - 1e-9)
        with np.errstate(all="ignore"):
            result = least_squares(residual, guess, bounds=(low, high), max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    values = np.exp(best.x)
    worst = float(np.max(np.abs(function(values, frequency) - target) / np.abs(target)))
    if not math.isfinite(worst) or worst > FIT_TOLERANCE:
        raise MeasureError(f"{name} fit misses by {worst:.1%} somewhere from "
                           f"{FIT_LOW / 1e9:g} to {FIT_HIGH / 1e9:g} GHz")
    return values, worst


def at(frequency, values, point):
    """The value at a frequency that the sweep holds, to within 1 ppm."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    if abs(frequency[index] / point - 1) > 1e-6:
        raise MeasureError(f"the sweep has no point at {point:.6g} Hz")
    return values[index]


def fit_input(frequency, y11):
    frequency, y11 = _band(frequency, y11)
    y_1g = at(frequency, y11, 1e9)
    g_start = max(y_1g.real, 1e-4)
    c_start = max(y_1g.imag, 1e-4) / (2 * np.pi * 1e9)
    starts = [[0.5e-12, c_series, inductance, 10.0, g_start, c_start]
              for c_series in (30e-12, 100e-12, 300e-12)
              for inductance in (0.3e-9, 1e-9, 3e-9, 10e-9, 30e-9)]
    low = [1e-16, 1e-13, 1e-12, 1e-3, 1e-5, 1e-15]
    high = [1e-10, 1e-8, 1e-7, 1e3, 10.0, 1e-10]

    def admittance(values, points):
        return InputNetwork(*values).admittance(points)

    values, worst = _fit(admittance, starts, low, high, frequency, y11, "input admittance")
    return InputNetwork(*values), worst


def fit_output(frequency, y22):
    frequency, y22 = _band(frequency, y22)
    y_1g = at(frequency, y22, 1e9)
    starts = [[c_series, max(y_1g.real, 1e-4), max(y_1g.imag, 1e-4) / (2 * np.pi * 1e9)]
              for c_series in (30e-12, 100e-12, 300e-12)]
    low = [1e-13, 1e-5, 1e-15]
    high = [1e-8, 10.0, 1e-10]

    def admittance(values, points):
        return OutputNetwork(*values).admittance(points)

    values, worst = _fit(admittance, starts, low, high, frequency, y22, "output admittance")
    return OutputNetwork(*values), worst


def fit_transfer(frequency, y21, output):
    """Both signs of gm are tried, because the pole pair can turn y21 past 90 degrees in band."""
    frequency, y21 = _band(frequency, y21)
    y_1g = at(frequency, y21, 1e9)
    starts = [[max(abs(y_1g), 1e-4), f_high_pass, f_pole, q_pole]
              for f_high_pass in (10e6, 40e6) for f_pole in (2e9, 4e9, 8e9) for q_pole in (0.7, 1.5)]
    low = [1e-5, 1e5, 0.3e9, 0.1]
    high = [100.0, 1e9, 100e9, 20.0]

    best = None
    for sign in (1.0, -1.0):
        def admittance(values, points):
            return sign * Transfer(*values).y21(points, output)

        try:
            values, worst = _fit(admittance, starts, low, high, frequency, y21, "transconductance")
        except MeasureError as error:
            failure = error
            continue
        if best is None or worst < best[1]:
            best = Transfer(sign * values[0], *values[1:]), worst
    if best is None:
        raise failure
    return best


def fit_collector(frequency, col_gain, transfer):
    """Collector capacitance from the transistors' col voltage over V(p1), port 1 driven.

    The model's col is gm pole_pair V(x) / (c_col (s + w_high_pass)), so each frequency
    up to COLLECTOR_HIGH gives one value of c_col, and their geometric mean is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= FIT_LOW) & (frequency <= COLLECTOR_HIGH)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 frequencies from {FIT_LOW:.3g} to {COLLECTOR_HIGH:.3g} Hz "
                           "for the collector")
    points = frequency[inside]
    gain = np.abs(np.asarray(col_gain)[inside])
    if np.any(gain <= 0):
        raise MeasureError("the collector's voltage is zero somewhere in the band")
    s = 2j * np.pi * points
    values = np.abs(transfer.gm * transfer.pole_pair(points)) / (gain * np.abs(s + 2 * np.pi * transfer.f_high_pass))
    return float(np.exp(np.mean(np.log(values))))


def fit_attenuator(frequency, y_low_gain, amplifier):
    """The low-gain attenuator from y11 and y21 in low gain, the high-gain model behind it."""
    y_low_gain = np.asarray(y_low_gain)
    band, y11 = _band(frequency, y_low_gain[:, 0, 0])
    _, y21 = _band(frequency, y_low_gain[:, 1, 0])
    behind = amplifier.input.admittance(band)
    forward = amplifier.transfer.y21(band, amplifier.output)
    target = np.concatenate([y11, y21])

    # 7 dB pi of 50 ohm: shunts of 1/130 S, series near 45 ohm
    starts = [[r_series, c_series, 1 / 130, 0.1e-12, 1 / 130, 0.1e-12]
              for r_series in (20.0, 45.0, 90.0) for c_series in (0.03e-12, 0.3e-12)]
    low = [1.0, 1e-16, 1e-5, 1e-16, 1e-5, 1e-16]
    high = [1e3, 1e-11, 1.0, 1e-11, 1.0, 1e-11]

    def admittances(values, points):
        attenuator = Attenuator(*values)
        return np.concatenate([attenuator.admittance(points, behind),
                               forward * attenuator.ratio(points, behind)])

    values, worst = _fit(admittances, starts, low, high, band, target, "low-gain attenuator")
    return Attenuator(*values), worst


def y_from_s(s, z0=Z0):
    """Y-matrices (n, 2, 2) of S-matrices with equal real port impedances."""
    s = np.asarray(s, dtype=complex)
    identity = np.eye(2)[None, :, :]
    return np.linalg.solve(identity + s, identity - s) / z0


# noise

def fit_noise(resistances, voltage_squared):
    """Chain-form noise from the input noise EMF at three or more source resistances.

    The EMF in series with the source is |en + Rs in|^2 = v + 2 Rs rho sqrt(v i) + Rs^2 i,
    exactly quadratic in Rs for any linear two-port.
    """
    resistances = np.asarray(resistances, dtype=float)
    voltage_squared = np.asarray(voltage_squared, dtype=float)
    if len(resistances) < 3 or len(resistances) != len(voltage_squared):
        raise MeasureError("the noise fit needs the same number (three or more) of "
                           "resistances and noise values")
    if len(set(resistances)) != len(resistances) or np.any(resistances <= 0):
        raise MeasureError("source resistances must be positive and different")
    if np.any(voltage_squared <= 0):
        raise MeasureError("input noise must be positive")

    matrix = np.stack([np.ones_like(resistances), resistances, resistances ** 2], axis=1)
    (a, b, c), *_ = np.linalg.lstsq(matrix, voltage_squared, rcond=None)
    misfit = np.max(np.abs(matrix @ [a, b, c] / voltage_squared - 1))
    if misfit > NOISE_TOLERANCE:
        raise MeasureError(f"input noise is not quadratic in the source resistance "
                           f"(misfit {misfit:.2%})")
    if a <= 0 or c <= 0:
        raise MeasureError(f"noise fit gives a negative source (en^2 {a:.3g}, in^2 {c:.3g})")
    rho = b / (2 * math.sqrt(a * c))
    if abs(rho) > 1 + NOISE_TOLERANCE:
        raise MeasureError(f"noise correlation {rho:.3f} is outside -1 to 1")
    return Noise(float(a), float(c), float(np.clip(rho, -1, 1)))


# compression

def gain_change_db(emf, vout):
    """Gain at each step in dB, and the small-signal cubic term k, gain = g0 + k emf^2 + ...

    k comes from a fit of g0 + k emf^2 + k4 emf^4 over the first SMALL_SIGNAL_SPAN_DB of drive,
    where the gain must stay within 0.2 dB of the first step. A window set by flatness alone
    would reach far into a curve whose gain rises before it falls.
    """
    emf = np.asarray(emf, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(emf) != len(vout) or len(emf) < 5:
        raise MeasureError("a power sweep needs five or more steps")
    if np.any(np.diff(emf) <= 0) or np.any(emf <= 0) or np.any(vout <= 0):
        raise MeasureError("a power sweep needs rising positive drive and positive output")
    gain = 20 * np.log10(vout / emf)
    inside = (emf <= emf[0] * 10 ** (SMALL_SIGNAL_SPAN_DB / 20)) & (np.abs(gain - gain[0]) <= 0.2)
    count = int(np.argmin(inside)) if not np.all(inside) else len(inside)
    if count < 4:
        raise MeasureError("fewer than four steps in the small-signal region of the sweep")
    matrix = np.stack([np.ones(count), emf[:count] ** 2, emf[:count] ** 4], axis=1)
    (g0, k, _), *_ = np.linalg.lstsq(matrix, gain[:count], rcond=None)
    return gain - g0, float(k)


def one_db_emf(emf, change_db):
    """EMF at which the gain has fallen 1 dB, interpolated in log EMF."""
    below = np.nonzero(np.asarray(change_db) <= -1)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the sweep does not cross 1 dB of compression")
    index = below[0]
    fraction = (change_db[index - 1] + 1) / (change_db[index - 1] - change_db[index])
    log_emf = np.log(emf[index - 1]) + fraction * (np.log(emf[index]) - np.log(emf[index - 1]))
    return float(np.exp(log_emf))


def fit_compression(cubic_db, one_db_amplitude, scale, target=ONE_DB):
    """v_limit and knee from the transistors' cubic term and 1 dB point.

    cubic_db is k of gain_change_db (dB per EMF^2), one_db_amplitude the 1 dB EMF, and scale
    the magnitude from the EMF to the compression's input at the sweep's frequency. A
    describing function of x + c3 x^3 is 1 + 3/4 c3 A^2, and the model's c3 is
    (knee - 1/3)/v_limit^2. target is the describing function the curve must reach at the
    1 dB point, below ONE_DB when another limit takes part of the decibel.
    """
    if scale <= 0 or one_db_amplitude <= 0:
        raise MeasureError("compression scale and 1 dB amplitude must be positive")
    c3 = cubic_db / (20 / math.log(10)) / 0.75 / scale ** 2
    amplitude = one_db_amplitude * scale

    def knee(ratio):
        return 1 / 3 + c3 * (amplitude / ratio) ** 2

    def miss(ratio):
        return Compression(amplitude / ratio, knee(ratio)).describing_function(amplitude) - target

    ratios = np.geomspace(0.05, 20, 200)
    misses = []
    for ratio in ratios:
        misses.append(miss(ratio) if knee(ratio) > -0.8 else np.nan)
    misses = np.array(misses)
    for index in range(len(ratios) - 1):
        pair = misses[index:index + 2]
        if np.all(np.isfinite(pair)) and pair[0] * pair[1] <= 0:
            ratio = brentq(miss, ratios[index], ratios[index + 1], xtol=1e-12)
            return Compression(amplitude / ratio, knee(ratio))

    # With a strongly negative knee the curves of one cubic term can all stop just short of
    # the target, the nearest touching it. The nearest is taken if it is within TANGENT_DB.
    if np.any(np.isfinite(misses)):
        index = int(np.nanargmin(np.abs(misses)))
        low, high = ratios[max(index - 1, 0)], ratios[min(index + 1, len(ratios) - 1)]
        nearest = minimize_scalar(lambda ratio: abs(miss(ratio)), bounds=(low, high),
                                  method="bounded", options={"xatol": 1e-10})
        ratio = float(nearest.x)
        if knee(ratio) > -0.8 and abs(20 * math.log10(1 + miss(ratio) / target)) <= TANGENT_DB:
            return Compression(amplitude / ratio, knee(ratio))
    raise MeasureError(f"no compression curve of the model has a cubic term {c3:.4g} /V^2 "
                       f"and its 1 dB point at {amplitude:.4g} V")


def fit_swing(model, one_db_emf, frequency, small_emf=0.0):
    """v_swing that puts the model's 1 dB point at one_db_emf, both limits taking part.

    The gain drop is taken against the gain at small_emf, as the search takes it. Where the
    current limit alone already compresses 1 dB at that EMF, the swing is left at the top
    of SWING_RANGE and never clips, so the bench's OP1dB error shows the miss.
    """
    def miss(log_swing):
        trial = replace(model, collector=replace(model.collector, v_swing=math.exp(log_swing)))
        reference = trial.describing_function(small_emf, frequency) if small_emf > 0 else 1.0
        return trial.describing_function(one_db_emf, frequency) / reference - ONE_DB

    low, high = (math.log(value) for value in SWING_RANGE)
    if miss(high) <= 0:
        return SWING_RANGE[1]
    if miss(low) >= 0:
        raise MeasureError(f"no swing limit above {SWING_RANGE[0]} V puts the 1 dB point at "
                           f"{one_db_emf:.4g} V EMF at {frequency / 1e6:g} MHz")
    return math.exp(brentq(miss, low, high, xtol=1e-9))


def fit_limits(model, cubic_db, high_band, low_band, small_emf=0.0, rounds=4):
    """Current limit at the high band's 1 dB point, swing limit at the low band's.

    high_band and low_band are (frequency, 1 dB EMF) in high gain, the drop taken against
    the gain at small_emf. The two limits act in turn, so each is fitted with the other
    held, a few rounds over.
    """
    (high_frequency, high_emf), (low_frequency, low_emf) = high_band, low_band
    scale = abs(model.compression_gain(high_frequency))
    model = replace(model, collector=replace(model.collector, v_swing=SWING_RANGE[1]),
                    compression=fit_compression(cubic_db, high_emf, scale))
    for _ in range(rounds):
        # the swing's own cubic term is taken out of the one measured
        swing_cubic = model.collector.cubic() * model.collector_gain(high_frequency) ** 2
        current_cubic = cubic_db - 20 / math.log(10) * 0.75 * swing_cubic * scale ** 2
        current_input = high_emf * scale
        swing = (current_input * model.compression.describing_function(current_input)
                 * model.collector_gain(high_frequency))
        reference = model.describing_function(small_emf, high_frequency) if small_emf > 0 else 1.0
        target = ONE_DB * reference / model.collector.describing_function(swing)
        model = replace(model, compression=fit_compression(current_cubic, high_emf, scale, target))
        v_swing = fit_swing(model, low_emf, low_frequency, small_emf)
        model = replace(model, collector=replace(model.collector, v_swing=v_swing))
    return model.compression, model.collector
