"""Parameters of the Verilog-A model (model/lna.va) from transistor runs, and its equations."""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from measure import MeasureError

Z0 = 50.0
FIT_LOW = 0.1e9
FIT_HIGH = 2.5e9

# worst relative error of a fitted admittance over FIT_LOW to FIT_HIGH
FIT_TOLERANCE = 0.1
NOISE_TOLERANCE = 0.01
SMALL_SIGNAL_SPAN_DB = 10
ONE_DB = 10 ** (-1 / 20)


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

    def shape(self, frequency):
        """From V(x) to the compression's input: one high-pass and a pole pair."""
        s = 2j * np.pi * np.asarray(frequency)
        w_high_pass = 2 * np.pi * self.f_high_pass
        w_pole = 2 * np.pi * self.f_pole
        return s / (s + w_high_pass) * w_pole ** 2 / (s ** 2 + s * w_pole / self.q_pole + w_pole ** 2)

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
class Model:
    input: InputNetwork
    transfer: Transfer
    output: OutputNetwork
    noise: Noise
    compression: Compression

    def parameters(self):
        values = {}
        for part in (self.input, self.transfer, self.output, self.noise, self.compression):
            values.update(asdict(part))
        return values

    def s21(self, frequency):
        return unilateral_s21(self.input.admittance(frequency),
                              self.transfer.y21(frequency, self.output),
                              self.output.admittance(frequency))

    def compression_gain(self, frequency):
        """From the source EMF behind Z0 to the compression's input."""
        return self.transfer.shape(frequency) / (1 + Z0 * self.input.admittance(frequency))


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


def fit_compression(cubic_db, one_db_amplitude, scale):
    """v_limit and knee from the transistors' cubic term and 1 dB point.

    cubic_db is k of gain_change_db (dB per EMF^2), one_db_amplitude the 1 dB EMF, and scale
    the magnitude from the EMF to the compression's input at the sweep's frequency. A
    describing function of x + c3 x^3 is 1 + 3/4 c3 A^2, and the model's c3 is
    (knee - 1/3)/v_limit^2.
    """
    if scale <= 0 or one_db_amplitude <= 0:
        raise MeasureError("compression scale and 1 dB amplitude must be positive")
    c3 = cubic_db / (20 / math.log(10)) / 0.75 / scale ** 2
    amplitude = one_db_amplitude * scale

    def knee(ratio):
        return 1 / 3 + c3 * (amplitude / ratio) ** 2

    def miss(ratio):
        return Compression(amplitude / ratio, knee(ratio)).describing_function(amplitude) - ONE_DB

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
    raise MeasureError(f"no compression curve of the model has a cubic term {c3:.4g} /V^2 "
                       f"and its 1 dB point at {amplitude:.4g} V")
