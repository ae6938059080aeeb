from pathlib import Path

import pytest

from ermquietrail.pathres import PathError, load_path, main

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def netlist():
    return (CASES / "pathres_small.spice").read_text()


def test_known_answer(netlist):
    # VIN: 1 Ohm to a node that feeds the fingers through 2 and 4 Ohm, half an ampere each;
    # VOUT: 3 Ohm to finger a, and 6 more on to finger b
    figures = load_path(netlist)
    assert figures["fingers"] == 2
    assert figures["VIN"] == pytest.approx(2.5)
    assert figures["VOUT"] == pytest.approx(4.5)


def test_nets_in_both_orders(netlist):
    figures = load_path(netlist, supply="VOUT", output="VIN")
    assert figures["VOUT"] == pytest.approx(4.5)
    assert figures["VIN"] == pytest.approx(2.5)


def test_finger_turned_round(netlist):
    turned = netlist.replace("X1 VOUT__a G VIN__a VIN", "X1 VIN__a G VOUT__a VIN")
    assert load_path(turned)["VIN"] == pytest.approx(2.5)


def test_capacitance_only_extraction_fails(netlist):
    text = "\n".join(line for line in netlist.splitlines() if not line.startswith("Rw"))
    with pytest.raises(PathError, match="no wire resistance on VIN"):
        load_path(text)


def test_garbled_value_fails(netlist):
    with pytest.raises(PathError, match="not a number: 2,0"):
        load_path(netlist.replace("VIN__a 2.0", "VIN__a 2,0"))


def test_terminal_off_the_wires_fails(netlist):
    with pytest.raises(PathError, match="no resistive path"):
        load_path(netlist.replace("Rw5 VOUT__a VOUT__b 6", "Rw5 VOUT__c VOUT__b 6"))


def test_no_pass_device_fails(netlist):
    with pytest.raises(PathError, match="no transistor between VIN and VSS"):
        load_path(netlist, output="VSS")


def test_prints_figures(capsys):
    assert main([str(CASES / "pathres_small.spice")]) == 0
    out = capsys.readouterr().out
    assert "vin_path_ohm = 2.5\n" in out
    assert "vout_path_ohm = 4.5\n" in out


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
