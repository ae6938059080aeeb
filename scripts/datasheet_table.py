#!/usr/bin/env python3
"""Writes doc/datasheet_results.rst, the datasheet's results table, from a sign-off run's report.

    python3 scripts/datasheet_table.py REPORT.json "RUN" [--out doc/datasheet_results.rst]

RUN names the run in the table's caption. Rows come from the report's spec check, limits and units
from the limits files that signoff/hybrid_ldo.toml includes, and each row's source from the bench
that gives its figure.
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hybrid_ldo.toml"

# where each bench's figure comes from
SOURCES = {
    "model": "model against transistors",
    "logic": "RTL in Icarus",
    "reset": "RTL and netlist in Icarus",
    "flow": "routed netlist (OpenROAD)",
    "saturation": "schematic core and blocks",
}
TRANSISTORS = "extracted core, other blocks schematic"
WORST = re.compile(r"^(?P<value>-?[0-9.eE+-]+) \S+ \(.*\) at (?P<where>[^;]+)")


class TableError(ValueError):
    pass


def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and its included files, in order."""
    found, text = [], tomllib.loads(Path(config).read_text())
    for include in [text.get("include")] if isinstance(text.get("include"), str) else text.get("include", []):
        found += rows(ROOT / include)
    return found + text.get("spec", [])


def limit(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}" if low != -high else f"within ±{high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return f"at most {high:g} {unit}"


def table(report, run, markdown=False):
    entries = results(report)
    if markdown:
        lines = ["| Row | Limit | Worst figure | Where | Source | Status |", "|---|---|---|---|---|---|"]
        lines += ["| " + " | ".join(entry) + " |" for entry in entries]
        return "\n".join(lines) + "\n"
    lines = [f".. list-table:: Results of {run}", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst figure", "     - Where", "     - Source", "     - Status"]
    for entry in entries:
        lines += [f"   * - {entry[0]}"] + [f"     - {cell}" for cell in entry[1:]]
    return "\n".join(lines) + "\n"


def results(report):
    """(row, limit, worst, where, source, status) of every row, in the configuration's order."""
    checks = report.get("checks", {})
    if "spec" not in checks:
        raise TableError("the report has no spec check")
    items = {item["name"]: item for item in checks["spec"].get("items", [])}
    entries = []
    figures = report.get("figures", {})
    for row in rows():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if row.get("stretch"):
            # a stretch row gates nothing, so the report keeps only its figure
            if f"spec.{name}" not in figures:
                raise TableError(f"the report has no figure for stretch row {name}")
            number = float(figures[f"spec.{name}"])
            value, where = f"{number:.4g} {row.get('unit', '')}", ""
            met = row.get("min", number) <= number <= row.get("max", number)
            status = f"{'met' if met else 'missed'}, stretch"
        else:
            if name not in items:
                raise TableError(f"the report has no item for row {name}")
            item = items[name]
            match = WORST.match(item.get("text", ""))
            value = f"{float(match.group('value')):.4g} {row.get('unit', '')}" if match else "not measured"
            where = match.group("where").strip() if match else ""
            status = item["status"] + (", pending" if item.get("pending") else "")
        entries.append((name, limit(row), value, where, SOURCES.get(bench, TRANSISTORS), status))
    return entries


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report")
    parser.add_argument("run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_results.rst"))
    parser.add_argument("--markdown", action="store_true", help="a Markdown table on stdout, for the README")
    options = parser.parse_args(arguments)
    try:
        report = json.loads(Path(options.report).read_text())
        body = table(report, options.run, options.markdown)
    except (OSError, ValueError, KeyError) as failure:
        print(f"error: {options.report}: {failure}", file=sys.stderr)
        return 1
    if options.markdown:
        print(body, end="")
        return 0
    header = (f".. written by scripts/datasheet_table.py from {Path(options.report).name} of {options.run};"
              " do not edit\n\n")
    Path(options.out).write_text(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
