#!/usr/bin/env python3
"""reStructuredText table of the figures in a values.csv from signoff, a column for each corner."""

import argparse
import csv
import math
import sys
from pathlib import Path

HEADER = ("row", "where", "value", "unit", "netlist")


class TableError(ValueError):
    pass


def read(path):
    """Rows in order of appearance: {row: {"unit", "netlists", "values": {corner: [values]}}}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != HEADER:
            raise TableError(f"{path}: the header is not {','.join(HEADER)}")
        rows = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
            name, where, value, unit, netlist = fields
            try:
                value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: the value is not a number") from None
            if not math.isfinite(value) or not name or not where:
                raise TableError(f"{path}:{number}: an empty name or place, or a value that is not finite")
            corner = where.split()[0]
            row = rows.setdefault(name, {"unit": unit, "netlists": [], "values": {}})
            if row["unit"] != unit:
                raise TableError(f"{path}:{number}: {name} in {unit} here and in {row['unit']} before")
            if netlist not in row["netlists"]:
                row["netlists"].append(netlist)
            row["values"].setdefault(corner, []).append(value)
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def corners_of(rows):
    found = []
    for row in rows.values():
        found.extend(corner for corner in row["values"] if corner not in found)
    return found


def cell(values):
    """One value, or the least and greatest of a corner's samples."""
    if not values:
        return "not run"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(rows, corners=None, names=None):
    corners = corners or corners_of(rows)
    names = names or list(rows)
    absent = [name for name in names if name not in rows]
    if absent:
        raise TableError(f"no values for {', '.join(absent)}")
    idle = [corner for corner in corners if not any(corner in rows[name]["values"] for name in names)]
    if idle:
        raise TableError(f"no values at {', '.join(idle)}")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, fields in enumerate([["Row", "Unit", *corners, "Netlist"]] + [
            [name, rows[name]["unit"], *(cell(rows[name]["values"].get(corner, [])) for corner in corners),
             ", ".join(rows[name]["netlists"])] for name in names]):
        lines.append(f"   * - {fields[0]}")
        lines.extend(f"     - {field}" for field in fields[1:])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff sim or run")
    parser.add_argument("--corners", help="columns, with commas between them; default: every corner in order")
    parser.add_argument("--rows", help="rows, with commas between them; default: every row in order")
    arguments = parser.parse_args()
    try:
        rows = read(arguments.values)
        corners = arguments.corners.split(",") if arguments.corners else None
        names = arguments.rows.split(",") if arguments.rows else None
        print(table(rows, corners, names), end="")
    except TableError as error:
        sys.exit(f"table: {error}")


if __name__ == "__main__":
    main()
