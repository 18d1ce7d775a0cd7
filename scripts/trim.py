#!/usr/bin/env python3
"""Two-point trim of fosse-thermo: gain and offset codes that put a part on the nominal line."""

import argparse
import math
import sys
import tomllib

GAIN_BITS = 7
OFFSET_BITS = 6
GAIN_MID = 64
OFFSET_MID = 32
GAIN_FIXED_UNITS = 113
TYPICAL_GAIN_CODE = 56
WINDOW_FINE_US = 1638.4
TRIM_TEMPERATURES = (-10.0, 100.0)
# In a binary word each leg steps about four times the leg two bits below it. Mismatch moved the ratio of
# neighbouring legs from 1.25 to 2.8 in the trims with mismatch, so neighbours are not compared.
BINARY_SKIP = 2

# Nominal line: f = 0.5 MHz + (T + 40 C) * 1 MHz / 165 C
F_COLD_MHZ = 0.5
T_COLD_C = -40.0
T_HOT_C = 125.0
SLOPE_MHZ_PER_C = 1.0 / 165.0
CHECK_TEMPERATURES = [T_COLD_C + 5.0 * i for i in range(34)]


class TrimError(ValueError):
    pass


def nominal_mhz(temp_c):
    return F_COLD_MHZ + (temp_c - T_COLD_C) * SLOPE_MHZ_PER_C


def reading_c(f_mhz):
    """Temperature that a trimmed part reports for an oscillator frequency."""
    return T_COLD_C + (f_mhz - F_COLD_MHZ) / SLOPE_MHZ_PER_C


def bits(code, count):
    return [(code >> i) & 1 for i in range(count)]


def flipped(code, bit):
    """+1 if flipping the bit raises the code, -1 if it lowers it."""
    return -1 if (code >> bit) & 1 else 1


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise TrimError("no errors to judge")
    return max(errors, key=abs)


def interpolate(temp_c, t1, v1, t2, v2):
    return v1 + (v2 - v1) * (temp_c - t1) / (t2 - t1)


class Reading:
    """Counts at one trim temperature: mid codes, and each trim bit flipped from mid."""

    def __init__(self, temp_c, count, gain, offset, window_us):
        self.temp_c = temp_c
        if len(gain) != GAIN_BITS:
            raise TrimError(f"{temp_c:g} C: expected {GAIN_BITS} gain legs, got {len(gain)}")
        if len(offset) != OFFSET_BITS:
            raise TrimError(f"{temp_c:g} C: expected {OFFSET_BITS} offset legs, got {len(offset)}")
        for value in [count, *gain, *offset]:
            if not value > 0:
                raise TrimError(f"{temp_c:g} C: count {value} is not a reading")
        self.period = window_us / count
        self.gain_periods = [window_us / c for c in gain]
        self.offset_periods = [window_us / c for c in offset]
        if count in gain or count in offset:
            raise TrimError(f"{temp_c:g} C: a flipped bit left the count unchanged")
        for bit, period in enumerate(self.gain_periods):
            if (period < self.period) != (flipped(GAIN_MID, bit) > 0):
                raise TrimError(f"{temp_c:g} C: gain bit {bit} moves the count the wrong way")
        for bit, period in enumerate(self.offset_periods):
            if (period > self.period) != (flipped(OFFSET_MID, bit) > 0):
                raise TrimError(f"{temp_c:g} C: offset bit {bit} moves the count the wrong way")

    def gain_ratios(self, dead_time):
        """Charge current with each gain bit flipped, over the mid-code current."""
        charge = self.period - dead_time
        return [charge / (p - dead_time) for p in self.gain_periods]

    def solve(self, dead_time):
        """Mid-code current and leg weights, in units of C V_TH per microsecond (MHz)."""
        charge = self.period - dead_time
        if charge <= 0:
            raise TrimError(f"{self.temp_c:g} C: dead time {dead_time * 1e3:.1f} ns is longer than the period")
        self.current = 1.0 / charge
        self.gain_weights = [(x - 1.0) * flipped(GAIN_MID, i) for i, x in enumerate(self.gain_ratios(dead_time))]
        self.offset_weights = [(1.0 - charge / (p - dead_time)) * flipped(OFFSET_MID, i) * self.current
                               for i, p in enumerate(self.offset_periods)]


class Part:
    """A part read at both trim temperatures, as a period model.

    The period is C V_TH / I_OSC + t_d. I_OSC is the gain ratio times the mid-code current less the offset legs,
    both linear in the legs, with leg weights and current taken between the trim temperatures on a straight
    line. The dead time is one value for the part, the one at which each gain leg takes the same share of the
    gain at both temperatures.
    """

    def __init__(self, readings, window_us=WINDOW_FINE_US):
        if len(readings) != 2:
            raise TrimError(f"a two-point trim takes two temperatures, got {len(readings)}")
        self.cold, self.hot = sorted(readings, key=lambda r: r.temp_c)
        if self.cold.temp_c == self.hot.temp_c:
            raise TrimError("the two trim temperatures must differ")
        if not self.hot.period < self.cold.period:
            raise TrimError("the count does not rise with temperature")
        self.window_us = window_us
        self.dead_time = self._fit_dead_time()
        for reading in (self.cold, self.hot):
            reading.solve(self.dead_time)
            check_binary(reading.temp_c, "gain", reading.gain_weights)
            check_binary(reading.temp_c, "offset", reading.offset_weights)
        self.hot_scale = 1.0

    def _mismatch(self, dead_time):
        cold = self.cold.gain_ratios(dead_time)
        hot = self.hot.gain_ratios(dead_time)
        return [math.log(a / b) for a, b in zip(cold, hot)]

    def _fit_dead_time(self):
        # Gauss-Newton on one unknown, from zero; the residuals are near linear in t_d.
        limit = 0.5 * min(self.hot.period, *self.hot.gain_periods)
        dead_time = 0.0
        step = 1e-4
        for _ in range(30):
            residual = self._mismatch(dead_time)
            slope = [(b - a) / step for a, b in zip(residual, self._mismatch(dead_time + step))]
            norm = sum(s * s for s in slope)
            if norm == 0:
                raise TrimError("the gain legs give no hold on the dead time")
            change = -sum(r * s for r, s in zip(residual, slope)) / norm
            dead_time = min(max(dead_time + change, -limit), limit)
            if abs(change) < 1e-7:
                break
        if not -0.05 * self.hot.period < dead_time < 0.25 * self.hot.period:
            raise TrimError(f"dead time fit gives {dead_time * 1e3:.1f} ns, not a dead time of this oscillator")
        return dead_time

    def at(self, temp_c, name):
        cold, hot = getattr(self.cold, name), getattr(self.hot, name)
        scale = 1.0 if name == "gain_weights" else self.hot_scale
        if isinstance(cold, list):
            return [interpolate(temp_c, self.cold.temp_c, a, self.hot.temp_c, b * scale) for a, b in zip(cold, hot)]
        return interpolate(temp_c, self.cold.temp_c, cold, self.hot.temp_c, hot * scale)

    def gain_ratio(self, temp_c, code):
        """G(code) / G(mid code)."""
        return 1.0 + sum((b - m) * w for b, m, w in zip(bits(code, GAIN_BITS), bits(GAIN_MID, GAIN_BITS),
                                                        self.at(temp_c, "gain_weights")))

    def offset_current(self, temp_c, code):
        """Current taken off at the mid gain by moving the offset code from mid."""
        return sum((b - m) * w for b, m, w in zip(bits(code, OFFSET_BITS), bits(OFFSET_MID, OFFSET_BITS),
                                                  self.at(temp_c, "offset_weights")))

    def current(self, temp_c, gain_code, offset_code):
        net = self.at(temp_c, "current") - self.offset_current(temp_c, offset_code)
        return self.gain_ratio(temp_c, gain_code) * net

    def predicted_mhz(self, temp_c, gain_code, offset_code):
        current = self.current(temp_c, gain_code, offset_code)
        if current <= 0:
            return 0.0
        return 1.0 / (1.0 / current + self.dead_time)

    def correct(self, gain_code, offset_code, count):
        """Scale the model at the hot trim temperature so that it meets a count read there with these codes."""
        if not count > 0:
            raise TrimError(f"correction count {count} is not a reading")
        charge = self.window_us / count - self.dead_time
        if charge <= 0:
            raise TrimError("correction count is beyond the dead time")
        predicted = self.current(self.hot.temp_c, gain_code, offset_code) / self.hot_scale
        self.hot_scale = (1.0 / charge) / predicted


def check_binary(temp_c, word, weights):
    """Refuse a word in which a leg, as read, steps no more than the leg two bits below it."""
    for bit in range(BINARY_SKIP, len(weights)):
        ratio = weights[bit] / weights[bit - BINARY_SKIP]
        if not ratio > 1:
            raise TrimError(f"{temp_c:g} C: {word} bit {bit} steps {ratio:.2f} times bit {bit - BINARY_SKIP}, so the "
                            f"{word} word is not binary-weighted: a leg is open or the word is wired out of order")


def charge_current(f_mhz, dead_time):
    return 1.0 / (1.0 / f_mhz - dead_time)


def check_ranges(part):
    """Refuse a part whose gain or offset need falls outside what the words reach."""
    targets = [charge_current(nominal_mhz(r.temp_c), part.dead_time) for r in (part.cold, part.hot)]
    temps = [part.cold.temp_c, part.hot.temp_c]
    cold_shift = [part.offset_current(temps[0], c) for c in (0, 2**OFFSET_BITS - 1)]
    hot_shift = [part.offset_current(temps[1], c) for c in (0, 2**OFFSET_BITS - 1)]
    currents = [part.at(t, "current") for t in temps]

    # Continuous offset x in codes from mid and gain g: g (I_k - x q_k) = target_k at both temperatures.
    q_cold = (cold_shift[1] - cold_shift[0]) / (2**OFFSET_BITS - 1)
    q_hot = (hot_shift[1] - hot_shift[0]) / (2**OFFSET_BITS - 1)
    denominator = q_hot * targets[0] - q_cold * targets[1]
    if denominator == 0:
        raise TrimError("offset legs give no hold on the offset")
    x = (targets[0] * currents[1] - targets[1] * currents[0]) / denominator
    gain_need = targets[0] / (currents[0] - x * q_cold)

    gains = [part.gain_ratio(temps[0], c) for c in (0, 2**GAIN_BITS - 1)]
    gain_step = (gains[1] - gains[0]) / (2**GAIN_BITS - 1)
    if not gains[0] - gain_step / 2 <= gain_need <= gains[1] + gain_step / 2:
        raise TrimError(f"gain out of range: needs {gain_need:.3f} of mid, codes give "
                        f"{gains[0]:.3f} to {gains[1]:.3f}")
    offset_code = OFFSET_MID + x
    if not -0.5 <= offset_code <= 2**OFFSET_BITS - 0.5:
        raise TrimError(f"offset out of range: needs code {offset_code:.1f}, codes go from 0 to "
                        f"{2**OFFSET_BITS - 1}")


def fit(part, temps=TRIM_TEMPERATURES):
    """The gain and offset codes whose predicted worst error at the trim temperatures is least.

    The model's current is a straight line in temperature, and the part's is not, so away from the trim
    temperatures the model only estimates the error. Codes chosen over the whole range traded the ends of
    the range against a bow that the part did not have.
    """
    check_ranges(part)
    nets = [[part.at(t, "current") - part.offset_current(t, code) for code in range(2**OFFSET_BITS)]
            for t in temps]
    best = None
    for gain_code in range(2**GAIN_BITS):
        gains = [part.gain_ratio(t, gain_code) for t in temps]
        for offset_code in range(2**OFFSET_BITS):
            error = 0.0
            for t, gain, net in zip(temps, gains, nets):
                current = gain * net[offset_code]
                f_mhz = 1.0 / (1.0 / current + part.dead_time) if current > 0 else 0.0
                here = reading_c(f_mhz) - t
                if abs(here) > abs(error):
                    error = here
            if best is None or abs(error) < abs(best[2]):
                best = (gain_code, offset_code, error)
    return best


def predicted_error(part, gain_code, offset_code, temps=CHECK_TEMPERATURES):
    """The model's worst error over -40 to 125 C with these codes."""
    return worst([reading_c(part.predicted_mhz(t, gain_code, offset_code)) - t for t in temps])


def read_part(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"{path}: {error}") from error
    window_us = float(data.get("window_us", WINDOW_FINE_US))
    try:
        readings = [Reading(float(r["temp_c"]), float(r["count"]), [float(c) for c in r["gain"]],
                            [float(c) for c in r["offset"]], window_us) for r in data["reading"]]
    except (KeyError, TypeError, ValueError) as error:
        raise TrimError(f"{path}: each [[reading]] needs temp_c, count, gain and offset") from error
    correction = data.get("correction")
    if correction is not None:
        try:
            correction = (int(correction["gain_code"]), int(correction["offset_code"]), float(correction["count"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TrimError(f"{path}: [correction] needs gain_code, offset_code and count") from error
    return Part(readings, window_us), correction


def trim(part, read_hot=None):
    """Codes for a part, with one correction step if read_hot(gain_code, offset_code) gives a count."""
    gain_code, offset_code, predicted = fit(part)
    if read_hot is None:
        return gain_code, offset_code, predicted
    count = read_hot(gain_code, offset_code)
    part.correct(gain_code, offset_code, count)
    return fit(part)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", help="TOML with a [[reading]] at each trim temperature and optional [correction]")
    args = parser.parse_args()
    try:
        part, correction = read_part(args.part)
        if correction is None:
            gain_code, offset_code, error = fit(part)
        else:
            part.correct(*correction)
            gain_code, offset_code, error = fit(part)
    except TrimError as error:
        sys.exit(f"trim: {error}")
    print(f"dead_time_ns = {part.dead_time * 1e3:.2f}")
    print(f"trim_gain = {gain_code}")
    print(f"trim_offset = {offset_code}")
    print(f"predicted_error_degc = {predicted_error(part, gain_code, offset_code):.3f}")


if __name__ == "__main__":
    main()
