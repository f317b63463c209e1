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


LIBERTY = """library (cells) {
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Small") {
      capacitance : 1.0e-05;
      slope : 5.0;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
    }
    wire_load("Large") {
      capacitance : 9.0e-05;
      slope : 50.0;
      fanout_length( 1, 200.0);
    }
    default_wire_load : "Small" ;
}
"""


def test_wire_load_from_default_table():
    load = json2spice.wire_load(LIBERTY)
    assert load(1) == pytest.approx(0.2e-15)
    assert load(2) == pytest.approx(0.3e-15)
    # beyond the table by the slope: 30 + 3 * 5 um
    assert load(5) == pytest.approx(0.45e-15)


def test_wire_load_in_femtofarad_units():
    load = json2spice.wire_load(LIBERTY.replace('"pf"', '"ff"'))
    assert load(1) == pytest.approx(0.2e-18)


def test_wire_load_without_default_fails():
    with pytest.raises(ValueError, match="default wire load"):
        json2spice.wire_load(LIBERTY.replace('default_wire_load : "Small" ;', ""))


def test_wire_load_without_lengths_fails():
    broken = LIBERTY.replace("fanout_length( 1, 20.0);", "").replace("fanout_length( 2, 30.0);", "")
    with pytest.raises(ValueError, match="lacks"):
        json2spice.wire_load(broken)


def test_wire_loads_count_inputs_only():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nand2_1",
                    "port_directions": {"A": "input", "B": "input", "Y": "output"},
                    "connections": {"Y": [5], "B": [2], "A": [2]}},
             "u2": {"type": "sky130_fd_sc_hd__inv_1",
                    "port_directions": {"A": "input", "Y": "output"},
                    "connections": {"A": [5], "Y": [3]}}}
    text = json2spice.convert(netlist(cells), "top", json2spice.kit_ports(KIT), "kit.spice",
                              json2spice.wire_load(LIBERTY))
    loads = [line for line in text.splitlines() if line.startswith("CW")]
    # a drives two inputs, auto_1 one; bus_0 drives none
    assert loads == ["CW0 a DVSS 0.300f", "CW1 auto_1 DVSS 0.200f"]
