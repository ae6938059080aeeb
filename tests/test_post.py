import numpy
import pytest

from ermquietrail import measure, post

SUPPLY = 1.2
DELAY, PERIOD = 2e-9, 10e-9


def write_run(folder, name, columns, marks):
    names = list(columns)
    rows = numpy.column_stack([columns[key] for key in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (folder / f"{name}.data").write_text(text + "\n")
    log = [f"mark {key} {value:.9g}" for key, value in {"clock_delay": DELAY, "period": PERIOD, **marks}.items()]
    (folder / "run.log").write_text("\n".join(["Circuit: test", *log, "done"]) + "\n")
    return post.Run(folder, f"{name}.data")


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))


def step_edge(time, at, low, high):
    return numpy.where(time < at, low, high)


def code_columns(time, code):
    return {f"v(count{bit})": SUPPLY * ((code >> bit) & 1) for bit in range(7)}


def function_run(tmp_path, vout, code):
    time = numpy.linspace(0, 1.5e-6, 15001)
    columns = {"time": time, "v(vout)": vout(time), "v(vin)": 1.2 + 0 * time, **code_columns(time, code(time))}
    return write_run(tmp_path, "function", columns, {"t_up": 300e-9, "t_down": 900e-9, "t_end": 1.5e-6, "settle": 100e-9})


def levels(time):
    return numpy.where(time < 300.5e-9, 0.905, numpy.where(time < 900.5e-9, 0.880, 0.910))


def test_function_errors_and_code_changes(tmp_path):
    def code(time):
        return (numpy.where((time > 310e-9) & (time < 500e-9), 4, 0)
                + numpy.where((time > 330e-9) & (time < 400e-9), 8, 0)).astype(int)
    figures = post.function(function_run(tmp_path, levels, code))
    assert figures["settled_error_mv"] == pytest.approx([5, -20, 10], abs=0.01)
    assert figures["array_steps"] == [4]


def test_function_refuses_a_window_with_the_array_on(tmp_path):
    def code(time):
        return numpy.where((time > 310e-9) & (time < 850e-9), 4, 0).astype(int)
    with pytest.raises(post.WaveformError):
        post.function(function_run(tmp_path, levels, code))


def test_function_refuses_a_window_where_vout_still_moves(tmp_path):
    def vout(time):
        # 3 mV of a 100 ns tail left at the start of the 2 mA window
        return levels(time) - numpy.where(time > 300e-9, 0.3 * numpy.exp(-(time - 300e-9) / 100e-9), 0)
    with pytest.raises(post.WaveformError):
        post.function(function_run(tmp_path, vout, lambda time: 0 * time.astype(int)))


@pytest.mark.parametrize("depths", [[0.100, 0.130, 0.090, 0.110], [0.130, 0.110, 0.100, 0.090]])
def test_step_takes_the_worst_of_the_events(tmp_path, depths):
    time = numpy.linspace(0, 3e-6, 60001)
    ups = [150e-9, 650e-9, 1150e-9, 1650e-9]
    rises = [0.050, 0.040, 0.070, 0.060][:: 1 if depths[0] < 0.11 else -1]
    vout = numpy.full_like(time, 0.9)
    for up, depth, rise in zip(ups, depths, rises):
        vout -= depth * numpy.exp(-((time - up - 20e-9) / 8e-9) ** 2)
        vout += rise * numpy.exp(-((time - up - 120e-9) / 8e-9) ** 2)
    long_up, long_down = 2150e-9, 2850e-9
    vout -= 0.080 * numpy.exp(-((time - long_up - 20e-9) / 8e-9) ** 2)
    # settles 5 mV low at 2 mA with a 100 ns tail
    after = time > long_up
    vout -= numpy.where(after & (time < long_down), 0.005 + 0.050 * numpy.exp(-(time - long_up) / 100e-9), 0)
    vout += 0.030 * numpy.exp(-((time - long_down - 20e-9) / 8e-9) ** 2)
    marks = {"before": 50e-9, "window": 90e-9, "settle": 200e-9, "up_long": long_up, "down_long": long_down}
    marks |= {f"up{k}": up for k, up in enumerate(ups)} | {f"down{k}": up + 100e-9 for k, up in enumerate(ups)}
    # one low flag registered for three periods in the second event
    flag_lo = numpy.where((time > 667.2e-9) & (time < 697.2e-9), SUPPLY, 0.0)
    run = write_run(tmp_path, "step", {"time": time, "v(vout)": vout, "v(flag_lo)": flag_lo,
                                       **code_columns(time, 0 * time.astype(int))}, marks)
    figures = post.step(run)
    assert figures["droop_mv"][0] == pytest.approx(130, abs=0.5)
    assert figures["overshoot_mv"][0] == pytest.approx(70, abs=0.5)
    assert figures["recovery_ns"][0] == pytest.approx(100 * numpy.log(0.050 / 0.015), abs=3)
    assert figures["low_flags"] == [3]


def test_release_must_hold_and_step_down_by_one(tmp_path):
    time = numpy.linspace(0, 1e-6, 10001)
    good = numpy.clip(8 - numpy.floor((time - 380e-9) / 40e-9).clip(0), 0, 8).astype(int)
    marks = {"release": 300e-9, "release_end": 900e-9, "release_code": 8}
    run = write_run(tmp_path, "readback", {"time": time, "v(vout)": 0.9 + 0 * time, **code_columns(time, good)}, marks)
    assert post.release_is_bumpless(run)
    jumpy = numpy.where(time > 500e-9, 0, good)
    run = write_run(tmp_path, "readback", {"time": time, "v(vout)": 0.9 + 0 * time, **code_columns(time, jumpy)}, marks)
    assert not post.release_is_bumpless(run)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ripple"]) == 1
    assert "error" in capsys.readouterr().err
    assert post.main(["nobench"]) == 2




def registered(time, decisions, values):
    """A pin registered at the falling edge after each rising-edge decision, 0.2 ns of logic later."""
    shown = numpy.searchsorted(decisions + PERIOD / 2 + 0.2e-9, time, side="right")
    return numpy.concatenate([[values[0] * 0], values])[shown]


def clocked(time, vout, low_trip, high_trip, rule, hold_halves=False):
    """Flag and count pins of a controller under the rule, deciding at each rising edge."""
    decisions = DELAY + PERIOD * numpy.arange(int((time[-1] - DELAY) / PERIOD) + 1)
    seen = numpy.interp(decisions, time, vout)
    low, high = low_trip(seen), high_trip(seen)
    codes, code = [], 0
    for flag_lo, flag_hi in zip(low, high):
        if hold_halves and flag_hi and not flag_lo and rule.held:
            # a controller that halves a held code, as the first one did
            rule.held, rule.wait = False, 0
        code = rule.next(code, bool(flag_lo), bool(flag_hi))
        codes.append(code)
    return {"v(flag_lo)": SUPPLY * registered(time, decisions, low.astype(int)),
            "v(flag_hi)": SUPPLY * registered(time, decisions, high.astype(int)),
            **code_columns(time, registered(time, decisions, numpy.array(codes)))}


FLAG_MARKS = {"low_ramp": 150e-9, "low_ramp_end": 500e-9, "high_ramp": 720e-9, "high_ramp_end": 1070e-9, "t_end": 1120e-9}


def flags_vout(time):
    return numpy.interp(time, [0, 150e-9, 500e-9, 520e-9, 570e-9, 590e-9, 720e-9, 1070e-9, 1120e-9],
                        [0.86, 0.86, 0.825, 0.98, 0.98, 0.94, 0.94, 0.975, 0.975])


def flags_run(tmp_path, low_trip, high_trip, hold_halves=False):
    time = numpy.linspace(0, 1.12e-6, 22401)
    vout = flags_vout(time)
    pins = clocked(time, vout, low_trip, high_trip, measure.Rule(), hold_halves)
    return write_run(tmp_path, "flags", {"time": time, "v(vout)": vout, **pins}, FLAG_MARKS)


def first_decision_vout(trip, falling):
    """VOUT at the first rising edge on a ramp at which the comparator sees it past trip."""
    if falling:
        ramp = DELAY + PERIOD * numpy.arange(15, 51)
        seen = flags_vout(ramp)
        return seen[numpy.argmax(seen < trip)]
    ramp = DELAY + PERIOD * numpy.arange(72, 108)
    seen = flags_vout(ramp)
    return seen[numpy.argmax(seen > trip)]


def test_flags_read_vout_at_the_deciding_clock_edge(tmp_path):
    run = flags_run(tmp_path, lambda vout: vout < 0.8423, lambda vout: vout > 0.9637)
    figures = post.flags(run)
    assert figures["low_trip_error_mv"][0] == pytest.approx((first_decision_vout(0.8423, True) - 0.84) * 1e3, abs=0.05)
    assert figures["high_trip_error_mv"][0] == pytest.approx((first_decision_vout(0.9637, False) - 0.96) * 1e3, abs=0.05)
    assert 1.2 < figures["low_trip_error_mv"][0] < 2.3
    assert figures["inband_flags"] == [0]
    assert figures["step_errors"] == [0]


def test_flags_count_a_halving_after_a_hold(tmp_path):
    run = flags_run(tmp_path, lambda vout: vout < 0.8423, lambda vout: vout > 0.9637, hold_halves=True)
    assert post.flags(run)["step_errors"][0] >= 1


def test_swapped_high_comparator_sets_its_flag_inside_the_band(tmp_path):
    # a high flag that is set below 0.96 V and clear above it
    run = flags_run(tmp_path, lambda vout: vout < 0.8423, lambda vout: vout < 0.96)
    figures = post.flags(run)
    assert figures["inband_flags"][0] > 20
    assert figures["high_trip_error_mv"][0] == pytest.approx(-20.0, abs=0.01)


def test_low_threshold_beyond_the_ramp_gives_its_end_as_a_bound(tmp_path):
    # a low threshold under 0.82 V: the flag is never set, so the steps are not shown either
    run = flags_run(tmp_path, lambda vout: vout < 0.8195, lambda vout: vout > 0.9637)
    figures = post.flags(run)
    assert figures["low_trip_error_mv"][0] == pytest.approx(-15.0, abs=0.01)
    assert figures["inband_flags"] == [0]
    assert figures["step_errors"][0] >= 2


def test_flags_fail_on_a_flag_between_levels(tmp_path):
    time = numpy.linspace(0, 1.12e-6, 1121)
    run = write_run(tmp_path, "flags", {"time": time, "v(vout)": flags_vout(time), "v(flag_lo)": 0.6 + 0 * time,
                                        "v(flag_hi)": 0 * time, **code_columns(time, 0 * time.astype(int))},
                    FLAG_MARKS)
    with pytest.raises(post.WaveformError):
        post.flags(run)


def test_flags_fail_without_their_ramp_marks(tmp_path):
    time = numpy.linspace(0, 1.12e-6, 1121)
    run = write_run(tmp_path, "flags", {"time": time, "v(vout)": flags_vout(time), "v(flag_lo)": 0 * time,
                                        "v(flag_hi)": 0 * time, **code_columns(time, 0 * time.astype(int))},
                    {"low_ramp": 150e-9, "high_ramp": 720e-9, "t_end": 1120e-9})
    with pytest.raises(post.WaveformError):
        post.flags(run)


SHORT_MARKS = {"before": 50e-9, "window": 90e-9, "up0": 152e-9, "up1": 454.5e-9, "down0": 252e-9,
               "down1": 554.5e-9, "ramp": 694.5e-9, "ramp_end": 1044.5e-9}


def short_run(tmp_path, depths, trip):
    time = numpy.linspace(0, 1.0645e-6, 21291)
    vout = numpy.full_like(time, 0.9)
    for up, depth in zip((152e-9, 454.5e-9), depths):
        vout -= depth * numpy.exp(-((time - up - 20e-9) / 8e-9) ** 2)
        vout += 0.03 * numpy.exp(-((time - up - 120e-9) / 8e-9) ** 2)
    ramp = numpy.interp(time, [654.5e-9, 694.5e-9, 1044.5e-9], [0.9, 0.86, 0.825])
    vout = numpy.where(time > 654.5e-9, ramp, vout)
    pins = clocked(time, vout, lambda seen: seen < trip, lambda seen: seen > 0.96, measure.Rule())
    return write_run(tmp_path, "step_short", {"time": time, "v(vout)": vout, **pins}, SHORT_MARKS), time, vout


@pytest.mark.parametrize("depths", [(0.052, 0.047), (0.047, 0.052)])
def test_step_short_margin_against_the_samples_own_trip(tmp_path, depths):
    run, time, vout = short_run(tmp_path, depths, 0.8433)
    figures = post.step_short(run)
    decisions = DELAY + PERIOD * numpy.arange(70, 105)
    seen = numpy.interp(decisions, time, vout)
    trip = seen[numpy.argmax(seen < 0.8433)]
    assert figures["low_trip_v"][0] == pytest.approx(trip, abs=1e-5)
    assert figures["margin_mv"][0] == pytest.approx((0.9 - 0.052 - trip) * 1e3, abs=0.05)
    assert figures["droop_mv"][0] == pytest.approx(52, abs=0.1)
    assert figures["low_flags"] == [0]


def test_step_short_margin_is_negative_below_the_trip(tmp_path):
    run, *_ = short_run(tmp_path, (0.058, 0.050), 0.8452)
    assert post.step_short(run)["margin_mv"][0] < -2


@pytest.mark.parametrize("trip", [0.87, 0.81])
def test_step_short_fails_when_the_ramp_misses_the_trip(tmp_path, trip):
    # a flag already set at the ramp's start, or still clear at its end
    run, *_ = short_run(tmp_path, (0.040, 0.040), trip)
    with pytest.raises(post.WaveformError):
        post.step_short(run)


RELEASE_MARKS = {"release": 454e-9, "zero_window": 300e-9, "t_end": 1.5e-6}

# a divider that puts VOUT at 0.9013 V, and an array gate held high or low, named as in the regulator
OPERATING_DECK = """operating point of a divider
vsupply supply 0 1.2
rtop supply vout 1k
rbottom vout 0 {bottom}
xdut supply dut
.subckt dut supply
xanalog supply analog
.ends
.subckt analog supply
xarray supply array
.ends
.subckt array supply
x0 supply unit
.ends
.subckt unit supply
rgate supply g {gate}
rload g 0 1k
.ends
.control
tran 1n 10n
.endc
.end
"""


def operating_deck(folder, gate_ohms=1, bottom=f"{0.9013 / 0.2987}k"):
    (folder / "run.sp").write_text(OPERATING_DECK.format(bottom=bottom, gate=gate_ohms))


def release_run(tmp_path, marks, drift=0.0, dip=0.020, fall=10e-9):
    time = numpy.linspace(0, marks["t_end"], int(marks["t_end"] / 50e-12) + 1)
    release = marks["release"]
    # 0.9013 V at code zero, 1.04 V under the forced code, a dip after the release and back to 0.9013 V
    vout = numpy.where(time < 47e-9, 0.9013, 1.04 + drift * (time - release) / 100e-9)
    after = time > release
    vout = numpy.where(after, 0.9013 + 0.1387 * numpy.exp(-(time - release) / fall)
                       - dip * numpy.exp(-((time - release - 200e-9) / 40e-9) ** 2), vout)
    code = numpy.where(time < 47e-9, 0, 28) - numpy.floor(((time - release - 3e-9) / 25e-9).clip(0, 28)).astype(int)
    low = numpy.where((time > release + 183e-9) & (time < release + 204e-9), SUPPLY, 0.0)
    columns = {"time": time, "v(vout)": vout, "v(flag_lo)": low, "v(flag_hi)": 0 * time,
               **code_columns(time, code.clip(0))}
    operating_deck(tmp_path)
    return write_run(tmp_path, "release", columns, marks)


def test_release_dip_from_the_analog_loops_settled_vout(tmp_path):
    figures = post.release(release_run(tmp_path, RELEASE_MARKS))
    assert figures["dip_mv"][0] == pytest.approx(20.0, abs=0.05)
    assert figures["low_flags"] == [2]
    assert figures["array_steps"] == [28]
    assert figures["code_max"] == [0]


def test_release_without_a_zero_window_gives_no_code_max(tmp_path):
    figures = post.release(release_run(tmp_path, RELEASE_MARKS | {"zero_window": 0, "t_end": 1.0e-6}))
    assert "code_max" not in figures
    assert figures["dip_mv"][0] == pytest.approx(20.0, abs=0.05)


def test_release_sees_a_code_left_on_in_its_zero_window(tmp_path):
    figures = post.release(release_run(tmp_path, RELEASE_MARKS | {"t_end": 1.8e-6, "zero_window": 750e-9}))
    assert figures["code_max"][0] > 0


@pytest.mark.parametrize("drift", [0.003, -0.003])
def test_release_refuses_a_force_that_has_not_settled(tmp_path, drift):
    with pytest.raises(post.WaveformError):
        post.release(release_run(tmp_path, RELEASE_MARKS, drift=drift))


# a slow fall that leaves VOUT 7 mV above its settled value at 150 ns, and a run that ends at the dip's lowest point
@pytest.mark.parametrize("after, fall, reason", [(150e-9, 60e-9, "stays at least 7.19 mV"), (200e-9, 10e-9, "come back 0.00 mV")])
def test_release_refuses_a_run_that_ends_before_the_take_over(tmp_path, after, fall, reason):
    marks = RELEASE_MARKS | {"zero_window": 0, "t_end": RELEASE_MARKS["release"] + after}
    with pytest.raises(post.WaveformError, match=reason):
        post.release(release_run(tmp_path, marks, fall=fall))


def test_release_takes_a_run_that_ends_once_vout_has_turned_back_up(tmp_path):
    # 240 ns: the dip of 20 mV has come back by 12.6 mV
    marks = RELEASE_MARKS | {"zero_window": 0, "t_end": RELEASE_MARKS["release"] + 240e-9}
    figures = post.release(release_run(tmp_path, marks))
    assert figures["dip_mv"][0] == pytest.approx(20.0, abs=0.05)


def test_release_fails_on_a_garbled_waveform(tmp_path, monkeypatch, capsys):
    release_run(tmp_path, RELEASE_MARKS)
    lines = (tmp_path / "release.data").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "release.data").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["release"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_release_fails_without_its_zero_window_mark(tmp_path):
    marks = {key: value for key, value in RELEASE_MARKS.items() if key != "zero_window"}
    with pytest.raises(post.WaveformError):
        post.release(release_run(tmp_path, marks))


def test_operating_point_of_the_runs_own_deck(tmp_path):
    operating_deck(tmp_path)
    point = post.operating_point(tmp_path)
    assert point["v(vout)"] == pytest.approx(0.9013, abs=1e-5)
    assert point["v(xdut.xanalog.xarray.x0.g)"] == pytest.approx(1.2 * 1000 / 1001, abs=1e-4)


def test_release_refuses_an_operating_point_with_a_unit_on(tmp_path):
    run = release_run(tmp_path, RELEASE_MARKS)
    operating_deck(tmp_path, gate_ohms="10k")
    with pytest.raises(post.WaveformError):
        post.release(run)


@pytest.mark.parametrize("text", [None, "garbled deck\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n",
                                  "no node vout\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"])
def test_operating_point_fails_on_a_missing_or_garbled_deck(tmp_path, text):
    if text:
        (tmp_path / "run.sp").write_text(text)
    with pytest.raises(post.WaveformError):
        post.operating_point(tmp_path)


def startup_run(tmp_path, bias_tau):
    time = numpy.linspace(0, 2.5e-6, 5001)
    vin = numpy.interp(time, [0, 1e-6], [0, SUPPLY])
    bias = numpy.where(time < 0.9e-6, 0, 0.6 * (1 - numpy.exp(-(time - 0.9e-6) / bias_tau)))
    vout = numpy.where(time < 0.9e-6, 0, 0.9 * (1 - numpy.exp(-(time - 0.9e-6) / 150e-9)))
    return write_run(tmp_path, "startup", {"time": time, "v(vin)": vin, "v(vout)": vout,
                                           "v(xdut.xanalog.vbn)": bias}, {})


def test_startup_is_the_later_of_bias_and_vout(tmp_path):
    figures = post.startup(startup_run(tmp_path, 100e-9))
    # VOUT within 30 mV of 0.9 V at 150 ns times ln(30), later than the bias's 100 ns times ln(20)
    assert figures["startup_us"][0] == pytest.approx(0.150 * numpy.log(30), abs=0.003)


def test_startup_fails_while_the_bias_still_moves(tmp_path):
    with pytest.raises(post.WaveformError):
        post.startup(startup_run(tmp_path, 600e-9))


IQ_MARKS = {"window_start": DELAY + 4 * PERIOD, "window_stop": DELAY + 8 * PERIOD}


def iq_run(folder, supply_current, vout=0.9, code=0, note=""):
    time = numpy.linspace(0, DELAY + 8 * PERIOD, 8201)
    columns = {"time": time, "i(vsupply)": supply_current(time), "v(vout)": vout + 0 * time,
               "v(flag_lo)": 0 * time, "v(flag_hi)": 0 * time, **code_columns(time, code + 0 * time.astype(int))}
    run = write_run(folder, "iq", columns, IQ_MARKS)
    if note:
        with open(folder / "run.log", "a") as log:
            log.write(note + "\n")
    return run


def clock_pulses(time, standing, pulse, width):
    """Supply current with a pulse at each rising clock edge, as the clocked blocks draw it."""
    phase = numpy.mod(time - DELAY, PERIOD)
    return -(standing + numpy.where(phase < width, pulse, 0.0))


def test_iq_averages_whole_periods(tmp_path):
    run = iq_run(tmp_path, lambda time: clock_pulses(time, 200e-6, 300e-6, 1e-9))
    assert post.iq(run)["iq_ua"][0] == pytest.approx(230, abs=0.2)


@pytest.mark.parametrize("change", [{"note": "Note: Transient op started"}, {"code": 3}, {"vout": 0.85}])
def test_iq_refuses_a_regulator_that_is_not_idle(tmp_path, change):
    with pytest.raises(post.WaveformError):
        post.iq(iq_run(tmp_path, lambda time: -200e-6 + 0 * time, **change))


def test_iq_refuses_a_supply_that_takes_current(tmp_path):
    with pytest.raises(post.WaveformError):
        post.iq(iq_run(tmp_path, lambda time: 200e-6 + 0 * time))


def test_iq_refuses_a_window_of_part_periods(tmp_path):
    run = iq_run(tmp_path, lambda time: -200e-6 + 0 * time)
    run.marks["window_stop"] = DELAY + 7.5 * PERIOD
    with pytest.raises(post.WaveformError):
        post.iq(run)


def test_iq_fails_on_a_garbled_waveform(tmp_path, monkeypatch, capsys):
    iq_run(tmp_path, lambda time: -200e-6 + 0 * time)
    data = tmp_path / "iq.data"
    data.write_text(data.read_text().replace("e-04", "e-0x", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["iq"]) == 1
    assert "not a number" in capsys.readouterr().err
