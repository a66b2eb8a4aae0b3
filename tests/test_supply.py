"""Supply, ripple, rejection and headroom figures"""

from pathlib import Path

import numpy as np
import pytest

from faite import supply
from faite.edges import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def test_log_shift_known_and_signed():
    print("A frequency that doubles gives ln 2, and halves gives -ln 2")
    assert supply.log_shift(100.0, 200.0) == pytest.approx(np.log(2.0))
    assert supply.log_shift(200.0, 100.0) == pytest.approx(-np.log(2.0))


@pytest.mark.parametrize("values", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_log_shift_refuses_what_is_not_a_frequency(values):
    print(f"No log shift from {values}")
    with pytest.raises(MeasurementError):
        supply.log_shift(*values)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_takes_the_magnitude_in_either_order(order):
    print(f"A shift of -0.3 outweighs +0.2, listed {order}")
    values = {"a": -0.3, "b": 0.2}
    figures = {name: values[name] for name in order}
    assert supply.largest(figures) == ("a", pytest.approx(0.3))


def test_largest_of_nothing_fails():
    with pytest.raises(MeasurementError):
        supply.largest({})


def ripple_record(shift, ripple_hz=1e5, amplitude=0.5, stop=200e-6, samples=40001):
    """A current of 1 nA with a slow settling, plus ripple and a mean shift."""
    time = np.linspace(0.0, stop, samples)
    base = 1e-9 * (1.0 + 0.05 * np.exp(-time / 20e-6))
    return time, base * (1.0 + shift + amplitude * np.sin(2 * np.pi * ripple_hz * time + 0.3))


@pytest.mark.parametrize("shift", [0.01, -0.02])
def test_ripple_shift_known_answer(shift):
    print(f"A mean shift of {shift:+.0%} under 50% of ripple reads back over whole periods")
    time, current = ripple_record(shift)
    reference_time, reference = ripple_record(0.0, amplitude=0.0)
    value = supply.ripple_current_shift(time, current, reference_time, reference, 100e-6, 1e-5)
    assert value == pytest.approx(np.log(1 + shift), abs=2e-5)


def test_ripple_shift_needs_whole_periods():
    print("A half period of ripple left in the mean would move it by far more than the shift")
    time, current = ripple_record(0.0)
    reference_time, reference = ripple_record(0.0, amplitude=0.0)
    start, stop = 100e-6, 100e-6 + 2.5e-5
    part = supply.log_shift(supply.cycle_mean(reference_time, reference, start, stop),
                            supply.cycle_mean(time, current, start, stop))
    whole = supply.ripple_current_shift(time, current, reference_time, reference, start, 1e-5)
    assert abs(whole) < 2e-5 < abs(part)


def test_ripple_shift_without_a_whole_period_fails():
    time, current = ripple_record(0.0, stop=105e-6, samples=2001)
    with pytest.raises(MeasurementError):
        supply.ripple_current_shift(time, current, time, current, 100e-6, 1e-5)


def test_ripple_shift_with_a_short_reference_fails():
    time, current = ripple_record(0.0)
    with pytest.raises(MeasurementError):
        supply.ripple_current_shift(time, current, time[:20000], current[:20000], 100e-6, 1e-5)


def test_ripple_shift_up_to_a_stop():
    print("A shift that starts at 150 us reads zero over the span before it and the shift after it")
    time, current = ripple_record(0.0)
    reference_time, reference = ripple_record(0.0, amplitude=0.0)
    current = np.where(time >= 150e-6, current * 1.02, current)
    before = supply.ripple_current_shift(time, current, reference_time, reference, 100e-6, 1e-5, stop=150e-6)
    after = supply.ripple_current_shift(time, current, reference_time, reference, 150e-6, 1e-5)
    assert abs(before) < 2e-5
    assert after == pytest.approx(np.log(1.02), abs=2e-5)


@pytest.mark.parametrize("order", [(0.004, 0.0045), (0.0045, 0.004), (-0.004, -0.0045)])
def test_settled_shift_takes_the_later_span(order):
    print("Two spans within the tolerance give the later one, whichever is larger and whatever the sign")
    assert supply.settled_shift(*order, 1e-3) == order[1]


@pytest.mark.parametrize("order", [(0.002, 0.004), (0.004, 0.002), (0.001, -0.001)])
def test_settled_shift_still_moving_fails(order):
    print("Spans 2e-3 apart, against a tolerance of 1e-3, have not settled")
    with pytest.raises(MeasurementError):
        supply.settled_shift(*order, 1e-3)


@pytest.mark.parametrize("values", [(float("nan"), 0.0), (0.0, float("inf")), (0.0, 0.0, 0.0)])
def test_settled_shift_of_no_number_fails(values):
    earlier, later, *rest = values
    with pytest.raises(MeasurementError):
        supply.settled_shift(earlier, later, rest[0] if rest else 1e-3)


def test_mean_frequency_known_answer():
    print("A 1 kHz sine crossing half its swing reads 1 kHz")
    time = np.linspace(0.0, 10e-3, 100001)
    volts = 0.6 + 0.5 * np.sin(2 * np.pi * 1e3 * time)
    assert supply.mean_frequency(time, volts, 0.6, 1e-3) == pytest.approx(1e3, rel=1e-6)


def test_mean_frequency_too_few_crossings_fails():
    time = np.linspace(0.0, 2e-3, 1001)
    volts = 0.6 + 0.5 * np.sin(2 * np.pi * 1e3 * time)
    with pytest.raises(MeasurementError):
        supply.mean_frequency(time, volts, 0.6, 0.0)


def test_worst_transfer_of_the_record():
    print("The rejection record peaks at 0.2 (-14 dB) at 100 kHz")
    frequency, magnitude = supply.read_magnitude(CASES / "rejection_peak.txt", "vcore_mag")
    hertz, decibels = supply.worst_transfer(frequency, magnitude)
    assert hertz == pytest.approx(1e5)
    assert decibels == pytest.approx(20 * np.log10(0.2))


@pytest.mark.parametrize("flip", [False, True])
def test_worst_transfer_in_either_order(flip):
    print(f"Two peaks of 0.1 and 0.3, {'falling' if flip else 'rising'} order of size")
    frequency = np.array([1e3, 1e4, 1e5])
    magnitude = np.array([0.3, 0.01, 0.1]) if flip else np.array([0.1, 0.01, 0.3])
    hertz, decibels = supply.worst_transfer(frequency, magnitude)
    assert hertz == (1e3 if flip else 1e5)
    assert decibels == pytest.approx(20 * np.log10(0.3))


@pytest.mark.parametrize("name", ["rejection_garbled.txt", "no_such_record.txt"])
def test_unreadable_rejection_record_fails(name):
    with pytest.raises(MeasurementError):
        supply.read_magnitude(CASES / name, "vcore_mag")


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        supply.read_magnitude(CASES / "rejection_peak.txt", "rail_mag")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_offset_in_either_order(order):
    print("rtop 0.4 mV below and 0.7 mV above vref: the larger wins")
    cases = [("cold", 0.5996, 0.6), ("hot", 0.6007, 0.6)]
    if order:
        cases.reverse()
    name, volts = supply.worst_offset(cases)
    assert name == "hot"
    assert volts == pytest.approx(0.7e-3)


def test_worst_offset_of_nothing_fails():
    with pytest.raises(MeasurementError):
        supply.worst_offset([])


def test_thermal_headroom_known_answer():
    print("0.2 V at 27 C is 1.933 times 4kT/q")
    assert supply.thermal_headroom(0.2, 27.0) == pytest.approx(0.2 / (4 * 0.025865), rel=1e-4)
    assert supply.thermal_headroom(0.1, 27.0) == pytest.approx(supply.thermal_headroom(0.2, 27.0) / 2)


@pytest.mark.parametrize("order", [0, 1])
def test_least_headroom_in_either_order(order):
    print("40 mV at -20 C is less headroom than 80 mV at 100 C")
    cases = [("cold", 0.040, -20.0), ("hot", 0.080, 100.0)]
    if order:
        cases.reverse()
    name, ratio = supply.least_headroom(cases)
    assert name == "cold"
    assert ratio == pytest.approx(0.040 / (4 * 8.617333e-5 * 253.15), rel=1e-4)


def test_headroom_from_nothing_fails():
    with pytest.raises(MeasurementError):
        supply.least_headroom([])
    with pytest.raises(MeasurementError):
        supply.thermal_headroom(float("nan"), 27.0)


def test_nodeset_from_the_last_point_of_the_sweep():
    print("The nodeset holds vcore and gl at -20 C, and no device or branch vector")
    from faite.bench import nodeset_lines
    lines = nodeset_lines(CASES / "warm_sweep.txt").splitlines()
    assert lines == [".nodeset v(xdut.vcore)=1.4002", ".nodeset v(xdut.gl)=0.822"]


@pytest.mark.parametrize("name", ["warm_sweep_currents.txt", "rejection_garbled.txt", "no_such_sweep.txt"])
def test_nodeset_without_node_voltages_fails(name):
    from faite.bench import nodeset_lines
    with pytest.raises(MeasurementError):
        nodeset_lines(CASES / name)
