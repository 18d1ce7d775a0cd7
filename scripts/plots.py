#!/usr/bin/env python3
"""Datasheet plots and electrical table from one sign-off run of the whole circuit."""

import argparse
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import delta  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
WINDOW_FAST_US = 409.6
T_LOW = -40.0
T_HIGH = 125.0
READ = re.compile(r"^at (\S+) C: first edge (\S+) us, eight periods (\S+) us\s*$")
NUMBER = r"[-+]?\d+(?:\.\d+)?"
MODEL_READ = re.compile(rf"^model at ({NUMBER}) C: count (\d+), reads ({NUMBER}) C\s*$")
MODEL_TEMPERATURES = [T_LOW + 5.0 * step for step in range(34)]
MODEL_LIMIT = 2.5
WAKEUP_HEADER = ["time_us", "i_osc_over_final"]
SETTLE_BAND = 0.01

# values.csv names each figure's netlist. A command that simulates no circuit, such as the controller's
# bench in Icarus, reads as "configured" there.
NETLISTS = {
    "layout": "extracted layout",
    "schematic": "schematic",
    "configured": "configured netlist",
}

# What a sampled row's statistic is taken of, where the row's name and limit do not say it. The spread row is
# judged on the core's I_PTAT, not on the untrimmed I_OSC, which spreads several times more.
SAMPLED = {"untrimmed_spread": "the core's I_PTAT at 27 C"}

# Notes printed under the electrical table, each marked on the cells of the rows at the corner that it names.
NOTES = [
    ("ff_hot", ("trim_error", "trim_error_stretch"),
     "At ff_hot the figure holds for the gain and offset codes that the trim bench chose in this run. "
     "Neighbouring codes, which the trim procedure can pick from a part's counts as well, leave a larger "
     "error at 125 C, because the hot-end upturn of I_OSC lies above the upper trim temperature, so "
     "trim_error_stretch at ff_hot is not met by every trim."),
]


class PlotError(RuntimeError):
    pass


# reading a run

def read_counts(path, low=T_LOW, high=T_HIGH):
    """(temperature, fast-range count) from the reads that the resolution bench prints."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error

    points = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("at "):
            continue
        match = READ.match(line)
        try:
            temperature, eight = float(match.group(1)), float(match.group(3))
        except (AttributeError, ValueError):
            raise PlotError(f"{path}:{number}: cannot read '{line}'") from None
        if not eight > 0:
            raise PlotError(f"{path}:{number}: eight periods of {eight} us")
        points.append((temperature, WINDOW_FAST_US * 8 / eight))

    if len(points) < 2:
        raise PlotError(f"{path}: no resolution reads ('at T C: first edge ..., eight periods ... us')")
    temperatures = [t for t, _ in points]
    if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise PlotError(f"{path}: the reads' temperatures do not rise")
    if temperatures[0] > low or temperatures[-1] < high:
        raise PlotError(f"{path}: reads cover {temperatures[0]:g} to {temperatures[-1]:g} C, not {low:g} to {high:g} C")
    return points


def local_bend(points):
    """(mid temperature, local slope / average slope - 1) for each step, the terms that delta averages."""
    try:
        delta.delta(points)
    except delta.SweepError as error:
        raise PlotError(str(error)) from error
    inside = [(t, v) for t, v in points if T_LOW - 1e-9 <= t <= T_HIGH + 1e-9]
    average = (inside[-1][1] - inside[0][1]) / (inside[-1][0] - inside[0][0])
    return [((t1 + t2) / 2, (v2 - v1) / (t2 - t1) / average - 1) for (t1, v1), (t2, v2) in zip(inside, inside[1:])]


def read_bend(path):
    try:
        points = delta.read_sweep(path, column=1)
    except delta.SweepError as error:
        raise PlotError(str(error)) from error
    steps = local_bend(points)
    return steps, sum(abs(r) for _, r in steps) / len(steps)


def read_wakeup(path):
    """(time after en_a rises in us, I_OSC over its final value) from the wake-up bench's samples."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    if not lines or lines[0].split() != WAKEUP_HEADER:
        raise PlotError(f"{path}: no header line '{' '.join(WAKEUP_HEADER)}'")

    points = []
    for number, line in enumerate(lines[1:], 2):
        try:
            time, ratio = (float(field) for field in line.split())
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot read '{line}'") from None
        points.append((time, ratio))

    if len(points) < 2:
        raise PlotError(f"{path}: {len(points)} samples")
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PlotError(f"{path}: the sample times do not rise")
    try:
        settle_time(points)
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    return points


def settle_time(points, band=SETTLE_BAND):
    """The time at which I_OSC last enters the band about its final value, between two samples."""
    outside = [index for index, (_, ratio) in enumerate(points) if abs(ratio - 1) > band]
    if not outside:
        raise PlotError("I_OSC is inside the band from the first sample, so the samples miss the enable edge")
    last = outside[-1]
    if last == len(points) - 1:
        raise PlotError(f"I_OSC is still {100 * (points[-1][1] - 1):+.2f} % from its final value at the last sample")
    (t1, r1), (t2, r2) = points[last], points[last + 1]
    edge = 1 + band if r1 > 1 else 1 - band
    return t1 + (t2 - t1) * (edge - r1) / (r2 - r1)


def read_model(path):
    """(temperature, reading - temperature) for each read of the trimmed model that the model bench prints."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error

    points = []
    for number, line in enumerate(lines, 1):
        # the model's reads, not its reads at the transistors' codes
        if not line.startswith("model at ") or line.startswith("model at the "):
            continue
        match = MODEL_READ.match(line)
        if match is None:
            raise PlotError(f"{path}:{number}: cannot read '{line}'")
        temperature, reading = float(match.group(1)), float(match.group(3))
        points.append((temperature, reading - temperature))

    if len(points) != len(MODEL_TEMPERATURES):
        raise PlotError(f"{path}: {len(points)} model reads, not {len(MODEL_TEMPERATURES)}")
    if [t for t, _ in points] != MODEL_TEMPERATURES:
        raise PlotError(f"{path}: the model reads are not -40 to 125 C in 5 C steps")
    return points


def read_rows(config):
    """[[spec]] rows of a configuration and every file that it includes, in order."""
    rows = []
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{config}: {error}") from error
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(ROOT / name)
    return rows + settings.get("spec", [])


def read_values(path):
    """{row: [(value, corner, where, netlist)]} from a run's values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    table = list(csv.reader(text.splitlines()))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}: not a signoff values table (header {table[0] if table else 'missing'})")

    values = {}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != 5:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, not 5")
        row, where, value, _, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: '{value}' is not a number") from None
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        values.setdefault(row, []).append((number_value, corner, where, netlist))
    return values


def read_pending(path, name="fosse_thermo"):
    """{row: reason} for this configuration's pending spec rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    pending = {}
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            pending[parts[2]] = reason.strip()
    return pending


# electrical table

def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars, default=0.0)


def worst(row, values):
    return min(values, key=lambda item: margin(row, item[0]))


def pending_figure(reason, unit):
    """The first figure in an open item's reason, with the words 'for ...' that follow it there (up to a comma,
    semicolon or bracket), so that a figure of part of the circuit says so in the table."""
    if not unit:
        return ""
    match = re.search(rf"(-?\d+(?:\.\d+)?) {re.escape(unit)}\b( for [^,;()]*[^,;() ])?", reason)
    return f"{match.group(1)} {unit}{match.group(2) or ''}" if match else ""


def note_mark(number):
    """The footnote reference that marks a cell carrying the electrical table's note of that number."""
    return f" [#note{number}]_"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"≥ {row['min']:g}{unit}"] if "min" in row else []
    words += [f"≤ {row['max']:g}{unit}"] if "max" in row else []
    if row.get("statistic"):
        sampled = f"{SAMPLED[row['name']]}, " if row["name"] in SAMPLED else ""
        words.append(f"({row['statistic']} of {sampled}{row['samples']} samples)")
    elif row.get("samples"):
        words.append(f"(each of {row['samples']} samples)")
    return " ".join(words) + " (stretch)" * bool(row.get("stretch"))


def status(row, found, reason):
    """Met or missed from the run's figures, and what the open items say of a row."""
    stretch = " (stretch, gates nothing)" * bool(row.get("stretch"))
    if found:
        met = all(margin(row, item[0]) >= 0 for item in found)
        if reason is None:
            return ("met" if met else "missed") + stretch
        return "met, still an open item" if met else "not met, an open item"
    if reason is not None and "not built" in reason:
        return "not built"
    if reason is not None:
        figure = pending_figure(reason, row.get("unit", ""))
        return "not met" + f", {figure} in the open items list" * bool(figure)
    if row["figure"].startswith("model."):
        return "not built"
    return "not measured"


def table_rows(rows, values, pending):
    """[name, limit, figure at each corner, from, status] for every row."""
    if unknown := sorted(set(values) - {row["name"] for row in rows}):
        raise PlotError(f"values.csv holds rows that the configuration does not: {', '.join(unknown)}")
    lines = []
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        found = values.get(name, [])
        cells = []
        for corner in CORNERS:
            here = [item for item in found if item[1] == corner]
            if not here:
                cells.append("")
                continue
            value = worst(row, here)[0]
            text = f"{value:.4g} {unit}".strip()
            marks = "".join(note_mark(number) for number, (at, names, _) in enumerate(NOTES, 1)
                            if at == corner and name in names)
            cells.append(text + f" (worst of {len(here)})" * (len(here) > 1) + marks)

        sources = sorted({NETLISTS.get(item[3], item[3]) for item in found})
        if row["figure"].startswith("model."):
            sources = ["model"]
        elif row["figure"].startswith("logic.") and found:
            sources = ["RTL"]
        lines.append([name, limit_text(row), *cells, ", ".join(sources), status(row, found, pending.get(name))])
    return lines


def electrical_rst(rows, values, pending, run_name):
    header = ["Row", "Limit", *CORNERS, "From", "Status"]
    out = [".. Generated by scripts/plots.py, do not edit.", "",
           ".. list-table:: Electrical characteristics, " + run_name,
           "   :header-rows: 1", ""]
    lines = table_rows(rows, values, pending)
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    # a note goes under the table only if one of its cells carries a figure
    for number, (_, _, text) in enumerate(NOTES, 1):
        if any(note_mark(number) in cell for line in lines for cell in line):
            out += ["", *textwrap.wrap(text, 110, initial_indent=f".. [#note{number}] ", subsequent_indent="   ")]
    return "\n".join(out) + "\n"


# plots

def new_figure(title, source, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 2 + 2 * rows), dpi=100, sharex=True, squeeze=False)
    axes = list(axes[:, 0])
    axes[0].set_title(title, fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3")
    for panel in axes:
        panel.grid(True, color="0.85", linewidth=0.6)
    return figure, axes[0] if rows == 1 else axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_counts(counts, out, run_name):
    figure, axes = new_figure("Fast-range count against temperature, mid trim codes",
                              f"{run_name}: spec/resolution/CORNER/command.log")
    for corner, points in counts.items():
        axes.plot([t for t, _ in points], [c for _, c in points], marker=".", label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Count (409.6 us window)")
    axes.legend()
    save(figure, out / "count.png")


def plot_bend(bends, out, run_name):
    figure, axes = new_figure("Local slope of I_OSC against its average",
                              f"{run_name}: spec/sweep/CORNER/sweep.txt")
    for corner, (steps, value) in bends.items():
        axes.plot([t for t, _ in steps], [100 * r for _, r in steps], marker=".",
                  label=f"{corner} (δ = {100 * value:.2f} %)")
    axes.set_xlabel("Temperature (C), middle of each 5 C step")
    axes.set_ylabel("Local / average slope − 1 (%)")
    axes.legend()
    save(figure, out / "nonlinearity.png")


def plot_wakeup(points, out, run_name):
    figure, (whole, near) = new_figure("Wake-up of I_OSC after en_a rises, ss_cold",
                                       f"{run_name}: spec/wakeup/ss_cold/wakeup.txt", rows=2)
    settle = settle_time(points)
    times, ratios = [t for t, _ in points], [r for _, r in points]

    # The lower panel zooms in on the final value, because the band is too thin to see at full scale.
    for panel in (whole, near):
        panel.axhspan(1 - SETTLE_BAND, 1 + SETTLE_BAND, color="tab:green", alpha=0.25, linewidth=0,
                      label="±1 % of final")
        panel.plot(times, ratios, color="tab:blue", label="I_OSC / final")
        panel.axvline(settle, color="tab:red", linestyle="--", linewidth=1, label=f"within 1 % at {settle:.1f} us")
    near.set_ylim(1 - 5 * SETTLE_BAND, 1 + 5 * SETTLE_BAND)
    whole.set_ylabel("I_OSC / final value")
    near.set_ylabel("I_OSC / final value")
    near.set_xlabel("Time after en_a rises (us)")
    whole.legend(loc="upper right", fontsize=8)
    save(figure, out / "wakeup.png")


def plot_model(errors, out, run_name):
    figure, axes = new_figure("Error of the real-number model after two-point trim, fine range",
                              f"{run_name}: spec/model/CORNER/command.log")
    for corner, points in errors.items():
        axes.plot([t for t, _ in points], [e for _, e in points], marker=".", label=corner)
    axes.axhline(MODEL_LIMIT, color="tab:red", linestyle="--", linewidth=1, label=f"±{MODEL_LIMIT:g} C limit")
    axes.axhline(-MODEL_LIMIT, color="tab:red", linestyle="--", linewidth=1)
    largest = max(abs(e) for points in errors.values() for _, e in points)
    bound = max(1.2 * MODEL_LIMIT, 1.1 * largest)
    axes.set_ylim(-bound, bound)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Reading − temperature (C)")
    axes.legend()
    save(figure, out / "model_error.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff output folder, such as build/signoff/fosse_thermo")
    parser.add_argument("--run-name", help="how the plots name the run (default: the folder)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "fosse_thermo.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args()
    run_name = args.run_name or str(args.run)

    # Everything is read before anything is written, so a bad run leaves no half-made datasheet.
    try:
        spec = args.run / "spec"
        if not spec.is_dir():
            raise PlotError(f"{args.run} has no spec folder")
        counts = {corner: read_counts(spec / "resolution" / corner / "command.log") for corner in CORNERS}
        bends = {corner: read_bend(spec / "sweep" / corner / "sweep.txt") for corner in CORNERS}
        wakeup = read_wakeup(spec / "wakeup" / "ss_cold" / "wakeup.txt")
        errors = {corner: read_model(spec / "model" / corner / "command.log") for corner in CORNERS}
        table = electrical_rst(read_rows(args.config), read_values(spec / "values.csv"),
                               read_pending(args.pending), run_name)
    except PlotError as error:
        sys.exit(f"plots: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    plot_counts(counts, args.out, run_name)
    plot_bend(bends, args.out, run_name)
    plot_wakeup(wakeup, args.out, run_name)
    plot_model(errors, args.out, run_name)
    (args.out / "electrical.rst").write_text(table)
    print(f"wrote count.png, nonlinearity.png, wakeup.png, model_error.png and electrical.rst into {args.out}")


if __name__ == "__main__":
    main()
