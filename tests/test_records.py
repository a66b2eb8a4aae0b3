"""Long records on the model"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from faite.arrhenius import reciprocal_kt

_SPEC = importlib.util.spec_from_file_location("model_records", Path(__file__).resolve().parents[1] / "model/records.py")
records = importlib.util.module_from_spec(_SPEC)
sys.modules["model_records"] = records
_SPEC.loader.exec_module(records)


class ArrheniusRing:
    """A ring whose frequency follows exp(-E0/kT) exactly, 2 kHz at 60 C."""

    def __init__(self, e0):
        self.e0 = e0

    def frequency(self, temp_c, code):
        return 2000.0 * float(np.exp(-self.e0 * (reciprocal_kt(temp_c) - reciprocal_kt(60.0))))


def test_day_profile_climbs_and_returns():
    temps = records.day_profile(8)
    assert np.allclose(temps, [30, 45, 60, 75, 90, 75, 60, 45])


def test_an_exact_ring_meets_the_ideal_integral():
    print("An exact 0.2 eV ring leaves only the count's quantisation")
    errors = records.day_stress_errors(ArrheniusRing(0.2), 49)
    assert abs(errors[0.2]) < 1e-3
    assert abs(errors[0.4]) < 3e-3
    assert abs(errors[0.8]) < 6e-3


@pytest.mark.parametrize("e0, sign", [(0.21, 1), (0.19, -1)])
def test_a_steeper_ring_overstates_the_stress(e0, sign):
    # A day that is symmetric about 60 C weighs its hot half more, so a steeper slope reads more stress.
    errors = records.day_stress_errors(ArrheniusRing(e0), 49)
    assert np.sign(errors[0.2]) == sign
    assert abs(errors[0.8]) > abs(errors[0.2])


def test_records_need_a_model(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["records.py", str(tmp_path)])
    with pytest.raises(SystemExit):
        records.main()
