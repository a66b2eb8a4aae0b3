"""Arrhenius fit and two-point slope trim"""

import numpy as np

from faite.edges import rising_crossings

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15

# ladder geometry: tap c sits OFFSET + c units below the gate line
OFFSET_UNITS = 25
CODES = 64


class NotSettled(ValueError):
    pass


def reciprocal_kt(temps_c):
    return 1.0 / (BOLTZMANN_EV * (np.asarray(temps_c, dtype=float) + KELVIN))


def frequency(time, volts, threshold, periods=3, tolerance=5e-3):
    """Frequency over the last `periods` periods, checked against the periods before them."""
    edges = rising_crossings(time, volts, threshold)
    if edges.size < 2 * periods + 1:
        raise NotSettled(f"{edges.size} rising edges, {2 * periods + 1} needed")
    last = (edges[-1] - edges[-1 - periods]) / periods
    before = (edges[-1 - periods] - edges[-1 - 2 * periods]) / periods
    drift = abs(last - before) / last
    if drift > tolerance:
        raise NotSettled(f"period still moving by {drift:.2%} between the last two groups of {periods}")
    return 1.0 / last


def arrhenius_fit(temps_c, freqs):
    """Fit ln f = a - E0/kT; returns E0 in eV, a, and the largest deviation of ln f from the line."""
    temps_c = np.asarray(temps_c, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if temps_c.shape != freqs.shape or temps_c.size < 3:
        raise ValueError("need three or more temperatures, each with one frequency")
    if len(set(temps_c.tolist())) != temps_c.size:
        raise ValueError("a temperature is repeated")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("frequencies must be positive numbers")
    x = reciprocal_kt(temps_c)
    y = np.log(freqs)
    slope, intercept = np.polyfit(x, y, 1)
    deviation = np.max(np.abs(y - (slope * x + intercept)))
    return -slope, intercept, deviation


def two_point_e0(f_cold, f_hot, t_cold=0.0, t_hot=100.0):
    if f_cold <= 0 or f_hot <= 0:
        raise ValueError("frequencies must be positive")
    x_cold, x_hot = reciprocal_kt([t_cold, t_hot])
    return float(np.log(f_hot / f_cold) / (x_cold - x_hot))


def tap_volts_units(code):
    return OFFSET_UNITS + code


def trim_code(code, e0_measured, target=0.2):
    """Scale the tap so that dV, and with it E0, moves by target/e0_measured."""
    if not np.isfinite(e0_measured) or e0_measured <= 0:
        raise ValueError(f"measured E0 {e0_measured} is not a positive slope")
    units = tap_volts_units(code) * target / e0_measured
    return int(np.clip(round(units - OFFSET_UNITS), 0, CODES - 1))


def secant_code(code_a, e0_a, code_b, e0_b, target=0.2):
    """Next code from two measured points, for a slope that is not proportional to dV."""
    if code_a == code_b or e0_a == e0_b:
        return trim_code(code_b, e0_b, target)
    code = code_b + (target - e0_b) * (code_b - code_a) / (e0_b - e0_a)
    return int(np.clip(round(code), 0, CODES - 1))
