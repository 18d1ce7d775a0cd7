#!/usr/bin/env python3
"""Pair-offset bench: runs benches/pair_offset.sp with every D2 unit of the core found by its nets."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/pair_offset.sp"
LEAF = ROOT / "spice/leaf/thermo_core.spice"
FIGURES = ("ratio_plus", "ratio_minus", "shift_pct", "settle_worst_us")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise BenchError(f"no complete .subckt {name} in the netlist")


def d2_units(text):
    """Names and multipliers of the sky130_fd_pr__nfet_01v8 devices with drain d2_c and gate rb_top, in the
    core. The merged extraction holds the units as one instance with m equal to their count."""
    found = []
    for words in map(str.split, subcircuit(text, "thermo_core")):
        if len(words) > 5 and words[0][0] in "Xx" and words[1:3] == ["d2_c", "rb_top"] \
                and words[5] == "sky130_fd_pr__nfet_01v8":
            multipliers = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("m=")]
            found.append((words[0], int(multipliers[0]) if multipliers else 1))
    return found


def leaf_units():
    count = len(re.findall(r"^XD2_\d+ ", LEAF.read_text(), re.M))
    if count == 0:
        raise BenchError(f"no D2 units in {LEAF}")
    return count


def run(work, header, netlist, units):
    names = " ".join(f"m.xcore.{unit.lower()}.msky130_fd_pr__nfet_01v8" for unit, _ in units)
    title, _, body = DECK.read_text().partition("\n")
    deck = work / "pair_offset_run.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n.control\nset d2_units = ( {names} )\n.endc\n{body}")
    log = deck.with_suffix(".log")
    text = ngspice_run.run(deck, work, os.environ | {"ROOT": str(ROOT)})
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times; see {log}")
        values[name] = float(found[0])
    return values


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        units = d2_units(netlist.read_text(errors="replace"))
        expected = leaf_units()
        count = sum(multiplier for _, multiplier in units)
        if count != expected:
            raise BenchError(f"found {count} D2 units in {netlist}, the leaf has {expected}")
        values = run(work, os.environ["SIGNOFF_HEADER"], netlist, units)
    except (BenchError, KeyError, OSError) as error:
        sys.exit(f"pair-offset bench: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
