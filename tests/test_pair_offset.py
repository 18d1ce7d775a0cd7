import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import pair_offset_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def units(name):
    return pair_offset_bench.d2_units((CASES / name).read_text())


def test_schematic_units_by_name_order():
    assert units("core_schematic.spice") == ["XD2_0", "XD2_1", "XD2_2", "XD2_3", "XD2_4"]


def test_extracted_units_found_by_their_nets():
    assert units("core_extracted.spice") == ["X49", "X100", "X114", "X193", "X233"]


def test_unit_off_its_net_is_missing():
    assert units("core_unit_open.spice") == ["X49", "X100", "X193", "X233"]
    assert len(units("core_unit_open.spice")) != pair_offset_bench.leaf_units()


def test_leaf_holds_five_units():
    assert pair_offset_bench.leaf_units() == 5


def test_truncated_netlist_fails():
    with pytest.raises(pair_offset_bench.BenchError):
        units("core_truncated.spice")


def test_netlist_without_the_core_fails():
    with pytest.raises(pair_offset_bench.BenchError):
        units("empty.txt")
