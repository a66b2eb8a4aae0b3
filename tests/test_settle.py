"""Settling of the period-averaged IOUT"""

import numpy as np
import pytest

from faite.edges import MeasurementError
from faite.settle import period_average, settle_time

PERIOD = 1e-3
TAU = 2e-3
START = 1e-3


def record(ripple=0.1, step_sign=-1.0, samples=20001, stop=40e-3):
    """An exponential settling from START with ripple at the ring's period."""
    time = np.linspace(0.0, stop, samples)
    late = np.clip(time - START, 0.0, None)
    current = 1.0 + step_sign * 0.5 * np.exp(-late / TAU) + ripple * np.sin(2 * np.pi * time / PERIOD)
    current[time < START] = 0.0
    return time, current


def test_ripple_averages_out():
    print("Ripple of 10% at the ring's period averages to nothing")
    time, current = record()
    kept, average = period_average(time, current, PERIOD)
    assert np.max(np.abs(average[kept > 30e-3] - 1.0)) < 1e-4


@pytest.mark.parametrize("step_sign", [-1.0, 1.0])
def test_known_settling_time(step_sign):
    print(f"Settling from {'below' if step_sign < 0 else 'above'}")
    time, current = record(step_sign=step_sign)
    kept, average = period_average(time, current, PERIOD)
    settled = settle_time(kept, average, 1.0, START)

    # The trailing average reaches 2% about half a period later than the current itself
    expected = TAU * np.log(0.5 / 0.02)
    assert settled == pytest.approx(expected + 0.5 * PERIOD, abs=0.25 * PERIOD)


def test_raw_ripple_never_settles():
    print("Without the average a 10% ripple leaves the 2% band until the record ends")
    time, current = record()
    assert settle_time(time, current, 1.0, START) > 38e-3


def test_still_outside_at_the_end_fails():
    print("A value outside the band at the last sample has not settled")
    time, current = record(ripple=0.0, stop=5e-3, samples=2001)
    with pytest.raises(MeasurementError, match="still outside"):
        settle_time(time, current, 1.0, START)


def test_late_excursion_counts():
    print("A late excursion moves the settling time, wherever it falls")
    time, current = record(ripple=0.0)
    for late in (20e-3, 30e-3):
        bumped = current.copy()
        bumped[(time > late) & (time < late + 0.5e-3)] += 0.1
        assert settle_time(time, bumped, 1.0, START) == pytest.approx(late + 0.5e-3 - START, abs=1e-5)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_garbled_record_fails(damage):
    print(f"A current record that is {damage}")
    time, current = record()
    if damage == "nan":
        current[100] = np.nan
    elif damage == "short":
        time, current = time[:2], current[:2]
    else:
        time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasurementError):
        period_average(time, current, PERIOD)


def test_period_longer_than_record_fails():
    print("A period longer than the record")
    time, current = record(stop=0.5e-3, samples=101)
    with pytest.raises(MeasurementError, match="does not fit"):
        period_average(time, current, PERIOD)
