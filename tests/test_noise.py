import numpy
import pytest

from ermquietrail import noise
from ermquietrail.waveform import WaveformError


def write_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.9e}")
        lines += [f"\t{columns[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(value, frequency):
    return numpy.full_like(frequency, value)


def test_shares_add_each_block_and_rank_them(tmp_path):
    frequency = numpy.linspace(10, 100e3, 201)
    pair, divider = 30e-9, 40e-9
    columns = {"frequency": frequency,
               "onoise_spectrum": flat(numpy.hypot(pair, divider), frequency),
               "onoise_n.xdut.xcore.xota.xm2.nsg13_lv_pmos": flat(pair, frequency),
               "onoise_n.xdut.xcore.xota.xm2.nsg13_lv_pmos_flicker": flat(pair, frequency),
               "onoise_n.xdut.xladder.xrf[3].nr1": flat(divider, frequency)}
    total, groups = noise.shares(*noise.read_raw(write_raw(tmp_path / "noise1.raw", columns)))
    band = (100e3 - 10) ** 0.5
    assert total == pytest.approx(50e-9 * band * 1e6, rel=1e-6)
    assert [group for group, _, _ in groups] == ["fb divider", "ota input pair"]
    assert groups[0][2] == pytest.approx(64, rel=1e-6)
    assert groups[1][1] == pytest.approx(30e-9 * band * 1e6, rel=1e-6)


def test_shares_fail_when_devices_do_not_add_to_the_total(tmp_path):
    frequency = numpy.linspace(10, 100e3, 11)
    columns = {"frequency": frequency, "onoise_spectrum": flat(50e-9, frequency),
               "onoise_n.xdut.xbias.xm1.nsg13_lv_nmos": flat(20e-9, frequency)}
    with pytest.raises(WaveformError):
        noise.shares(*noise.read_raw(write_raw(tmp_path / "noise1.raw", columns)))


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        noise.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\nValues:\n 0 1\n")
    with pytest.raises(WaveformError):
        noise.read_raw(tmp_path / "bad.raw")
    assert noise.main([str(tmp_path)]) == 1
