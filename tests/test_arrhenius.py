"""Arrhenius fit and trim"""

import numpy as np
import pytest

from faite import arrhenius
from faite.edges import rising_crossings

K = arrhenius.BOLTZMANN_EV
TEMPS = np.array([-20.0, 0.0, 20.0, 40.0, 60.0, 80.0, 100.0])


def ideal(e0, temps=TEMPS, prefactor=1e6):
    return prefactor * np.exp(-e0 * arrhenius.reciprocal_kt(temps))


def temps_at(x_values):
    return 1.0 / (K * np.asarray(x_values)) - arrhenius.KELVIN


def test_fit_known_slope():
    e0, _, deviation = arrhenius.arrhenius_fit(TEMPS, ideal(0.2))
    assert e0 == pytest.approx(0.2, abs=1e-9)
    assert deviation < 1e-9


def test_fit_tells_half_and_double_slope_apart():
    assert arrhenius.arrhenius_fit(TEMPS, ideal(0.1))[0] == pytest.approx(0.1, abs=1e-9)
    assert arrhenius.arrhenius_fit(TEMPS, ideal(0.4))[0] == pytest.approx(0.4, abs=1e-9)


def test_fit_sign_of_a_falling_frequency():
    assert arrhenius.arrhenius_fit(TEMPS, ideal(-0.2))[0] == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("bump", [0.03, -0.03])
@pytest.mark.parametrize("where", [0, 1, 2])
def test_deviation_of_one_bumped_point(bump, where):
    # Three points evenly spaced in 1/kT: a raised middle point leaves 2d/3, a raised end d/3.
    temps = temps_at([32.0, 36.0, 40.0])
    log_f = np.zeros(3)
    log_f[where] = bump
    _, _, deviation = arrhenius.arrhenius_fit(temps, np.exp(log_f))
    expected = 2 * abs(bump) / 3 if where == 1 else abs(bump) / 3
    assert deviation == pytest.approx(expected, rel=1e-6)


def test_deviation_takes_the_largest_in_either_order():
    small, large = 0.01, 0.04
    log_f = np.zeros(TEMPS.size)
    log_f[1], log_f[5] = small, -large
    first = arrhenius.arrhenius_fit(TEMPS, np.exp(log_f))[2]
    log_f[1], log_f[5] = -large, small
    second = arrhenius.arrhenius_fit(TEMPS, np.exp(log_f))[2]
    assert first > 0.02 and second > 0.02
    assert first == pytest.approx(second, rel=0.2)


def test_two_point_known_answer_and_order():
    f = ideal(0.2, temps=np.array([0.0, 100.0]))
    assert arrhenius.two_point_e0(f[0], f[1]) == pytest.approx(0.2, abs=1e-9)
    assert arrhenius.two_point_e0(f[1], f[0]) == pytest.approx(-0.2, abs=1e-9)


def test_trim_code_in_proportion():
    # tap 50 is 75 units; 75 * 0.2 / 0.18 = 83.3 units, so code 58
    assert arrhenius.trim_code(50, 0.18) == 58
    assert arrhenius.trim_code(50, 0.25) == 35
    assert arrhenius.trim_code(50, 0.2) == 50


def test_trim_code_stays_on_the_ladder():
    assert arrhenius.trim_code(60, 0.05) == 63
    assert arrhenius.trim_code(0, 1.0) == 0


def test_secant_code_lands_on_a_linear_slope():
    # E0 = 0.1 + 0.002 * code reaches 0.2 at code 50
    assert arrhenius.secant_code(30, 0.16, 40, 0.18) == 50
    assert arrhenius.secant_code(40, 0.18, 30, 0.16) == 50


@pytest.mark.parametrize("bad", [0.0, -0.1, float("nan")])
def test_trim_refuses_a_bad_slope(bad):
    with pytest.raises(ValueError):
        arrhenius.trim_code(50, bad)


def square(freq, duty, stop, samples=200001, high=1.8):
    time = np.linspace(0.0, stop, samples)
    phase = (time * freq) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def test_frequency_known_answer():
    time, volts = square(1234.5, 0.5, 10e-3)
    assert arrhenius.frequency(time, volts, 0.9) == pytest.approx(1234.5, rel=1e-3)


def test_rising_crossings_not_falling():
    # 20% duty: the rising edges sit on whole periods, the falling ones 0.2 later
    time, volts = square(1000.0, 0.2, 5.5e-3)
    edges = rising_crossings(time, volts, 0.9)
    phase = (edges * 1000.0) % 1.0
    assert np.all((phase < 0.01) | (phase > 0.99))


def test_frequency_refuses_a_moving_period():
    time = np.linspace(0.0, 20e-3, 400001)
    volts = np.where(np.sin(2 * np.pi * (500.0 * time + 2e4 * time ** 2)) > 0, 1.8, 0.0)
    with pytest.raises(arrhenius.NotSettled):
        arrhenius.frequency(time, volts, 0.9)


def test_frequency_refuses_too_few_edges():
    time, volts = square(1000.0, 0.5, 3.5e-3)
    with pytest.raises(arrhenius.NotSettled):
        arrhenius.frequency(time, volts, 0.9)


@pytest.mark.parametrize("case", ["nan", "backwards", "lengths", "empty"])
def test_garbled_waveform_fails(case):
    time, volts = square(1000.0, 0.5, 10e-3, samples=1001)
    if case == "nan":
        volts[10] = np.nan
    elif case == "backwards":
        time[20], time[21] = time[21], time[20]
    elif case == "lengths":
        volts = volts[:-1]
    else:
        time, volts = time[:0], volts[:0]
    with pytest.raises(ValueError):
        rising_crossings(time, volts, 0.9)


@pytest.mark.parametrize("freqs", [[1.0, 2.0], [1.0, -2.0, 3.0], [1.0, float("nan"), 3.0]])
def test_fit_refuses_bad_input(freqs):
    with pytest.raises(ValueError):
        arrhenius.arrhenius_fit(TEMPS[:len(freqs)], freqs)


def test_fit_refuses_a_repeated_temperature():
    with pytest.raises(ValueError):
        arrhenius.arrhenius_fit([0.0, 0.0, 100.0], [1.0, 2.0, 3.0])


def test_repeated_time_points_are_read():
    time, volts = square(1000.0, 0.5, 10e-3, samples=10001)
    time = np.insert(time, 5000, time[5000])
    volts = np.insert(volts, 5000, volts[5000])
    assert arrhenius.frequency(time, volts, 0.9) == pytest.approx(1000.0, rel=1e-3)
