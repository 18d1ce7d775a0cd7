#!/usr/bin/env python3
"""Type out a leaf's device list (spice/leaf/NAME.spice) as an xschem schematic (xschem/NAME.sch)."""

import argparse
import os
import re
import sys
from pathlib import Path

PDK_XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
STDCELL_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MOS_MODELS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"}
COLUMNS = 6
PITCH_X = 420
PITCH_Y = 260


class LeafError(Exception):
    pass


def symbol_pins(symbol):
    """Pin name to pin centre, read from a kit symbol."""
    path = PDK_XSCHEM / symbol
    pins = {}
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise LeafError(f"no pins in symbol {symbol}")
    return pins


def stdcell_ports(cell):
    """Port order of a kit standard cell, from the kit's SPICE."""
    pattern = re.compile(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", re.IGNORECASE)
    for line in STDCELL_SPICE.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return match.group(1).split()
    raise LeafError(f"kit cell {cell} not found")


def parse_leaf(text):
    title = None
    name = None
    ports = []
    devices = []
    comment = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if title is None:
                title = line.lstrip("* ").strip()
            else:
                comment = line.lstrip("* ").strip()
            continue
        if line.startswith("+"):
            raise LeafError(f"line {number}: continuation lines are not typed out")
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            break
        elif keyword[0] in "xc":
            devices.append((words, comment, number))
        else:
            raise LeafError(f"line {number}: cannot type out '{line}'")
    if name is None:
        raise LeafError("no .subckt line")
    return title, name, ports, devices


def split_device(words, number):
    nodes, params, model = [], {}, None
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif model is None and word.startswith("sky130_fd_"):
            model = word
        elif model is None:
            nodes.append(word)
        else:
            raise LeafError(f"line {number}: stray word '{word}'")
    return nodes, model, params


def place(words, comment, number, x, y):
    """xschem lines for one device: the symbol, a label on each pin, and its comment."""
    instance = words[0]
    lines = []
    labels = []
    if instance[0].lower() == "c":
        net_p, net_m, value = words[1], words[2], words[3]
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={instance} value={value} m=1}}")
        pins = {"p": (0, -30), "m": (0, 30)}
        labels = [("p", net_p), ("m", net_m)]
    else:
        nodes, model, params = split_device(words, number)
        if model is None:
            raise LeafError(f"line {number}: no kit model")
        short = model.replace("sky130_fd_pr__", "")
        name = instance[1:]
        if short in MOS_MODELS:
            if len(nodes) != 4:
                raise LeafError(f"line {number}: a MOS takes four nodes")
            symbol = f"sky130_fd_pr/{short}.sym"
            keys = ["l", "w", "nf", "ad", "as", "pd", "ps"]
            missing = [k for k in keys if k not in params]
            if missing:
                raise LeafError(f"line {number}: {instance} lacks {' '.join(missing)}")
            # The symbol always writes nrd and nrs, so a device list without them gets the models' own
            # default of 0.14 / W typed in.
            default_nr = f"{0.14 / float(params['w']):.6g}"
            attributes = (f"name={name} L={params['l']} W={params['w']} nf={params['nf']} "
                          f"ad={params['ad']} as={params['as']} pd={params['pd']} ps={params['ps']} "
                          f"nrd={params.get('nrd', default_nr)} nrs={params.get('nrs', default_nr)} sa=0 sb=0 sd=0 "
                          f"mult=1 model={short} spiceprefix=X")
            labels = list(zip(["D", "G", "S", "B"], nodes))
        elif short == "res_high_po":
            symbol = "sky130_fd_pr/res_high_po.sym"
            attributes = f"name={name} W={params['w']} L={params['l']} model=res_high_po spiceprefix=X mult=1"
            labels = list(zip(["M", "P", "B"], nodes))
        elif short == "cap_mim_m3_1":
            symbol = "sky130_fd_pr/cap_mim_m3_1.sym"
            attributes = f"name={name} W={params['w']} L={params['l']} MF=1 model=cap_mim_m3_1 spiceprefix=X"
            labels = list(zip(["c0", "c1"], nodes))
        elif model.startswith("sky130_fd_sc_hd__"):
            cell = model.replace("sky130_fd_sc_hd__", "")
            symbol = f"sky130_stdcells/{cell}.sym"
            order = stdcell_ports(model)
            if len(order) != len(nodes):
                raise LeafError(f"line {number}: {model} takes {len(order)} nodes")
            supplies = {"VGND", "VNB", "VPB", "VPWR"}
            attributes = f"name={instance} prefix=sky130_fd_sc_hd__ " + " ".join(
                f"{port}={net}" for port, net in zip(order, nodes) if port in supplies)
            labels = [(port, net) for port, net in zip(order, nodes) if port not in supplies]
        else:
            raise LeafError(f"line {number}: no symbol for {model}")
        pins = symbol_pins(symbol)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
    for index, (pin, net) in enumerate(labels):
        if pin not in pins:
            raise LeafError(f"line {number}: symbol has no pin {pin}")
        px, py = pins[pin]
        flip = 1 if px > 0 else 0
        lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l_{instance}_{index} lab={net}}}")
    if comment:
        text = comment.replace("{", "(").replace("}", ")")
        lines.append(f"T {{{text}}} {x + 50} {y - 50} 0 0 0.2 0.2 {{}}")
    return lines


def typeout(source):
    title, name, ports, devices = parse_leaf(source.read_text())
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: {title} (typed out from spice/leaf/{source.name} by xschem/typeout.py)}} "
               f"-400 -400 0 0 0.4 0.4 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -400 {-300 + 40 * index} 0 0 {{name=p{index} lab={port}}}")
    for index, (words, comment, number) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        out.extend(place(words, comment, number, x, y))
    return name, "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    try:
        _, text = typeout(args.source)
    except (LeafError, OSError) as error:
        sys.exit(f"typeout: {args.source}: {error}")
    args.output.write_text(text)


if __name__ == "__main__":
    main()
