#!/usr/bin/env python3
"""Mismatch budget of the front end: each device moved alone by its own sigma, I_PTAT at 27 C and I_OSC at -40 C."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Threshold matching of the kit's combined models (models_global.spice), V um
A_VT = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_hvt": 5.500e-3,
    "pfet_01v8_lvt": 10.89e-3,
}
# res_high_po: body sheet resistance, relative, um; head, relative, sqrt(um)
A_BODY = 2.06e-2
A_HEAD = 6.3e-2

# Instances of the front end in benches/include/held_output.spice
INSTANCES = {"thermo_core": "xcore", "offset_ref": "xref", "trim_subtractor": "xsub"}
READS = {"iptat": (27, "i(Viptat)"), "iosc": (-40, "i(Vout)")}


class BudgetError(RuntimeError):
    pass


def params(words):
    found = {}
    for word in words:
        key, sep, value = word.partition("=")
        if sep:
            found[key.lower()] = value
    return found


def subcircuit_lines(text, name):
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
    raise BudgetError(f"no complete .subckt {name}")


def nfet_geometry(width, length):
    """The kit scales nfet_01v8's whole threshold shift, mismatch included, by its size."""
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def perturbations(text, cell):
    """(label, ngspice element, parameter, sigma, relative) for every device of one leaf."""
    instance = INSTANCES[cell]
    found = []
    for line in subcircuit_lines(text, cell):
        words = line.split()
        name = words[0]
        if name[0] not in "Xx":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise BudgetError(f"{cell}: {name} has no kit model")
        kind = model.removeprefix("sky130_fd_pr__")
        values = params(words)
        multiplier = float(values.get("mult", 1))
        label = f"{cell}.{name}"
        path = f"{instance}.{name.lower()}"
        if kind in A_VT:
            width, length = float(values["w"]), float(values["l"])
            sigma = A_VT[kind] / math.sqrt(width * length * multiplier)
            if kind == "nfet_01v8":
                sigma *= nfet_geometry(width, length)
            found.append((label, f"m.{path}.m{model}", "delvto", sigma, False))
        elif kind == "res_high_po":
            width, length = float(values["w"]), float(values["l"])
            found.append((label, f"r.{path}.rbody", "resistance", A_BODY / math.sqrt(width * length * multiplier),
                          True))
            found.append((label + ".head", f"r.{path}.rhead", "resistance", A_HEAD / math.sqrt(width * multiplier),
                          True))
        elif kind.startswith("cap_mim"):
            continue
        else:
            raise BudgetError(f"{cell}: {name} is a {kind}, which the budget does not know")
    if not found:
        raise BudgetError(f"{cell}: no devices")
    return found


def bench_lines(header, netlists, temperature):
    lines = [f"* mismatch budget, {temperature} C", header]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {ROOT}/benches/include/held_output.spice",
              ".option klu", "Vdd vdd 0 {vdd}", "Ven en_src 0 {vdd}", "Ren en_src en_a 1k",
              f".temp {temperature}"]
    return lines


def settle_deck(header, netlists, temperature, probe):
    """A transient into the running state, as the sweep bench takes it, written out as a raw file."""
    lines = bench_lines(header, netlists, temperature)
    # straight to source stepping, and 60 us of transient where that fails, as in the sweep bench
    lines += [".control", "set num_threads=1", "optran 0 0 1 500n 60u 0", "tran 100n 35u",
              f"meas tran settled avg {probe} from=30u to=35u", "let settled = abs(settled)",
              'echo "settled $&settled"', "set filetype=ascii", "write settled.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_point(raw):
    """{node: volts} at the last point of an ascii raw file, the front end's own nodes only."""
    names, values, count = [], [], None
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        body = lines.index("Values:") + 1
        numbers = " ".join(lines[body:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise BudgetError(f"the raw file is not readable: {error}")
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise BudgetError("the raw file ends inside a point")
    values = [float(number) for number in numbers[-count:]]
    table = {}
    for name, value in zip(names, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node and "#" not in node and node.startswith(tuple(f"{instance}." for instance in INSTANCES.values())):
            table[node] = value
    if not table:
        raise BudgetError("the raw file holds no node of the front end")
    return table


def deck(header, netlists, temperature, probe, items, nodes):
    """Each device moved alone from the settled state: the nodesets keep every operating point in it."""
    lines = bench_lines(header, netlists, temperature)
    lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(nodes.items())]
    lines += [".control", "set num_threads=1", "op",
              f"let base_current = abs({probe})", 'echo "base $&base_current"']
    for index, (_, element, parameter, sigma, relative) in enumerate(items):
        # vectors belong to the plot of the last analysis, so the nominal value is kept in a variable
        lines.append(f"let nominal = @{element}[{parameter}]")
        lines.append("set nominal = $&nominal")
        lines.append(f"let moved = nominal * (1 + {sigma:.6e})" if relative else f"let moved = nominal + {sigma:.6e}")
        lines += [f"alter {element} {parameter} = $&moved", "op", f"let current = abs({probe})",
                  f'echo "moved {index} $&current"', f"alter {element} {parameter} = $nominal"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_log(text, count):
    """Base current and the current with each device moved; a missing or unparsed line fails."""
    base = re.findall(rf"^base ({NUMBER})\s*$", text, re.M)
    if len(base) != 1:
        raise BudgetError(f"the base current was printed {len(base)} times")
    moved = {int(index): float(value) for index, value in re.findall(rf"^moved (\d+) ({NUMBER})\s*$", text, re.M)}
    if sorted(moved) != list(range(count)):
        raise BudgetError(f"{count - len(moved)} of {count} moved runs printed no current")
    return float(base[0]), [moved[index] for index in range(count)]


def sensitivities(base, moved, items, tolerance=0.2):
    """Relative change of the current for one sigma of each device; a run that left the running state fails."""
    rows = []
    for (label, _, parameter, sigma, _), current in zip(items, moved):
        change = current / base - 1
        if abs(change) > tolerance:
            raise BudgetError(f"{label}: the current moved by {100 * change:.1f} % for one sigma, off its state")
        rows.append((label, parameter, sigma, change))
    return rows


def total(rows):
    return math.sqrt(sum(change ** 2 for *_, change in rows))


def run_deck(work, name, text):
    path = work / f"{name}.sp"
    path.write_text(text)
    try:
        return ngspice_run.run(path, work, os.environ | {"ROOT": str(ROOT)})
    except ngspice_run.BenchError as error:
        raise BudgetError(str(error)) from error


def settle(work, read, text):
    """Settled current and node voltages of one read; each read settles in its own folder."""
    folder = work / f"{read}_settle"
    folder.mkdir(exist_ok=True)
    output = run_deck(folder, "settle", text)
    found = re.findall(rf"^settled ({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise BudgetError(f"{read}: the settled current was printed {len(found)} times")
    return float(found[0]), last_point((folder / "settled.raw").read_text())


def run_chunk(work, name, text, count, settled):
    base, moved = parse_log(run_deck(work, name, text), count)
    if abs(base / settled - 1) > 1e-3:
        raise BudgetError(f"{name}: the operating point gives {base:.5g} A against {settled:.5g} A settled")
    return base, moved


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder with the leaf netlists")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/mismatch_budget"))
    args = parser.parse_args()
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    header = f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {args.corner}\n" \
             ".param vdd=1.8"
    try:
        netlists = [Path(args.build).resolve() / f"{cell}.spice" for cell in INSTANCES]
        items = []
        for cell, path in zip(INSTANCES, netlists):
            items += perturbations(path.read_text(), cell)
        chunks = [items[start::args.jobs] for start in range(args.jobs)]
        with ThreadPoolExecutor(len(READS)) as pool:
            starts = {read: pool.submit(settle, work, read, settle_deck(header, netlists, temperature, probe))
                      for read, (temperature, probe) in READS.items()}
            states = {read: job.result() for read, job in starts.items()}
        jobs = []
        with ThreadPoolExecutor(args.jobs * len(READS)) as pool:
            for read, (temperature, probe) in READS.items():
                settled, nodes = states[read]
                for number, chunk in enumerate(chunks):
                    text = deck(header, netlists, temperature, probe, chunk, nodes)
                    jobs.append((read, chunk, pool.submit(run_chunk, work, f"{read}_{number}", text, len(chunk),
                                                          settled)))
            results = {read: [] for read in READS}
            for read, chunk, job in jobs:
                base, moved = job.result()
                results[read] += [(row, base) for row in sensitivities(base, moved, chunk)]
    except (BudgetError, OSError, KeyError, ValueError) as error:
        sys.exit(f"mismatch budget: {error}")

    table = work / "budget.csv"
    with open(table, "w") as handle:
        handle.write("read,device,parameter,sigma,change_pct\n")
        for read, rows in results.items():
            for (label, parameter, sigma, change), _ in rows:
                handle.write(f"{read},{label},{parameter},{sigma:.4g},{100 * change:.5f}\n")
    for read, rows in results.items():
        plain = [row for row, _ in rows]
        sigma = total(plain)
        print(f"{read}: sigma/mean {100 * sigma:.3f} % from {len(plain)} devices, each moved alone ({args.corner}, "
              f"{READS[read][0]} C, base {1e6 * rows[0][1]:.4f} uA)")
        for label, parameter, device_sigma, change in sorted(plain, key=lambda row: -abs(row[3]))[:25]:
            print(f"  {label:40s} {100 * change:+8.4f} %  share {100 * change ** 2 / sigma ** 2:5.1f} %")
    print(f"table: {table}")


if __name__ == "__main__":
    main()
