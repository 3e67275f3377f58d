#!/usr/bin/env python3
"""Table of results from a signoff run's values.csv, for the README and the datasheet."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "ff_85C_1v98"]


class TableError(Exception):
    pass


def rows_of(config):
    text = tomllib.loads(Path(config).read_text())
    rows = []
    for include in [text.get("include")] if text.get("include") else []:
        rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    return rows + text.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                corner = record["where"].split()[0].rstrip(",")
                value = float(record["value"])
            except (KeyError, ValueError, IndexError) as error:
                raise TableError(f"unreadable line in {path}: {record}") from error
            values.setdefault((record["row"], corner), []).append(value)
    if not values:
        raise TableError(f"no values in {path}")
    return values


def worst(row, found):
    if "min" in row and "max" in row:
        if min(found) == max(found):
            return f"{found[0]:.4g}"
        return f"{min(found):.4g} to {max(found):.4g}"
    if "min" in row:
        return f"{min(found):.4g}"
    return f"{max(found):.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f">= {row['min']:g} {unit}"
    return f"<= {row['max']:g} {unit}"


def holds(row, found):
    low = row.get("min", float("-inf"))
    high = row.get("max", float("inf"))
    return all(low <= value <= high for value in found)


def verdict(row, measured):
    if not measured:
        return "not built"
    if all(holds(row, found) for found in measured):
        return "met"
    return "stretch, missed" if row.get("stretch") else "missed"


def table(config, values_path):
    values = read_values(values_path)
    lines = []
    for row in rows_of(config):
        cells = []
        measured = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            cells.append(worst(row, found) if found else "")
            if found:
                measured.append(found)
        about = row.get("about", "").replace("|", "\\|")
        lines.append([row["name"], about, limit_text(row).strip()] + cells + [verdict(row, measured)])
    return lines


HEAD = ["row", "condition", "limit", "tt 27 C 1.8 V", "ss -20 C 1.62 V", "ff 85 C 1.98 V", "result"]


def restructured(lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [HEAD] + lines:
        out.append("   * - " + line[0])
        out += [("     - " + cell) if cell else "     -" for cell in line[1:]]
    return "\n".join(out)


def markdown(lines):
    head = HEAD
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--rst", action="store_true", help="a list-table for the datasheet")
    args = parser.parse_args()
    try:
        lines = table(args.config, args.values)
        print(restructured(lines) if args.rst else markdown(lines))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
