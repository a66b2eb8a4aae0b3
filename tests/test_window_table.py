"""Window table of the datasheet against a day at 100 C"""

import re
from pathlib import Path

import pytest

from faite import windows

DATASHEET = Path(__file__).resolve().parents[1] / "doc" / "datasheet.md"

# Ring frequencies at ff_hot and 100 C: tap 0 from the power bench (fout_khz = 176.84) and the
# trimmed 0.2 eV tap from the arrhenius bench (f_hz_100 = 3405.2), both schematic runs.
MEASURED_HZ = {"tap 0": 176.84e3, "0.2 eV (tap 49)": 3405.2}


def table_rows():
    rows = []
    text = DATASHEET.read_text()
    section = text[text.index("## Window for each setting"):]
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[0] in MEASURED_HZ:
            rows.append((cells[0], int(cells[2]), int(cells[3])))
    return rows


def test_table_has_every_setting_and_power():
    rows = table_rows()
    assert {(setting, n) for setting, n, _ in rows} == {(s, n) for s in MEASURED_HZ for n in (1, 2, 4)}


@pytest.mark.parametrize("setting,n,window_select", table_rows())
def test_a_day_stays_below_full_scale(setting, n, window_select):
    f = MEASURED_HZ[setting]
    assert windows.day_sum(f, n, window_select) < windows.ACC_LIMIT / 2
    assert windows.window_count(f, window_select) < windows.COUNT_LIMIT


def test_day_sum_known_answer():
    # 1 kHz, n = 2, 128-cycle windows: 22118.4 windows of 3.90625 counts
    assert windows.day_sum(1000.0, 2, 0) == pytest.approx(86400 / (128 / 32768) * (128 / 32.768) ** 2)
    assert windows.day_sum(1000.0, 1, 3) == pytest.approx(86400 * 1000.0)


def test_day_sum_catches_a_window_too_long_for_n4():
    assert windows.day_sum(176.84e3, 4, 1) > windows.ACC_LIMIT


@pytest.mark.parametrize("n,window_select,f", [(3, 0, 1.0), (2, 8, 1.0), (2, -1, 1.0), (2, 0, 0.0)])
def test_day_sum_refuses_bad_settings(n, window_select, f):
    with pytest.raises(ValueError):
        windows.day_sum(f, n, window_select)
