from pathlib import Path

import numpy
import pytest

from ermquietrail import budget

CASE = Path(__file__).resolve().parent / "cases" / "budget_small.spice"

EXPECTED = {
    "OTA tail": {"x1"}, "OTA cascode bias": {"x10"}, "OTA folded branches": {"x8", "x9", "x28"},
    "buffer standing current": {"x19"}, "buffer clamp": {"x20", "x22"},
    "buffer diode and shunt loop": {"x13", "x14", "x17", "x18"}, "pass device": {"x23", "x24"},
}


def test_core_and_comparator_roles():
    cells = budget.parse(CASE.read_text())
    roles = {row: {device.name for device in devices} for row, devices in budget.core_roles(cells["ldo_core"]).items()}
    assert roles == EXPECTED
    roles = {row: {device.name for device in devices}
             for row, devices in budget.comparator_roles(cells["cmp_sa"]).items()}
    assert roles == {"comparator preamplifiers": {"xrt"}, "comparator clock inverters": {"xmcp"},
                     "comparator latches": {"xmt", "xms"}}


def test_split_feeds_each_block_from_its_own_source():
    text, probes = budget.split(CASE.read_text())
    lines = {line.split()[0].lower(): line.lower().split() for line in text.splitlines() if line.strip()}
    assert lines["x1"][3:5] == ["vin_budget_ota_tail", "vin_budget_ota_tail"]
    assert lines["x24"][1] == "vin_budget_pass_device" and lines["x24"][-2:] == ["w=5u", "l=0.13u"]
    assert lines["x25"][1:5] == ["vin"] * 4
    assert lines["xbias"][1] == "vin_budget_bias"
    assert lines["xladder"][1] == "vout_budget_ladder_from_vout"
    assert lines["xarraybias"][1] == "vin_budget_array_bias_from_vin"
    assert lines["xarraybias"][4] == "vout_budget_array_bias_from_vout"
    assert "vbudget_ota_tail vin vin_budget_ota_tail 0" in text
    assert "vbudget_ladder_from_vout vout vout_budget_ladder_from_vout 0" in text
    assert probes["comparator latches"] == ["i(v.xdut.xanalog.xlow.vbudget_comparator_latches)",
                                            "i(v.xdut.xanalog.xhigh.vbudget_comparator_latches)"]
    assert probes["controller"] == ["i(v.xdut.vbudget_controller)"]
    assert set(probes) == set(budget.ROWS)


def test_a_missing_block_fails():
    without_bias = CASE.read_text().replace("X10 VIN VBP vcn VIN", "X10 VSS VBP vcn VIN")
    with pytest.raises(budget.BudgetError, match="cascode bias"):
        budget.split(without_bias)
    without_clock = CASE.read_text().replace("xclock VIN VSS CLK clk_int clk_buf\n", "")
    with pytest.raises(budget.BudgetError, match="clk_buf"):
        budget.split(without_clock)


def test_a_device_with_no_role_fails():
    extra = CASE.read_text().replace("C1 VIN gate 1f", "X27 spare VBP VIN VIN sg13_lv_pmos w=1u l=1u")
    with pytest.raises(budget.BudgetError, match="x27"):
        budget.split(extra)


@pytest.mark.parametrize("line", ["X12 gate ota VSS sg13_lv_nmos w=2u l=0.2u", "X12 gate ota VSS VSS w=2u l=0.2u",
                                  "X12 gate ota VSS VSS sg13_lv_nmos w=2u 0.2u", "Q12 gate ota VSS qnpn"])
def test_a_garbled_line_fails(line):
    with pytest.raises(budget.BudgetError):
        budget.split(CASE.read_text().replace("X12 gate ota VSS VSS sg13_lv_nmos w=2u l=0.2u", line))


def write_budget(folder, probes, amperes, supply, note=""):
    """A budget run whose every vector carries its row's current, with a pulse in each clock period."""
    time = numpy.linspace(0, 80e-9, 8001)
    pulse = numpy.where(numpy.mod(time - 5e-9, 10e-9) < 1e-9, 1.0, 0.0)
    columns = {"time": time, "i(vsupply)": -(supply + 10 * supply * pulse)}
    for row, vectors in probes.items():
        for vector in vectors:
            columns[vector] = amperes[row] / len(vectors) * (1 + 10 * pulse)
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    (folder / "budget.data").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                                          for row in rows) + "\n")
    marks = {"clock_delay": 0, "period": 10e-9, "window_start": 40e-9, "window_stop": 80e-9}
    (folder / "budget.log").write_text(note + "\n" + "\n".join(f"mark {key} {value:g}" for key, value in marks.items()))


def test_parts_that_add_up_pass_and_others_fail(tmp_path):
    _, probes = budget.split(CASE.read_text())
    amperes = {row: 10e-6 for row in budget.ROWS}
    supply = 10e-6 * (len(budget.ROWS) - len(budget.FROM_VOUT))
    write_budget(tmp_path, probes, amperes, supply)
    parts, total = budget.currents(tmp_path, probes)
    assert parts["comparator latches"] == pytest.approx((10e-6, 20e-6), rel=5e-3)
    assert total == pytest.approx((supply, 2 * supply), rel=5e-3)
    budget.check_sum(parts, total, "tt")

    amperes["OTA tail"] = 12e-6
    write_budget(tmp_path, probes, amperes, supply)
    with pytest.raises(budget.BudgetError, match="tt"):
        budget.check_sum(*budget.currents(tmp_path, probes), "tt")


def test_a_transient_operating_point_or_missing_run_fails(tmp_path):
    _, probes = budget.split(CASE.read_text())
    write_budget(tmp_path, probes, {row: 1e-6 for row in budget.ROWS}, 15e-6, note="Note: Transient op started")
    with pytest.raises(budget.BudgetError, match="transient"):
        budget.currents(tmp_path, probes)
    assert budget.main([str(tmp_path / "spec" / "iq" / "tt"), "-o", str(tmp_path / "budget.rst"),
                        "--work", str(tmp_path / "decks")]) == 1


def test_a_block_that_returns_current_fails(tmp_path):
    _, probes = budget.split(CASE.read_text())
    amperes = {row: 10e-6 for row in budget.ROWS} | {"controller": -20e-6, "bias": 40e-6}
    write_budget(tmp_path, probes, amperes, 10e-6 * (len(budget.ROWS) - len(budget.FROM_VOUT)))
    with pytest.raises(budget.BudgetError, match="controller returns"):
        budget.check_sum(*budget.currents(tmp_path, probes), "tt")


SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
supply                                     1.2
vin                                     1.1999
xdut.xanalog.vbn                      0.370156
vsupply#branch                    -0.000199325

"""


def iq_run(folder, log=SOLUTION):
    cells, top = CASE.read_text().split("vsupply supply 0 1.2\n")
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells.split("\n", 1)[1])
    (folder / "run.sp").write_text("budget case\n.option klu noopiter\n.include cells.spice\nvsupply supply 0 1.2\n" + top)
    (folder / "run.log").write_text("Note: Dynamic gmin stepping completed\n\n" + log)
    return folder


def test_the_budget_deck_starts_from_the_runs_operating_point(tmp_path):
    text, probes = budget.budget_deck(iq_run(tmp_path / "tt"))
    assert ".nodeset v(xdut.xanalog.vbn)=0.370156" in text
    assert "vsupply#branch" not in text
    assert ".option klu \n" in text
    assert f"wrdata budget.data i(vsupply) {probes['bias'][0]}" in text
    assert text.count(".control") == 1


@pytest.mark.parametrize("log", ["", SOLUTION.replace("0.370156", "0.37o156")])
def test_a_run_without_a_readable_operating_point_fails(tmp_path, log):
    with pytest.raises(budget.BudgetError, match="run.log"):
        budget.budget_deck(iq_run(tmp_path / "tt", log))


def test_the_budget_must_agree_with_the_iq_run(tmp_path):
    time = numpy.linspace(0, 62e-9, 621)
    (tmp_path / "iq.data").write_text("time i(vsupply)\n" + "\n".join(f"{value:.6e} -2.36e-04" for value in time) + "\n")
    (tmp_path / "run.log").write_text("mark window_start 4.2e-08\nmark window_stop 6.2e-08\n")
    assert budget.check_run((199e-6, 236.5e-6), tmp_path, "tt") == pytest.approx(236e-6)
    with pytest.raises(budget.BudgetError, match="iq run 236.00 uA"):
        budget.check_run((199e-6, 240e-6), tmp_path, "tt")
    (tmp_path / "iq.data").unlink()
    with pytest.raises(budget.WaveformError):
        budget.check_run((199e-6, 236e-6), tmp_path, "tt")
