"""FAITE analog chain model"""

import dataclasses

import numpy as np
from scipy.interpolate import CubicSpline

from faite.arrhenius import BOLTZMANN_EV, CODES, KELVIN, arrhenius_fit, tap_volts_units, two_point_e0

R0_UNITS = 150
TARGET_EV = 0.2
DEFAULT_CODE = 49
TRIM_TEMPS = (0.0, 100.0)
FIT_TEMPS = (-20.0, 0.0, 20.0, 40.0, 60.0, 80.0, 100.0)


class ModelError(ValueError):
    """The runs can't give the model, or the model is asked outside what they cover."""


def thermal_volts(temp_c):
    return BOLTZMANN_EV * (np.asarray(temp_c, dtype=float) + KELVIN)


def tap_volts(code, vref):
    return vref * tap_volts_units(code) / R0_UNITS


def checked(name, values, shape=None, positive=True):
    values = np.asarray(values, dtype=float)
    if shape is not None and values.shape != shape:
        raise ModelError(f"{name} has the shape {values.shape}, not {shape}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not a finite number")
    if positive and np.any(values <= 0):
        raise ModelError(f"{name} holds a value that is not positive")
    return values


def checked_temps(temps_c, least=2):
    temps = checked("the temperatures", temps_c, positive=False)
    if temps.ndim != 1 or temps.size < least or np.any(np.diff(temps) <= 0):
        raise ModelError(f"the temperatures must rise, {least} or more of them")
    return temps


def spline(temps, values):
    return CubicSpline(temps, values, extrapolate=False)


def evaluated(function, temp_c, what):
    value = function(temp_c)
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{what} is asked at {temp_c} C, outside the runs")
    return value


@dataclasses.dataclass
class Pair:
    temps_c: np.ndarray
    n: np.ndarray
    k: np.ndarray
    i1: np.ndarray
    leakage: np.ndarray

    def __post_init__(self):
        self._n = spline(self.temps_c, self.n)
        self._ln_k = spline(self.temps_c, np.log(self.k))
        self._ln_i1 = spline(self.temps_c, np.log(self.i1))
        self._leakage = spline(self.temps_c, self.leakage)

    def at(self, temp_c):
        """n, K, I1 and the leakage at one temperature."""
        return (evaluated(self._n, temp_c, "n"), np.exp(evaluated(self._ln_k, temp_c, "K")),
                np.exp(evaluated(self._ln_i1, temp_c, "I1")), evaluated(self._leakage, temp_c, "the leakage"))


def fit_pair(temps_c, dv, i1, id2, leakage):
    """n(T) and K(T) from ID2 - I_leak = K I1 exp(-dV/(n kT/q)) at two gate differences.

    i1 and id2 hold a column for each dV, leakage one value for each temperature.
    """
    temps = checked_temps(temps_c)
    dv = checked("dV", dv, shape=(2,))
    if dv[0] == dv[1]:
        raise ModelError("the two taps have the same dV")
    i1 = checked("I1", i1, shape=(temps.size, 2))
    id2 = checked("ID2", id2, shape=(temps.size, 2))
    leakage = checked("the leakage", leakage, shape=(temps.size,), positive=False)

    # Take the leakage off and solve the two exponentials
    ratio = (id2 - leakage[:, None]) / i1
    if np.any(ratio <= 0):
        raise ModelError("the leakage is as large as ID2")
    vt = thermal_volts(temps)
    with np.errstate(divide="ignore"):
        n = (dv[1] - dv[0]) / (vt * np.log(ratio[:, 0] / ratio[:, 1]))
    if not np.all(np.isfinite(n)) or np.any(n <= 0):
        raise ModelError("ID2 does not fall as dV rises at every temperature")
    k = ratio[:, 0] * np.exp(dv[0] / (n * vt))
    return Pair(temps, n, k, i1.mean(axis=1), leakage)


@dataclasses.dataclass
class Translinear:
    temps_c: np.ndarray
    id2: np.ndarray
    gain: np.ndarray
    bias_ratio: np.ndarray

    def __post_init__(self):
        self._ln_id2 = [spline(self.temps_c, np.log(self.id2[:, tap])) for tap in range(2)]
        self._gain = [spline(self.temps_c, self.gain[:, tap]) for tap in range(2)]
        self._bias_ratio = spline(self.temps_c, self.bias_ratio)

    def gain_at(self, temp_c, id2):
        """The law's gain, linear in ln ID2 through the two taps' values."""
        ln_id2 = [evaluated(part, temp_c, "ID2 of the translinear runs") for part in self._ln_id2]
        gain = [evaluated(part, temp_c, "the translinear gain") for part in self._gain]
        share = (np.log(id2) - ln_id2[0]) / (ln_id2[1] - ln_id2[0])
        return gain[0] + share * (gain[1] - gain[0])

    def iout(self, temp_c, id2):
        """IOUT = gain iref ID2 / ID1, with iref/ID1 the translinear inputs' ratio."""
        return self.gain_at(temp_c, id2) * evaluated(self._bias_ratio, temp_c, "iref/ID1") * id2


def fit_translinear(temps_c, id2, iout, id1, iref):
    """Gain of IOUT = gain iref ID2/ID1 at each temperature (rows) and tap (columns)."""
    temps = checked_temps(temps_c)
    shape = (temps.size, 2)
    id2, iout, id1, iref = (checked(name, values, shape=shape)
                            for name, values in (("ID2", id2), ("IOUT", iout), ("ID1", id1), ("iref", iref)))
    if np.any(id2[:, 0] == id2[:, 1]):
        raise ModelError("the two taps give the same ID2")
    return Translinear(temps, id2, iout * id1 / (iref * id2), (iref / id1).mean(axis=1))


@dataclasses.dataclass
class Ring:
    """Ring constant c = f/IOUT at currents spread about a centre current at each temperature."""

    temps_c: np.ndarray
    centres: np.ndarray
    ratios: np.ndarray
    constants: np.ndarray

    def __post_init__(self):
        self._ln_ratios = np.log(self.ratios)
        self._rows = [CubicSpline(self._ln_ratios, row) for row in self.constants]

    def centre(self, temp_c):
        # Interpolate ln of the centre linearly in 1/kT, as an Arrhenius current runs
        x = 1.0 / thermal_volts(self.temps_c)
        return float(np.exp(np.interp(-1.0 / thermal_volts(temp_c), -x, np.log(self.centres))))

    def constant(self, temp_c, iout):
        """c at one temperature and current: a spline in ln current at each run's temperature, then one in T."""
        ln_ratio = np.log(iout / self.centre(temp_c))
        inside = self.temps_c[0] <= temp_c <= self.temps_c[-1]
        inside &= self._ln_ratios[0] - 1e-9 <= ln_ratio <= self._ln_ratios[-1] + 1e-9
        if not inside:
            raise ModelError(f"the ring constant is asked at {temp_c} C and {iout * 1e9:.4g} nA, "
                             f"outside the ring runs")
        return float(CubicSpline(self.temps_c, [row(ln_ratio) for row in self._rows])(temp_c))


def fit_ring(temps_c, centres, ratios, frequencies):
    """Ring table from frequencies at centre x ratio, a row for each temperature."""
    temps = checked_temps(temps_c, least=4)
    centres = checked("the centre currents", centres, shape=temps.shape)
    ratios = checked("the current ratios", ratios)
    if ratios.ndim != 1 or ratios.size < 4 or np.any(np.diff(ratios) <= 0):
        raise ModelError("the current ratios must rise, four or more of them")
    frequencies = checked("the ring frequencies", frequencies, shape=(temps.size, ratios.size))
    return Ring(temps, centres, ratios, frequencies / (centres[:, None] * ratios[None, :]))


@dataclasses.dataclass
class Model:
    vref: float
    pair: Pair
    translinear: Translinear
    ring: Ring
    offset: float = 0.0
    n_scale: float = 1.0
    k_scale: float = 1.0
    gain_scale: float = 1.0

    def delta_v(self, code):
        """dV = vref R_tap / R0, plus a mismatch offset"""
        return tap_volts(code, self.vref) + self.offset

    def id2(self, temp_c, code):
        """ID2 = K I1 exp(-q dV / (n k T)) + I_leak"""
        n, k, i1, leakage = self.pair.at(temp_c)
        exponent = self.delta_v(code) / (self.n_scale * n * thermal_volts(temp_c))
        return float(self.k_scale * k * i1 * np.exp(-exponent) + leakage)

    def iout(self, temp_c, code):
        """IOUT = gain iref ID2 / ID1"""
        return float(self.gain_scale * self.translinear.iout(temp_c, self.id2(temp_c, code)))

    def frequency_at(self, temp_c, iout):
        """f = c(T, IOUT) IOUT"""
        return self.ring.constant(temp_c, iout) * iout

    def frequency(self, temp_c, code):
        return self.frequency_at(temp_c, self.iout(temp_c, code))

    def perturbed(self, n_shift, offset, ln_factor, ln_gain):
        """The model with mismatch: n scaled by 1 + n_shift, an offset added to dV, K and the gain scaled."""
        return dataclasses.replace(self, offset=self.offset + offset, n_scale=self.n_scale * (1 + n_shift),
                                   k_scale=self.k_scale * np.exp(ln_factor),
                                   gain_scale=self.gain_scale * np.exp(ln_gain))


def fitted_e0(model, code, temps_c=FIT_TEMPS):
    e0, _, _ = arrhenius_fit(temps_c, [model.frequency(temp, code) for temp in temps_c])
    return e0


def two_point(model, code):
    return two_point_e0(*(model.frequency(temp, code) for temp in TRIM_TEMPS), *TRIM_TEMPS)


def trim(model, start=DEFAULT_CODE, target=TARGET_EV):
    """The code whose two-point E0 at 0 and 100 C lies nearest the target, walking from start.

    E0 rises with the code, so the walk stops at the first code that comes no nearer.
    """
    code = start
    error = two_point(model, code) - target
    step = -1 if error > 0 else 1
    while 0 <= code + step < CODES:
        next_error = two_point(model, code + step) - target
        if abs(next_error) >= abs(error):
            break
        code, error = code + step, next_error
    return code, error + target


def frequency_error_pct(model_hz, transistor_hz):
    """Largest |f_model - f_transistor| / f_transistor in percent, and where it lies."""
    model_hz = checked("the model's frequencies", model_hz)
    transistor_hz = checked("the transistors' frequencies", transistor_hz)
    if model_hz.ndim != 1 or model_hz.shape != transistor_hz.shape:
        raise ModelError("the model's and the transistors' frequencies must pair one to one")
    errors = 100.0 * np.abs(model_hz - transistor_hz) / transistor_hz
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


def mismatch_shift(temps_c, nominal, sample):
    """Shifts of one mismatch sample's pair fit against the nominal one, from two temperatures.

    nominal and sample are (n, K) arrays at the two temperatures. A gate offset b adds
    -b/(n kT/q) to ln K, which changes with temperature, and a current factor adds a
    constant, so the two temperatures tell them apart. Returns the relative shift of n,
    the offset in volts and the log of the current factor.
    """
    temps = checked_temps(temps_c)
    if temps.size != 2:
        raise ModelError("the shifts are solved from two temperatures")
    n_nominal, k_nominal = (checked("the nominal fit", values, shape=(2,)) for values in nominal)
    n_sample, k_sample = (checked("the sample's fit", values, shape=(2,)) for values in sample)
    vt = thermal_volts(temps)
    system = np.column_stack([np.ones(2), -1.0 / (n_sample * vt)])
    ln_factor, offset = np.linalg.solve(system, np.log(k_sample / k_nominal))
    return float(np.mean(n_sample / n_nominal - 1)), float(offset), float(ln_factor)


def sample_shifts(pair, translinear, sample_pair, sample_translinear):
    """Relative n shift, dV offset, log current factor and log gain of one mismatch sample's fit."""
    temps = sample_pair.temps_c
    nominal = np.array([pair.at(temp)[:2] for temp in temps]).T
    n_shift, offset, ln_factor = mismatch_shift(temps, nominal, (sample_pair.n, sample_pair.k))
    nominal_gain = np.array([[translinear.gain_at(temp, id2) for id2 in sample_translinear.id2[row]]
                             for row, temp in enumerate(temps)])
    return n_shift, offset, ln_factor, float(np.mean(np.log(sample_translinear.gain / nominal_gain)))


def spreads(shifts):
    """Sample standard deviation of each kind of shift over the mismatch samples."""
    shifts = checked("the mismatch shifts", shifts, positive=False)
    if shifts.ndim != 2 or shifts.shape[0] < 2:
        raise ModelError("the spreads need two mismatch samples or more")
    return np.std(shifts, axis=0, ddof=1)


def untrimmed_e0_errors(model, spreads, samples, seed, code=DEFAULT_CODE, target=TARGET_EV):
    """|E0 - target| at an untrimmed code, nominal first, then for each fixed-seed draw of mismatch.

    spreads are the standard deviations of the relative n shift, the offset in volts,
    the log current factor and the log gain factor.
    """
    spreads = checked("the spreads", spreads, shape=(4,), positive=False)
    if np.any(spreads < 0):
        raise ModelError("a spread is negative")
    draws = np.random.default_rng(seed).standard_normal((samples, 4)) * spreads
    errors = [abs(fitted_e0(model, code) - target)]
    errors += [abs(fitted_e0(model.perturbed(*draw), code) - target) for draw in draws]
    return np.array(errors)


def window_charge_variance(freq_hz, density, window_s, low_hz, high_hz):
    """Variance of the charge that a current noise of the given density carries in one window.

    The window's integral weighs the one-sided spectrum S(f) = density^2 by
    (sin(pi f T)/(pi f))^2. Above 20/T the weight is taken as its mean over a cycle,
    1/(2 pi^2 f^2), so that a logarithmic grid can follow it.
    """
    freq_hz = checked("the noise frequencies", freq_hz)
    density = checked("the noise density", density)
    if freq_hz.ndim != 1 or freq_hz.shape != density.shape or np.any(np.diff(freq_hz) <= 0):
        raise ModelError("the noise spectrum needs rising frequencies, each with one density")
    if not 0 < low_hz < high_hz or freq_hz[0] > low_hz * (1 + 1e-9) or freq_hz[-1] < high_hz * (1 - 1e-9):
        raise ModelError(f"the noise spectrum does not cover {low_hz:g} to {high_hz:g} Hz")

    # Put the spectrum on a fine grid, log-log between its points
    knee = min(20.0 / window_s, high_hz)
    near = np.geomspace(low_hz, knee, 4000)
    far = np.geomspace(knee, high_hz, 400) if knee < high_hz else np.array([])
    log_f, log_s = np.log(freq_hz), 2 * np.log(density)

    def psd(grid):
        return np.exp(np.interp(np.log(grid), log_f, log_s))

    # Weigh and integrate
    weight = (np.sin(np.pi * near * window_s) / (np.pi * near)) ** 2
    variance = np.trapezoid(psd(near) * weight, near)
    if far.size:
        variance += np.trapezoid(psd(far) / (2 * np.pi ** 2 * far ** 2), far)
    return float(variance)


def count_noise_rms(freq_hz, density, sensitivity_hz_per_a, window_s, low_hz, high_hz):
    """rms error of a window's count, for f = IOUT c(T, IOUT) with df/dIOUT given."""
    if not np.isfinite(sensitivity_hz_per_a) or sensitivity_hz_per_a <= 0:
        raise ModelError("the frequency must rise with IOUT")
    return sensitivity_hz_per_a * np.sqrt(window_charge_variance(freq_hz, density, window_s, low_hz, high_hz))


def sensitivity(model, temp_c, iout, step=0.01):
    """df/dIOUT of the model at one temperature and current."""
    return (model.frequency_at(temp_c, iout * (1 + step)) - model.frequency_at(temp_c, iout * (1 - step))) / (
        2 * step * iout)
