"""Model of the analog chain and the model bench's figures"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from faite import netlist
from faite.bench import SimulationError
from faite.edges import MeasurementError
from model import faite_model as fm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TEMPS = np.arange(-20.0, 101.0, 10.0)
RING_TEMPS = (-20.0, 10.0, 40.0, 70.0, 100.0)
RATIOS = (0.15, 0.35, 0.8, 1.8, 4.0)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["model_bench"] = module
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def synthetic_pair(n=1.48, k=16.0, leakage=0.0, temps=TEMPS):
    ones = np.ones(len(temps))
    return fm.Pair(np.asarray(temps, dtype=float), n * ones, k * ones, 5e-7 * ones, leakage * ones)


def synthetic_translinear(gain=1.0, temps=TEMPS):
    ones = np.ones(len(temps))
    return fm.Translinear(np.asarray(temps, dtype=float), np.column_stack([1e-9 * ones, 1e-8 * ones]),
                          gain * np.ones((len(temps), 2)), ones)


def flat_ring(constant=170e9, centre=3e-9):
    """A ring of one constant about a fixed centre current, wide enough for every test current."""
    centres = np.full(len(RING_TEMPS), centre)
    ratios = np.array([1e-3, 1e-1, 1.0, 1e1, 1e3])
    frequencies = constant * centres[:, None] * ratios[None, :]
    return fm.fit_ring(RING_TEMPS, centres, ratios, frequencies)


def synthetic_model(n=1.48, k=16.0, leakage=0.0, gain=1.0):
    return fm.Model(0.6, synthetic_pair(n, k, leakage), synthetic_translinear(gain), flat_ring())


def pair_currents(n, k, leakage, codes=(41, 57)):
    vt = fm.thermal_volts(TEMPS)
    i1 = np.full((TEMPS.size, 2), 5e-7)
    id2 = np.column_stack([k * 5e-7 * np.exp(-fm.tap_volts(code, 0.6) / (n * vt)) + leakage for code in codes])
    return [fm.tap_volts(code, 0.6) for code in codes], i1, id2


def test_pair_fit_known_answer():
    print("Pair fit: n and K from two taps, leakage taken off")
    n = 1.38 + 2e-4 * TEMPS
    dv, i1, id2 = pair_currents(n, 20.0, 4e-11)
    pair = fm.fit_pair(TEMPS, dv, i1, id2, np.full(TEMPS.size, 4e-11))
    assert pair.n == pytest.approx(n, rel=1e-9)
    assert pair.k == pytest.approx(np.full(TEMPS.size, 20.0), rel=1e-9)


def test_pair_fit_keeps_leakage_out_of_k():
    dv, i1, id2 = pair_currents(1.4, 16.0, 5e-11)
    blind = fm.fit_pair(TEMPS, dv, i1, id2, np.zeros(TEMPS.size))
    assert not np.allclose(blind.k, 16.0, rtol=1e-3)
    assert fm.fit_pair(TEMPS, dv, i1, id2, np.full(TEMPS.size, 5e-11)).k == pytest.approx(np.full(TEMPS.size, 16.0))


def test_pair_fit_takes_the_taps_in_either_order():
    dv, i1, id2 = pair_currents(1.4, 16.0, 0.0)
    forward = fm.fit_pair(TEMPS, dv, i1, id2, np.zeros(TEMPS.size))
    backward = fm.fit_pair(TEMPS, dv[::-1], i1[:, ::-1], id2[:, ::-1], np.zeros(TEMPS.size))
    assert backward.n == pytest.approx(forward.n) and backward.k == pytest.approx(forward.k)


def test_pair_fit_refuses_a_rising_id2():
    dv, i1, id2 = pair_currents(1.4, 16.0, 0.0)
    with pytest.raises(fm.ModelError, match="does not fall"):
        fm.fit_pair(TEMPS, dv, i1, id2[:, ::-1], np.zeros(TEMPS.size))


@pytest.mark.parametrize("damage", ["nan", "negative", "shape", "leakage"])
def test_pair_fit_refuses_bad_input(damage):
    dv, i1, id2 = pair_currents(1.4, 16.0, 0.0)
    leakage = np.zeros(TEMPS.size)
    if damage == "nan":
        id2[3, 0] = np.nan
    elif damage == "negative":
        i1[2, 1] = -i1[2, 1]
    elif damage == "shape":
        id2 = id2[:-1]
    else:
        leakage = id2[:, 1].copy()
    with pytest.raises(fm.ModelError):
        fm.fit_pair(TEMPS, dv, i1, id2, leakage)


def test_chain_records_give_the_generated_parameters():
    print("DC chain records: K = 20, n = 1.38 + 0.0002 T, gain 1.05")
    tables = {}
    for code in (41, 57):
        temps, values = bench.columns(CASES / f"model_chain_c{code}.txt", "temp-sweep",
                                      ["i(vi1)", "i(vid2)", "i(vid1)", "i(viref)", "i(vmeas)", "dv"])
        tables[code] = dict(zip(("i1", "id2", "id1", "iref", "iout", "dv"), values), temps=temps)
    _, (leakage,) = bench.columns(CASES / "model_leakage.txt", "temp-sweep", ["i(vid2)"])
    pair, translinear = bench.fit_chain(tables, leakage, 0.6)
    assert pair.n == pytest.approx(1.38 + 2e-4 * TEMPS, rel=1e-5)
    assert pair.k == pytest.approx(np.full(TEMPS.size, 20.0), rel=1e-4)
    assert translinear.gain == pytest.approx(np.full((TEMPS.size, 2), 1.05), rel=1e-6)
    assert translinear.bias_ratio == pytest.approx(np.full(TEMPS.size, 0.998), rel=1e-6)


def test_garbled_and_missing_records_fail(tmp_path):
    print("A garbled and a missing chain record")
    with pytest.raises(MeasurementError, match="not a number"):
        bench.columns(CASES / "model_chain_garbled.txt", "temp-sweep", ["i(vid2)"])
    with pytest.raises(MeasurementError, match="can't read"):
        bench.columns(tmp_path / "chain_c41.txt", "temp-sweep", ["i(vid2)"])
    with pytest.raises(MeasurementError, match="columns named"):
        bench.columns(CASES / "model_leakage.txt", "temp-sweep", ["i(vi1)"])


def test_ring_table_reads_back_its_constants():
    print("Ring table: a constant that varies with temperature and current")
    centres = np.array([0.8e-9, 1.8e-9, 3.9e-9, 7.6e-9, 15e-9])

    def constant(temp, current):
        return 170e9 * (1 - 4e-4 * (temp - 27)) * (1 + 0.01 * np.log(current / 3e-9))

    grid = [[constant(temp, centre * ratio) * centre * ratio for ratio in RATIOS]
            for temp, centre in zip(RING_TEMPS, centres)]
    ring = fm.fit_ring(RING_TEMPS, centres, RATIOS, grid)
    assert ring.constant(40.0, 3.9e-9 * 1.8) == pytest.approx(constant(40.0, 3.9e-9 * 1.8), rel=1e-9)
    assert ring.constant(27.0, 3e-9) == pytest.approx(constant(27.0, 3e-9), rel=1e-3)
    with pytest.raises(fm.ModelError, match="outside the ring runs"):
        ring.constant(-20.0, 0.8e-9 * 0.1)
    with pytest.raises(fm.ModelError):
        ring.constant(110.0, 15e-9)


def test_model_frequency_known_answer():
    print("Model frequency: f = c gain iref/ID1 (K I1 exp(-dV/(n kT)) + leakage)")
    model = synthetic_model(n=1.5, k=16.0, leakage=2e-11, gain=1.04)
    vt = fm.thermal_volts(27.0)
    id2 = 16.0 * 5e-7 * np.exp(-0.296 / (1.5 * vt)) + 2e-11
    assert model.delta_v(49) == pytest.approx(0.296)
    assert model.frequency(27.0, 49) == pytest.approx(170e9 * 1.04 * id2, rel=1e-9)


def test_two_point_and_fitted_e0_of_a_pure_exponential():
    model = synthetic_model(n=1.48)
    assert fm.two_point(model, 49) == pytest.approx(0.296 / 1.48, rel=1e-9)
    assert fm.fitted_e0(model, 49) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("n, code", [(1.48, 49), (1.52, 51), (1.44, 47)])
def test_trim_walks_to_the_nearest_code(n, code):
    print(f"Trim: n = {n} puts 0.2 eV at tap {code}")
    found, e0 = fm.trim(synthetic_model(n=n))
    assert found == code
    assert e0 == pytest.approx(fm.tap_volts(code, 0.6) / n, rel=1e-9)


def test_untrimmed_e0_over_draws_of_n():
    print("Untrimmed E0: nominal first, then the draws of a 2% spread of n")
    model = synthetic_model(n=1.5)
    errors = fm.untrimmed_e0_errors(model, [0.02, 0.0, 0.0, 0.0], 20, seed=7)
    draws = np.random.default_rng(7).standard_normal((20, 4))[:, 0] * 0.02
    assert errors[0] == pytest.approx(abs(0.296 / 1.5 - 0.2), rel=1e-6)
    assert errors[1:] == pytest.approx(np.abs(0.296 / (1.5 * (1 + draws)) - 0.2), rel=1e-6)


def test_untrimmed_e0_follows_an_offset():
    model = synthetic_model(n=1.5)
    errors = fm.untrimmed_e0_errors(model, [0.0, 3e-3, 0.0, 0.0], 5, seed=3)
    draws = np.random.default_rng(3).standard_normal((5, 4))[:, 1] * 3e-3
    assert errors[1:] == pytest.approx(np.abs((0.296 + draws) / 1.5 - 0.2), rel=1e-6)


def test_untrimmed_e0_ignores_factors():
    model = synthetic_model(n=1.5)
    errors = fm.untrimmed_e0_errors(model, [0.0, 0.0, 0.05, 0.3], 5, seed=3)
    assert errors == pytest.approx(np.full(6, abs(0.296 / 1.5 - 0.2)), rel=1e-6)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_mismatch_shift_known_answer(offset):
    print(f"Mismatch shift: 2% of n, {offset * 1e3:+.0f} mV of offset, 3% of current")
    temps = np.array([0.0, 100.0])
    n, k = np.array([1.38, 1.40]), np.array([24.0, 20.5])
    n_sample = n * 1.02
    k_sample = k * np.exp(0.03) * np.exp(-offset / (n_sample * fm.thermal_volts(temps)))
    shift = fm.mismatch_shift(temps, (n, k), (n_sample, k_sample))
    assert shift == pytest.approx((0.02, offset, 0.03), rel=1e-6)


def test_sample_shifts_and_spreads():
    model = synthetic_model(n=1.4, k=16.0)
    temps = np.array([0.0, 100.0])
    sample_pair = fm.Pair(temps, np.array([1.4, 1.4]) * 0.99, np.array([16.0, 16.0]) * np.exp(0.02),
                          np.full(2, 5e-7), np.zeros(2))
    sample_translinear = fm.Translinear(temps, np.array([[1e-9, 1e-8], [1e-9, 1e-8]]),
                                        np.full((2, 2), np.exp(0.1)), np.ones(2))
    shift = fm.sample_shifts(model.pair, model.translinear, sample_pair, sample_translinear)
    assert shift == pytest.approx((-0.01, 0.0, 0.02, 0.1), abs=1e-9)
    assert fm.spreads([[0.0, 1.0, 2.0, 3.0], [2.0, 1.0, 2.0, 1.0]]) == pytest.approx(
        [np.sqrt(2), 0.0, 0.0, np.sqrt(2)])
    with pytest.raises(fm.ModelError, match="two mismatch samples"):
        fm.spreads([[0.0, 1.0, 2.0, 3.0]])


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_frequency_error_picks_the_worst(order):
    print(f"Frequency error: the worst of three, {order}")
    model_hz, transistor_hz = [100.0, 200.0, 300.0], [101.0, 190.0, 300.0]
    if order == "reversed":
        model_hz, transistor_hz = model_hz[::-1], transistor_hz[::-1]
    worst, where = fm.frequency_error_pct(model_hz, transistor_hz)
    assert worst == pytest.approx(100 * 10 / 190)
    assert transistor_hz[where] == 190.0


def test_frequency_error_is_relative_to_the_transistors():
    worst, _ = fm.frequency_error_pct([190.0], [200.0])
    assert worst == pytest.approx(5.0)


@pytest.mark.parametrize("model_hz, transistor_hz", [([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 2.0]),
                                                     ([1.0, 2.0], [1.0, 0.0]), ([], [])])
def test_frequency_error_refuses_bad_input(model_hz, transistor_hz):
    with pytest.raises(fm.ModelError):
        fm.frequency_error_pct(model_hz, transistor_hz)


def test_count_noise_of_a_white_spectrum():
    print("Count noise: 1 pA/rtHz white over 500 ms, 170 Hz/nA, rms = 170e9 * 1e-12 * sqrt(0.25)")
    freq, (density,) = bench.columns(CASES / "model_noise_white.txt", "frequency", ["onoise_spectrum"])
    rms = fm.count_noise_rms(freq, density, 170e9, 0.5, 1e-5, 1e4)
    assert rms == pytest.approx(170e9 * 1e-12 * np.sqrt(0.5 / 2), rel=5e-3)
    longer = fm.count_noise_rms(freq, density, 170e9, 1.0, 1e-5, 1e4)
    assert longer / rms == pytest.approx(np.sqrt(2), rel=5e-3)


def test_count_noise_of_flicker_grows_with_the_window():
    freq = np.logspace(-5, 4, 91)
    density = 1e-12 / np.sqrt(freq)
    short = fm.count_noise_rms(freq, density, 170e9, 0.5, 1e-5, 1e4)
    long = fm.count_noise_rms(freq, density, 170e9, 1.0, 1e-5, 1e4)
    assert 1.8 < long / short < 2.0


def test_count_noise_refuses_a_short_band():
    freq = np.logspace(-3, 4, 71)
    with pytest.raises(fm.ModelError, match="does not cover"):
        fm.count_noise_rms(freq, np.full(freq.size, 1e-12), 170e9, 0.5, 1e-5, 1e4)
    with pytest.raises(fm.ModelError, match="rise with IOUT"):
        fm.count_noise_rms(freq, np.full(freq.size, 1e-12), -170e9, 0.5, 1e-3, 1e4)


def test_sensitivity_of_a_flat_ring():
    model = synthetic_model()
    assert fm.sensitivity(model, 27.0, 3e-9) == pytest.approx(170e9, rel=1e-9)


def test_resistor_share_of_the_noise_totals():
    print("Noise totals: resistors carry 18/34 of the power; none, and a garbled file, fail")
    assert bench.resistor_share(bench.scalars(CASES / "model_noise_total.txt")) == pytest.approx(18 / 34, rel=1e-5)
    with pytest.raises(MeasurementError, match="no noise"):
        bench.resistor_share(bench.scalars(CASES / "model_noise_total_no_resistors.txt"))
    with pytest.raises(MeasurementError, match="garbled"):
        bench.scalars(CASES / "model_noise_total_garbled.txt")


def test_mismatch_header_needs_its_switch_and_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = bench.mismatch_header(header, 104)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=104" in text
    with pytest.raises(SimulationError):
        bench.mismatch_header("* tt\n.temp 27\n", 104)


def test_ring_is_taken_out_of_a_copy():
    text = (ROOT / "analog/faite_analog.spice").read_text()
    copy = netlist.without_instance(text, "faite_analog", "xring")
    assert "xring " not in copy and "xtl " in copy
    with pytest.raises(netlist.NetlistError):
        netlist.without_instance(copy, "faite_analog", "xring")
