import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import wire_loads  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_coupling_counts_on_both_nets():
    text = (CASES / "core_extracted.spice").read_text()
    loads = wire_loads.wire_loads(text, "thermo_core", least=1e-15)
    assert loads == {"d1_c": pytest.approx(14.7264e-15), "d2_c": pytest.approx(14.7264e-15)}


def test_small_loads_are_left_out():
    text = (CASES / "core_extracted.spice").read_text()
    assert wire_loads.wire_loads(text, "thermo_core", least=20e-15) == {}


def test_cell_without_capacitors_fails():
    with pytest.raises(ValueError):
        wire_loads.wire_loads((CASES / "core_unit_open.spice").read_text(), "thermo_core")


def test_truncated_cell_fails():
    with pytest.raises(ValueError):
        wire_loads.wire_loads((CASES / "core_truncated.spice").read_text(), "thermo_core")
