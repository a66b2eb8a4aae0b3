"""Extra and missing fout edges against a ring node"""

from pathlib import Path

import numpy as np
import pytest

from faite import edges
from faite.edges import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


@pytest.mark.parametrize("name, expected", [
    ("ring_clean.txt", 0),
    ("ring_double.txt", 1),
    ("ring_missing.txt", 1),
    ("ring_double_and_missing.txt", 2),
])
def test_known_answer(name, expected):
    print(f"Edge difference of {name}")
    difference, periods = edges.ring_record_difference(CASES / name, VDD)
    assert difference == expected
    assert periods == 7


def test_totals_would_hide_a_pair():
    print("A double and a missing edge cancel in totals but not in pairs")
    columns = edges.read_wave(CASES / "ring_double_and_missing.txt")
    node = edges.rising_crossings(columns["time"], columns["v(xring.n3)"], 0.6)
    fout = edges.rising_crossings(columns["time"], columns["v(fout)"], 0.9)
    assert fout.size == node.size
    assert edges.edge_difference(node, fout) == 2


def test_fout_follows_the_node():
    print("fout rises a fifth of a period after the ring node")
    columns = edges.read_wave(CASES / "ring_clean.txt")
    node = edges.rising_crossings(columns["time"], columns["v(xring.n3)"], 0.6)
    fout = edges.rising_crossings(columns["time"], columns["v(fout)"], 0.9)
    assert node.size == fout.size == 10
    assert np.allclose(fout - node, 0.2e-3, atol=15e-6)
    assert edges.edge_difference(node, fout) == 0


def test_too_short_a_record_fails():
    print("Four crossings leave one whole period after start-up")
    with pytest.raises(MeasurementError, match="whole ring periods"):
        edges.edge_difference([1.0, 2.0, 3.0, 4.0], [1.2, 2.2, 3.2, 4.2])


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_node"])
def test_bad_record_fails(tmp_path, damage):
    print(f"Ring record that is {damage}")
    path = tmp_path / "ring.txt"
    if damage == "garbled":
        text = (CASES / "ring_clean.txt").read_text().split("\n")
        text[5] = text[5].replace("e", "q", 1)
        path.write_text("\n".join(text))
    elif damage == "no_node":
        text = (CASES / "ring_clean.txt").read_text().replace("v(xring.n3)", "v(xring.n2)")
        path.write_text(text)
    with pytest.raises(MeasurementError):
        edges.ring_record_difference(path, VDD)


def test_claimed_edges_take_the_fout_edge():
    print("Each ring-node crossing moves to the fout edge that follows it")
    columns = edges.read_wave(CASES / "ring_clean.txt")
    node = edges.rising_crossings(columns["time"], columns["v(xring.n3)"], 0.6)
    fout = edges.rising_crossings(columns["time"], columns["v(fout)"], 0.9)
    claimed = edges.claimed_edges(node, fout)
    assert claimed.size == node.size
    assert np.allclose(claimed[1:], fout[1:node.size], atol=1e-9)


def test_claimed_edges_skip_a_double_and_fill_a_gap():
    print("A double fout edge is not claimed, a missing one is filled at the median delay")
    double = edges.read_wave(CASES / "ring_double_and_missing.txt")
    node = edges.rising_crossings(double["time"], double["v(xring.n3)"], 0.6)
    fout = edges.rising_crossings(double["time"], double["v(fout)"], 0.9)
    claimed = edges.claimed_edges(node, fout)
    clean = edges.read_wave(CASES / "ring_clean.txt")
    expected = edges.rising_crossings(clean["time"], clean["v(fout)"], 0.9)
    assert claimed.size == node.size
    assert np.allclose(claimed[1:], expected[1:node.size], atol=2e-6)
    assert np.setdiff1d(np.round(fout, 7), np.round(claimed, 7)).size == 1


def test_claimed_edges_need_a_following_edge():
    print("No fout edge within half a period of any crossing")
    with pytest.raises(MeasurementError, match="half a period"):
        edges.claimed_edges([1.0, 2.0, 3.0, 4.0], [1.7, 2.7, 3.7])
