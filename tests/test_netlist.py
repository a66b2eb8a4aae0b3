"""Loop breaks in a copy of a cell netlist"""

from pathlib import Path

import pytest

from faite import netlist
from faite.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases"
TEXT = (CASES / "netlist_regulator.spice").read_text()
OUTPUT_STAGE = [("rail", "og", "vdd", "vdd"), ("rail", "og")]


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_twin_output_devices_are_refused():
    print("The pass device and a twin with the same nodes can't be told apart")
    with pytest.raises(NetlistError, match="2 devices"):
        netlist.split_net(TEXT, "reg", "rail", "rail_drive", OUTPUT_STAGE)


def test_capacitor_moves_alone():
    print("Move the Miller capacitor's rail plate only")
    opened = netlist.split_net(TEXT, "reg", "rail", "rail_drive", [("rail", "og")])
    assert device(opened, "XCC")[1:3] == ["rail_drive", "og"]
    assert device(opened, "XPASS")[1] == "rail"


def test_output_stage_moves_and_the_load_stays():
    print("Split the rail between the pass device with its Miller capacitor and the load")
    text = TEXT.replace("XTWIN1 rail og vdd vdd", "XTWIN1 rail og vss vdd")
    opened = netlist.split_net(text, "reg", "rail", "rail_drive", [("rail", "og", "vdd", "vdd"), ("rail", "og")])
    assert device(opened, "XPASS")[1:5] == ["rail_drive", "og", "vdd", "vdd"]
    assert device(opened, "XCC")[1:3] == ["rail_drive", "og"]
    assert device(opened, "XTWIN1")[1] == "rail"
    assert device(opened, "XDIV")[3:5] == ["rail", "rail"]
    assert device(opened, "C1")[1] == "rail"


def test_continuation_lines_are_joined():
    print("A device written over two lines")
    opened = netlist.split_net(TEXT, "reg", "rail", "rail_drive", [("rail", "vss")])
    assert device(opened, "XCR") == ["XCR", "rail_drive", "vss", "sky130_fd_pr__cap_mim_m3_1", "w=22", "l=22"]


def test_gate_moves_alone():
    print("Split a gate: only the one gate terminal moves")
    opened = netlist.split_net(TEXT, "reg", "og", "og_gate", [("og", "vref", None, None)])
    assert device(opened, "XOTA")[1:3] == ["og_gate", "vref"]
    assert device(opened, "XCC")[2] == "og"


@pytest.mark.parametrize("cell, net, new_net, devices, message", [
    ("nocell", "rail", "rail_drive", [("rail", "og")], "no subcircuit"),
    ("twin", "rail", "rail_drive", [("rail", "og", "vdd", "vdd")], "2 devices"),
    ("reg", "rail", "rail_drive", [("rail", "mid")], "0 devices"),
    ("reg", "rail", "og", [("rail", "og")], "already has a net og"),
])
def test_refused_breaks(cell, net, new_net, devices, message):
    print(f"Refuse {cell} {net} -> {new_net}")
    with pytest.raises(NetlistError, match=message):
        netlist.split_net(TEXT, cell, net, new_net, devices)


def test_missing_ends_fails():
    print("A subcircuit cut off before .ends")
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.split_net(TEXT.split(".ends")[0], "reg", "rail", "rail_drive", [("rail", "og")])


def test_drain_and_source_in_either_order():
    print("An extracted pass device listed source first")
    text = TEXT.replace("XPASS rail og vdd vdd", "XPASS vdd og rail vdd").replace("XTWIN1 rail og vdd vdd", "XTWIN1 rail og vss vdd")
    opened = netlist.split_net(text, "reg", "rail", "rail_drive", [("rail", "og", "vdd", "vdd"), ("rail", "og")])
    assert device(opened, "XPASS")[1:5] == ["vdd", "og", "rail_drive", "vdd"]


TOP = """* top level for the ammeter tests
.subckt top vdd vss iout fout
xtl vdd vss id2 iout tl
xring vdd vss iout fout ring
Cwire_iout iout vss 10f
.ends top
"""


def test_instance_terminal_moves():
    print("Move the ring's iout terminal, so that a source between the nets reads IOUT")
    opened = netlist.move_instance_terminal(TOP, "top", "xring", "iout", "iout_ring")
    assert device(opened, "xring") == ["xring", "vdd", "vss", "iout_ring", "fout", "ring"]
    assert device(opened, "xtl")[4] == "iout"
    assert device(opened, "Cwire_iout")[1] == "iout"


@pytest.mark.parametrize("instance, net, new_net, message", [
    ("xnone", "iout", "iout_ring", "0 instances"),
    ("xring", "id2", "id2_ring", "0 terminals"),
    ("xring", "iout", "fout", "already has a net fout"),
    ("xring", "ring", "ring_x", "0 terminals"),
])
def test_refused_ammeters(instance, net, new_net, message):
    print(f"Refuse {instance} {net} -> {new_net}")
    with pytest.raises(NetlistError, match=message):
        netlist.move_instance_terminal(TOP, "top", instance, net, new_net)
