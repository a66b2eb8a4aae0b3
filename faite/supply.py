"""Supply, ripple, rejection and headroom figures"""

import numpy as np

from faite.arrhenius import BOLTZMANN_EV, KELVIN
from faite.edges import MeasurementError, checked_waveform, read_table, rising_crossings


def log_shift(reference, changed):
    """ln(changed/reference) of two positive frequencies or currents."""
    reference, changed = float(reference), float(changed)
    if not (reference > 0 and changed > 0 and np.isfinite(reference) and np.isfinite(changed)):
        raise MeasurementError(f"a log shift needs two positive values, not {reference:.4g} and {changed:.4g}")
    return float(np.log(changed / reference))


def largest(figures):
    """The case whose figure is largest in magnitude, as (case, magnitude)."""
    if not figures:
        raise MeasurementError("no cases to judge")
    case = max(figures, key=lambda name: abs(figures[name]))
    return case, abs(figures[case])


def whole_cycles(time, start, period, stop=None):
    """Start and end of the longest run of whole periods from start that the record holds, up to stop."""
    end = time[-1] if stop is None else min(stop, time[-1])
    cycles = int(np.floor((end - start) / period * (1 + 1e-9)))
    if not period > 0 or start < time[0] or cycles < 1:
        raise MeasurementError(f"the record holds no whole period of {period:.3g} s after {start:.3g} s")
    return start, start + cycles * period


def cycle_mean(time, values, start, stop):
    """Mean of a sampled waveform from start to stop, by the trapezoid rule on its own samples."""
    time, values = checked_waveform(time, values)
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasurementError(f"the span {start:.4g} to {stop:.4g} s lies outside the record")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    ends = np.interp([start, min(stop, time[-1])], time, charge)
    return float((ends[1] - ends[0]) / (stop - start))


def ripple_current_shift(time, current, reference_time, reference_current, start, period, stop=None):
    """ln of the current's mean over whole ripple periods from start, against the reference run's mean.

    Both means are taken over the same span, so a drift that the two runs share
    cancels and only what the ripple adds is left.
    """
    time, current = checked_waveform(time, current)
    reference_time, reference_current = checked_waveform(reference_time, reference_current)
    first, last = whole_cycles(time, start, period, stop)
    if reference_time[-1] * (1 + 1e-12) < last or reference_time[0] > first:
        raise MeasurementError("the reference run does not cover the span of whole ripple periods")
    return log_shift(cycle_mean(reference_time, reference_current, first, last),
                     cycle_mean(time, current, first, last))


def settled_shift(earlier, later, tolerance):
    """The later of two shifts taken over consecutive spans, once it agrees with the earlier within tolerance."""
    earlier, later, tolerance = float(earlier), float(later), float(tolerance)
    if not (np.isfinite(earlier) and np.isfinite(later) and tolerance > 0):
        raise MeasurementError(f"no settled shift from {earlier} and {later}")
    if abs(later - earlier) > tolerance:
        raise MeasurementError(f"the shift still moves from {earlier:.4g} to {later:.4g} between spans")
    return later


def mean_frequency(time, volts, level, start, least=3):
    """Frequency from the rising crossings of level after start, over whole periods of the waveform."""
    edges = rising_crossings(time, volts, level)
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasurementError(f"{edges.size} rising crossings after {start:.3g} s, {least + 1} needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def read_magnitude(path, name):
    """Frequency and the magnitude column named name of a wrdata table of an AC run."""
    names, data = read_table(path, "frequency", least=2)
    matches = [index for index, column in enumerate(names) if column == name]
    if not matches:
        raise MeasurementError(f"{path} has no column {name}")
    frequency, magnitude = data[:, 0], data[:, matches[0]]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude < 0):
        raise MeasurementError(f"{path}: {name} holds a value that is not a magnitude")
    return frequency, magnitude


def worst_transfer(frequency, magnitude):
    """Frequency and size in dB of the largest transfer."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasurementError("a transfer needs one magnitude for each of two or more frequencies")
    if np.any(magnitude <= 0):
        raise MeasurementError("a transfer of zero has no size in dB")
    index = int(np.argmax(magnitude))
    return float(frequency[index]), float(20 * np.log10(magnitude[index]))


def worst_offset(cases):
    """Largest |a - b| over (name, a, b) cases, as (name, volts)."""
    if not cases:
        raise MeasurementError("no offset cases to judge")
    values = {name: abs(float(a) - float(b)) for name, a, b in cases}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("an offset case is not a finite number")
    return max(values.items(), key=lambda item: item[1])


def thermal_headroom(vds, temp_c, multiple=4.0):
    """Drain-source voltage over multiple*kT/q at the given temperature in Celsius."""
    vds, temp_c = float(vds), float(temp_c)
    if not (np.isfinite(vds) and np.isfinite(temp_c)) or temp_c < -KELVIN:
        raise MeasurementError(f"no headroom from {vds} V at {temp_c} C")
    return vds / (multiple * BOLTZMANN_EV * (temp_c + KELVIN))


def least_headroom(cases, multiple=4.0):
    """Smallest thermal_headroom over (name, vds, temp_c) cases, as (name, ratio)."""
    if not cases:
        raise MeasurementError("no headroom cases to judge")
    ratios = {name: thermal_headroom(vds, temp, multiple) for name, vds, temp in cases}
    return min(ratios.items(), key=lambda item: item[1])
