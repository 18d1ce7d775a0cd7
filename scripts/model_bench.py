#!/usr/bin/env python3
"""Model bench: fits the real-number model to the transistors at one corner, trims both and compares them."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import ngspice_run  # noqa: E402
import trim  # noqa: E402
import trim_bench  # noqa: E402
from trim_bench import BenchError, run_all  # noqa: E402

ROOT = trim_bench.ROOT
T_REF = 27.0
# I_MID is a quartic in (T - 27 C), which follows the upturn of the hot end
IOSC_DEGREE = 4
BLOCK_TEMPERATURES = (-40.0, 27.0, 125.0)
# the ideal ramp currents of the oscillator's block runs, about the current of a part on the nominal line
BLOCK_CURRENTS = (0.8, 1.25)
DEAD_TIME_GUESS = 10e-9
MODEL_TEMPERATURES = [trim.T_COLD_C + 5.0 * i for i in range(34)]
AGREE_TEMPERATURES = trim_bench.CHECK_TEMPERATURES
FINE = 1

# two reads at a time: signoff runs this bench at three corners beside the rest of the sign-off, and the
# planted fault trim_bits_reversed runs it again at the end, when most cores are free
JOBS = 2


def deck_body(path):
    """A bench deck without its title line, with $ROOT written out."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def run_deck(label, body, work, outputs=()):
    """Runs a deck with the corner's header and netlist in its own folder; returns the log's text."""
    folder = work / label
    folder.mkdir(exist_ok=True)
    deck = folder / f"{label}.sp"
    deck.write_text(f"* model bench: {label}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n")
    return ngspice_run.run(deck, folder, dict(os.environ, ROOT=str(ROOT)), outputs)


def figure(text, name, label):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if match is None:
        raise BenchError(f"{label} printed no {name}")
    return float(match.group(1))


class Sweep:
    """I_OSC over -40 to 125 C with the capacitor node held at 0.25 V, at one pair of trim codes."""

    def __init__(self, gain_code=trim.GAIN_MID, offset_code=trim.OFFSET_MID):
        self.gain_code = gain_code
        self.offset_code = offset_code
        self.label = f"sweep_{gain_code}_{offset_code}"

    def run(self, work):
        held = deck_body(ROOT / "benches/include/held_output.spice")
        held = held.replace(f".include {ROOT}/benches/include/afe_pins.spice",
                            trim_bench.pins(self.gain_code, self.offset_code))
        body = deck_body(ROOT / "benches/sweep.sp").replace(f".include {ROOT}/benches/include/held_output.spice", held)
        if trim_bench.pins(self.gain_code, self.offset_code) not in body:
            raise BenchError("the sweep deck no longer includes held_output.spice and afe_pins.spice as expected")
        run_deck(self.label, body, work, ["sweep.txt"])
        path = work / self.label / "sweep.txt"
        try:
            table = np.loadtxt(path)
        except (OSError, ValueError) as error:
            raise BenchError(f"{self.label}: {error}") from error
        if table.ndim != 2 or table.shape[0] != len(MODEL_TEMPERATURES) or not np.all(table[:, 1] > 0):
            raise BenchError(f"{self.label}: {path} does not hold a positive I_OSC at each of 34 temperatures")
        self.temps = table[:, 0]
        self.iosc = table[:, 1] * 1e-6
        return self

    def at(self, temp_c):
        return float(np.interp(temp_c, self.temps, self.iosc))


def fit_shape(temps, values, degree):
    coefficients = np.polynomial.polynomial.polyfit(np.array(temps) - T_REF, values, degree)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(np.array(temps) - T_REF, coefficients) - values))
    return coefficients, residual


class Wakeup:
    """en_a steps high at the corner's temperature: when I_OSC first reaches half its final value, and 1 %."""

    def run(self, work):
        text = run_deck("wakeup", deck_body(ROOT / "benches/wakeup.sp"), work, ["wakeup.txt"])
        self.settle_us = figure(text, "settle_us", "wakeup")
        try:
            table = np.loadtxt(work / "wakeup" / "wakeup.txt", skiprows=1)
        except (OSError, ValueError) as error:
            raise BenchError(f"wakeup: {error}") from error
        after = table[(table[:, 0] >= 0) & (table[:, 1] >= 0.5)]
        if not len(after) or not self.settle_us > 0:
            raise BenchError("wakeup: I_OSC never reached half its final value")
        self.start_us = float(after[0, 0])
        return self


BLOCK_DECK = """.include {root}/benches/include/afe_pins.spice
.include {root}/benches/include/osc_block.spice
.include {guess}
.temp {temp}
Vdd vdd 0 {{vdd}}
Ren vdd en_a 1k
Iramp 0 ramp {current:.6e}
xafe vdd 0 en_a vth ramp osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 osc_block
xload osc 0 0 vdd vdd osc_load sky130_fd_sc_hd__buf_1
.ic v(ramp)=0
.include {kit_cells}
.control
set num_threads=1
optran 1 0 1 500n 60u 0
save v(osc)
tran 10n {stop_us:.3f}u
meas tran first when v(osc)={half} rise=1
meas tran eight trig v(osc) val={half} rise=3 targ v(osc) val={half} rise=11
echo "first_edge = $&first"
echo "eight_periods = $&eight"
.endc
"""


class Block:
    """The oscillator on an ideal ramp current, biased by the core: eight periods after the first two."""

    def __init__(self, temp_c, current, guess):
        self.temp_c = temp_c
        self.current = current
        self.guess = guess
        self.label = f"osc_{temp_c:g}_{current * 1e9:.0f}n"
        self.stop_us = trim_bench.window_us(trim.nominal_mhz(temp_c) * min(BLOCK_CURRENTS) / trim_bench.SLOWEST_PART)

    def run(self, work):
        half = float(os.environ["SIGNOFF_VDD"]) / 2
        text = run_deck(self.label, BLOCK_DECK.format(root=ROOT, guess=self.guess, temp=self.temp_c,
                                                      current=self.current, kit_cells=trim_bench.KIT_CELLS,
                                                      stop_us=self.stop_us, half=half), work)
        eight = figure(text, "eight_periods", self.label)
        first = figure(text, "first_edge", self.label)
        self.period = eight / 8
        if first > 2 * self.period:
            raise BenchError(f"{self.label} started late (first edge at {first * 1e6:.2f} us)")
        return self


class Fit:
    """The model's parameters from the transistor runs of one corner."""

    def __init__(self, sweeps, blocks, wakeup, trimmed):
        # C V_TH and t_d from period = C V_TH / I + t_d at two ideal currents, at each block temperature
        cvth, dead = [], []
        for t in BLOCK_TEMPERATURES:
            low, high = sorted((b for b in blocks if b.temp_c == t), key=lambda b: b.current)
            slope = (low.period - high.period) / (1 / low.current - 1 / high.current)
            cvth.append(slope)
            dead.append(low.period - slope / low.current)
        self.cvth_points, self.dead_points = cvth, dead
        self.cvth_a, _ = fit_shape(BLOCK_TEMPERATURES, cvth, 2)
        self.td_a, _ = fit_shape(BLOCK_TEMPERATURES, dead, 2)

        # leg shares from the trim reads: each read's charge current from its period, and each leg as a share
        # of the legs that the sweeps switch (gain leg 6, offset legs 0 to 4)
        def current(temp_c, period):
            charge = period - self.td(temp_c)
            if charge <= 0:
                raise BenchError(f"a read at {temp_c:g} C has a period shorter than the dead time")
            return self.cvth(temp_c) / charge

        self.t_cold, self.t_hot = trim.TRIM_TEMPERATURES
        self.gain_share = {}
        self.offset_share = {}
        for read in trimmed.mids:
            t = read.temp_c
            i_mid = current(t, 1e-6 / read.f_mhz)
            legs = trimmed.legs_at(t)
            gain = [(current(t, 1e-6 / r.f_mhz) / i_mid - 1) * trim.flipped(trim.GAIN_MID, i)
                    for i, r in enumerate(legs[:trim.GAIN_BITS])]
            offset = [(i_mid - current(t, 1e-6 / r.f_mhz)) * trim.flipped(trim.OFFSET_MID, i)
                      for i, r in enumerate(legs[trim.GAIN_BITS:])]
            self.gain_share[t] = [w / gain[-1] for w in gain]
            self.offset_share[t] = [q / sum(offset[:-1]) for q in offset]

        # Currents from the sweeps: I_MID at mid codes, the weight of gain leg 6 (code 0 against 64) and the
        # current of offset legs 0 to 4 (code 63 against 32). Steps of a few per cent of I_OSC, read through
        # the oscillator, came out 2 % large at 100 C at tt against the sweeps, and the sweeps agreed with
        # reads at 125 C, so the reads give only the shares.
        swept, gain_off, offset_on = sweeps
        self.iosc_a, residual = fit_shape(swept.temps, swept.iosc, IOSC_DEGREE)
        self.iosc_residual = residual / min(swept.iosc)
        gain_word = 1 - gain_off.iosc / swept.iosc
        self.gain_word_a, residual = fit_shape(swept.temps, gain_word, 3)
        self.gain_word_residual = residual / min(gain_word)
        offset_word = swept.iosc - offset_on.iosc
        self.offset_word_a, residual = fit_shape(swept.temps, offset_word, 3)
        self.offset_word_residual = residual / min(offset_word)
        self.t_wake = wakeup.start_us * 1e-6

    def cvth(self, temp_c):
        return float(np.polynomial.polynomial.polyval(temp_c - T_REF, self.cvth_a))

    def td(self, temp_c):
        return float(np.polynomial.polynomial.polyval(temp_c - T_REF, self.td_a))

    def write(self, path):
        values = {"t_ref": T_REF, "t_cold": self.t_cold, "t_hot": self.t_hot, "t_wake": self.t_wake}
        values.update({f"iosc_a{n}": a for n, a in enumerate(self.iosc_a)})
        values.update({f"gain_word_a{n}": a for n, a in enumerate(self.gain_word_a)})
        values.update({f"offset_word_a{n}": a for n, a in enumerate(self.offset_word_a)})
        values.update({f"cvth_a{n}": a for n, a in enumerate(self.cvth_a)})
        values.update({f"td_a{n}": a for n, a in enumerate(self.td_a)})
        for name, table in (("gain_share", self.gain_share), ("offset_share", self.offset_share)):
            for side, t in (("cold", self.t_cold), ("hot", self.t_hot)):
                values.update({f"{name}_{side}{i}": w for i, w in enumerate(table[t])})
        path.write_text("".join(f"{name} {value:.12e}\n" for name, value in values.items()))


class Model:
    """The model with the controller in Icarus; each call converts a list of (temp_c, gain, offset)."""

    def __init__(self, work, params):
        self.work = work
        self.params = params
        self.vvp = work / "thermo_model_tb.vvp"
        self.calls = 0
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(self.vvp), "-s", "thermo_model_tb",
                                 str(ROOT / "rtl/thermo_ctrl.sv"), str(ROOT / "model/thermo_model.sv"),
                                 str(ROOT / "model/thermo_model_tb.sv")], capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"the model did not compile:\n{result.stdout}{result.stderr}")

    def counts(self, conversions):
        self.calls += 1
        listing = self.work / f"model_conversions_{self.calls}.txt"
        listing.write_text("".join(f"{t:g} {g} {o} {FINE}\n" for t, g, o in conversions))
        log = self.work / f"model_conversions_{self.calls}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["vvp", "-n", str(self.vvp), f"+model_params={self.params}",
                                     f"+conversions={listing}"], stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text()
        counts = [int(m.group(1)) for m in re.finditer(r"^count \S+ \d+ \d+ \d+ (\d+)$", text, re.MULTILINE)]
        if result.returncode != 0 or "$finish called" not in text or len(counts) != len(conversions):
            raise BenchError(f"the model gave {len(counts)} of {len(conversions)} counts; see {log}")
        return counts


def trim_model(model):
    """The two-point trim of scripts/trim.py on the model's own counts, with its correction count."""
    conversions = []
    for t in trim.TRIM_TEMPERATURES:
        conversions.append((t, trim.GAIN_MID, trim.OFFSET_MID))
        conversions += [(t, trim.GAIN_MID ^ (1 << i), trim.OFFSET_MID) for i in range(trim.GAIN_BITS)]
        conversions += [(t, trim.GAIN_MID, trim.OFFSET_MID ^ (1 << i)) for i in range(trim.OFFSET_BITS)]
    counts = model.counts(conversions)
    readings = []
    size = 1 + trim.GAIN_BITS + trim.OFFSET_BITS
    for k, t in enumerate(trim.TRIM_TEMPERATURES):
        block = counts[k * size:(k + 1) * size]
        readings.append(trim.Reading(t, block[0], block[1:1 + trim.GAIN_BITS], block[1 + trim.GAIN_BITS:],
                                     trim.WINDOW_FINE_US))
    part = trim.Part(readings, trim.WINDOW_FINE_US)
    hot = trim.TRIM_TEMPERATURES[1]
    return trim.trim(part, lambda g, o: model.counts([(hot, g, o)])[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
        view = "extracted core" if re.search(r"^\* .*\bextracted\b", netlist, re.MULTILINE | re.IGNORECASE) \
            else "schematic"

        *sweeps, wakeup = run_all([Sweep(), Sweep(gain_code=0), Sweep(offset_code=2**trim.OFFSET_BITS - 1),
                                   Wakeup()], work, JOBS)
        trimmed = trim_bench.Trimmed(work, JOBS, AGREE_TEMPERATURES)

        # C V_TH of the part from its mid read at the cold trim temperature and the sweep there
        cold = trimmed.mids[0]
        cvth_guess = sweeps[0].at(cold.temp_c) * (1e-6 / cold.f_mhz - DEAD_TIME_GUESS)

        def nominal_current(temp_c):
            f_hz = trim.nominal_mhz(temp_c) * 1e6
            return cvth_guess * f_hz / (1 - f_hz * DEAD_TIME_GUESS)

        blocks = run_all([Block(t, nominal_current(t) * k, trimmed.nearest(t))
                          for t in BLOCK_TEMPERATURES for k in BLOCK_CURRENTS], work, JOBS)
        fit = Fit(sweeps, blocks, wakeup, trimmed)
        params = work / "thermo_model.params"
        fit.write(params)

        model = Model(work, params)
        # A part that the trim refuses keeps the mid codes, and is read there.
        try:
            gain_code, offset_code, _ = trim_model(model)
            refused = None
        except trim.TrimError as error:
            gain_code, offset_code, refused = trim.GAIN_MID, trim.OFFSET_MID, error
        counts = model.counts([(t, gain_code, offset_code) for t in MODEL_TEMPERATURES])
        readings = [trim.reading_c(c / trim.WINDOW_FINE_US) for c in counts]
        errors = [r - t for r, t in zip(readings, MODEL_TEMPERATURES)]
        agree_counts = model.counts([(c.temp_c, gain_code, offset_code) for c in trimmed.checks])
        agreement = [trim.reading_c(m / trim.WINDOW_FINE_US) - trim.reading_c(c.count / trim.WINDOW_FINE_US)
                     for m, c in zip(agree_counts, trimmed.checks)]
        same_codes = model.counts([(c.temp_c, trimmed.gain_code, trimmed.offset_code) for c in trimmed.checks])
    except (BenchError, trim.TrimError) as error:
        sys.exit(f"model bench: {error}")

    print(f"transistors ({view}): sweeps at -40 to 125 C fitted within {fit.iosc_residual * 100:.2f} % (I_MID), "
          f"{fit.gain_word_residual * 100:.2f} % (gain leg 6) and {fit.offset_word_residual * 100:.2f} % "
          f"(offset legs 0 to 4)")
    for t, c, d in zip(BLOCK_TEMPERATURES, fit.cvth_points, fit.dead_points):
        print(f"transistors ({view}): oscillator at {t:g} C, C V_TH {c * 1e12:.4f} pC, t_d {d * 1e9:.2f} ns")
    print(f"transistors ({view}): I_OSC at half its final value {wakeup.start_us:.2f} us after en_a, within 1 % "
          f"at {wakeup.settle_us:.2f} us; trimmed to codes {trimmed.gain_code} and {trimmed.offset_code}")
    trimmed.report()
    if refused is None:
        print(f"model: trimmed to codes {gain_code} and {offset_code}")
    else:
        print(f"model: the trim refused the model ({refused}), so it is read at the mid codes")
    for t, count, reading in zip(MODEL_TEMPERATURES, counts, readings):
        print(f"model at {t:g} C: count {count}, reads {reading:.3f} C")
    for check, count, difference in zip(trimmed.checks, agree_counts, agreement):
        print(f"model against transistors ({view}) at {check.temp_c:g} C: count {count} against {check.count}, "
              f"{difference:+.3f} C")
    for check, count in zip(trimmed.checks, same_codes):
        print(f"model at the transistors' codes, at {check.temp_c:g} C: count {count} against {check.count}")
    print(f"t_wake_us = {wakeup.start_us:.2f}")
    print(f"dead_time_ns = {fit.td(T_REF) * 1e9:.2f}")
    print(f"transistor_error_degc = {abs(trim.worst(trimmed.errors)):.3f}")
    print(f"error_max_degc = {abs(trim.worst(errors)):.3f}")
    print(f"agree_max_degc = {abs(trim.worst(agreement)):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the runs: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"runs copied from another bench's identical run: {ngspice_run.shared_count(work)}")


if __name__ == "__main__":
    main()
