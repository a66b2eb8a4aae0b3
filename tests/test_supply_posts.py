"""Headroom and offset readings of the bench tables"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_post", ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(module, monkeypatch, tmp_path, record, target):
    if record is not None:
        shutil.copy(CASES / record, tmp_path / target)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    module.main()


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_headroom_known_answer(monkeypatch, tmp_path, capsys):
    print("0.20 V at 100 C is the least headroom, 1.554 times 4kT/q")
    run(load("headroom"), monkeypatch, tmp_path, "mb_headroom_good.txt", "mb_headroom.txt")
    found = figures(capsys.readouterr().out)
    assert found["least_at_c"] == 100
    assert found["vds_over_4kt"] == pytest.approx(0.2 / (4 * 8.617333e-5 * 373.15), rel=1e-4)


@pytest.mark.parametrize("record", ["mb_headroom_short.txt", "loop_garbled.txt", None])
def test_headroom_refuses_a_bad_table(monkeypatch, tmp_path, record):
    print(f"No headroom from {record}")
    with pytest.raises(SystemExit):
        run(load("headroom"), monkeypatch, tmp_path, record, "mb_headroom.txt")


def test_offset_known_answer(monkeypatch, tmp_path, capsys):
    print("At the lowest vcore rtop is 0.4 mV low at -20 C and 0.7 mV high at 100 C")
    run(load("offset"), monkeypatch, tmp_path, "ladder_ref_offset_good.txt", "ladder_ref_offset.txt")
    found = figures(capsys.readouterr().out)
    assert found["vcore_lowest_v"] == pytest.approx(1.37)
    assert found["rtop_offset_mv"] == pytest.approx(0.7, abs=1e-6)
    assert found["rtop_offset_every_mv"] == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("record", ["ladder_ref_offset_cold.txt", "rejection_garbled.txt", None])
def test_offset_refuses_a_bad_table(monkeypatch, tmp_path, record):
    print(f"No offset from {record}")
    with pytest.raises(SystemExit):
        run(load("offset"), monkeypatch, tmp_path, record, "ladder_ref_offset.txt")


def test_offset_tables_agree_in_both_orders(monkeypatch, tmp_path, capsys):
    print("Rows in reverse order give the same worst case")
    names = (CASES / "ladder_ref_offset_good.txt").read_text().splitlines()
    (tmp_path / "ladder_ref_offset.txt").write_text("\n".join([names[0]] + names[:0:-1]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    load("offset").main()
    assert figures(capsys.readouterr().out)["rtop_offset_mv"] == pytest.approx(0.7, abs=1e-6)
