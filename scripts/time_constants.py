#!/usr/bin/env python3
"""Time constants of the front end's first-order nodes in the running state after enable."""

import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Instances of the front end in benches/include/held_output.spice
INSTANCES = {"xcore": "thermo_core", "xref": "offset_ref", "xsub": "trim_subtractor"}

# Corners of the limits file, as signoff's run decks include the kit's combined models
CORNERS = {
    "ss_cold": ("ss", "high", "high", -40, 1.6),
    "tt": ("tt", "typical", "typical", 27, 1.8),
    "ff_hot": ("ff", "low", "low", 125, 1.95),
}


@dataclass(frozen=True)
class Row:
    label: str
    nodes: tuple
    driver: str
    device: str
    reason: str
    drive: str = "diode"
    resistor: tuple = ()


# Each row: the nets that move together, the driver as "instance: net gate net" (the two channel nets in either
# order, every matching unit counted), the driver's schematic name, why the node is first order, and how the
# driver acts on it: a diode gives g_m + g_ds, a source g_m + g_mbs + g_ds, and a loop g_m alone, where the node
# closes a loop over the driver's gate. A row driven through a resistor names the resistor's two ends, and its
# driver is the device that carries the resistor's current, which gives R from the running state.
ROWS = [
    Row("ref_p", ("xcore.ref_p",), "xcore: refin_mid ref_p vddi", "RefInM0/1",
        "cascoded diode of the I_REF mirror, gates of every I_REF copy"),
    Row("vcp", ("xcore.vcp",), "xcore: vcp vcp vddi", "Vcp",
        "diode, gates of every PMOS cascode"),
    Row("peak_b", ("xcore.peak_b",), "xcore: peak_b peak_a vss", "Mp1",
        "Mp1 acts as a diode through R_p, gates of Mp2 and the start-up sense"),
    Row("peak_a", ("xcore.peak_a",), "xcore: peak_b peak_a vss", "R_p",
        "gate of Mp1, hangs on peak_b through R_p", "resistor", ("xcore.peak_a", "xcore.peak_b")),
    Row("mp2_d", ("xcore.mp2_d",), "xcore: ref_p vcn mp2_d", "MpC0",
        "source of the peaking cascode", "source"),
    Row("vcn", ("xcore.vcn",), "xcore: vcn vcn vcn_low", "Vcn",
        "diode, peaking and pair cascode gates"),
    Row("rb_bot", ("xcore.rb_bot",), "xcore: rb_bot rb_bot vss", "Mb",
        "diode under R_b, gates of D1, the sinks and both bias outputs"),
    Row("rb_top", ("xcore.rb_top",), "xcore: rb_bot rb_bot vss", "R_b",
        "gates of D2, hangs on rb_bot through R_b", "resistor", ("xcore.rb_top", "xcore.rb_bot")),
    Row("d1_p", ("xcore.d1_p",), "xcore: d1in_mid d1_p vddi", "D1InM0",
        "cascoded diode of the D1 mirror"),
    Row("d2_p", ("xcore.d2_p",), "xcore: d2in_mid d2_p vddi", "D2InM0",
        "cascoded diode of the D2 mirror"),
    Row("tl_g1", ("xcore.tl_g1",), "xcore: tl_g1 tl_g1 tl_s61", "M1",
        "diode of the translinear loop"),
    Row("tl_g3", ("xcore.tl_g3",), "xcore: tl_g3 tl_g3 tl_s23", "M3",
        "diode of the translinear loop"),
    Row("tl_g5", ("xcore.tl_g5",), "xcore: tl_g5 tl_g5 tl_s45", "M5",
        "diode of the translinear loop"),
    Row("tl_s61", ("xcore.tl_s61",), "xcore: tl_s61 tl_s61 vss", "M6o",
        "tail diode of the translinear loop"),
    Row("out_p", ("xcore.out_p",), "xcore: loopin_mid out_p vddi", "LoopInM0",
        "cascoded diode of the loop output mirror"),
    Row("ibias", ("xref.ibias", "xcore.ibias_ref"), "xref: ibias ibias rail", "BIAS",
        "diode of the OTA bias, fed by the core"),
    Row("load", ("xref.load",), "xref: load load vss", "LOAD_D",
        "diode of the OTA load"),
    Row("ota_out", ("xref.ota_out",), "xref: ota_out fb tail", "IN_FB",
        "one-stage OTA as a follower, its closed loop settles as C over the pair's g_m", "loop"),
    Row("follow", ("xref.follow",), "xref: mirror_mid follow rail", "MIR_D",
        "cascoded diode of the I_OFF mirror"),
    Row("ref.bias_cp", ("xref.bias_cp",), "xref: bias_cp bias_cp bias_stack", "CASC_B2",
        "diode, I_OFF mirror cascode gates"),
    Row("iptat", ("xsub.iptat", "xcore.iptat"), "xsub: iptat iptat ptat_gate", "PTAT_D_C",
        "stacked diode, the core's output node"),
    Row("ptat_gate", ("xsub.ptat_gate", "xsub.iptat", "xcore.iptat"), "xsub: ptat_gate ptat_gate vss",
        "PTAT_D_M0/1", "diode of the I_PTAT mirror, iptat on its stack moves with it"),
    Row("ioff", ("xsub.ioff", "xref.ioff"), "xsub: ioff ioff off_gate", "OFF_D_C",
        "stacked diode, offset_ref's output node"),
    Row("off_gate", ("xsub.off_gate", "xsub.ioff", "xref.ioff"), "xsub: off_gate off_gate vss", "OFF_D_M0/1",
        "diode of the I_OFF mirror, ioff on its stack moves with it"),
    Row("loop_a", ("xsub.loop_a",), "xsub: loop_a_mid loop_a vdd", "LOOP_A",
        "cascoded diode, input of the PTAT² loop and the I_PTAT copy"),
    Row("loop_b", ("xsub.loop_b",), "xsub: loop_b loop_b loop_x", "LOOP_C",
        "diode, gate of the I_CC output"),
    Row("sub.bias_cp", ("xsub.bias_cp",), "xsub: bias_cp bias_cp vdd", "CASCP_D",
        "diode, PMOS cascode gates"),
    Row("bias_cpl", ("xsub.bias_cpl",), "xsub: bias_cpl bias_cpl bias_stack", "CASCL_D2",
        "diode, output mirror cascode gates"),
    Row("diff", ("xsub.diff",), "xsub: diff diff diff_gate", "DIFF_D_C",
        "stacked diode, the subtraction node"),
    Row("diff_gate", ("xsub.diff_gate", "xsub.diff"), "xsub: diff_gate diff_gate vss", "DIFF_D_M",
        "diode, gates of the gain legs, diff on its stack moves with it"),
    Row("gain", ("xsub.gain",), "xsub: gain_mid gain rail", "OUT_D",
        "cascoded diode of the output mirror"),
]

INTRINSIC = "gdsb"
OVERLAPS = (("cgso", "g", "s"), ("cgdo", "g", "d"), ("cgbo", "g", "b"), ("capbd", "b", "d"), ("capbs", "b", "s"))
PARAMETERS = ["gm", "gds", "gmbs", "vds", "id"] + [f"c{i}{j}" for i in INTRINSIC for j in INTRINSIC] + [
    name for name, *_ in OVERLAPS]


class TauError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: tuple
    model: str = ""
    value: float = 0.0


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise TauError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """{name: [Device]} for every .subckt, with MOS, MIM capacitors and plain capacitors kept."""
    found, current, lines = {}, None, []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current is None:
            continue
        elif head[0] == "c":
            found[current].append(Device(head, "wire", (words[1].lower(), words[2].lower()),
                                         value=spice_number(words[3])))
        elif head[0] == "x":
            model = next((word.lower() for word in words if word.lower().startswith("sky130_fd_pr__")), "")
            nets = tuple(word.lower() for word in words[1:words.index(model)]) if model else ()
            if "fet_" in model and len(nets) == 4:
                found[current].append(Device(head, "mos", nets, model))
            elif "cap_mim" in model and len(nets) == 2:
                found[current].append(Device(head, "mim", nets, model))
    for name in INSTANCES.values():
        if name in found and not found[name]:
            raise TauError(f"{name} has no devices")
    return found


def element(instance, device):
    if device.kind == "mos":
        return f"m.{instance}.{device.name}.m{device.model}"
    return f"c.{instance}.{device.name}.c1"


def groups(row, circuits):
    """{instance: set of nets} of a row, with patterns expanded over each leaf's own nets."""
    found = {}
    for entry in row.nodes:
        instance, _, pattern = entry.partition(".")
        cell = INSTANCES[instance]
        if cell not in circuits:
            raise TauError(f"{row.label}: no subcircuit {cell}")
        nets = {net for device in circuits[cell] for net in device.nets}
        matched = set(fnmatch.filter(nets, pattern))
        if not matched:
            raise TauError(f"{row.label}: no net {pattern} in {cell}")
        found.setdefault(instance, set()).update(matched)
    return found


def drivers(row, circuits):
    instance, _, spec = row.driver.partition(":")
    channel_a, gate, channel_b = spec.split()
    found = [device for device in circuits[INSTANCES[instance]]
             if device.kind == "mos" and device.nets[1] == gate
             and {device.nets[0], device.nets[2]} == {channel_a, channel_b}]
    if not found:
        raise TauError(f"{row.label}: no driver {row.driver}")
    return [(instance, device) for device in found]


def attached(row, circuits):
    """(instance, device, terminals on the row's nets) for every device that touches them."""
    found = []
    for instance, nets in groups(row, circuits).items():
        for device in circuits[INSTANCES[instance]]:
            terminals = {"dgsb"[index] if device.kind == "mos" else str(index)
                         for index, net in enumerate(device.nets) if net in nets}
            if terminals:
                found.append((instance, device, frozenset(terminals)))
    return found


def mos_capacitance(values, terminals):
    """Self capacitance of the device's terminals that move together, which is the sum of their intrinsic
    capacitance matrix and every overlap and junction with exactly one side among them."""
    # ngspice gives the intrinsic matrix in the device's conducting frame, so a device reversed in the netlist
    # has its d and s entries swapped, while overlaps and junctions stay in the netlist's frame.
    swap = {"d": "s", "s": "d"} if values["vds"] < 0 else {}
    inner = {swap.get(terminal, terminal) for terminal in terminals}
    total = sum(values[f"c{i}{j}"] for i in inner for j in inner)
    for name, first, second in OVERLAPS:
        if (first in terminals) != (second in terminals):
            total += values[name]
    return total


def contributions(row, circuits, values):
    """(instance, device, capacitance) of everything on a row, wires with one side on it included."""
    found = []
    for instance, device, terminals in attached(row, circuits):
        if device.kind == "mos":
            found.append((instance, device, mos_capacitance(values[element(instance, device)], terminals)))
        elif len(terminals) == 1:
            value = device.value if device.kind == "wire" else values[element(instance, device)]["capacitance"]
            found.append((instance, device, value))
    return found


def node_capacitance(row, circuits, values):
    """Total capacitance of a row and its share from wiring."""
    found = contributions(row, circuits, values)
    return sum(value for *_, value in found), sum(value for _, device, value in found if device.kind == "wire")


def conductance(row, circuits, values):
    """What the drivers give the row, by the row's kind of drive."""
    found = [values[element(instance, device)] for instance, device in drivers(row, circuits)]
    if row.drive == "resistor":
        high, low = (values[f"v({net})"]["voltage"] for net in row.resistor)
        return sum(abs(device["id"]) for device in found) / abs(high - low)
    terms = {"diode": ("gm", "gds"), "source": ("gm", "gmbs", "gds"), "loop": ("gm",)}[row.drive]
    return sum(device[term] for device in found for term in terms)


def queries(circuits, rows=ROWS):
    """Every @element[parameter] and v(net) that the rows need, in a stable order."""
    wanted = {}
    for row in rows:
        for net in row.resistor:
            wanted.setdefault(f"v({net})", ["voltage"])
        for instance, device in drivers(row, circuits):
            wanted.setdefault(element(instance, device), PARAMETERS)
        for instance, device, _ in attached(row, circuits):
            if device.kind == "mos":
                wanted.setdefault(element(instance, device), PARAMETERS)
            elif device.kind == "mim":
                wanted.setdefault(element(instance, device), ["capacitance"])
    return [(name, parameter) for name, parameters in wanted.items() for parameter in parameters]


def parse_values(text, wanted):
    """{element: {parameter: value}} from the log's print lines, failing on any query left unprinted."""
    found = {}
    for name, parameter, number in re.findall(rf"^@([\w.]+)\[(\w+)\] = ({NUMBER})\s*$", text, re.M):
        found.setdefault(name.lower(), {})[parameter.lower()] = float(number)
    measured = dict(re.findall(rf"^(v_\w+)\s*=\s*({NUMBER})", text, re.M))
    for name, parameter in wanted:
        if parameter == "voltage" and voltage_name(name) in measured:
            found.setdefault(name, {})["voltage"] = float(measured[voltage_name(name)])
    missing = [f"{name}[{parameter}]" for name, parameter in wanted if parameter not in found.get(name, {})]
    if missing:
        raise TauError(f"{len(missing)} of {len(wanted)} values not printed, first {missing[0]}")
    return found


def voltage_name(probe):
    return "v_" + re.sub(r"\W", "_", probe[2:-1])


def parse_settling(text):
    """I_OSC and I_PTAT at the end of the run and 5 us before it."""
    found = dict(re.findall(rf"^(\w+_(?:early|late))\s*=\s*({NUMBER})", text, re.M))
    try:
        return {name: float(found[name]) for name in ("iosc_early", "iosc_late", "iptat_early", "iptat_late")}
    except KeyError as error:
        raise TauError(f"no {error.args[0]} in the log")


def header(corner):
    process, res, cap, temperature, vdd = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    lines += [".option seed=1", f".temp {temperature}", f".param vdd={vdd}"]
    return lines


def deck(corner, netlists, wanted, enable, settle, step=None):
    """Enable at `enable`, settle for `settle`, then the queries; with a step, a current step into one net
    and a further window, written out for the fit."""
    stop = enable + settle
    lines = [f"* time constants at {corner}"] + header(corner)
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {ROOT}/benches/include/held_output.spice",
              "* gear integration: trapezoidal rings on the ammeters of ideal sources",
              ".option method=gear klu",
              "Vdd vdd 0 {vdd}", f"Ven en_src 0 pwl(0 0 {enable:g} 0 {enable + 2e-9:g} {{vdd}})",
              "Ren en_src en_a 1k", ".control", "set num_threads=1"]
    probes = [name for name, parameter in wanted if parameter == "voltage"]
    if step is None:
        lines += [" ".join(["save i(Vout) i(Viptat)"] + probes), f"tran 100n {stop:g} {stop - 6e-6:g}"]
    else:
        net, window = step
        # A step of a nanoampere moves its node by about half a millivolt, which is inside the default reltol
        # of a 0.5 V node, so the step run tightens the tolerances.
        lines.insert(lines.index(".control"), ".option reltol=1e-6 vntol=1e-9")
        lines += [f"save i(Vout) i(Viptat) v({net})", f"tran {min(20e-9, window / 1500):g} {stop + window:g} "
                  f"{stop - 6e-6:g}"]
    for probe, name in (("i(Vout)", "iosc"), ("i(Viptat)", "iptat")):
        lines.append(f"meas tran {name}_early find {probe} at={stop - 5e-6:g}")
        lines.append(f"meas tran {name}_late find {probe} at={stop:g}")
    if step is None:
        lines += [f"meas tran {voltage_name(name)} find {name} at={stop:g}" for name in probes]
        lines += [f"print @{name}[{parameter}]" for name, parameter in wanted if parameter != "voltage"]
    else:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata step.txt v({step[0]})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def with_step(text, cell, net, current, start):
    """The netlist with a current step into one net of one leaf."""
    marker = f".subckt {cell} "
    lines, inside, done = [], False, False
    for line in text.splitlines():
        if line.lower().startswith(marker):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            lines.append(f"Istep_probe 0 {net} pwl(0 0 {start:g} 0 {start + 1e-9:g} {current:g})")
            inside, done = False, True
        lines.append(line)
    if not done:
        raise TauError(f"no {cell} to step")
    return "\n".join(lines) + "\n"


def step_response(text, start):
    """Final change, time to 63 % and an exponential fit from 20 to 80 % of a step written by wrdata."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and all(re.fullmatch(NUMBER, word) for word in words):
            rows.append((float(words[0]), float(words[1])))
    before = [value for time, value in rows if time <= start]
    after = [(time - start, value) for time, value in rows if time > start]
    if not before or len(after) < 10:
        raise TauError("the step response holds too few points")
    initial = before[-1]
    final = sum(value for _, value in after[-max(len(after) // 50, 3):]) / max(len(after) // 50, 3)
    change = final - initial
    if change == 0:
        raise TauError("the step moved nothing")
    fraction = [(time, (value - initial) / change) for time, value in after]
    level = 1 - math.exp(-1)
    index = next((index for index, (_, share) in enumerate(fraction) if share >= level), None)
    if index is None:
        raise TauError("the step response never reached 63 %")
    (time_before, share_before), (time_after, share_after) = ([(0.0, 0.0)] + fraction)[index:index + 2]
    t63 = time_before + (level - share_before) * (time_after - time_before) / (share_after - share_before)
    points = [(time, math.log(1 - share)) for time, share in fraction if 0.2 <= share <= 0.8]
    if len(points) < 3:
        raise TauError("too few points between 20 and 80 % for the fit")
    mean_time = sum(time for time, _ in points) / len(points)
    mean_log = sum(value for _, value in points) / len(points)
    slope = sum((time - mean_time) * (value - mean_log) for time, value in points) / sum(
        (time - mean_time) ** 2 for time, _ in points)
    early = [(time, value - initial) for time, value in after if abs(value - initial) <= 0.05 * abs(change)]
    rate = sum(time * value for time, value in early) / sum(time ** 2 for time, _ in early) if early else float("nan")
    return {"change": change, "t63": t63, "tau_fit": -1 / slope, "initial_rate": rate}


def run(work, name, text, environment):
    path = work / f"{name}.sp"
    path.write_text(text)
    log = work / f"{name}.log"
    # stderr goes apart, because its warnings would otherwise split the printed lines
    with open(log, "w") as handle, open(work / f"{name}.err", "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=handle, stderr=errors,
                                env=environment)
    output = log.read_text(errors="replace")
    messages = (work / f"{name}.err").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", output + messages, re.M | re.I):
        raise TauError(f"ngspice failed; see {log}")
    return output


def table(rows, circuits, values):
    lines = [f"{'node':12s} {'driver':12s} {'C (pF)':>8s} {'wiring (fF)':>11s} {'g_m (uS)':>9s} "
             f"{'I_D (nA)':>9s} {'tau (us)':>9s}  aim"]
    for row in rows:
        capacitance, wiring = node_capacitance(row, circuits, values)
        gm = conductance(row, circuits, values)
        current = sum(abs(values[element(instance, device)]["id"]) for instance, device in drivers(row, circuits))
        tau = capacitance / gm
        verdict = "meets" if tau <= 0.6e-6 else "misses"
        lines.append(f"{row.label:12s} {row.device:12s} {1e12 * capacitance:8.3f} {1e15 * wiring:11.1f} "
                     f"{1e6 * gm:9.3f} {1e9 * current:9.1f} {1e6 * tau:9.3f}  {verdict}")
    return lines


def find_row(label):
    row = next((row for row in ROWS if row.label == label), None)
    if row is None:
        raise TauError(f"no row {label}")
    return row


def detail(row, circuits, values):
    found = contributions(row, circuits, values)
    wiring = sum(value for _, device, value in found if device.kind == "wire")
    lines = [f"{row.label}: {sum(1 for _, device, _ in found if device.kind == 'wire')} wires, "
             f"{1e15 * wiring:.1f} fF"]
    for instance, device, value in sorted(found, key=lambda item: -item[2]):
        if device.kind != "wire":
            lines.append(f"  {instance}.{device.name:12s} {' '.join(device.nets):40s} {1e15 * value:9.1f} fF")
    return lines


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold", choices=sorted(CORNERS))
    parser.add_argument("--core", default=str(ROOT / "build/layout/thermo_core.merged.spice"),
                        help="the core's netlist, the merged extraction unless given")
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder with offset_ref and trim_subtractor")
    parser.add_argument("--settle", type=float, default=50e-6, help="transient after enable before the reads")
    parser.add_argument("--detail", metavar="ROW", help="also list what makes up this row's capacitance")
    parser.add_argument("--step", metavar="ROW", help="also step a current into this row's first net")
    parser.add_argument("--step-current", type=float, default=1e-9)
    parser.add_argument("--step-window", type=float, default=15e-6)
    parser.add_argument("--out", default=str(ROOT / "build/time_constants"))
    args = parser.parse_args()
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # signoff's start-up file for ngspice, since each run reads .spiceinit from its own folder
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     "set ngbehavior=hsa\n")
    environment = os.environ | {"ROOT": str(ROOT)}
    enable = 1e-6
    try:
        netlists = [Path(args.core).resolve()] + [Path(args.build).resolve() / f"{cell}.spice"
                                                  for cell in ("offset_ref", "trim_subtractor")]
        circuits = {}
        for path in netlists:
            circuits.update(subcircuits(path.read_text()))
        wanted = queries(circuits)
        output = run(work, "running", deck(args.corner, netlists, wanted, enable, args.settle), environment)
        settling = parse_settling(output)
        for name in ("iosc", "iptat"):
            if abs(settling[f"{name}_late"] / settling[f"{name}_early"] - 1) > 1e-3:
                raise TauError(f"{name} still moves by more than 0.1 % over the last 5 us; settle longer")
        values = parse_values(output, wanted)
        lines = table(ROWS, circuits, values)
        if args.detail:
            lines += detail(find_row(args.detail), circuits, values)
        step = None
        if args.step:
            row = find_row(args.step)
            instance, _, net = row.nodes[0].partition(".")
            cell = INSTANCES[instance]
            start = enable + args.settle
            index = ("thermo_core", "offset_ref", "trim_subtractor").index(cell)
            stepped = list(netlists)
            stepped[index] = work / f"{cell}.step.spice"
            stepped[index].write_text(with_step(netlists[index].read_text(), cell, net, args.step_current, start))
            run(work, "step", deck(args.corner, stepped, [], enable, args.settle,
                                   (f"{instance}.{net}", args.step_window)), environment)
            step = (row, step_response((work / "step.txt").read_text(), start))
    except (TauError, OSError, KeyError, ValueError) as error:
        sys.exit(f"time constants: {error}")

    drift = {name: settling[f"{name}_late"] / settling[f"{name}_early"] - 1 for name in ("iosc", "iptat")}
    print(f"time constants at {args.corner}, {1e6 * args.settle:g} us after enable, commit {revision()}")
    print(f"I_OSC {1e9 * abs(settling['iosc_late']):.2f} nA, I_PTAT {1e9 * abs(settling['iptat_late']):.2f} nA, "
          f"change over the last 5 us {100 * drift['iosc']:+.3f} % and {100 * drift['iptat']:+.3f} %")
    print("\n".join(lines))
    if step:
        row, response = step
        print(f"step of {1e9 * args.step_current:g} nA into {row.nodes[0]}: {1e3 * response['change']:.4f} mV, "
              f"63 % at {1e6 * response['t63']:.3f} us, fit from 20 to 80 % {1e6 * response['tau_fit']:.3f} us, "
              f"C from the first slope {1e12 * args.step_current / response['initial_rate']:.3f} pF, "
              f"g from the final change {1e6 * args.step_current / response['change']:.3f} uS")


if __name__ == "__main__":
    main()
