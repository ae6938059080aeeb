from pathlib import Path

import pytest

from ermquietrail import typical

CASES = Path(__file__).resolve().parent / "cases" / "typical"
CONFIG = CASES / "signoff" / "demo.toml"


def run(*folders):
    return typical.main([str(CONFIG), *(str(CASES / folder) for folder in folders)])


def test_listed_misses_pass_and_every_figure_is_printed(capsys):
    assert run("listed") == 0
    out = capsys.readouterr().out
    assert "droop_band: missed on the schematic, worst 46.6 mV at tt (at most 40)" in out
    assert "function_tt tt = 0.95 mV" in out
    assert out.count("listed in") == 2


def test_rows_with_the_same_label_keep_their_own_limits():
    rows = typical.table(CASES / "listed", typical.spec_rows(CONFIG))
    named = {row["name"]: status for row, status, *_ in rows}
    assert named["droop"] == "met on the schematic"
    assert named["droop_stretch"] == "missed on the schematic (stretch)"


def test_a_miss_that_is_not_listed_fails(capsys):
    assert run("listed", "unlisted") == 1
    assert "droop: missed, and demo:spec:droop is not listed" in capsys.readouterr().out


def test_a_row_that_was_not_measured_fails(capsys):
    assert run("unmeasured") == 1
    assert "array_acts_tt: not measured" in capsys.readouterr().out


@pytest.mark.parametrize("folder", ["garbled", "nothing_here"])
def test_a_garbled_or_missing_report_fails(folder, capsys):
    assert run(folder) == 1
    assert "error: typical" in capsys.readouterr().err


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(typical.ReportError):
        typical.check(CONFIG, [CASES / "listed"], tmp_path / "pending")
