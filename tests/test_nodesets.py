import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import nodesets  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_node_voltages_without_branch_currents():
    table = nodesets.operating_point((CASES / "initial_solution.log").read_text())
    assert table == {"xafe.xcore.ref_p": 1.30959, "xafe.xcore.peak_b": 0.424347,
                     "xafe.xosc.pulse": 5.21162e-07, "vdd": 1.8}


def test_log_without_solution_fails():
    with pytest.raises(ValueError):
        nodesets.operating_point((CASES / "garbled.txt").read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError):
        nodesets.operating_point((CASES / "empty.txt").read_text())
