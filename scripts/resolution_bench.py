#!/usr/bin/env python3
"""Resolution bench: eight oscillator periods of the front end at every 5 C from -40 to 125 C."""

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import ngspice_run  # noqa: E402
import nodesets  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

ROOT = Path(os.environ.get("ROOT", Path(__file__).resolve().parents[1]))
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TEMPERATURES = [-40 + 5 * step for step in range(34)]
WINDOW_FAST_US = 409.6

# Newton's iteration fails at ss and ff from the running state at tt, and the transient operating point that
# follows costs four to six times a read. So the first band of five temperatures starts from an operating point
# settled at its middle (from the tt state, falling back to transient), and every later band from the
# operating point of the last read before it, 5 C away.
BAND = 5
FIRST_GUESS_C = -30


def header():
    return f""".include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {KIT_CELLS}
.include {ROOT}/benches/include/afe_running.spice"""


def run_deck(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    return ngspice_run.run(deck, work, dict(os.environ, ROOT=str(ROOT)))


def guess_file(work, name, log_text):
    """The last operating point that a log prints, as nodesets for the next run."""
    try:
        table = nodesets.operating_point(log_text[log_text.rfind("Initial Transient Solution"):])
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error
    path = work / f"{name}.nodeset.spice"
    path.write_text("".join(line + "\n" for line in nodesets.nodeset_lines(table, nodesets.FRONT_END)))
    return path


def settle(work, temp_c):
    """Operating point at temp_c from the tt state."""
    name = f"settle_{temp_c:g}"
    output = run_deck(work, name, f"""* resolution bench: operating point at {temp_c:g} C
{header()}
.include {ROOT}/benches/include/afe_nodeset.spice
.temp {temp_c}
.control
set num_threads=1
optran 1 0 1 500n 60u 0
tran 1n 2n
.endc
.end
""")
    return guess_file(work, name, output)


def read_band(work, guess, temps, window):
    """(first edge, eight periods) at each temperature of the band, one ngspice run, and the nodesets of its
    last read."""
    # Each read gets thirteen periods of the one before (which is slower), and the first of all 40 us. The
    # first two periods are left out.
    loop = "\n".join(f"""reset
optran 1 0 1 500n 60u 0
option temp = {t}
tran 10n $&window
let first = 0
let eight = 0
meas tran first when v(osc)=$&half rise=1
meas tran eight trig v(osc) val=$&half rise=3 targ v(osc) val=$&half rise=11
echo "read {t} $&first $&eight"
let window = 13 * eight / 8 + 1u""" for t in temps)
    name = f"band_{temps[0]}"
    output = run_deck(work, name, f"""* resolution bench: reads from {temps[0]} to {temps[-1]} C
{header()}
.include {guess}
.control
set num_threads=1
save v(osc)
let half = @Vdd[dc] / 2
let window = {window:.4g}
{loop}
.endc
.end
""")
    reads = {}
    for match in re.finditer(r"^read (\S+) (\S+) (\S+)\s*$", output, re.MULTILINE):
        reads[float(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(reads) != [float(t) for t in temps]:
        raise BenchError(f"{name} printed reads at {sorted(reads)}, not at {temps}")
    return reads, guess_file(work, name, output)


def frequency(first, eight):
    """Hz from eight periods, or zero for a run whose first edge came later than two periods: its operating
    point missed the running state and the core had to start, so its periods are not settled."""
    if eight <= 0 or first > eight / 4:
        return 0.0
    return 8 / eight


def figures(reads):
    freqs = [frequency(*reads[float(t)]) for t in TEMPERATURES]
    counts = [f * WINDOW_FAST_US * 1e-6 for f in freqs]
    rise = min(b - a for a, b in zip(counts, counts[1:]))
    return {
        "min_rise_counts": rise,
        "res_fast_degc": 5 / rise if rise > 0 else float("inf"),
        "res_fine_degc": 5 / rise / 4 if rise > 0 else float("inf"),
        "f_cold_mhz": freqs[0] / 1e6,
        "f_hot_mhz": freqs[-1] / 1e6,
        "late_starts": sum(1 for f in freqs if f == 0),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    reads = {}
    try:
        guess = settle(work, FIRST_GUESS_C)
        window = 40e-6
        for start in range(0, len(TEMPERATURES), BAND):
            temps = TEMPERATURES[start:start + BAND]
            band, guess = read_band(work, guess, temps, window)
            reads.update(band)
            window = 13 * band[float(temps[-1])][1] / 8 + 1e-6
    except BenchError as error:
        sys.exit(f"resolution bench: {error}")
    for t in TEMPERATURES:
        first, eight = reads[float(t)]
        print(f"at {t} C: first edge {first * 1e6:.3f} us, eight periods {eight * 1e6:.4f} us")
    for name, value in figures(reads).items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the runs: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"runs copied from another bench's identical run: {ngspice_run.shared_count(work)}")


if __name__ == "__main__":
    main()
