#!/usr/bin/env python3
"""Table of results from a signoff run's values.csv, for the README and the datasheet."""

import argparse
import csv
import re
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


def netlists(config, root=Path(".")):
    """For each bench, 'extracted' if its deck holds a drawn cell, else 'schematic'."""
    text = tomllib.loads(Path(config).read_text())
    cells = text.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in text.get("cell", []) if cell.get("layout")}
    found = {}
    for bench in text.get("bench", []):
        if "command" in bench:
            # the model runs the drawn cells too; the logic's commands hold no cell
            used = set(bench.get("cell", []))
            found[bench["name"]] = ("model, extracted" if used & drawn else "model") if used else "logic"
            continue
        deck = (root / bench["deck"]).read_text()
        for include in re.findall(r"^\.include\s+(\S+)", deck, re.M | re.I):
            deck += (root / bench["deck"]).parent.joinpath(include).read_text()
        used = {cell for cell in cells if re.search(rf"\b{cell}\b", deck)}
        if not used:
            raise TableError(f"{bench['deck']} holds none of the cells {', '.join(cells)}")
        found[bench["name"]] = "extracted" if used & drawn else "schematic"
    return found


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
        return "no value"
    if all(holds(row, found) for found in measured):
        return "met"
    return "stretch, missed" if row.get("stretch") else "missed"


def table(config, values_path, root=Path(".")):
    values = read_values(values_path)
    sources = netlists(config, root)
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
        source = sources.get(row["figure"].split(".")[0], "") if measured else ""
        lines.append([row["name"], about, limit_text(row).strip()] + cells + [source, verdict(row, measured)])
    return lines


HEAD = ["row", "condition", "limit", "tt 27 C 1.8 V", "ss -20 C 1.62 V", "ff 85 C 1.98 V", "netlist", "result"]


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
