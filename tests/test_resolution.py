import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import resolution_bench as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def reads_for(freqs_hz, first=1e-7):
    return {float(t): (first, 8 / f) for t, f in zip(bench.TEMPERATURES, freqs_hz)}


def test_straight_line():
    # 1 kHz a degree is 0.4096 counts a degree in the fast window, so 2.048 counts a 5 C step
    freqs = [1e6 + 1e3 * (t + 40) for t in bench.TEMPERATURES]
    result = bench.figures(reads_for(freqs))
    assert result["min_rise_counts"] == pytest.approx(2.048)
    assert result["res_fast_degc"] == pytest.approx(5 / 2.048)
    assert result["res_fine_degc"] == pytest.approx(5 / 2.048 / 4)
    assert result["f_cold_mhz"] == pytest.approx(1.0)
    assert result["f_hot_mhz"] == pytest.approx(1.165)
    assert result["late_starts"] == 0


@pytest.mark.parametrize("flat", [3, 30])
def test_smallest_step_wins_at_either_end(flat):
    freqs = [1e6 + 1e3 * (t + 40) for t in bench.TEMPERATURES]
    freqs[flat] = freqs[flat - 1] + 100
    for index in range(flat + 1, len(freqs)):
        freqs[index] = freqs[index - 1] + 5e3
    result = bench.figures(reads_for(freqs))
    assert result["min_rise_counts"] == pytest.approx(100 * 409.6e-6)


def test_late_first_edge_reads_zero():
    freqs = [1e6 + 1e3 * (t + 40) for t in bench.TEMPERATURES]
    reads = reads_for(freqs)
    first, eight = reads[20.0]
    reads[20.0] = (eight / 3, eight)
    result = bench.figures(reads)
    assert result["late_starts"] == 1
    assert result["min_rise_counts"] < 0


def test_missing_temperature_fails():
    reads = reads_for([1e6] * 34)
    del reads[125.0]
    with pytest.raises(KeyError):
        bench.figures(reads)


def test_last_operating_point_is_taken(tmp_path):
    log = (CASES / "initial_solution.log").read_text()
    later = log.replace("1.30959", "1.5")
    path = bench.guess_file(tmp_path, "band", log + later)
    assert ".nodeset v(xafe.xcore.ref_p)=1.5\n" in path.read_text()


def test_log_without_operating_point_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.guess_file(tmp_path, "band", (CASES / "garbled.txt").read_text())
