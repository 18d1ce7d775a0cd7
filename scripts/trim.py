#!/usr/bin/env python3
"""Two-point trim of fosse-thermo: gain and offset codes that put a part on the nominal line."""

import argparse
import sys
import tomllib

GAIN_BITS = 7
OFFSET_BITS = 6
GAIN_MID = 64
OFFSET_MID = 32
WINDOW_FINE_US = 1638.4

# Nominal line: f = 0.5 MHz + (T + 40 C) * 1 MHz / 165 C
F_COLD_MHZ = 0.5
T_COLD_C = -40.0
T_HOT_C = 125.0
SLOPE_MHZ_PER_C = 1.0 / 165.0

# Nominal leg weights, used when a part's own legs were not read.
# Gain: G = (116 + code) / 180 of the mid gain, from the subtractor's fixed leg of 116 units and unit legs.
# Offset: each code moves T0 (about 150 K) by 0.63 C.
GAIN_FIXED = 116 / 180
GAIN_LSB = 1 / 180
OFFSET_LSB_OF_MID = 0.63 / 150.0


class TrimError(ValueError):
    pass


def nominal_mhz(temp_c):
    return F_COLD_MHZ + (temp_c - T_COLD_C) * SLOPE_MHZ_PER_C


def reading_c(f_mhz):
    """Temperature that a trimmed part reports for an oscillator frequency."""
    return T_COLD_C + (f_mhz - F_COLD_MHZ) / SLOPE_MHZ_PER_C


def bits(code, count):
    return [(code >> i) & 1 for i in range(count)]


class Part:
    """A part as read at mid codes: two temperatures, and optionally its legs at the first one."""

    def __init__(self, readings, window_us=WINDOW_FINE_US, gain_legs=None, offset_legs=None, bow=None):
        if len(readings) != 2:
            raise TrimError(f"a two-point trim takes two readings, got {len(readings)}")
        (t1, c1), (t2, c2) = readings
        if t1 == t2:
            raise TrimError("the two trim temperatures must differ")
        for count in (c1, c2):
            if not count > 0:
                raise TrimError(f"count {count} is not a reading")
        # The design's own bow (reading error in C at mid codes against its chord) is taken out of
        # the readings, so the straight line through them is the part's chord.
        self.bow = dict(bow or [])
        for t in (t1, t2):
            if self.bow and t not in self.bow:
                raise TrimError(f"the bow table has no entry at the trim temperature {t} C")
        raw_slope = (c2 - c1) / window_us / (t2 - t1)
        if raw_slope <= 0:
            raise TrimError("the count does not rise with temperature")
        f1 = c1 / window_us - self.bow.get(t1, 0.0) * raw_slope
        f2 = c2 / window_us - self.bow.get(t2, 0.0) * raw_slope
        self.t1 = t1
        self.f1_read = c1 / window_us
        self.f1 = f1
        self.slope = (f2 - f1) / (t2 - t1)

        gain_mid = GAIN_FIXED + GAIN_LSB * GAIN_MID
        if gain_legs is None:
            self.gain_weights = [GAIN_LSB * 2**i / gain_mid for i in range(GAIN_BITS)]
        else:
            self.gain_weights = self._weights(gain_legs, GAIN_BITS, window_us, "gain")
            self.gain_weights = [w / self.f1_read for w in self.gain_weights]

        if offset_legs is None:
            # The line's zero in kelvin stands for the offset current at mid code.
            zero_k = (self.t1 + 273.15) - self.f1 / self.slope
            offset_mid_mhz = self.slope * zero_k
            self.offset_weights = [offset_mid_mhz * OFFSET_LSB_OF_MID * 2**i for i in range(OFFSET_BITS)]
        else:
            self.offset_weights = self._weights(offset_legs, OFFSET_BITS, window_us, "offset")

    def _weights(self, legs, count, window_us, name):
        if len(legs) != count:
            raise TrimError(f"{name} legs: expected {count} readings, got {len(legs)}")
        weights = [abs(c / window_us - self.f1_read) for c in legs]
        if any(w == 0 for w in weights):
            raise TrimError(f"{name} legs: a flipped bit left the count unchanged")
        return weights

    def gain_ratio(self, code):
        """G(code) / G(mid code)."""
        return 1.0 + sum((b - m) * w for b, m, w in
                         zip(bits(code, GAIN_BITS), bits(GAIN_MID, GAIN_BITS), self.gain_weights))

    def offset_shift_mhz(self, code):
        """Frequency taken off at the mid gain by moving the offset code from mid."""
        return sum((b - m) * w for b, m, w in
                   zip(bits(code, OFFSET_BITS), bits(OFFSET_MID, OFFSET_BITS), self.offset_weights))

    def trimmed_mhz(self, temp_c, gain_code, offset_code):
        """Predicted frequency with the given codes, on the straight line through the readings."""
        mid = self.f1 + self.slope * (temp_c + self.bow.get(temp_c, 0.0) - self.t1)
        return self.gain_ratio(gain_code) * (mid - self.offset_shift_mhz(offset_code))


def fit(part):
    """The gain and offset codes whose predicted worst error over -40 to 125 C is least."""
    gain_target = SLOPE_MHZ_PER_C / part.slope
    gains = [part.gain_ratio(c) for c in range(2**GAIN_BITS)]
    step = (max(gains) - min(gains)) / (2**GAIN_BITS - 1)
    if not min(gains) - step / 2 <= gain_target <= max(gains) + step / 2:
        raise TrimError(f"gain out of range: needs {gain_target:.3f} of mid, codes give "
                        f"{min(gains):.3f} to {max(gains):.3f}")

    shifts = [part.offset_shift_mhz(c) for c in range(2**OFFSET_BITS)]
    offset_step = (max(shifts) - min(shifts)) / (2**OFFSET_BITS - 1)
    shift_target = part.f1 - nominal_mhz(part.t1) / gain_target
    if not min(shifts) - offset_step / 2 <= shift_target <= max(shifts) + offset_step / 2:
        raise TrimError(f"offset out of range: needs {shift_target:.4f} MHz, codes give "
                        f"{min(shifts):.4f} to {max(shifts):.4f} MHz")

    checks = sorted(set(part.bow) | {T_COLD_C, T_HOT_C})
    best = None
    for gain_code in range(2**GAIN_BITS):
        for offset_code in range(2**OFFSET_BITS):
            error = worst([reading_c(part.trimmed_mhz(t, gain_code, offset_code)) - t for t in checks])
            if best is None or abs(error) < abs(best[2]):
                best = (gain_code, offset_code, error)
    return best


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise TrimError("no errors to judge")
    return max(errors, key=abs)


def read_part(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"{path}: {error}") from error
    try:
        readings = [(float(r["temp_c"]), float(r["count"])) for r in data["reading"]]
    except (KeyError, TypeError, ValueError) as error:
        raise TrimError(f"{path}: each [[reading]] needs temp_c and count") from error
    legs = data.get("legs", {})
    try:
        bow = [(float(t), float(b)) for t, b in data.get("bow", [])]
    except (TypeError, ValueError) as error:
        raise TrimError(f"{path}: bow takes [temp_c, bow_c] pairs") from error
    return Part(readings, float(data.get("window_us", WINDOW_FINE_US)),
                legs.get("gain"), legs.get("offset"), bow)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", help="TOML with two [[reading]] tables, optional [legs] and bow")
    args = parser.parse_args()
    try:
        gain_code, offset_code, error = fit(read_part(args.part))
    except TrimError as error:
        sys.exit(f"trim: {error}")
    print(f"trim_gain = {gain_code}")
    print(f"trim_offset = {offset_code}")
    print(f"predicted_error_degc = {error:.3f}")


if __name__ == "__main__":
    main()
