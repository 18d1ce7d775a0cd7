#!/usr/bin/env python3
"""Trim bench: reads the front end at two trim temperatures, trims it, and checks it at three others."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRIM_TEMPERATURES = (-10.0, 100.0)
CHECK_TEMPERATURES = (-40.0, 27.0, 125.0)


class BenchError(RuntimeError):
    pass


def pins(gain_code, offset_code):
    lines = ["Vtrim_hi trim_hi 0 {vdd}"]
    for name, code, count in (("tg", gain_code, trim.GAIN_BITS), ("to", offset_code, trim.OFFSET_BITS)):
        for bit, level in enumerate(trim.bits(code, count)):
            lines.append(f"R{name}{bit} {'trim_hi' if level else '0'} {name}{bit} 1k")
    lines += ["Vth vth_src 0 0.5", "Rth vth_src vth 10k"]
    return "\n".join(lines)


def frequency_mhz(work, label, temp_c, gain_code, offset_code):
    """Eight oscillator periods of the front end, as in the resolution bench.

    A run whose operating point missed the running state is repeated as a wake-up, with en_a rising at
    5 us, and its eight periods are taken after 70 us. The core's start-up is armed only by power-down, so
    from an operating point at rest with en_a high it would not start. Each window holds eleven periods at
    0.3 MHz, which the lowest gain code reaches at ss_cold and -10 C.
    """
    try:
        return run_periods(work, label, temp_c, gain_code, offset_code, 40e-6, 0.0)
    except BenchError:
        return run_periods(work, f"{label}_long", temp_c, gain_code, offset_code, 110e-6, 70e-6, enable_at=5e-6)


def run_periods(work, label, temp_c, gain_code, offset_code, stop, delay, enable_at=None):
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    if enable_at is None:
        enable = "Ren vdd en_a 1k"
    else:
        enable = f"Ven en_src 0 pwl(0 0 {enable_at} 0 {enable_at + 2e-9} {{vdd}})\nRen en_src en_a 1k"
    deck = work / f"{label}.sp"
    deck.write_text(f"""* trim bench run {label}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {KIT_CELLS}
.include {ROOT}/spice/thermo_afe.spice
.temp {temp_c}
{pins(gain_code, offset_code)}
.option klu trtol=1
.ic v(xafe.iosc)=0
Vdd vdd 0 {{vdd}}
{enable}
xafe vdd 0 en_a vth osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 thermo_afe
xload osc 0 0 vdd vdd osc_load sky130_fd_sc_hd__buf_1
.control
set num_threads=1
save v(osc)
tran 10n {stop}
meas tran eight trig v(osc) val={half} td={delay} rise=3 targ v(osc) val={half} td={delay} rise=11
echo "eight_periods = $&eight"
.endc
.end
""")
    log = work / f"{label}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    match = re.search(r"^eight_periods = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if result.returncode != 0 or match is None or re.search(r"^Error", text, re.MULTILINE):
        raise BenchError(f"run {label} gave no eight periods; see {log}")
    return 8 / float(match.group(1)) / 1e6


def count(f_mhz):
    return round(f_mhz * trim.WINDOW_FINE_US)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--legs", action="store_true", help="also read each trim bit flipped at the first temperature")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        readings = [(t, count(frequency_mhz(work, f"mid_{t:g}", t, trim.GAIN_MID, trim.OFFSET_MID)))
                    for t in TRIM_TEMPERATURES]
        gain_legs = offset_legs = None
        if args.legs:
            t1 = TRIM_TEMPERATURES[0]
            gain_legs = [count(frequency_mhz(work, f"gain_bit{i}", t1, trim.GAIN_MID ^ (1 << i), trim.OFFSET_MID))
                         for i in range(trim.GAIN_BITS)]
            offset_legs = [count(frequency_mhz(work, f"offset_bit{i}", t1, trim.GAIN_MID, trim.OFFSET_MID ^ (1 << i)))
                           for i in range(trim.OFFSET_BITS)]
        gain_code, offset_code, predicted = trim.fit(trim.Part(readings, trim.WINDOW_FINE_US, gain_legs, offset_legs))
        errors = []
        for t in CHECK_TEMPERATURES:
            reading = trim.reading_c(count(frequency_mhz(work, f"check_{t:g}", t, gain_code, offset_code))
                                     / trim.WINDOW_FINE_US)
            errors.append(reading - t)
            print(f"check at {t:g} C reads {reading:.3f} C")
    except (BenchError, trim.TrimError) as error:
        sys.exit(f"trim bench: {error}")
    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    print(f"predicted_error_degc = {predicted:.3f}")
    print(f"error_max_degc = {abs(trim.worst(errors)):.3f}")


if __name__ == "__main__":
    main()
