import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def report(items, figures=None):
    return {"checks": {"spec": {"items": items}}, "figures": figures or {}}


def every_row(text="1 mV (at most 2) at tt; 1 value", status="pass"):
    items = [{"name": row["name"], "status": status, "text": text}
             for row in datasheet_table.rows() if not row.get("stretch")]
    figures = {f"spec.{row['name']}": 1.0 for row in datasheet_table.rows() if row.get("stretch")}
    return report(items, figures)


def test_worst_figure_and_corner_come_from_the_item():
    body = datasheet_table.table(every_row("59.8963 mV (at most 180) at slow_cold; 3 values"), "run x")
    droop = body.split("   * - droop\n", 1)[1].split("   * - ", 1)[0]
    assert "- 59.9 mV" in droop
    assert "- slow_cold" in droop
    assert "- at most 180 mV" in droop


def test_sources_follow_the_bench():
    body = datasheet_table.table(every_row(), "run x")
    model = body.split("   * - model_droop\n", 1)[1].split("   * - ", 1)[0]
    assert "model against transistors" in model
    droop = body.split("   * - droop\n", 1)[1].split("   * - ", 1)[0]
    assert "extracted core" in droop
    saturation = body.split("   * - saturation\n", 1)[1].split("   * - ", 1)[0]
    assert "schematic core" in saturation


def test_limits_read_both_ways():
    assert datasheet_table.limit({"min": -30, "max": 30, "unit": "mV"}) == "within ±30 mV"
    assert datasheet_table.limit({"min": 30, "unit": "dB"}) == "at least 30 dB"
    assert datasheet_table.limit({"max": 250, "unit": "uA"}) == "at most 250 uA"


def test_unmeasured_row_is_written_so():
    body = datasheet_table.table(every_row("there is no [[bench]] named model yet", "fail"), "run x")
    assert "not measured" in body


def test_missing_row_fails():
    broken = every_row()
    broken["checks"]["spec"]["items"].pop(0)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(broken, "run x")


def test_report_without_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {}}))
    assert datasheet_table.main([str(path), "run x", "--out", str(tmp_path / "out.rst")]) == 1
    path.write_text("{")
    assert datasheet_table.main([str(path), "run x", "--out", str(tmp_path / "out.rst")]) == 1


def test_markdown_holds_the_same_rows():
    body = datasheet_table.table(every_row("59.8963 mV (at most 180) at slow_cold; 3 values"), "run x", markdown=True)
    lines = body.splitlines()
    assert lines[0].startswith("| Row | Limit")
    assert len(lines) == 2 + len(datasheet_table.rows())
    assert "| droop | at most 180 mV | 59.9 mV | slow_cold |" in body
