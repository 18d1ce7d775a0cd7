import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import delta  # noqa: E402
import trim  # noqa: E402

CASES = Path(__file__).parent / "cases"
WINDOW = trim.WINDOW_FINE_US
TYPICAL_CODE = trim.TYPICAL_GAIN_CODE
HOT = trim.TRIM_TEMPERATURES[1]

# res_high_po body, about 30 C
TC1 = 5.14e-4
TC2 = 1.22e-6


def resistor(temp_c):
    return 1 + TC1 * (temp_c - 30) + TC2 * (temp_c - 30) ** 2


class ModelPart:
    """A part on the period model: its charge current at the typical gain code is the curve, in MHz.

    gain_need is the gain that the part needs, relative to the typical part. zero_codes moves the zero of its
    subtracted current by that many offset codes.
    """

    def __init__(self, gain_need=1.0, dead_time_us=0.0, curve="nominal_curve.txt", offset_follows_r=False,
                 zero_codes=0.0, gain_leg_error=None, offset_leg_error=None):
        self.curve = dict(delta.read_sweep(CASES / curve))
        self.dead_time = dead_time_us
        self.gain_legs = [2.0**i * (1 + (gain_leg_error or {}).get(i, 0.0)) for i in range(trim.GAIN_BITS)]
        self.offset_legs = [2.0**i * (1 + (offset_leg_error or {}).get(i, 0.0)) for i in range(trim.OFFSET_BITS)]
        self.scale = self.gain(trim.GAIN_MID) / self.gain(TYPICAL_CODE) / gain_need
        self.offset_follows_r = offset_follows_r
        self.zero_codes = zero_codes

    def gain(self, code):
        return trim.GAIN_FIXED_UNITS + sum(b * w for b, w in zip(trim.bits(code, trim.GAIN_BITS), self.gain_legs))

    def offset_lsb(self, temp_c):
        # one code moves the zero by 0.63 C
        lsb = 0.63 / 165 * self.scale
        return lsb * resistor(30) / resistor(temp_c) if self.offset_follows_r else lsb

    def current(self, temp_c, gain_code=trim.GAIN_MID, offset_code=trim.OFFSET_MID):
        shift = sum((b - m) * w for b, m, w in zip(trim.bits(offset_code, trim.OFFSET_BITS),
                                                  trim.bits(trim.OFFSET_MID, trim.OFFSET_BITS), self.offset_legs))
        net = self.scale * self.curve[temp_c] - (shift - self.zero_codes) * self.offset_lsb(temp_c)
        return self.gain(gain_code) / self.gain(trim.GAIN_MID) * net

    def f_mhz(self, *args):
        return 1 / (1 / self.current(*args) + self.dead_time)

    def count(self, *args):
        return round(self.f_mhz(*args) * WINDOW)

    def reading(self, temp_c):
        return trim.Reading(temp_c, self.count(temp_c),
                            [self.count(temp_c, trim.GAIN_MID ^ (1 << i)) for i in range(trim.GAIN_BITS)],
                            [self.count(temp_c, trim.GAIN_MID, trim.OFFSET_MID ^ (1 << i))
                             for i in range(trim.OFFSET_BITS)],
                            WINDOW)

    def part(self):
        return trim.Part([self.reading(t) for t in trim.TRIM_TEMPERATURES], WINDOW)

    def best_error(self, temps=trim.TRIM_TEMPERATURES):
        """The least worst error at these temperatures that any pair of codes gives this part."""
        best = None
        for gain_code in range(2**trim.GAIN_BITS):
            for offset_code in range(2**trim.OFFSET_BITS):
                error = trim.worst([trim.reading_c(self.f_mhz(t, gain_code, offset_code)) - t for t in temps])
                if best is None or abs(error) < abs(best):
                    best = error
        return best

    def trimmed(self, correct=True, temps=None):
        """Codes and the worst reading error after trim, over the curve's temperatures or the ones given."""
        read_hot = (lambda gain_code, offset_code: self.count(HOT, gain_code, offset_code)) if correct else None
        gain_code, offset_code, _ = trim.trim(self.part(), read_hot)
        errors = [trim.reading_c(self.count(t, gain_code, offset_code) / WINDOW) - t for t in temps or self.curve]
        return gain_code, offset_code, trim.worst(errors)


def test_typical_part_sits_near_the_typical_code():
    gain_code, offset_code, error = ModelPart().trimmed()
    assert abs(gain_code - TYPICAL_CODE) <= 1
    assert abs(offset_code - trim.OFFSET_MID) <= 1
    assert abs(error) <= 0.7


@pytest.mark.parametrize("gain_need", [0.75, 0.79, 1.32, 1.40])
def test_ends_of_the_gain_range_trim(gain_need):
    assert abs(ModelPart(gain_need).trimmed()[2]) <= 0.7


@pytest.mark.parametrize("gain_need", [0.66, 1.46])
def test_part_beyond_the_gain_range_is_refused(gain_need):
    with pytest.raises(trim.TrimError, match="gain out of range"):
        ModelPart(gain_need).trimmed()


def test_offset_out_of_range_is_refused():
    with pytest.raises(trim.TrimError, match="offset out of range"):
        ModelPart(zero_codes=40).trimmed()


def test_dead_time_at_1p75_mhz_is_taken_out():
    # The dead time bows the frequency of a straight current, which no codes take out, so the part is judged
    # at the trim temperatures against the best codes there.
    part = ModelPart(gain_need=0.88, dead_time_us=0.013, curve="nominal_line.txt")
    assert part.f_mhz(125) == pytest.approx(1.75, abs=0.01)
    assert part.part().dead_time == pytest.approx(0.013, abs=0.003)
    error = part.trimmed(temps=trim.TRIM_TEMPERATURES)[2]
    assert abs(error) <= abs(part.best_error()) + 0.2


def test_offset_legs_that_follow_the_resistor():
    # Eleven codes above mid at the fast end of the gain range, as the ff_hot part.
    part = ModelPart(gain_need=0.79, dead_time_us=0.005, offset_follows_r=True, zero_codes=11)
    gain_code, offset_code, error = part.trimmed()
    assert offset_code == pytest.approx(trim.OFFSET_MID + 11, abs=1)
    assert abs(error) <= 0.7


def test_measured_legs_take_out_leg_mismatch():
    part = ModelPart(gain_need=1.32, dead_time_us=0.010, gain_leg_error={6: 0.02, 5: -0.02, 0: 0.05},
                     offset_leg_error={5: 0.03, 4: -0.03})
    assert abs(part.trimmed()[2]) <= 0.7


def test_correction_count_moves_the_model_onto_the_part():
    part = ModelPart(gain_need=0.79, dead_time_us=0.013, curve="nominal_line.txt")
    model = part.part()
    gain_code, offset_code, _ = trim.fit(model)
    model.correct(gain_code, offset_code, part.count(HOT, gain_code, offset_code))
    predicted = model.predicted_mhz(HOT, gain_code, offset_code)
    assert predicted * WINDOW == pytest.approx(part.count(HOT, gain_code, offset_code), abs=0.01)


def test_falling_count_is_refused():
    cold = ModelPart().reading(-10.0)
    hot = ModelPart().reading(100.0)
    cold.temp_c, hot.temp_c = 100.0, -10.0
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.Part([cold, hot], WINDOW)


def test_leg_that_moves_the_wrong_way_is_refused():
    with pytest.raises(trim.TrimError, match="wrong way"):
        trim.Reading(-10.0, 1000, [990, 1020, 1040, 1080, 1160, 1320, 640], [995, 990, 980, 960, 920, 1080],
                     WINDOW)


def test_unchanged_leg_is_refused():
    with pytest.raises(trim.TrimError, match="unchanged"):
        trim.Reading(-10.0, 1000, [1000, 1020, 1040, 1080, 1160, 1320, 640], [995, 990, 980, 960, 920, 1080],
                     WINDOW)


def test_offset_word_in_reversed_bit_order_is_refused():
    # bit i drives the leg of bit 5 - i, so every leg read steps half the one below
    reversed_legs = {i: 2.0 ** (trim.OFFSET_BITS - 1 - 2 * i) - 1 for i in range(trim.OFFSET_BITS)}
    with pytest.raises(trim.TrimError, match="offset word is not binary-weighted"):
        ModelPart(gain_need=1.1, offset_leg_error=reversed_legs).part()


def test_gain_leg_at_a_quarter_of_its_weight_is_refused():
    with pytest.raises(trim.TrimError, match="gain word is not binary-weighted"):
        ModelPart(gain_leg_error={3: -0.75}).part()


def test_neighbouring_legs_out_of_ratio_still_trim():
    # mismatch as read in the trims with mismatch: offset bit 1 at 1.25 times bit 0, gain bit 1 at 2.8 times bit 0
    part = ModelPart(gain_need=1.1, offset_leg_error={0: 0.6}, gain_leg_error={0: -0.29})
    gain_code, offset_code, error = part.trimmed()
    assert abs(error) < 1.0


def test_worst_picked_in_both_orders():
    assert trim.worst([0.3, -0.9]) == -0.9
    assert trim.worst([-0.9, 0.3]) == -0.9
    assert trim.worst([0.9, -0.3]) == 0.9
    assert trim.worst([-0.3, 0.9]) == 0.9


def test_part_file_with_correction(tmp_path):
    part = ModelPart(gain_need=0.79, dead_time_us=0.005)
    readings = [part.reading(t) for t in trim.TRIM_TEMPERATURES]
    lines = []
    for reading in readings:
        t = reading.temp_c
        lines += ["[[reading]]", f"temp_c = {t}", f"count = {part.count(t)}",
                  f"gain = {[part.count(t, trim.GAIN_MID ^ (1 << i)) for i in range(trim.GAIN_BITS)]}",
                  f"offset = {[part.count(t, trim.GAIN_MID, trim.OFFSET_MID ^ (1 << i)) for i in range(trim.OFFSET_BITS)]}"]
    lines += ["[correction]", "gain_code = 20", "offset_code = 30", f"count = {part.count(HOT, 20, 30)}"]
    path = tmp_path / "part.toml"
    path.write_text("\n".join(lines) + "\n")
    model, correction = trim.read_part(path)
    assert correction == (20, 30, part.count(HOT, 20, 30))
    assert model.dead_time == pytest.approx(0.005, abs=0.003)


def test_missing_part_file_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_part(tmp_path / "nothing.toml")


def test_garbled_part_file_fails(tmp_path):
    path = tmp_path / "part.toml"
    path.write_text("[[reading]]\ntemp_c = -10\ncount = 1000\n")
    with pytest.raises(trim.TrimError):
        trim.read_part(path)
