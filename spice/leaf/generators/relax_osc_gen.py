#!/usr/bin/env python3
"""Types out relax_osc.spice from the device table below."""
import sys

PINS = "vdd vss en_a vth iosc ibias osc"
MOS = {"n": "sky130_fd_pr__nfet_01v8", "nl": "sky130_fd_pr__nfet_01v8_lvt",
       "p": "sky130_fd_pr__pfet_01v8", "pl": "sky130_fd_pr__pfet_01v8_lvt",
       "ph": "sky130_fd_pr__pfet_01v8_hvt"}

# (comment or None, line) entries; mos(name, kind, d, g, s, b, w, l)
rows = []


def note(text):
    rows.append(("*", text))


def mos(name, kind, d, g, s, b, w, l):
    a = w * 0.29
    p = 2 * (w + 0.29)
    rows.append(("", f"X{name} {d} {g} {s} {b} {MOS[kind]} L={l:g} W={w:g} nf=1 "
                     f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g} mult=1 m=1"))


def raw(line):
    rows.append(("", line))


exec(open(sys.argv[1]).read())
exec(open(sys.argv[3]).read())

out = ["* relax_osc: MIM ramp, two-stage comparator, timed reset and gated output (typed out by spice/leaf/generators/relax_osc_gen.py from relax_osc_design.py and relax_osc_params.py)",
       f".subckt relax_osc {PINS}"]
for kind, text in rows:
    out.append(f"* {text}" if kind == "*" else text)
out.append(".ends")
open(sys.argv[2], "w").write("\n".join(out) + "\n")
