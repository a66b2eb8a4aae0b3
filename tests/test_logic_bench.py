"""Figures of the logic bench"""

import importlib.util
import sys
from pathlib import Path

import pytest

# Load the bench by its path, because benches/ on sys.path would hide the model package
_SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "benches/logic.py")
logic = importlib.util.module_from_spec(_SPEC)
sys.modules["logic_bench"] = logic
_SPEC.loader.exec_module(logic)
BenchError, parse_figures = logic.BenchError, logic.parse_figures

NAMES = ("failures", "windows_checked")
CLEAN = [
    "Random settings, rings, clears and power-downs\n",
    "  50 windows compared by cycle 85846, 0 failures\n",
    "failures = 0\n",
    "windows_checked = 242\n",
]


def test_clean_run():
    print("Both figures of a clean run")
    assert parse_figures(CLEAN, NAMES) == {"failures": 0, "windows_checked": 242}


def test_progress_lines_are_no_figures():
    print("A count inside a progress line is not taken as a figure")
    lines = ["FAIL at cycle 12: failures = 3 so far\n"] + CLEAN
    assert parse_figures(lines, NAMES)["failures"] == 0


@pytest.mark.parametrize("dropped", NAMES)
def test_missing_figure(dropped):
    print(f"A run without {dropped} fails")
    lines = [line for line in CLEAN if not line.startswith(dropped)]
    with pytest.raises(BenchError, match=dropped):
        parse_figures(lines, NAMES)


@pytest.mark.parametrize("garbled", [
    "failures = ",
    "failures = x",
    "failures = -1",
    "failures = 1.5",
    "failures = 0 0",
    "failures = 12abc",
])
def test_garbled_figure(garbled):
    print(f"A garbled line fails: {garbled!r}")
    lines = [garbled + "\n" if line.startswith("failures") else line for line in CLEAN]
    with pytest.raises(BenchError, match="failures"):
        parse_figures(lines, NAMES)


def test_figure_printed_twice():
    print("A figure printed twice fails")
    with pytest.raises(BenchError, match="twice"):
        parse_figures(CLEAN + ["failures = 0\n"], NAMES)


def test_run_that_exits_nonzero(tmp_path):
    print("A simulation that exits non-zero fails, whatever it printed")
    command = [sys.executable, "-c", "print('failures = 0'); print('windows_checked = 242'); exit(1)"]
    with pytest.raises(BenchError, match="status 1"):
        logic.run(command, tmp_path, NAMES)


def test_tool_missing(tmp_path):
    print("A tool that is not there fails")
    with pytest.raises(BenchError, match="can't be started"):
        logic.run([str(tmp_path / "no_such_tool")], tmp_path)
