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


def convert(netlist, top, ports_of, kit):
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
            else:
                raise ValueError(f"pin {pin} of {name} ({kind}) is unconnected")
        lines.append(f"X{index} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("top")
    parser.add_argument("--kit", required=True, help="the kit's cell netlist")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        netlist = json.loads(Path(arguments.json).read_text())
        kit = Path(arguments.kit).resolve()
        text = convert(netlist, arguments.top, kit_ports(kit.read_text()), kit)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"json2spice: {error}")
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
