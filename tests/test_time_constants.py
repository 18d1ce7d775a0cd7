"""scripts/time_constants.py on small netlists, logs and step responses, without ngspice."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/time_constants"
sys.path.insert(0, str(ROOT / "scripts"))
import time_constants as tc  # noqa: E402

CIRCUITS = tc.subcircuits((CASES / "leaf.spice").read_text())
GATE = tc.Row("gate", ("xcore.gate",), "xcore: gate gate vdd", "XIn", "diode")


def device(name):
    return next(item for item in CIRCUITS["thermo_core"] if item.name == name)


def matrix(**given):
    values = {name: 0.0 for name in tc.PARAMETERS}
    values.update(given)
    return values


def test_continued_lines_and_both_netlist_forms():
    names = [item.name for item in CIRCUITS["thermo_core"]]
    assert names == ["xin", "x7", "xcas", "xcomp", "cw0", "cw1", "cw2"]
    assert device("xin").nets == ("gate", "gate", "vdd", "vdd")
    assert device("xin").model == "sky130_fd_pr__pfet_01v8_lvt"
    assert device("xcomp").kind == "mim"


def test_wire_values_with_and_without_suffix():
    assert device("cw0").value == pytest.approx(2.5e-15)
    assert device("cw1").value == pytest.approx(1.5e-15)


def test_element_names_as_ngspice_reaches_them():
    assert tc.element("xcore", device("x7")) == "m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt"
    assert tc.element("xcore", device("xcomp")) == "c.xcore.xcomp.c1"


def test_driver_found_with_its_channel_nets_in_either_order():
    row = tc.Row("out", ("xcore.out",), "xcore: out gate vdd", "X7", "mirror output")
    assert [item.name for _, item in tc.drivers(row, CIRCUITS)] == ["x7"]


def test_missing_driver_or_net_fails():
    with pytest.raises(tc.TauError):
        tc.drivers(tc.Row("gate", ("xcore.gate",), "xcore: gate gate vss", "", ""), CIRCUITS)
    with pytest.raises(tc.TauError):
        tc.groups(tc.Row("none", ("xcore.nowhere",), "xcore: gate gate vdd", "", ""), CIRCUITS)


def test_patterns_expand_over_the_leaf_nets():
    row = tc.Row("pair", ("xcore.to*", "xcore.ou*"), "xcore: gate gate vdd", "", "")
    assert tc.groups(row, CIRCUITS) == {"xcore": {"top", "out"}}


def test_gate_alone_takes_cgg_and_its_overlaps():
    values = matrix(vds=0.5, cgg=1e-12, cgd=-0.1e-12, cdd=0.3e-12, cgso=2e-15, cgdo=3e-15, cgbo=1e-16,
                    capbd=5e-15)
    assert tc.mos_capacitance(values, {"g"}) == pytest.approx(1e-12 + 5.1e-15)


def test_diode_sums_its_block_and_drops_the_inner_overlap():
    values = matrix(vds=0.5, cgg=1e-12, cgd=-0.1e-12, cdg=-0.2e-12, cdd=0.3e-12, cgso=2e-15, cgdo=3e-15,
                    capbd=5e-15)
    assert tc.mos_capacitance(values, {"g", "d"}) == pytest.approx(1e-12 - 0.3e-12 + 0.3e-12 + 2e-15 + 5e-15)


def test_reversed_device_swaps_the_intrinsic_drain_and_source():
    values = matrix(vds=-0.5, cdd=0.1e-12, css=0.7e-12, capbd=4e-15, capbs=9e-15)
    assert tc.mos_capacitance(values, {"d"}) == pytest.approx(0.7e-12 + 4e-15)


def test_row_capacitance_counts_wires_with_one_side_on_it():
    values = {tc.element("xcore", device(name)): matrix(vds=0.5, cgg=1e-12, cdd=0.2e-12)
              for name in ("xin", "x7", "xcas")}
    values["c.xcore.xcomp.c1"] = {"capacitance": 100e-15}
    total, wiring = tc.node_capacitance(GATE, CIRCUITS, values)
    assert wiring == pytest.approx(4e-15)
    assert total == pytest.approx(1.2e-12 + 1e-12 + 100e-15 + 4e-15)
    both = tc.Row("both", ("xcore.gate", "xcore.out"), "xcore: gate gate vdd", "", "")
    assert tc.node_capacitance(both, CIRCUITS, values)[1] == pytest.approx(1.5e-15 + 1e-15)


def test_conductance_by_kind_of_drive():
    name = tc.element("xcore", device("xin"))
    values = {name: matrix(gm=2e-6, gds=1e-8, gmbs=4e-7, id=1e-7)}
    assert tc.conductance(GATE, CIRCUITS, values) == pytest.approx(2.01e-6)
    for drive, expected in (("source", 2.41e-6), ("loop", 2e-6)):
        row = tc.Row("gate", ("xcore.gate",), "xcore: gate gate vdd", "", "", drive)
        assert tc.conductance(row, CIRCUITS, values) == pytest.approx(expected)


def test_resistor_row_takes_r_from_the_running_state():
    row = tc.Row("top", ("xcore.top",), "xcore: gate gate vdd", "R", "", "resistor", ("xcore.top", "xcore.bot"))
    values = {tc.element("xcore", device("xin")): matrix(id=-1e-7), "v(xcore.top)": {"voltage": 0.45},
              "v(xcore.bot)": {"voltage": 0.40}}
    assert tc.conductance(row, CIRCUITS, values) == pytest.approx(2e-6)
    assert ("v(xcore.top)", "voltage") in tc.queries(CIRCUITS, [row])


def test_log_values_read():
    wanted = [("m.xcore.xin.msky130_fd_pr__pfet_01v8_lvt", "gm"), ("m.xcore.xin.msky130_fd_pr__pfet_01v8_lvt", "cgg"),
              ("v(xcore.top)", "voltage")]
    values = tc.parse_values((CASES / "running.log").read_text(), wanted)
    assert values["m.xcore.xin.msky130_fd_pr__pfet_01v8_lvt"]["cgg"] == 1e-12
    assert values["v(xcore.top)"]["voltage"] == 0.45


def test_missing_value_fails():
    with pytest.raises(tc.TauError, match="1 of 2"):
        tc.parse_values((CASES / "running.log").read_text(),
                        [("m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt", "gm"),
                         ("m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt", "cgg")])


def test_settling_read_and_short_log_fails():
    settling = tc.parse_settling((CASES / "running.log").read_text())
    assert settling["iosc_late"] == pytest.approx(2.544481e-07)
    with pytest.raises(tc.TauError):
        tc.parse_settling((CASES / "unsettled.log").read_text())


def test_step_of_known_time_constant():
    response = tc.step_response((CASES / "step.txt").read_text(), 5e-5)
    assert response["change"] == pytest.approx(1e-3, rel=1e-3)
    assert response["t63"] == pytest.approx(1e-6, rel=0.005)
    assert response["tau_fit"] == pytest.approx(1e-6, rel=0.01)
    assert response["initial_rate"] == pytest.approx(1e-3 / 1e-6, rel=0.05)


def test_flat_step_fails():
    with pytest.raises(tc.TauError):
        tc.step_response((CASES / "step_flat.txt").read_text(), 5e-5)


def test_step_source_goes_into_its_own_leaf():
    text = tc.with_step((CASES / "leaf.spice").read_text(), "offset_ref", "ibias", 1e-9, 5e-5)
    lines = text.splitlines()
    index = lines.index("Istep_probe 0 ibias pwl(0 0 5e-05 0 5.0001e-05 1e-09)")
    assert lines[index + 1] == ".ends" and lines[index - 1].startswith("XBIAS")
    with pytest.raises(tc.TauError):
        tc.with_step(text, "trim_subtractor", "diff", 1e-9, 5e-5)


@pytest.mark.parametrize("row", tc.ROWS, ids=lambda row: row.label)
def test_every_row_finds_its_nets_and_driver_in_the_leaves(row):
    circuits = {}
    for name in tc.INSTANCES.values():
        circuits.update(tc.subcircuits((ROOT / f"spice/leaf/{name}.spice").read_text()))
    assert tc.drivers(row, circuits)
    assert tc.attached(row, circuits)
    assert row.drive in ("diode", "source", "loop", "resistor")
    assert bool(row.resistor) == (row.drive == "resistor")
