#!/usr/bin/env python3
"""Rows of the specification, schematic against extracted"""

import argparse
import csv
import math
import sys
import tomllib


class TableError(Exception):
    pass


# figures that only a layout has
LAYOUT_FIGURES = (".area_um2", ".width_um", ".height_um")


def read_limits(paths):
    """Row name to (min, max, unit) from the [[spec]] tables of the given TOML files."""
    limits = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}")
        for row in data.get("spec", []):
            if "name" not in row:
                raise TableError(f"{path}: a [[spec]] row has no name")
            if "min" not in row and "max" not in row:
                raise TableError(f"{path}: row {row['name']} has neither min nor max")
            limits[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), bool(row.get("stretch")), row.get("figure", ""))
    if not limits:
        raise TableError("no [[spec]] row in " + ", ".join(paths))
    return limits


def read_values(path):
    """Row name to a list of (where, value) from signoff's spec/values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for number, line in enumerate(reader, 2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: value '{line['value']}' is not a number")
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: value '{line['value']}' is not finite")
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise TableError(f"{path}: {error}")
    if not values:
        raise TableError(f"{path}: no values")
    return values


def margin(value, low, high):
    """Distance to the nearer limit, positive when the value meets both."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def worst(entries, low, high):
    """The entry with the least margin; the first of equals."""
    return min(entries, key=lambda entry: margin(entry[1], low, high))


def fmt(value):
    return f"{value:.4g}"


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}{unit}"
    return f"at least {fmt(low)}{unit}" if low is not None else f"at most {fmt(high)}{unit}"


def summary(limits, extracted, schematic):
    lines = ["| row | limit | schematic, worst | extracted, worst | margin | met |", "|---|---|---|---|---|---|"]
    for name, (low, high, unit, stretch, figure) in limits.items():
        if name not in extracted:
            raise TableError(f"row {name} has no extracted value")
        where, value = worst(extracted[name], low, high)
        left = margin(value, low, high)
        if schematic is not None and name not in schematic and figure.endswith(LAYOUT_FIGURES):
            before = "none, a figure of the layout"
        elif schematic is not None:
            if name not in schematic:
                raise TableError(f"row {name} has no schematic value")
            s_where, s_value = worst(schematic[name], low, high)
            before = f"{fmt(s_value)} ({s_where})"
        else:
            before = ""
        met = "yes" if left >= 0 else ("no (stretch)" if stretch else "no")
        lines.append(f"| {name} | {limit_text(low, high, unit)} | {before} | {fmt(value)} ({where}) | {fmt(left)} | {met} |")
    return lines


def by_corner(rows, limits, extracted, schematic, corners):
    head = "| row | " + " | ".join(corners) + " |"
    lines = [head, "|---|" + "---|" * len(corners)]
    for name in rows:
        if name not in limits:
            raise TableError(f"row {name} is not in the limits")
        cells = []
        for corner in corners:
            pair = []
            for source in (schematic, extracted):
                if source is None:
                    continue
                found = [value for where, value in source.get(name, []) if where == corner]
                if len(found) != 1:
                    raise TableError(f"row {name} has {len(found)} values at {corner}")
                pair.append(fmt(found[0]))
            cells.append(" / ".join(pair))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def predicted(path, row, extracted, schematic, corners):
    """T of the chooser's model against the loop bench, at each corner."""
    try:
        with open(path, "rb") as handle:
            model = {entry["name"]: entry["t"] for entry in tomllib.load(handle).get("row", []) if "t" in entry}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TableError(f"{path}: {error}")
    lines = ["| corner | T by the chooser's model | T, schematic | T, extracted |", "|---|---|---|---|"]
    for corner in corners:
        if corner not in model:
            raise TableError(f"{path} predicts no T at {corner}")
        cells = [fmt(model[corner])]
        for source in (schematic, extracted):
            if source is None:
                cells.append("")
                continue
            found = [value for where, value in source.get(row, []) if where == corner]
            if len(found) != 1:
                raise TableError(f"row {row} has {len(found)} values at {corner}")
            cells.append(fmt(found[0]))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", nargs="+", required=True, help="TOML files with the [[spec]] rows")
    parser.add_argument("--extracted", required=True, help="spec/values.csv of the run on the extracted netlists")
    parser.add_argument("--schematic", help="spec/values.csv of the run on the schematics")
    parser.add_argument("--corners", help="corners for a table of rows by corner, with commas between them")
    parser.add_argument("--rows", help="rows for that table, with commas between them")
    parser.add_argument("--feedback", help="the chooser's feedback.toml, for a table of predicted against measured T")
    parser.add_argument("--t-row", default="loop_gain", help="the row that holds T")
    args = parser.parse_args()
    try:
        print("rows_table: reading " + ", ".join(args.limits), file=sys.stderr)
        limits = read_limits(args.limits)
        extracted = read_values(args.extracted)
        schematic = read_values(args.schematic) if args.schematic else None
        lines = summary(limits, extracted, schematic)
        if args.rows:
            if not args.corners:
                raise TableError("--rows needs --corners")
            lines += [""] + by_corner(args.rows.split(","), limits, extracted, schematic, args.corners.split(","))
        if args.feedback:
            if not args.corners:
                raise TableError("--feedback needs --corners")
            lines += [""] + predicted(args.feedback, args.t_row, extracted, schematic, args.corners.split(","))
    except TableError as error:
        print(f"rows_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
