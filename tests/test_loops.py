"""Loop gain by double injection, on records with a known answer"""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from faite import loops
from faite.edges import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def two_pole_answer(second_pole_hz):
    """Unity-gain frequency, phase margin and DC gain of a 1000 V/V amplifier, poles at 10 Hz and p2, 1 kOhm into 10 kOhm."""
    scale = 1e4 / (1e3 + 1e4)

    def gain(hertz):
        return 1000.0 * scale / np.sqrt((1 + (hertz / 10.0) ** 2) * (1 + (hertz / second_pole_hz) ** 2))

    unity = brentq(lambda hertz: gain(hertz) - 1.0, 10.0, 1e8)
    margin = 180.0 - np.degrees(np.arctan(unity / 10.0) + np.arctan(unity / second_pole_hz))
    return unity, margin, 20 * np.log10(1000.0 * scale)


@pytest.mark.parametrize("name, second_pole_hz", [("loop_two_pole.txt", 5e3), ("loop_wide.txt", 2e5)])
def test_known_answer(name, second_pole_hz):
    print(f"Margins of {name}")
    figures = loops.record_margins(CASES / name)
    unity, margin, dc_db = two_pole_answer(second_pole_hz)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(dc_db, abs=0.01)
    assert abs(figures["dc_phase_deg"]) < 0.1


def test_margins_differ_by_case():
    print("The two known loops are far enough apart to tell a swapped record")
    narrow = loops.record_margins(CASES / "loop_two_pole.txt")["phase_margin_deg"]
    wide = loops.record_margins(CASES / "loop_wide.txt")["phase_margin_deg"]
    assert wide - narrow > 20


def test_voltage_ratio_alone_is_not_the_loop():
    print("Tv alone reads the loop gain plus Zo/Zl, and Ti alone a factor of Zl/Zo high")
    vectors = loops.read_ac(CASES / "loop_two_pole.txt")
    loop = loops.middlebrook(vectors["tv"], vectors["ti"])
    assert abs(vectors["ti"][0]) / abs(loop[0]) > 9
    assert abs(loop[0]) == pytest.approx(1000.0 * 1e4 / 1.1e4, rel=1e-6)


def test_positive_path_is_read():
    print("The record's positive path of 0.25 is 20 log10(0.75) dB")
    figures = loops.record_margins(CASES / "loop_two_pole.txt")
    assert figures["positive_path_gain"] == pytest.approx(0.25)
    assert figures["positive_path_db"] == pytest.approx(20 * np.log10(0.75))


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_worst_margin_in_both_orders(order):
    print(f"Worst margin with the records in the order {order}")
    records = {"narrow": loops.record_margins(CASES / "loop_two_pole.txt"),
               "wide": loops.record_margins(CASES / "loop_wide.txt")}
    name, figures = loops.worst_margin({key: records[key] for key in order})
    assert name == "narrow"
    assert figures is records["narrow"]


@pytest.mark.parametrize("name, message", [
    ("loop_positive_feedback.txt", "positive feedback"),
    ("loop_below_unity.txt", "never crosses unity"),
    ("loop_garbled.txt", "not a number"),
    ("loop_absent.txt", "can't read"),
])
def test_bad_record_fails(name, message):
    print(f"{name} must fail")
    with pytest.raises(MeasurementError, match=message):
        loops.record_margins(CASES / name)


def test_record_without_ratios_fails(tmp_path):
    print("A record with no current ratio")
    text = (CASES / "loop_wide.txt").read_text().replace("ti ti", "xi xi", 1)
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no vector ti"):
        loops.record_margins(path)


def test_no_records_fail():
    print("Nothing to judge")
    with pytest.raises(MeasurementError):
        loops.worst_margin({})
