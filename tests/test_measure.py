import math

import numpy
import pytest

from ermquietrail import measure
from ermquietrail.waveform import Waveform, WaveformError, mean, read


def wave(time, **columns):
    names = ["time", *(f"v({name})" for name in columns)]
    return Waveform(names, numpy.column_stack([time, *columns.values()]))


def test_read_known_file(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time v(vout) \n 0 0.9\n 1e-9 0.91\n 2e-9 0.92\n")
    result = read(path)
    assert result["v(vout)"].tolist() == [0.9, 0.91, 0.92]
    assert result.time[-1] == 2e-9


@pytest.mark.parametrize("text", ["", "time v(vout)\n0 0.9\n1e-9 zz\n", "time v(vout)\n0 0.9\n1e-9\n",
                                  "time v(vout)\n1e-9 0.9\n0 0.9\n", "v(vout) time\n0 0.9\n1 0.9\n",
                                  "time v(vout)\n0 0.9\n1e-9 nan\n"])
def test_read_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read(path)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.data")


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        wave([0, 1], vout=[0, 1])["v(vin)"]


def test_mean_of_a_ramp_is_exact_on_uneven_steps():
    time = numpy.array([0, 0.1, 0.15, 0.6, 1.0])
    ramp = wave(time, vout=time)
    assert mean(ramp, "v(vout)", 0, 1) == pytest.approx(0.5)
    assert mean(ramp, "v(vout)", 0.5, 1) == pytest.approx(0.75)


def test_window_outside_the_run_fails():
    with pytest.raises(WaveformError):
        mean(wave([0, 1], vout=[0, 1]), "v(vout)", 0.5, 2)


def test_settled_error_sign_and_scale():
    time = numpy.linspace(0, 1e-6, 11)
    assert measure.settled_error_mv(wave(time, vout=numpy.full(11, 0.91)), "v(vout)", 0, 1e-6) == pytest.approx(10)
    assert measure.settled_error_mv(wave(time, vout=numpy.full(11, 0.88)), "v(vout)", 0, 1e-6) == pytest.approx(-20)


def dip(depth, at, width=10e-9):
    time = numpy.linspace(0, 400e-9, 4001)
    vout = 0.9 - depth * numpy.exp(-((time - at) / width) ** 2)
    return wave(time, vout=vout)


def test_droop_and_overshoot_known_answers():
    assert measure.droop_mv(dip(0.12, 200e-9), "v(vout)", 150e-9, 300e-9, 0.9) == pytest.approx(120, abs=0.1)
    assert measure.overshoot_mv(dip(-0.07, 200e-9), "v(vout)", 150e-9, 300e-9, 0.9) == pytest.approx(70, abs=0.1)


def test_droop_ignores_what_lies_outside_its_window():
    assert measure.droop_mv(dip(0.12, 100e-9), "v(vout)", 250e-9, 350e-9, 0.9) == pytest.approx(0, abs=0.01)


def test_recovery_of_an_exponential():
    time = numpy.linspace(0, 2e-6, 20001)
    vout = 0.9 - 0.1 * numpy.exp(-time / 100e-9)
    recovery = measure.recovery_ns(wave(time, vout=vout), "v(vout)", 0, 2e-6, 0.9, 0.015)
    assert recovery == pytest.approx(100 * math.log(0.1 / 0.015), abs=0.5)


def test_recovery_fails_when_never_settled():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError):
        measure.recovery_ns(wave(time, vout=0.8 + 0 * time), "v(vout)", 0, 1e-6, 0.9, 0.015)


def test_peak_to_peak():
    time = numpy.linspace(0, 1e-6, 1001)
    sine = 0.9 + 1e-3 * numpy.sin(2 * numpy.pi * 10e6 * time)
    assert measure.peak_to_peak_mv(wave(time, vout=sine), "v(vout)", 0, 1e-6) == pytest.approx(2, rel=1e-3)


def test_dip_below_reference_is_positive_for_a_dip():
    time = numpy.linspace(0, 1e-6, 101)
    vout = 0.9 - 0.012 * numpy.exp(-((time - 5e-7) / 1e-7) ** 2) + 0.004 * (time > 8e-7)
    assert measure.dip_below_mv(wave(time, vout=vout), "v(vout)", 0, 1e-6, 0.9) == pytest.approx(12, rel=1e-3)
    assert measure.dip_below_mv(wave(time, vout=vout), "v(vout)", 8.5e-7, 1e-6, 0.9) == pytest.approx(-4, rel=1e-3)


def test_flags_set_counts_high_samples():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    flags = wave(time, f=[0.0, 1.2, 1.2, 0.0])
    assert measure.flags_set(flags, "v(f)", [0.0, 1.0, 2.0, 3.0], 1.2) == 2
    assert measure.flags_set(flags, "v(f)", [0.0, 3.0], 1.2) == 0


def test_flags_set_refuses_a_flag_between_levels():
    with pytest.raises(WaveformError):
        measure.flags_set(wave(numpy.array([0.0, 1.0]), f=[0.6, 0.6]), "v(f)", [0.5], 1.2)


def test_crossing_each_sense():
    time = numpy.linspace(0, 1, 101)
    triangle = wave(time, flag=1 - numpy.abs(2 * time - 1))
    assert measure.crossing(triangle, "v(flag)", 0.5, 0, rising=True) == pytest.approx(0.25)
    assert measure.crossing(triangle, "v(flag)", 0.5, 0, rising=False) == pytest.approx(0.75)
    with pytest.raises(WaveformError):
        measure.crossing(triangle, "v(flag)", 0.5, 0.8, rising=True)


def test_codes_weights_bits_least_significant_first():
    time = numpy.array([0.0, 1.0])
    bits = wave(time, b0=[1.2, 1.2], b1=[0.0, 0.0], b2=[1.2, 0.0])
    assert measure.codes(bits, ["v(b0)", "v(b1)", "v(b2)"], [0.0, 1.0], 1.2).tolist() == [5, 1]


def test_codes_refuse_a_level_between_rails():
    bits = wave(numpy.array([0.0, 1.0]), b0=[0.6, 0.6])
    with pytest.raises(WaveformError):
        measure.codes(bits, ["v(b0)"], [0.5], 1.2)


def test_units_on_counts_low_gates():
    gates = wave(numpy.array([0.0, 1.0]), g0=[0, 0], g1=[1.2, 1.2], g2=[0, 1.2])
    assert measure.units_on(gates, ["v(g0)", "v(g1)", "v(g2)"], [0.0, 1.0], 1.2).tolist() == [2, 1]


def test_units_on_takes_the_replica_low_level_as_on():
    gates = wave(numpy.array([0.0, 1.0]), g0=[0.46, 1.31], g1=[1.32, 0.05])
    assert measure.units_on(gates, ["v(g0)", "v(g1)"], [0.0, 1.0], 1.32).tolist() == [1, 1]


def test_units_on_refuses_a_gate_between_levels():
    gates = wave(numpy.array([0.0, 1.0]), g0=[0.0, 0.9])
    with pytest.raises(measure.WaveformError):
        measure.units_on(gates, ["v(g0)"], [0.0, 1.0], 1.2)


def test_changes():
    assert measure.changes([0, 0, 4, 12, 12, 28, 27]) == 4
    assert measure.changes([3]) == 0


@pytest.mark.parametrize("order", [[80.0, 140.0, 95.0], [140.0, 95.0, 80.0]])
def test_worst_in_both_orders(order):
    assert measure.worst(order, "max") == 140.0
    assert measure.worst(order, "min") == 80.0


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        measure.worst([], "max")


def test_forced_code_clamps():
    assert [measure.forced_code(code) for code in (0, 1, 63, 64, 65, 127)] == [0, 1, 63, 64, 64, 64]
    with pytest.raises(ValueError):
        measure.forced_code(128)


def test_sample_instants():
    assert measure.sample_instants(2e-9, 40e-9, 10e-9, 9e-9) == pytest.approx([11e-9, 21e-9, 31e-9])


def rule_sequence():
    """Flags registered at each sample and the codes that the rule gives, written out by hand: steps of
    4, 8, 16 and 16 with a wait after each, halvings after those steps, a hold of 8 samples, a release
    every 11 samples, and a high flag after the release has begun, which steps down every 5 samples."""
    flags = ["."] * 3 + ["L"] * 11 + ["."] + ["H"] * 5 + ["."] * 20 + ["H"] * 11
    codes = ([0] * 3 + [4, 4, 12, 12, 28, 28, 44, 44, 60, 60, 64] + [64] + [32, 32, 16, 16, 8]
             + [8] * 8 + [7] * 11 + [6] + [5] * 5 + [4] * 5 + [3])
    return [0, *codes], [flag == "L" for flag in flags], [flag == "H" for flag in flags]


def test_rule_accepts_its_own_sequence():
    codes, low, high = rule_sequence()
    errors, moves = measure.follow_rule(codes, low, high, measure.Rule())
    assert errors == 0
    assert moves == {"step": 6, "halve": 3, "pace": 3, "release": 2}


def test_rule_catches_a_halving_after_a_hold():
    codes, low, high = rule_sequence()
    # from code 6 after the release has begun, a halving gives 3 at the flag's first sample
    halved = codes[:41] + [3] * 11
    assert measure.follow_rule(halved, low, high, measure.Rule())[0] >= 1


def test_rule_catches_a_slower_pace_and_a_shorter_release():
    codes, low, high = rule_sequence()
    slow = codes[:41] + [5] * 10 + [4]
    assert measure.follow_rule(slow, low, high, measure.Rule())[0] == 1
    early = codes[:39] + [6] + codes[40:]
    assert measure.follow_rule(early, low, high, measure.Rule())[0] == 2


def test_rule_catches_a_doubled_first_step():
    codes, low, high = rule_sequence()
    doubled = [0] * 4 + [8, 8] + codes[6:]
    assert measure.follow_rule(doubled, low, high, measure.Rule())[0] >= 1


def test_rule_after_override_paces_from_the_first_sample():
    flags = [True] * 11 + [False] * 9
    codes = [28, 27, 27, 27, 27, 27, 26, 26, 26, 26, 26, 25] + [25] * 8 + [24]
    assert measure.follow_rule(codes, [False] * 20, flags, measure.Rule.after_override()) == (
        0, {"step": 0, "halve": 0, "pace": 3, "release": 1})
    # the same flags from a code after step-ups halve it instead
    assert measure.follow_rule(codes, [False] * 20, flags, measure.Rule())[0] >= 2


def test_rule_refuses_unequal_lengths():
    with pytest.raises(WaveformError):
        measure.follow_rule([0, 4, 4], [True, True, True], [False, False, False], measure.Rule())


def test_decision_instant_is_the_rising_edge_before_the_register():
    # edges rise at 2 ns and every 10 ns; a flag registered at the falling edge of 407 ns shows at 407.2 ns
    assert measure.decision_instant(407.2e-9, 2e-9, 10e-9) == pytest.approx(402e-9)
    assert measure.decision_instant(409.9e-9, 2e-9, 10e-9) == pytest.approx(402e-9)


def test_change_over_a_window_has_its_sign():
    time = numpy.linspace(0, 100e-9, 1001)
    rising = wave(time, vout=0.9 + 1e4 * time)
    assert measure.change_mv(rising, "v(vout)", 0, 100e-9, 10e-9) == pytest.approx(0.9, rel=1e-3)
    falling = wave(time, vout=0.9 - 1e4 * time)
    assert measure.change_mv(falling, "v(vout)", 0, 100e-9, 10e-9) == pytest.approx(-0.9, rel=1e-3)
