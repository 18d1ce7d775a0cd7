#!/usr/bin/env python3
"""Copies a netlisted leaf with one device's gate moved onto a new pin, to open a feedback loop for AC."""

import argparse
import sys
from pathlib import Path


def break_loop(text, subckt, device, net, pin):
    lines = []
    found_subckt = found_device = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            line = f".subckt {subckt}_open {' '.join(words[2:])} {net} {pin}"
            found_subckt = True
        elif words and words[0].upper() == device.upper():
            if len(words) < 3 or words[2] != net:
                raise ValueError(f"the gate of {device} is not on {net}")
            words[2] = pin
            line = " ".join(words)
            found_device = True
        elif words[:1] == [".ends"] and found_subckt:
            line = f".ends {subckt}_open"
        lines.append(line)
    if not (found_subckt and found_device):
        raise ValueError(f"no subcircuit {subckt} with device {device}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--device", required=True)
    parser.add_argument("--net", required=True, help="the loop's net at that gate, also brought out as a pin")
    parser.add_argument("--pin", required=True, help="the new pin that drives the gate")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    try:
        text = break_loop(args.netlist.read_text(), args.subckt, args.device, args.net, args.pin)
    except (OSError, ValueError) as error:
        sys.exit(f"break_loop: {error}")
    args.output.write_text(f"* {args.subckt} with its loop opened, written by scripts/break_loop.py\n" + text)


if __name__ == "__main__":
    main()
