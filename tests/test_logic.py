from pathlib import Path

import pytest

from ermquietrail import logic, reset
from ermquietrail.controller import RTL, Controller

CASES = Path(__file__).resolve().parent / "cases"
STIMULUS = CASES / "logic_short.stim"
RESPONSE = CASES / "logic_short.out"


def compared(response_lines, tmp_path):
    path = tmp_path / "response.out"
    path.write_text("\n".join(response_lines) + "\n")
    rows = logic.read_stimulus(STIMULUS)
    mismatches, _ = logic.compare(rows, logic.read_response(path, len(rows)), Controller.from_params(logic.PINNED))
    return mismatches


def response_lines():
    return RESPONSE.read_text().splitlines()


def test_clean_response(tmp_path):
    assert compared(response_lines(), tmp_path) == []


def test_known_mismatch_is_counted(tmp_path):
    lines = response_lines()
    assert lines[10].startswith("0e ")
    lines[10] = "0f" + lines[10][2:]
    assert compared(lines, tmp_path) == [(10, "COUNT", 15, 14)]


def test_thermometer_must_follow_count(tmp_path):
    lines = response_lines()
    lines[4] = lines[4].replace("000000000000000f", "0000000000000007")
    assert compared(lines, tmp_path) == [(4, "EN", 7, 15)]


def test_unknown_output_is_a_mismatch(tmp_path):
    lines = response_lines()
    lines[20] = "xx" + lines[20][2:]
    assert compared(lines, tmp_path) == [(20, "COUNT", None, 64)]


def test_swapped_flags_are_caught(tmp_path):
    swapped = []
    for line in response_lines():
        count, en, lo, hi, edges = line.split()
        swapped.append(" ".join([count, en, hi, lo, edges]))
    mismatches = compared(swapped, tmp_path)
    assert {output for _, output, _, _ in mismatches} == {"FLAG_LO", "FLAG_HI"}
    assert len(mismatches) == 20


def test_open_gate_while_settled_is_caught(tmp_path):
    lines = response_lines()
    assert lines[3].endswith(" 0")
    lines[3] = lines[3][:-1] + "1"
    assert compared(lines, tmp_path) == [(3, "gated_clk", 1, 0)]


def test_missing_response_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no response file"):
        logic.read_response(tmp_path / "absent.out", 36)


def test_short_response_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="30 cycles for 36"):
        compared(response_lines()[:30], tmp_path)


def test_garbled_response_fails(tmp_path):
    lines = response_lines()
    lines[7] = "0c 0fff 1 0 1"
    with pytest.raises(logic.BenchError, match="unreadable line"):
        compared(lines, tmp_path)


def test_unit_steps_known_answer():
    assert logic.unit_steps(28, 12, 5) == [27] * 5 + [26] * 5 + [25] * 2
    assert logic.unit_steps(2, 12, 5) == [1] * 5 + [0] * 7


def test_halvings_known_answer():
    assert logic.halvings(28, 10, 1, 1) == [28, 14, 14, 7, 7, 3, 3, 1, 1, 0]
    assert logic.halvings(28, 4, 1, 0) == [14, 14, 7, 7]


def test_directed_sequences_carry_the_rules_codes():
    cases = {name: (rows, expected) for name, rows, expected in logic.directed()}
    rows, expected = cases["override 28 held, released into the high flag"]
    assert rows[104] == (1, 0, 1, 0, 0) and expected[103:115] == [28] + [27] * 5 + [26] * 5 + [25]
    rows, expected = cases["high flag right after step-ups"]
    assert expected[4:] == [4, 4, 12, 12, 28, 28, 14, 14, 7, 7, 3, 3, 1, 1, 0, 0, 0]
    rows, expected = cases["high flag after the hold has run out"]
    first_high = rows.index((1, 0, 1, 0, 0))
    assert expected[first_high - 1:first_high + 7] == [27, 26, 26, 26, 26, 26, 25, 25]


def directed_responses(codes):
    return [(code, None, 0, 0, 0) for code in codes]


def test_rule_check_catches_halving_after_a_hold():
    name, rows, expected = logic.directed()[0]
    halved = list(expected)
    halved[104:110] = [14, 14, 7, 7, 3, 3]
    found = logic.rule_failures(name, expected, directed_responses(halved))
    assert [row for _, row, _, _ in found] == list(range(104, 110))
    assert found[0] == (name, 104, 14, 27)


def test_rule_check_catches_unit_steps_after_step_ups():
    name, rows, expected = next(case for case in logic.directed() if case[0] == "high flag right after step-ups")
    stepped = list(expected)
    stepped[10:13] = [27, 27, 27]
    found = logic.rule_failures(name, expected, directed_responses(stepped))
    assert found == [(name, 10, 27, 14), (name, 11, 27, 14), (name, 12, 27, 7)]


def test_rule_check_counts_an_unknown_code():
    name, rows, expected = logic.directed()[0]
    codes = list(expected)
    codes[5] = None
    assert logic.rule_failures(name, expected, directed_responses(codes)) == [(name, 5, None, 28)]


def test_pinned_parameters_match_the_rtl():
    assert logic.pinned_failures() == []


def test_changed_rtl_default_is_a_failure(tmp_path):
    path = tmp_path / "ldo_ctrl.sv"
    path.write_text(RTL.read_text().replace("parameter int P    = 5", "parameter int P    = 4"))
    assert logic.pinned_failures(path) == [("P", 4, 5)]


def test_rtl_without_pace_parameter_fails(tmp_path):
    path = tmp_path / "ldo_ctrl.sv"
    path.write_text(RTL.read_text().replace("    parameter int P    = 5\n", "").replace("W    = 1,", "W    = 1"))
    with pytest.raises(ValueError, match="no default for P"):
        logic.pinned_failures(path)


def test_stimulus_is_fixed_by_its_seed():
    first = logic.stimulus(11, 3000)
    assert first == logic.stimulus(11, 3000)
    assert first != logic.stimulus(23, 3000)
    assert len(first) == 3000 and first[0][0] == 0
    assert any(row[3] and row[4] > 64 for row in first)
    assert any(not row[0] for row in first[100:])


def test_bench_passes(tmp_path, capsys):
    assert logic.main(["--folder", str(tmp_path), "--cycles", "2000", "--seeds", "5"]) == 0
    out = capsys.readouterr().out
    assert "logic_cycles = 2000" in out
    assert "failures = 0" in out


def test_simulator_failure_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(logic, "SOURCES", [*logic.SOURCES, "rtl/absent.sv"])
    assert logic.main(["--folder", str(tmp_path), "--cycles", "100", "--seeds", "5"]) == 1
    assert "failures" not in capsys.readouterr().out


def test_reset_without_netlist_fails(tmp_path, capsys):
    assert reset.main(["--folder", str(tmp_path), "--netlist", str(tmp_path / "absent.v")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_reset_without_routed_netlist_fails(tmp_path, capsys):
    assert reset.main(["--folder", str(tmp_path), "--routed", str(tmp_path / "absent.v")]) == 1
    captured = capsys.readouterr()
    assert "no routed netlist" in captured.err
    assert "unknown_outputs" not in captured.out


def test_routed_netlist_older_than_the_rtl_fails(tmp_path):
    import os

    netlist = tmp_path / "6_final.v"
    netlist.write_text("module ldo_ctrl (CLK);\nendmodule\n")
    source = tmp_path / "ldo_ctrl.sv"
    source.write_text("module ldo_ctrl;\nendmodule\n")
    os.utime(netlist, (1_000_000, 1_000_000))
    with pytest.raises(logic.BenchError, match="older than ldo_ctrl.sv"):
        reset.routed_view(netlist, [source])
    os.utime(netlist, None)
    os.utime(source, (1_000_000, 1_000_000))
    assert reset.routed_view(netlist, [source]) == netlist


def test_routed_netlist_without_the_module_fails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module other (CLK);\nendmodule\n")
    with pytest.raises(logic.BenchError, match="no module ldo_ctrl"):
        reset.routed_view(netlist, [])
