from pathlib import Path

import pytest

from ermquietrail import saturation
from ermquietrail.characterise import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
CORE = CASES / "saturation_core.spice"
BLOCKS = CASES / "saturation_blocks.spice"


def found(core=None):
    text = (core or CORE.read_text()) + BLOCKS.read_text().split("* bias", 1)[1]
    return saturation.devices(saturation.subcircuits(text))


def log(devices, margins, vout=0.9):
    """Echo lines as the deck prints them; margins maps (path, load) to volts, 0.3 V elsewhere."""
    lines = ["Note: Dynamic gmin stepping completed"]
    for load in saturation.LOADS:
        lines.append(f"vout {load} {vout:g}")
        for device in devices:
            margin = margins.get((device.path, load), 0.3)
            lines.append(f"mos {load} {device.path} 1.49598E-05 {0.2 + margin:.9g} 0.2 {margin:.9g}")
    return "\n".join(lines) + "\n"


def test_devices_and_roles():
    devices = {device.path: device for device in found()}
    assert sorted(devices) == ["xbias.xm1", "xbias.xm6", "xcore.xbuf.xm1", "xcore.xbuf.xm11",
                               "xcore.xbuf.xm9", "xcore.xota.xm11", "xcore.xota.xm5", "xcore.xota.xm7", "xcore.xpass.xm1"]
    assert devices["xcore.xpass.xm1"].block == "pass_pmos"
    assert devices["xcore.xpass.xm1"].probe("vsat") == "@n.xcore.xpass.xm1.nsg13_lv_pmos[vsat]"
    roles = {path: saturation.role(device, "0.2m") for path, device in devices.items()}
    assert roles["xcore.xota.xm11"] == "diode"
    assert roles["xcore.xbuf.xm11"] == "exempt"
    assert roles["xcore.xbuf.xm9"] == "exempt"
    assert roles["xbias.xm6"] == "bias"
    assert roles["xcore.xpass.xm1"] == "judged"
    assert saturation.role(devices["xcore.xpass.xm1"], "2m") == "dropout"


def test_known_answer():
    devices = found()
    rows, outputs = saturation.read_log(log(devices, {("xcore.xota.xm7", "0.2m"): -0.0602497}), devices)
    assert outputs == {"0.2m": 0.9, "2m": 0.9}
    smallest = saturation.worst(rows)
    assert (smallest.device.path, smallest.load) == ("xcore.xota.xm7", "0.2m")
    assert smallest.margin == pytest.approx(-0.0602497)
    assert smallest.ids == pytest.approx(14.9598e-6)
    assert smallest.vds - smallest.vdss == pytest.approx(smallest.margin)


def test_worst_in_both_orders():
    devices = found()
    margins = {("xcore.xota.xm5", "0.2m"): 0.0109, ("xcore.xbuf.xm1", "2m"): 0.0168}
    rows, _ = saturation.read_log(log(devices, margins), devices)
    for order in (rows, rows[::-1]):
        smallest = saturation.worst(order)
        assert (smallest.device.path, smallest.load, smallest.margin) == ("xcore.xota.xm5", "0.2m", 0.0109)


def test_dropout_diodes_and_exempt_devices_apart():
    devices = found()
    margins = {("xcore.xpass.xm1", "2m"): -0.0378, ("xcore.xota.xm11", "0.2m"): -0.5,
               ("xcore.xbuf.xm11", "2m"): -0.4, ("xbias.xm6", "2m"): -0.14,
               ("xcore.xpass.xm1", "0.2m"): 0.0738}
    rows, _ = saturation.read_log(log(devices, margins), devices)
    smallest = saturation.worst(rows)
    assert (smallest.device.path, smallest.margin) == ("xcore.xpass.xm1", 0.0738)
    assert saturation.worst(rows, "dropout").margin == -0.0378


def test_missing_line_fails():
    devices = found()
    text = "\n".join(line for line in log(devices, {}).splitlines() if not line.startswith("mos 2m xcore.xbuf.xm1 "))
    with pytest.raises(SimulationError, match="no operating point of xcore.xbuf.xm1 at 2m"):
        saturation.read_log(text, devices)


@pytest.mark.parametrize("garbled", ["0.2,1", "nan", ""])
def test_garbled_line_fails(garbled):
    devices = found()
    text = log(devices, {}).replace("mos 0.2m xcore.xota.xm7 1.49598E-05", f"mos 0.2m xcore.xota.xm7 {garbled}")
    with pytest.raises(SimulationError, match="garbled|number"):
        saturation.read_log(text, devices)


def test_loop_out_of_band_fails():
    devices = found()
    with pytest.raises(SimulationError, match="not regulating"):
        saturation.read_log(log(devices, {}, vout=1.1), devices)


def test_stale_exemption_fails():
    core = CORE.read_text().replace("XM11 VIN c IN VSS", "XM12 VIN c IN VSS")
    with pytest.raises(SimulationError, match="exempt devices not in the netlist: buf_sf xm11"):
        found(core)


def test_deck_probes_every_device():
    devices = found()
    deck = saturation.deck(devices)
    assert deck.count('echo "mos $load ') == len(devices)
    assert "$&@n.xcore.xota.xm7.nsg13_lv_nmos[vdss]" in deck


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(BLOCKS))
    monkeypatch.setattr(saturation, "CORE", CORE)
    return monkeypatch


def test_prints_figures(bench, capsys):
    margins = {("xcore.xota.xm7", "0.2m"): 0.0842103, ("xcore.xpass.xm1", "2m"): 0.0470638}
    bench.setattr(saturation, "run_ngspice", lambda deck, folder, outputs, timeout: log(found(), margins))
    assert saturation.main() == 0
    out = capsys.readouterr().out
    assert "smallest margin: xcore.xota.xm7 (ota_fc) at 0.2mA\n" in out
    assert "saturation_margin_mv = 84.2103\n" in out
    assert "pass_dropout_margin_mv = 47.0638\n" in out


def test_missing_figure_exits_non_zero(bench, capsys):
    text = "\n".join(line for line in log(found(), {}).splitlines() if "xcore.xpass.xm1" not in line)
    bench.setattr(saturation, "run_ngspice", lambda deck, folder, outputs, timeout: text)
    assert saturation.main() != 0
    captured = capsys.readouterr()
    assert "_mv" not in captured.out
    assert "no operating point of xcore.xpass.xm1" in captured.err


def test_failed_simulation_exits_non_zero(bench, capsys):
    def failed(deck, folder, outputs, timeout):
        raise SimulationError("saturation.log: Error: no such device or model name")

    bench.setattr(saturation, "run_ngspice", failed)
    assert saturation.main() != 0
    assert "_mv" not in capsys.readouterr().out
