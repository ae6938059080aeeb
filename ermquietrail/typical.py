"""Figures of the benches that `make` runs at tt, and whether every missed row is on the pending list.

    python3 -m ermquietrail.typical CONFIG RUN_FOLDER...

Each RUN_FOLDER is the --out folder of one `signoff sim` run, with its spec/table.md and
spec/values.csv. The exit status is 0 only when every row was measured and each one missed is
listed in signoff/pending.
"""

import csv
import fnmatch
import sys
import tomllib
from pathlib import Path

STATUSES = {"met", "missed", "measured", "not measured"}


class ReportError(ValueError):
    """A report or configuration that is missing or cannot be read."""


def spec_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    config = Path(config)
    try:
        text = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: {error}") from None
    includes = text.get("include", [])
    found = []
    for include in [includes] if isinstance(includes, str) else includes:
        found += spec_rows(config.parent.parent / include if not Path(include).is_absolute() else include)
    return found + text.get("spec", [])


def limits(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


def table(folder, rows):
    """[(row, status, worst, unit, where)] of a run's table, each line matched to its row by label and limit."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise ReportError(f"{path}: no report, so the bench did not finish")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst"):
        raise ReportError(f"{path}: no table of rows")
    unused = list(rows)
    found = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise ReportError(f"{path}:{number}: {len(cells)} cells, not 8")
        label, limit, worst, unit, where, _, _, status = cells
        base = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if base not in STATUSES:
            raise ReportError(f"{path}:{number}: unknown status {status!r}")
        match = next((row for row in unused if (row.get("about") or row["name"]) == label and limits(row) == limit), None)
        if match is None:
            raise ReportError(f"{path}:{number}: no row of the configuration reads {label!r} with {limit!r}")
        unused.remove(match)
        found.append((match, status, worst, unit, where))
    return found


def values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path}: no figures")
    with open(path, newline="") as stream:
        entries = list(csv.reader(stream))
    if not entries or entries[0][:4] != ["row", "where", "value", "unit"]:
        raise ReportError(f"{path}: no header row,where,value,unit")
    for number, entry in enumerate(entries[1:], start=2):
        try:
            float(entry[2])
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{number}: no figure in {entry}") from None
    return entries[1:]


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no pending list")
    keys = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.append(words[0])
    return keys


def listed(key, keys):
    return any(fnmatch.fnmatchcase(key, pattern) for pattern in keys)


def check(config, folders, pending):
    """Prints each row and its figures; returns the rows that stop `make`, each with its reason."""
    rows = spec_rows(config)
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    keys = pending_keys(pending)
    stops = []
    for folder in folders:
        figures = values(folder)
        for row, status, worst, unit, where in table(folder, rows):
            print(f"{row['name']}: {status}, worst {worst or '-'} {unit} at {where or '-'} ({limits(row)})")
            for entry in figures:
                if entry[0] == row["name"]:
                    print(f"    {entry[0]} {entry[1]} = {entry[2]} {entry[3]}")
            if status.endswith("(stretch)"):
                continue
            if status.startswith("not measured"):
                stops.append((row["name"], "not measured"))
            elif status.startswith("missed"):
                key = f"{name}:spec:{row['name']}"
                if listed(key, keys):
                    print(f"    missed, and listed in {pending}")
                else:
                    stops.append((row["name"], f"missed, and {key} is not listed in {pending}"))
    return stops


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 2:
        print("usage: python3 -m ermquietrail.typical CONFIG RUN_FOLDER...", file=sys.stderr)
        return 2
    config = Path(arguments[0])
    try:
        stops = check(config, arguments[1:], config.parent / "pending")
    except ReportError as error:
        print(f"error: typical: {error}", file=sys.stderr)
        return 1
    for row, reason in stops:
        print(f"{row}: {reason}")
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main())
