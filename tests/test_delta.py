import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import delta  # noqa: E402

CASES = Path(__file__).parent / "cases"


def delta_pct(name):
    return 100 * delta.delta(delta.read_sweep(CASES / name))


def test_straight_line_has_no_bend():
    assert delta_pct("line.txt") == pytest.approx(0.0, abs=1e-4)


def test_resistor_bend_with_tc1_and_tc2():
    # The design review's first-order figure is about 6.1 %; the sum over 5 C steps gives 6.24 %.
    assert delta_pct("bend_tc1_tc2.txt") == pytest.approx(6.24, abs=0.1)


def test_resistor_bend_with_tc1_alone():
    assert delta_pct("bend_tc1.txt") == pytest.approx(4.21, abs=0.1)


def test_swapped_sign_gives_the_same_bend():
    assert delta_pct("bend_falling.txt") == pytest.approx(delta_pct("bend_tc1_tc2.txt"), rel=1e-9)


def test_non_monotonic_sweep_reads_large():
    points = [(t, (t - 40) ** 2) for t in range(-40, 126, 5)]
    assert delta.delta(points) > 0.5


@pytest.mark.parametrize("name", ["short.txt", "garbled.txt", "empty.txt", "missing.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(delta.SweepError):
        delta.delta(delta.read_sweep(CASES / name))


def test_command_fails_on_bad_sweep(capsys):
    sys.argv = ["delta.py", str(CASES / "garbled.txt")]
    with pytest.raises(SystemExit) as stop:
        delta.main()
    assert stop.value.code != 0
