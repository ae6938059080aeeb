import math

import numpy
import pytest

from ermquietrail import characterise as chz
from ermquietrail.model import ModelError, Offsets, Parameters, Regulator, Table, step_load
from ermquietrail.modelbench import inline


def parameters(**changes):
    """A linear corner: OTA 400 uS into 30 kOhm and 3 pF, pass device 10 mS, 200 pF."""
    x = [0.4 + 0.01 * index for index in range(61)]
    values = dict(
        reference=0.3, gm=400e-6, cx=100e-15, r1=30e3, c1=3e-12, ota_delay=0.8e-9,
        ota_x=x, ota_error=[(value - 0.7) / 200 for value in x],
        pass_x=x, pass_current_high=[max(0.0, 10e-3 * (value - 0.6)) for value in x],
        pass_current_low=[max(0.0, 10e-3 * (value - 0.6)) for value in x],
        pass_vout_high=0.9, pass_vout_low=0.84,
        buffer_current=[0.1e-3, 3e-3], buffer_tau=[0.2e-9, 0.2e-9],
        feedback=[1 / 3, 1 / 3, 1e12], tap_low=[0.3 / 0.84, 0.3 / 0.84, 1e12],
        tap_high=[0.3 / 0.96, 0.3 / 0.96, 1e12], ladder_conductance=0.0,
        comparator_noise=0.0, comparator_delay=0.5e-9, comparator_tau=1e-12, c_out=200e-12,
        unit_vout=[0.7, 1.0], unit_current=[40e-6, 40e-6], unit_delay=0.5e-9,
        controller={"s0": 4, "smax": 16, "d": 8, "r": 11, "w": 1, "p": 5},
    )
    values.update(changes)
    return Parameters(**values)


def test_table_interpolates_and_holds_its_ends():
    table = Table([0.0, 1.0, 3.0], [0.0, 10.0, 30.0])
    assert table(0.5) == pytest.approx(5.0, rel=1e-3)
    assert table(2.0) == pytest.approx(20.0, rel=1e-3)
    assert table(-1.0) == 0.0 and table(9.0) == 30.0


def test_table_refuses_falling_x():
    with pytest.raises(ModelError):
        Table([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])


def test_settles_at_reference_over_feedback_ratio():
    vout, x, drain = Regulator(parameters()).settle(1e-3)
    assert drain == pytest.approx(1e-3, rel=1e-3)
    assert x == pytest.approx(0.7, abs=1e-3)
    assert vout == pytest.approx(0.9, abs=1e-4)


def test_ota_offset_moves_vout_by_itself():
    vout, _, _ = Regulator(parameters(), Offsets(ota=5e-3)).settle(1e-3)
    assert vout == pytest.approx(0.905, abs=1e-4)


def test_without_loop_vout_falls_at_load_over_capacitance():
    # a dead OTA leaves the 1.8 mA step to the 200 pF bank: 9 mV/ns
    regulator = Regulator(parameters(gm=1e-12), array=False)
    trace = regulator.run(step_load(0.2e-3, 2e-3, 100e-9, edge=1e-12), 110e-9)
    start = trace.vout[trace.time.index(min(trace.time, key=lambda t: abs(t - 100e-9)))]
    assert (start - trace.vout[-1]) * 1e3 == pytest.approx(90.0, rel=0.03)


def test_low_flag_steps_the_array_by_the_controller_rules():
    # a load far above what the pass device can give keeps VOUT low, so the code climbs 4, 12, 28, 44, 60, 64
    regulator = Regulator(parameters(pass_current_high=[0.0] * 61, pass_current_low=[0.0] * 61))
    trace = regulator.run(lambda t: 5e-3, 200e-9)
    codes = sorted(set(trace.code))
    assert codes[:4] == [0, 4, 12, 28]
    assert max(codes) == 64


def test_array_off_keeps_code_zero():
    regulator = Regulator(parameters(pass_current_high=[0.0] * 61, pass_current_low=[0.0] * 61), array=False)
    assert set(regulator.run(lambda t: 5e-3, 100e-9).code) == {0}


def test_thresholds_follow_the_tap_ratios():
    corner = parameters()
    assert corner.threshold_low == pytest.approx(0.84)
    assert corner.threshold_high == pytest.approx(0.96)
    with pytest.raises(ModelError):
        parameters(tap_low=[0.3 / 0.97, 0.3 / 0.97, 1e12]).check()


def test_missing_controller_rule_fails():
    with pytest.raises(ModelError):
        parameters(controller={"s0": 4, "smax": 16, "d": 8, "r": 11}).check()


def test_negative_capacitance_fails():
    with pytest.raises(ModelError):
        Regulator(parameters(c_out=-1e-12))


def ota_response(frequency, gm=380e-6, g0=2e-6, cx=75e-15, r1=27e3, c1=3e-12, delay=0.8e-9):
    s = 2j * math.pi * frequency
    return -gm * numpy.exp(-s * delay) / (g0 + s * cx + s * c1 / (1 + s * r1 * c1))


def test_ota_fit_recovers_its_parameters():
    frequency = numpy.logspace(3, 8.5, 120)
    fit = chz.fit_ota(frequency, ota_response(frequency), 3e-12)
    assert fit["gm"] == pytest.approx(380e-6, rel=1e-3)
    assert fit["r1"] == pytest.approx(27e3, rel=1e-3)
    assert fit["cx"] == pytest.approx(75e-15, rel=1e-2)
    assert fit["g0"] == pytest.approx(2e-6, rel=1e-2)
    assert fit["delay"] == pytest.approx(0.8e-9, rel=1e-2)


def test_ota_fit_scales_with_branch_capacitor():
    # the response only fixes gm over c1, so a doubled c1 doubles gm
    frequency = numpy.logspace(3, 8.5, 120)
    fit = chz.fit_ota(frequency, ota_response(frequency), 6e-12)
    assert fit["gm"] == pytest.approx(760e-6, rel=1e-3)


def test_lag_fit_gives_gain_and_time_constant():
    frequency = numpy.logspace(3, 9, 120)
    response = 12e-3 / (1 + 2j * math.pi * frequency * 0.3e-9)
    gain, tau = chz.fit_lag(frequency, response)
    assert gain == pytest.approx(12e-3, rel=1e-3)
    assert tau == pytest.approx(0.3e-9, rel=1e-3)


def test_lag_fit_refuses_a_leading_phase():
    frequency = numpy.logspace(3, 9, 120)
    with pytest.raises(chz.SimulationError):
        chz.fit_lag(frequency, 12e-3 * (1 + 2j * math.pi * frequency * 0.3e-9))


def test_divider_fit_finds_its_pole():
    # 23 kOhm Thevenin into 2 pF and 3.5 pF: 1/3 at dc, 2/5.5 above the pole
    frequency = numpy.logspace(3, 9, 200)
    s = 2j * math.pi * frequency
    top, bottom = 1 / 69e3, 1 / 34.5e3
    response = (top + s * 2e-12) / (top + bottom + s * 5.5e-12)
    dc, hf, pole = chz.fit_divider(frequency, response)
    assert dc == pytest.approx(1 / 3, rel=1e-4)
    assert hf == pytest.approx(2 / 5.5, rel=1e-3)
    assert pole == pytest.approx((top + bottom) / 5.5e-12, rel=0.02)


def test_crossing_finds_rising_and_falling_edges():
    time = numpy.linspace(0, 10e-9, 101)
    values = numpy.where(time < 4e-9, 0.0, 1.2)
    assert chz.crossing(time, values, 0.6) == pytest.approx(3.95e-9, abs=1e-11)
    falling = 1.2 - values
    assert chz.crossing(time, falling, 0.6, rising=False) == pytest.approx(3.95e-9, abs=1e-11)
    with pytest.raises(chz.SimulationError):
        chz.crossing(time, values, 0.6, rising=False)


def test_branch_capacitors_are_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt ldo_core VIN VSS\nX3 nz VSS cap_cmim l=22u w=22u\n"
                       "X4 other VSS cap_cmim l=5u w=5u\nX5 VSS nz cap_cmim l=10u w=10u\n.ends\n")
    assert chz.branch_capacitors(netlist) == ["l=22u w=22u", "l=10u w=10u"]
    netlist.write_text(".subckt ldo_core VIN VSS\n.ends\n")
    with pytest.raises(chz.SimulationError):
        chz.branch_capacitors(netlist)


def test_columns_refuse_a_garbled_file(tmp_path):
    data = tmp_path / "ac.data"
    data.write_text(" frequency a\n1 2\n3 x\n")
    with pytest.raises(chz.SimulationError):
        chz.columns(data, 2)


def test_inline_drops_cells_of_the_netlist(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt ldo_core a b\nr1 a b 1\n.ends\n.subckt keep a\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner.spice\nx1 n1 n2 ldo_core\n")
    lines = inline(tmp_path / "deck.sp", {"ldo_core"})
    assert lines == ["title", ".subckt keep a", ".ends", "x1 n1 n2 ldo_core"]


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(chz.SimulationError):
        inline(tmp_path / "deck.sp", set())


def test_release_of_a_forced_code_returns_to_zero_without_a_cycle():
    from ermquietrail import modelmap

    result = modelmap.release(parameters(), 1e-3, 11, Offsets(), seed=1)
    assert result["cycles"] is False
    assert result["restarts"] == 0
    assert 0 < result["reached_zero_us"] < 8


def test_map_refuses_a_garbled_parameter_file(tmp_path):
    from ermquietrail import modelmap

    garbled = tmp_path / "parameters.json"
    garbled.write_text('{"reference": 0.3,')
    assert modelmap.main([str(tmp_path / "map.png"), f"tt={garbled}"]) == 1
    assert modelmap.main([str(tmp_path / "map.png")]) == 2


def test_parameters_survive_a_save_and_load(tmp_path):
    corner = parameters()
    corner.save(tmp_path / "parameters.json")
    assert Parameters.load(tmp_path / "parameters.json") == corner


def release_trace(dips, flagged=(), zero_at=1.1e-6, stop=3e-6):
    """A trace on a 1 ns grid: 0.9 V with triangular dips [(time, depth)], code 28 until zero_at,
    and the low flag set over the given (start, stop) spans."""
    from ermquietrail.model import Trace

    trace = Trace()
    for index in range(int(round(stop / 1e-9)) + 1):
        t = index * 1e-9
        vout = 0.9 - sum(max(0.0, depth * (1 - abs(t - at) / 20e-9)) for at, depth in dips)
        trace.time.append(t)
        trace.vout.append(vout)
        trace.code.append(28 if t < zero_at else 0)
        trace.flag_low.append(any(start <= t < end for start, end in flagged))
    return trace


@pytest.mark.parametrize("dips", [[(1.2e-6, 20e-3), (1.5e-6, 10e-3)], [(1.2e-6, 10e-3), (1.5e-6, 20e-3)]])
def test_release_figures_take_the_deepest_dip_in_either_order(dips):
    from ermquietrail import modelrelease

    found = modelrelease.figures(release_trace(dips), 1e-6, 10e-9, 2e-9, 0.84)
    assert found["dip_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["margin_mv"] == pytest.approx(40.0, abs=0.01)
    assert found["zero_us"] == pytest.approx(0.1, abs=1e-3)
    assert found["held_v"] == pytest.approx(0.9) and found["held_drift_mv"] == pytest.approx(0.0)


def test_release_figures_count_low_flag_samples_after_the_hold_only():
    from ermquietrail import modelrelease

    # samples fall 1 ns after the rising edges at 2 ns + 10 ns k: 1203, 1213 and 1223 ns
    trace = release_trace([], flagged=[(0.5e-6, 0.6e-6), (1.2e-6, 1.23e-6)])
    assert modelrelease.figures(trace, 1e-6, 10e-9, 2e-9, 0.84)["low_flags"] == 3


def test_release_figures_refuse_a_code_left_above_zero():
    from ermquietrail import modelrelease

    with pytest.raises(ModelError, match="not zero"):
        modelrelease.figures(release_trace([], zero_at=5e-6), 1e-6, 10e-9, 2e-9, 0.84)


def test_release_figures_refuse_a_short_trace():
    from ermquietrail import modelrelease

    with pytest.raises(ModelError, match="too soon"):
        modelrelease.figures(release_trace([], stop=1.3e-6), 1e-6, 10e-9, 2e-9, 0.84)


def test_load_units_scale_with_the_unit_current():
    from ermquietrail import modelrelease

    assert modelrelease.load_units(parameters(unit_current=[50e-6, 50e-6])) == 30
    assert modelrelease.load_units(parameters(unit_current=[25e-6, 25e-6])) == 60


def test_held_code_releases_by_units_and_the_earlier_rule_halves():
    # 40 units of 40 uA against 1 mA cut the pass device off and lift VOUT past the high threshold
    codes = {}
    for halving in (False, True):
        trace = Regulator(parameters(), halve_after_hold=halving).run(
            lambda t: 1e-3, 1.04e-6, forced=lambda t: 40 if t < 1e-6 else None)
        assert max(trace.vout) > 0.96
        codes[halving] = [code for t, code in zip(trace.time, trace.code) if t >= 1e-6]
    assert sorted(set(codes[False])) == [39, 40]
    assert 20 in codes[True] and 39 not in codes[True]


def test_release_table_refuses_a_garbled_parameter_file(tmp_path):
    from ermquietrail import modelrelease

    garbled = tmp_path / "parameters.json"
    garbled.write_text('{"reference": 0.3,')
    assert modelrelease.main([f"tt={garbled}"]) == 1
    assert modelrelease.main([]) == 2


def test_release_at_another_pace_leaves_the_parameters_alone():
    from ermquietrail import modelrelease

    corner = parameters()
    slow = modelrelease.release(corner, 30, False, hold=0.5e-6, stop=6e-6, pace=20)
    assert corner.controller["p"] == 5
    fast = modelrelease.release(corner, 30, False, hold=0.5e-6, stop=6e-6)
    assert slow["zero_us"] > fast["zero_us"]
