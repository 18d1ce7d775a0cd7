"""The real-number model through the controller in Icarus: counts against its own equation."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import model_bench  # noqa: E402
import trim  # noqa: E402

T_REF = 27.0
CVTH = 0.5e-12
DEAD = 13e-9
IOSC = (4.6e-7, 2.6e-9, 1.0e-13, 0.0, 0.0)
GAIN_W = [2.0**i / 191 for i in range(trim.GAIN_BITS)]
OFFSET_Q = [2.0**i * 3e-9 for i in range(trim.OFFSET_BITS)]
GAIN_WORD = GAIN_W[-1]
OFFSET_WORD = sum(OFFSET_Q[:-1])


def write_params(path, t_wake=1e-6):
    values = {"t_ref": T_REF, "t_cold": -10.0, "t_hot": 100.0, "t_wake": t_wake}
    values.update({f"iosc_a{n}": a for n, a in enumerate(IOSC)})
    for word, value in (("gain", GAIN_WORD), ("offset", OFFSET_WORD)):
        values.update({f"{word}_word_a{n}": value if n == 0 else 0.0 for n in range(4)})
    values.update({"cvth_a0": CVTH, "cvth_a1": 0.0, "cvth_a2": 0.0, "td_a0": DEAD, "td_a1": 0.0, "td_a2": 0.0})
    for side in ("cold", "hot"):
        values.update({f"gain_share_{side}{i}": w / GAIN_WORD for i, w in enumerate(GAIN_W)})
        values.update({f"offset_share_{side}{i}": q / OFFSET_WORD for i, q in enumerate(OFFSET_Q)})
    path.write_text("".join(f"{name} {value:.12e}\n" for name, value in values.items()))


def expected_count(temp_c, gain_code, offset_code):
    x = temp_c - T_REF
    i_mid = sum(a * x**n for n, a in enumerate(IOSC))
    gain = 1 + sum((((gain_code >> i) & 1) - ((trim.GAIN_MID >> i) & 1)) * w for i, w in enumerate(GAIN_W))
    offset = sum((((offset_code >> i) & 1) - ((trim.OFFSET_MID >> i) & 1)) * q for i, q in enumerate(OFFSET_Q))
    f_hz = 1 / (CVTH / (gain * (i_mid - offset)) + DEAD)
    return f_hz * trim.WINDOW_FINE_US * 1e-6


@pytest.fixture
def model(tmp_path):
    params = tmp_path / "model.params"
    write_params(params)
    return model_bench.Model(tmp_path, params)


def test_counts_follow_the_equation(model):
    conversions = [(-40.0, 64, 32), (27.0, 64, 32), (125.0, 64, 32), (27.0, 0, 63), (100.0, 127, 0), (-10.0, 54, 40)]
    for (t, g, o), count in zip(conversions, model.counts(conversions)):
        assert abs(count - expected_count(t, g, o)) <= 1.0, (t, g, o)


def test_trim_puts_the_model_on_the_line(model):
    gain_code, offset_code, _ = model_bench.trim_model(model)
    temps = [-40.0, 27.0, 125.0]
    counts = model.counts([(t, gain_code, offset_code) for t in temps])
    for t, count in zip(temps, counts):
        reading = trim.reading_c(count / trim.WINDOW_FINE_US)
        # one count is 0.1 C; the dead time and the curvature bow the trimmed line by under a degree
        assert abs(reading - trim.reading_c(expected_count(t, gain_code, offset_code) / trim.WINDOW_FINE_US)) < 0.15
        assert abs(reading - t) < 1.0


def test_a_late_wake_up_reads_full_scale(tmp_path):
    # The controller counts from 25.6 us after en_a rises and wants two periods in the 12.8 us before that.
    params = tmp_path / "late.params"
    write_params(params, t_wake=40e-6)
    assert model_bench.Model(tmp_path, params).counts([(27.0, 64, 32)]) == [16383]
    write_params(params, t_wake=20e-6)
    assert abs(model_bench.Model(tmp_path, params).counts([(27.0, 64, 32)])[0] - expected_count(27.0, 64, 32)) <= 1


def test_a_parameter_missing_stops_the_model(tmp_path):
    params = tmp_path / "short.params"
    write_params(params)
    params.write_text("".join(params.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(model_bench.BenchError):
        model_bench.Model(tmp_path, params).counts([(27.0, 64, 32)])


def test_offset_legs_in_reversed_order_are_refused(tmp_path):
    params = tmp_path / "reversed.params"
    write_params(params)
    text = params.read_text()
    for i in range(trim.OFFSET_BITS):
        for side in ("cold", "hot"):
            text = text.replace(f"offset_share_{side}{i} {OFFSET_Q[i] / OFFSET_WORD:.12e}",
                                f"offset_share_{side}{i} {OFFSET_Q[trim.OFFSET_BITS - 1 - i] / OFFSET_WORD:.12e}")
    params.write_text(text)
    with pytest.raises(trim.TrimError, match="offset word is not binary-weighted"):
        model_bench.trim_model(model_bench.Model(tmp_path, params))
