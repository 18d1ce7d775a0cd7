#!/usr/bin/env python3
"""Writes a Yosys JSON netlist of kit cells as a SPICE subcircuit, with the kit's own port order."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


def kit_ports():
    ports = {}
    for line in KIT_SPICE.read_text().splitlines():
        match = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def write(netlist, top, subckt):
    module = netlist["modules"][top]
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name if len(net["bits"]) == 1 else f"{name}{index}")

    def net(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if bit in ("x", "z"):
            raise ValueError("the netlist has an undriven constant")
        return names[bit]

    pins = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        pins += [spice_name(name) if len(bits) == 1 else f"{spice_name(name)}{i}" for i in range(len(bits))]

    ports = kit_ports()
    lines = [f"* {top} as kit cells, written from the Yosys netlist by scripts/cells_netlist.py",
             f".subckt {subckt} vdd vss {' '.join(pins)}"]
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"cell {name} is a {kind}, which is no kit cell")
        nodes = []
        for port in ports[kind]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in cell["connections"]:
                nodes.append(net(cell["connections"][port][0]))
            elif kind.endswith("conb_1") and port in ("HI", "LO"):
                nodes.append(f"unused_{spice_name(name)}_{port}")
            else:
                raise ValueError(f"cell {name} ({kind}) leaves {port} unconnected")
        lines.append(f"x{spice_name(name)} {' '.join(nodes)} {kind}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        text = write(json.loads(Path(args.json).read_text()), args.top, args.subckt)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"cells_netlist: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
