import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import spice_netlist  # noqa: E402

LIBRARY = """.subckt sg13g2_inv_1 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_nand2_1 Y A B
+ VDD VSS
.ends
"""


def module(cells):
    return {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [5]}},
        "netnames": {"_004_": {"hide_name": 0, "bits": [4]}, "state[1]": {"hide_name": 0, "bits": [6]}},
        "cells": cells,
    }


CELLS = {
    "_10_": {"type": "sg13g2_nand2_1", "connections": {"B": [3], "A": [2], "Y": [4]}},
    "_11_": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}},
}


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("x") and not line.startswith("xwire")]


def test_library_port_order_with_continuation():
    ports = spice_netlist.subckt_ports(LIBRARY)
    assert ports["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert ports["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_pins_follow_the_kit_order_not_the_netlist_order():
    text = spice_netlist.write_spice(module(CELLS), spice_netlist.subckt_ports(LIBRARY), "seq", "test.v")
    assert ".subckt seq a b y VDD VSS" in text
    assert instance_lines(text) == ["x10 n4 a b VDD VSS sg13g2_nand2_1", "x11 y n4 VDD VSS sg13g2_inv_1"]


def test_wire_load_counts_pins():
    text = spice_netlist.write_spice(module(CELLS), spice_netlist.subckt_ports(LIBRARY), "seq", "test.v")
    assert "xwire_n4 n4 VSS cparasitic C=2f" in text
    assert "xwire_a" not in text


def test_probe_gives_each_cell_its_own_supply():
    text = spice_netlist.write_spice(module(CELLS), spice_netlist.subckt_ports(LIBRARY), "seq", "test.v", probe=True)
    assert instance_lines(text)[0] == "x10 n4 a b vdd_10 VSS sg13g2_nand2_1"
    assert "vprobe_sg13g2_nand2_1__10 VDD vdd_10 0" in text
    assert "vprobe_sg13g2_inv_1__11 VDD vdd_11 0" in text


def test_readable_net_names_are_kept():
    cells = dict(CELLS, _12_={"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [6]}})
    text = spice_netlist.write_spice(module(cells), spice_netlist.subckt_ports(LIBRARY), "seq", "test.v")
    assert "x12 state_1 y VDD VSS sg13g2_inv_1" in instance_lines(text)


def test_unknown_cell_fails():
    cells = {"_10_": {"type": "sg13g2_nor9_1", "connections": {"A": [2], "Y": [5]}}}
    with pytest.raises(spice_netlist.NetlistError, match="not in the kit"):
        spice_netlist.write_spice(module(cells), spice_netlist.subckt_ports(LIBRARY), "seq", "test.v")


def test_unknown_pin_fails():
    cells = {"_10_": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Z": [5]}}}
    with pytest.raises(spice_netlist.NetlistError, match="lacks"):
        spice_netlist.write_spice(module(cells), spice_netlist.subckt_ports(LIBRARY), "seq", "test.v")


def test_empty_module_fails():
    with pytest.raises(spice_netlist.NetlistError, match="no cells"):
        spice_netlist.write_spice(module({}), spice_netlist.subckt_ports(LIBRARY), "seq", "test.v")
