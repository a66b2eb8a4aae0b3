"""Settling of a current averaged over the ring's period"""

import numpy as np

from faite.edges import MeasurementError, checked_waveform


def period_average(time, current, period):
    """The current averaged over the period that ends at each sample, from the first whole period on.

    The ring takes its charge over a whole period, so ripple at the ring's own
    frequency, such as the charge that a moving rail pushes through a node's
    capacitance, averages out and the current that sets the frequency is left.
    """
    time, current = checked_waveform(time, current, least=3)
    if not period > 0 or period > time[-1] - time[0]:
        raise MeasurementError(f"a period of {period:.3g} s does not fit the record")

    # Integrate the charge, then take it over each trailing period
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    keep = time >= time[0] + period
    earlier = np.interp(time[keep] - period, time, charge)
    return time[keep], (charge[keep] - earlier) / period


def settle_time(time, values, final, start, tolerance=0.02):
    """Time from start until values stay within tolerance of final, relative to final.

    The result is the last sample outside the band, less start, or 0 when no
    sample after start leaves it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not final > 0:
        raise MeasurementError(f"the settled value {final:.3g} is not positive")
    after = time >= start
    if not np.any(after):
        raise MeasurementError("the record ends before the start")
    outside = np.nonzero(after & (np.abs(values - final) > tolerance * final))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasurementError("the value is still outside the band at the end of the record")
    return float(time[outside[-1]] - start) if outside.size else 0.0
