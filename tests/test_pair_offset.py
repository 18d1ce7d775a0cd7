import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import pair_offset_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def units(name):
    return pair_offset_bench.d2_units((CASES / name).read_text())


def test_schematic_units_by_name_order():
    assert units("core_schematic.spice") == [(f"XD2_{index}", 1) for index in range(5)]


def test_extracted_units_found_by_their_nets():
    assert units("core_extracted.spice") == [(name, 1) for name in ("X49", "X100", "X114", "X193", "X233")]


def test_merged_units_counted_by_their_multiplier():
    assert units("core_merged.spice") == [("X49", 5)]


def test_unit_off_its_net_is_missing():
    assert units("core_unit_open.spice") == [(name, 1) for name in ("X49", "X100", "X193", "X233")]
    assert len(units("core_unit_open.spice")) != pair_offset_bench.leaf_units()


def test_leaf_holds_five_units():
    assert pair_offset_bench.leaf_units() == 5


def test_truncated_netlist_fails():
    with pytest.raises(pair_offset_bench.BenchError):
        units("core_truncated.spice")


def test_netlist_without_the_core_fails():
    with pytest.raises(pair_offset_bench.BenchError):
        units("empty.txt")
