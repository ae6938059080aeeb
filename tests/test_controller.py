from pathlib import Path

import pytest

from ermquietrail.controller import RTL, Controller, ctrl_params

CASES = Path(__file__).resolve().parent / "cases"


def run(controller, cycles, flag_lo=False, flag_hi=False, override=False, code_in=0):
    return [controller.clock(flag_lo, flag_hi, override, code_in) for _ in range(cycles)]


def test_params_from_rtl():
    assert ctrl_params(RTL) == {"S0": 4, "SMAX": 16, "D": 8, "R": 11, "W": 1, "P": 5}


def test_from_rtl():
    controller = Controller.from_rtl()
    assert (controller.s0, controller.smax, controller.d, controller.r, controller.w, controller.p) == (4, 16, 8, 11, 1, 5)


def test_garbled_parameter_line():
    with pytest.raises(ValueError, match="unreadable parameter line"):
        ctrl_params(CASES / "ldo_ctrl_garbled_param.sv")


def test_missing_parameter(tmp_path):
    text = RTL.read_text()
    assert "    parameter int P    = 5\n" in text
    text = text.replace("    parameter int P    = 5\n", "").replace("parameter int W    = 1,", "parameter int W    = 1")
    path = tmp_path / "ldo_ctrl.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match="no default for P"):
        ctrl_params(path)


def test_garbled_pace_parameter(tmp_path):
    path = tmp_path / "ldo_ctrl.sv"
    path.write_text(RTL.read_text().replace("parameter int P    = 5", "parameter int P    = 5ns"))
    with pytest.raises(ValueError, match="unreadable parameter line"):
        ctrl_params(path)


def test_missing_value_for_the_model():
    with pytest.raises(ValueError, match="no value for P"):
        Controller.from_params({"S0": 4, "SMAX": 16, "D": 8, "R": 11, "W": 1})


def test_pace_out_of_range():
    with pytest.raises(ValueError):
        Controller(4, 16, 8, 11, 1, 0)


def test_reset():
    controller = Controller(4, 16, 8, 11, 1, 5)
    run(controller, 3, flag_lo=True)
    controller.reset()
    assert (controller.code, controller.flag_lo, controller.flag_hi) == (0, False, False)
    assert controller.settled


def test_low_flag_steps_and_clamps():
    controller = Controller(4, 16, 8, 11, 1, 5)
    assert run(controller, 12, flag_lo=True) == [4, 4, 12, 12, 28, 28, 44, 44, 60, 60, 64, 64]
    assert controller.flag_lo and not controller.flag_hi


def test_low_flag_without_wait():
    controller = Controller(4, 16, 8, 11, 0, 5)
    assert run(controller, 5, flag_lo=True) == [4, 12, 28, 44, 60]


def hold(controller, code, cycles=100):
    run(controller, cycles, override=True, code_in=code)


def test_high_flag_after_a_held_code_steps_one_unit_every_p():
    controller = Controller(4, 16, 8, 11, 1, 5)
    hold(controller, 28)
    codes = run(controller, 30, flag_hi=True)
    assert codes == [27] * 5 + [26] * 5 + [25] * 5 + [24] * 5 + [23] * 5 + [22] * 5
    assert controller.flag_hi and not controller.flag_lo


def test_unit_steps_follow_the_pace_parameter():
    controller = Controller(4, 16, 8, 11, 1, 3)
    hold(controller, 10)
    assert run(controller, 7, flag_hi=True) == [9, 9, 9, 8, 8, 8, 7]


def test_unit_steps_stop_at_zero():
    controller = Controller(4, 16, 8, 11, 1, 5)
    hold(controller, 2)
    assert run(controller, 12, flag_hi=True) == [1] * 5 + [0] * 7
    run(controller, 8 + 5)
    assert controller.settled


def test_high_flag_after_step_ups_halves():
    controller = Controller(4, 16, 8, 11, 1, 5)
    assert run(controller, 5, flag_lo=True) == [4, 4, 12, 12, 28]
    assert run(controller, 10, flag_hi=True) == [28, 14, 14, 7, 7, 3, 3, 1, 1, 0]


def test_high_flag_within_the_hold_still_halves():
    controller = Controller(4, 16, 8, 11, 1, 5)
    run(controller, 5, flag_lo=True)
    assert run(controller, 8) == [28] * 8
    assert run(controller, 3, flag_hi=True) == [14, 14, 7]


def test_high_flag_after_the_hold_ran_out_steps_units():
    controller = Controller(4, 16, 8, 11, 1, 5)
    run(controller, 5, flag_lo=True)
    assert run(controller, 9) == [28] * 8 + [27]
    assert run(controller, 11, flag_hi=True) == [26] * 5 + [25] * 5 + [24]


def test_order_of_release_and_step_up_picks_the_rule():
    # a step-up then a release step: units; a release step then a step-up: halving
    released_last = Controller(4, 16, 8, 11, 1, 5)
    run(released_last, 1, flag_lo=True)
    run(released_last, 9)
    assert released_last.code == 3
    assert run(released_last, 2, flag_hi=True) == [2, 2]

    stepped_last = Controller(4, 16, 8, 11, 1, 5)
    hold(stepped_last, 3)
    run(stepped_last, 9)
    assert stepped_last.code == 2
    assert run(stepped_last, 1, flag_lo=True) == [6]
    assert run(stepped_last, 4, flag_hi=True) == [6, 3, 3, 1]


def test_override_ends_halving():
    controller = Controller(4, 16, 8, 11, 1, 5)
    run(controller, 5, flag_lo=True)
    run(controller, 1, override=True, code_in=28)
    assert run(controller, 6, flag_hi=True) == [27] * 5 + [26]


def test_a_gap_in_the_flag_keeps_unit_steps_p_apart():
    controller = Controller(4, 16, 8, 11, 1, 5)
    hold(controller, 20)
    codes = run(controller, 1, flag_hi=True) + run(controller, 2) + run(controller, 8, flag_hi=True)
    assert codes == [19, 19, 19, 19, 19, 18, 18, 18, 18, 18, 17]


def test_earlier_rule_halves_a_held_code():
    controller = Controller(4, 16, 8, 11, 1, 5, halve_after_hold=True)
    hold(controller, 28)
    assert run(controller, 10, flag_hi=True) == [14, 14, 7, 7, 3, 3, 1, 1, 0, 0]


def test_low_flag_wins_and_step_restarts():
    controller = Controller(4, 16, 8, 11, 1, 5)
    run(controller, 4, flag_lo=True)
    run(controller, 2, flag_hi=True)
    assert run(controller, 1, flag_lo=True, flag_hi=True) == [10]


def test_hold_then_release():
    controller = Controller(4, 16, 8, 11, 1, 5)
    run(controller, 1, flag_lo=True)
    codes = run(controller, 8 + 4 * 11 + 5)
    assert codes[:8] == [4] * 8
    assert codes[8] == 3
    assert codes[8 + 11] == 2 and codes[8 + 10] == 3
    assert codes[8 + 33] == 0
    assert controller.settled


def test_override_clamps_and_hands_over():
    controller = Controller(4, 16, 8, 11, 1, 5)
    assert run(controller, 3, override=True, code_in=100) == [64, 64, 64]
    assert run(controller, 1, override=True, code_in=37) == [37]
    codes = run(controller, 8 + 1)
    assert codes == [37] * 8 + [36]


def test_override_ignores_flags():
    controller = Controller(4, 16, 8, 11, 1, 5)
    assert run(controller, 2, flag_lo=True, override=True, code_in=20) == [20, 20]
    assert controller.flag_lo


def test_thermometer():
    controller = Controller(4, 16, 8, 11, 1, 5)
    run(controller, 1, override=True, code_in=5)
    assert controller.en == 0b11111
    run(controller, 1, override=True, code_in=127)
    assert controller.en == (1 << 64) - 1


def test_step_ratio_must_be_power_of_two():
    with pytest.raises(ValueError):
        Controller(4, 24, 8, 11, 1, 5)
