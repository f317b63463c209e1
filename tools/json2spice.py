#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# json2spice.py    Yosys JSON netlist to a SPICE subcircuit of kit cells
# -----------------------------------------------------------------------------
"""Write a synthesised module as a SPICE subcircuit of sky130_fd_sc_hd cells.

Yosys's own write_spice guesses the port order of kit cells and leaves out
their supply pins, so the port order is taken from the kit's .subckt lines.
The subcircuit's ports are DVDD DVSS and then the module's ports in order,
a bus as NAME_0 upwards. The file includes the kit's cell netlist, because a
configured netlist is simulated as it is.

Every net that drives cell inputs gets a wire load to DVSS from the
Liberty file's default wire-load model: capacitance per unit length times
the length for the net's fanout, extended by the slope beyond the table.
"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "DVSS", "VNB": "DVSS"}


def kit_ports(spice_text):
    ports = {}
    lines = spice_text.replace("\n+", " ").split("\n")
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return ports


def liberty_group(text, head):
    start = text.find(head)
    if start < 0:
        raise ValueError(f"the Liberty file has no {head}")
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index]
    raise ValueError(f"{head} is not closed")


def wire_load(liberty_text):
    """Return the default wire-load model as a function of fanout, in farads."""
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', liberty_text)
    default = re.search(r'default_wire_load\s*:\s*"?([\w-]+)"?', liberty_text)
    if not unit or not default:
        raise ValueError("the Liberty file names no capacitance unit or default wire load")
    scale = float(unit.group(1)) * {"pf": 1e-12, "ff": 1e-15}[unit.group(2).lower()]
    group = liberty_group(liberty_text, f'wire_load("{default.group(1)}")')
    capacitance = re.search(r"capacitance\s*:\s*([0-9.eE+-]+)", group)
    slope = re.search(r"slope\s*:\s*([0-9.eE+-]+)", group)
    lengths = {int(fanout): float(length) for fanout, length in
               re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)", group)}
    if not capacitance or not slope or not lengths:
        raise ValueError(f"wire load {default.group(1)} lacks its capacitance, slope or lengths")
    per_length = float(capacitance.group(1)) * scale
    last = max(lengths)

    def load(fanout):
        if fanout in lengths:
            return per_length * lengths[fanout]
        return per_length * (lengths[last] + float(slope.group(1)) * (fanout - last))
    return load


def bit_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(),
                            key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
            names[bit] = clean if len(bits) == 1 else f"{clean}_{index}"
    return names


def net(bit, names):
    if bit == "0":
        return "DVSS"
    if bit == "1":
        return "DVDD"
    if isinstance(bit, str):
        raise ValueError(f"undriven or unknown constant bit {bit!r}")
    return names.get(bit, f"n{bit}")


def convert(netlist, top, ports_of, kit, load=None):
    if top not in netlist.get("modules", {}):
        raise ValueError(f"module {top} is not in the netlist")
    module = netlist["modules"][top]
    names = bit_names(module)

    port_nets = []
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            port_nets.append(net(bit, names))

    lines = [f"* {top}: written by tools/json2spice.py from the Yosys netlist, do not edit",
             f".include {kit}",
             f".subckt {top} DVDD DVSS {' '.join(port_nets)}"]
    fanout = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of:
            raise ValueError(f"cell {kind} is not in the kit's netlist")
        pins = []
        for pin in ports_of[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0], names))
                if cell.get("port_directions", {}).get(pin) == "input":
                    fanout[pins[-1]] = fanout.get(pins[-1], 0) + 1
            else:
                raise ValueError(f"pin {pin} of {name} ({kind}) is unconnected")
        lines.append(f"X{index} {' '.join(pins)} {kind}")

    if load is not None:
        lines.append("* wire loads")
        wires = sorted(item for item in fanout.items() if item[0] not in SUPPLIES.values())
        for index, (name, count) in enumerate(wires):
            lines.append(f"CW{index} {name} DVSS {load(count) * 1e15:.3f}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("top")
    parser.add_argument("--kit", required=True, help="the kit's cell netlist")
    parser.add_argument("--liberty", required=True, help="Liberty file with the wire-load model")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        netlist = json.loads(Path(arguments.json).read_text())
        kit = Path(arguments.kit).resolve()
        load = wire_load(Path(arguments.liberty).read_text())
        text = convert(netlist, arguments.top, kit_ports(kit.read_text()), kit, load)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"json2spice: {error}")
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
