#!/usr/bin/env python3
"""Trim bench: reads the front end at both trim temperatures, trims it, and checks it at three others."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import nodesets  # noqa: E402
import trim  # noqa: E402
from ngspice_run import BenchError  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = Path(os.environ.get("ROOT", Path(__file__).resolve().parents[1]))
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CHECK_TEMPERATURES = (-40.0, 27.0, 125.0)

# reads one at a time: signoff already runs a trim at each corner and seed side by side
JOBS = 1

# A read runs until the eleventh rising edge, which comes at most eleven periods after the start, with 5 % and
# 0.2 us to spare. The first read at each temperature is sized for a part at the slow end of the gain word.
PERIODS_RUN = 11
WINDOW_MARGIN = 1.05
WINDOW_SPARE_US = 0.2
SLOWEST_PART = 1.45

# Newton's iteration fails at ss and ff from the running state at tt, and the transient operating point that
# follows costs four to six times a read. So the two reads at mid codes start from the tt state, and every
# later read starts from the operating point of the mid read nearest in temperature.
TT_GUESS = ROOT / "benches/include/afe_nodeset.spice"


def pins(gain_code, offset_code):
    lines = ["Vtrim_hi trim_hi 0 {vdd}"]
    for name, code, count in (("tg", gain_code, trim.GAIN_BITS), ("to", offset_code, trim.OFFSET_BITS)):
        for bit, level in enumerate(trim.bits(code, count)):
            lines.append(f"R{name}{bit} {'trim_hi' if level else '0'} {name}{bit} 1k")
    lines += ["Vth vth_src 0 0.5", "Rth vth_src vth 10k"]
    return "\n".join(lines)


def window_us(f_mhz):
    return PERIODS_RUN * WINDOW_MARGIN / f_mhz + WINDOW_SPARE_US


class Read:
    """One front-end run from its own operating point: eight periods after the first two."""

    def __init__(self, label, temp_c, gain_code, offset_code, expected_mhz, guess=TT_GUESS):
        self.label = label
        self.guess = guess
        self.temp_c = temp_c
        self.gain_code = gain_code
        self.offset_code = offset_code
        self.stop_us = window_us(expected_mhz)

    def deck(self):
        half = float(os.environ["SIGNOFF_VDD"]) / 2
        return f"""* trim bench read {self.label}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {KIT_CELLS}
.include {ROOT}/benches/include/afe_front.spice
.include {self.guess}
.temp {self.temp_c}
{pins(self.gain_code, self.offset_code)}
.control
set num_threads=1
optran 1 0 1 500n 60u 0
save v(osc)
tran 10n {self.stop_us:.3f}u
meas tran first when v(osc)={half} rise=1
meas tran eight trig v(osc) val={half} rise=3 targ v(osc) val={half} rise=11
echo "first_edge = $&first"
echo "eight_periods = $&eight"
.endc
.end
"""

    def run(self, work):
        deck = work / f"{self.label}.sp"
        deck.write_text(self.deck())
        log = deck.with_suffix(".log")
        text = ngspice_run.run(deck, work, dict(os.environ, ROOT=str(ROOT)))
        eight = re.search(r"^eight_periods = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
        first = re.search(r"^first_edge = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
        if eight is None or first is None:
            raise BenchError(f"read {self.label} gave no eight periods in {self.stop_us:.1f} us, so the front end "
                             f"was at rest; see {log}")
        period = float(eight.group(1)) / 8
        if float(first.group(1)) > 2 * period:
            raise BenchError(f"read {self.label} started late (first edge at {float(first.group(1)) * 1e6:.2f} us, "
                             f"period {period * 1e6:.3f} us), so the front end was at rest; see {log}")
        self.f_mhz = 1e-6 / period
        self.count = round(self.f_mhz * trim.WINDOW_FINE_US)
        self.log = log
        return self

    def operating_point(self):
        """The read's operating point as nodesets, for later reads near its temperature."""
        try:
            table = nodesets.operating_point(self.log.read_text(errors="replace"))
        except ValueError as error:
            raise BenchError(f"read {self.label}: {error}") from error
        path = self.log.with_suffix(".nodeset.spice")
        path.write_text("".join(line + "\n" for line in nodesets.nodeset_lines(table, nodesets.FRONT_END)))
        return path


def run_all(reads, work, jobs=JOBS):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(read.run, work) for read in reads]
        return [future.result() for future in futures]


def slowest_mid_mhz(temp_c):
    mid = trim.GAIN_FIXED_UNITS + trim.GAIN_MID
    typical = trim.GAIN_FIXED_UNITS + trim.TYPICAL_GAIN_CODE
    return trim.nominal_mhz(temp_c) * mid / typical / SLOWEST_PART


def gain_leg_mhz(f_mhz, bit):
    units = trim.GAIN_FIXED_UNITS + trim.GAIN_MID
    return f_mhz * (units + trim.flipped(trim.GAIN_MID, bit) * 2**bit) / units


def offset_leg_mhz(f_mhz, bit):
    # Bits 0 to 4 add offset legs, which take at most 16 % off at -10 C.
    return f_mhz * (1 - 0.01 * 2**bit) if trim.flipped(trim.OFFSET_MID, bit) > 0 else f_mhz


class Trimmed:
    """A part trimmed as on a tester: reads at both trim temperatures, codes, one correction, checks."""

    def __init__(self, work, jobs=JOBS, check_temperatures=CHECK_TEMPERATURES):
        self.mids = run_all([Read(f"mid_{t:g}", t, trim.GAIN_MID, trim.OFFSET_MID, slowest_mid_mhz(t))
                             for t in trim.TRIM_TEMPERATURES], work, jobs)
        self.guesses = {mid.temp_c: mid.operating_point() for mid in self.mids}

        legs = []
        for mid in self.mids:
            t = mid.temp_c
            legs += [Read(f"gain_bit{i}_{t:g}", t, trim.GAIN_MID ^ (1 << i), trim.OFFSET_MID,
                          gain_leg_mhz(mid.f_mhz, i), self.nearest(t)) for i in range(trim.GAIN_BITS)]
            legs += [Read(f"offset_bit{i}_{t:g}", t, trim.GAIN_MID, trim.OFFSET_MID ^ (1 << i),
                          offset_leg_mhz(mid.f_mhz, i), self.nearest(t)) for i in range(trim.OFFSET_BITS)]
        self.legs = run_all(legs, work, jobs)

        readings = []
        for mid in self.mids:
            own = self.legs_at(mid.temp_c)
            readings.append(trim.Reading(mid.temp_c, mid.count, [r.count for r in own[:trim.GAIN_BITS]],
                                         [r.count for r in own[trim.GAIN_BITS:]], trim.WINDOW_FINE_US))
        self.part = trim.Part(readings, trim.WINDOW_FINE_US)
        self.first_gain, self.first_offset, _ = trim.fit(self.part)

        self.hot = trim.TRIM_TEMPERATURES[1]
        self.expected = self.part.predicted_mhz(self.hot, self.first_gain, self.first_offset)
        self.correction = run_all([Read(f"correction_{self.hot:g}", self.hot, self.first_gain, self.first_offset,
                                        self.expected, self.nearest(self.hot))], work, jobs)[0]
        self.part.correct(self.first_gain, self.first_offset, self.correction.count)
        self.gain_code, self.offset_code, _ = trim.fit(self.part)
        self.predicted = trim.predicted_error(self.part, self.gain_code, self.offset_code)

        self.checks = run_all([Read(f"check_{t:g}", t, self.gain_code, self.offset_code, trim.nominal_mhz(t),
                                    self.nearest(t)) for t in check_temperatures], work, jobs)
        self.errors = [trim.reading_c(c.count / trim.WINDOW_FINE_US) - c.temp_c for c in self.checks]

    def nearest(self, temp_c):
        """Operating point of the mid read nearest in temperature, as a nodeset file."""
        return self.guesses[min(self.guesses, key=lambda t: abs(t - temp_c))]

    def legs_at(self, temp_c):
        """The gain legs and then the offset legs read at one trim temperature, in bit order."""
        return [r for r in self.legs if r.temp_c == temp_c]

    def reads(self):
        return len(self.mids) + len(self.legs) + 1 + len(self.checks)

    def report(self):
        for mid in self.mids:
            print(f"mid codes at {mid.temp_c:g} C: count {mid.count}")
        print(f"first codes {self.first_gain} and {self.first_offset}, count {self.correction.count} "
              f"at {self.hot:g} C against {self.expected * trim.WINDOW_FINE_US:.1f} predicted")
        for check in self.checks:
            reading = trim.reading_c(check.count / trim.WINDOW_FINE_US)
            print(f"check at {check.temp_c:g} C: count {check.count}, reads {reading:.3f} C")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        part = Trimmed(work)
    except (BenchError, trim.TrimError) as error:
        sys.exit(f"trim bench: {error}")

    part.report()
    print(f"dead_time_ns = {part.part.dead_time * 1e3:.2f}")
    print(f"gain_code = {part.gain_code}")
    print(f"offset_code = {part.offset_code}")
    print(f"predicted_error_degc = {part.predicted:.3f}")
    print(f"error_max_degc = {abs(trim.worst(part.errors)):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the {part.reads()} reads: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"runs copied from another bench's identical run: {ngspice_run.shared_count(work)}")


if __name__ == "__main__":
    main()
