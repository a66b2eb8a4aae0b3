"""Loop gain by double injection"""

import re
from pathlib import Path

import numpy as np

from faite.edges import MeasurementError, read_table


def read_ac(path):
    """Complex vectors of an ngspice wrdata file, by name, with the frequency column.

    wrdata writes a complex vector as two columns of the same name, real then
    imaginary, after a single frequency column. A vector taken from another
    plot carries that plot's name (ac1.tv), which is dropped.
    """
    names, data = read_table(path, "frequency", least=2)
    names = [re.sub(r"^ac\d+\.", "", name) for name in names]
    if len(names) < 3 or (len(names) - 1) % 2:
        raise MeasurementError(f"{path} does not hold pairs of complex columns after its frequency")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a finite number")
    vectors = {"frequency": data[:, 0]}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise MeasurementError(f"{path}: {names[column]} has no imaginary column")
        vectors[names[column]] = data[:, column] + 1j * data[:, column + 1]
    if np.any(np.diff(vectors["frequency"]) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return vectors


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios.

    voltage_ratio is -v(driving side)/v(driven side) with a series voltage
    source at the break, and current_ratio is -i(driving side)/i(driven side)
    with a current injected at the break. Negative feedback gives a positive
    real loop gain at DC.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, loop):
    """DC gain and phase, unity-gain frequency and phase margin of a loop gain.

    The phase margin is the smallest over every unity-gain crossing. A loop
    whose DC phase is not near 0 degrees is positive feedback, and a loop that
    never crosses unity gain has no margin to give; both are errors.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise MeasurementError("a loop gain needs one complex value for each of two or more frequencies")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop's DC phase is {phase[0]:.1f} degrees, which is positive feedback")

    # Interpolate each unity-gain crossing in log frequency
    log_gain = np.log10(magnitude)
    crossings = np.nonzero(np.sign(log_gain[:-1]) != np.sign(log_gain[1:]))[0]
    if crossings.size == 0:
        raise MeasurementError("the loop gain never crosses unity")
    log_f = np.log10(frequency)
    found = []
    for index in crossings:
        share = log_gain[index] / (log_gain[index] - log_gain[index + 1])
        hertz = 10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index]))
        degrees = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180.0 + degrees, hertz))
    margin, unity = min(found)
    return {
        "dc_gain_db": float(20 * np.log10(magnitude[0])),
        "dc_phase_deg": float(phase[0]),
        "unity_gain_hz": float(unity),
        "phase_margin_deg": float(margin),
    }


def record_margins(path):
    """margins() of a wrdata record holding the injection ratios tv and ti."""
    vectors = read_ac(path)
    for name in ("tv", "ti"):
        if name not in vectors:
            raise MeasurementError(f"{Path(path).name} has no vector {name}")
    figures = margins(vectors["frequency"], middlebrook(vectors["tv"], vectors["ti"]))

    # Add the positive path's DC gain where the record has it
    if "positive" in vectors:
        positive = vectors["positive"][0]
        figures["positive_path_gain"] = float(positive.real)
        figures["positive_path_db"] = float(20 * np.log10(abs(1 - positive)))
    return figures


def worst_margin(records):
    """The record with the smallest phase margin, as (name, figures)."""
    if not records:
        raise MeasurementError("no loop records to judge")
    return min(records.items(), key=lambda item: item[1]["phase_margin_deg"])
