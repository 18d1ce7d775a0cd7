import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import mismatch_budget  # noqa: E402

CASES = Path(__file__).parent / "cases"
LEAF = (CASES / "budget_leaf.spice").read_text()


def by_label():
    return {label: rest for label, *rest in mismatch_budget.perturbations(LEAF, "thermo_core")}


def test_lvt_pfet_sigma_from_area():
    element, parameter, sigma, relative = by_label()["thermo_core.XRefInM0"]
    assert element == "m.xcore.xrefinm0.msky130_fd_pr__pfet_01v8_lvt"
    assert (parameter, relative) == ("delvto", False)
    assert sigma == pytest.approx(1.089e-3)


def test_nfet_sigma_carries_the_kit_geometry_factor():
    _, _, sigma, _ = by_label()["thermo_core.XD2_0"]
    plain = 3.356e-3 / math.sqrt(1.6 * 4)
    assert sigma == pytest.approx(plain * 1.008 * 1.118125 * 1.00775)


def test_resistor_body_and_head_move_apart():
    table = by_label()
    element, parameter, sigma, relative = table["thermo_core.XRb_0"]
    assert (element, parameter, relative) == ("r.xcore.xrb_0.rbody", "resistance", True)
    assert sigma == pytest.approx(0.0206 / math.sqrt(0.69 * 38.85))
    assert table["thermo_core.XRb_0.head"][2] == pytest.approx(0.063 / math.sqrt(0.69))


def test_capacitor_left_out():
    assert "thermo_core.XCc2" not in by_label()


def test_unknown_device_fails():
    with pytest.raises(mismatch_budget.BudgetError):
        mismatch_budget.perturbations(LEAF, "offset_ref")


def test_missing_leaf_fails():
    with pytest.raises(mismatch_budget.BudgetError):
        mismatch_budget.perturbations(LEAF, "trim_subtractor")


def test_log_read_in_index_order():
    base, moved = mismatch_budget.parse_log((CASES / "budget_run.log").read_text(), 2)
    assert base == 5.0e-7
    assert moved == [5.05e-7, 4.95e-7]


@pytest.mark.parametrize("name", ["budget_run_short.log", "budget_run_garbled.log", "empty.txt"])
def test_short_or_garbled_log_fails(name):
    with pytest.raises(mismatch_budget.BudgetError):
        mismatch_budget.parse_log((CASES / name).read_text(), 2)


def test_sum_of_squares_in_either_order():
    items = [("a", "", "delvto", 1e-3, False), ("b", "", "delvto", 1e-3, False)]
    forward = mismatch_budget.sensitivities(1.0, [1.03, 0.96], items)
    backward = mismatch_budget.sensitivities(1.0, [0.96, 1.03], items)
    assert mismatch_budget.total(forward) == pytest.approx(0.05)
    assert mismatch_budget.total(backward) == pytest.approx(0.05)


def test_run_off_its_state_fails():
    items = [("a", "", "delvto", 1e-3, False)]
    with pytest.raises(mismatch_budget.BudgetError):
        mismatch_budget.sensitivities(1.0, [0.5], items)


def test_settled_state_is_the_last_point():
    nodes = mismatch_budget.last_point((CASES / "budget_settled.txt").read_text())
    assert nodes == {"xcore.ref_p": 1.25}


@pytest.mark.parametrize("name", ["budget_settled_short.txt", "garbled.txt", "empty.txt"])
def test_unreadable_raw_fails(name):
    with pytest.raises(mismatch_budget.BudgetError):
        mismatch_budget.last_point((CASES / name).read_text())
