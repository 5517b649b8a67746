#!/usr/bin/env python3
"""Tables of the datasheet: every row of the limits with its figure and margin
at each corner, from a sign-off run, and again with the wire loads doubled."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

CORNERS = ("tt", "ss", "ff")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TableError(ValueError):
    pass


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read: {error}") from error
    rows = []
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{path}: row {spec.get('name')} has no bound")
        rows.append({
            "name": spec["name"],
            "figure": spec["figure"],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "stretch": spec.get("stretch", False),
            "corners": tuple(spec.get("corners", CORNERS)),
        })
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    return rows


def read_values(path):
    """Figures of a sign-off run (spec/values.csv) as {(row, corner): value}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from error
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path}: no header row,where,value")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) < 3:
            raise TableError(f"{path}:{number}: {len(fields)} fields")
        try:
            values[(fields[0], fields[1])] = float(fields[2])
        except ValueError as error:
            raise TableError(f"{path}:{number}: not a number: {fields[2]!r}") from error
    return values


def printed_values(limits, folder):
    """Figures of a sign-off run's own bench logs, for rows that it printed
    but left out of its values (spec/BENCH/CORNER/command.log)."""
    values = {}
    for row in limits:
        bench, name = row["figure"].split(".", 1)
        for corner in row["corners"]:
            figures = read_figures(pathlib.Path(folder) / bench / corner / "command.log")
            if figures and name in figures:
                values[(row["name"], corner)] = figures[name]
    return values


def read_figures(path):
    """A bench's printed figures, or None where the rerun left no output."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise TableError(f"{path}: not a number in {line!r}") from error
    return figures


def margin(row, value):
    """Distance to the bound in the row's unit, negative when the row is missed."""
    if row["max"] is not None and row["min"] is not None:
        return min(row["max"] - value, value - row["min"])
    if row["max"] is not None:
        return row["max"] - value
    return value - row["min"]


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    unit = f" {row['unit']}" if row["unit"] else ""
    return " and ".join(parts) + unit


def number(value):
    if value is None:
        return ""
    if abs(value) >= 100 or value == int(value):
        return f"{value:.4g}"
    return f"{value:.3g}"


def cell(row, value):
    if value is None:
        return "not run"
    text = f"{number(value)} ({number(margin(row, value))})"
    return text if margin(row, value) >= 0 else text + ", missed"


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {entry}" for entry in row[1:])
    return "\n".join(lines) + "\n"


def rows_table(limits, values):
    body = []
    for row in limits:
        entries = [row["name"] + (" (stretch)" if row["stretch"] else ""), limit_text(row)]
        for corner in CORNERS:
            if corner not in row["corners"]:
                entries.append("")
                continue
            entries.append(cell(row, values.get((row["name"], corner))))
        body.append(entries)
    return list_table(["Row", "Limit", "tt", "ss", "ff"], body, (16, 18, 22, 22, 22))


def wireload_table(limits, values, folder):
    body = []
    for row in limits:
        bench, name = row["figure"].split(".", 1)
        entries = [row["name"], limit_text(row)]
        rerun = False
        for corner in CORNERS:
            if corner not in row["corners"]:
                entries.append("")
                continue
            figures = read_figures(pathlib.Path(folder) / f"{bench}-{corner}.txt")
            doubled = None if figures is None else figures.get(name)
            if figures is not None:
                rerun = True
            single = cell(row, values.get((row["name"], corner)))
            if figures is not None and doubled is None:
                entries.append(f"{single}; failed")
            else:
                entries.append(f"{single}; {cell(row, doubled)}")
        if rerun:
            body.append(entries)
    return list_table(["Row", "Limit", "tt", "ss", "ff"], body, (16, 18, 22, 22, 22))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--values", required=True, help="spec/values.csv of a sign-off run")
    parser.add_argument("--logs", help="spec folder of that run, for figures printed but not in its values")
    parser.add_argument("--wireload", required=True, help="folder of the doubled wire-load reruns")
    parser.add_argument("--run", required=True, help="the sign-off run, as the tables name it")
    parser.add_argument("--wireload-run", required=True, help="the reruns, as the tables name them")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        values = read_values(args.values)
        if args.logs:
            for key, value in printed_values(limits, args.logs).items():
                values.setdefault(key, value)
        text = [
            ".. generated by tb/datasheet_tables.py; edit the generator, not this file",
            "",
            ".. _rows:",
            "",
            f"Every row at each corner, as figure (margin), from {args.run}.",
            "",
            rows_table(limits, values),
            ".. _wire_loads:",
            "",
            f"Rows of the reruns, each as figure (margin) at 0.15 fF from {args.run}, "
            f"then at 0.30 fF from {args.wireload_run}.",
            "",
            wireload_table(limits, values, args.wireload),
        ]
    except TableError as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
