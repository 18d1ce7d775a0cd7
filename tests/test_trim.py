import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import delta  # noqa: E402
import trim  # noqa: E402

CASES = Path(__file__).parent / "cases"
TRIM_TEMPERATURES = (-10.0, 100.0)
WINDOW = trim.WINDOW_FINE_US


class ModelPart:
    """A part with the nominal curve times a scale, and its own gain leg weights."""

    def __init__(self, scale, gain_leg_error=None):
        self.curve = dict(delta.read_sweep(CASES / "nominal_curve.txt"))
        self.scale = scale
        self.gain_weights = [trim.GAIN_LSB * 2**i for i in range(trim.GAIN_BITS)]
        for bit, error in (gain_leg_error or {}).items():
            self.gain_weights[bit] *= 1 + error
        self.offset_mid_mhz = 150.65 / 165.0

    def gain(self, code):
        return trim.GAIN_FIXED + sum(b * w for b, w in zip(trim.bits(code, trim.GAIN_BITS), self.gain_weights))

    def f_mhz(self, temp_c, gain_code=trim.GAIN_MID, offset_code=trim.OFFSET_MID):
        offset = self.offset_mid_mhz * trim.OFFSET_LSB_OF_MID * (offset_code - trim.OFFSET_MID)
        return self.scale * self.gain(gain_code) / self.gain(trim.GAIN_MID) * (self.curve[temp_c] - offset)

    def count(self, *args):
        return round(self.f_mhz(*args) * WINDOW)

    def part(self, with_legs=False):
        readings = [(t, self.count(t)) for t in TRIM_TEMPERATURES]
        t1 = TRIM_TEMPERATURES[0]
        gain_legs = offset_legs = None
        if with_legs:
            gain_legs = [self.count(t1, trim.GAIN_MID ^ (1 << i)) for i in range(trim.GAIN_BITS)]
            offset_legs = [self.count(t1, trim.GAIN_MID, trim.OFFSET_MID ^ (1 << i))
                           for i in range(trim.OFFSET_BITS)]
        bow = [(t, (f - trim.nominal_mhz(t)) / trim.SLOPE_MHZ_PER_C) for t, f in self.curve.items()]
        return trim.Part(readings, WINDOW, gain_legs, offset_legs, bow)

    def error_after_trim(self, with_legs=False):
        gain_code, offset_code, _ = trim.fit(self.part(with_legs))
        return trim.worst([trim.reading_c(self.f_mhz(t, gain_code, offset_code)) - t for t in self.curve])


@pytest.mark.parametrize("scale", [0.77, 1.0, 1.34])
def test_scaled_part_trims_within_0p7_c(scale):
    assert abs(ModelPart(scale).error_after_trim()) <= 0.7


def test_part_too_slow_is_refused():
    with pytest.raises(trim.TrimError, match="gain out of range"):
        trim.fit(ModelPart(0.60).part())


def test_offset_out_of_range_is_refused():
    readings = [(-10.0, 500.0), (100.0, 1600.0)]
    with pytest.raises(trim.TrimError, match="offset out of range"):
        trim.fit(trim.Part(readings, WINDOW))


def test_falling_count_is_refused():
    with pytest.raises(trim.TrimError):
        trim.Part([(-10.0, 1500.0), (100.0, 1000.0)], WINDOW)


def test_nominal_part_keeps_mid_codes():
    gain_code, offset_code, _ = trim.fit(ModelPart(1.0).part())
    assert abs(gain_code - trim.GAIN_MID) <= 1
    assert abs(offset_code - trim.OFFSET_MID) <= 1


def test_measured_legs_take_out_leg_mismatch():
    # A heavy mid-code leg is in both readings, so nominal weights misjudge the codes far from it.
    part = ModelPart(0.77, gain_leg_error={6: 0.02, 5: -0.02})
    assert abs(part.error_after_trim(with_legs=True)) <= 0.7
    assert abs(part.error_after_trim(with_legs=True)) < abs(part.error_after_trim(with_legs=False))


def test_bow_without_trim_temperature_is_refused():
    with pytest.raises(trim.TrimError, match="bow table"):
        trim.Part([(-10.0, 1000.0), (100.0, 2000.0)], WINDOW, bow=[(-40.0, 0.0), (125.0, 0.0)])


def test_worst_picked_in_both_orders():
    assert trim.worst([0.3, -0.9]) == -0.9
    assert trim.worst([-0.9, 0.3]) == -0.9
    assert trim.worst([0.9, -0.3]) == 0.9
    assert trim.worst([-0.3, 0.9]) == 0.9


def test_missing_part_file_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_part(tmp_path / "nothing.toml")


def test_garbled_part_file_fails(tmp_path):
    path = tmp_path / "part.toml"
    path.write_text("[[reading]]\ntemp_c = -10\n")
    with pytest.raises(trim.TrimError):
        trim.read_part(path)
