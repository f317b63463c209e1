# -----------------------------------------------------------------------------
# test_json2spice.py    logic netlist writer
# -----------------------------------------------------------------------------

import pytest

import json2spice

KIT = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
.ends
"""


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "bus": {"direction": "output", "bits": [3, 4]}},
        "netnames": {"a": {"bits": [2]}, "bus": {"bits": [3, 4]},
                     "$auto$1": {"bits": [5], "hide_name": 1}},
        "cells": cells}}}


def test_kit_port_order_with_continuation():
    ports = json2spice.kit_ports(KIT)
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert ports["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_cells_follow_kit_order_and_supplies():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nand2_1",
                    "connections": {"Y": [5], "B": [2], "A": ["1"]}},
             "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [3]}}}
    text = json2spice.convert(netlist(cells), "top", json2spice.kit_ports(KIT), "kit.spice")
    lines = text.splitlines()
    assert lines[1] == ".include kit.spice"
    assert lines[2] == ".subckt top DVDD DVSS a bus_0 bus_1"
    assert "X0 DVDD a DVSS DVSS DVDD DVDD n5 sky130_fd_sc_hd__nand2_1" not in text
    assert "X0 DVDD a DVSS DVSS DVDD DVDD auto_1 sky130_fd_sc_hd__nand2_1" in lines
    assert "X1 auto_1 DVSS DVSS DVDD DVDD bus_0 sky130_fd_sc_hd__inv_1" in lines
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {}}}
    with pytest.raises(ValueError, match="not in the kit"):
        json2spice.convert(netlist(cells), "top", json2spice.kit_ports(KIT), "kit.spice")


def test_unconnected_pin_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2]}}}
    with pytest.raises(ValueError, match="pin Y"):
        json2spice.convert(netlist(cells), "top", json2spice.kit_ports(KIT), "kit.spice")


def test_undriven_bit_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["x"], "Y": [3]}}}
    with pytest.raises(ValueError, match="undriven"):
        json2spice.convert(netlist(cells), "top", json2spice.kit_ports(KIT), "kit.spice")


def test_missing_module_fails():
    with pytest.raises(ValueError, match="module"):
        json2spice.convert(netlist({}), "other", json2spice.kit_ports(KIT), "kit.spice")
